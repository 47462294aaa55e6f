* bitline precharge and equaliser

.subckt precharge BL BLB PCB VDD

* restore a bitline from 0 V in about 3 ns at ss_cold, well inside the cycle
* Half a micron keeps the PCB line's charge a cycle down.
XPBL BL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPBLB BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* equaliser
XPEQ BL PCB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends precharge
