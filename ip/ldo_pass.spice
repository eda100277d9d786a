.subckt ldo_pass VDD VSS GATE VOUT PD

* PASS ARRAY
* Twelve units of five 5u fingers, 300u/0.2u in all. At 0.5 mA and 1.08 V one finger has 180 mV across it
* and sits only about 6 mV above vdss at ss, 105 C. More units buy little there (16 units give 13.4 mV,
* 24 give 21.1 mV), while twelve keep the gate swing from no load to full load small, which shortens the
* overshoot on a load release. Every mismatch sample at that corner still regulates with the supply
* 2 mV low, the drop the supply wiring may take. Leakage at ff, 1.32 V, 105 C is about 0.5 uA.
XMP1 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ unit: five 5u fingers
XMP2 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP3 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP4 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP5 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP6 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP7 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP8 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP9 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP10 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP11 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP12 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* POWER-DOWN PULL-UP
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
XMPDP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU GATE PDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides the OTA's 8 uA and stage A's 12 uA of pull-down

* POWER-DOWN PULL-DOWN
* The pull-up's edge couples the gate's swing into VOUT through C_M, and at no load only the divider
* would discharge it. PASS_OFF turns this on one inverter ahead of the pull-up.
XMPD VOUT PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2u at minimum length: at full VGS it empties the domain well within 1 us, and its drain adds little to VOUT

* MILLER CAPACITOR
XCM GATE VOUT cap_cmim w=52u l=52u $ 4.06 pF, splits the gate and output poles
.ends ldo_pass
