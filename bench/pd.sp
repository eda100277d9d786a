LDO supply current in power-down, synthesised sequencer with its clock running
.include ../ip/ldo_top.spice

VDD vdd 0 {vdd}
VMEAS vdd vmacro 0
.include inputs.sp
.include cells_sequencer.sp
.include trim_in.sp
VPDS pds 0 {vdd}

XDUT vmacro 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p
RLOAD vout 0 1.8k

.control
tran 1n 6u
meas tran supply_a avg i(VMEAS) from=2u to=6u
meas tran vout_v find v(vout) at=5.9u
let ipd_ua = supply_a*1e6
print ipd_ua
.endc
.end
