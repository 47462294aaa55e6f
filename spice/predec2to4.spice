* 2-to-4 predecoder

.subckt predec2to4 A0 A1 EN KILL Y0 Y1 Y2 Y3 VDDP VDD VSS

* true and complement address
XNI0 A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI0 A0B A0 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI1 A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI1 A1B A1 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* line 0, A1B A0B
* EN at the bottom of the stack, so the enable edge sees the least charge to move
XNA0 N0 A1B M0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNB0 M0 A0B K0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNE0 K0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPA0 N0 A1B VDDP VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPB0 N0 A0B VDDP VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPE0 N0 EN VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY0 Y0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XPY0 Y0 N0 VY VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* line 1, A1B A0
XNA1 N1 A1B M1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNB1 M1 A0 K1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNE1 K1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPA1 N1 A1B VDDP VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPB1 N1 A0 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPE1 N1 EN VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY1 Y1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XPY1 Y1 N1 VY VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* line 2, A1 A0B
XNA2 N2 A1 M2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNB2 M2 A0B K2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNE2 K2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPA2 N2 A1 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPB2 N2 A0B VDDP VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPE2 N2 EN VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY2 Y2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XPY2 Y2 N2 VY VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* line 3, A1 A0
XNA3 N3 A1 M3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNB3 M3 A0 K3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNE3 K3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPA3 N3 A1 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPB3 N3 A0 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPE3 N3 EN VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY3 Y3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XPY3 Y3 N3 VY VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* kill from the replica
* KILL pulls a read's line down 60 to 95 ps after RBLB rises (sf_cold, fs_hot), and the wordline
* driver's NAND then ends the row. The header lifts the line drivers off VDDP so that the kill does
* not fight them, and one header serves all four because one line at most is high. At 4 um it is
* a little over twice the line's PMOS. The A4:A3 predecoder ties KILL low, so its header stays on.
XPH VY KILL VDDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 um each for four driver inputs and the 42 um line, 8 um in all against 48 um on the drivers
XNK0 Y0 KILL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK1 Y1 KILL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK2 Y2 KILL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK3 Y3 KILL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* internal wires, estimated
* The kit's li1 and met1 load a minimum-width wire with about 0.09 fF/um to substrate (Magic
* tech file, area plus fringe), about 0.1 fF/um with its neighbours. Lengths are for a
* standard-cell row of this block.
* address complements to two NAND gates, 8 um
Cwa0b A0B VSS 0.8f
Cwa1b A1B VSS 0.8f
* enable to four NAND gates, 16 um
Cwen EN VSS 1.6f
* kill and header line along the four line drivers, 16 um each
Cwkill KILL VSS 1.6f
Cwvy VY VSS 1.6f
* NAND outputs to their line drivers, 4 um
Cwn0 N0 VSS 0.4f
Cwn1 N1 VSS 0.4f
Cwn2 N2 VSS 0.4f
Cwn3 N3 VSS 0.4f
* stack nodes, 1 um
Cwm0 M0 VSS 0.1f
Cwm1 M1 VSS 0.1f
Cwm2 M2 VSS 0.1f
Cwm3 M3 VSS 0.1f
Cwk0 K0 VSS 0.1f
Cwk1 K1 VSS 0.1f
Cwk2 K2 VSS 0.1f
Cwk3 K3 VSS 0.1f

.ends predec2to4
