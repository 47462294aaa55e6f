* Model test netlist: wire loads of a small macro level
.subckt bidrow CLK SAE VDD VSS
Xsed RBLB SAE VDDP VDD VSS se_delay
* timing nets
Cwsae SAE VSS 5.5f
Cwdwl DWL VSS 2f
Cwckb CKB VSS
+ 12f
.ends bidrow
