* Bidrow standby current at one temperature

.include "$ROOT/spice/array16x16.spice"
.include "$ROOT/spice/rowdec.spice"
.include "$ROOT/spice/col_slice.spice"
.include "$ROOT/spice/bidrow.spice"

* integrate with Gear, which keeps the supply current free of the trapezoidal rule's ringing
.option method=gear

* macro, pin drivers and output loads
.include "$ROOT/benches/harness.inc"

* pins held in sleep
Vclk_in clk_in 0 0
Vwe_in we_in 0 0
Va0_in a0_in 0 0
Va1_in a1_in 0 0
Va2_in a2_in 0 0
Va3_in a3_in 0 0
Va4_in a4_in 0 0
Vd0_in d0_in 0 0
Vd1_in d1_in 0 0
Vd2_in d2_in 0 0
Vd3_in d3_in 0 0
Vd4_in d4_in 0 0
Vd5_in d5_in 0 0
Vd6_in d6_in 0 0
Vd7_in d7_in 0 0
Vsleep_in sleep_in 0 {vdd}

* word-unique pattern in the array and the sleep nodes, held through the operating point
.include "$ROOT/benches/standby.preset"

* cells on both diagonals of the array, read back at the end
.save v(xdut.xarray.xr0c0.q) v(xdut.xarray.xr1c1.q) v(xdut.xarray.xr2c2.q) v(xdut.xarray.xr3c3.q) v(xdut.xarray.xr4c4.q) v(xdut.xarray.xr5c5.q) v(xdut.xarray.xr6c6.q) v(xdut.xarray.xr7c7.q)
.save v(xdut.xarray.xr8c8.q) v(xdut.xarray.xr9c9.q) v(xdut.xarray.xr10c10.q) v(xdut.xarray.xr11c11.q) v(xdut.xarray.xr12c12.q) v(xdut.xarray.xr13c13.q) v(xdut.xarray.xr14c14.q) v(xdut.xarray.xr15c15.q)
.save v(xdut.xarray.xr0c15.q) v(xdut.xarray.xr1c14.q) v(xdut.xarray.xr2c13.q) v(xdut.xarray.xr3c12.q) v(xdut.xarray.xr4c11.q) v(xdut.xarray.xr5c10.q) v(xdut.xarray.xr6c9.q) v(xdut.xarray.xr7c8.q)
.save v(xdut.xarray.xr8c7.q) v(xdut.xarray.xr9c6.q) v(xdut.xarray.xr10c5.q) v(xdut.xarray.xr11c4.q) v(xdut.xarray.xr12c3.q) v(xdut.xarray.xr13c2.q) v(xdut.xarray.xr14c1.q) v(xdut.xarray.xr15c0.q)
.save i(vvdd)

* Solve the operating point with the preset held, not uic. VDDP and the floating bitlines then
* start at their leakage balance, which a transient from 0 V reaches only after hundreds of
* microseconds at ff_hot, and far later when cold.
.control
tran 50n 3u
let i_vdd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata standby_temp.dat i_vdd v(xdut.xarray.xr0c0.q) v(xdut.xarray.xr1c1.q) v(xdut.xarray.xr2c2.q) v(xdut.xarray.xr3c3.q) v(xdut.xarray.xr4c4.q) v(xdut.xarray.xr5c5.q) v(xdut.xarray.xr6c6.q) v(xdut.xarray.xr7c7.q) v(xdut.xarray.xr8c8.q) v(xdut.xarray.xr9c9.q) v(xdut.xarray.xr10c10.q) v(xdut.xarray.xr11c11.q) v(xdut.xarray.xr12c12.q) v(xdut.xarray.xr13c13.q) v(xdut.xarray.xr14c14.q) v(xdut.xarray.xr15c15.q) v(xdut.xarray.xr0c15.q) v(xdut.xarray.xr1c14.q) v(xdut.xarray.xr2c13.q) v(xdut.xarray.xr3c12.q) v(xdut.xarray.xr4c11.q) v(xdut.xarray.xr5c10.q) v(xdut.xarray.xr6c9.q) v(xdut.xarray.xr7c8.q) v(xdut.xarray.xr8c7.q) v(xdut.xarray.xr9c6.q) v(xdut.xarray.xr10c5.q) v(xdut.xarray.xr11c4.q) v(xdut.xarray.xr12c3.q) v(xdut.xarray.xr13c2.q) v(xdut.xarray.xr14c1.q) v(xdut.xarray.xr15c0.q)

* report the analysis time
rusage time
.endc

.end
