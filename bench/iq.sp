LDO quiescent current at no load, synthesised sequencer with its clock running
.include ../ip/ldo_top.spice

* the macro's own supply is measured; the bias current comes from outside
VDD vdd 0 {vdd}
VMEAS vdd vmacro 0
.include inputs.sp
.include cells_sequencer.sp
.include trim_in.sp
VPDS pds 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)

XDUT vmacro 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p

* With the extracted core the time step collapsed at the power-good edge (4.35 us, node vref, tt).
* A gmin below the default 1e-12 S carries the run through it at the least cost in run time.
.option gmin=1e-15

* PG comes about 4.2 us after PD falls at typical, so the output has settled for nearly 3 us before
* the window of 30 clocks; the run stops with it, since this deck sets the critical path of CI.
.control
tran 2n 11u
meas tran supply_a avg i(VMEAS) from=8u to=11u
meas tran vout_low_v min v(vout) from=8u to=11u
meas tran vout_high_v max v(vout) from=8u to=11u
print vout_low_v vout_high_v

* A macro that did not wake up draws little, so the current is printed only while the output is
* regulated, and the row reads no figure otherwise.
let iq_ua = supply_a*1e6
if vout_low_v ge 0.85 & vout_high_v le 0.95
  print iq_ua
else
  echo iq: output not regulated from 8 to 11 us, so no quiescent current
end
.endc
.end
