LDO output at every trim code, operating points at full load
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
.include inputs.sp
.include held.sp

XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
ILOAD vout 0 {iload}

.control
* Every operating point makes a plot of its own, so each output is carried to the sweep's plot as a
* variable, in mV from 0.9 V to keep its digits.
op
let supply = v(vdd)
set supply_v = "$&supply"
setplot new
set sweep = $curplot
let error_mv = vector(32)
let code = 0
while code < 32
  alter VTRIM0 dc = $supply_v*(code - 2*floor(code/2))
  alter VTRIM1 dc = $supply_v*(floor(code/2) - 2*floor(code/4))
  alter VTRIM2 dc = $supply_v*(floor(code/4) - 2*floor(code/8))
  alter VTRIM3 dc = $supply_v*(floor(code/8) - 2*floor(code/16))
  alter VTRIM4 dc = $supply_v*floor(code/16)
  op
  let point_mv = 1000*(v(vout) - 0.9)
  set point_mv = "$&point_mv"
  destroy $curplot
  setplot $sweep
  let error_mv[code] = $point_mv
  let code = code + 1
end

* STEPS AND RANGE
let steps = error_mv[1,31] - error_mv[0,30]
* both ranges as magnitudes, the lower one from code 16 down to code 0
let trim_low_mv = error_mv[16] - error_mv[0]
let trim_high_mv = error_mv[31] - error_mv[16]
let trim_step_min_mv = vecmin(steps)
let trim_step_max_mv = vecmax(steps)
let vout_code16_v = 0.9 + error_mv[16]/1000
print trim_low_mv trim_high_mv trim_step_min_mv trim_step_max_mv vout_code16_v
print error_mv
.endc
.end
