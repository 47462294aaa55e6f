* Model test netlist: a flat slice's sense pair and a cell
.subckt col_slice BL0 BLB0 BL1 BLB1 PCB S0 S0B S1 S1B D WEI SAE SO SOB VDD VDDP VSS
Xfoot VSS SAE xsa_foot VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb1 xsa_xb xsa_x xsa_foot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup xsa_x xsa_xb VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa1 xsa_foot xsa_xb xsa_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb2 xsa_foot xsa_x xsa_xb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2 xsa_x xsa_xb xsa_foot VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ w=1 l=0.5
Cx xsa_x xsa_xb 0.85f
.ends col_slice

.subckt sram6t BL BLB WL VDD VSS
XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sram6t
