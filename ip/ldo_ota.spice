.subckt ldo_ota VDD VSS VFB VREF VRAMP OUT PBIAS

* TAIL
XMT1 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four bias units, 4 uA
XMT2 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
* 20u/2u in weak inversion: large area for a 1 mV offset, and VSG low enough for 0.15 V of tail headroom.
* Each side is two 10u halves, drawn common-centroid.
XM1A DFB VFB TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1B DFB VFB TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2A DREF VREF TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2B DREF VREF TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2SA DREF VRAMP TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ soft-start input, the lower gate wins
XM2SB DREF VRAMP TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOADS AND MIRRORS
* long NMOS in strong inversion so that their mismatch counts little against the input pair's gm
XM3 DFB DFB VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 DREF DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5A OUT DFB VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pull-down, B = 2
XM5B OUT DFB VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6A DMIR DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ B = 2 into the PMOS mirror
XM6B DMIR DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7A DMIR DMIR VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 16u in all, to stay saturated with the output near VDD at no load
XM7B DMIR DMIR VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8A OUT DMIR VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ pull-up, reaches VDD when M5 is off
XM8B OUT DMIR VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends ldo_ota
