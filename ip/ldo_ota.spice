.subckt ldo_ota VDD VSS VFB VREF VRAMP OUT PBIAS

* TAIL
XMT1 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four bias units, 4 uA
XMT2 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
* 20u/2u in weak inversion: large area for a 1 mV offset, and VSG low enough for 0.15 V of tail headroom
XM1 DFB VFB TAIL VDD sg13_lv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=22.2u pd=22.2u
XM2 DREF VREF TAIL VDD sg13_lv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=22.2u pd=22.2u
XM2S DREF VRAMP TAIL VDD sg13_lv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=22.2u pd=22.2u $ soft-start input, the lower gate wins

* LOADS AND MIRRORS
* long NMOS in strong inversion so that their mismatch counts little against the input pair's gm
XM3 DFB DFB VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 DREF DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5A OUT DFB VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pull-down, B = 2
XM5B OUT DFB VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6A DMIR DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ B = 2 into the PMOS mirror
XM6B DMIR DREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 DMIR DMIR VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=3.04p ad=3.04p ps=19.4u pd=19.4u $ wide, to stay saturated with the output near VDD at no load
XM8 OUT DMIR VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=3.04p ad=3.04p ps=19.4u pd=19.4u $ pull-up, reaches VDD when M5 is off

* wire loads
CW1 TAIL VSS 5f
CW2 DFB VSS 3f
CW3 DREF VSS 3f
CW4 DMIR VSS 3f
CW5 OUT VSS 5f
.ends ldo_ota
