LDO quiescent current at no load, synthesised sequencer with its clock running
.include ../ip/ldo_top.spice
.include ../build/syn/ldo_seq_cells.spice

* the macro's own supply is measured, the sequencer's included; the bias current comes from outside
VDD vdd 0 {vdd}
VMEAS vdd vmacro 0
.include inputs.sp

* MACRO
* The sequencer's outputs are held at their regulating levels, so the macro wakes from time zero. A
* wake-up of the macro and the cells together ran past 45 minutes on one thread.
VPDS pds 0 0
RPD pds pd 1k
VBE bes 0 {vdd}
RBE bes bias_en 1k
VSR srs 0 {vdd}
RSR srs ss_release 1k
CPG pg_raw 0 5f
.include trim.sp
XDUT vmacro 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
CDOM vout 0 10p

* SEQUENCER
* The cells wake from power-down with PG_RAW high and TRIM_IN at 16, and give PG after about 3 us.
VCLKS clks 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
RCLK clks clk 1k
CCLK clk 0 5f
VSPD seq_pds 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0)
RSPD seq_pds seq_pd 1k
CSPD seq_pd 0 5f
VSPG seq_pgs 0 pwl(0 0 0.5u 0 0.5005u {vdd})
RSPG seq_pgs seq_pg_raw 1k
VSTL seq_trim_low 0 0
VSTH seq_trim_high 0 {vdd}
XSEQ vmacro 0 clk seq_pd seq_pg_raw seq_trim_low seq_trim_low seq_trim_low seq_trim_low seq_trim_high
+ seq_bias_en seq_ss_release seq_pg seq_trim0 seq_trim1 seq_trim2 seq_trim3 seq_trim4 ldo_seq_cells
CSBE seq_bias_en 0 5f
CSSR seq_ss_release 0 5f
CSPG seq_pg 0 5f
CST0 seq_trim0 0 5f
CST1 seq_trim1 0 5f
CST2 seq_trim2 0 5f
CST3 seq_trim3 0 5f
CST4 seq_trim4 0 5f

* With the extracted core the time step once collapsed at the power-good edge (node vref, tt); a gmin
* below the default 1e-12 S carried the run through it.
.option gmin=1e-15

.control
tran 2n 8u
meas tran supply_a avg i(VMEAS) from=5u to=8u
meas tran vout_low_v min v(vout) from=5u to=8u
meas tran vout_high_v max v(vout) from=5u to=8u
meas tran pg_low_v min v(seq_pg) from=5u to=8u
meas tran supply_v find v(vdd) at=5u
print vout_low_v vout_high_v pg_low_v

* A macro that did not wake up draws little, and a sequencer short of PG runs fewer flip-flops, so the
* current is printed only while the output is regulated and PG is high.
let iq_ua = supply_a*1e6
if vout_low_v ge 0.85 & vout_high_v le 0.95 & pg_low_v ge supply_v/2
  print iq_ua
else
  echo iq: output not regulated or PG low from 5 to 8 us, so no quiescent current
end
.endc
.end
