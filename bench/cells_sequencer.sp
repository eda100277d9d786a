* Synthesised sequencer in the kit's cells
.include ../build/syn/ldo_seq_cells.spice
.include clock.sp
XSEQ vmacro 0 clk pd pg_raw trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 bias_en ss_release pg
+ trim0 trim1 trim2 trim3 trim4 ldo_seq_cells
CPG pg 0 5f
