* Sequencer outputs held as after wake-up, each driven through 1 kOhm
VPDS pds 0 0
RPD pds pd 1k
VBE bes 0 {vdd}
RBE bes bias_en 1k
VSR srs 0 {vdd}
RSR srs ss_release 1k
CPG pg_raw 0 5f
.include trim.sp
