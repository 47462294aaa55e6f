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
# Each process corner is repaired cold and hot. The kit has no Liberty at 1.62 or 1.98 V, so the
# slow corner is taken at 1.60 V and the fast one at the nearest, 1.95 V.
export CORNERS = slow_cold slow_hot fast_cold fast_hot
export SLOW_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export SYNTH_ARGS = -noabc
export OR_SEED = 1
export NUM_CORES = 2
