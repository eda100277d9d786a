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

Output pulse before the soft-start ramp
---------------------------------------
Between PD falling and the ramp, the output of the wake and top benches rose to 23 to 173 mV into the
1.8 kOhm load and fell back. PD released the pass-gate pull-up 0.2 us before BIAS_EN, and when the bias
came on, stage A of the suppressor started from a discharged XA node that charges through R_B C_B
(1 us). Its output DA rose to about 0.6 V meanwhile, and the pass-gate copy XMPG sank up to 12 uA at tt
(20 uA at ss, -40 C) against the 4 uA that the OTA sources with its ramp input at VSS. A probe run with
the gate of XMPG tied to VSS kept the output below 0.3 mV.

ldo_softstart now drives the pass device's pull-up (the PD pin of ldo_core) with PASS_OFF, which is high
in power-down and until SS_RELEASE, so the pass gate stays at VDD while stage A settles. The wake bench
prints the highest output between PD falling and SS_RELEASE rising as ``glitch_mv``. Power good comes one
clock later at three corners.

=================  ===================  ===================  ===================
Corner             glitch_mv            t_pg_us              pg_error_pct
=================  ===================  ===================  ===================
tt_1p20V_27C       84.6, now 0.03       5.70, now 5.80       0.28, now 0.28
ss_1p08V_m40C      173.0, now 0.06      6.10, now 6.20       0.36, now 0.35
ss_1p08V_105C      25.9, now 0.05       5.30, now 5.40       0.23, now 0.22
ff_1p32V_105C      23.2, now 0.57       5.50, now 5.50       0.23, now 0.24
=================  ===================  ===================  ===================

The figures are from ``signoff sim signoff/ldo.toml wake --corner
tt_1p20V_27C,ss_1p08V_m40C,ss_1p08V_105C,ff_1p32V_105C -j 2`` on the schematic, before and after the
change, with the bleed as drawn before the entry below.

Bleed ratio set by the width effect and DIBL
--------------------------------------------
The x12 bleed carried 23 to 36 times its diode's current (30 to 39 uA) over the corners. A sweep of the
two devices alone at tt showed that the 12 um single-finger bleed carries 22 times the 1 um diode at
equal drain voltage, from the width dependence of the threshold, and that its drain at 0.9 V adds
another 26 % through DIBL. Nothing in the drawing set the standing bleed.

The bleed is now twelve 1 um fingers (XMBL), each as wide as the diode, under a 12/0.13 um NMOS diode
from VOUT (XMBC) that holds the bleed's drain within 0.04 to 0.29 V of the diode's voltage over the
corners. A 1.5 times copy of MY (XMB, 3 um) feeds the diode, and the ratio reads 11.7 to 13.7. Two other
versions were run and dropped:

- 24 fingers of 1 um, or 25 fingers of 0.5 um over a 0.5 um diode, brought the least phase margin at
  ss_1p08V_m40C down to 46 and 49 degrees, from the bleed gate capacitance and the lower gm of the
  narrow diode.
- XMB at 4 um kept the worst undershoot and overshoot within 1 mV of the old bleed but lost 2.5 degrees,
  and at 5 um the margin fell to 51 degrees.

==================================  ===============  ===============
Figure                              Before           After
==================================  ===============  ===============
Standing bleed, four corners        30.3 to 39.0 uA  18.8 to 26.0 uA
Bleed over diode                    23.1 to 35.6     11.7 to 13.7
Least phase margin, ss_1p08V_m40C   58.1 deg         57.2 deg
Worst undershoot (ss_1p08V_105C)    29.0 mV          30.8 mV
Worst overshoot (ss_1p08V_105C)     45.2 mV          48.8 mV
Quiescent current, tt_1p20V_27C     63.1 uA          52.2 uA
==================================  ===============  ===============

The figures are from ``make bleed`` and from ``signoff sim signoff/ldo.toml`` with the loop, step and
iq benches, all on the schematic, with XMBC as one 12 um finger. It was later drawn as six 2 um
fingers, and ``make bleed`` now reads 18.4 to 25.6 uA and a ratio of 11.5 to 13.5 (doc/bleed.rst).

Far routing spine cost 12 degrees of phase margin
-------------------------------------------------
The first drawn core ran every net that two channels share to a Metal4 spine at the right edge of the
block, with the suppressor's resistors and capacitors in the top row, far from their stages. The
extraction put 90 fF on DA, 91 fF on DB and 45 fF on BLG, against the 3 to 5 fF that the schematic
estimated, and the least phase margin fell from 58.1 degrees on the schematic to 46.3 degrees on the
extraction (ss_1p08V_m40C, 100 pF, no load, `signoff sim signoff/ldo.toml loop --corner ss_1p08V_m40C`). The suppressor's resistors and capacitors
now form the bottom row, its stages start the NMOS and PMOS rows above them, and each shared net gets
its own Metal4 vertical beside its leftmost riser instead of the spine. DA, DB and BLG fell to 26, 21
and 17 fF, and the same run on the new extraction gave 53.3 degrees.

DRC on the first routed core
----------------------------
The first runs of the kit's deck on the routed core found three kinds of fault, all in the wiring:
Metal4 and Metal3 stubs under the minimum area of 0.144 um2 where a net had a single via, two Via3
cuts overlapping on a 0.3 um vertical (the double cut meant for the 2 um supply lines), and a Metal3
notch where the via pad of a 2 um vertical hung past the end of its track. Every track and vertical
now runs at least 0.3 um past its last via, double cuts are used only on lines of 1 um or more, and a
track always covers the full width of the vertical that it meets.

Phase margin at the fast, cold crossing after the new bleed
-----------------------------------------------------------
With the new bleed drawn (MBL and MBC in the NMOS row) the extracted core gave 51.5 degrees at
ss_1p08V_m40C but 42.6 degrees at the crossing ff_1p32V_m40C with wcs passives (100 pF, 0.1 mA;
``signoff sim crossings/ldo.toml loop --corner ff_1p32V_m40C_wcs``). Added capacitance of 20 fF on
stage B's output DB alone cost 8 degrees in schematic runs, more than on DA, BLG or BLD.

Attempts, each on the schematic with 20 fF added on DA, DB, BLG and BLD (the extraction's figures),
least margin at the crossing and worst overshoot at ss_1p08V_105C:

1. More current in stage B, and a small feedback capacitor from DB to XB: both lowered the margin.
2. Stage B's capacitor at 40 or 43.5 um with its resistor at 28 to 34 um: 49.2 to 53.0 degrees,
   overshoot 51.1 to 54.1 mV. The larger capacitor gave no margin that the shorter resistor did not.
3. Stage B's resistor alone, shorter (2 pF kept): 34 um gave 52.0 degrees and 53.6 mV, 24 um gave
   57.0 degrees and 58.0 mV, too close to the 60 mV row.

Stage B's R_B is now 34 um of rppd (355 kOhm) against 48 um in stage A. It sets the impedance of DB
above the 0.7 us corner of R_B C_B, so DB's pole moves up. On the extraction the least margin is 52.9
degrees at the crossing and 60.6 degrees over the four corners, and the worst overshoot 54.7 mV
(loop and step benches by ``signoff sim``, ldo_core extracted). A bug in the layout script showed up on
the way: the bottom row's height was taken from the last resistor drawn, so a shorter stage B
resistor let the NMOS row's substrate tie overlap stage A's resistor and LVS failed. The height is now
the tallest of the row.

Quiescent run stopped at the power-good edge
--------------------------------------------
Once the core was extracted, the iq bench stopped at 4.35 us at tt_1p20V_27C with the time step
collapsed ("trouble with node vref"), as PG_RAW switched, while the schematic ran through. The same
run passed with a gmin of 1e-15 S, with a charge tolerance of 1e-16 C, or with a 1 ns step in the tran line, so
the stop was numerical and not a state of the circuit. The iq deck now sets the gmin, which cost the
least run time (155 s for the first 8 us, against 242 and 371 s with charge tolerances of 1e-15 and
1e-16 C), and reads 51.8 uA on the extraction (`signoff sim signoff/ldo.toml iq --corner tt_1p20V_27C`).

Benches that did not follow the drawn core
------------------------------------------
Three benches broke when ldo_core became the one drawn leaf. The first ``make crossings`` on the
extraction gave no figure from the power-good bench at any corner (its divider subcircuit was no longer
a listed cell) nor from the soft-start bench (its ldo_softstart and ldo_core instances lacked PASS_OFF,
GATE and VFB). The bleed bench reads device currents by instance name, which the extraction renumbers,
so in ``signoff/ldo.toml`` it would have given no figure in CI. The power-good bench now includes the
divider's schematic, the soft-start bench carries the new ports, and the bleed bench runs from a
schematic configuration of its own (``bench/bleed.toml``) through ``make bleed``. The second ``make
crossings`` gave every figure at every corner (doc/crossings.rst).

Model undershoot 21 percent high at the hot slow corner
-------------------------------------------------------
The first model missed the 20 % row at ss_1p08V_105C (38.8 mV against 32.1 mV on the transistors
with the core extracted, 21.0 %) and met it at tt_1p20V_27C (9.1 %), in `signoff sim signoff/ldo.toml
model` on commit 69a86ed. Overlaid waveforms showed two causes. The bleed's knee
factor scaled the standing bleed to 84 % of its measured value at 0.9 V, so the no-load pass gate sat
6 mV high. The suppressor's lags had been read from the phase of a small-signal AC run at 1 MHz
(180 to 200 ns), while the bleed lets go in 115 ns and rises in 210 ns under a 0.3 V/us output slope.
The bleed is now normalised at the regulated output, and each stage's current follows its target with
the rise and fall lags measured from slope steps on the core through its ports. The model then read
33.4 mV (3.7 %), and 13.7 % at ss_1p08V_m40C, the worst of the four corners (`signoff sim
signoff/ldo.toml model` at each corner on commit 952fd8a, core extracted). A five-parameter fit of the two pass-gate copies was singular
at ff_1p32V_105C, where the small-slope response is nearly linear. Both copies now share one standing
current, as they are drawn to cancel at rest, and the fit rejects a step that overflows.

Planted bias fault voided the model bench instead of failing it
----------------------------------------------------------------
With the PBIAS branch at a third of its current, the power-good comparator never switched in its
sweep at ff_1p32V_105C, the trip measures failed, and the model bench stopped without a figure. The
faults check then read an error at that corner rather than a row going from met to missed. The
extraction now takes the trips from the swept output, and a comparator that never rises is given
trips that the tap cannot reach, so the model keeps PG_RAW low as the transistors do. Under the fault
the model then gives 58.6 mV at ff_1p32V_105C and 68.9 mV at ss_1p08V_105C (transistors 52.4 and
61.7 mV with the core extracted, faults check of the CI run of f5e772d), and the own 60 mV row on the
model catches it.

Stock power grid stopped the sequencer's flow
---------------------------------------------
The platform's grid, with its ring and 75.6 um straps, does not fit a core of about 42 by 42 um, and
the flow stopped in the grid step (PDN-0185). The design's own grid script keeps the Metal1 rails and
lifts them to TopMetal1 straps at a 15 um pitch, which are the supply pins of the sequencer's layout.

Model wake-up stopped the model bench under the bias fault
----------------------------------------------------------
When the model bench first printed the model's own wake-up time, its testbench stopped with an error
if PG had not risen within 12 us. Under the planted bias fault the comparator never switches at
ff_1p32V_105C, so the bench gave no figure there and the faults check failed in CI on commit
61d2cb9 (an error, not a missed row). A power good that never comes is a result of the circuit: the
testbench now prints ``pg_seen`` (0 or 1) and the time only when PG rose. In the CI run of
f5e772d the model bench under the fault gives ``pg_seen = 0`` at ff_1p32V_105C and 68.9 mV of model
undershoot at ss_1p08V_105C, which the own 60 mV row catches.

Model bench passed with no power good
-------------------------------------
When the power-good comparator did not switch in its sweep, the extraction gave it trips at VDD and
no delay, and the model bench exited normally with ``pg_seen = 0``, a figure that no row judged. The
extraction now stops with a message when the comparator does not rise or does not fall in its sweep,
and the own row ``model_pg_seen`` holds ``pg_seen`` to 1 at every corner.

Under the planted bias fault the comparator's output stays below 0.1 mV as VPG rises to 0.4 V at
ff_1p32V_105C. At ss_1p08V_105C the pass-gate current under a falling output slope peaks at 2.6 times
its final change and decays over about 1 us, which no first-order lag describes. The model bench now stops at both corners
(``signoff sim signoff/ldo.toml model --corner ss_1p08V_105C,ff_1p32V_105C -j 2`` in a patched copy),
and signoff reads every model row as an error there, which the faults check does not count as a
catch. The fault is now aimed at the transistor ``overshoot`` row, since the step bench holds the
sequencer's outputs and needs no power good. With the macro drawn it misses that row at
ss_1p08V_105C with 72.9 mV against 60 mV (``signoff sim signoff/ldo.toml step`` at the four corners
in a patched copy, circuits of commit 9b48033). A slip in the power-good tap of the divider
(``power_good_tap_low``) now moves a figure of the model instead: the model's power good never comes
at any corner, and ``model_pg_seen`` reads 0.

Model bleed drew current from 0 V
---------------------------------
The model scaled the standing bleed by 1 - exp(-VOUT/knee), which is already half its value at
0.3 V, so the model bled 12.1 uA there against 0.5 uA in the transistors' drain sweep (tt_1p20V_27C).
The bleed's diode from VOUT keeps it off below a threshold. The model now takes a logistic turn-on
times a linear drain conductance, fitted by ratio to the whole sweep and equal to the standing bleed
at the regulated output. At 0.3 V it reads 0.48, 0.005, 0.56 and 6.8 uA against 0.50, 0.003, 0.62
and 6.3 uA at tt_1p20V_27C, ss_1p08V_m40C, ss_1p08V_105C and ff_1p32V_105C, and it is unchanged at
0.9 V. The model's undershoot error over the four corners moved from 1.4 to 13.7 % to 1.3 to 14.2 %
(``signoff sim signoff/ldo.toml model``, core extracted).

Overshoot on a load release above the 45 mV aim
-----------------------------------------------
With the core extracted the overshoot reached 54.7 mV at ss_1p08V_105C, and 30 mismatch samples of
the step there spread to 57.9 mV. We aimed at 45 mV at every corner with at least 55 degrees of phase
margin and no more quiescent current. A larger output capacitor showed where the overshoot comes
from: 400 and 800 um2 of gate capacitance at VOUT in place of 100 um2 moved it from 53.3 mV to 53.1
and 52.8 mV (schematic, ``step`` at ss_1p08V_105C). After a 1 us release the pass gate has to ramp up
by about 0.17 V, and the OTA, integrating into C_M, needs an error of C_M (dV/dt) / (beta gm) at its
input to do so. The overshoot follows C_M over gm and the gate's swing, not the output capacitance.

Attempts, each with the step at ss_1p08V_105C and the least phase margin over the loop bench's 32
points at the four corners (ss_1p08V_m40C, 100 pF, 0.1 mA in every case):

1. C_M from 3.75 to 3.0 pF: 48.1 mV and 56.7 degrees on the schematic, against 53.3 mV and 67.7
   degrees before. The extraction had cost 7 degrees, so this would have ended near 50 degrees.
   Not kept.
2. Input pair from 20u/2u to 40u/1u a side (the same area, so the same offset, and gm/Id up from 16
   to 22 at 105 C), with twelve pass units in place of eight, which lowers the gate's swing: 45.4 mV
   and 62.5 degrees on the schematic, then 46.2 mV and 53.5 degrees with the core extracted. Not kept
   as it stood, since the margin fell below 55 degrees.
3. The same with C_M at 4.06 pF (52 um square): 48.0 mV and 57.7 degrees with the core extracted.
   Kept, with the pull-up mirror doubled to 32u for the saturation margin at ff (48.1 mV and 58.3
   degrees, ``signoff sim signoff/ldo.toml step`` and ``loop`` at the four corners on commit 1e9080d).

Sixteen pass units gave 44.0 mV against 44.8 mV for twelve on the schematic, for a third more pass
area and leakage, and were not kept. The worst overshoot is now 48.1 mV on the extracted macro
(down from 54.7 mV), which misses the 45 mV aim by about 3 mV and keeps 11.9 mV to the
specification's 60 mV. The quiescent current at ff_1p32V_105C reads 58.3 uA as before (``iq`` at
ff_1p32V_105C on commit 8462da7, macro extracted).

Mismatch sample 44 stopped in the power-good sweep
--------------------------------------------------
With the whole macro extracted, the CI mismatch command failed on one of 200 samples at
ss_1p08V_m40C (seed 44, ``make curves`` on commit c1dcbcb): the DC sweep of VSENSE stopped at 0.84 V,
the comparator's switching point, with the time step collapsed at node vref. The same deck ran
through with a gmin of 1e-15 S, as the iq deck did before, and gave trips of 0.8398 and 0.7428 V. The
trips deck of ``bench/mismatch.py`` now sets that gmin, and the first 45 samples at that corner then
ran through (``signoff sim signoff/ldo.toml mismatch --corner ss_1p08V_m40C --samples 45``).

Parallel fault builds raced in the kit's PCell library
------------------------------------------------------
The first CI run of the drawn macro (commit 11387d1) failed in the faults check: the build of
``power_good_tap_low`` stopped while loading the kit's PCell library, with
``/tmp/via_stack_code_pre.py`` missing. The library writes its preprocessed modules to fixed names in
the temporary folder and deletes them after loading, and the fault builds, which draw both GDS files,
ran side by side. Each layout script now points the temporary folder at one of its own before it
loads the library, and eight scripts started at once all finished.

Brown-out: the output followed the returning supply
---------------------------------------------------
A supply dip below dropout (from the corner's VDD to 0.90 V in 1 us, 5 us there and back in 1 us) drove
the pass gate toward VSS, and when the supply came back the output followed it: 0.978 V at full load
and 0.988 V at no load on the schematic at ss_1p08V_105C (brownout deck, commit 73af596 with the deck
added). Each attempt below was run with the brownout deck at that corner, and at all four corners
where it says so, on the schematic with the attempt's circuit, which is not kept.

1. A current limit from a sense finger (0.5u/0.2u, 1/600 of the array) against two NBIAS units, with
   an NMOS follower lifting the gate once the finger outran them. Full load came down to 0.952 V,
   but no load stayed at 0.988 V. At no load the gate never came near the full-load level (VSG 0.48 V
   at the end of the dip against 0.31 V regulating), so the limit never acted, and the output rose
   with the supply until the OTA had slewed the gate back. Not kept.
2. A headroom detector in place of the limit: a diode from VOUT and an eighth-size copy from VDD
   compare the pass device's headroom against about 0.1 V and lift the gate below it, so the gate
   waits at its regulating level in the dip. The slow corners came to 0.922 to 0.937 V, but the fast
   and typical ones still reached 0.969 and 1.002 V (ff_1p32V_105C, full load and no load) and 0.948
   and 0.967 V (tt_1p20V_27C). Once regulation resumed the supply kept rising at 0.3 to 0.42 V/us, and
   the OTA could charge C_M at that rate only with about 75 mV of error at VOUT (2 uA at a gm near 100
   uS and a feedback ratio of 0.278). Kept, as the first half of the clamp.
3. A supply feedforward beside the detector: a diode-connected PMOS with 1.94 pF from its gate to VSS
   lags a rising VDD, and four copies of it put four times the capacitor's current into the gate,
   while matched NMOS copies cancel their standing current. The first cancelling sink was one
   1.6 um device against the 0.4 um bias device, and their unequal narrow-width currents left the
   output 14 mV low at ff_1p32V_105C and full load. Four 0.4 um copies of the bias device fixed it. With 0.4 uA standing, every corner and
   both loads met 0.95 V (0.921 V worst, ff_1p32V_105C, no load), but the copies' standing error at
   the gate, a few tenths of a uA at no load, raised the load regulation at ff_1p32V_105C from 13.8 to
   24.6 mV/mA on the extracted macro. With 0.1 uA standing the error fell to 0.013 to 0.019 uA at full
   load (``make bleed`` on commit 4fa49db), the load regulation to 8.4 to 15.8 mV/mA, and the worst peak rose to 0.933 V
   on the extracted macro (``signoff sim signoff/ldo.toml dc`` and ``brownout`` on the circuits of
   commit 4fa49db). Kept.

The feedforward's diode settled after power good
------------------------------------------------
The first CI run with the clamp (commit a02f245, clean clone) met every row, but the output error after
power good at ss_1p08V_m40C had risen from 0.55 to 1.20 %. Out of power-down the feedforward's diode
node sits near VDD, and its 0.1 uA bias needed several us to pull the 1.94 pF down to its level, while
the matched sinks already drew their full 0.4 uA from the gate. The output therefore settled from
above, slowly, well after power good. Two NBIAS units now pull the node down through a switch on
PASS_OFF during the bias wait, and the node settles from below within the ramp. The error at
ss_1p08V_m40C fell to 0.66 % on the schematic (``signoff sim signoff/ldo.toml wake --schematic`` on
the circuits of commit 0c6e83c) and reads 0.65 % on the extracted macro in the CI run of 0c6e83c.

The clamp over its supply budget
--------------------------------
The gate clamp was given under 1 uA of supply. As drawn it draws 1.62 to 2.04 uA at no load over the
four corners (``make bleed`` on commit 0b40f8f), since its 0.4 um sinks carry more than their width's
share of an NBIAS unit. A copy with every clamp sink at 0.15 um (the detector's at 2 um long, the
feedforward's at 6 um) drew 0.57 to 1.36 uA, but its weaker feedforward bias let the brown-out peak
at ff_1p32V_105C and no load reach 0.946 V on the schematic, where the kept design reads 0.937 V
on the extracted macro in the CI run, which leaves too little for the extraction (``signoff sim`` of a probe copy of the bleed deck and of the brownout
deck on a modified copy of commit 60c09ea, not kept). The larger currents were kept, and the budget
stays open in signoff/pending.

Power-good hysteresis cut by current alone
------------------------------------------
The first way tried to bring the comparator's hysteresis from 89 to about 30 mV at VOUT was a smaller
hysteresis current. With the tail current then larger than the switched current, the always-on
switch XMS2 conducted across the degeneration resistor while PG_RAW was high, and 1.65 uA of tail
with 0.35 uA switched gave 49 mV instead of about 33 mV (schematic study at ss_1p08V_m40C on a
copy that is not kept). Both currents now stay at 1 uA, and the switched current enters a tap in a
split degeneration resistor, so no current flows across XMS2 at the trip.

Model slope points that never settled
-------------------------------------
Once the suppressor's slope ramps were made six lags long, the 0.7 and 1.0 V/us points did not
settle at any corner and the 0.5 V/us point not at ss_1p08V_m40C: a stage's bias unit can no longer
carry the differentiator's current there, so its node drifts. The table now stops at 0.4 V/us, and
the model's soft limits above it are extrapolated. With the corrected table the gate fit at
tt_1p20V_27C fell into a local minimum from its single start (error 0.097 against 0.009), so it
now starts from eight points and keeps the best (``model`` bench on commit c148e3d, extracted).

Committed LEF not refreshed after a redraw
------------------------------------------
The first CI run with the clamp (commit a02f245) failed ``rebuilt`` in ``signoff/ldo_top.toml``: the
core had been redrawn with longer clamp sinks after ``lef/ldo_top.lef`` was copied, so the committed
LEF no longer equalled the built one. It was copied again with ``make lef/ldo_top.lef``, and every
later redraw was followed by that target before committing.

Bleed table from a shortened summary
------------------------------------
``make bleed`` stopped with unreadable values once the bleed deck printed the clamp's figures:
signoff's one-line summary of each run lists a limited number of figures and ends the rest with "and
1 more", which the table writer read as a value. The target now takes each run's printed figures
from its own log.

Two runs in one folder
----------------------
``make bench-times`` and ``make typical`` ran side by side and both ran the top bench into the same
default run folder, so the bench-time run of the top bench stopped with an error. It was measured
again alone with a run folder of its own, as the README says.

Supply straps that pushed the suppressor's wiring aside
-------------------------------------------------------
The first redraw with supply straps put VSS, VDD and VOUT at the core's left edge (0.5 to 28.5 um),
on Metal4 as well as Metal5 and TopMetal1. Every Metal4 vertical that had stood beside its leftmost
riser there moved right of the straps, and the suppressor's tracks grew with it: DB gained 11 fF and
DA 16 fF, and the least phase margin at ss_1p08V_m40C fell from 57.2 to 53.0 degrees (``loop`` bench,
extracted, on the layout of commit e024299). The straps were narrowed to 6 um and moved against the
first MIM capacitor (12.9 to 34.3 um), which leaves the core's first 12 um to the verticals. DB and DA
came back within 1 fF of the earlier layout and the margin to 56.8 degrees (commit f4248ad).

Verticals that stopped 0.2 um apart
-----------------------------------
The same redraw stopped at the kit's M4.b rule: two Metal4 verticals of different nets stood in one
column, one ending 0.2 um below the other's start, since the placement tested only whether their
spans overlapped. Verticals now keep the track spacing at their ends as well as beside each other.

A trip sweep that stopped at one sample
---------------------------------------
The first CI run of the strapped layout (commit 63f008f) gave no value for mismatch sample 54 at
ss_1p08V_m40C: the comparator's rising sweep stopped at 0.8435 V, at the switching point, with the
time step collapsed on a divider node. The circuit is not at fault there (the other 199 samples and the
same sample's falling sweep gave trips as before). With 200 iterations a sweep point (ngspice's itl2,
50 by default) the same deck gives 0.8433 and 0.8148 V, so the trip deck now allows that many.

Via columns off the drawing grid
--------------------------------
The first drawing of the pass array's via columns spread the cuts evenly between the column's ends,
so the kit's deck flagged 576 Via1 and 576 Via2 cuts off the 5 nm grid (``signoff run`` of
``signoff/ldo_core.toml``, DRC only, on the uncommitted first cut). The cuts now keep the 0.48 um pitch
from a start snapped to the grid.

Via arrays at the ends of wide verticals
----------------------------------------
Once the 2 um verticals of the small blocks tied to their tracks with via arrays instead of two cuts,
the kit's M4.c1 rule flagged 16 cuts at the verticals' ends: a vertical stopped 0.5 um past its track's
centre, inside a 2 um track, so the array's outer rows lay beyond its end. A vertical now reaches
0.2 um past each track's edge (same DRC run, then clean).

Two risers of N14 on one via
----------------------------
The first drawing of the trim string dropped its N14 end into the main string's channel 0.05 um left
of the main string's own N14 riser, since the string's offset followed the switch tree alone. The two
Via2 cuts overlapped (V2.a), and once one of them was left out the two risers still formed a 5 nm step
(M2.a), both in ``signoff run`` of ``signoff/ldo_core.toml`` (DRC and LVS) on the uncommitted first
cut. The trim string now stands on the main string's 2 um columns, so the two risers share one x and
one cut, and the script stops if risers of different nets come closer than the Metal2 spacing.

A power grid channel beside the taller macro
--------------------------------------------
With the trim rows the macro grew to 290.37 um, and the integration die was first grown to 312.0 by
313.74 um with the core area 4.4 um wider than the macro and its halo. The flow's grid then stopped
with PDN-0179: a strip of standard-cell rows right of the macro (x 302.88 to 307.2 um) had Metal1
rails and no TopMetal1 strap to reach (``signoff sim signoff/ldo.toml integration`` on the uncommitted
first cut). The core area now ends at 302.4 um, inside the macro's halo, so no rows stand right of the
macro, as on the smaller die before.

Trip sweeps that took most of a sample
--------------------------------------
On the macro with the trim string, one mismatch sample at ss_1p08V_m40C spent about 26 s of wall time
in its two power-good sweeps (0.70 to 0.90 V and back, 0.5 mV a point) against about 14 s in its five
operating points, with two other simulations running beside it (sample 1 of a two-sample ``signoff
sim`` of the mismatch bench on commit 3120023, each deck run again by hand). Most of those sweep points
lie far from any trip, so the sweeps now run from 0.78 to 0.87 V, which starts below the falling trip's
0.80 V limit and turns above every rising trip seen (0.834 to 0.851 V).

An iq deck that ran out of time
-------------------------------
With the trim string, its switch tree and the larger sequencer, the iq deck at tt_1p20V_27C did not
finish in signoff's 30 minutes (``signoff sim signoff/ldo.toml iq`` on commit 4e8fbf7), where it took
about 10 minutes before. An operating point of the extracted macro spent two thirds of its time in
factoring the matrix: ngspice's default sparse solver left 22572 fill-in non-zeroes for 1871 equations.
Its KLU solver leaves 3144, runs a 2 us transient of the same deck 3.2 times faster and gives the same
output to 1e-9 V, so every configuration now sets ``klu`` beside its other options.

That was not enough for the iq deck. The sequencer grew from about 45 to 138 cells (38 flip-flops), and
the kit's cell netlists make 6644 equations of it: the cells alone take 206 s for 3 us on one thread.
In the CI run of commit c86a4f9 the deck, with the macro and the cells waking together, passed the 45
minutes that it was given and gave no figure. The deck now holds the sequencer's outputs to the macro
at their regulating levels, so the macro wakes from time zero, and runs the cells beside it from the
same measured supply, waking from power-down with PG_RAW high. The current is taken from 5 to 8 us,
with the output regulated and the cells' PG high.
