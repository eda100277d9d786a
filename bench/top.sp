LDO whole circuit with the sequencer: wake, load steps, no load and power-down
.include ../ip/ldo_top.spice

VDD vdd 0 {vdd}
.include inputs.sp
.include sequencer.sp
.include trim_in.sp
VPDS pds 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0 33u 0 33.0005u {vdd})

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p

* LOAD
* 1.8 kOhm through power-down and wake-up, handed over to the current sink after power good
* and back before power-down; the sink then steps 0.5 mA to none and back with 1 us edges
VSHARE share 0 pwl(0 1 10u 1 11u 0 30u 0 31u 1)
BRES vout 0 i = v(vout)*v(share)/1.8k
ISINK vout 0 pwl(0 0 10u 0 11u 0.5m 15u 0.5m 16u 0 25u 0 26u 0.5m 30u 0.5m 31u 0)

.control
tran 2n 38u
meas tran pd_fall when v(pd)={vdd/2} fall=1
meas tran pg_rise when v(pg)={vdd/2} rise=1
let t_pg_us = (pg_rise - pd_fall)*1e6

* REGULATED CHECKPOINTS
meas tran resistor_v find v(vout) at=9.9u
meas tran sink_v find v(vout) at=14.9u
meas tran noload_v find v(vout) at=24.9u
meas tran stepped_v find v(vout) at=29.9u
let error_resistor = abs(resistor_v - 0.9)
let error_sink = abs(sink_v - 0.9)
let error_noload = abs(noload_v - 0.9)
let error_stepped = abs(stepped_v - 0.9)
let vout_error_mv = 1000*max(max(error_resistor, error_sink), max(error_noload, error_stepped))
print resistor_v sink_v noload_v stepped_v vout_error_mv

* SEQUENCE CHECKPOINTS
meas tran supply_v find v(vdd) at=1u
let half = supply_v/2
meas tran pg_least min v(pg) from=9u to=32.9u
meas tran pg_down find v(pg) at=36u
meas tran bias_down find v(bias_en) at=36u
meas tran release_down find v(ss_release) at=36u
meas tran vout_down find v(vout) at=37.9u
meas tran droop_min min v(vout) from=10u to=32.9u
let missed_wake = t_pg_us gt 10
let missed_hold = pg_least lt half
let missed_pg_off = pg_down gt half
let missed_bias_off = (bias_down gt half) + (release_down gt half)
let missed_discharge = vout_down gt 0.1
let sequence_errors = missed_wake + missed_hold + missed_pg_off + missed_bias_off + missed_discharge
print t_pg_us droop_min sequence_errors
wrdata top_wave.txt v(vout) v(pg) v(pd)
.endc
.end
