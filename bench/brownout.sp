LDO brown-out: the supply dips below dropout and returns, sequencer in the loop
.include ../ip/ldo_top.spice

.param rload=1.8k
.param vdip=0.90

* SUPPLY DIP
* wake at the corner's supply, then down to vdip in 1 us, 5 us there and back in 1 us
VDD vdd 0 pwl(0 {vdd} 7u {vdd} 8u {vdip} 13u {vdip} 14u {vdd})
.include inputs.sp
.include sequencer.sp
.include trim_in.sp
VPDS pds 0 pwl(0 {vdd} 0.3u {vdd} 0.3005u 0)

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p

* LOAD
* 1.8 kOhm through the wake-up, rload from 6 us. The sequencer's bridges keep the corner's logic level
* through the dip, which only drives the macro's logic inputs harder.
VSHARE share 0 pwl(0 1 5.5u 1 6u 0)
BRES vout 0 i = v(vout)*(v(share)/1.8k + (1 - v(share))/{rload})

.control
tran 2n 18u
meas tran settled_v find v(vout) at=6.99u
meas tran dip_min_v min v(vout) from=7u to=14u
meas tran brownout_peak_v max v(vout) from=13u to=17.9u
meas tran end_v find v(vout) at=17.9u
meas tran pg_least min v(pg) from=7u to=17.9u
meas tran pg_end find v(pg) at=17.9u
meas tran supply_v find v(vdd) at=6.99u
let half = supply_v/2
let pg_fell = pg_least lt half
let pg_back = pg_end gt half
let peak_over_mv = 1000*(brownout_peak_v - settled_v)
print settled_v dip_min_v brownout_peak_v peak_over_mv end_v pg_fell pg_back
.endc
.end
