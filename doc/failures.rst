Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that was kept.

Loop gain read as -0.5 at every frequency
-----------------------------------------
The first Tian probe put the voltage source from VOUT to VSENSE and took the current of that source with
the sign that ngspice gives. The double-injection formula then returned -0.5 flat. The formula expects
the voltage source with its positive node on the sensing side, with the current taken through it in
that direction. We solved a one-pole test circuit by hand, found the orientation that returns the true
return ratio, and turned the probe round (``VPROBE vsense vout``). The loop bench now agrees with a
large-inductor loop break run on the same circuit (78 against 79 degrees at no load, typical).

Differentiator too fast for a 1 us edge
---------------------------------------
With R_B of 210 kOhm and C_B of 1 pF the suppressor's stage A output moved by only 22 mV during the
worst undershoot, so the pass-gate pull-down did almost nothing (undershoot 47 mV and overshoot 60 mV at
ss, 1.08 V, 105 C). A transimpedance stage moves by about R_B C_B dV/dt, and a 1 us edge needs R_B C_B
near 1 us. We raised R_B to 500 kOhm and C_B to 2 pF, and added the mirror-image pull-up on the pass gate
from stage B, which brought the same corner to 29 mV and 43 mV.

Systematic offset from the pass-gate pull-down
----------------------------------------------
A pull-down of one eighth of stage A's current left a standing 0.13 uA on the OTA output and moved VOUT
up by 12 mV. The pull-down and the new pull-up are now equal quarter copies of their stages, with the
same channel length as the device they copy, so their standing currents cancel.

Standing bleed three times its design value
-------------------------------------------
The bleed mirror was drawn as x15 of a 1 uA diode and carried 44 uA, and the quiescent current read
75 uA against the 80 uA limit. With its drain at 0.9 V and the diode at about 0.35 V, the short device
gains about a factor of two from drain-induced barrier lowering. We size the bleed for the current
that it carries at 0.9 V (x12 drawn, about 30 uA) and keep the quiescent current near 63 uA.

Long bleed mirror cost 20 degrees of phase margin
-------------------------------------------------
Lengthening the bleed mirror to 4 um to restore its ratio quadrupled the bleed gate capacitance. The
pole at the bleed gate fell into the suppressor loop's crossover, and the least phase margin fell to
38 degrees at ss, -40 C and no load. The mirror is back at 1 um, with the bleed sized for its real ratio.

Stronger pass-gate pull-down made the fast loop unstable
--------------------------------------------------------
Doubling the stage A and stage B copies on the pass gate improved the undershoot by 6 mV, but the
suppressor loop, which crosses at several MHz, lost its margin (24 degrees at ss, -40 C). The copies stay
at a quarter of their stages.

Sequencer outputs unknown when PD is high from time zero
--------------------------------------------------------
d_cosim applies the level of PD before Icarus starts its processes, so a PD that is high from the start
produces no rising edge, and every flip-flop stayed unknown. Simulation models of the RTL now take the
reset 1 ps late, outside synthesis, which gives the asynchronous reset its edge.

Output 22 mV high at no load on the fast corner
-----------------------------------------------
At ff, 1.32 V, 105 C and no load the pass gate sits about 0.2 V below VDD, and the OTA's PMOS pull-up
left saturation there. The OTA's gain fell, and the top bench read 22.4 mV of error against the 25 mV
limit. Doubling the width of the pull-up mirror lowered its saturation voltage, and the error fell to
15.3 mV with no change in phase margin.

Pass-gate pull-down copy did not track its stage
------------------------------------------------
The quarter-size NMOS copy of stage A (0.25 um wide) carried 0.20 of its stage's current at ss, -40 C
and 0.50 at ff, 105 C, from the narrow-width effect, so the standing currents on the pass gate no
longer cancelled and VOUT moved by up to 7 mV across corners (found by the review of the first-cut
change). Stage A's device is now four repeated units of the copy's own size, and the output at 1.08 V
and 0.5 mA spans 0.898 to 0.900 V over the four corners instead of 0.895 to 0.906 V. Building stage B
the same way at 2 um length added gate capacitance on its output and cost 20 degrees of phase margin, so
the PMOS side, which tracked within 0.27 to 0.30, was left as it was.
