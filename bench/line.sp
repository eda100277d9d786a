LDO line transient, supply 1.08 to 1.32 V and back with 1 us edges at full load
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
* from the corner's vdd to vdd_high and back, 1.08 and 1.32 V in bench/line.toml
VDD vdd 0 pwl(0 {vdd} 15u {vdd} 16u {vdd_high} 30u {vdd_high} 31u {vdd})
.include inputs.sp
.include trim.sp

* SEQUENCER OUTPUTS
* Held as after wake-up but taken from the stepped supply, as the sequencer's cells would be.
VPDS pds 0 0
RPD pds pd 1k
RBE vdd bias_en 1k
RSR vdd ss_release 1k
CPG pg_raw 0 5f

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p
ILOAD vout 0 0.5m

.control
tran 2n 45u
meas tran low_v find v(vout) at=14.9u
meas tran up_max max v(vout) from=15u to=29.9u
meas tran up_min min v(vout) from=15u to=29.9u
meas tran high_v find v(vout) at=29.9u
meas tran down_max max v(vout) from=30u to=44.9u
meas tran down_min min v(vout) from=30u to=44.9u
meas tran end_v find v(vout) at=44.9u

* peak deviation from the level before each edge, signed, whichever way is larger
let up_rise = up_max - low_v
let up_fall = low_v - up_min
let down_rise = down_max - high_v
let down_fall = high_v - down_min
let line_up_mv = 1000*((up_rise ge up_fall)*up_rise - (up_rise lt up_fall)*up_fall)
let line_down_mv = 1000*((down_rise ge down_fall)*down_rise - (down_rise lt down_fall)*down_fall)
let line_regulation_mv = 1000*(high_v - low_v)
print line_up_mv line_down_mv line_regulation_mv
wrdata line.txt v(vdd) v(vout)
.endc
.end
