* latch-type sense amplifier

.subckt senseamp DL DLB SAE SO SOB VDDP VDD VSS

* input isolation
* open while SAE is low, so the latch nodes follow the data lines
XISL X SAE DL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISR XB SAE DLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled input pair
* 2.4/0.5 a side in 0.6/0.5 fingers, one instance a finger, listed up the drawn diffusion
* D D S A X A S B XB B S B XB B S A X A S D D (A drains on X, B on XB, S is FOOT, D a dummy on
* FOOT that LVS drops). The finger width trades offset against the latch nodes' charge on every
* read: 1 um fingers put the average current 1.2 uA over its limit, and 0.5 um fingers lose a
* third more offset to the kit's width term. sa and sb come from the drawn diffusion: each gate's
* distance to its bottom and top end. ad, as, pd and ps take half of each region beside the gate.
XNL1A X XB FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 sa=1.825 sb=7.285
XNL1B X XB FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 sa=2.605 sb=6.505
XNR1A XB X FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 sa=3.385 sb=5.725
XNR1B XB X FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 sa=4.165 sb=4.945
XNR2A XB X FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 sa=4.945 sb=4.165
XNR2B XB X FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 sa=5.725 sb=3.385
XNL2A X XB FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 sa=6.505 sb=2.605
XNL2B X XB FOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 sa=7.285 sb=1.825

* latch pull-ups
* minimum length pulls the winning node back before the losing output gate trips
XPL X XB VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR XB X VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* foot
XNF FOOT SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* invert enable
XNSB SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSB SAEB SAE VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* outputs held low while SAE is low
XNOA SO XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNOB SO SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPOA NSO SAEB VDDP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPOB SO XB NSO VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNPA SOB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPB SOB SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPA NSOB SAEB VDDP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPPB SOB X NSOB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

.ends senseamp
