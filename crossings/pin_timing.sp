* Bidrow pin setup and hold

.include "$ROOT/spice/array16x16.spice"
.include "$ROOT/spice/rowdec.spice"
.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/bidrow.spice"

* macro, pin drivers and output loads
.include "$ROOT/benches/harness.inc"
.include "$ROOT/crossings/pin_timing.stim"

* word-unique pattern in the array, awake
.include "$ROOT/crossings/pin_timing.preset"

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
tran 0.1n 230n uic
set wr_singlescale
set wr_vecnames
wrdata pin_timing.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* report the analysis time for the CPU table
rusage time
.endc

.end
