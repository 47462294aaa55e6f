Bidrow write margin

.option scale=1e-6

* write pulse
* The macro's wordline and write enable are both high for 0.83 ns at fast, 1.98 V and -40 C,
* the shortest of the crossings (schematic, whole macro), so that pulse is used at every corner.
.param t_write=0.83n
.param t_edge=0.1n
.param t_one=3n
.param t_zero={t_one+t_write+3n}
.param t_stop={t_zero+t_write+3n}

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* selected and half-selected cells
xcell0 bl0 blb0 wl vdd 0 sram6t
xcell1 bl1 blb1 wl vdd 0 sram6t

* bitline load
* Stands for 15 unselected cells on each bitline: about 0.3 fF of pass gate junction
* and overlap per cell, plus 50 um of met1 (a 3 um cell pitch) at 0.12 fF/um.
cbl0 bl0 0 10.5f
cblb0 blb0 0 10.5f
cbl1 bl1 0 10.5f
cblb1 blb1 0 10.5f

* column slice
xslice bl0 blb0 bl1 blb1 pcb s0 s0b s1 s1b d wei sae so sob vdd vddp 0 col_slice

* column select and idle sense amplifier
vs0 s0 0 {vdd}
vs0b s0b 0 0
vs1 s1 0 0
vs1b s1b 0 {vdd}
vsae sae 0 0

* wordline driver
* 1 kohm source, and 65 fF for the other 28 pass gates of the row and its wire
vwls wls 0 pwl(0 0 {t_one} 0 {t_one+t_edge} {vdd} {t_one+t_write} {vdd} {t_one+t_write+t_edge} 0
+ {t_zero} 0 {t_zero+t_edge} {vdd} {t_zero+t_write} {vdd} {t_zero+t_write+t_edge} 0)
rwl wls wl 1k
cwl wl 0 65f

* write enable, same window as the wordline
vwei wei 0 pwl(0 0 {t_one} 0 {t_one+t_edge} {vdd} {t_one+t_write} {vdd} {t_one+t_write+t_edge} 0
+ {t_zero} 0 {t_zero+t_edge} {vdd} {t_zero+t_write} {vdd} {t_zero+t_write+t_edge} 0)

* data, 1 then 0, set up 1 ns ahead
vd d 0 pwl(0 0 {t_one-1n} 0 {t_one-1n+t_edge} {vdd} {t_zero-1n} {vdd} {t_zero-1n+t_edge} 0)

* precharge, released 0.3 ns around each pulse
vpcb pcb 0 pwl(0 0 {t_one-0.3n} 0 {t_one-0.3n+t_edge} {vdd} {t_one+t_write+0.3n} {vdd}
+ {t_one+t_write+0.3n+t_edge} 0 {t_zero-0.3n} 0 {t_zero-0.3n+t_edge} {vdd}
+ {t_zero+t_write+0.3n} {vdd} {t_zero+t_write+0.3n+t_edge} 0)

* start holding 0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0

.tran 5p {t_stop}

* cell state before each write and after the wordline fell
.csparam half={vdd/2}
.csparam at_start={t_one-0.1n}
.csparam at_one={t_zero-0.1n}
.csparam at_zero={t_stop-0.1n}

.control
set num_threads=1
run
meas tran q_start_v find v(xcell0.q) at=$&at_start
meas tran q_one_v find v(xcell0.q) at=$&at_one
meas tran q_zero_v find v(xcell0.q) at=$&at_zero
meas tran neighbour_q_v find v(xcell1.q) at=$&at_zero

* count writes that flipped the cell
let flip_one = (q_start_v lt half) and (q_one_v gt half)
let flip_zero = (q_one_v gt half) and (q_zero_v lt half)
let flips = flip_one + flip_zero
echo "write_flips = $&flips"

* report the analysis time for the CPU table
rusage time
.endc

.end
