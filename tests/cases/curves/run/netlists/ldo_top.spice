* ldo_top, extracted by Magic
.subckt ldo_top VDD VSS VOUT
.ends
