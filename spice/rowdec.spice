* row decoder

.subckt rowdec A1 A2 A3 A4 WLEN KILL SLPL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS

* predecoders, A2:A1 and A4:A3
* Only A2:A1 is gated by WLEN. A4:A3 decodes statically, so its lines move only when the
* address does, and a wordline still needs the gated line to rise. Only A2:A1 takes the kill.
Xpla A1 A2 WLEN KILL PA0 PA1 PA2 PA3 VDDP VDD VSS predec2to4
Xplb A3 A4 VDDP VSS PB0 PB1 PB2 PB3 VDDP VDD VSS predec2to4

* predecode lines run the column height, met1 42 um at 0.09 fF/um
Cpa0 PA0 VSS 3.7f
Cpa1 PA1 VSS 3.7f
Cpa2 PA2 VSS 3.7f
Cpa3 PA3 VSS 3.7f
Cpb0 PB0 VSS 3.7f
Cpb1 PB1 VSS 3.7f
Cpb2 PB2 VSS 3.7f
Cpb3 PB3 VSS 3.7f

* wordline drivers, row = A4:A1
Xwl0 PA0 PB0 WL0 SLPL VDDP VDD VSS wldrv
Xwl1 PA1 PB0 WL1 SLPL VDDP VDD VSS wldrv
Xwl2 PA2 PB0 WL2 SLPL VDDP VDD VSS wldrv
Xwl3 PA3 PB0 WL3 SLPL VDDP VDD VSS wldrv
Xwl4 PA0 PB1 WL4 SLPL VDDP VDD VSS wldrv
Xwl5 PA1 PB1 WL5 SLPL VDDP VDD VSS wldrv
Xwl6 PA2 PB1 WL6 SLPL VDDP VDD VSS wldrv
Xwl7 PA3 PB1 WL7 SLPL VDDP VDD VSS wldrv
Xwl8 PA0 PB2 WL8 SLPL VDDP VDD VSS wldrv
Xwl9 PA1 PB2 WL9 SLPL VDDP VDD VSS wldrv
Xwl10 PA2 PB2 WL10 SLPL VDDP VDD VSS wldrv
Xwl11 PA3 PB2 WL11 SLPL VDDP VDD VSS wldrv
Xwl12 PA0 PB3 WL12 SLPL VDDP VDD VSS wldrv
Xwl13 PA1 PB3 WL13 SLPL VDDP VDD VSS wldrv
Xwl14 PA2 PB3 WL14 SLPL VDDP VDD VSS wldrv
Xwl15 PA3 PB3 WL15 SLPL VDDP VDD VSS wldrv

.ends rowdec
