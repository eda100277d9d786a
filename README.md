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
 ldo_bias (IBIAS 2 uA) ─► PBIAS, NBIAS to every tail                 ◄── CLK 10 MHz, PD
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from `signoff run signoff/ldo.toml`
as run by `make test` on a clean clone of this commit. The worst value over the corners that each row
names is given, with the corner where it occurs.

| Figure | Limit | Value | Corner | Netlist |
|---|---|---|---|---|
| Output at 1.08 V and 0.5 mA (`vout_1v08`) | 0.875 to 0.925 V | 0.8983 to 0.9000 V | ss_1p08V_m40C, ss_1p08V_105C | schematic (row asks for extracted) |
| OTA tail headroom at 250 mV common mode (`tail_headroom`) | at least 0.15 V | 0.315 V | ss_1p08V_m40C | schematic |
| Untrimmed output error against nominal, 3 sigma of 200 samples (`mismatch_error`) | within 25 mV | 13.3 mV | ss_1p08V_m40C | schematic |
| Output in every mismatch sample (`mismatch_window`) | 0.85 to 0.95 V | 0.886 to 0.910 V | ss_1p08V_m40C | schematic |
| Every mismatch sample regulating (`mismatch_regulating`) | all | 200 of 200 | ss_1p08V_m40C | schematic |
| Undershoot, 0 to 0.5 mA in 1 us (`undershoot`) | at most 60 mV | 29.0 mV | ss_1p08V_105C | schematic (row asks for extracted) |
| Overshoot, 0.5 mA to 0 in 1 us (`overshoot`) | at most 60 mV | 45.2 mV | ss_1p08V_105C | schematic (row asks for extracted) |
| Phase margin, 0 to 0.5 mA, 10 and 100 pF (`phase_margin`) | at least 45 deg | 58.1 deg | ss_1p08V_m40C, 100 pF, no load | schematic |
| Quiescent current at no load (`quiescent`) | at most 80 uA | 63.1 uA | tt_1p20V_27C | schematic |
| Enable to power good, sequencer in the loop (`wake_time`) | at most 10 us | 6.10 us | ss_1p08V_m40C | schematic |
| Output error after power good (`wake_settled`) | at most 2 % | 0.36 % | ss_1p08V_m40C | schematic |
| Power-down supply current (`powerdown_current`) | at most 5 uA | 1.38 uA | ff_1p32V_105C | schematic |
| Whole circuit, worst output error at typical (`function_typical`) | at most 25 mV | 5.4 mV | tt_1p20V_27C | schematic |
| Whole circuit, worst output error (`function`) | at most 25 mV | 8.8 mV | ff_1p32V_105C | schematic |
| Whole circuit, power-good and power-down checkpoints missed (`sequence`) | none | 0 | all four | schematic |
| PSRR at 10 kHz and 0.5 mA (`psrr_10k`, stretch) | at least 30 dB | 31.4 dB | ss_1p08V_m40C | schematic |
| Undershoot at typical (`undershoot_typical`, stretch) | at most 40 mV | 19.6 mV | tt_1p20V_27C | schematic |
| Model undershoot against transistors (`model_undershoot`) | within 20 % | not measured | | model not built |
| Sequencer bench and reset test (`logic_bench`, `logic_reset`) | none | not measured | | bench not built |
| Sequencer flow, routing and slack (`flow_routing`, `flow_slack_slow`, `flow_slack_fast`) | none, 0 ns | not measured | | flow not built |

Stretch rows are printed and gate nothing. The rows that ask for the extracted core are met on the
schematic only, and stay open in `signoff/pending` until the core is drawn.

### Suppressor at the typical corner

`make study-suppressor` runs the step bench at tt_1p20V_27C on the design and on a copy with the study
patch `study/no_suppressor.patch` applied, which returns the differentiator capacitors to the rails so
that every bias stays as it is.

| Step at tt_1p20V_27C, 10 pF | Undershoot | Overshoot |
|---|---|---|
| with the suppressor | 19.6 mV | 30.0 mV |
| without it (study patch) | 40.7 mV | 54.0 mV |

The figures are from `make study-suppressor` on this commit, schematic.

### Bench CPU time

CPU seconds of one `signoff sim` of each bench at one corner, ngspice and Icarus included, measured by
`make bench-times` on commit 28598e4 and this machine (8 cores; each ngspice run uses one thread). The later
refactor of the bench include files left every figure unchanged.

| Bench | Corner | Runs in CI | CPU for one corner |
|---|---|---|---|
| dc | tt_1p20V_27C | 4 | 10.5 s |
| step | tt_1p20V_27C | 4 | 31.9 s |
| loop | tt_1p20V_27C (8 load points) | 32 | 11.7 s |
| psrr | tt_1p20V_27C | 4 | 2.3 s |
| iq | tt_1p20V_27C | 1 | 401.9 s |
| wake | tt_1p20V_27C | 4 | 23.5 s |
| top | tt_1p20V_27C | 4 | 67.2 s |
| pd | ff_1p32V_105C | 1 | 116.0 s |
| mismatch | ss_1p08V_m40C (2 samples) | 200 | 12.6 s |

The iq and pd decks are the longest because the synthesised sequencer's 10 MHz clock runs through the
kit's transistor-level cells. The whole `.ci/run` took 8 to 9 minutes of wall time (30 to 31 CPU minutes) in two clean-clone runs on
8 cores in a clean clone.

![Wake-up, load steps, no load and power-down at the typical corner](doc/top_typical.png)

The plot is written by `make typical` from the top bench at tt_1p20V_27C.

## Use

Two commands on a fresh machine with the kit and tools installed:

| Command | What it does |
|---|---|
| `make typical` | builds the sequencer, runs the whole circuit with the sequencer at tt_1p20V_27C, prints its figures and writes `doc/top_typical.png` |
| `make test` | runs the unit tests of the measurement scripts, then `signoff run signoff/ldo.toml` |

The project needs these tools: ngspice 45 with d_cosim and Icarus's ivlng module, Icarus Verilog,
Yosys with read_slang, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with pytest (and matplotlib for the
plot), and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its
verdict, and only `SIGNOFF PASS` is signed off. Today it ends `SIGNOFF OPEN`, because the items in
`signoff/pending` are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, `ldo_core` and `ldo_top` above them; `ldo_divider.spice` is written by `ldo_divider.py` |
| `rtl/` | `ldo_seq.sv`, the wake-up sequencer |
| `syn/`, `mk/` | synthesis of the sequencer to the kit's cells, and its make rules |
| `bench/` | ngspice decks (dc, step, loop, psrr, iq, pd, wake, top), the mismatch command and the loop-margin script |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `tests/` | unit tests of the measurement scripts |
| `study/` | the suppressor study patch |
| `doc/` | design review, design failures, plots |

## Benches

| Bench | How the figure is taken |
|---|---|
| dc | transient at VDD 1.08 V, settled at 0.5 mA, then at no load; OTA tail headroom from the tail node |
| step | 0 to 0.5 mA and back with 1 us edges into 10 pF; ringing is the swing back past the settled level as a share of the peak |
| loop | Tian's double injection with the probe between VOUT and VSENSE, four loads and two load capacitances; `bench/loop_margin.py` takes the least phase margin over every 0 dB crossing and the gain margin |
| psrr | AC on VDD at 0.5 mA |
| iq, pd | transient with the synthesised sequencer in the kit's cell SPICE and its clock running; the macro's own supply is measured, not the external bias current |
| wake | d_cosim sequencer, PD falls at 1 us with a 1.8 kOhm load; time to PG and the worst error after PG against the settled output |
| top | d_cosim sequencer: wake with 1.8 kOhm, handover to a current sink, 0.5 mA to none and back, power-down; the error is the worst distance from 0.9 V at four regulated checkpoints, and every missed power-good or power-down checkpoint counts as a sequence error |
| mismatch | `bench/mismatch.py`: operating points of each sample and of the corner's nominal models with the sequencer outputs held, a 10 mV supply step for the regulation test, and the power-good trips from a swept VSENSE |

Benches drive VREF through 50 kOhm with 1 pF, IBIAS from a current source with 20 MOhm and 0.5 pF, and
CLK and PD through 1 kOhm with 0.5 ns edges.
