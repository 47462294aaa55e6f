# BIST flow settings for sky130hd

FLOW_SOURCE := $(realpath $(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bist
export DESIGN_NICKNAME = bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/bist.sv
export SDC_FILE = $(FLOW_SOURCE)/bist.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# timing corners
# The slow corner is cold at the lowest supply, because this library slows down as it cools there.
# The kit has no Liberty at 1.98 V, so the fast corner is the nearest, at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export SYNTH_ARGS = -noabc
export OR_SEED = 1
export NUM_CORES = 2
