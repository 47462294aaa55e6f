* positive-edge master-slave flop

.subckt dff D CKB CKP Q QB VDDP VDD VSS

* master input, open while the clock is low
* a clocked inverter and not a transmission gate, so a driven pin never reaches VDDP in sleep
* minimum PMOS, which take CKP load off every flop and still set M well inside the 1 ns setup
XPT1 NT1 D VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT2 M CKP NT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT1 M CKB NT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT2 NT2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* master latch
XNM1 MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM1 MB M VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM2 MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM2 MF MB VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF2 MF CKP M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPF2 MF CKB M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, open while the clock is high
XNT3 MB CKP S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT3 MB CKB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS1 SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS1 SB S VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS2 SF SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS2 SF SB VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT4 SF CKB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT4 SF CKP S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
* Q and QB each drive a predecoder or slice input over up to 60 um of wire
XNQ Q SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPQ Q SB VDDP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNQB QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPQB QB S VDDP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* internal wires, estimated
* The kit's li1 and met1 load a minimum-width wire with about 0.09 fF/um to substrate (Magic
* tech file, area plus fringe), about 0.1 fF/um with its neighbours. Lengths are for a
* standard-cell row of this block.
* stack nodes, 1 um
Cwnt1 NT1 VSS 0.1f
Cwnt2 NT2 VSS 0.1f
* master and slave nodes, 4 to 5 um
Cwm M VSS 0.5f
Cwmb MB VSS 0.5f
Cwmf MF VSS 0.4f
Cws S VSS 0.5f
Cwsb SB VSS 0.5f
Cwsf SF VSS 0.4f
* clock phases across the flop, 6 um each
Cwckb CKB VSS 0.6f
Cwckp CKP VSS 0.6f
* outputs to the cell edge, 3 um
Cwq Q VSS 0.3f
Cwqb QB VSS 0.3f

.ends dff
