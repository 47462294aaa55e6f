Bidrow write margin

.option scale=1e-6

* write pulse
* The wordline and write enable are both high for 0.83 ns at every corner, under the macro's
* shortest overlap of the crossings (0.879 ns at ff, 1.98 V and -40 C, whole macro). The buffers
* shorten the pulse by a delay that moves with corner and sample, so the deck trims the pulse at
* their inputs until the overlap at WL and WEI, between their 50 % points, is t_write.
.param t_write=0.83n
.param t_trim=0
.param t_edge=0.1n
.param t_lead=0.2n
.param t_one=3n
.param t_zero={t_one+t_write+3n}
.param t_stop={t_zero+t_write+3n}
.param t_high={t_write+t_trim}

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vbench vbench 0 {vdd}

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

* pin drivers on the bench supply
* Keep them after the cells and the slice. Mismatch is drawn in netlist order, so a device
* placed ahead of those changes every sample's draw.

* column 0 selected, sense amplifier idle
* buf_2 is about as strong as the macro's driver of each static pin, or stronger.
xbs0 vbench 0 0 vbench vbench s0 sky130_fd_sc_hd__buf_2
xbs0b 0 0 0 vbench vbench s0b sky130_fd_sc_hd__buf_2
xbs1 0 0 0 vbench vbench s1 sky130_fd_sc_hd__buf_2
xbs1b vbench 0 0 vbench vbench s1b sky130_fd_sc_hd__buf_2
xbsae 0 0 0 vbench vbench sae sky130_fd_sc_hd__buf_2

* wordline
* buf_8 gives 0.14 ns 10-90 rising and 0.07 ns falling into the row at tt, and 0.24 and 0.09 ns
* at ss_cold, against 0.14 and 0.08 ns, and 0.19 and 0.09 ns, from wldrv in the macro. 65 fF
* stands for the other 28 pass gates of the row and its 54 um of met2.
vwl_in wl_in 0 pwl(0 0 {t_one} 0 {t_one+t_edge} {vdd} {t_one+t_high} {vdd} {t_one+t_high+t_edge} 0
+ {t_zero} 0 {t_zero+t_edge} {vdd} {t_zero+t_high} {vdd} {t_zero+t_high+t_edge} 0)
xbwl wl_in 0 0 vbench vbench wl sky130_fd_sc_hd__buf_8
cwl wl 0 65f

* write enable
* It leads the wordline by about 0.1 ns at both edges, as in the macro. buf_2 gives 0.33 ns
* rising and 0.14 ns falling at tt, and 0.55 and 0.17 ns at ss_cold, against 0.32 and 0.16 ns,
* and 0.45 and 0.17 ns, from ctrl. 36 fF stands for the WEI pins of the other seven slices and
* 55 um of wire.
vwei_in wei_in 0 pwl(0 0 {t_one-t_lead} 0 {t_one-t_lead+t_edge} {vdd} {t_one-t_lead+t_high} {vdd}
+ {t_one-t_lead+t_high+t_edge} 0 {t_zero-t_lead} 0 {t_zero-t_lead+t_edge} {vdd} {t_zero-t_lead+t_high} {vdd}
+ {t_zero-t_lead+t_high+t_edge} 0)
xbwei wei_in 0 0 vbench vbench wei sky130_fd_sc_hd__buf_2
cwei wei 0 36f

* data, 1 then 0, set up 1 ns ahead
* buf_2 is stronger than the data flop's output. 6 fF stands for the wire from the flop.
vd_in d_in 0 pwl(0 0 {t_one-1n} 0 {t_one-1n+t_edge} {vdd} {t_zero-1n} {vdd} {t_zero-1n+t_edge} 0)
xbd d_in 0 0 vbench vbench d sky130_fd_sc_hd__buf_2
cd d 0 6f

* precharge, off from 0.3 ns before the write enable to 0.3 ns after the wordline
* buf_6 gives 0.12 ns rising and 0.07 ns falling at tt, and 0.21 and 0.08 ns at ss_cold, against
* 0.15 and 0.13 ns, and 0.20 and 0.15 ns, from ctrl. 39 fF stands for the PCB pins of the other
* seven slices, the replica column and 55 um of wire.
vpcb_in pcb_in 0 pwl(0 0 {t_one-t_lead-0.3n} 0 {t_one-t_lead-0.3n+t_edge} {vdd}
+ {t_one+t_high+0.3n} {vdd} {t_one+t_high+0.3n+t_edge} 0
+ {t_zero-t_lead-0.3n} 0 {t_zero-t_lead-0.3n+t_edge} {vdd}
+ {t_zero+t_high+0.3n} {vdd} {t_zero+t_high+0.3n+t_edge} 0)
xbpcb pcb_in 0 0 vbench vbench pcb sky130_fd_sc_hd__buf_6
cpcb pcb 0 39f

* start holding 0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0

.save v(wl) v(wei) v(xcell0.q) v(xcell1.q)

* cell state before each write and after the wordline fell
.csparam half={vdd/2}
.csparam at_start={t_one-0.1n}
.csparam at_one={t_zero-0.1n}
.csparam at_zero={t_stop-0.1n}
.csparam t_end={t_stop}
.csparam t_target={t_write}

.control
set num_threads=1

* trim the pulse, then run the write
let trim = 0
let pass = 0
while pass < 3
  alterparam t_trim = $&trim
  reset
  tran 5p $&t_end
  meas tran wl_up1 when v(wl)=$&half rise=1
  meas tran wl_down1 when v(wl)=$&half fall=1
  meas tran wei_up1 when v(wei)=$&half rise=1
  meas tran wei_down1 when v(wei)=$&half fall=1
  meas tran wl_up2 when v(wl)=$&half rise=2
  meas tran wl_down2 when v(wl)=$&half fall=2
  meas tran wei_up2 when v(wei)=$&half rise=2
  meas tran wei_down2 when v(wei)=$&half fall=2
  let start1 = wl_up1 + (wei_up1 - wl_up1)*(wei_up1 gt wl_up1)
  let end1 = wl_down1 + (wei_down1 - wl_down1)*(wei_down1 lt wl_down1)
  let start2 = wl_up2 + (wei_up2 - wl_up2)*(wei_up2 gt wl_up2)
  let end2 = wl_down2 + (wei_down2 - wl_down2)*(wei_down2 lt wl_down2)
  let first = end1 - start1
  let second = end2 - start2
  let overlap = first + (second - first)*(second lt first)
  echo "pass $&pass: overlap $&overlap s, trim $&trim s"
  if pass < 2
    let trim = trim - overlap + t_target
    destroy all
  end
  let pass = pass + 1
end
meas tran q_start_v find v(xcell0.q) at=$&at_start
meas tran q_one_v find v(xcell0.q) at=$&at_one
meas tran q_zero_v find v(xcell0.q) at=$&at_zero
meas tran neighbour_q_v find v(xcell1.q) at=$&at_zero

* count writes that flipped the cell
let flip_one = (q_start_v lt half) and (q_one_v gt half)
let flip_zero = (q_one_v gt half) and (q_zero_v lt half)
let flips = flip_one + flip_zero
let overlap_ns = overlap*1e9
echo "write_overlap_ns = $&overlap_ns"
echo "write_flips = $&flips"

* report the analysis time for the CPU table
rusage time
.endc

.end
