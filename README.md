# Capless 0.9 V LDO for SG13G2

A capless low-dropout regulator hard macro on IHP SG13G2 for an always-on digital domain. It turns a
1.08 to 1.32 V supply into 0.9 V at up to 0.5 mA, with no external capacitor, from -40 to 105 C. A PMOS
pass device is driven by a PMOS-input current-mirror OTA and Miller compensated in cap_cmim. A voltage
spike suppressor senses the output through RC differentiators and closes a second, faster loop on the
pass gate and on a bleed transistor at the output. A gate clamp holds the pass gate near its
regulating level when the supply falls below dropout and feeds a rising supply forward into the gate,
so the output does not follow the supply when it returns. A 5-bit code on the divider's feedback tap
trims the output by about 2.07 mV a code over -32 to +32 mV. A SystemVerilog sequencer brings the
regulator up from power-down, loads the trim code, qualifies power good, and runs inside ngspice
through d_cosim.

```
 VREF ──► ldo_softstart ramp ─┐
 VREF ───────────────────────►│ ldo_ota ├──► GATE ──► ldo_pass ──┬──► VOUT ── domain (10 pF, 0..0.5 mA)
        VFB (trim tap)       ─►│         │      ▲   ▲  C_M cmim ──┤      │
                                                │   │            ldo_cout  VSENSE (tied to VOUT at the load)
 ldo_suppressor: C_B from VSENSE ─► stage A ────┘   │  (pull-down)
                 C_B from VSENSE ─► stage B ────────┘  (pull-up) and bleed NMOS at VOUT
 ldo_divider (54 rppd units, 56-unit trim string, switch tree on TRIM) ─► VFB, VPG
 ldo_pgcomp (VPG against VREF, hysteresis) ─► PG_RAW ─► ldo_seq ─► BIAS_EN, SS_RELEASE, TRIM, PG
 ldo_bias (IBIAS 2 uA) ─► PBIAS, NBIAS to every tail
 ldo_softstart ─► PASS_OFF: pass gate held at VDD and VOUT pulled down from PD until the ramp is released
 ldo_clamp: headroom detector and dropout pull-up on GATE, supply feedforward into GATE
```

The whole analog macro, `ldo_top`, is drawn (`layout/ldo_top.py`): the core (`ldo_core`: OTA,
suppressor, divider, pass device and gate clamp, `layout/ldo_core.py`) and the bias, soft-start, power-good and
output-capacitance blocks, each a named cell of one GDS, with the top wiring, every signal port on the
macro's bottom edge and VDD, VSS and VOUT as TopMetal1 straps across it. A LEF abstract
(`lef/ldo_top.lef`) is written from the GDS. The sequencer is
synthesised logic on VDD beside the macro.

## Results

Every figure below is from `.ci/run` on a clean clone of commit c86a4f9 with an empty HOME (64 min
of wall time and 173 CPU-minutes on 8 cores, with up to two single-thread simulations of our own beside
it for part of the time), which runs `signoff run` on `signoff/ldo_core.toml`, `signoff/ldo_top.toml`
and `signoff/ldo.toml` side by side. `ldo_core` and `ldo_top` end `SIGNOFF PASS`. `signoff/ldo.toml`
ends `SIGNOFF FAIL`: 36 of its 37 spec items and 5 of 5 faults passed, and the `quiescent` row has no
figure, since the iq deck ran past the 45 minutes that it is given (doc/failures.rst). The iq deck was
then cut down (commit c868d0e), and `.ci/run` on a clean clone of c868d0e, with `make bench-times`
beside it on four cores, again gave `SIGNOFF PASS` for `ldo_core` and `ldo_top`, and its iq deck again
ran past its 45 minutes with no figure. It ended `SIGNOFF FAIL` for `signoff/ldo.toml` on that row
alone, with 5 of 5 faults caught, after 64 min of wall time and 172 CPU-minutes. The quiescent row is therefore open in
`signoff/pending`, and this work is not signed off. With that row in `signoff/pending`, `.ci/run` on a
clean clone of ac94e32 (only documents changed since c868d0e) with an empty HOME ends `SIGNOFF PASS`
for `ldo_core` and `ldo_top` and `SIGNOFF OPEN ldo (not signed off)` for `signoff/ldo.toml`: 36 of 37
spec items and 5 of 5 faults passed, the iq deck again past its 45 minutes, after about 66 min of wall
time. `signoff/pending` also holds the parts of the
specification that are not built yet, the 2 mA variant (whose locked limits are copied into `signoff/`
with no configuration yet), and three open aims: the gate clamp draws 1.62 to 2.04 uA against the 1 uA
it was given, the macro's area is 73382 um2 against the 45,000 um2 that the review of the drawn macro
aimed at, and CI runs over an hour against the 30 minutes it aims at.
The worst value over the corners that each row names is given, with the corner where it occurs.
"Extracted macro" means `ldo_top` simulated from its one flat extraction (capacitance only, by Magic
within `signoff`), top wiring included. The sequencer runs as RTL in d_cosim, or as the kit's cells in
SPICE from their schematics in the iq and pd decks. The datasheet (doc/datasheet.rst) gives the least,
typical and greatest figures of the same run.

| Figure | Limit | Value | Corner | Netlist |
|---|---|---|---|---|
| Output at 1.08 V and 0.5 mA (`vout_1v08`) | 0.875 to 0.925 V | 0.8983 to 0.8999 V | ff_1p32V_105C | extracted macro |
| Macro alone, output at 1.08 V and 0.5 mA (`macro_vout_1v08`) | 0.875 to 0.925 V | 0.8980 to 0.8997 V | ff_1p32V_105C | extracted macro with wire resistance |
| Core alone, output at 1.08 V and 0.5 mA (`core_vout_1v08`) | 0.875 to 0.925 V | 0.8981 to 0.8998 V | ff_1p32V_105C | extracted core |
| OTA tail headroom at 250 mV common mode (`tail_headroom`) | at least 0.15 V | 0.352 V | ss_1p08V_m40C | extracted macro |
| Untrimmed output error against nominal, 3 sigma of 200 samples (`mismatch_error`) | within 25 mV | -10.3 to 10.5 mV | ss_1p08V_m40C | extracted macro |
| Output in every mismatch sample (`mismatch_window`) | 0.85 to 0.95 V | 0.891 to 0.909 V | ss_1p08V_m40C | extracted macro |
| Every mismatch sample regulating (`mismatch_regulating`) | all | 200 of 200 | ss_1p08V_m40C | extracted macro |
| Least falling power-good trip over the mismatch samples (`pg_fall_trip`, own row) | at least 0.80 V | 0.809 V | ss_1p08V_m40C | extracted macro |
| Undershoot, 0 to 0.5 mA in 1 us (`undershoot`) | at most 60 mV | 33.7 mV | ss_1p08V_105C | extracted macro |
| Overshoot, 0.5 mA to 0 in 1 us (`overshoot`) | at most 60 mV | 50.0 mV | ss_1p08V_105C | extracted macro |
| Phase margin, 0 to 0.5 mA, 10 and 100 pF (`phase_margin`) | at least 45 deg | 63.3 deg | ss_1p08V_m40C, 100 pF, 0.1 mA | extracted macro |
| Quiescent current at no load (`quiescent`) | at most 80 uA | not measured (iq deck past 45 minutes) | tt_1p20V_27C | extracted macro, sequencer cells from their schematics |
| Enable to power good, sequencer in the loop (`wake_time`) | at most 10 us | 4.40 us | ff_1p32V_105C | extracted macro |
| Output error after power good (`wake_settled`) | at most 2 % | 0.53 % | ss_1p08V_m40C | extracted macro |
| Power-down supply current (`powerdown_current`) | at most 5 uA | 3.46 uA | ff_1p32V_105C | extracted macro, sequencer cells from their schematics |
| Whole circuit, worst output error at typical (`function_typical`) | at most 25 mV | 4.7 mV | tt_1p20V_27C | extracted macro |
| Whole circuit, worst output error (`function`) | at most 25 mV | 6.7 mV | ss_1p08V_105C | extracted macro |
| Whole circuit, power-good and power-down checkpoints missed (`sequence`) | none | 0 | all four | extracted macro |
| Highest output after PD rises at no load (`powerdown_kick`, own row) | at most 0.95 V | 0.907 V | ss_1p08V_105C | extracted macro |
| Highest output after a supply dip to 0.90 V, 1.8 kOhm and 1 MOhm (`brownout_peak`, own row) | at most 0.95 V | 0.929 V | ff_1p32V_105C, 1 MOhm | extracted macro |
| PSRR at 10 kHz and 0.5 mA (`psrr_10k`, stretch) | at least 30 dB | 41.1 dB | ss_1p08V_105C | extracted macro |
| Undershoot at typical (`undershoot_typical`, stretch) | at most 40 mV | 20.3 mV | tt_1p20V_27C | extracted macro |
| Model undershoot against transistors (`model_undershoot`) | within 20 % | 6.7 to 18.6 % | ss_1p08V_m40C | model against extracted macro |
| Model's own undershoot (`model_own_undershoot`, own row) | at most 60 mV | 12.6 to 31.3 mV | ss_1p08V_105C | model |
| Model's power good within 11 us (`model_pg_seen`, own row) | 1 | 1 | all four | model |
| Model's highest output after PD rises at no load (`model_powerdown_kick`, own row) | at most 0.95 V | 0.903 to 0.907 V | ss_1p08V_105C | model |
| Sequencer testbench failures around the model (`logic_bench`) | none | 0 | tt_1p20V_27C | RTL and model |
| Sequencer outputs unknown after reset in Icarus (`logic_reset`) | none | 0 | tt_1p20V_27C | RTL and model |
| Sequencer route violations in the stock flow (`flow_routing`) | none | 0 | | routed layout |
| Worst setup or hold slack, slow corner, 5 % derate (`flow_slack_slow`) | at least 0 ns | 0.311 ns | sg13g2 slow Liberty | routed layout |
| Worst setup or hold slack, fast corner, 5 % derate (`flow_slack_fast`) | at least 0 ns | 0.101 ns | sg13g2 fast Liberty | routed layout |
| Output fall from trim code 16 to 0, 0.5 mA (`trim_low`, own row) | at least 30 mV | 31.9 mV | ff_1p32V_105C | extracted macro |
| Output rise from trim code 16 to 31, 0.5 mA (`trim_high`, own row) | at least 30 mV | 32.1 mV | ss_1p08V_105C | extracted macro |
| Least step between neighbouring trim codes (`trim_step_min`, own row) | at least 0.5 mV | 1.92 mV | ff_1p32V_105C | extracted macro |
| Greatest step between neighbouring trim codes (`trim_step_max`, own row) | at most 3.5 mV | 2.22 mV | ff_1p32V_105C | extracted macro |
| Trimmed output error against 0.900 V, 3 sigma of 200 samples (`trimmed_error`, own row) | within 3 mV | -1.82 to 1.79 mV | each sample trimmed and measured at ss_1p08V_m40C | extracted macro |
| Phase margin at trim codes 0 and 31 (`trim_phase_margin`, own row) | at least 45 deg | 60.8 deg | ss_1p08V_m40C, 100 pF, 0.1 mA, code 0 | extracted macro |
| Enable to power good with TRIM_IN at 0 (`trim_wake_time`, own row) | at most 10 us | 5.80 us | ff_1p32V_105C | extracted macro |
| Output error after power good with TRIM_IN at 0 (`trim_wake_settled`, own row) | at most 2 % | 0.22 % | ss_1p08V_105C | extracted macro |
| Route violations of the sequencer and the macro placed together (`integration_routing`, own row) | none | 0 | | routed layout |
| Macro pins with no net, or a supply strap that the grid misses (`integration_open_pins`, own row) | none | 0 | | routed layout |

Stretch rows are printed and gate nothing. The model figures compare the model's load step with the
transistor step bench, both run by the `model` bench at each corner (transistors 15.5 to 33.7 mV,
model 12.6 to 31.3 mV). The load regulation, printed by the dc bench, is 8.4 to 15.9 mV/mA (10.7 at
tt_1p20V_27C). In the brown-out the output falls to 0.787 to 0.828 V, since the clamp keeps about
0.07 to 0.11 V across the pass device, and PG comes back in every run. The trim rows are met at every
corner with a step of 1.92 to 2.22 mV, and the 200 samples, each trimmed to its own code (codes 12 to
20) and measured at ss_1p08V_m40C, where it was trimmed, fall within -1.82 to 1.79 mV of 0.900 V at 3
sigma; a code picked elsewhere leaves more (datasheet, Trimming at test). The trim string raised the power-down current
from 1.62 to 3.46 uA, most of it the leakage of the sequencer's 28 new flip-flops in the kit's cells,
and the quiescent current was not measured with the trim (54.0 uA before it). Every planted fault was caught in the same run (table
at the end).

Outside CI, `make crossings` on commit cbb6cc1 (the strapped layout, before the trim) ran the
regulator and block benches at nine crossings of process, supply, temperature and passives, and every
run met every row (doc/crossings.rst). The least phase margin there was 51.4 degrees, at ff, 1.32 V,
-40 C with wcs passives, and the worst overshoot 46.3 mV at ff, 1.08 V, 105 C. With the trim, on
commit 4e8fbf7, `signoff sim crossings/ldo.toml loop --corner ff_1p32V_m40C_wcs` gives 57.8 degrees
at code 16 and 55.9 degrees at codes 0 and 31 (0, 0.1 and 0.5 mA with 10 and 100 pF), and the codes
bench at all nine crossings gives 31.8 to 32.0 mV down to code 0, 32.0 to 32.3 mV up to code 31 and
steps of 1.92 to 2.22 mV. The other benches of `make crossings` were not run again with the trim.
`make mismatch-extra` on commit a02f245 ran 200 samples at
tt_1p20V_27C, ff_1p32V_105C and ss_1p08V_105C (3 sigma of -11.4 to 12.0 mV, every sample regulating,
doc/mismatch.rst), and `make mismatch-drop` on commit cc29e8c the 200 samples at ss_1p08V_105C with
the supply 2 mV low, the drop that the supply wiring may take at full load, with every sample
regulating (doc/mismatch_drop.rst). The clamp is the same in both (its start switch, added later, is off
at an operating point), and the comparator's new hysteresis came between them, so only the first gives
the trips of today's comparator. Both are from before the trim and were not run again with it, nor was
`make bleed` on commit 0b40f8f, which gives a standing bleed of 18.3 to 25.6 uA, the pass finger's saturation margin at full load (6.3 mV
at ss_1p08V_105C), the clamp's current into the pass gate at full load (0.015 to 0.019 uA) and the
clamp's own supply current at no load, 1.62 to 2.04 uA, over the 1 uA that the plan gave it
(doc/bleed.rst, schematic; signoff/pending). Thirty fixed-seed samples of the step at ss_1p08V_105C on commit c1dcbcb,
before the clamp, gave an overshoot of 44.7 to 52.1 mV (sigma 1.5 mV); they were not run again.

### Suppressor at the typical corner

`make study-suppressor` runs the step bench at tt_1p20V_27C on the design and on a copy with the study
patch `study/no_suppressor.patch` applied, which returns the differentiator capacitors to the rails so
that every bias stays as it is. Both run on the schematic, since the patch is to the schematic, and
the schematic carries no wire loads.

| Step at tt_1p20V_27C, 10 pF, schematic | Undershoot | Overshoot |
|---|---|---|
| with the suppressor | 17.7 mV | 31.6 mV |
| without it (study patch) | 41.6 mV | 51.2 mV |

The figures are from `make study-suppressor` on commit 0c6e83c (schematic, so the redraw leaves them
as they are). The extracted macro gives 19.4 mV of undershoot at the same corner (CI run above).

### Bench CPU time

CPU seconds of one `signoff sim` of each bench at one corner, ngspice and Icarus included, measured by
`make bench-times` on commit c868d0e with the macro extracted. The target ran in four parts (the
benches of one part after another, the parts side by side, each on cores of its own) beside the CI run
named under Results, so these are CPU times and not wall times. Its iq run was stopped after 31 minutes
and is not in the table; in both CI runs the iq deck ran past its 45 minutes on one thread.

| Bench | Corner | Runs in CI | CPU for one corner |
|---|---|---|---|
| dc | tt_1p20V_27C | 4 | 20.3 s |
| step | tt_1p20V_27C | 4 | 87.4 s |
| loop | tt_1p20V_27C (8 load points and 12 at the trim code's ends) | 4 | 64.2 s |
| psrr | tt_1p20V_27C | 4 | 4.7 s |
| wake | tt_1p20V_27C (TRIM_IN at 16 and at 0) | 4 | 100.6 s |
| top | tt_1p20V_27C | 4 | 145.2 s |
| kick | tt_1p20V_27C | 4 | 31.3 s |
| codes | tt_1p20V_27C | 4 | 21.6 s |
| pd | ff_1p32V_105C | 1 | 384.8 s |
| brownout | tt_1p20V_27C (both loads) | 4 | 142.1 s |
| mismatch | ss_1p08V_m40C (2 samples) | 200 | not measured: the 3 sigma of two samples missed its row, so `signoff sim` exited 1 and the target stopped |
| model | tt_1p20V_27C | 4 | 167.7 s |
| seq | tt_1p20V_27C | 1 | 98.2 s |
| flow | none (its own slow and fast Liberty) | 1 | 68.5 s |
| integration | none (its own slow and fast Liberty) | 1 | 92.5 s |
| macro (`signoff/ldo_top.toml`, with wire resistance) | tt_1p20V_27C | 4 | 28.6 s |
| iq | tt_1p20V_27C | 1 | not measured (see above) |

The iq deck sets the critical path and the CI wall time. The sequencer grew to 138 cells with the trim
register, and the kit's cell netlists make 6644 equations of it, so the cells alone take about 70 s of
CPU for each microsecond of simulated time (doc/failures.rst). The CI run of c86a4f9 took 64 minutes
of wall time, against the 30 minutes that CI aims at; signoff/pending records it. The faults run after the rows, so
the iq deck and the faults' own runs add up. Clocking the trim register at an eighth of the clock, or
holding the sequencer's cells to the window that the current is read in, are the next things to try.

![Wake-up, load steps, no load and power-down at the typical corner](doc/top_typical.png)

The plot is written by `make typical` from the top bench at tt_1p20V_27C with the circuits and layout of commit a1a5fcf, with the macro extracted.

### Not run

The kit's density rules run only on cells marked for them and its antenna rules are not run, as
`signoff` notes, so the macro has no fill; its LEF gives each input's gate area for the chip's own
antenna check. The benches of `signoff/ldo.toml` simulate the capacitance-only extraction, so wire
resistance reaches only the macro's own row in `signoff/ldo_top.toml` and the wiring figure of
`make rules` (0.83 ohm, about 0.4 mV at full load, within the 2 mV that `make mismatch-drop` shows
every sample regulating with). The noise
of the macro was not simulated, and no row asks for it. Every bench drives exactly 2 uA into IBIAS, and
none varies it. A lower bias current raises the overshoot (datasheet, operating conditions). The brownout deck holds the sequencer's logic
levels at the corner's supply through the dip, since its bridges have fixed levels. The supply gain
still peaks at +1.1 to +1.6 dB near the loop's unity-gain frequency. The 45 mV overshoot
aim of the review was missed by about 3 mV after three recorded attempts (doc/failures.rst); the
specification's 60 mV row is met.

The sequencer's routed layout is not inside `ldo_top`; the chip places it beside the macro.

It is judged only by the flow's own figures (route violations and slack).
`signoff/ldo.toml` is of kind models, so it runs no DRC or LVS on that layout and does not judge its
SDC. The flow's `make drc` with the kit's minimal deck was run once by hand on commit 7340949 and gave
14 markers, all density rules over the whole die and none geometric. Both timing corners use the
platform's one set of extraction rules, with no separate minimum and maximum RC.

## Layout

![ldo_top as drawn by layout/ldo_top.py](doc/macro.png)

`make layout` draws `build/layout/ldo_top.gds`, its LEF and, for the core's own configuration,
`build/layout/ldo_core.gds`, from the kit's PCells with the scripts' own wiring. `make doc/macro.png`
and `make doc/layout.png` write the pictures. The macro is 252.72 by 290.37 um (73382 um2) with the
trim string and its switch tree. It was 246.72 by 238.94 um (58951 um2) without them, down from
69991 um2 before the redraw. The core's NMOS row is split in two (the suppressor, bleed, pull-downs and
clamp in one row, the OTA mirrors in the next), so the suppressor's capacitor row now sets the core's
width. The 45,000 um2 that the review aimed at is not reached: the four small blocks still stand in a
column of their own (about 14,000 um2 with the channels beside it), and the MIM capacitors still have
nothing under them.

The four small blocks stand in a column with their analog ports on its right edge: `ldo_cout` at the
bottom, then `ldo_bias` (NBIAS reference and branch units common-centroid between dummies, PBIAS
diodes between dummies), `ldo_softstart` (the ramp capacitor beside its logic) and `ldo_pgcomp`
(input pair in halves as ABBA and its loads as a cross-quad, each between dummies). Their logic ports
(PD, BIAS_EN, SS_RELEASE and PG_RAW) leave on the column's left edge into a channel of their own at the
macro's left edge, so the column and its supplies lie between the logic and the analog nets. TRIM0
to TRIM4 share that channel and reach the core's top left corner on Metal3 above the column, clear of
every vertical of the analog channel. The core stands on the right with its ports on its left edge.
Between them a channel of Metal4 verticals joins
the two sides, the column's ports on Metal3 and the core's on Metal5, so that no two nets cross on one
layer. VREF, VSENSE and VPG run between grounded Metal4 shields in that channel, with the VSS vertical
on one side and VOUT on the other. Every signal pin is a vertical run down to the bottom edge.

VSS, VDD and VOUT are 6 um straps that run the core's full height on Metal4, Metal5 and TopMetal1
together, with Via4 and TopVia1 arrays every 10 um, and go on in TopMetal1 from the macro's bottom edge
to its top edge. They are the macro's power pins. They cross the pass array's left end, where Via3
arrays drop them into two Metal3 bands over the array: the drains rise into the lower band and the
sources into the upper one, each strip through a column of stacked Via1 and Via2 cuts. Every Metal3
track of VSS, VDD or VOUT in the core is run across its strap and tied to it by a Via3 array, and VSS
tracks in the core are 2 um wide. The strap width follows the full-load current (`LOAD_CURRENT` in
`layout/ldo_core.py`). The divider's foot reaches the VSS strap on a Metal3 line of its own, so the
bleed's current never flows in the divider's return. The pass current flows from the VDD strap into
its band alone, and the bias block takes its VDD from the PMOS row's track at its own Via3 array on
the strap, so no pass current flows in the bias's supply.

The core (`layout/ldo_core.py`) is 153.84 by 287.37 um (44209 um2). From the bottom, its rows are the
suppressor's resistors and capacitors with the clamp's feedforward capacitor, the NMOS row (the
suppressor's stages, the bleed and its cascode, the output pull-down, the clamp's sinks and start
switch), the OTA mirror row (M5A M6A M3A M4A M4B M3B M6B M5B between dummies, all four centred on one
point), the PMOS row (the suppressor's PMOS devices, the power-down pull-up and the clamp's detector,
pull-up and feedforward copies, then the OTA input pair as ABCCBA between dummies, its tail units and
mirror halves), the pass array of twelve units of five 5 um fingers beside the 4.06 pF Miller
capacitor, and the divider as one row of 54 units with a dummy at each end. Above the divider stand
the trim string (56 units of the same size on the same columns, with its own dummies), the 32 level-1
switches drawn upside down over it so that each tap's riser meets its switch in one channel, and a row
with the ten select buffers and the upper four levels of the tree, root first at its left end. Every
row has its own Metal3 tracks above it, and a net that two rows share runs on a Metal4 vertical beside
its leftmost riser, right of the straps where they are in the way. The trim rows pack nets whose wires
do not overlap onto one track, and VFB keeps a track of its own.

Figures of the CI run named under Results:

| Check | Result | Run |
|---|---|---|
| Kit DRC (KLayout deck), macro and core | no violation | `signoff run` of `signoff/ldo_top.toml` and `signoff/ldo_core.toml` |
| LVS of the macro against `ip/ldo_top.spice` (netgen) | 327 devices and 15 ports match | `signoff/ldo_top.toml` |
| LVS of the core against `ip/ldo_core.spice` | 267 devices and 17 ports match | `signoff/ldo_core.toml` |
| LEF of the macro (`lef/ldo_top.lef`, written by `layout/lef.py`) | 252.72 by 290.37 um, 15 pins, no metal outside a pin or obstruction, equal to the one built | `signoff/ldo_top.toml` |
| Extracted wiring | macro 2441 fF and 3157 resistors (`signoff/ldo_top.toml` extracts wire resistance), core 1797 fF | same runs |
| VDD and VOUT wiring, pin to the pass devices, every finger at its share of 0.5 mA (own script) | 0.395 + 0.436 = 0.831 ohm, budget 4 ohm | `make rules` |
| `make coupling` | the coupling of VREF, VSENSE, VPG, VFB, NBIAS and PBIAS to the logic nets in the macro's extraction of the last `signoff run` of `signoff/ldo_top.toml` (also printed by `make test`) |
| LU.b, N+ within 20 um of a substrate tie (own script) | no violation; macro 142 N+ areas, worst point 10.3 um from a tie; core 103, worst 5.7 um | `make rules` |
| Wide-metal spacing, Metal1 to TopMetal2 (own script) | no violation on any layer | `make rules` |
| Integration run through the stock flow | 0 route violations, 0 open macro pins | `integration` bench of `signoff/ldo.toml` |

The wiring figure is KLayout's resistance extractor (`klayout.pex`) on the built GDS, with the kit's
typical sheet and via resistances, solved for the drop to the worst finger with every finger drawing
its share of full load and the pin straps held at one potential; `make rules` fails over the budget.
The macro alone is also simulated on signoff's extraction with wire resistance: its output at 1.08 V
and 0.5 mA is 0.8980 to 0.8997 V there, against 0.8983 to 0.8999 V on the capacitance-only
extraction that every bench of `signoff/ldo.toml` uses.

Coupling of the sensitive nets to the logic nets in the macro's extraction (`make coupling`, fF).
PASS_OFF is the soft-start block's output to the core, not a pin. Before the redraw PG_RAW ran 163 um
beside VREF with 9.0 fF between them.

| Net | PD | BIAS_EN | SS_RELEASE | PG_RAW | PASS_OFF |
|---|---|---|---|---|---|
| VREF | 0 | 0 | 0 | 0 | 0.043 |
| VSENSE | 0 | 0 | 0 | 0 | 0.007 |
| VPG | 0 | 0 | 0 | 0 | 0 |
| VFB | 0 | 0 | 0 | 0 | 1.013 |
| NBIAS | 0 | 0 | 0 | 0 | 6.359 |
| PBIAS | 0.295 | 0 | 0.116 | 0.423 | 1.165 |

The 6.4 fF from PASS_OFF to NBIAS lies inside the core, where the two are neighbouring tracks over the
NMOS and PMOS rows. PASS_OFF switches only when the regulator is powered down or leaves the bias wait.
PBIAS meets PD, SS_RELEASE and PG_RAW inside the soft-start and power-good blocks.

The LEF gives VDD, VSS and VOUT as TopMetal1 straps from the bottom edge to the top edge, and every
signal pin on Metal4 at the bottom edge, 1 um deep, with the gate and diffusion area that each input
drives (ANTENNAGATEAREA, ANTENNADIFFAREA). Each of Metal1 to Metal5 and TopMetal1 is obstructed only
where the macro draws on it, grown by the layer's spacing and rounded out to a 2 um grid, less the pins.
TopMetal2 is free over the whole macro, so a chip's grid crosses it there.

| Pin | Direction | Layer | From x (um) | To x (um) | Antenna gate area (um2) |
|---|---|---|---|---|---|
| PD | input | Metal4 | 0.00 | 0.30 | 0.52 |
| BIAS_EN | input | Metal4 | 1.20 | 1.50 | 0.195 |
| SS_RELEASE | input | Metal4 | 2.40 | 2.70 | 0.195 |
| PG_RAW | output | Metal4 | 3.60 | 3.90 | (diffusion 0.51) |
| TRIM0 | input | Metal4 | 4.80 | 5.10 | 0.195 |
| TRIM1 | input | Metal4 | 6.00 | 6.30 | 0.195 |
| TRIM2 | input | Metal4 | 7.20 | 7.50 | 0.195 |
| TRIM3 | input | Metal4 | 8.40 | 8.70 | 0.195 |
| TRIM4 | input | Metal4 | 9.60 | 9.90 | 0.195 |
| IBIAS | input, analog | Metal4 | 79.48 | 79.78 | 10.0 (diffusion 1.36) |
| VREF | input, analog | Metal4 | 85.78 | 86.08 | 80.0 |
| VSENSE | input, analog | Metal4 | 88.18 | 88.48 | none |
| VSS | ground | TopMetal1, whole height | 112.02 | 118.02 | |
| VDD | supply | TopMetal1, whole height | 119.72 | 125.72 | |
| VOUT | supply of the domain | TopMetal1, whole height | 127.42 | 133.42 | |

### Integration run

![ldo_seq and ldo_top placed and routed by the stock flow, its metal fill hidden](doc/integration.png)

`make integration` (`flow/integration.py`, also the `integration` bench of `signoff/ldo.toml`) takes
the stock OpenROAD flow through `rtl/ldo_chip.sv`: the sequencer and one `ldo_top` placed as a hard
macro from its LEF, its GDS and a pin-only Liberty (`flow/integration/ldo_top.lib`, written from the
LEF by `flow/lef2lib.py` with `make liberty`). That view gives every input pin a capacitance of 0 and
has no timing arcs, so a chip's timing flow that reads it sees no load of the macro on those nets. PD, BIAS_EN, SS_RELEASE, PG_RAW and TRIM0 to TRIM4 are
routed between the two; VREF, IBIAS, VSENSE, CLK, PD, TRIM_IN[4:0] and PG are the design's ports. The die is 307.2 by 313.74 um.
Its grid script (`flow/integration/pdn.tcl`) is the platform's grid without the ring, VOUT a supply of
its own with a global connection and its own TopMetal2 pins, and a macro grid
(`define_pdn_grid -macro -cells ldo_top`) that lands every TopMetal2 strap on the macro's TopMetal1
strap of its net through TopVia2. An antenna diode sits beside each input of the macro. In the CI run
the bench gives 0 route violations, and `flow/open_pins.py` on the final database counts 0 macro pins with no net or
with a supply strap that its grid misses; the bench fails unless copies with PD disconnected and with
one VDD strap's vias removed each count 1. The flow's own drop analysis finds every shape of VDD and
VSS connected. The kit's KLayout DRC (main rules, no density) on the run's final GDS, metal fill and
the macro included, was run once by hand on the run of commit c3411ac, before the trim, and found no
violation; it was not run again and is not part of CI. The picture is of the integration run
of `make bench-times` on commit c868d0e.

## Model and sequencer

`model/ldo_model.sv` is a real-number SystemVerilog model of the whole macro, with `ldo_seq` inside,
for chip simulation in Icarus. It takes its parameters as plusargs, which `model/model_parameters.py`
extracts from block runs at one corner: the core through its ports GATE, VFB, VOUT and VSENSE, and
the bias, soft-start, power-good and output-capacitor blocks alone, each from its own cell of the
macro's layout, extracted. The bias delay is taken in the whole macro. The extraction stops with a
message when the comparator does not switch or a stage's response is no first-order lag, so a model
is never built from a circuit that it cannot describe. The `model` bench does this at every corner,
compares the model's load step with the transistors', reports whether the model reaches power good,
and powers the model down at no load as the kick bench does the transistors, with PASS_OFF's
pull-down on VOUT fitted from the core. The suppressor's slope points come from ramps of six lags,
each checked for settling, and every fit's error is bounded. Its equations and limits are in the datasheet.

The sequencer, `rtl/ldo_seq.sv`, runs on the chip's 10 MHz clock. PD is its asynchronous reset and
also gates its clock through the kit's `sg13g2_lgcp_1`, so that only that latch sees the clock in
power-down.

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 10 MHz, VDD logic |
| `pd` | input | power-down, active high, asynchronous reset and clock gate |
| `pg_raw` | input | the macro's power-good comparator, synchronised in two clocks |
| `trim_in[4:0]` | input | trim code from the chip's fuses or registers, synchronised in two clocks |
| `bias_en` | output | to BIAS_EN, 2 clocks after PD falls |
| `ss_release` | output | to SS_RELEASE, 8 clocks after `bias_en` |
| `pg` | output | power good, after PG_RAW has been high for 16 clocks, cleared after 8 clocks low |
| `trim[4:0]` | output | to TRIM0 to TRIM4 of the macro (bit 0 to TRIM0), 16 in power-down |

The synchronised trim code becomes the target only when two samples in a row agree, so a code whose
bits were caught on both sides of a change never reaches TRIM. The target thus follows TRIM_IN by 4
clocks. In the bias wait TRIM loads the target at every clock, which with TRIM_IN steady puts the code
on TRIM 5 clocks after PD falls, 5 clocks before SS_RELEASE rises. From SS_RELEASE to PG the code is
held. Once PG is high, TRIM walks one code every 8 clocks toward a changed target (about 2 mV a code at
the output in the `wake` runs of the datasheet's sequencer section), and the walk pauses while PG is
low. PD sets TRIM to 16 at once.

The `seq` bench runs the sequencer's self-checking testbench around the model at tt_1p20V_27C, with
the exact clock counts of the wake-up, the qualification and the drop filter, PD in every phase and PD
held through a supply ramp. The trim cases wake with TRIM_IN at 0 and at 31, move TRIM_IN under PD,
walk up and down with the clock of every step checked, turn walks under way, put one-clock codes on
TRIM_IN during a walk, and raise PD during a walk. The reset test also releases PD with the clock
running and checks every output, TRIM included, for 40 clocks, with PG_RAW and TRIM_IN unknown while
PD is high. The `flow` bench takes the sequencer through the kit's stock OpenROAD flow
(`flow/run.py`).

The model takes the 5-bit trim code on TRIM_IN through its own `ldo_seq`, and its error amplifier
compares the reference with the divider tap of the sequencer's code. The feedback ratio of each of the
32 codes is read from the core regulating at 0.5 mA, one operating point per code in one ngspice run,
and is passed as the plusargs `feedback_ratio_00` to `feedback_ratio_31`. The extraction stops unless
the ratio falls with every code and code 16 gives the core's own operating point. The `model` bench
also prints the model's settled output at 0.5 mA for codes 0, 16 and 31, each after a wake-up with the
code on TRIM_IN (`model/ldo_model_trim.sv`), beside the core's output at the same code. No row holds
these figures. In the CI run named under Results, at tt_1p20V_27C the model gives 0.8679, 0.8998 and
0.9320 V at codes 0, 16 and 31 against the extracted core's 0.8679, 0.8999 and 0.9320 V, and over the
four corners the two differ by 0.044 mV at most.

## Use

Two commands on a fresh machine with the kit and tools installed:

| Command | What it does |
|---|---|
| `make typical` | builds the Python environment, the sequencer and the layouts, runs the whole circuit with the sequencer at tt_1p20V_27C, prints its figures and writes `doc/top_typical.png` |
| `make test` | runs the unit tests and the own rule script on the core and the macro, then `signoff run` on `signoff/ldo_core.toml`, `signoff/ldo_top.toml` and `signoff/ldo.toml` side by side, each printing its report when it ends |

The project needs these tools: ngspice 45 with d_cosim and Icarus's ivlng module, Icarus Verilog,
Verilator for lint, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (by
default `/opt/orfs/flow`, platform ihp-sg13g2), KLayout's Python module in the kit's Python
(`PYTHON_EXE`, by default `/opt/eda/bin/python3`), Magic and netgen for extraction and LVS, the IHP
SG13G2 kit under `PDK_ROOT` (by default `/opt/pdk`), and `signoff`, the project's sign-off command. The Makefile builds
`build/venv` from `PYTHON_EXE` with pytest and matplotlib, and `.ci/run` uses the same. The last line
that `signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off. `make test` prints
three such verdicts, one for each configuration.

Other targets record what is too long for CI:

| Target | What it writes |
|---|---|
| `make crossings` | the dc, step, loop, bias, power-good and soft-start benches at nine crossings of process, supply, temperature and passives (`crossings/ldo.toml`), into `doc/crossings.rst` |
| `make mismatch-extra` | 200 mismatch samples at tt_1p20V_27C, ff_1p32V_105C and ss_1p08V_105C, into `doc/mismatch.rst` |
| `make mismatch-drop` | the same 200 samples at ss_1p08V_105C with the supply 2 mV low, the wiring's allowed drop, into `doc/mismatch_drop.rst` |
| `make bleed` | the standing bleed and its ratio, the saturation margin of one pass finger and the gate clamp's current into the pass gate at full load, at the four corners, on the schematic with no wire loads (`bench/bleed.toml`), into `doc/bleed.rst` |
| `make study-suppressor` | the step at typical with and without the suppressor (a study patch), on the schematic with no wire loads |
| `make bench-times` | CPU time of each bench at one corner |
| `make curves` | the datasheet's curves into `doc/curves/`, with the macro extracted: load and line transients, PSRR and wake-up at four corners, loop gain at typical and the least-margin corner, and the output error of 200 mismatch samples at ss_1p08V_m40C (run without -j; about 75 CPU-minutes on two cores, or give `CURVES_MISMATCH_RUN` a run folder with the samples) |
| `make seq` | the sequencer's testbench, reset test and lint at tt_1p20V_27C |
| `make flow` | the sequencer through the stock OpenROAD flow, with its route violations and slack |
| `make integration` | the sequencer and one `ldo_top` placed as a hard macro through the stock flow (`flow/integration.py`), with its route violations and the macro's open pins; `LDO_TOP_LEF` points it at another abstract of the macro. `make doc/integration.png` draws its final GDS, and `make liberty` writes the macro's pin-only Liberty again from `lef/ldo_top.lef` |
| `make rules` | the own LU.b and wide-metal figures of the drawn core and of the whole macro, and the macro's VDD and VOUT wiring resistance against its budget |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, `ldo_core` and `ldo_top` above them; `ldo_divider.spice` and `ldo_bias.spice` are written by `ldo_divider.py` and `ldo_bias.py` |
| `layout/` | the layout scripts of the core (`ldo_core.py`) and of the macro with its small blocks (`ldo_top.py`), the LEF writer, the own rule script (LU.b, wide-metal spacing and the supply wiring's resistance), the coupling table and the picture script |
| `lef/` | `ldo_top.lef`, the macro's abstract as written by `layout/lef.py`; `signoff/ldo_top.toml` holds it equal to the one built |
| `rtl/` | `ldo_seq.sv`, the wake-up sequencer, and `ldo_chip.sv`, the sequencer beside the macro for the integration run |
| `model/` | `ldo_model.sv`, the real-number model of the macro, its step, wake-up and power-down testbenches, and the extraction of its parameters from block runs (`model_parameters.py`) |
| `tb/` | the sequencer's SystemVerilog testbenches (`seq_tb.sv` around the model, `seq_reset_tb.sv`) and their Verilator lint waivers |
| `flow/` | the sequencer through the stock OpenROAD flow: `run.py`, its timing script and the design's flow settings; the integration run with the macro (`integration.py`, `integration/`), the macro's Liberty writer and the open-pin counter |
| `syn/`, `mk/` | synthesis of the sequencer to the kit's cells, and the make rules of the logic, flow, sequencer bench and curves |
| `bench/` | ngspice decks, the mismatch, model and sequencer commands, the loop-margin script, the table writers, the curve script, and the own configurations of the bleed and line benches |
| `signoff/` | the configurations of the macro's benches (`ldo.toml`), the drawn macro alone (`ldo_top.toml`) and the drawn core alone (`ldo_core.toml`), the copies of the locked limits (those of the 2 mA variant included, with no configuration yet), and the pending list |
| `crossings/` | the configuration of the range crossings, outside CI, and its table writer |
| `tests/` | unit tests of the measurement and rule scripts; `tests/cases/faults/` holds the planted faults |
| `study/` | the suppressor study patch |
| `doc/` | the datasheet and its curves, design review, design failures, the crossings, mismatch and bleed tables, plots |

## Benches

| Bench | How the figure is taken |
|---|---|
| dc | transient at VDD 1.08 V, settled at 0.5 mA, then at no load; OTA tail headroom from the tail node; the load regulation as the output's change over the load current (`load_regulation_mv_ma`) |
| step | 0 to 0.5 mA and back with 1 us edges into 10 pF; ringing is the swing back past the settled level as a share of the peak |
| loop | Tian's double injection with the probe between VOUT and VSENSE, four loads and two load capacitances; `bench/loop_margin.py` takes the least phase margin over every 0 dB crossing and the gain margin |
| psrr | AC on VDD at 0.5 mA |
| iq, pd | transient with the synthesised sequencer in the kit's cell SPICE and its clock running; the macro's own supply is measured, not the external bias current; the iq deck gives no figure unless the output is regulated (0.85 to 0.95 V) over the interval it averages |
| kick | the macro wakes at no load with the sequencer's outputs held, then PD rises at 8 us; the highest output after that (`vout_peak_v`) |
| brownout | d_cosim sequencer: wake with 1.8 kOhm, the load set to `rload` (1.8 kOhm or 1 MOhm), then the supply from the corner's VDD to 0.90 V in 1 us, 5 us there and back in 1 us; the highest output after the return (`brownout_peak_v`), the lowest in the dip (`dip_min_v`), and whether PG fell and came back (`pg_fell`, `pg_back`) |
| macro | `ldo_top` alone at 1.08 V and 0.5 mA, PD low and BIAS_EN and SS_RELEASE high through 1 kOhm, VREF through 50 kOhm, IBIAS from its source (`signoff/ldo_top.toml`) |
| wake | d_cosim sequencer, PD falls at 1 us with a 1.8 kOhm load; time to PG, the worst error after PG against the settled output, the height of any output pulse before the ramp (`glitch_mv`), and the code on TRIM in power-down and as SS_RELEASE rises (`trim_pd`, `trim_release`) |
| top | d_cosim sequencer: wake with 1.8 kOhm, handover to a current sink, 0.5 mA to none and back, power-down; the error is the worst distance from 0.9 V at four regulated checkpoints, and every missed power-good or power-down checkpoint counts as a sequence error |
| mismatch | `bench/mismatch.py`: operating points of each sample and of the corner's nominal models with the sequencer outputs held, a 10 mV supply step for the regulation test, and the power-good trips from a swept VSENSE |
| core | `ldo_core` alone at 1.08 V and 0.5 mA, with bias currents from kit-device diodes, the ramp from a kit PMOS and cmim, and VREF through 50 kOhm |
| bias, pgcomp, softstart | block benches for the crossings, each on its block extracted alone: tail and NBIAS currents over supply, the power-good trips from a slow sweep of the divider, the ramp's hold, slope and release |
| bleed | the bleed and its diode current, one pass finger's VSD less its vdss and the clamp's net current into the pass gate at full load, by device probe, on the schematic |
| model | `bench/model.py`: the model's parameters from block runs at the corner (`model/model_parameters.py`), the transistor step bench, and the model's step and wake-up in Icarus; the model's undershoot error against the transistors, its own undershoot and overshoot, and its time from PD falling to PG |
| seq | `bench/seq.py`: Verilator lint of `rtl/`, the model's parameters at tt_1p20V_27C, the self-checking testbench around `ldo_seq` and the model (`tb/seq_tb.sv`), and the Icarus reset test (`tb/seq_reset_tb.sv`) |
| flow | `flow/run.py`: the stock OpenROAD flow to a routed and filled layout, then timing at the slow and the fast corner, each alone with a 5 % derate; route violations and the worst of setup and hold slack at each |
| integration | `flow/integration.py`: the stock flow on `ldo_chip`, the sequencer with one `ldo_top` at a fixed place, its own power grid reaching the macro's VDD, VSS and VOUT straps and an antenna diode at each macro input; route violations as the flow bench counts them, and the macro's pins with no net or with a supply strap that the grid misses (`flow/open_pins.py` on `6_final.odb`) |
| line | the supply from 1.08 to 1.32 V and back with 1 us edges at 0.5 mA and 10 pF, in its own configuration `bench/line.toml` outside CI; the signed peak deviation from the level before each edge (`line_up_mv`, `line_down_mv`) and the settled change (`line_regulation_mv`) |

Benches drive VREF through 50 kOhm with 1 pF, IBIAS from a current source with 20 MOhm and 0.5 pF, and
CLK and PD through 1 kOhm with 0.5 ns edges. Benches without the sequencer drive TRIM0 to TRIM4 at
code 16 through 1 kOhm (`bench/trim.sp`). Those with it drive TRIM_IN the same way from `trim_in`, 16
unless a row sets it (`bench/trim_in.sp`), and the sequencer's TRIM drives the macro. Every bench of
`signoff/ldo.toml` that instantiates `ldo_top` simulates its one flat extraction (capacitance only, by
Magic, within `signoff`), top wiring included. The model's block runs take each block from its own cell of the same layout, extracted
alone, as the run's `cells.spice` shows.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `feedback_tap_low` | the trim string's foot counted one unit low in `ip/ldo_divider.py`, which both the schematic and the layout read, so every feedback tap moves down one unit | `vout_1v08` in `signoff/ldo.toml` (0.959 to 0.963 V on the macro alone in `signoff/ldo_top.toml`) and `macro_vout_1v08` in `signoff/ldo_top.toml` |
| `power_good_tap_low` | the power-good tap counted two units low in `ip/ldo_divider.py`, below every feedback tap, so it never reaches the comparator's trip at the regulated output | the own row `model_pg_seen`: the model's power good never comes at any corner |
| `bias_branch_one_unit` | one NBIAS unit instead of three in the PBIAS branch in `ip/ldo_bias.py`, which both the schematic and the layout read, so every PMOS bias unit carries a third of its current | `overshoot`; the model's extraction refuses this circuit, since its comparator never switches at ff_1p32V_105C and its gate response is no first-order lag elsewhere |
| `substrate_tie_missing` | the OTA mirror row's substrate tie left out of `layout/ldo_core.py` (the patch is cut against the rows as split in the strap redraw) | kit DRC (10 LU.b markers), and LU.b in `make rules` (`signoff/ldo_core.toml`) |
| `trim_select_swapped` | the select lines of the switch tree's two lowest levels swapped in `ip/ldo_divider.py` (`LEVEL_BITS`), which both the schematic and the layout read, so codes 1 and 2 take each other's taps | the own row `trim_step_min` (-2.21 mV at tt_1p20V_27C in a `codes` run of the patched copy) in `signoff/ldo.toml` |
| `drop_filter_off_by_one` | the drop filter in `rtl/ldo_seq.sv` compares its count with 8 instead of 7, so PG holds through a drop of exactly 8 clocks | `logic_bench` (the `seq` testbench) in `signoff/ldo.toml` |

Each was caught in the CI run of commit c86a4f9 (5 of 5 faults of `signoff/ldo.toml`, 2 of 2 of
`signoff/ldo_core.toml`, 1 of 1 of `signoff/ldo_top.toml`).
