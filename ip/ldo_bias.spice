.subckt ldo_bias VDD VSS IBIAS PD BIAS_EN PBIAS NBIAS

* ENABLE LOGIC
XM1 bias_off BIAS_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small static gate
XM2 bias_off BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for mobility
XM3 enable PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small static gate
XM4 enable bias_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small static gate
XM5 nor_stack PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, edge speed is not critical
XM6 enable bias_off nor_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, edge speed is not critical
XM7 disable enable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small static gate
XM8 disable enable VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for mobility

* REFERENCE DIODE
* The cascode diode on top sets the gate of XM17, so the PBIAS mirror works at the drain voltage of
* the reference and copies 3 uA without the drain-voltage error of the l=2u units (10 to 15 %).
* It lifts IBIAS to about 0.8 V at ss, 1.08 V, -40 C, which the external source must allow for.
XM9 reference reference VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NBIAS unit, 1 uA
XM10 reference reference VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NBIAS unit, 1 uA
XM11 IBIAS IBIAS reference VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion keeps IBIAS low

* NBIAS SWITCH
* NBIAS is switched straight off the reference diodes, so it costs no supply current.
XM12 NBIAS enable reference VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low resistance into 0.3 pF of gates
XM13 NBIAS disable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp only, no current when off

* PBIAS BRANCH
* The branch runs 3 uA into three unit diodes, rather than 1 uA into one, to slew the 0.45 pF of
* distributed PBIAS gates and settle within 0.35 us after BIAS_EN.
XM14 mirror NBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NBIAS unit, 1 uA
XM15 mirror NBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NBIAS unit, 1 uA
XM16 mirror NBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NBIAS unit, 1 uA
XM17 PBIAS IBIAS mirror VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1.5 times XM11 for equal current density
XM18 PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PBIAS unit, 1 uA
XM19 PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PBIAS unit, 1 uA
XM20 PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PBIAS unit, 1 uA
XM21 PBIAS enable VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls 0.45 pF to VDD in under 10 ns

* wire loads
C1 bias_off VSS 1f
C2 nor_stack VSS 1f
C3 enable VSS 3f
C4 disable VSS 2f
C5 reference VSS 2f
C6 mirror VSS 1f
.ends
