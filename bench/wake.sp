LDO wake-up from power-down to power good at full load, sequencer in the loop
.include ../ip/ldo_top.spice

VDD vdd 0 {vdd}
.include inputs.sp
.include sequencer.sp
.include trim_in.sp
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

* TRIM CODE
* The sequencer's TRIM bits, read at half the supply in power-down and as SS_RELEASE rises
meas tran supply_v find v(vdd) at=0.9u
let half = supply_v/2
meas tran pd_bit0 find v(trim0) at=0.9u
meas tran pd_bit1 find v(trim1) at=0.9u
meas tran pd_bit2 find v(trim2) at=0.9u
meas tran pd_bit3 find v(trim3) at=0.9u
meas tran pd_bit4 find v(trim4) at=0.9u
meas tran release_bit0 find v(trim0) at=release_rise
meas tran release_bit1 find v(trim1) at=release_rise
meas tran release_bit2 find v(trim2) at=release_rise
meas tran release_bit3 find v(trim3) at=release_rise
meas tran release_bit4 find v(trim4) at=release_rise
let trim_pd = (pd_bit0 gt half) + 2*(pd_bit1 gt half) + 4*(pd_bit2 gt half) + 8*(pd_bit3 gt half) + 16*(pd_bit4 gt half)
let trim_release = (release_bit0 gt half) + 2*(release_bit1 gt half) + 4*(release_bit2 gt half) + 8*(release_bit3 gt half) + 16*(release_bit4 gt half)
print trim_pd trim_release
wrdata wake.txt v(pd) v(vout) v(pg)
wrdata wake_trim.txt v(ss_release) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
