* output latch and Q driver

.subckt dout SO SOB SAE SLPL Q VDD VSS

* invert sleep
* the PMOS is off in sleep with VDD across it, so it is high-threshold
XNLB SLPLB SLPL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPLB SLPLB SLPL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set, isolated
* SLPLB at the foot of the stack cuts the path from a collapsing VDDP input
XNS1 SETN SO NS1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNS2 NS1 SAE NS2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNS3 NS2 SLPLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPS1 SETN SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS2 SETN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS3 SETN SLPLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset, isolated
XNR1 RSTN SOB NR1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNR2 NR1 SAE NR2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNR3 NR2 SLPLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPR1 RSTN SOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR2 RSTN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR3 RSTN SLPLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset latch
* whichever bit is stored, two of the PMOS are off with VDD across them, so all four are
* high-threshold, and the set and reset PMOS are doubled to keep the access time
XNQ1 QI SETN NQ1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNQ2 NQ1 QIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPQ1 QI SETN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPQ2 QI QIB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB1 QIB RSTN NB1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNB2 NB1 QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPB1 QIB RSTN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB2 QIB QI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Q driver
* drives an inv_2 input, 10 fF and the pin wire in about 0.15 ns
* the PMOS is off while Q is low, so it is high-threshold and 3.5 um wide to keep the access
* time of a 2 um pfet_01v8
XNQD Q QIB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQD Q QIB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58

* internal wires, estimated
* The kit's li1 and met1 load a minimum-width wire with about 0.09 fF/um to substrate (Magic
* tech file, area plus fringe), about 0.1 fF/um with its neighbours. Lengths are for a
* standard-cell row of this block.
* sleep complement to six gates, 10 um
Cwslplb SLPLB VSS 1f
* set and reset to the latch, 4 um
Cwsetn SETN VSS 0.4f
Cwrstn RSTN VSS 0.4f
* latch nodes to each other and to the Q driver, 6 um
Cwqi QI VSS 0.6f
Cwqib QIB VSS 0.6f
* stack nodes, 1 um
Cwns1 NS1 VSS 0.1f
Cwns2 NS2 VSS 0.1f
Cwnr1 NR1 VSS 0.1f
Cwnr2 NR2 VSS 0.1f
Cwnq1 NQ1 VSS 0.1f
Cwnb1 NB1 VSS 0.1f

.ends dout
