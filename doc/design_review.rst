Design review
=============

The plan was read against the specification before any design work, and each fault below was worked
through a concrete case. This table keeps each finding, what was done about it, and the bench and
figure that now cover it. The figures in the first column are the worked cases of that review, on the
plan and the schematic. The benches in the last column now run on the extracted core, and their
figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Power-down at ff, 1.32 V, 105 C with the clock running. About a dozen reset flip-flops clocked at
       10 MHz draw about 3 uA, which with the pass leakage is above the 5 uA limit, while a deck with the
       logic in d_cosim draws no supply current for the logic and would pass.
     - blocks the power-down row, misleads its bench
     - The sequencer gates its own clock with the kit's clock-gate cell on PD. The pd and iq decks carry the
       synthesised sequencer as SPICE of the kit's cells with the clock running, on the measured supply.
     - ``pd`` bench, ``ipd_ua`` at ff_1p32V_105C; ``iq`` bench, ``iq_ua`` at tt_1p20V_27C
   * - Power-good during an ordinary load step. An output at the low end of its window less a 60 mV droop
       comes within a few mV of a 0.81 V falling trip, and a feedforward capacitor on the divider would
       couple the droop into the power-good tap.
     - risks the sequence and function rows
     - Falling trip well below 0.78 V including offset, a resistive power-good tap (no feedforward capacitor
       is fitted), and a drop filter of 8 clocks in the sequencer.
     - ``top`` bench: ``sequence_errors`` counts a PG drop between power good and power-down;
       ``mismatch`` command prints ``pg_rise_v`` and ``pg_fall_v`` for every sample
   * - Wake and top benches with an ideal 0.5 mA sink through power-down drag the unpowered output below
       ground, a state that no chip reaches.
     - misleads wake time, settling and sequence
     - 1.8 kOhm load through power-down and wake-up, handed over to the current sink only after power good,
       and back before power-down.
     - ``wake`` and ``top`` benches
   * - No load at ff, 1.32 V, 105 C. If the OTA output stops short of VDD the pass device can source more than
       the least internal sink, and the output climbs.
     - risks overshoot, phase margin and function
     - Push-pull OTA output that reaches VDD, a pass device with 0.8 uA at VSG = 50 mV at that corner against a
       standing bleed of about 30 uA plus 5 uA of divider.
     - ``dc`` bench ``vout_noload_v``; ``top`` bench no-load checkpoint (``noload_v``); ``loop`` at iload 0
   * - The suppressor's bleed path is a capacitance at VOUT below 1/(2 pi R_B C_B), and the loop gain can
       cross 0 dB more than once.
     - risks phase margin, a passing figure could mislead
     - ``pm_deg`` is the least margin over every 0 dB crossing, with gain margin and crossing count printed.
       The step bench prints the ringing after each edge as the large-signal check.
     - ``loop`` bench (``pm_deg``, ``gain_margin_db``, ``crossings``); ``step`` bench
       (``ringing_load_pct``, ``ringing_release_pct``)
   * - CI time. Mismatch settled by transient and long d_cosim decks would not fit the CI budget.
     - misleads verification, risks the CI limit
     - Mismatch by operating points with the sequencer outputs held; wake at 12 us and top at 38 us of
       simulated time; CPU time of every bench recorded.
     - README bench time table; the whole CI run

First-cut changes to the plan
-----------------------------
Two details of the first cut differ from the plan, and neither adds a block or changes a block's role:

- The suppressor uses two differentiators, one for each stage. Stage A is an NMOS transimpedance stage
  self-biased through its R_B, and stage B is its PMOS twin, so that each output moves the right way for
  its action without a level shift. Both stages also act on the pass gate through quarter-size copies
  (stage A pulls down on undershoot, stage B pulls up on overshoot), and stage B drives the bleed as planned.
- The divider carries no feedforward capacitor. The phase margin was met without it, and the power-good
  tap stays resistive as finding 2 asks.

A reviewer with no part in the design read these two changes against the specification and worked
cases through them in simulation (11 corner combinations for the loop and the steps, and 200 mismatch
samples). The phase margin stayed at or above 59.7 degrees with a single crossing, and leaving out the
feedforward capacitor cost no row. The faults found are below, with what was done. The figures in the
failing cases come from the reviewer's own runs on the circuit before the fix. Those in the last two
columns come from the benches named there.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Stage B reads the soft-start ramp (about 0.9 V/us at VOUT) as an overshoot. Its pull-up pushes about
       5 uA into the pass gate against the OTA's 8 uA, and the bleed peaks at 150 to 335 uA. Enable to power
       good is 5.3 to 6.1 us, against 4.3 us with stage B held at rest.
     - medium
     - No change. The wake row is met with 4.6 us to spare at its worst corner, and holding stage B at rest
       during the ramp needs a switch from the sequencer, which is not a clean fix: PASS_OFF falls at the
       release, when the ramp starts, and a signal that spans the ramp would need a further state in the
       sequencer and a switch at XB or DB, the node the loop is most sensitive to. Stage B's shorter R_B
       (below) brought the worst wake from 6.20 to 5.40 us. The wake-up table of the plan (ramp 1.0 us)
       stays short by about 1 us.
     - ``wake`` bench, ``t_pg_us`` (worst 5.40 us at ss_1p08V_m40C, extracted core, CI run of the README)
   * - The model row is at risk. Stage B also lowers the undershoot (its pull-up lets go and the bleed drops),
       so a model with stage A alone on undershoot would miss the 20 % row at the two hot corners.
     - medium, for the model
     - The model is not built yet. It must model both pass-gate copies and the bleed in both directions around
       their standing currents, each clamped, fitted at each corner from block runs.
     - open with the model in signoff/pending
   * - The quarter-size pass-gate copies do not track their stages. The 0.25 um NMOS copy carries 0.20 to 0.50 of
       its stage's current over the corners, from the narrow-width effect, and VOUT moves by -3.6 to +7 mV.
     - low
     - Stage A is now four repeated units of its copy's size (0.5 um by 1 um). The output at 1.08 V and 0.5 mA
       spans 0.898 to 0.900 V over the corners (``dc`` bench, extracted core, CI run of the README). The PMOS
       copy tracked within 0.27 to 0.30 and was left, since building stage B from 2 um units cost 20 degrees
       of phase margin.
     - ``dc`` bench ``vout_v`` at four corners; ``mismatch`` command
   * - The standing bleed is 30 to 39 uA over the corners against the plan's 10 to 20 uA, and the analog supply
       at no load is near 63 uA against the plan's 58 uA target.
     - low
     - Most of the excess came from the width effect between the 12 um bleed and its 1 um diode, and the
       rest from DIBL. The bleed is now twelve fingers as wide as the diode under a diode-connected cascode
       from VOUT, so its ratio is set by geometry (11.5 to 13.5 against 12). The standing bleed is 18.4 to
       25.6 uA (``make bleed``, schematic), and the quiescent current 51.8 uA on the extracted core
       (``iq`` bench).
     - ``make bleed`` (doc/bleed.rst); ``iq`` bench ``iq_ua``; ``step`` and ``loop`` benches

Review of the first circuit and of the drawn core
-------------------------------------------------
The landed circuit was read again from its netlists, its typical plot and its runs, and the core was
then drawn and re-simulated from its extraction. A reviewer with no part in these changes then worked
cases through PASS_OFF, the new bleed and stage B's shorter R_B in 25 runs on the extracted core (PD
pulses during and after wake-up, start-up from 0 V with and without load, load pulses, denser loop
sweeps), and found no binding row broken. The findings and what was done are below. The two on PD
pulses are the reviewer's. The figures come from the runs named in the last column, with the core extracted
unless the column says schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - On a fresh machine with an empty HOME, ``make typical`` stopped for want of matplotlib, and
       ``.ci/run`` fell back to a pip install that the system Python refuses.
     - blocks a new user
     - The Makefile builds ``build/venv`` from the kit's Python with pytest and matplotlib, and both
       README commands and ``.ci/run`` use it.
     - ``.ci/run`` in a clean clone with an empty HOME
   * - Wake glitch of 23 to 173 mV at the output between PD falling and the ramp's release. Stage A
       self-biases through its 1 us R_B C_B once the bias is on, and its pass-gate copy sinks more than the
       OTA sources while its reference input sits at VSS.
     - medium, a false edge into the domain
     - The soft-start block drives a new PASS_OFF signal, high from power-down until the ramp is released,
       onto the pass device's power-down pin. The glitch is below 0.6 mV at the four corners.
     - ``wake`` bench, ``glitch_mv`` (printed, no row); doc/failures.rst
   * - At the fast cold crossing with wcs passives (ff, 1.32 V, -40 C) the extracted core had 42.6 degrees
       of phase margin at 100 pF and 0.1 mA. Stage B's output DB is the node where added capacitance costs
       the most margin (8 degrees for 20 fF).
     - blocks the phase-margin row at a crossing
     - Stage B's R_B is shortened from 48 to 34 um of rppd (500 to 355 kOhm), which lowers the impedance at
       DB and moves its pole up. The least margin is 52.9 degrees at that crossing and 60.6 degrees over
       the four corners, and the worst overshoot 54.7 mV at ss_1p08V_105C.
     - ``loop`` and ``step`` benches; ``make crossings`` (doc/crossings.rst); doc/failures.rst
   * - The model of the next issue needs the pass gate and the feedback node of the drawn core.
     - for the model
     - GATE and VFB are ports of ldo_core, and the extraction keeps them as nets of their own.
     - LVS of ldo_core (``signoff run signoff/ldo_core.toml``)
   * - The iq bench stopped with a collapsed time step at the power-good edge (4.35 us, tt) once the core
       was extracted, while the schematic ran through.
     - misleads the quiescent row (no value)
     - A gmin of 1e-15 S in the iq deck carries the run through the edge. A finer time step or a charge
       tolerance of 1e-16 C did the same, so the stop was numerical. The gmin costs the least run time
       (155 s for the first 8 us, against 371 s with the charge tolerance).
     - ``iq`` bench, ``iq_ua`` 51.8 uA at tt_1p20V_27C
   * - PD rising while the output is regulated at no load. The power-down pull-up swings the pass gate by
       about 0.45 V in 10 ns, the Miller capacitor couples the step into the output, and with the bias off
       only the divider's 5 uA discharges it. The output reaches 1.005 V at ss_1p08V_m40C (38.7 mV of kick
       at ff_1p32V_105C, 8.6 to 14.2 mV with the 1.8 kOhm load) and stays above 0.95 V for about 150 ns.
     - low
     - No change in this issue. No row covers the power-down entry, the domain is being powered down when
       it happens, and the peak stays below the 1.2 V rating of the devices it feeds. The fix in view is a
       pull-down on VOUT in ldo_pass, switched by PASS_OFF, with a no-load power-down checkpoint in the top
       bench. The behaviour was the same before PASS_OFF, since PD drove the same pull-up.
     - a review deck with PD pulses at no load (ss_1p08V_m40C, ff_1p32V_105C), run once on the extracted
       core and not kept in the repository
   * - A PD pulse while BIAS_EN is high and SS_RELEASE is still low, at ss_1p08V_m40C. On the second wake
       stage B reads the ramp as an overshoot and the bleed pulls the output from 0.873 to 0.792 V after the
       comparator has tripped. PG_RAW stays high, so PG is asserted with the output 1.45 to 1.47 % from its
       settled value.
     - low
     - No change. The settling row (2 %) is met, and the falling trip (0.747 V at that corner) is not
       reached. This is the same stage-B reading of the ramp as in the first-cut table above.
     - the same review deck, not kept; ``wake`` bench at the four corners (``pg_error_pct`` 0.20 to 0.46 %)
   * - The power-good falling trip was to stay well below 0.78 V including offset. Over 200 mismatch samples
       at tt_1p20V_27C and ff_1p32V_105C it reaches 0.7722 V, and over the crossings 0.7644 V.
     - low
     - No change. The 8 mV left to 0.78 V is thin, but the bound that the window and a 60 mV droop set is
       0.815 V, and the sequencer's filter of 8 clocks covers a short droop as well.
     - ``make mismatch-extra`` (doc/mismatch.rst); ``make crossings`` (doc/crossings.rst)
   * - The IBIAS source (an external current into the bias diode) has 0.287 V of headroom at 1.08 V and
       -40 C at ss.
     - low, for the integrator
     - No change. The figure is printed in the crossings table so that the chip's bias source can be held
       to it.
     - ``make crossings``, bias table

Review of the model, the sequencer's testbench, the flow and the datasheet
--------------------------------------------------------------------------
A reviewer with no part in this work read the model, its parameter extraction, the sequencer's
testbenches, the flow script and the datasheet against the CI run of commit c25e7a7, and worked cases
through them in its own folder: every model parameter halved and doubled at ss_1p08V_105C, the model's
wake-up on the wake bench's conditions at the four corners, 13 mutations of ``rtl/ldo_seq.sv`` through
both testbenches, the derate and the corner Liberty in the flow's timing, and each datasheet figure
against the run. It found no binding row broken. Its findings and what was done are below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The model's power-good comparator switched in the step in which the tap crossed its trip. The
       schematic comparator takes 177 ns for a 10 mV overdrive and 283 ns at the wake's slope at
       tt_1p20V_27C, so the model reached PG 0.15 to 0.75 us before the transistors (wake bench, core
       extracted).
     - misleads the model's wake-up
     - The extraction measures the rising and falling response to a 10 mV overdrive, and the model's
       PG_RAW follows a decision that has lasted that long. The model's wake-up is now 4.5 to 4.9 us
       against 4.5 to 5.4 us on the transistors with the core extracted (``model`` and ``wake`` benches,
       CI run of f5e772d). The rest of the gap is a 45 mV dip at the end of the
       ramp that the transistors show and the model does not.
     - ``model`` bench, ``t_pg_us`` (printed, no row)
   * - The datasheet gave PG at 46 clocks from the model beside 5.30 us (53 clocks) from the
       transistors, without saying which is which.
     - misleads
     - The datasheet names the source of each.
     - doc/datasheet.rst
   * - The bias delay was taken from the bias block with only its wire loads on PBIAS and NBIAS (27 ns at
       tt), while the macro's gates make it 65 ns (``ldo_top`` with the core extracted). The bias block's comments gave the PBIAS load as 1.3 pF,
       where the gates and wiring come to about 0.45 pF.
     - low, the 8-clock bias wait dominates
     - The delay is measured in ``ldo_top`` with the sequencer's pins held, and the comments give 0.45 pF.
     - ``model`` bench
   * - The suppressor's points at 0.7 and 1 V/us are taken at the end of ramps of 0.4 and 0.3 us, shorter
       than three of the stages' lags (150 to 215 ns), and the model applies its lag on top. The fit of
       the two pass-gate copies is poorly determined there (standing current 0.35 or 1.15 uA at
       ss_1p08V_105C with or without those points) while the undershoot moves by less than 1 %.
     - low
     - No change. Taking every point back to its steady value through the measured lag made the model's
       suppressor stronger and raised the worst model error from 13.7 to 17.8 % (ss_1p08V_m40C,
       ``signoff sim`` of the model bench on db619a8 with the correction applied and not committed, core
       extracted), so the stages settle faster than one lag after their first 100 ns, and the points are
       kept as measured.
     - ``model`` bench at the four corners
   * - The datasheet's typical falling power-good trip read 0.754 V, where 0.22325 V over the tap ratio of
       0.296297 is 0.7535 V.
     - cosmetic
     - Corrected to 0.753 V.
     - doc/datasheet.rst
   * - The datasheet's power-down current leaves out the external 2 uA into IBIAS, which keeps flowing in
       power-down because the bias diode has no switch.
     - misleads the integrator
     - The datasheet says so beside the figure.
     - doc/datasheet.rst

The reviewer found the model's signs, units and implicit step sound, every parameter read and used,
the model following the planted bias fault within 1.6 to 13.2 % of the transistors, and every RTL
mutation caught by the testbench except two that change no output (the clock gate's enable tied high
and the PG_RAW synchroniser without a reset). In the flow it found the derate applied (a clock-gate arc
of 0.1406 ns at launch and 0.1272 ns at capture), one Liberty loaded at a time, the worst of setup and
hold taken, and no way for a failed flow to print a passing figure.
