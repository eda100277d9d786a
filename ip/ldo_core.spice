.include ldo_ota.spice
.include ldo_suppressor.spice
.include ldo_divider.spice
.include ldo_pass.spice
.include ldo_clamp.spice

.subckt ldo_core VDD VSS VOUT VSENSE VREF VRAMP PD PBIAS NBIAS VPG GATE VFB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XOTA VDD VSS VFB VREF VRAMP GATE PBIAS ldo_ota
XSUP VDD VSS VSENSE GATE VOUT PBIAS NBIAS ldo_suppressor
XDIV VSENSE VSS VDD VFB VPG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_divider
XPASS VDD VSS GATE VOUT PD ldo_pass
XCLAMP VDD VSS GATE VOUT NBIAS PD ldo_clamp
.ends ldo_core
