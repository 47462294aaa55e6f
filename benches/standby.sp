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

* word-unique pattern in the array and the sleep nodes, held through the operating point
.include "$ROOT/benches/standby.preset"

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vvdd)

* Start from the operating point with the preset held, not from 0 V with uic. VDDP and the
* floating bitlines then sit at their leakage balance, which a transient from 0 V reaches only
* after hundreds of microseconds.
.control
tran 20n 3190n
let i_vdd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata standby.dat i_vdd v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* report the analysis time for the CPU table
rusage time
.endc

.end
