.subckt ldo_core VDD VSS VOUT VSENSE VREF VRAMP PD PBIAS NBIAS VPG
XOTA VDD VSS VFB VREF VRAMP GATE PBIAS ldo_ota
XSUP VDD VSS VSENSE GATE VOUT PBIAS NBIAS ldo_suppressor
XDIV VSENSE VSS VFB VPG ldo_divider
XPASS VDD VSS GATE VOUT PD ldo_pass

* wire loads
CW1 GATE VSS 10f
CW2 VFB VSS 5f
.ends ldo_core
