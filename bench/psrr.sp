LDO supply rejection at full load
.include ../ip/ldo_core.spice
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 dc {vdd} ac 1
VREFS vrefs 0 {vref}
RREF vrefs vref 50k
CREF vref 0 1p
IBIAS vdd ibias 2u
RIB vdd ibias 20meg
CIB vdd ibias 0.5p
VPDS pds 0 0
RPD pds pd 1k
VBE bes 0 {vdd}
RBE bes bias_en 1k
VSR srs 0 {vdd}
RSR srs ss_release 1k

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw ldo_top
CDOM vout 0 10p
ILOAD vout 0 {iload}
CPG pg_raw 0 5f

.control
op
ac dec 20 100 100meg
let rejection = -db(v(vout))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
meas ac psrr_worst_db min rejection
.endc
.end
