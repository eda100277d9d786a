* Synthesised sequencer in the kit's cells, clock and power-down through 1 kOhm with 0.5 ns edges
.include ../build/syn/ldo_seq_cells.spice
VCLKS clks 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
RCLK clks clk 1k
CCLK clk 0 5f
RPD pds pd 1k
CPD pd 0 5f
XSEQ vmacro 0 clk pd pg_raw bias_en ss_release pg ldo_seq_cells
CPG pg 0 5f
