* Bidrow function bench

.include "$ROOT/spice/array16x16.spice"
.include "$ROOT/spice/rowdec.spice"
.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/bidrow.spice"

* macro, pin drivers and output loads
.include "$ROOT/benches/harness.inc"
.include "$ROOT/benches/function.stim"

* word-unique pattern in the array, sleep nodes preset, the rest from 0 V
.include "$ROOT/benches/function.preset"

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
* let the idle part of each cycle take steps of up to 2 ns
tran 0.5n 2705n 0 2n uic
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
set wr_singlescale
set wr_vecnames
wrdata function.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* report the analysis time for the CPU table
rusage time
.endc

.end
