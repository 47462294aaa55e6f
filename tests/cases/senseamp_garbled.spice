* pair with one finger's sa lost and another's ad mangled

.subckt pair X XB FOOT VSS
XNL1A X XB FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.14 as=0.14 pd=1.28 ps=1.28 sa=1.825 sb=7.285
XNL1B X XB FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.14 as=0.14 pd=1.28 ps=1.28 sb=6.505
XNR1A XB X FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.1.4 as=0.14 pd=1.28 ps=1.28 sa=3.385 sb=5.725
.ends pair
