* Sequencer trim code input, each bit driven through 1 kOhm with 0.5 ns edges
.param trim_in=16
VTRIMIN0 trim_ins0 0 pwl(0 0 0.5n {vdd*(floor(trim_in/1)-2*floor(trim_in/2))})
VTRIMIN1 trim_ins1 0 pwl(0 0 0.5n {vdd*(floor(trim_in/2)-2*floor(trim_in/4))})
VTRIMIN2 trim_ins2 0 pwl(0 0 0.5n {vdd*(floor(trim_in/4)-2*floor(trim_in/8))})
VTRIMIN3 trim_ins3 0 pwl(0 0 0.5n {vdd*(floor(trim_in/8)-2*floor(trim_in/16))})
VTRIMIN4 trim_ins4 0 pwl(0 0 0.5n {vdd*(floor(trim_in/16)-2*floor(trim_in/32))})
RTRIMIN0 trim_ins0 trim_in0 1k
RTRIMIN1 trim_ins1 trim_in1 1k
RTRIMIN2 trim_ins2 trim_in2 1k
RTRIMIN3 trim_ins3 trim_in3 1k
RTRIMIN4 trim_ins4 trim_in4 1k
CTRIMIN0 trim_in0 0 5f
CTRIMIN1 trim_in1 0 5f
CTRIMIN2 trim_in2 0 5f
CTRIMIN3 trim_in3 0 5f
CTRIMIN4 trim_in4 0 5f
