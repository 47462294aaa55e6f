* small hierarchy for the area estimate

.subckt leaf A B VSS
XN1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 A B VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

.subckt drawn A B VSS
X1 A B VSS leaf
XN2 A B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends

.subckt top A B VSS
Xd0 A B VSS drawn
Xd1 A B VSS drawn
Xl0 A B VSS leaf
.ends
