Power-good comparator trips referred to VOUT, from a slow sweep of the divider both ways

* The divider's schematic stands alone here, since the drawn one is inside ldo_core. Both are built
* from the same unit counts in ip/ldo_divider.py.
.include ../ip/ldo_divider.spice

VDD vdd 0 {vdd}

* INPUTS
.include inputs.sp
VPDS pds 0 0
RPD pds pd 1k
VBE bes 0 {vdd}
RBE bes bias_en 1k
.include trim.sp

* SWEEP
* 0.5 mV/us at VOUT, slow enough that the comparator's delay moves a trip by well under 1 mV
VSENSE vsense 0 pwl(0 0.70 20u 0.70 520u 0.95 1020u 0.70)

XBIAS vdd 0 ibias pd bias_en pbias nbias ldo_bias
XDIV vsense 0 vdd vfb vpg trim0 trim1 trim2 trim3 trim4 ldo_divider
XDUT vdd 0 vpg vref pbias pg_raw ldo_pgcomp

* LOADS
CPG pg_raw 0 5f $ flip-flop D pin
CW1 pbias 0 50f
CW2 nbias 0 30f
CW4 vpg 0 5f

.control
* The step is capped because the default let the falling trip read 6 mV high.
tran 0.2u 1020u 0 0.2u
* Each trip is read on the swept source, because the hysteresis switch kicks the tap as PG_RAW turns.
meas tran pg_rise_v find v(vsense) when v(pg_raw)={vdd/2} rise=1
meas tran pg_fall_v find v(vsense) when v(pg_raw)={vdd/2} fall=1
meas tran vref_v find v(vref) at=19u
meas tran vpg_start find v(vpg) at=19u
let hysteresis_mv = 1000*(pg_rise_v - pg_fall_v)
let rise_offset_mv = 1000*(pg_rise_v*vpg_start/0.70 - vref_v)
print hysteresis_mv rise_offset_mv
.endc
.end
