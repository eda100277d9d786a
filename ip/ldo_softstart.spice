.subckt ldo_softstart VDD VSS PBIAS PD SS_RELEASE VRAMP PASS_OFF

* CHARGE CURRENT
XMC VRAMP PBIAS VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half a bias unit, 0.5 uA

* RAMP CAPACITOR
XCSS VRAMP VSS cap_cmim w=36u l=36u $ 1.94 pF, 250 mV in about 1 us

* DISCHARGE
XMIN SSB SS_RELEASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP SSB SS_RELEASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1 VRAMP SSB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held until release
XMD2 VRAMP PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ and in power-down, with no clock

* PASS GATE HOLD
* PASS_OFF keeps the pass gate at VDD from power-down until the ramp is released. Stage A of the
* suppressor self-biases through its 1 us R_B C_B after BIAS_EN, and its pass-gate copy sinks up to
* 12 uA meanwhile, more than the OTA sources while its reference sits at VSS.
XMRN1 RUN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small static gate
XMRN2 RUN SSB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small static gate
XMRP1 RUN_STACK PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, edge speed is not critical
XMRP2 RUN SSB RUN_STACK VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, edge speed is not critical
XMON PASS_OFF RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the inverter and the VOUT pull-down in ldo_pass
XMOP PASS_OFF RUN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for mobility

.ends ldo_softstart
