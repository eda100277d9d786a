LDO output when power-down rises at no load
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50k
CREF vref 0 1p
IBIAS vdd ibias 2u
RIB vdd ibias 20meg
CIB vdd ibias 0.5p

* Sequencer outputs held high, so that the macro wakes from time zero; PD rises at 8 us
VPDS pds 0 pwl(0 0 8u 0 8.0005u {vdd})
RPD pds pd 1k
VBE bes 0 {vdd}
RBE bes bias_en 1k
VSR srs 0 {vdd}
RSR srs ss_release 1k
CPG pg_raw 0 5f
.include trim.sp

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p

.control
save v(vout) v(pd)
tran 1n 9.01u
meas tran settled_v find v(vout) at=7.99u
meas tran vout_peak_v max v(vout) from=8u to=9u
meas tran vout_end_v find v(vout) at=9u
let kick_mv = 1000*(vout_peak_v - settled_v)
print vout_peak_v kick_mv settled_v vout_end_v
.endc
.end
