* Operating point of the macro with the sequencer outputs held, for the mismatch command

VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50k
IBIAS vdd ibias 2u
RIB vdd ibias 20meg
VPD pd 0 0
VBE bias_en 0 {vdd}
VSR ss_release 0 {vdd}
VTRIM0 trims0 0 0
RTRIM0 trims0 trim0 1k
VTRIM1 trims1 0 0
RTRIM1 trims1 trim1 1k
VTRIM2 trims2 0 0
RTRIM2 trims2 trim2 1k
VTRIM3 trims3 0 0
RTRIM3 trims3 trim3 1k
VTRIM4 trims4 0 {vdd}
RTRIM4 trims4 trim4 1k
XDUT vdd 0 vout vsense vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
ILOAD vout 0 {iload}
