Soft-start ramp held, then released into the regulator that it starts
.include ../ip/ldo_core.spice

VDD vdd 0 {vdd}

* INPUTS
.include inputs.sp
.include trim.sp
VPDS pds 0 0
RPD pds pd 1k
VBE bes 0 {vdd}
RBE bes bias_en 1k
VSR srs 0 pwl(0 0 2u 0 2.0005u {vdd})
RSR srs ss_release 1k
CSR ss_release 0 5f

XBIAS vdd 0 ibias pd bias_en pbias nbias ldo_bias
XDUT vdd 0 pbias pd ss_release vramp pass_off ldo_softstart

* REGULATOR
* The ramp's real load is the OTA input inside the closed loop, so the whole macro is placed.
XCORE vdd 0 vout vout vref vramp pass_off pbias nbias vpg gate vfb trim0 trim1 trim2 trim3 trim4 ldo_core
XPG vdd 0 vpg vref pbias pg_raw ldo_pgcomp
XCOUT vout 0 ldo_cout
CPG pg_raw 0 5f
CDOM vout 0 10p
RLOAD vout 0 1.8k

* wire loads
CW1 pbias 0 50f
CW2 nbias 0 30f
CW3 vramp 0 5f
CW4 vpg 0 5f
CW5 pass_off 0 5f

.control
tran 2n 8u
meas tran held_v find v(vramp) at=1.99u
meas tran release_t when v(ss_release)={vdd/2} rise=1
meas tran low_t when v(vramp)=0.05 rise=1
meas tran high_t when v(vramp)=0.2 rise=1
meas tran ramp_t when v(vramp)=0.25 rise=1
let ramp_held_mv = 1000*held_v
let ramp_slope_v_per_us = 0.15/(1e6*(high_t - low_t))
let t_250mv_us = 1e6*(ramp_t - release_t)
print ramp_held_mv ramp_slope_v_per_us t_250mv_us
.endc
.end
