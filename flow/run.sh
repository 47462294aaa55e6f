#!/usr/bin/env bash
# BIST flow run
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

work="$root/build/flow"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
results="$work/results/sky130hd/bist/base"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# tools and kit
for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow at $flow_home"

# Liberty of each corner and temperature
# Every process corner is timed cold and hot, and its figures are the worse of the two, because
# neither temperature is the worst for every check: setup is worst cold at 1.60 V, and hold is
# worst hot at 1.95 V.
declare -A conditions=(
    [slow_cold]=ss_n40C_1v60 [slow_hot]=ss_100C_1v60
    [fast_cold]=ff_n40C_1v95 [fast_hot]=ff_100C_1v95
)
for timing in slow_cold slow_hot fast_cold fast_hot; do
    [ -f "$liberty/sky130_fd_sc_hd__${conditions[$timing]}.lib" ] \
        || fail "no Liberty ${conditions[$timing]} under $liberty"
done

# run the stock flow from a clean folder
# TMPDIR is short because Yosys's abc hangs on a long one when TERM is unset.
rm -rf "$work"
mkdir -p "$work"
echo "flow: running the OpenROAD flow on rtl/bist.sv in build/flow, log in build/flow/flow.log" >&2
started=$(date +%s)
if ! (cd "$work" && TMPDIR=/tmp make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed"
fi
echo "flow: the flow took $(( $(date +%s) - started )) s" >&2

# time the routed design at one Liberty at a time
# Drivers that are left unannotated count only where their net has a load.
cat > "$work/sta.tcl" <<'TCL'
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design bist
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

puts "== library"
foreach library [get_libs *] {
    set operating [$library default_operating_conditions]
    puts [format "library %s process %g voltage %.3f temperature %g" [get_name $library] \
        [$operating process] [$operating voltage] [$operating temperature]]
}

puts "== parasitics"
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded {}
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name == "" || [string match "Found *" $name]} { continue }
    if {[string first "/" $name] < 0} {
        lappend loaded $name
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net == "" || $net == "NULL"} { continue }
    if {[llength [get_pins -quiet -of_objects $net]] > 1 || [get_ports -quiet [get_full_name $net]] != ""} {
        lappend loaded $name
    }
}
puts "unannotated loaded drivers [llength $loaded] $loaded"

puts "== constraints"
write_sdc -no_timestamp $::env(STA_WRITTEN_SDC)
set written [open $::env(STA_WRITTEN_SDC)]
puts [read $written]
close $written

puts "== setup"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3

puts "== hold"
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -min -digits 3
puts "== end"
TCL

for timing in slow_cold slow_hot fast_cold fast_hot; do
    echo "flow: OpenSTA at ${conditions[$timing]}, report in build/flow/sta_$timing.rpt" >&2
    STA_LIBERTY="$liberty/sky130_fd_sc_hd__${conditions[$timing]}.lib" STA_RESULTS="$results" \
        STA_SDC="$root/flow/bist.sdc" STA_WRITTEN_SDC="$work/sta_$timing.sdc" \
        sta -no_splash -exit "$work/sta.tcl" > "$work/sta_$timing.rpt" 2>&1 \
        || fail "OpenSTA failed at ${conditions[$timing]}"
done

# figures
python3 -m bidrow.flow_report "$work"
