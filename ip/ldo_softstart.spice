.subckt ldo_softstart VDD VSS PBIAS PD SS_RELEASE VRAMP

* CHARGE CURRENT
XMC VRAMP PBIAS VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half a bias unit, 0.5 uA

* RAMP CAPACITOR
XCSS VRAMP VSS cap_cmim w=36u l=36u $ 1.94 pF, 250 mV in about 1 us

* DISCHARGE
XMIN SSB SS_RELEASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP SSB SS_RELEASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1 VRAMP SSB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held until release
XMD2 VRAMP PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ and in power-down, with no clock

* wire loads
CW1 VRAMP VSS 5f
CW2 SSB VSS 2f
.ends ldo_softstart
