LDO wake-up from power-down to power good at full load, sequencer in the loop
.include ../ip/ldo_top.spice

VDD vdd 0 {vdd}
.include inputs.sp
.include sequencer.sp
VPDS pds 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p
RLOAD vout 0 1.8k

.control
tran 2n 12u
meas tran pd_fall when v(pd)={vdd/2} fall=1
meas tran pg_rise when v(pg)={vdd/2} rise=1
let t_pg_us = (pg_rise - pd_fall)*1e6
meas tran settled_v find v(vout) at=11.99u
meas tran after_max max v(vout) from=pg_rise to=12u
meas tran after_min min v(vout) from=pg_rise to=12u
let pg_error_pct = 100*max(after_max - settled_v, settled_v - after_min)/settled_v
print t_pg_us pg_error_pct

* GLITCH BEFORE THE RAMP
meas tran release_rise when v(ss_release)={vdd/2} rise=1
meas tran glitch_v max v(vout) from=pd_fall to=release_rise
let glitch_mv = 1000*glitch_v
print glitch_mv
wrdata wake.txt v(pd) v(vout) v(pg)
.endc
.end
