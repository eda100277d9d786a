.subckt ldo_pgcomp VDD VSS VPG VREF PBIAS PG_RAW

* INPUT PAIR
XMT ST PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRA ST S1 VSS rppd w=0.5u l=51.5u b=0
XRB ST S2 VSS rppd w=0.5u l=51.5u b=0
XM1 DA VREF S1 VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 O1 VPG S2 VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN1A DA DA N1 VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1B N1 DA VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2A O1 DA N2 VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2B N2 DA VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HYSTERESIS
XMH H PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1 S1 PGB H VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 ST VSS H VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* GAIN STAGE
XMP O2 PBIAS VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 O2 O1 VSS VSS sg13_lv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* POWER-DOWN PULL-DOWN
XL1 O2 PBIAS L1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL2 L1 PBIAS L2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL3 L2 PBIAS L3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL4 L3 PBIAS L4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL5 L4 PBIAS L5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL6 L5 PBIAS VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT BUFFER
XP5 PGB O2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN5 PGB O2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP6 PG_RAW PGB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN6 PG_RAW PGB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
CW1 ST VSS 2f
CW2 S1 VSS 2f
CW3 S2 VSS 2f
CW4 DA VSS 2f
CW5 O1 VSS 3f
CW6 H VSS 2f
CW7 O2 VSS 3f
CW8 PGB VSS 2f
.ends ldo_pgcomp
