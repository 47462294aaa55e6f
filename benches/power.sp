* Bidrow supply current bench

.include "$ROOT/spice/array16x16.spice"
.include "$ROOT/spice/rowdec.spice"
.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/bidrow.spice"

* integrate with Gear, which keeps the supply current free of the trapezoidal rule's ringing
.option method=gear

* macro, pin drivers and output loads
.include "$ROOT/benches/harness.inc"
.include "$ROOT/benches/power.stim"

* checkerboard in the array, awake
.include "$ROOT/benches/power.preset"

.save i(vvdd)

.control
* start from the preset, as the access bench does, with steps of up to 2 ns between cycles
tran 0.5n 660n 0 2n uic
let i_vdd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata power.dat i_vdd

* report the analysis time for the CPU table
rusage time
.endc

.end
