* wordline driver

.subckt wldrv PA PB WL SLPL VDDP VDD VSS

* select
XNA N PA M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB M PB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The predecode line's fall ends a read, so N's rise is on the close path: PA's PMOS is 3 um.
XPA N PA VDDP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB N PB VDDP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* driver
* 32 pass gates of 0.42/0.5 and 54 um of met2, about 70 fF, inside 0.3 ns 10-90
XNW WL N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
XPW WL N VDDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sleep clamp, always on
XNC WL SLPL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* internal wires, estimated
* The kit's li1 and met1 load a minimum-width wire with about 0.09 fF/um to substrate (Magic
* tech file, area plus fringe), about 0.1 fF/um with its neighbours. Lengths are for a
* standard-cell row of this block.
* NAND output to the driver, 4 um
Cwn N VSS 0.4f
* stack node, 1 um
Cwm M VSS 0.1f

.ends wldrv
