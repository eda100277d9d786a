.subckt ldo_pass VDD VSS GATE VOUT PD

* PASS ARRAY
* 200u/0.2u in all: 0.5 mA saturated with 180 mV across it at ss, -40 C (VSG 0.58 V), 0.33 uA leakage at ff, 105 C
XMP1 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ unit: five 5u fingers
XMP2 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP3 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP4 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP5 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP6 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP7 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMP8 VOUT GATE VDD VDD sg13_lv_pmos w=25u l=0.2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* POWER-DOWN PULL-UP
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
XMPDP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU GATE PDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides the OTA's 8 uA pull-down

* MILLER CAPACITOR
XCM GATE VOUT cap_cmim w=50u l=50u $ 3.75 pF, splits the gate and output poles
.ends ldo_pass
