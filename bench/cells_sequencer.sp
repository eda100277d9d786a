* Synthesised sequencer in the kit's cells
.include ../build/syn/ldo_seq_cells.spice
.include clock.sp
.include trim.sp
XSEQ vmacro 0 clk pd pg_raw bias_en ss_release pg ldo_seq_cells
CPG pg 0 5f
