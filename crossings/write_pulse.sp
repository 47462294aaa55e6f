* Bidrow write pulse at the macro

.include "$ROOT/spice/array16x16.spice"
.include "$ROOT/spice/rowdec.spice"
.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/bidrow.spice"

* macro, pin drivers and output loads
.include "$ROOT/benches/harness.inc"
.include "$ROOT/benches/power.stim"

* checkerboard in the array, awake
.include "$ROOT/benches/power.preset"

* bit 0 of word 3 (row 1) and of word 10 (row 5), written to 1 and to 0
.save v(xdut.wei) v(xdut.wl1) v(xdut.wl5) v(xdut.xarray.xr1c1.q) v(xdut.xarray.xr5c0.q)

* Run the first three cycles of the power stimulus (write, read, write) from the preset with uic,
* as the access bench does.
.control
tran 0.1n 150n uic
set wr_singlescale
set wr_vecnames
wrdata write_pulse.dat v(xdut.wei) v(xdut.wl1) v(xdut.wl5) v(xdut.xarray.xr1c1.q) v(xdut.xarray.xr5c0.q)

* report the analysis time for the CPU table
rusage time
.endc

.end
