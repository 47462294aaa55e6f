* Bidrow standby bench

.include "$ROOT/spice/array16x16.spice"
.include "$ROOT/spice/rowdec.spice"
.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/bidrow.spice"

* integrate with Gear, which keeps the supply current free of the trapezoidal rule's ringing
.option method=gear

* macro, pin drivers and output loads
.include "$ROOT/benches/harness.inc"
.include "$ROOT/benches/standby.stim"

* word-unique pattern in the array, sleep nodes preset, the rest from 0 V
.include "$ROOT/benches/standby.preset"

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vvdd)

.control
tran 20n 40690n uic
let i_vdd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata standby.dat i_vdd v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* report the analysis time for the CPU table
rusage time
.endc

.end
