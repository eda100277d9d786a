LDO supply rejection at full load
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 dc {vdd} ac 1
.include inputs.sp
.include held.sp

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p
ILOAD vout 0 {iload}

.control
op
ac dec 20 100 100meg
let rejection = -db(v(vout))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
meas ac psrr_worst_db min rejection
wrdata psrr.txt rejection
.endc
.end
