* ldo_core, extracted by Magic
.subckt ldo_core VDD VSS VOUT
.ends
