Bidrow hold static noise margin

.option scale=1e-6

* cell biased for hold
xcell bl blb wl vdd 0 sram6t
vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* half-cell forcing
* The sweep drives one storage node of the real cell through a resistor that is altered
* between 1 mohm (forced) and 1 Tohm (released), so both curves come from one sample.
vsweep sweep 0 0
rq sweep xcell.q 1e-3
rqb sweep xcell.qb 1e12

* probes
vl vout_l xcell.qb 0
vr vout_r xcell.q 0

.control
set num_threads=1
let vtop = @vdd[dc]

* sweep Q, read QB
dc vsweep 0 $&vtop 2m

* sweep QB, read Q
alter rq 1e12
alter rqb 1e-3
dc vsweep 0 $&vtop 2m

* write both curves
* v(vout_l) of this plot is only the sweep, so it is replaced by the first plot's curve
let v(vout_l) = dc1.v(vout_l)
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(vout_l) v(vout_r)

* report the analysis time for the CPU table
rusage time
.endc

.end
