* Reference and bias current through the chip's source impedances
VREFS vrefs 0 {vref}
RREF vrefs vref 50k
CREF vref 0 1p
IBIAS vdd ibias 2u
RIB vdd ibias 20meg
CIB vdd ibias 0.5p
