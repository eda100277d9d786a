* small extracted netlist for the coupling table
.subckt ldo_top VDD VSS VREF VSENSE PD BIAS_EN SS_RELEASE PG_RAW TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
C0 VREF PG_RAW 9.0f
C1 PG_RAW VREF 1e-15
Cw2 vpg PD 2.5e-16
Cw3 nbias pass_off 0.006p
Cw4 VSENSE VSS 4e-15
Cw5 vfb SS_RELEASE 1e-18
Cw6 pbias BIAS_EN 3e-16
Cw7 vpg TRIM0 5e-16
Cw8 TRIM1 VSS 2f
Cw9 TRIM2 VSS 2f
Cw10 TRIM3 VSS 2f
Cw11 TRIM4 VSS 2f
.ends
