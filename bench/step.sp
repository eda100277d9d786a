LDO load step, 0 to 0.5 mA and back with 1 us edges
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
.include inputs.sp
.include held.sp

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
* The rows set their own load. The model bench takes this default.
.param cload=10p
CDOM vout 0 {cload}
ILOAD vout 0 pwl(0 0 15u 0 16u 0.5m 30u 0.5m 31u 0)

.control
save all @iload[current]
tran 2n 45u
meas tran idle_v find v(vout) at=14.9u
meas tran low_v min v(vout) from=15u to=29u
let low_level = low_v + 0.5m
meas tran low_t when v(vout)=low_level fall=1 td=15u
meas tran full_v find v(vout) at=29.9u
meas tran high_v max v(vout) from=30u to=44u
let high_level = high_v - 0.5m
meas tran high_t when v(vout)=high_level rise=1 td=30u
let undershoot_mv = 1000*(idle_v - low_v)
let overshoot_mv = 1000*(high_v - full_v)
print undershoot_mv overshoot_mv
* ringing: the swing back past the settled level after each peak, as a share of the peak
let fall_end = low_t + 4u
let rise_end = high_t + 4u
meas tran fall_back max v(vout) from=low_t to=fall_end
meas tran rise_back min v(vout) from=high_t to=rise_end
let ringing_load_pct = 100*max(fall_back - full_v, 0)/(idle_v - low_v)
let ringing_release_pct = 100*max(idle_v - rise_back, 0)/(high_v - full_v)
print ringing_load_pct ringing_release_pct
wrdata step.txt v(vout) @iload[current]
.endc
.end
