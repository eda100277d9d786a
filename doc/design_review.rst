Design review
=============

The plan was read against the specification before any design work, and each fault below was worked
through a concrete case. This table keeps each finding, what was done about it, and the bench and
figure that now cover it. The figures in the first column are the worked cases of that review, on the
plan and the schematic. The benches in the last column now run on the extracted macro, and their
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

Review of the landed macro, and the drawn macro
-----------------------------------------------
The landed macro was read again from its netlists, its CI figures and 30 fixed-seed mismatch runs of
the step, before the whole analog macro was drawn. Each finding below got a run of its own, named in
the last column. "CI run" means ``.ci/run`` on a clean clone of commit 66569ef with the macro extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The pass device at ss_1p08V_105C and 0.5 mA: one finger has 0.180 V across it against a vdss of
       0.189 V, at the triode edge, and the DC loop gain there was the lowest of the four corners.
       ldo_pass's comment claimed saturation at ss, -40 C only.
     - risks loop gain and PSRR at that corner
     - No width or length that was tried gave the 30 mV that was asked for: 10 units gave -1.7 mV of
       margin, 12 units 3.6 mV, 8 units at 0.13 um 3.4 mV and at 0.15 um -1.1 mV (operating points on
       the schematic, ``signoff sim`` of a probe deck at the four corners on the circuits of commit
       4635650, with a probe deck not kept in the repository). The array is now twelve units, kept for
       the overshoot below, with 5.7, 57.8, 152.6 and 244.9 mV of margin at ss_1p08V_105C,
       ss_1p08V_m40C, tt_1p20V_27C and ff_1p32V_105C. The rows at that corner keep their margin:
       ``vout_1v08`` reads 0.8996 V there (0.875 to 0.925 V), the PSRR at 10 kHz 35.1 dB (stretch row,
       30 dB), and the undershoot and overshoot 31.8 and 48.1 mV (60 mV), all in the CI run. This row
       first said that vdss does not fall below about 0.18 V at 105 C for any width, which was wrong:
       more units do lower it, only slowly (see the review of the mode changes below).
     - ``make bleed`` on commit 98fb681 (doc/bleed.rst, last column); ``dc`` and ``psrr`` in the CI run
   * - The OTA's NMOS row put the diodes M3 and M4 at slots 3 and 4 while M5 and M6 centred at 3.5, so a
       gradient along the row added to the offset. The layout script and the README called it
       common-centroid.
     - misleads, risks offset
     - M3 and M4 are now two 1u/8u halves each, and the row reads dummy, M5A, M6A, M3A, M4A, M4B, M3B,
       M6B, M5B, dummy, so all four centre at its middle.
     - LVS of ``ldo_core`` and ``ldo_top``; ``mismatch`` in the CI run (3 sigma -9.7 to 10.0 mV, -12.3 to 11.7 mV before)
   * - Load regulation was not printed: the output at no load sat 6.1 to 10.4 mV above its value at 0.5
       mA, about 12 to 21 mV/mA.
     - misleads the integrator
     - The dc bench prints ``load_regulation_mv_ma``. Operating points show where it comes from: the
       gate moves 0.12 to 0.17 V from no load to full load, and the OTA, with 40 to 43 dB of DC gain at
       both ends, needs that swing over its gain at its input, divided by the feedback ratio at VOUT.
       The pass device's own gain does not enter. At ff_1p32V_105C and no load the OTA's gain fell to
       31 dB, because its pull-up had only the pass device's VSG across it and sat at its knee. The
       pull-up mirror is now 32u in all, which holds 36 dB there. The figure is 7.1 to 13.8 mV/mA over the four
       corners (typical 9.1 mV/mA).
     - ``dc`` bench in the CI run; datasheet
   * - Comments stated the wrong region: the input pair in weak inversion (gm/Id 16 to 23), XMY and XMA1
       in weak inversion, XMBC's VGS at 0.45 V (0.39 to 0.56 V over the corners), and XM8A's margin
       (15 mV at ff, 1.32 V, 105 C, no load).
     - misleads
     - Corrected from operating points of the schematic at the four corners (commit 1e9080d): the new
       40u/1u pair at gm/Id 22 to 33, XMY 12 to 17, XMA1 17 to 26 (moderate inversion), XMBC 0.39 to
       0.56 V, XM8A 27 mV above vdss with the 32u mirror. The pull-up was sized again as above.
     - the probe deck of the first row, on the schematic, not kept
   * - PD rising at no load kicked VOUT to 1.009 V at ss_1p08V_m40C (0.951 to 1.009 V over the corners)
       through the Miller capacitor, with only the divider to discharge it.
     - low, for the domain
     - A 2u/0.13u NMOS in ldo_pass pulls VOUT down while PASS_OFF is high. PASS_OFF drives it one
       inverter ahead of the pass gate's pull-up. The new ``kick`` bench powers down at no load, and
       the own row ``powerdown_kick`` holds the highest output to 0.95 V, the top of the output window.
       It reads 0.902 to 0.906 V over the four corners. The power-down current rose from 1.39 to 1.57 uA with the larger pass array.
     - ``kick`` bench and ``powerdown_kick`` row in the CI run, at every corner
   * - Overshoot margin: 54.7 mV at ss_1p08V_105C against 60 mV, and 30 fixed-seed samples there spread
       to 57.9 mV (3 sigma near 59 mV).
     - risks the overshoot row over mismatch
     - Input pair 40u/1u (same area), twelve pass units and C_M of 4.06 pF, after three recorded
       attempts (doc/failures.rst). The worst overshoot is 48.1 mV at ss_1p08V_105C in the CI run (54.7 mV before), and 30 fixed-seed samples at
       ss_1p08V_105C spread from 44.7 to 52.1 mV (sigma 1.5 mV, commit c1dcbcb). The 45 mV aim is
       missed by about 3 mV. The least phase margin is 58.3 degrees at ss_1p08V_m40C, 100 pF and 0.1 mA (60.6 before), and 52.9 degrees at the ff, 1.32 V, -40 C, wcs crossing as before (``make crossings`` on commit c1dcbcb), and the quiescent current at ff_1p32V_105C
       stays at 58.3 uA.
     - ``step`` and ``loop`` in the CI run; ``signoff sim signoff/ldo.toml step --corner ss_1p08V_105C
       --samples 30`` on commit c1dcbcb; ``iq`` at ff_1p32V_105C on commit 8462da7
   * - The model's power good was never judged: a comparator that did not switch got trips at VDD, and
       the model bench exited normally with ``pg_seen = 0`` (ff_1p32V_105C under the bias fault).
     - misleads the model
     - The extraction stops when the comparator does not rise or fall in its sweep, and the own row
       ``model_pg_seen`` holds ``pg_seen`` to 1 at every corner. Under the bias fault the model bench
       now stops, so that fault is caught by the transistor overshoot row (72.9 mV at ss_1p08V_105C,
       patched copy). A new slip in the divider's power-good tap (``power_good_tap_low``) keeps the
       comparator working and is caught by the model's own row, ``pg_seen = 0`` at every corner.
     - ``model`` bench in the CI run; the faults check
   * - Typed-in model constants: a 1 mS pass-gate pull-up (1.5 to 2.5 mS measured) and a 10 pF domain
       not tied to the step row.
     - misleads the model
     - The pull-up is fitted from a gate sweep of the core with PD high less PD low, 1.29 to 2.46 mS
       over the corners (commit 95c681e, core extracted). The domain capacitance comes from the row's
       cload or the step deck's own default, and anything else fails. IBIAS_NOMINAL, the bias clamp and
       the comparator's enable level carry comments that say what each is.
     - ``model`` bench; unit tests in tests/test_model.py
   * - The model's bleed drew 12.1 uA at VOUT = 0.30 V against 0.5 uA on the transistors (tt).
     - misleads the model at start-up
     - A logistic turn-on times a drain conductance, fitted to the drain sweep: 0.48 uA at 0.3 V (tt),
       within 0.91 to 1.31 of the transistors at the four corners and unchanged at 0.9 V.
     - ``model`` bench; doc/failures.rst
   * - A negative or very short lag made the model print nan, and 1 us lag runs read 348 ns for a
       400 ns lag.
     - misleads the model
     - Lags that are negative, under two model steps, unsettled or peaking fail the extraction. The runs
       are 2 us long, and ``settling_time`` has a known-answer test at 20, 150 and 400 ns.
     - tests/test_model.py; ``model`` bench
   * - The reset test held PD high for the whole run, and both testbenches compared PG with itself.
     - misleads ``logic_reset``
     - The reset test releases PD with the clock running and checks every output for 40 clocks. The
       self-comparisons are gone. A model VOUT forced to nan is reported as an unknown output, and
       ``drop_filter_off_by_one`` still gives 6 failures.
     - ``seq`` bench in the CI run
   * - The iq deck did not check that the regulator woke, so a dead macro would read low and pass.
     - misleads ``quiescent``
     - The deck prints the output, and gives no ``iq_ua`` unless VOUT stays within 0.85 to 0.95 V over
       the measured interval.
     - ``iq`` bench in the CI run; tests/test_iq_deck.py
   * - ``make typical`` in a fresh clone with no PDK_ROOT stopped with a missing kit path.
     - misleads the user
     - The Makefile defaults PDK_ROOT to /opt/pdk, as .ci/run does.
     - ``env -u PDK_ROOT make -n typical``
   * - The macro's benches need ldo_top's flat extraction with the top wiring, while the model's block
       runs need the blocks alone (design review of the plan, finding 13).
     - blocks four rows and a fault if missed
     - ldo_top and its five blocks are listed in ``signoff/ldo.toml`` with the same GDS, each block a
       named cell of it. A run's ``cells.spice`` holds one flat ``ldo_top`` for the macro decks, and the
       dc deck's probe of the OTA's tail becomes ``xdut.xcore_xota_tail``. The model and seq commands
       ran before landing, on the extracted blocks.
     - ``signoff sim signoff/ldo.toml dc`` and ``model``; the CI run

Review of the mode changes
--------------------------
The drawn macro was read again from its circuits, the waveforms and operating points of its CI run,
its layout, the model and the tests. No binding row was broken. The findings below are two mode
changes that no bench covered (a supply dip below dropout, and power good through an output below
the window), the pass device's margin at ss, 105 C, and a model that disagreed with the transistors
in power-down. "CI run" means ``.ci/run`` on a clean clone of commit 0c6e83c with the macro
extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Brown-out. At ss_1p08V_105C and 0.5 mA, VDD falls from 1.08 to 0.90 V in 1 us, stays 5 us and
       returns in 1 us. The OTA drives the pass gate to about 0.22 V, and when the supply returns the
       output follows it to 0.980 V on the extracted macro (the review's run of commit 73af596) and to
       0.988 V at no load on the schematic (brownout deck on commit 73af596 with the deck added). PG
       never falls.
     - output above the window
     - A new block, ``ldo_clamp`` in the core, after three recorded attempts (doc/failures.rst). A
       headroom detector lifts the gate once VDD is less than about 0.07 to 0.11 V above VOUT, so the
       gate waits near its regulating level in the dip. A supply feedforward puts four times the
       current of a 1.94 pF capacitor on a diode into the gate while VDD rises, which takes over the
       charge that C_M needs. Over every corner at 1.8 kOhm and 1 MOhm the highest output after the
       return is 0.898 to 0.937 V in the CI run (the worst at ff_1p32V_105C with 1 MOhm), and the
       lowest in the dip 0.789 to 0.828 V. PG now falls in the dip wherever the output leaves the
       window (six of the eight runs) and comes back after the return in every run.
     - ``brownout`` deck with the sequencer in d_cosim and the own row ``brownout_peak`` (at most
       0.95 V), in the CI run at every corner
   * - The clamp against full load (design review of the plan, finding 17). Whatever the clamp puts
       into the gate at full load the OTA must sink by moving its input, about 27 to 41 mV at VOUT for
       each uA (the review's estimate from the OTA's Gm of 88 to 132 uS).
     - risks ``vout_1v08``
     - The detector is off with 0.18 V of headroom, and the feedforward's standing copies cancel
       within 0.015 to 0.019 uA at full load (limit 0.1 uA). The feedforward runs on 0.1 uA for that
       reason, and its diode node is pulled down through the bias wait, so it settles within the ramp.
       ``vout_1v08`` reads 0.8975 to 0.8990 V in the CI run, and the mismatch rows at ss_1p08V_m40C
       give a 3 sigma error of -10.0 to 10.6 mV with every sample from 0.890 to 0.908 V and
       regulating. The load regulation is 8.4 to 15.8 mV/mA in the CI run (7.1 to 13.8 mV/mA before),
       since the copies cancel less well at no load, where the gate is near VDD. The clamp's drains
       on the gate cost a little: the least phase margin is 57.2 degrees in the CI run (58.3 before)
       and 51.8 degrees at the ff, 1.32 V, -40 C, wcs crossing (52.9 before, ``make crossings`` on
       commit 0c6e83c), and the worst undershoot 32.1 mV (31.8 before).
     - ``make bleed`` on commit 0b40f8f (doc/bleed.rst); ``dc`` and ``mismatch`` in the CI run
   * - Power good outside the window. The comparator's hysteresis was 89 mV at VOUT, and over the 200
       samples of the mismatch run in the CI run of commit 73af596 the falling trip lay at 0.734 to
       0.761 V (extracted), so PG stayed high with the output down to 0.75 V.
     - misleads the domain
     - The hysteresis current now enters a tap 14 um down the degeneration resistor, which is split in
       two (7.2 kOhm of 22.5 kOhm), for 26 to 30 mV of hysteresis at VOUT at the four corners, where
       it was 84 to 96 mV, and the rising trip moves by under 0.1 mV (pgcomp bench at the four corners
       on commits 0f42682 and 73af596, extracted, through a configuration of the run's own that is not
       kept). The worst droop of the specified step is 0.874 V and the sequencer's
       filter covers shorter dips, so PG holds through every step. The least falling trip over the
       200 samples is 0.806 V in the CI run (rising trips 0.835 to 0.852 V).
     - the own row ``pg_fall_trip`` (at least 0.80 V) from the ``mismatch`` command; ``top``
       (``sequence_errors``) and ``wake`` in the CI run; ``make crossings``
   * - The pass device at ss_1p08V_105C. ldo_pass's comment and this review said that vdss does not
       fall below about 0.18 V at 105 C for any width. Operating points say otherwise, and one
       finger's margin there is under the output's 3 sigma spread, while mismatch ran only at
       ss_1p08V_m40C.
     - misleads, risks regulation with the wiring's drop
     - One finger has 6.3 mV of margin with twelve units, 13.4 mV with sixteen and 21.1 mV with
       twenty-four (``bench/bleed.toml`` on the schematic, the last two in patched copies of commit
       a02f245 that are not kept). Every one of 200 samples at that corner regulates with the supply
       2 mV low, the drop that the VDD and VOUT wiring may take at full load (output 0.8895 to
       0.9089 V, the largest change for a 10 mV supply step 0.093 mV against the 1 mV that counts as
       regulating), and at the corner's own supply (200 of 200 regulating, 0.8888 to 0.9088 V). The
       drop run predates the comparator's new hysteresis, so its trip table shows the old trips.
       Twelve units are kept, and the comment is corrected.
     - ``make mismatch-drop`` on commit cc29e8c (doc/mismatch_drop.rst); ``make mismatch-extra`` on
       commit a02f245 (doc/mismatch.rst)
   * - The model had no PASS_OFF pull-down on VOUT. Woken at no load and powered down with the
       tt_1p20V_27C parameters of the CI run of commit 73af596, it peaked at 0.962 V and decayed
       through the divider (0.19 V after 5 us), where the transistors peak at 0.904 V (kick bench,
       extracted) and are held at VSS.
     - misleads the model
     - The pull-down is fitted from a VOUT sweep of the core with PASS_OFF high against low, and the
       model bench powers the model down at no load as the kick bench does. The model now peaks at
       0.902 to 0.906 V in the CI run, against 0.903 to 0.906 V for the transistors, and is
       discharged within 1 us.
     - the own row ``model_powerdown_kick`` (at most 0.95 V) in the CI run at every corner
   * - The suppressor's slope points came from ramps of 0.3 to 0.5 us, hardly longer than the lags
       (150 to 230 ns). At every corner the 1.0 V/us point read less than the 0.7 V/us point, and the
       fitted curve was about 20 % low at the slopes of a 1 us step (block runs of the CI run of commit
       73af596, extracted). The fits' errors were unbounded.
     - misleads the model
     - Each ramp is six lags long and checked for settling, a slope table that steps back is refused,
       and slopes above 0.4 V/us, where no steady current exists, are dropped. The pass, pull-down and
       both suppressor fits are bounded at two to three times their worst corner. Each check has a
       unit test whose bad case fails. At ss_1p08V_m40C the gate-falling point at -0.03 V/us is now
       fitted at -0.398 uA against -0.401 uA measured (``model`` bench on commit c148e3d, extracted). ``model_undershoot`` reads 2.1 to 16.2 % in the
       CI run (1.8 to 15.4 % before).
     - tests/test_model.py; ``model`` bench in the CI run
   * - tests/test_iq_deck.py held the stand-in output constant, so swapping the deck's low and high
       output reads passed every test. The dc deck's load regulation, the kick deck's peak and the
       bleed deck's pass margin had no known-answer test.
     - misleads the iq row
     - The stand-in output now dips and peaks, with cases where only the minimum or only the maximum
       leaves 0.85 to 0.95 V. A copy of the deck with the two reads swapped fails four tests (run by
       hand on commit 0f98005, the copy not kept). The dc, kick, bleed and brownout decks got known-answer tests on stand-ins,
       each failing on a factor of 2, a swapped sign or a wrong window in hand-made copies. They also
       found the kick deck reading its end value at the transient's stop time, which ngspice can miss
       by a rounding step. The deck now runs 10 ns past it.
     - tests/test_iq_deck.py, test_dc_deck.py, test_kick_deck.py, test_bleed_deck.py,
       test_brownout_deck.py
   * - The planted patches follow the layout script's lines, and the clamp moved the NMOS row.
     - a patch that does not apply is a crash
     - ``substrate_tie_missing`` is cut again against the new row. Every fault is caught.
     - the faults checks in the CI run
   * - Comments and documents: XMPD had no size reason; XMON's comment missed XMPD; XMPU's counted
       the OTA's 8 uA but not stage A's 12 uA; XMPG carries 0.28 to 0.41 uA, not 0.25 uA. The datasheet
       called the quiescent and power-down currents extracted although the sequencer runs as the
       kit's cells from their schematics. The schematic-only runs (``make bleed``, ``make
       study-suppressor``, the divider in the crossings' comparator bench) carry no wire loads since
       the blocks were drawn, and their tables did not say so. The README said that the commits after
       the last CI run changed only documents, while 98fb681 rewrote parts of both layout scripts
       (both GDS files and the LEF unchanged) and fb0a97a changed the Makefile's bleed target and its
       table writer.
     - misleads
     - Corrected. The README now names the commit of every figure and what changed after it. The
       datasheet gives the power-down current with the external 2 uA into IBIAS as well (1.62 uA
       measured, 3.62 uA with the bias current, at ff_1p32V_105C in the CI run), and the supply gain
       near the loop's unity-gain frequency (+1.0 to +1.5 dB at 3.5 to 5.6 MHz in the CI run). Each
       schematic-only table says that it has no wire loads.
     - doc/datasheet.rst, doc/bleed.rst, doc/crossings.rst, the README
   * - CI time. The brownout deck runs with the sequencer in d_cosim at four corners and two loads.
     - risks the 30 minutes that CI aims at
     - The deck wakes, changes the load, dips and returns in 18 us of simulated time, of which the
       dip and its edges are 7 us. It costs about 11 CPU-minutes in CI (``make bench-times``, README).
     - the README's bench-time table and the CI wall time it records
   * - The clamp's own supply current. The plan gave it under 1 uA.
     - over its budget, within the quiescent row
     - It draws 1.62 to 2.04 uA at no load over the four corners (1.85 uA at tt_1p20V_27C), most of it
       in the detector's two sinks, which carry 0.35 to 0.61 uA each where 0.4 uA was meant. One
       attempt on 0.15 um sinks drew 0.57 to 1.36 uA but let the brown-out peak at ff_1p32V_105C and
       no load reach 0.946 V on the schematic, 4 mV from the row, and was not kept (``signoff sim`` of
       the bleed and brownout decks on a modified copy that is not kept). The quiescent current is
       54.0 uA against 80 uA. The item stays open in signoff/pending.
     - ``make bleed`` on commit 0b40f8f (doc/bleed.rst, last column); ``iq`` in the CI run

Review of the drawn macro as a chip places it
---------------------------------------------
The drawn macro was read from its GDS (layout scripts, the built GDS through klayout.db, the CI run's
extraction) against what a chip's flow and power grid need. Extraction was capacitance only then, so
the supply path's resistance was summed by hand from the kit's typical extraction data. The findings
and what was done about each follow. The figures of the fixes are from the CI run that the README
names, on the redrawn layout.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - VDD and VOUT reached the pass array through 2 um Metal4 verticals joined by two Via3 cuts and
       0.2 um Metal2 risers 50 to 56 um long: about 21 ohm each way, where one pass finger has 5.7 mV
       above vdss at ss_1p08V_105C.
     - blocks the pass device's margin at full load in a chip
     - 6 um straps on Metal4, Metal5 and TopMetal1 over the pass array's left end, Metal3 bands over
       the array, via columns on every source and drain strip, via arrays at every junction, and a strap
       width from the load current. The resistance extractor gives 0.395 ohm to the sources and 0.436
       ohm from the drains, 0.83 ohm in sum against a 4 ohm budget (38.9 ohm on the earlier layout).
     - ``make rules`` in CI, with known-answer tests in tests/test_rules.py; ``macro_vout_1v08`` on
       the extraction with wire resistance
   * - The core's VSS was one 0.3 um line shared by the divider's foot and the bleed, whose 150 to 335 uA
       peaks lifted the divider by 3 to 7 mV. The bias shared about 5 ohm of VDD with the pass current.
     - offsets the output in transients
     - The divider's foot runs on its own Metal3 line into the VSS strap. VSS tracks in the core are
       2 um wide and tie to the strap by Via3 arrays. The pass current flows from the VDD strap into
       its band only, and the bias's VDD comes from the PMOS row's track at its own via array.
     - the layout scripts; LVS of core and macro
   * - PG_RAW ran 163 um beside VREF on Metal4 (9.0 fF, VREF's largest coupling).
     - disturbs the reference behind the chip's 50 kOhm
     - The logic pins have a channel of their own at the macro's left edge, beyond the column of small
       blocks, and VREF, VSENSE and VPG run between grounded shields. The extraction now holds no
       capacitance between VREF and any logic pin. PASS_OFF, an internal logic net, couples 6.4 fF to NBIAS inside
       the core, where they are neighbouring tracks. It switches only in power-down and at the end of the
       bias wait, and no row moved.
     - ``make coupling`` in CI (README table)
   * - VDD, VSS and VOUT were 3 by 1 um Metal4 stubs under an obstruction of Metal1 to TopMetal1 over
       the whole macro, so a chip's grid could not reach them. The LEF had no antenna figures.
     - blocks integration
     - Power pins on TopMetal1 straps across the macro's whole height, obstructions only where a layer
       is used, TopMetal2 free, and the gate and diffusion area of each input in the LEF. The
       integration run through the stock flow, with a grid script of its own and a macro grid, routes
       with 0 violations and leaves 0 macro pins open.
     - ``integration`` bench and its two own rows; tests/test_integration.py
   * - About 40 % of the macro was empty. The core's NMOS row alone set the width.
     - area
     - The NMOS row is split in two, which takes the macro from 69991 to 58951 um2. The aim of
       45,000 um2 is not reached, since the small blocks keep a column of their own and nothing stands
       under the MIM capacitors.
     - recorded in the README

Review of the trim
------------------
The plan for the digitally trimmed reference input was reviewed with the rest of the later work, and
four of its findings bear on the trim. The work itself then raised three more, found in its own runs.
The figures in the last two columns are from the CI run that the README names unless the column says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - A trim register reset to 16 by PD and walked one code per 8 clocks after PD falls would reach a
       code of 0 only 12.8 us later, after PG, and move the output by 32 mV against the 2 % settling
       row on every wake. An ungated clock for the register would cost about 3.8 uA in power-down.
     - blocks wake_settled or powerdown_current
     - PD resets TRIM to 16. The synchronised TRIM_IN is loaded in one step during the bias wait, and
       only a change after PG is walked. The clock stays gated.
     - ``seq`` bench (wakes at 0 and 31, changes under PD and while regulating, PD during a walk,
       TRIM in the reset test); own rows ``trim_wake_time`` and ``trim_wake_settled``; ``pd``
   * - 32 taps across one main unit give about 1.82 mV a step once the fine string loads the unit,
       so codes 0 and 31 reach only -28.2 and +28.1 mV at every corner.
     - blocks trim_low and trim_high
     - 56 fine units across two main units, 32 consecutive taps, code 16 on the middle tap: 2.07 mV a
       step by the unit counts, about -32 and +32 mV at the ends.
     - own rows ``trim_low``, ``trim_high``, ``trim_step_min``, ``trim_step_max`` (``codes`` bench)
   * - A separate trim search, the code sweep and the loop, wake and model at more codes would add about
       35 CPU-minutes to CI, which aims at 30 minutes of wall time.
     - risks the CI limit
     - The code is picked from each mismatch sample's own output and its point run in the sample's own
       ngspice run. The trip sweeps, which took two thirds of a sample, were narrowed to 0.78 to
       0.87 V. The iq deck, the critical path, runs the sequencer's cells beside a macro whose inputs are
       held, but still runs past 45 minutes on one thread, so the quiescent row has no figure and CI takes
       over an hour. Open.
     - bench CPU table and CI wall time in the README; signoff/pending
   * - The fine string's own resistance puts about 80 kOhm behind VFB at code 16, against 36 kOhm for
       the plain string, and the switch tree adds to it. The pole with the OTA's input capacitance
       moves from near 15 MHz to near 7 MHz.
     - risks phase_margin at the highest crossover
     - Measured before drawing, on the schematic at ss_1p08V_m40C: the least margin rose from 65.8
       degrees on the plain string to 68.5, 70.6 and 71.0 degrees at codes 0, 16 and 31 on the netlists
       of commit eb61d40, since the crossover fell with the loop gain above the pole. The switches were
       kept at 1 um, five in series. On the drawn macro at the ff, 1.32 V, -40 C crossing with wcs
       passives the least margin is 57.8 degrees at code 16 and 55.9 degrees at the code's ends
       (``signoff sim crossings/ldo.toml loop`` on commit 4e8fbf7).
     - own row ``trim_phase_margin`` at every corner; ``make crossings``
   * - A TRIM_IN that changes near a clock edge can be caught with some bits of the old code and some of
       the new, and such a code could be loaded in the bias wait or turn a walk the wrong way.
     - risks the walk and the load
     - The synchronised code becomes the target only when two samples in a row agree, which costs ten
       flip-flops and makes TRIM follow TRIM_IN by 4 clocks.
     - ``seq`` bench (one-clock codes on TRIM_IN during a walk)
   * - The trim rows grew the core by 51 um in height and the macro to 73382 um2, from 58951.
     - area
     - Recorded. The space above the small blocks' column and the core's right-hand strip beside the
       trim rows are left empty.
     - signoff/pending
   * - The trim register and its synchroniser add 28 flip-flops in the kit's cells, whose leakage at
       ff_1p32V_105C raises the power-down current from 1.62 to 3.46 uA, and their clock makes the iq deck
       the longest run of CI.
     - uses most of the power-down margin
     - Kept, since the row is met and the clock stays gated in power-down.
     - ``powerdown_current``
   * - The datasheet and README overstated four points: PG in every brown-out below the window, the
       trimmed error away from its trim corner, the bias tolerance, and the Liberty view's zero pin
       capacitance unstated.
     - misleads the integrator
     - Statements narrowed.
     - no bench
