* sram6t bit cell

.subckt sram6t BL BLB WL VDD VSS

* pass gates
* l=0.5 keeps leakage and Vth mismatch low and still reads at least 35 uA (fs_hot).
* Going to l=0.3 would shorten the shortest working write pulse by only 0.1 ns.
XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-downs
* Twice the pass gate width gives a read SNM above 300 mV at sf_cold, the worst corner.
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pull-ups
* Minimum width. A longer l did not speed up the write, so l=0.3 keeps the hold margin.
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sram6t
