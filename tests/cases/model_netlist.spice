* Model test netlist: a flat slice's sense pair and a cell
.subckt col_slice BL0 BLB0 BL1 BLB1 PCB S0 S0B S1 S1B D WEI SAE SO SOB VDD VDDP VSS
X3 VSS SAE xsa_foot VSS sky130_fd_pr__nfet_01v8 ad=1.17 pd=6.78 as=1.17 ps=6.78 w=3 l=0.15
X14 xsa_xb xsa_x xsa_foot VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X15 xsa_x xsa_xb VDDP VDD sky130_fd_pr__pfet_01v8 ad=0.265 pd=1.53 as=0.265 ps=1.53 w=1 l=0.15
X27 xsa_foot xsa_xb xsa_x VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.5
X40 xsa_foot xsa_x xsa_xb VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X41 xsa_x xsa_xb xsa_foot VSS sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28
+ w=1 l=0.5
Cw215 xsa_x xsa_xb 8.525e-16
.ends col_slice

.subckt sram6t BL BLB WL VDD VSS
XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sram6t
