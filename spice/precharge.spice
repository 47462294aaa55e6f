* bitline precharge and equaliser

.subckt precharge BL BLB PCB VDD

* restore a bitline from 0 V in well under 3 ns at ss_cold
XPBL BL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLB BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equaliser
XPEQ BL PCB BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends precharge
