* small extracted netlist with wire resistance, each net split into nodes
.subckt ldo_top VDD VSS VREF VSENSE PD BIAS_EN SS_RELEASE PG_RAW TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rw0 VREF__label11xn1 VREF__label11xn2 12.5
Cw0 VREF__label11xn1 PG_RAW__label3xn0 1e-15
Cw1 PG_RAW__label3xt1 VREF__label11xn2 2e-15
Cw2 VREF PG_RAW 3e-15
Cw3 vpg__label7xn0 PD 1e-16
Cw4 nbias__label6xn1 pass_off__label9xt0 4f
Cw5 VSENSE__label10xn0 VSS 4e-15
Cw6 vfb SS_RELEASE__label2xn0 1e-18
Cw7 pbias__label5xn3 BIAS_EN__label1xn0 3e-16
Cw8 vpg__label7xn1 TRIM0__label12xn0 2e-16
Cw9 TRIM0 vpg 1e-16
Cw10 TRIM1__label13xn0 VSS 2f
Cw11 TRIM2 VSS 2f
Cw12 TRIM3 VSS 2f
Cw13 TRIM4__label16xn1 VSS 2f
.ends
