* column slice

.subckt col_slice BL0 BLB0 BL1 BLB1 PCB S0 S0B S1 S1B D WEI SAE SO SOB VDD VDDP VSS

* precharge, one per column
Xpre0 BL0 BLB0 PCB VDD precharge
Xpre1 BL1 BLB1 PCB VDD precharge

* mux, write driver and sense amplifier
Xmux BL0 BLB0 BL1 BLB1 S0 S0B S1 S1B DL DLB VDD VSS colmux
Xwdrv DL DLB D WEI VDDP VDD VSS wdrv
Xsa DL DLB SAE SO SOB VDDP VDD VSS senseamp

.ends col_slice
