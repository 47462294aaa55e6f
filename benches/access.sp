* Bidrow access time bench

.include "$ROOT/spice/array16x16.spice"
.include "$ROOT/spice/rowdec.spice"
.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/bidrow.spice"

* macro, pin drivers and output loads
.include "$ROOT/benches/harness.inc"
.include "$ROOT/benches/access.stim"

* cap the time step near each read
.include "$ROOT/benches/access_grid.stim"

* far row against a column of opposite data, awake
.include "$ROOT/benches/access.preset"

.save v(clk) v(q0) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(xdut.wl14) v(xdut.wl15) v(xdut.dwl)
.save v(xdut.xcol0.xsa_x) v(xdut.xcol0.xsa_xb)

* Start from the preset with uic. The operating point's gmin stepping took three quarters of the
* run, and the first clock edge comes 10 ns after the rails are up. Between reads the step may
* grow to 2 ns, while the time grid keeps it near 10 ps from each clock edge to past Q.
.control
tran 0.1n 150n 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata access.dat v(clk) v(q0) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(xdut.wl14) v(xdut.wl15) v(xdut.dwl) v(xdut.xcol0.xsa_x) v(xdut.xcol0.xsa_xb)

* report the analysis time for the CPU table
rusage time
.endc

.end
