LDO core alone at full load, bias, ramp and reference fed by the bench
.include ../ip/ldo_core.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50k
CREF vref 0 1p
VPDS pds 0 0
RPD pds pd 1k
CPD pd 0 5f
.include trim.sp

* BIAS
* three PMOS units for PBIAS and two NMOS units for NBIAS, as the bias block draws them,
* each fed by a current source with 20 MOhm and 0.5 pF across it
XPB1 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB3 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IPB pbias 0 3u
RPB pbias 0 20meg
CPB pbias 0 0.5p
XNB1 nbias nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB2 nbias nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
INB vdd nbias 2u
RNB vdd nbias 20meg
CNB vdd nbias 0.5p

* RAMP
* the soft-start charge device with its capacitor, released from the start
XRC vramp pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRCAP vramp 0 cap_cmim w=36u l=36u

* POWER-GOOD INPUT
XPGIN 0 vpg 0 vdd sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

XDUT vdd 0 vout vout vref vramp pd pbias nbias vpg gate vfb trim0 trim1 trim2 trim3 trim4 ldo_core
CDOM vout 0 10p
ILOAD vout 0 {iload}

.control
tran 10n 25u
meas tran vout_v find v(vout) at=24.9u
meas tran vramp_v find v(vramp) at=24.9u
meas tran drift_v pp v(vout) from=20u to=25u
.endc
.end
