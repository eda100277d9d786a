.subckt ldo_suppressor VDD VSS VSENSE GATE VOUT PBIAS NBIAS

* STAGE A: UNDERSHOOT PULLS THE PASS GATE DOWN
* R_B self-biases X at the VGS of MA, so the differentiator needs no bias of its own
XCBA VSENSE XA cap_cmim w=36.5u l=36.5u $ 2 pF differentiator capacitor
XRBA XA DA VSS rppd w=0.5u l=48u b=19 $ 500 kOhm: R_B C_B of 1 us, so that a 1 us load edge is sensed
XMA1 DA XA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ moderate inversion (gm/Id 17 to 26), four units of the pull-down so that the copy tracks
XMA2 DA XA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 DA XA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 DA XA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAL DA PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one bias unit
XMPG GATE DA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit of MA: 0.28 to 0.41 uA over the corners, cancelled by MPU at rest

* STAGE B: OVERSHOOT TURNS THE BLEED ON
* PMOS twin of stage A, so that its output falls on overshoot and MB can mirror MY
XCBB VSENSE XB cap_cmim w=36.5u l=36.5u $ 2 pF
XRBB XB DB VSS rppd w=0.5u l=34u b=19 $ 355 kOhm: lower than stage A's, so that DB, the node the loop feels most, sits lower in impedance (0.7 us)
XMY DB XB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ moderate inversion at 1.1 uA (gm/Id 12 to 17)
XMYL DB NBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one bias unit
XMB BLG DB VDD VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 copies of MY, 1.6 to 1.9 uA standing
XMBN BLG BLG VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, so that the bleed gate pole stays near 20 MHz
XMPU GATE DB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter of MY: lifts the pass gate on overshoot
* The bleed is built of fingers as wide as MBN and its drain is held near the diode's voltage by
* MBC, so the ratio of 12 is set by geometry. A wide single finger and a drain at VOUT had raised it
* to 23 to 36 through the width effect and DIBL.
XMBC VOUT VOUT BLD VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=1.36p ad=1.02p ps=11.36u pd=7.02u $ diode from VOUT, VGS 0.39 to 0.56 V over the corners at the standing bleed; six 2u fingers
XMBL BLD BLG VSS VSS sg13_lv_nmos w=12u l=1u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ twelve 1u fingers, 19 to 26 uA standing bleed
.ends ldo_suppressor
