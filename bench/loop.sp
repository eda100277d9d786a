LDO loop gain by Tian's method, probe between VOUT and VSENSE
.include ../ip/ldo_core.spice
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50k
CREF vref 0 1p
IBIAS vdd ibias 2u
RIB vdd ibias 20meg
CIB vdd ibias 0.5p
VPDS pds 0 0
RPD pds pd 1k
VBE bes 0 {vdd}
RBE bes bias_en 1k
VSR srs 0 {vdd}
RSR srs ss_release 1k

XDUT vdd 0 vout vsense vref ibias pd bias_en ss_release pg_raw ldo_top
CDOM vout 0 {cload}
ILOAD vout 0 {iload}
CPG pg_raw 0 5f

* PROBE
* every loop crosses this wire: the main one through the divider and the suppressor's through its capacitors
VPROBE vsense vout dc 0 ac 0
IPROBE 0 vsense dc 0 ac 0

.control
op
alter VPROBE ac = 1
alter IPROBE ac = 0
ac dec 40 100 1g
let v1 = v(vsense)
let i1 = i(VPROBE)
alter VPROBE ac = 0
alter IPROBE ac = 1
ac dec 40 100 1g
let v2 = v(vsense)
let i2 = i(VPROBE)
let gain = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
wrdata loop.txt real(gain) imag(gain)
.endc
.end
