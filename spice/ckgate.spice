* data flop clock gate

.subckt ckgate CLK WE CKB CKP DCKB DCKP VDDP VDD VSS

* enable latch, open while the clock is low
* a clocked inverter and not a transmission gate, so a driven pin never reaches VDDP in sleep
XPT1 NT1 WE VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT2 L CKP NT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT1 L CKB NT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT2 NT2 WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold the enable while the clock is high
* The latch closes on CKB and CKP, two gates after CLK, well inside the 0.5 ns hold of WE.
* EN drives only the gate's 2 um of input, so the latch is of minimum devices.
XNL1 EN L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL1 EN L VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL2 LF EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL2 LF EN VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF1 LF CKP L VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPF1 LF CKB L VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate the clock with the enable
* It takes CLK itself, not CKP, so that DCKB is high before the latch opens on the falling edge.
* Eight flops and 70 um of wire, about 35 fF, need no faster edge than the flops' setup and
* hold at the pins, so the gate is sized for charge.
XNG1 DCKB CLK NG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG2 NG1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG1 DCKB CLK VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG2 DCKB EN VDDP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second phase, for the same 35 fF
XNP DCKP DCKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPP DCKP DCKB VDDP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* internal wires, estimated
* About 0.1 fF/um of li1 and met1, as in ctrl, for a standard-cell row of this block.
Cwnt1 NT1 VSS 0.1f
Cwnt2 NT2 VSS 0.1f
Cwl L VSS 0.4f
Cwen EN VSS 0.5f
Cwlf LF VSS 0.3f
Cwng1 NG1 VSS 0.1f
Cwdckb DCKB VSS 0.4f
Cwckb CKB VSS 0.3f
Cwckp CKP VSS 0.3f

.ends ckgate
