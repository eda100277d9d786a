.subckt ldo_ota VDD VSS VFB VREF VRAMP OUT PBIAS

* TAIL
XMT1 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four bias units, 4 uA
XMT2 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
* 40u/1u a side, the area of the 20u/2u it replaces, so the offset is unchanged. gm/Id is 22 (105 C)
* to 33 (-40 C), near weak inversion, against 16 to 23 for 20u/2u. The extra gm cuts the error that
* the gate's ramp needs on a load release. Each side is two halves of two 10u fingers, drawn
* common-centroid.
XM1A DFB VFB TAIL VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM1B DFB VFB TAIL VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2A DREF VREF TAIL VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2B DREF VREF TAIL VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2SA DREF VRAMP TAIL VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ soft-start input, the lower gate wins
XM2SB DREF VRAMP TAIL VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* LOADS AND MIRRORS
* long NMOS in strong inversion so that their mismatch counts little against the input pair's gm
* The diodes are split into halves so that all four devices of the row share one centroid.
XM3A DFB DFB VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3B DFB DFB VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4A DREF DREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4B DREF DREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5A OUT DFB VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pull-down, B = 2
XM5B OUT DFB VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6A DMIR DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ B = 2 into the PMOS mirror
XM6B DMIR DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* At no load the pull-up's VSD is the pass device's VSG, 0.20 V at ff, 1.32 V, 105 C. 32u in all
* keeps XM8A 27 mV above vdss there and the OTA's gain at 36 dB (31 dB at 16u).
XM7A DMIR DMIR VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM7B DMIR DMIR VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM8A OUT DMIR VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ pull-up, reaches VDD when M5 is off
XM8B OUT DMIR VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
.ends ldo_ota
