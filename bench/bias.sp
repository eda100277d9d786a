Bias currents into an OTA tail and a suppressor load, at the corner and at both ends of the supply range

* SUPPLY
* The corner's own level first, then each end of the range, every level held until the currents settle
VDD vdd 0 pwl(0 {vdd} 20u {vdd} 21u 1.08 40u 1.08 41u 1.32 60u 1.32)

* INPUTS
.include inputs.sp
VPDS pds 0 0
RPD pds pd 1k
VBE bes 0 {vdd}
RBE bes bias_en 1k

XDUT vdd 0 ibias pd bias_en pbias nbias ldo_bias

* OTA TAIL
* The tail node is held where a 250 mV common mode and the input pair's VSG put it
XTAIL1 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTAIL2 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTAIL3 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTAIL4 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VTAIL tail 0 0.75

* SUPPRESSOR STAGE B
* The NBIAS unit sinks from the stage's PMOS, which is a diode at DC through its 500 kOhm
XMY db db vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VSINK db dbn 0
XMYL dbn nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OTHER PBIAS GATES
* suppressor, power-good comparator and soft-start, drains on their sources so that they draw nothing
XMAL vdd pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT vdd pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH vdd pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP vdd pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC vdd pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1 0 pbias 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL2 0 pbias 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL3 0 pbias 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL4 0 pbias 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL5 0 pbias 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL6 0 pbias 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
CW1 pbias 0 50f
CW2 nbias 0 30f

.control
tran 20n 60u
meas tran tail_a find i(VTAIL) at=19.9u
meas tran sink_a find i(VSINK) at=19.9u
meas tran tail_low_a find i(VTAIL) at=39.9u
meas tran sink_low_a find i(VSINK) at=39.9u
meas tran tail_high_a find i(VTAIL) at=59.9u
meas tran sink_high_a find i(VSINK) at=59.9u
meas tran ibias_low_v find v(ibias) at=39.9u
let tail_ua = 1e6*tail_a
let nbias_ua = 1e6*sink_a
let tail_supply_pct = 100*(tail_high_a - tail_low_a)/tail_low_a
let nbias_supply_pct = 100*(sink_high_a - sink_low_a)/sink_low_a
let ibias_headroom_v = 1.08 - ibias_low_v
print tail_ua nbias_ua tail_supply_pct nbias_supply_pct ibias_headroom_v
.endc
.end
