LDO loop gain by Tian's method, probe between VOUT and VSENSE
.include ../ip/ldo_top.spice

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
.include inputs.sp
.include held.sp

XDUT vdd 0 vout vsense vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 {cload}
ILOAD vout 0 {iload}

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
