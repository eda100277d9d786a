* Operating point of the macro with the sequencer outputs held, for the mismatch command

VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50k
IBIAS vdd ibias 2u
RIB vdd ibias 20meg
VPD pd 0 0
VBE bias_en 0 {vdd}
VSR ss_release 0 {vdd}
XDUT vdd 0 vout vsense vref ibias pd bias_en ss_release pg_raw ldo_top
ILOAD vout 0 {iload}
