* Clock and power-down drive through 1 kOhm with 0.5 ns edges
VCLKS clks 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
RCLK clks clk 1k
CCLK clk 0 5f
RPD pds pd 1k
CPD pd 0 5f
