* Bidrow macro, 32 words by 8 bits

.subckt bidrow CLK WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 SLEEP VDD VSS

* power gate and sleep sequencer
Xpg SLEEP SLP SLPL VDDP VDD VSS pgate

* input flops
Xfwe WE CKB CKP WEQ WEQB VDDP VDD VSS dff
Xfa0 A0 CKB CKP A0Q A0QB VDDP VDD VSS dff
Xfa1 A1 CKB CKP A1Q A1QB VDDP VDD VSS dff
Xfa2 A2 CKB CKP A2Q A2QB VDDP VDD VSS dff
Xfa3 A3 CKB CKP A3Q A3QB VDDP VDD VSS dff
Xfa4 A4 CKB CKP A4Q A4QB VDDP VDD VSS dff

* data flops, clocked on writes only
* They keep the last written data through reads. Nothing reads DQ then, because WEI gates the
* write drivers.
Xckg CLK WE CKB CKP DCKB DCKP VDDP VDD VSS ckgate
Xfd0 D0 DCKB DCKP DQ0 DQB0 VDDP VDD VSS dff
Xfd1 D1 DCKB DCKP DQ1 DQB1 VDDP VDD VSS dff
Xfd2 D2 DCKB DCKP DQ2 DQB2 VDDP VDD VSS dff
Xfd3 D3 DCKB DCKP DQ3 DQB3 VDDP VDD VSS dff
Xfd4 D4 DCKB DCKP DQ4 DQB4 VDDP VDD VSS dff
Xfd5 D5 DCKB DCKP DQ5 DQB5 VDDP VDD VSS dff
Xfd6 D6 DCKB DCKP DQ6 DQB6 VDDP VDD VSS dff
Xfd7 D7 DCKB DCKP DQ7 DQB7 VDDP VDD VSS dff

* control, replica timing and sense enable
Xctrl CLK WEQ A0Q DWL RBLB SAE SLP SLPL CKB CKP WLEN PCB S0 S0B S1 S1B WEI VDDP VDD VSS ctrl
Xdwl WLEN WEQB PCB DWL RBLB RBLD VDDP VDD VSS dummy_wl
Xsed RBLD SAE VDDP VDD VSS se_delay

* row decoder and array
Xrow A1Q A2Q A3Q A4Q WLEN RBLB SLPL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS rowdec
Xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array16x16

* column slices, bit i on columns 2i and 2i+1
Xcol0 BL0 BLB0 BL1 BLB1 PCB S0 S0B S1 S1B DQ0 WEI SAE SO0 SOB0 VDD VDDP VSS col_slice
Xcol1 BL2 BLB2 BL3 BLB3 PCB S0 S0B S1 S1B DQ1 WEI SAE SO1 SOB1 VDD VDDP VSS col_slice
Xcol2 BL4 BLB4 BL5 BLB5 PCB S0 S0B S1 S1B DQ2 WEI SAE SO2 SOB2 VDD VDDP VSS col_slice
Xcol3 BL6 BLB6 BL7 BLB7 PCB S0 S0B S1 S1B DQ3 WEI SAE SO3 SOB3 VDD VDDP VSS col_slice
Xcol4 BL8 BLB8 BL9 BLB9 PCB S0 S0B S1 S1B DQ4 WEI SAE SO4 SOB4 VDD VDDP VSS col_slice
Xcol5 BL10 BLB10 BL11 BLB11 PCB S0 S0B S1 S1B DQ5 WEI SAE SO5 SOB5 VDD VDDP VSS col_slice
Xcol6 BL12 BLB12 BL13 BLB13 PCB S0 S0B S1 S1B DQ6 WEI SAE SO6 SOB6 VDD VDDP VSS col_slice
Xcol7 BL14 BLB14 BL15 BLB15 PCB S0 S0B S1 S1B DQ7 WEI SAE SO7 SOB7 VDD VDDP VSS col_slice

* output latches
Xout0 SO0 SOB0 SAE SLPL Q0 VDD VSS dout
Xout1 SO1 SOB1 SAE SLPL Q1 VDD VSS dout
Xout2 SO2 SOB2 SAE SLPL Q2 VDD VSS dout
Xout3 SO3 SOB3 SAE SLPL Q3 VDD VSS dout
Xout4 SO4 SOB4 SAE SLPL Q4 VDD VSS dout
Xout5 SO5 SOB5 SAE SLPL Q5 VDD VSS dout
Xout6 SO6 SOB6 SAE SLPL Q6 VDD VSS dout
Xout7 SO7 SOB7 SAE SLPL Q7 VDD VSS dout

* wire loads, met1 and met2 at about 0.1 fF/um
* clock phases to six flops and the data clock gate, 60 um each
Cwckb CKB VSS 6f
Cwckp CKP VSS 6f
* data flop clock phases, 70 um each
Cwdckb DCKB VSS 7f
Cwdckp DCKP VSS 7f
* flop outputs to the decoder, ctrl and slices
Cwa0 A0Q VSS 2f
Cwa1 A1Q VSS 4f
Cwa2 A2Q VSS 4f
Cwa3 A3Q VSS 4f
Cwa4 A4Q VSS 4f
Cwwe WEQ VSS 2f
Cwd0 DQ0 VSS 6f
Cwd1 DQ1 VSS 6f
Cwd2 DQ2 VSS 6f
Cwd3 DQ3 VSS 6f
Cwd4 DQ4 VSS 6f
Cwd5 DQ5 VSS 6f
Cwd6 DQ6 VSS 6f
Cwd7 DQ7 VSS 6f
* slice controls from ctrl and se_delay to the slice row, 10 um
* The drawn slices carry these lines across their own width.
Cwpcb PCB VSS 1f
Cws0 S0 VSS 1f
Cws0b S0B VSS 1f
Cws1 S1 VSS 1f
Cws1b S1B VSS 1f
Cwwei WEI VSS 1f
Cwsae SAE VSS 1f
* timing nets
Cwwlen WLEN VSS 4f
Cwdwl DWL VSS 2f
* RBLB reaches the A2:A1 predecoder only, 20 um
Cwrblb RBLB VSS 2f
Cwrbld RBLD VSS 2f
Cwweqb WEQB VSS 4f
* sleep nets, SLPL reaches the decoder, ctrl and every latch
Cwslpl SLPL VSS 15f
Cwslp SLP VSS 1f
* sense outputs to the latches and Q to the pins
Cwso0 SO0 VSS 0.5f
Cwsob0 SOB0 VSS 0.5f
Cwq0 Q0 VSS 1f
Cwso1 SO1 VSS 0.5f
Cwsob1 SOB1 VSS 0.5f
Cwq1 Q1 VSS 1f
Cwso2 SO2 VSS 0.5f
Cwsob2 SOB2 VSS 0.5f
Cwq2 Q2 VSS 1f
Cwso3 SO3 VSS 0.5f
Cwsob3 SOB3 VSS 0.5f
Cwq3 Q3 VSS 1f
Cwso4 SO4 VSS 0.5f
Cwsob4 SOB4 VSS 0.5f
Cwq4 Q4 VSS 1f
Cwso5 SO5 VSS 0.5f
Cwsob5 SOB5 VSS 0.5f
Cwq5 Q5 VSS 1f
Cwso6 SO6 VSS 0.5f
Cwsob6 SOB6 VSS 0.5f
Cwq6 Q6 VSS 1f
Cwso7 SO7 VSS 0.5f
Cwsob7 SOB7 VSS 0.5f
Cwq7 Q7 VSS 1f

.ends bidrow
