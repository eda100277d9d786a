LDO output and OTA tail headroom, settled at full load and at no load
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
.include inputs.sp
.include held.sp

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top

* LOAD
* full load until 20 us, then none; each level is read after it has settled
CDOM vout 0 10p
VSINK vout sink 0
ILOAD sink 0 pwl(0 {iload} 20u {iload} 21u 0)

.control
tran 10n 50u
meas tran vout_v find v(vout) at=19.9u
meas tran tail_v find v(xdut.xcore.xota_tail) at=19.9u
meas tran vdd_v find v(vdd) at=19.9u
meas tran vout_noload_v find v(vout) at=49.9u
meas tran drift_v pp v(vout) from=45u to=50u
meas tran load_a find i(VSINK) at=19.9u
let tail_headroom_v = vdd_v - tail_v
* output change from full load to none, in V/A, which is mV/mA
let load_regulation_mv_ma = (vout_noload_v - vout_v)/load_a
print tail_headroom_v load_regulation_mv_ma
.endc
.end
