# Capless 0.9 V LDO for SG13G2

A capless low-dropout regulator hard macro on IHP SG13G2 for an always-on digital domain. It turns a
1.08 to 1.32 V supply into 0.9 V at up to 0.5 mA, with no external capacitor, from -40 to 105 C. A PMOS
pass device is driven by a PMOS-input current-mirror OTA and Miller compensated in cap_cmim. A voltage
spike suppressor senses the output through RC differentiators and closes a second, faster loop on the
pass gate and on a bleed transistor at the output. A SystemVerilog sequencer brings the regulator up
from power-down and qualifies power good, and runs inside ngspice through d_cosim.

```
 VREF ──► ldo_softstart ramp ─┐
 VREF ───────────────────────►│ ldo_ota ├──► GATE ──► ldo_pass ──┬──► VOUT ── domain (10 pF, 0..0.5 mA)
        VFB (15/54 of VSENSE)─►│         │      ▲   ▲  C_M cmim ──┤      │
                                                │   │            ldo_cout  VSENSE (tied to VOUT at the load)
 ldo_suppressor: C_B from VSENSE ─► stage A ────┘   │  (pull-down)
                 C_B from VSENSE ─► stage B ────────┘  (pull-up) and bleed NMOS at VOUT
 ldo_divider (54 rppd units) ─► VFB, VPG
 ldo_pgcomp (VPG against VREF, hysteresis) ─► PG_RAW ─► ldo_seq ─► BIAS_EN, SS_RELEASE, PG
 ldo_bias (IBIAS 2 uA) ─► PBIAS, NBIAS to every tail
 ldo_softstart ─► PASS_OFF: pass device held off from PD until the ramp is released
```

The OTA, the suppressor, the divider and the pass device form `ldo_core`, which is drawn
(`layout/ldo_core.py`). The bias, soft-start, power-good and output-capacitance blocks stay schematic.

## Results

Every figure below is from `.ci/run` on a clean clone of commit 2876ade with an empty HOME (13 min
36 s of wall time and 61 CPU-minutes on 8 cores), which runs `signoff run` on `signoff/ldo_core.toml`
and `signoff/ldo.toml`. Both end `SIGNOFF PASS`, with nothing in `signoff/pending`. Later commits
change only documents. The worst value over the corners that each row names is given, with the corner
where it occurs. In every bench of the macro the core (OTA, suppressor, divider, pass device) is
simulated from its extraction, capacitance only, and the bias, soft-start, power-good and
output-capacitance blocks from their schematics with estimated wire loads. The datasheet
(doc/datasheet.rst) gives the least, typical and greatest figures of the same run.

| Figure | Limit | Value | Corner | Netlist |
|---|---|---|---|---|
| Output at 1.08 V and 0.5 mA (`vout_1v08`) | 0.875 to 0.925 V | 0.8984 to 0.9001 V | ss_1p08V_m40C | extracted core |
| Core alone, output at 1.08 V and 0.5 mA (`core_vout_1v08`) | 0.875 to 0.925 V | 0.8983 to 0.8999 V | ss_1p08V_m40C | extracted core |
| OTA tail headroom at 250 mV common mode (`tail_headroom`) | at least 0.15 V | 0.315 V | ss_1p08V_m40C | extracted core |
| Untrimmed output error against nominal, 3 sigma of 200 samples (`mismatch_error`) | within 25 mV | -12.3 to 11.7 mV | ss_1p08V_m40C | extracted core |
| Output in every mismatch sample (`mismatch_window`) | 0.85 to 0.95 V | 0.886 to 0.910 V | ss_1p08V_m40C | extracted core |
| Every mismatch sample regulating (`mismatch_regulating`) | all | 200 of 200 | ss_1p08V_m40C | extracted core |
| Undershoot, 0 to 0.5 mA in 1 us (`undershoot`) | at most 60 mV | 32.1 mV | ss_1p08V_105C | extracted core |
| Overshoot, 0.5 mA to 0 in 1 us (`overshoot`) | at most 60 mV | 54.7 mV | ss_1p08V_105C | extracted core |
| Phase margin, 0 to 0.5 mA, 10 and 100 pF (`phase_margin`) | at least 45 deg | 60.6 deg | ss_1p08V_m40C, 100 pF, 0.1 mA | extracted core |
| Quiescent current at no load (`quiescent`) | at most 80 uA | 51.8 uA | tt_1p20V_27C | extracted core |
| Enable to power good, sequencer in the loop (`wake_time`) | at most 10 us | 5.40 us | ss_1p08V_m40C | extracted core |
| Output error after power good (`wake_settled`) | at most 2 % | 0.46 % | ss_1p08V_105C | extracted core |
| Power-down supply current (`powerdown_current`) | at most 5 uA | 1.39 uA | ff_1p32V_105C | extracted core |
| Whole circuit, worst output error at typical (`function_typical`) | at most 25 mV | 6.0 mV | tt_1p20V_27C | extracted core |
| Whole circuit, worst output error (`function`) | at most 25 mV | 9.4 mV | ff_1p32V_105C | extracted core |
| Whole circuit, power-good and power-down checkpoints missed (`sequence`) | none | 0 | all four | extracted core |
| PSRR at 10 kHz and 0.5 mA (`psrr_10k`, stretch) | at least 30 dB | 32.7 dB | ss_1p08V_105C | extracted core |
| Undershoot at typical (`undershoot_typical`, stretch) | at most 40 mV | 21.5 mV | tt_1p20V_27C | extracted core |
| Model undershoot against transistors (`model_undershoot`) | within 20 % | 1.4 to 13.7 % | ss_1p08V_m40C | model against extracted core |
| Model's own undershoot (`model_own_undershoot`, own row) | at most 60 mV | 15.2 to 33.3 mV | ss_1p08V_105C | model |
| Sequencer testbench failures around the model (`logic_bench`) | none | 0 | tt_1p20V_27C | RTL and model |
| Sequencer outputs unknown after reset in Icarus (`logic_reset`) | none | 0 | tt_1p20V_27C | RTL and model |
| Sequencer route violations in the stock flow (`flow_routing`) | none | 0 | | routed layout |
| Worst setup or hold slack, slow corner, 5 % derate (`flow_slack_slow`) | at least 0 ns | 0.409 ns (hold) | sg13g2 slow Liberty | routed layout |
| Worst setup or hold slack, fast corner, 5 % derate (`flow_slack_fast`) | at least 0 ns | 0.139 ns (hold) | sg13g2 fast Liberty | routed layout |

Stretch rows are printed and gate nothing. The model figures compare the model's load step with the
transistor step bench, both run by the `model` bench at each corner (transistors 17.6 to 32.1 mV,
model 15.2 to 33.3 mV). Every planted fault was caught in the same run: `feedback_tap_low` by
`vout_1v08` (0.962 to 0.964 V), `bias_branch_one_unit` by the own row on the model's undershoot
(68.9 mV at ss_1p08V_105C, with the transistors at 61.7 mV and the model within 1.6 to 13.2 % of them
at every corner), `drop_filter_off_by_one` by `logic_bench` (6 failures), and `substrate_tie_missing`
by the kit's LU.b rule and by the own rule script.

Outside CI, `make crossings` ran the regulator and block benches at nine crossings of process, supply,
temperature and passives, and every run met every row (doc/crossings.rst). The least phase margin
there is 52.9 degrees, at ff, 1.32 V, -40 C with wcs passives, and the worst overshoot 51.2 mV at ff,
1.08 V, 105 C. `make mismatch-extra` ran 200 samples at tt_1p20V_27C and ff_1p32V_105C (3 sigma of
-12.7 to 12.1 mV, doc/mismatch.rst), and `make bleed` gives a standing bleed of 18.4 to 25.6 uA
(doc/bleed.rst). These ran on commits 2087b20 (mismatch), a9ede85 (crossings) and 988654f (bleed),
whose circuits and layout are those of commit 3cbbbc0.

### Suppressor at the typical corner

`make study-suppressor` runs the step bench at tt_1p20V_27C on the design and on a copy with the study
patch `study/no_suppressor.patch` applied, which returns the differentiator capacitors to the rails so
that every bias stays as it is. Both run on the schematic, since the patch is to the schematic.

| Step at tt_1p20V_27C, 10 pF, schematic | Undershoot | Overshoot |
|---|---|---|
| with the suppressor | 21.3 mV | 36.3 mV |
| without it (study patch) | 46.9 mV | 61.5 mV |

The figures are from `make study-suppressor` on commit b19d43a. The extracted core gives 21.5 mV of
undershoot at the same corner (CI run above).

### Bench CPU time

CPU seconds of one `signoff sim` of each bench at one corner, ngspice and Icarus included, measured by
`make bench-times` on commit b19d43a and this machine (8 cores, one thread for each ngspice run), with
the core extracted. The iq bench was measured again on commit 3c19ce9 after its simulator option
changed, and the model, seq and flow benches the same way on commit 74334ab. Later commits leave the benches and
circuits as they were.

| Bench | Corner | Runs in CI | CPU for one corner |
|---|---|---|---|
| dc | tt_1p20V_27C | 4 | 12.6 s |
| step | tt_1p20V_27C | 4 | 55.4 s |
| loop | tt_1p20V_27C (8 load points) | 32 | 18.8 s |
| psrr | tt_1p20V_27C | 4 | 3.0 s |
| iq | tt_1p20V_27C | 1 | 365.1 s |
| wake | tt_1p20V_27C | 4 | 33.2 s |
| top | tt_1p20V_27C | 4 | 89.2 s |
| pd | ff_1p32V_105C | 1 | 116.7 s |
| mismatch | ss_1p08V_m40C (2 samples) | 200 | 13.1 s |
| model | tt_1p20V_27C | 4 | 97.0 s |
| seq | tt_1p20V_27C | 1 | 38.2 s |
| flow | none (its own slow and fast Liberty) | 1 | 54.4 s |

The iq and pd decks are the longest because the synthesised sequencer's 10 MHz clock runs through the
kit's transistor-level cells, and the iq deck, at one corner, sets the length of the CI run.

![Wake-up, load steps, no load and power-down at the typical corner](doc/top_typical.png)

The plot is written by `make typical` from the top bench at tt_1p20V_27C, with the core extracted.

### Not run

The kit's density rules run only on cells marked for them and its antenna rules are not run, as
`signoff` notes. Extraction takes wiring capacitance only, no wire resistance. The noise of the macro
was not simulated, and no row asks for it.

The sequencer's routed layout is judged only by the flow's own figures (route violations and slack).
`signoff/ldo.toml` is of kind models, so it runs no DRC or LVS on that layout and does not judge its
SDC. The flow's `make drc` with the kit's minimal deck was run once by hand on commit 7340949 and gave
14 markers, all density rules over the whole die and none geometric. Both timing corners use the
platform's one set of extraction rules, with no separate minimum and maximum RC.

## Layout of the core

![ldo_core as drawn by layout/ldo_core.py](doc/layout.png)

`make layout` draws `build/layout/ldo_core.gds` from the kit's PCells with the script's own wiring, and
`make doc/layout.png` writes the picture. The core is 26284 um2 (the bounding box, from the area
figure of `signoff run signoff/ldo_core.toml`). From the bottom, the rows are the suppressor's
resistors and capacitors, the NMOS row (the suppressor's stages, the bleed and its cascode, then the
OTA mirrors common-centroid between dummies), the PMOS row (the suppressor's PMOS devices and the
power-down pull-up, then the OTA input pair as ABCCBA between dummies, its tail units and mirror halves),
the pass array of eight units of five 5 um fingers beside the 3.75 pF Miller capacitor, and the divider
as one row of 54 units with a dummy at each end. Every row has its own Metal3
tracks above it, and a net that two rows share runs on a Metal4 vertical beside its leftmost riser.

| Check | Result | Run |
|---|---|---|
| Kit DRC (KLayout deck) | no violation | `signoff run signoff/ldo_core.toml` |
| LVS against `ip/ldo_core.spice` (netgen) | 103 devices and 12 ports match | same |
| Core alone, extracted, output at 1.08 V and 0.5 mA (`core_vout_1v08`, 0.875 to 0.925 V) | 0.8983 to 0.8999 V, worst at ss_1p08V_m40C | same |
| LU.b, N+ within 20 um of a substrate tie (own script) | no violation; 18 N+ areas, worst point 3.0 um from a tie | `make rules` |
| Wide-metal spacing, Metal1 to TopMetal2 (own script) | no violation on any layer | `make rules` |

## Model and sequencer

`model/ldo_model.sv` is a real-number SystemVerilog model of the whole macro, with `ldo_seq` inside,
for chip simulation in Icarus. It takes its parameters as plusargs, which `bench/model_parameters.py`
extracts from block runs at one corner (the drawn core through its ports GATE, VFB, VOUT and VSENSE,
and the schematic bias, soft-start, power-good and output-capacitor blocks). The `model` bench does
this at every corner and compares the model's load step with the transistors'. Its equations and
limits are in the datasheet. The `seq` bench runs the sequencer's self-checking testbench around the
model at tt_1p20V_27C, with the exact clock counts of the wake-up, the qualification and the drop
filter, PD in every phase and PD held through a supply ramp, and the reset test. The `flow` bench
takes the sequencer through the kit's stock OpenROAD flow (`flow/run.py`).

## Use

Two commands on a fresh machine with the kit and tools installed:

| Command | What it does |
|---|---|
| `make typical` | builds the Python environment, the sequencer and the core layout, runs the whole circuit with the sequencer at tt_1p20V_27C, prints its figures and writes `doc/top_typical.png` |
| `make test` | runs the unit tests, the own rule script on the core, then `signoff run` on `signoff/ldo_core.toml` and `signoff/ldo.toml` |

The project needs these tools: ngspice 45 with d_cosim and Icarus's ivlng module, Icarus Verilog,
Verilator for lint, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (by
default `/opt/orfs/flow`, platform ihp-sg13g2), KLayout's Python module in the kit's Python
(`PYTHON_EXE`, by default `/opt/eda/bin/python3`), Magic and netgen for extraction and LVS, the IHP
SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. The Makefile builds
`build/venv` from `PYTHON_EXE` with pytest and matplotlib, and `.ci/run` uses the same. The last line
that `signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off.

Other targets record what is too long for CI:

| Target | What it writes |
|---|---|
| `make crossings` | the dc, step, loop, bias, power-good and soft-start benches at nine crossings of process, supply, temperature and passives (`crossings/ldo.toml`), into `doc/crossings.rst` |
| `make mismatch-extra` | 200 mismatch samples at tt_1p20V_27C and ff_1p32V_105C, into `doc/mismatch.rst` |
| `make bleed` | the standing bleed and its ratio at the four corners, on the schematic (`bench/bleed.toml`), into `doc/bleed.rst` |
| `make study-suppressor` | the step at typical with and without the suppressor (a study patch), on the schematic |
| `make bench-times` | CPU time of each bench at one corner |
| `make curves` | the datasheet's curves into `doc/curves/`, with the core extracted: load and line transients, PSRR and wake-up at four corners, loop gain at typical and the least-margin corner, and the output error of 200 mismatch samples at ss_1p08V_m40C (run without -j; about 31 CPU-minutes on two cores) |
| `make seq` | the sequencer's testbench, reset test and lint at tt_1p20V_27C |
| `make flow` | the sequencer through the stock OpenROAD flow, with its route violations and slack |
| `make rules` | the own LU.b and wide-metal figures of the drawn core, `ldo_bias` and `ldo_cout` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, `ldo_core` and `ldo_top` above them; `ldo_divider.spice` and `ldo_bias.spice` are written by `ldo_divider.py` and `ldo_bias.py` |
| `layout/` | the layout scripts of the core and of the small blocks (`ldo_top.py`), the own LU.b and wide-metal rule script, and the picture script |
| `rtl/` | `ldo_seq.sv`, the wake-up sequencer |
| `model/` | `ldo_model.sv`, the real-number model of the macro, and its load-step testbench |
| `flow/` | the sequencer through the stock OpenROAD flow: `run.py`, its timing script and the design's flow settings |
| `syn/`, `mk/` | synthesis of the sequencer to the kit's cells, and the make rules of the logic, flow, sequencer bench and curves |
| `bench/` | ngspice decks, the mismatch, model and sequencer commands with the model's parameter extraction, the sequencer's testbenches, the loop-margin script, the table writers, the curve script, and the own configurations of the bleed and line benches |
| `signoff/` | the configurations of the macro and of the drawn core, the copies of the locked limits, and the pending list |
| `crossings/` | the configuration of the range crossings, outside CI, and its table writer |
| `tests/` | unit tests of the measurement and rule scripts; `tests/cases/faults/` holds the planted faults |
| `study/` | the suppressor study patch |
| `doc/` | the datasheet and its curves, design review, design failures, the crossings, mismatch and bleed tables, plots |

## Benches

| Bench | How the figure is taken |
|---|---|
| dc | transient at VDD 1.08 V, settled at 0.5 mA, then at no load; OTA tail headroom from the tail node |
| step | 0 to 0.5 mA and back with 1 us edges into 10 pF; ringing is the swing back past the settled level as a share of the peak |
| loop | Tian's double injection with the probe between VOUT and VSENSE, four loads and two load capacitances; `bench/loop_margin.py` takes the least phase margin over every 0 dB crossing and the gain margin |
| psrr | AC on VDD at 0.5 mA |
| iq, pd | transient with the synthesised sequencer in the kit's cell SPICE and its clock running; the macro's own supply is measured, not the external bias current |
| wake | d_cosim sequencer, PD falls at 1 us with a 1.8 kOhm load; time to PG, the worst error after PG against the settled output, and the height of any output pulse before the ramp (`glitch_mv`) |
| top | d_cosim sequencer: wake with 1.8 kOhm, handover to a current sink, 0.5 mA to none and back, power-down; the error is the worst distance from 0.9 V at four regulated checkpoints, and every missed power-good or power-down checkpoint counts as a sequence error |
| mismatch | `bench/mismatch.py`: operating points of each sample and of the corner's nominal models with the sequencer outputs held, a 10 mV supply step for the regulation test, and the power-good trips from a swept VSENSE |
| core | `ldo_core` alone at 1.08 V and 0.5 mA, with bias currents from kit-device diodes, the ramp from a kit PMOS and cmim, and VREF through 50 kOhm |
| bias, pgcomp, softstart | block benches for the crossings: tail and NBIAS currents over supply, the power-good trips from a slow sweep of the divider, the ramp's hold, slope and release |
| bleed | the bleed and its diode current by device probe, on the schematic |
| model | `bench/model.py`: the model's parameters from block runs at the corner (`bench/model_parameters.py`), the transistor step bench, and the model's step and wake-up in Icarus; the model's undershoot error against the transistors, its own undershoot and overshoot, and its time from PD falling to PG |
| seq | `bench/seq.py`: Verilator lint of `rtl/`, the model's parameters at tt_1p20V_27C, the self-checking testbench around `ldo_seq` and the model (`bench/seq_tb.sv`), and the Icarus reset test (`bench/seq_reset_tb.sv`) |
| flow | `flow/run.py`: the stock OpenROAD flow to a routed and filled layout, then timing at the slow and the fast corner, each alone with a 5 % derate; route violations and the worst of setup and hold slack at each |
| line | the supply from 1.08 to 1.32 V and back with 1 us edges at 0.5 mA and 10 pF, in its own configuration `bench/line.toml` outside CI; the signed peak deviation from the level before each edge (`line_up_mv`, `line_down_mv`) and the settled change (`line_regulation_mv`) |

Benches drive VREF through 50 kOhm with 1 pF, IBIAS from a current source with 20 MOhm and 0.5 pF, and
CLK and PD through 1 kOhm with 0.5 ns edges. Every bench of `signoff/ldo.toml` simulates the core from
its extraction (capacitance only, by Magic, within `signoff`) and the other blocks from their schematics
with estimated wire loads.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `feedback_tap_low` | the feedback tap counted one unit low in `ip/ldo_divider.py`, which both the schematic and the layout read | `vout_1v08` in `signoff/ldo.toml` |
| `substrate_tie_missing` | the NMOS row's substrate tie left out of `layout/ldo_core.py` | kit DRC, and LU.b in `make rules` (`signoff/ldo_core.toml`) |
| `bias_branch_one_unit` | one NBIAS unit instead of three in the PBIAS branch in `ip/ldo_bias.py`, which both the schematic and the layout read, so every PMOS bias unit carries a third of its current | the own row `model_own_undershoot` (the model's undershoot held to 60 mV) in `signoff/ldo.toml`; the model follows the slip and stays within 20 % of the transistors |
| `drop_filter_off_by_one` | the drop filter in `rtl/ldo_seq.sv` compares its count with 8 instead of 7, so PG holds through a drop of exactly 8 clocks | `logic_bench` (the `seq` testbench) in `signoff/ldo.toml` |
