* Sequencer in d_cosim with Icarus
.include clock.sp
.include trim.sp

.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ldo_seq.vvp"] delay=0.3n)
AIN [clk pd pg_raw] [clk_d pd_d pg_raw_d] seq_in
ASEQ [clk_d pd_d pg_raw_d] [bias_en_d ss_release_d pg_d] seq_logic
AOUT [bias_en_d ss_release_d pg_d] [bias_en_o ss_release_o pg_o] seq_out

* cell output resistance and pin loads
RBE bias_en_o bias_en 1k
RSR ss_release_o ss_release 1k
RPG pg_o pg 1k
CBE bias_en 0 5f
CSR ss_release 0 5f
CPGO pg 0 5f
