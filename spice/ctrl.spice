* cycle control

.subckt ctrl CLK WEQ A0Q DWL RBLB SAE SLP SLPL CKB CKP WLEN PCB S0 S0B S1 S1B WEI VDDP VDD VSS

* clock phases for the address and WE flops and the data clock gate
* 1/2 for six flops, the gate's latch, the start pulse and 120 um of wire, about 35 fF each
* Shared phases cost less charge a cycle than a local pair of inverters in every flop.
XNK2 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK2 CKB CLK VDDP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK3 CKP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK3 CKP CKB VDDP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay the clock for the edge pulse
* Three stages at l=0.5 from CKB set the pulse, 0.54 ns at tt. CKB replaces a clock inverter of
* the chain's own, because every node here switches on both clock edges.
XND1 CD1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD1 CD1 CKB VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 CD2 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 CD2 CD1 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND3 CD3 CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 CD3 CD2 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start pulse, high for the chain's delay after CLK rises
XNP1 SETP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP2 SETP CD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPP1 NP CKB VDDP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPP2 SETP CD3 NP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* end of cycle: SAE on a read, the write timer on a write, or sleep
XNR1 RN SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR2 RN WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR3 RN SLPL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR1 NR1 SLPL VDDP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPR2 NR2 WDONE NR1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPR3 RN SAE NR2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNR4 RST RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR4 RST RN VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cycle latch, set by the start pulse
XNL1 CYC RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNL2 CYC CYCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL1 NL1 RST VDDP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPL2 CYC CYCB NL1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNL3 CYCB SETP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNL4 CYCB CYC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL3 NL2 SETP VDDP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPL4 CYCB CYC NL2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* decode wait, six stages, so that the flops and predecoder inputs settle first
* The start pulse now follows CKB, a gate later than before, so the gate load on W2 is gone.
XNW1 W1 CYC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPW1 W1 CYC VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNW2 W2 W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPW2 W2 W1 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNW3 W3 W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPW3 W3 W2 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNW4 W4 W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPW4 W4 W3 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNW5 W5 W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPW5 W5 W4 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNW6 W6 W5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPW6 W6 W5 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wordline enable
* ends with the cycle, or on a read as soon as the replica bitline has fallen, so the
* bitlines stop near the sensed swing
XNE1 WLN CYC NE1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNE2 NE1 W6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPE1 WLN CYC VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPE2 WLN W6 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNE3 WLEN WLN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNE4 WLEN RBLB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPE3 NE3 RBLB VDDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPE4 WLEN WLN NE3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* write pulse, gated by the wordline enable
XNI1 WIN WLEN NI1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI2 NI1 WEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPI1 WIN WLEN VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPI2 WIN WEQ VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI3 WEI WIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI3 WEI WIN VDDP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write timer, a NAND and seven inverters from the far end of the dummy wordline
* its first stage is a NAND with WEQ, so the chain stays still on reads
* Three stages at l=0.5 set the delay in place of gate loads, for half the switched charge.
XNT1 T1 DWL NT1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT0 NT1 WEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT1 T1 DWL VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPT0 T1 WEQ VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNT2 T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT2 T2 T1 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT3 T3 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT3 T3 T2 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT4 T4 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT4 T4 T3 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT5 T5 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT5 T5 T4 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNT6 T6 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT6 T6 T5 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNT7 T7 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT7 T7 T6 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNT8 T8 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT8 T8 T7 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* write done
XNO1 WDN T8 NO1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO2 NO1 WEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPO1 WDN T8 VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPO2 WDN WEQ VDDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO3 WDONE WDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPO3 WDONE WDN VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* address bit 0 complement
XNA1 A0QB A0Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA1 A0QB A0Q VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge off for the cycle and while the dummy wordline is high, held off in sleep
* always on: SLP's PMOS sits next to VDD, so a collapsing VDDP input draws no current
* SLP's PMOS is off in sleep with VDD across it, so it is high-threshold and 2 um wide for the
* strength of the 1.68 um pfet_01v8 beside it
XNC1 PCBB SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC2 PCBB CYC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC3 PCBB DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC1 NC1 SLP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 NC2 CYC NC1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPC3 PCBB DWL NC2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* Precharge turns back on after the cycle, when nothing waits for it, so the NMOS that turns it
* on is 1 um and loads PCBB less.
XNC4 PCB PCBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC4 PCB PCBB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* column selects, always on and held off in sleep
* SLPL's PMOS are off in sleep with VDD across them, so they are high-threshold and 2.5 um
* wide for the strength of a 2 um pfet_01v8
XNM1 S0 A0Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNM2 S0 SLPL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPM1 NM1 SLPL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XPM2 S0 A0Q NM1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3 S0B S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPM3 S0B S0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNM4 S1 A0QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNM5 S1 SLPL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPM4 NM2 SLPL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XPM5 S1 A0QB NM2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM6 S1B S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPM6 S1B S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* internal wires, estimated
* The kit's li1 and met1 load a minimum-width wire with about 0.09 fF/um to substrate (Magic
* tech file, area plus fringe), about 0.1 fF/um with its neighbours. Lengths are for a
* standard-cell row of this block. Routes between blocks are in the macro netlist.
* delay chain and start pulse
Cwcd1 CD1 VSS 0.3f
Cwcd2 CD2 VSS 0.3f
Cwcd3 CD3 VSS 0.4f
Cwnp NP VSS 0.1f
Cwsetp SETP VSS 0.4f
* end of cycle and cycle latch
Cwrn RN VSS 0.4f
Cwnr1 NR1 VSS 0.1f
Cwnr2 NR2 VSS 0.1f
Cwrst RST VSS 0.4f
Cwnl1 NL1 VSS 0.1f
Cwnl2 NL2 VSS 0.1f
Cwcyc CYC VSS 1.2f
Cwcycb CYCB VSS 0.4f
* decode wait
Cww1 W1 VSS 0.3f
Cww2 W2 VSS 0.3f
Cww3 W3 VSS 0.3f
Cww4 W4 VSS 0.3f
Cww5 W5 VSS 0.3f
Cww6 W6 VSS 0.4f
* wordline enable and write pulse
Cwwln WLN VSS 0.4f
Cwne1 NE1 VSS 0.1f
Cwne3 NE3 VSS 0.1f
Cwwlen WLEN VSS 0.5f
Cwwin WIN VSS 0.3f
Cwni1 NI1 VSS 0.1f
* write timer and write done
Cwnt1 NT1 VSS 0.1f
Cwt1 T1 VSS 0.3f
Cwt2 T2 VSS 0.3f
Cwt3 T3 VSS 0.3f
Cwt4 T4 VSS 0.3f
Cwt5 T5 VSS 0.3f
Cwt6 T6 VSS 0.3f
Cwt7 T7 VSS 0.3f
Cwt8 T8 VSS 0.3f
Cwwdn WDN VSS 0.3f
Cwno1 NO1 VSS 0.1f
Cwwdone WDONE VSS 0.5f
* precharge and column selects
Cwa0qb A0QB VSS 0.4f
Cwpcbb PCBB VSS 0.4f
Cwnc1 NC1 VSS 0.1f
Cwnc2 NC2 VSS 0.1f
Cwnm1 NM1 VSS 0.1f
Cwnm2 NM2 VSS 0.1f
Cws0 S0 VSS 0.4f
Cws1 S1 VSS 0.4f
* inputs spread over the block
Cwdwl DWL VSS 0.8f
Cwrblb RBLB VSS 0.4f
Cwsae SAE VSS 0.4f
Cwslpl SLPL VSS 1.2f
Cwslp SLP VSS 0.3f
Cwweq WEQ VSS 1f
Cwa0q A0Q VSS 0.6f

.ends ctrl
