Capless 0.9 V LDO for SG13G2
============================

The macro turns a 1.08 to 1.32 V supply into 0.9 V for an always-on digital domain, with up to 0.5 mA
of load and no external capacitor. A PMOS pass device is driven by a PMOS-input current-mirror OTA and
Miller compensated by a cmim capacitor. A spike suppressor senses the output through two RC
differentiators. On undershoot, stage A pulls the pass gate down. On overshoot, stage B lifts the pass
gate and turns on a bleed transistor at the output. Both act faster than the main loop. A gate clamp
keeps the pass gate near its regulating level when the supply falls below dropout, and feeds a rising
supply forward into the gate, so the output does not follow the supply when it returns. A
5-bit code on the divider's feedback tap trims the output in steps of about 2.07 mV over -32 to +32 mV.
A SystemVerilog sequencer, supplied from VDD like the rest, brings the regulator up from power-down,
loads the trim code and qualifies power good.

Block diagram
-------------

::

   VREF ──► ldo_softstart ramp ─┐
   VREF ───────────────────────►│ ldo_ota ├──► GATE ──► ldo_pass ──┬──► VOUT ── domain (0 to 0.5 mA)
          VFB (trim tap)       ─►│         │      ▲   ▲  C_M cmim ──┤      │
                                                  │   │            ldo_cout  VSENSE (tied to VOUT at the load)
   ldo_suppressor: C_B from VSENSE ─► stage A ────┘   │  (pull-down)
                   C_B from VSENSE ─► stage B ────────┘  (pull-up) and bleed NMOS at VOUT
   ldo_divider (54 rppd units, 56-unit trim string, switch tree on TRIM) ─► VFB, VPG
   ldo_pgcomp (VPG against VREF, hysteresis) ─► PG_RAW ─► ldo_seq ─► BIAS_EN, SS_RELEASE, TRIM, PG
   ldo_bias (IBIAS 2 uA) ─► PBIAS, NBIAS to every tail
   ldo_softstart ─► PASS_OFF: pass device held off from PD until the ramp is released
   ldo_clamp: headroom detector and dropout pull-up on GATE, supply feedforward into GATE

The analog macro ``ldo_top`` is drawn whole, 252.72 by 290.37 um (73382 um2): the core (``ldo_core``:
OTA, suppressor, divider, pass device and gate clamp) and the bias, soft-start, power-good comparator
and output capacitor, each a named cell of one GDS, with the top wiring. Its LEF is ``lef/ldo_top.lef``. The
sequencer ``ldo_seq`` is synthesised to the kit's standard cells and placed beside the macro by the
chip. When PASS_OFF is high (power-down and the bias wait), the pass gate is held at VDD and VOUT is
pulled to VSS.

Pins
----

VDD, VSS and VOUT are 6 um TopMetal1 straps from the macro's bottom edge to its top edge. Every other
pin lies on Metal4 at the bottom edge, the logic pins at its left corner and the analog ones beside the
channel (positions in the README and the LEF). BIAS_EN, SS_RELEASE and PG_RAW connect to ``ldo_seq``,
and PD goes to both.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V, also the sequencer's supply; 3 um strap
   * - VSS
     - ground
     - 3 um strap
   * - VOUT
     - output
     - 0.9 V, 0 to 0.5 mA; 3 um strap
   * - VSENSE
     - input
     - output sense, tied to VOUT at the load
   * - VREF
     - input
     - 250 mV reference, up to 50 kOhm source impedance
   * - IBIAS
     - input
     - 2 uA into the pin, sunk to VSS by the bias diode
   * - PD
     - input
     - power-down, active high, asynchronous, VDD logic
   * - BIAS_EN, SS_RELEASE
     - input
     - from ``ldo_seq``
   * - PG_RAW
     - output
     - power-good comparator, to ``ldo_seq``
   * - TRIM0 to TRIM4
     - input
     - feedback trim code, binary, TRIM0 the least significant bit; code 16 is the untrimmed ratio, VDD logic

``ldo_seq`` takes CLK (10 MHz, VDD logic), PD, PG_RAW and the trim code TRIM_IN, and gives PG (power
good, VDD logic) and the code TRIM that sets the macro's TRIM0 to TRIM4.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Reference VREF
     - 250 mV, source impedance up to 50 kOhm
   * - Bias current into IBIAS
     - 2 uA, with the pin at up to VDD - 0.29 V. Every figure is for 2 uA, and no bench varies it. A
       lower bias current raises the overshoot, which passes its limit at ss_1p08V_105C with the bias a
       quarter low.
   * - Clock
     - 10 MHz
   * - Load current
     - 0 to 0.5 mA, edges of 1 us or slower
   * - Capacitance of the domain at VOUT
     - 10 to 100 pF

Electrical characteristics
--------------------------

The figures below are the least, typical (tt_1p20V_27C) and greatest over the specification's four
corners: tt_1p20V_27C, ss_1p08V_m40C (wcs passives), ss_1p08V_105C and ff_1p32V_105C (bcs passives).
A row that the specification gives at one corner has only that value, and the power-good trips are
taken over the nine crossings of ``make crossings``, with tt_1p20V_27C as typical. "Extracted" means
the whole analog macro simulated from its one flat extraction (capacitance only), top wiring included,
as in every bench of ``signoff/ldo.toml``. The sequencer runs as RTL in d_cosim, or as the kit's cells
in SPICE in the iq and pd decks. Unless the last column says otherwise, the figures are from
``.ci/run`` on a clean clone of commit c86a4f9. The quiescent current was not measured there,
since the iq deck ran past its 45 minutes, and the row is open.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Unit
     - Netlist, run
   * - Output voltage
     - VDD 1.08 V, 0.5 mA
     - 0.8983
     - 0.8992
     - 0.8999
     - V
     - extracted, ``dc``
   * - Output voltage
     - VDD 1.08 V, no load
     - 0.9033
     - 0.9046
     - 0.9067
     - V
     - extracted, ``dc``
   * - Load regulation
     - VDD 1.08 V, no load to 0.5 mA
     - 8.4
     - 10.7
     - 15.9
     - mV/mA
     - extracted, ``dc``
   * - Untrimmed output error, 3 sigma of 200 samples
     - ss_1p08V_m40C, 0.5 mA
     - -10.3
     -
     - 10.5
     - mV
     - extracted, ``mismatch``
   * - Undershoot
     - 0 to 0.5 mA in 1 us, 10 pF
     - 15.5
     - 20.3
     - 33.7
     - mV
     - extracted, ``step``
   * - Overshoot
     - 0.5 mA to 0 in 1 us, 10 pF
     - 26.5
     - 33.6
     - 50.0
     - mV
     - extracted, ``step``
   * - Line transient, rising supply
     - 1.08 to 1.32 V in 1 us, 0.5 mA, 10 pF
     - 17.1
     - 19.7
     - 23.5
     - mV
     - extracted, ``make curves`` on commit 5f14517
   * - Line transient, falling supply
     - 1.32 to 1.08 V in 1 us, 0.5 mA, 10 pF
     - -45.0
     - -42.5
     - -39.1
     - mV
     - extracted, ``make curves`` on commit 5f14517
   * - Line regulation, settled
     - 1.08 to 1.32 V, 0.5 mA
     - 1.11
     - 1.16
     - 1.35
     - mV
     - extracted, ``make curves`` on commit 5f14517
   * - Highest output after a brown-out
     - VDD to 0.90 V for 5 us, 1 us edges; 1.8 kOhm and 1 MOhm
     - 0.899
     - 0.916
     - 0.929
     - V
     - extracted, ``brownout``
   * - Lowest output in a brown-out
     - same
     - 0.787
     - 0.808
     - 0.828
     - V
     - extracted, ``brownout``
   * - Phase margin, least over every 0 dB crossing
     - 0, 10 uA, 0.1 mA, 0.5 mA; 10 and 100 pF
     - 63.3
     - 70.6
     - 124.4
     - deg
     - extracted, ``loop``
   * - Gain margin
     - same
     - 15.4
     - 15.7
     - 36.3
     - dB
     - extracted, ``loop``
   * - PSRR
     - 10 kHz, 0.5 mA
     - 41.1
     - 46.3
     - 48.0
     - dB
     - extracted, ``psrr``
   * - Supply gain, worst
     - AC, 0.5 mA, at 3.5 to 5.6 MHz
     - 1.38
     - 1.65
     - 1.96
     - dB
     - extracted, ``psrr``
   * - Quiescent current
     - tt_1p20V_27C, no load, clock running
     -
     - not measured
     -
     - uA
     - extracted macro, sequencer as the kit's cells from their schematics, ``iq``
   * - Power-down supply current
     - ff_1p32V_105C, clock running
     -
     -
     - 3.46
     - uA
     - extracted macro, sequencer as the kit's cells from their schematics, ``pd``
   * - Highest output after PD rises
     - no load, 10 pF
     - 0.903
     - 0.905
     - 0.907
     - V
     - extracted, ``kick``
   * - PD falling to PG rising
     - 0.5 mA (1.8 kOhm), 10 pF
     - 4.20
     - 4.20
     - 4.40
     - us
     - extracted, ``wake``
   * - Output error at and after PG
     - against the settled output
     - 0.32
     - 0.49
     - 0.53
     - %
     - extracted, ``wake``
   * - Power-good rising trip, at VOUT
     - nine crossings
     - 0.843
     - 0.845
     - 0.847
     - V
     - extracted, ``make crossings`` on commit cbb6cc1
   * - Power-good falling trip, at VOUT
     - nine crossings
     - 0.813
     - 0.816
     - 0.820
     - V
     - extracted, ``make crossings`` on commit cbb6cc1
   * - Power-good falling trip, at VOUT
     - 200 samples, ss_1p08V_m40C
     - 0.809
     -
     - 0.825
     - V
     - extracted, ``mismatch``
   * - Model undershoot against the transistors
     - as the undershoot row
     - 6.7
     - 10.0
     - 18.6
     - %
     - model against extracted, ``model``

The power-down current holds the pass device's leakage, the bias and comparator switches and the
sequencer's gated clock. It leaves out the external 2 uA into IBIAS, which keeps flowing in power-down
because the bias diode has no switch, so with it the macro draws 5.46 uA at ff_1p32V_105C. The quiescent current likewise holds everything but the external
bias current, including the sequencer at 10 MHz. Of it the gate clamp takes 1.85 uA at
tt_1p20V_27C (1.62 to 2.04 uA over the four corners, ``make bleed`` on commit 0b40f8f, schematic).

Trim
----

The output is trimmed by the divider's feedback tap. A fine string of 56 rppd units, equal to the
divider's own, bridges the two units above node 14 of the 54-unit string, from node 14 to the power-good
tap. Its taps 13 to 44 are the 32 codes, and code 16 takes the middle tap, where the ratio is 0.2775
(the plain string's 15/54 is 0.2778). Each code up moves the tap one fine unit toward VSS and raises
the output by about 2.07 mV. Since every unit is of the same material and size, the ratio of a code
holds over process and temperature. A five-level tree of 1 um NMOS switches, driven from VDD through
ten select buffers, puts the chosen tap on VFB. The switches carry no DC current, so they add only to
the resistance behind the OTA's input, and the loop keeps its margin at every code (``trim_phase_margin``
below).

TRIM0 to TRIM4 (code 16 at reset) come from the sequencer's trim register. The chip gives its code on
the sequencer's TRIM_IN, which is loaded during the bias wait, before the ramp, so the output comes up
at the trimmed level. A change while regulating walks one code every 8 clocks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Unit
     - Netlist, run
   * - Output fall, code 16 to code 0
     - 0.5 mA, corner supply
     - 31.87
     - 31.95
     - 31.95
     - mV
     - extracted, ``codes``
   * - Output rise, code 16 to code 31
     - same
     - 32.07
     - 32.18
     - 32.27
     - mV
     - extracted, ``codes``
   * - Least step between neighbouring codes
     - same
     - 1.922
     - 1.930
     - 1.930
     - mV
     - extracted, ``codes``
   * - Greatest step between neighbouring codes
     - same
     - 2.206
     - 2.217
     - 2.223
     - mV
     - extracted, ``codes``
   * - Trimmed output error against 0.900 V, 3 sigma of 200 samples
     - each sample trimmed and measured at ss_1p08V_m40C, 0.5 mA
     - -1.82
     -
     - 1.79
     - mV
     - extracted, ``mismatch``
   * - Phase margin at codes 0 and 31
     - 0, 0.1 mA, 0.5 mA; 10 and 100 pF
     - 60.8
     - 68.5
     - 124.4
     - deg
     - extracted, ``loop``
   * - PD falling to PG, TRIM_IN at 0
     - 0.5 mA (1.8 kOhm), 10 pF
     - 4.50
     - 5.70
     - 5.80
     - us
     - extracted, ``wake``

The output at every code, at tt_1p20V_27C and 0.5 mA:

.. list-table::
   :header-rows: 1

   * - Code
     - Output (V)
     - Code
     - Output (V)
     - Code
     - Output (V)
     - Code
     - Output (V)
   * - 0
     - 0.8679
     - 8
     - 0.8836
     - 16
     - 0.8999
     - 24
     - 0.9168
   * - 1
     - 0.8699
     - 9
     - 0.8856
     - 17
     - 0.9020
     - 25
     - 0.9189
   * - 2
     - 0.8718
     - 10
     - 0.8876
     - 18
     - 0.9040
     - 26
     - 0.9211
   * - 3
     - 0.8737
     - 11
     - 0.8896
     - 19
     - 0.9061
     - 27
     - 0.9232
   * - 4
     - 0.8757
     - 12
     - 0.8917
     - 20
     - 0.9082
     - 28
     - 0.9254
   * - 5
     - 0.8777
     - 13
     - 0.8937
     - 21
     - 0.9104
     - 29
     - 0.9276
   * - 6
     - 0.8796
     - 14
     - 0.8958
     - 22
     - 0.9125
     - 30
     - 0.9298
   * - 7
     - 0.8816
     - 15
     - 0.8978
     - 23
     - 0.9146
     - 31
     - 0.9321

Trimming at test
~~~~~~~~~~~~~~~~

The chip is trimmed once, at its own test, as the ``mismatch`` bench does for each sample:

- The output is measured at 0.5 mA with TRIM_IN at 16.
- The code is picked whose ratio, from the table that ``ratios()`` in ``ip/ldo_divider.py`` gives,
  brings that output nearest 0.900 V: the output at code c is the output at code 16 times the ratio at
  code 16 over the ratio at code c.
- The code is written to the chip's fuses or register that drive TRIM_IN.

The trimmed error in the table above is for a chip measured where it was trimmed. A code picked at
another temperature or supply leaves a larger error at the corner of use.

The code covers about -32 to +32 mV around code 16, enough for the untrimmed 3 sigma of about 11 mV
with about 20 mV left for the chip's reference. Quantisation leaves at most half a step,
about 1.1 mV. In the 200 samples at ss_1p08V_m40C the picked codes range from 12 to 20.

Sequencer
---------

PD is synchronised in two clocks, which set BIAS_EN. SS_RELEASE follows 8 clocks later, and PG after
PG_RAW has been high for 16 clocks. PG falls after PG_RAW has been low for 8 clocks. PD clears every
output and sets TRIM to 16 at once, without a clock. In the testbench around the model at
tt_1p20V_27C, BIAS_EN rises 2 clocks after PD falls, SS_RELEASE at 10 and PG at 45 (``seq`` bench in
the same CI run, model). On the transistors with the sequencer in d_cosim, PG comes 4.30 us (43
clocks) after PD falls at the same corner (``wake`` bench, extracted).

TRIM_IN is synchronised in two clocks, and the synchronised code becomes the target only when two
samples in a row agree, so a code whose bits were caught on both sides of a change is never used. The
target therefore follows TRIM_IN by 4 clocks. In the bias wait TRIM loads the target at every clock,
so a code that is steady when PD falls is on TRIM 5 clocks after PD falls, 5 clocks before SS_RELEASE
rises, and the ramp starts on the trimmed ratio. From SS_RELEASE to PG the code is held. Once PG is
high, TRIM walks toward a changed target by one code every 8 clocks, and the walk pauses while PG is
low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - 10 MHz, VDD logic
   * - PD
     - input
     - power-down, active high, asynchronous reset and clock gate
   * - PG_RAW
     - input
     - from the macro's power-good comparator
   * - TRIM_IN[4:0]
     - input
     - trim code from the chip's fuses or registers, any clock
   * - BIAS_EN, SS_RELEASE
     - output
     - to the macro
   * - PG
     - output
     - power good
   * - TRIM[4:0]
     - output
     - to TRIM0 to TRIM4 of the macro, bit 0 to TRIM0; 16 in power-down

With the sequencer in d_cosim at tt_1p20V_27C, the ``wake`` bench on the schematic at commit 7342dd5
(``signoff sim signoff/ldo.toml wake --schematic --corner tt_1p20V_27C``, with ``--at trim_in=0``
and ``--at trim_in=31`` for the outer codes) reads TRIM at half the supply:

.. list-table::
   :header-rows: 1

   * - TRIM_IN
     - TRIM in power-down
     - TRIM as SS_RELEASE rises
     - PD falling to PG
     - Settled output
     - Error after PG
   * - 0
     - 16
     - 0
     - 5.60 us
     - 0.868 V
     - 0.03 %
   * - 16
     - 16
     - 16
     - 4.20 us
     - 0.900 V
     - 0.49 %
   * - 31
     - 16
     - 31
     - 4.20 us
     - 0.932 V
     - 0.60 %

With TRIM_IN at 0, TRIM settles at 0 at 1.50 us, 0.50 us before SS_RELEASE rises at 2.00 us
(``wake_trim.txt`` of the same run). Over the 31 codes the settled output moves 64 mV, about 2 mV a
code. The trim register raises the sequencer to 38 flip-flops and 138 cells. In power-down their
leakage takes the macro's supply current from 1.62 uA before the trim to 3.46 uA at ff_1p32V_105C
(table above), and the clock they take while regulating is part of the quiescent current.

The stock OpenROAD flow places and routes the sequencer in 94.08 x 90.72 um with 202 cells and fill
(``signoff sim signoff/ldo.toml flow`` at commit 7342dd5, routed layout). Timing is checked with one
corner's Liberty loaded at a time and a 5 % derate on cell and net delays.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Route violations
     - 0
   * - Worst setup or hold slack, slow corner (1.08 V, 125 C)
     - 0.311 ns
   * - Worst setup or hold slack, fast corner (1.32 V, -40 C)
     - 0.101 ns

Main curves
-----------

Every curve is written by ``make curves`` from its own ``signoff sim`` runs, with the macro
extracted, and names its commit at the foot. The load transient is from commit c8ca4b8 and the other
curves from 5f14517, whose circuits and layout are those of commit a1a5fcf, before the trim string.
They were not run again with it. At code 16 the worst figures of the step, loop, PSRR and wake rows
moved by 1.8 mV of step, 6.5 degrees of margin (up), 0.9 dB of PSRR and 0.7 us of wake-up (sooner)
against the CI run of a1a5fcf. The mismatch histogram plots the 200 samples of the
CI run named under Electrical characteristics, untrimmed and trimmed.

.. figure:: curves/step.png

   Load transient at the four corners.

.. figure:: curves/line.png

   Line transient at 0.5 mA at the four corners. The falling supply edge gives the larger excursion.
   On the rising edge the clamp's feedforward lifts the gate a little ahead of the supply, so the
   output dips by about as much as it first rises.

.. figure:: curves/loop.png

   Loop gain and phase at no load and at 0.5 mA, typical and the corner with the least margin at
   10 pF.

.. figure:: curves/psrr.png

   Supply rejection at 0.5 mA. It falls to -1.0 to -1.5 dB near 3.5 to 5.6 MHz at every corner.

.. figure:: curves/wake.png

   Wake-up from power-down with the sequencer, PD falling at 1 us.

.. figure:: curves/mismatch.png

   Output error of 200 mismatch samples at ss_1p08V_m40C, untrimmed against the corner's nominal
   and trimmed against 0.900 V.

.. figure:: macro.png

   The drawn macro, from ``layout/ldo_top.py``: the logic channel and the small blocks in a column on the
   left, the channel of Metal4 verticals, and the core on the right with the three supply straps over
   the pass array.

Integration notes
-----------------

- PD must be held high while VDD ramps. The chip's power-on reset normally does this. The sequencer
  is reset by PD and its clock is gated off, so every output stays low until PD falls, and the pass
  gate is held at VDD.
- The IBIAS pin sits on a cascoded NMOS diode. The bias source must deliver 2 uA with the pin up to
  0.79 V at 1.08 V, ss and -40 C, which leaves it 0.29 V below VDD (``make crossings``, bias table,
  schematic).
- VSENSE must be tied to VOUT at the load. The divider, both suppressor differentiators and the loop
  sense there, and about 2.5 pF of differentiator and divider capacitance hangs on it.
- The load-step figures assume 0 to 0.5 mA with 1 us edges into 10 pF of domain capacitance. Faster
  edges are not characterised. The line figures assume the supply stepped between 1.08 and 1.32 V with
  1 us edges at 0.5 mA.
- PG rises once the output has passed the comparator's rising trip and the sequencer has seen it for
  16 clocks. It falls 8 clocks after the output has fallen below the falling trip, which lies at
  0.809 V or above in every mismatch sample (table above), so PG can stay high with the output up to
  41 mV below the window. A drop of PG_RAW shorter than 8 clocks (0.8 us) leaves PG high, and the
  specified load step (worst droop 0.874 V) never reaches the trip.
- In a supply dip below dropout the gate clamp holds the pass device at about 0.07 to 0.11 V of
  headroom, so the output follows the supply down by that much more (0.787 V at worst for a dip to
  0.90 V). When the supply returns, the clamp's feedforward lifts the gate with it, and the output
  stays at or below 0.929 V (``brownout`` bench, table above). PG falls in such a dip only where the
  output goes below the comparator's falling trip. Where the lowest output stays between that trip
  and 0.85 V (up to 0.828 V in the table above), PG stays high. Where PG falls, it returns after the
  supply does. The sequencer keeps SS_RELEASE, so the output recovers without a new ramp.
- When PD rises, PASS_OFF turns on a pull-down on VOUT one inverter ahead of the pass gate's pull-up,
  so the Miller capacitor's kick is absorbed. At no load the output stays at or below 0.907 V
  (``kick`` bench), where it reached 1.009 V at ss, 1.08 V and -40 C without the pull-down. VOUT is
  held at VSS throughout power-down and the bias wait, and the domain is discharged by the macro.
- The output rises by 8.4 to 15.9 mV/mA as the load falls (load regulation, above). The OTA's finite
  gain (36 to 43 dB) over the gate's swing from full load to none sets most of it, and the gate clamp's
  feedforward copies add a few mV at no load, where the gate sits near VDD.
- VDD, VSS and VOUT are TopMetal1 straps across the macro's whole height. A chip's TopMetal2 grid lands
  on them with TopVia2 where it crosses (``define_pdn_grid -macro -cells ldo_top``, as in the
  integration run of the README). The LEF obstructs each layer only where the macro draws on it and
  leaves TopMetal2 free. The wiring from the straps to the pass devices is 0.83 ohm in sum (``make
  rules``), so the regulator loses about 0.4 mV of headroom to it at full load.
- VOUT needs a supply net of its own in the chip's grid, since no standard-cell pin pattern matches it.
- The inputs carry their gate areas in the LEF (80 um2 on VREF, 10 um2 on IBIAS, 0.2 to 0.5 um2 on the
  logic pins). Long routes into them need the chip's antenna repair or a diode beside the pin.
- The sequencer's layout from the stock flow brings its supplies out as TopMetal1 straps with no ring,
  which the chip's top level connects from above.
- The supply gain peaks at +1.1 to +1.6 dB near the loop's unity-gain frequency (3.5 to 5.6 MHz), so
  supply noise there reaches the domain unattenuated.
- The noise of the macro was not simulated, and no figure here covers it.

Real-number model
-----------------

``model/ldo_model.sv`` is a real-number SystemVerilog model of the whole macro with the sequencer
inside. It runs at a fixed 1 ns step in Icarus, and takes its parameters as plusargs from
``model/model_parameters.py``, which simulates the blocks at one corner, each from its own cell of
the macro's layout, extracted: the core through its ports (pass device sweeps, the pass gate's
pull-up with PD high, the OTA's transfer and output curves, capacitances by AC, the suppressor under
steady output slopes and slope steps), and the bias, soft-start, power-good and output-capacitor
blocks alone. The domain capacitance is the step row's. The extraction stops when the comparator does
not switch or a stage's response is no first-order lag. Its equations are these:

- The pass device is an EKV transistor, forward less reverse current, with channel-length modulation,
  so its gm and gds follow the current and it enters triode at low dropout.
- The OTA is a transconductance limited by tanh to its own source and sink currents, with an output
  conductance and a first-order lag. It regulates to the lower of VREF and the soft-start ramp.
- Each suppressor stage turns the output slope into an exponential current around its standing value,
  limited softly at its measured clamp. Stage A's pull-down and stage B's pull-up act on the pass gate,
  and the bleed moves both ways around its standing current. Below its diode's threshold the bleed
  turns off along a fitted logistic curve. Each current follows its target with the
  rise and fall lags measured on the core.
- The gate and output nodes are coupled by the Miller capacitor and are stepped together, linearly
  implicitly.
- While PASS_OFF is high the pass gate is pulled up and VOUT pulled down, the latter as an NMOS with
  its gate at VDD, fitted from the core's output current with PD high less that with PD low.
- The bias level rises after BIAS_EN with its measured delay in the whole macro, the ramp rises at its
  measured slope after SS_RELEASE, and power good compares the divider tap with its two measured trips
  and follows after the comparator's measured response time.
- The OTA's input is the feedback ratio of the trim code held by the model's own sequencer, times
  VSENSE. The 32 ratios are read from the core regulating at 0.5 mA, one operating point per code, and
  are passed as ``feedback_ratio_00`` to ``feedback_ratio_31``. The power-good tap does not move with
  the code.

The model's settled output at 0.5 mA, after a wake-up with the code on TRIM_IN, is printed beside the
extracted core's output at the same code by the ``model`` bench of the CI run named under Electrical
characteristics. No row holds these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model
     - Transistors
     - Model less transistors
   * - tt_1p20V_27C
     - 0
     - 0.867894 V
     - 0.867920 V
     - -0.026 mV
   * - tt_1p20V_27C
     - 16
     - 0.899847 V
     - 0.899870 V
     - -0.023 mV
   * - tt_1p20V_27C
     - 31
     - 0.932033 V
     - 0.932049 V
     - -0.016 mV
   * - ss_1p08V_m40C
     - 0
     - 0.867147 V
     - 0.867165 V
     - -0.018 mV
   * - ss_1p08V_m40C
     - 16
     - 0.899064 V
     - 0.899066 V
     - -0.002 mV
   * - ss_1p08V_m40C
     - 31
     - 0.931187 V
     - 0.931165 V
     - 0.022 mV
   * - ss_1p08V_105C
     - 0
     - 0.867979 V
     - 0.867995 V
     - -0.016 mV
   * - ss_1p08V_105C
     - 16
     - 0.899915 V
     - 0.899900 V
     - 0.015 mV
   * - ss_1p08V_105C
     - 31
     - 0.932015 V
     - 0.931971 V
     - 0.044 mV
   * - ff_1p32V_105C
     - 0
     - 0.867231 V
     - 0.867253 V
     - -0.022 mV
   * - ff_1p32V_105C
     - 16
     - 0.899098 V
     - 0.899119 V
     - -0.021 mV
   * - ff_1p32V_105C
     - 31
     - 0.931368 V
     - 0.931384 V
     - -0.016 mV

The model is held to the transistors on the undershoot of the load step at every corner, within 20 %,
and its power good must come. Powered down at no load, its output must stay at or below 0.95 V, as
the transistors' must. It also prints its own time from PD falling to PG, which is 4.33 to 4.53 us
over the four corners against 4.20 to 5.10 us on the transistors with the macro extracted (``model``
and ``wake`` benches, same CI run). No row holds the model's wake-up time.
It is valid for load edges of about 1 us at the supply of the corner whose parameters it was given.
The supply reaches it only through the pass device, so it gives no supply rejection of the OTA or the
bias. Mismatch and noise are not in it. At the small output slopes (0.01 to 0.2 V/us) the fitted
stage currents differ from the core's by up to about 20 % for the bleed and 39 % for the gate's
pull-up at ss_1p08V_m40C (``model`` bench on commit c148e3d, before the clamp), because stage B's one
gain serves both and each direction has one exponential. The gate clamp is not in it either, so it does not describe
a supply dip below dropout or the clamp's feedforward on a supply edge. During a supply ramp it keeps
its outputs in the right state (power-down, PG low), but its currents there are not fitted.
