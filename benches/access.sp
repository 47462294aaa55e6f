* Bidrow access time bench

.include "$ROOT/spice/array16x16.spice"
.include "$ROOT/spice/rowdec.spice"
.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/bidrow.spice"

* macro, pin drivers and output loads
.include "$ROOT/benches/harness.inc"
.include "$ROOT/benches/access.stim"

* far row against a column of opposite data, awake
.include "$ROOT/benches/access.preset"

.save v(clk) v(q0) v(xdut.sae) v(xdut.bl0) v(xdut.blb0)

.control
tran 0.1n 150n
set wr_singlescale
set wr_vecnames
wrdata access.dat v(clk) v(q0) v(xdut.sae) v(xdut.bl0) v(xdut.blb0)

* report the analysis time for the CPU table
rusage time
.endc

.end
