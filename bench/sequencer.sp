* Sequencer in d_cosim with Icarus
.include clock.sp

* Each vector port takes its bits most significant first, inputs and outputs in the module's order.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ldo_seq.vvp"] delay=0.3n)
AIN [clk pd pg_raw trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [clk_d pd_d pg_raw_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d] seq_in
ASEQ [clk_d pd_d pg_raw_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ [bias_en_d ss_release_d pg_d trim4_d trim3_d trim2_d trim1_d trim0_d] seq_logic
AOUT [bias_en_d ss_release_d pg_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [bias_en_o ss_release_o pg_o trim4_o trim3_o trim2_o trim1_o trim0_o] seq_out

* cell output resistance and pin loads
RBE bias_en_o bias_en 1k
RSR ss_release_o ss_release 1k
RPG pg_o pg 1k
RTRIM0 trim0_o trim0 1k
RTRIM1 trim1_o trim1 1k
RTRIM2 trim2_o trim2 1k
RTRIM3 trim3_o trim3 1k
RTRIM4 trim4_o trim4 1k
CBE bias_en 0 5f
CSR ss_release 0 5f
CPGO pg 0 5f
CTRIM0 trim0 0 5f
CTRIM1 trim1 0 5f
CTRIM2 trim2 0 5f
CTRIM3 trim3 0 5f
CTRIM4 trim4 0 5f
