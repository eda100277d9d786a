.subckt ldo_pgcomp VDD VSS VPG VREF PBIAS PG_RAW

* INPUT STAGE
XMT ST PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one bias unit, 1 uA tail
XRA1 ST T1 VSS rppd w=0.5u l=14u b=0 $ 7.2 kOhm above the tap, with 1 uA about 8 mV of hysteresis at VPG
XRA2 T1 S1 VSS rppd w=0.5u l=29.7u b=0 $ 22.5 kOhm in all with XRA1, the degeneration that sets offset and speed
XRB1 ST T2 VSS rppd w=0.5u l=14u b=0 $ matches XRA1
XRB2 T2 S2 VSS rppd w=0.5u l=29.7u b=0 $ matches XRA2
XM1 DA VREF S1 VDD sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 40 um2 for about 0.5 mV offset sigma
XM2 O1 VPG S2 VDD sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matches XM1
XN1A DA DA N1 VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 um long stack keeps load mismatch small
XN1B N1 DA VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second half of the stack
XN2A O1 DA N2 VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XN1A
XN2B N2 DA VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XN1B

* HYSTERESIS
* While PG_RAW is high the XMH current is steered from the tail into the tap T1, which moves the falling
* trip down by XRA1 times 1 uA (about 8 mV at VPG). With XMT and XMH equal no current flows in XRA1 at
* the trip, so XMS2 across it does not move the trip. XMS2 is never switched off, so the tail is not
* starved during the edge.
XMH H PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one bias unit, 1 uA
XMS1 T1 PGB H VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low on-resistance, takes almost all of XMH
XMS2 ST VSS H VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so that XMS1 wins by about 50 to 1

* GAIN STAGE
XMP O2 PBIAS VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, 0.5 uA
XN3 O2 O1 VSS VSS sg13_lv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ load stack density at 0.5 uA, small gate

* POWER-DOWN PULL-DOWN
* With PBIAS at VDD the stack turns fully on and holds O2, and so PG_RAW, low. In normal operation it
* loses to XMP and draws about 0.1 uA while O2 is high.
XL1 O2 PBIAS L1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, longest model length
XL2 L1 PBIAS L2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ six in series for 60 um
XL3 L2 PBIAS L3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XL2
XL4 L3 PBIAS L4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XL2
XL5 L4 PBIAS L5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XL2
XL6 L5 PBIAS VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XL2

* OUTPUT BUFFER
XP5 PGB O2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for low leakage
XN5 PGB O2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for low leakage
XP6 PG_RAW PGB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one flip-flop D pin
XN6 PG_RAW PGB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one flip-flop D pin

.ends ldo_pgcomp
