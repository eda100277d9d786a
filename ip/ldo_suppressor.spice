.subckt ldo_suppressor VDD VSS VSENSE GATE VOUT PBIAS NBIAS

* STAGE A: UNDERSHOOT PULLS THE PASS GATE DOWN
* R_B self-biases X at the VGS of MA, so the differentiator needs no bias of its own
XCBA VSENSE XA cap_cmim w=36.5u l=36.5u $ 2 pF differentiator capacitor
XRBA XA DA VSS rppd w=0.5u l=48u b=19 $ 500 kOhm: R_B C_B of 1 us, so that a 1 us load edge is sensed
XMA1 DA XA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak inversion at 1 uA, built of four pull-down units so that the copy tracks
XMA2 DA XA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 DA XA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 DA XA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAL DA PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one bias unit
XMPG GATE DA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit of MA: 0.25 uA, cancelled by MPU at rest

* STAGE B: OVERSHOOT TURNS THE BLEED ON
* PMOS twin of stage A, so that its output falls on overshoot and MB can mirror MY
XCBB VSENSE XB cap_cmim w=36.5u l=36.5u $ 2 pF
XRBB XB DB VSS rppd w=0.5u l=48u b=19 $ 500 kOhm
XMY DB XB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion at 1 uA
XMYL DB NBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one bias unit
XMB BLG DB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of MY, 1 uA standing
XMBN BLG BLG VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, so that the bleed gate pole stays near 20 MHz
XMPU GATE DB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter of MY: lifts the pass gate on overshoot
XMBL VOUT BLG VSS VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ x12, about x30 with its drain at 0.9 V: 30 uA standing bleed
.ends ldo_suppressor
