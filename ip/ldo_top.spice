.include ldo_core.spice
.include ldo_bias.spice
.include ldo_softstart.spice
.include ldo_pgcomp.spice
.include ldo_cout.spice

.subckt ldo_top VDD VSS VOUT VSENSE VREF IBIAS PD BIAS_EN SS_RELEASE PG_RAW TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE VDD VSS VOUT VSENSE VREF VRAMP PASS_OFF PBIAS NBIAS VPG GATE VFB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_core
XBIAS VDD VSS IBIAS PD BIAS_EN PBIAS NBIAS ldo_bias
XSS VDD VSS PBIAS PD SS_RELEASE VRAMP PASS_OFF ldo_softstart
XPG VDD VSS VPG VREF PBIAS PG_RAW ldo_pgcomp
XCOUT VOUT VSS ldo_cout
.ends ldo_top
