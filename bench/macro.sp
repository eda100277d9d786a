LDO analog macro alone at full load, sequencer outputs held through 1 kOhm
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
.include inputs.sp
.include held.sp

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top

* LOAD
CDOM vout 0 10p
ILOAD vout 0 {iload}

.control
tran 10n 20u
meas tran vout_v find v(vout) at=19.9u
meas tran drift_v pp v(vout) from=15u to=20u
print vout_v drift_v
.endc
.end
