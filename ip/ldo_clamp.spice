.subckt ldo_clamp VDD VSS GATE VOUT NBIAS PD

* HEADROOM DETECTOR
* XMQ2 sees VDD against VOUT less the diode drop of XMQ1, so it outpulls its sink only while the pass
* device keeps more than about 0.07 to 0.11 V across it. Regulation at 1.08 V leaves 0.18 V, and DETECT
* then sits within a few mV of VDD.
XMQ1 HEAD HEAD VOUT VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode from VOUT, weak inversion at 0.4 uA
XMQ2 DETECT HEAD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of XMQ1 sets the trip
XMN1 HEAD NBIAS VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.4 of an NBIAS unit
XMN2 DETECT NBIAS VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ matches XMN1

* DROPOUT PULL-UP
* In dropout the OTA drives the gate toward VSS. XMC holds it where the pass device keeps the
* detector's headroom, so the gate is near its regulating level when the supply returns.
XMC GATE DETECT VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outpulls the OTA's 8 uA with DETECT low

* SUPPLY FEEDFORWARD
* A rising supply must lift the gate with it, and the OTA alone needs tens of mV of output error to
* charge C_M at 0.4 V/us. XMFB copies four times the charging current of XCF into the gate. XMFC
* cancels the standing copy of XMFN, so only the edge reaches the gate.
XMFA FEED FEED VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, lags VDD through XCF
XMFN FEED NBIAS VSS VSS sg13_lv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ keeps XMFA alive with 0.1 uA, little enough that the copies' error at the gate stays below 0.02 uA
XCF FEED VSS cap_cmim w=36u l=36u $ 1.94 pF, four times it outweighs C_M and the gate's other loads
XMFB1 GATE FEED VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies of XMFA, gain of four
XMFB2 GATE FEED VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFB3 GATE FEED VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFB4 GATE FEED VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFC1 GATE NBIAS VSS VSS sg13_lv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ copies of XMFN, so the ratio is geometric
XMFC2 GATE NBIAS VSS VSS sg13_lv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMFC3 GATE NBIAS VSS VSS sg13_lv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMFC4 GATE NBIAS VSS VSS sg13_lv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* FEEDFORWARD START
* Out of power-down FEED sits near VDD, and 0.1 uA alone would take several us to lower it, while the
* sinks already draw their full share from the gate. Two NBIAS units pull FEED down through the bias
* wait, while PD (PASS_OFF) holds the pass gate, and FEED then settles from below through XMFA.
XMFS1 FEED PD FSTART VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, minimum size
XMFS2 FSTART NBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NBIAS unit, 1 uA
XMFS3 FSTART NBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NBIAS unit, 1 uA
.ends ldo_clamp
