.. ============================================================================
.. design_review.rst    review findings on the plan and their coverage
.. ============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before design by reviewers who had only the requirements
and the plan. Each finding below holds a failing case that was worked through
by hand, the fix taken into the design, and the bench or run that covers it.
The coverage column names the sign-off row or the recorded run.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With the differential gain from U to Y at 1 and Y resting at 0.71 U,
       Y carries 1.41 times the input modulation. It clips at m = 0.71 and the
       expander gives 3 dB of passband gain.
     - An injection cell adds B = 0.41 U to each Y node. Every state then has
       the input's modulation index, and unit output devices give 0 dB.
     - function_typical (gain_db at tt), noise bench THD at m = 0.5 to 1,
       distortion rows
   * - R2
     - medium
     - PMOS correction devices of 3,500 um2 give a sigma of 0.42 to 0.46% on
       their transconductance ratio, so all 30 samples pass 40 dB only about
       60% of the time.
     - NMOS correction devices of about 2,000 um2 each.
     - cmrr_mismatch (30 samples)
   * - R3
     - medium
     - 15 pF of PMOS correction gates with a 40 nA tail put the loop's unity
       crossing near 5.5 kHz and leave 2 dB of CMRR margin.
     - NMOS correction devices, a PMOS-input OTA and an 80 nA tail.
     - cmfb_phase_margin (with the 50 Hz loop gain printed), cmrr
   * - R4
     - medium
     - cm_ctrl parked at VDDA must slew 0.7 V onto 15 pF from 40 nA, which
       takes longer than the bias phase.
     - cm_ctrl parks at VSS, the tail is 80 nA and the bias phase is 12 cycles.
     - wakeup_time and wakeup_error at the slow corner
   * - R5
     - medium
     - Low passives at 0 C give a mid-scale cutoff of 1.34 kHz, close to the
       1.4 kHz limit, and the ss and ff model sections keep R and C nominal.
     - The nominal cutoff is centred near 0.97 kHz and the corners set res and
       cap. The passive-against-temperature crossings are run outside CI.
     - cutoff, crossing runs in the design notes
   * - R6
     - medium
     - A supply ramp with PD low leaves the sequencer in any state, so READY
       can rise before bias and precharge.
     - The supplies must ramp with PD high (a datasheet rule). The wakeup bench
       ramps under PD.
     - wakeup bench; sequencer bench (not built yet)
   * - R7
     - low
     - With Y clipping at m = 0.71 the dynamic range is at most 55 to 57 dB.
     - R1 restores the full swing.
     - dynamic_range (stretch)

2. Findings of the second review
--------------------------------

A second reading of the plan found the two cases below. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - medium
     - The compressor's quiescent current follows the PTAT fixed line. At the
       slow corner a 20 nA line falls to about 16 nA, while a full-scale input
       still swings 20 nA per side, so the compressor clips above m = 0.81.
     - The fixed line is 13 nA a unit and the compressor rests at two units
       (26 nA typical, about 21 nA at the slow corner). The common-mode
       reference, the precharge replicas and B scale with it.
     - noise bench THD at m = 1; a slow-corner run near m = 1 (design notes)
   * - S2
     - medium
     - Precharge sets both A nodes and both Y nodes equal, so a static
       differential input must settle from zero within the 32 settle cycles.
       At 0.77 kHz the Butterworth step leaves about 4% of the step at READY.
     - The sequencer raises a fast line for the first 15 of 42 settle cycles, which
       doubles every trimmed weight current and so doubles the cutoff without
       moving the quiescent states. The wakeup bench runs static inputs at
       m = 0, +0.9 and -0.9.
     - wakeup_error at every corner

3. Review of the changes to the plan
------------------------------------

The changes made during design (the 13 nA fixed unit and 26 nA signal level,
the fast line that doubles the trimmed currents during settling, the E+ drain
rail with its cascode line, the doubled OTA tail and the sense replica
cascodes) were given, with the specification alone, to a reviewer who had no
part in them. The review was done by reading and arithmetic only. Its findings
are below. Several of them had already been met by the block design, which the
reviewer did not see.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - medium
     - At the slow corner an E- sense diode of standard-threshold PMOS sits
       below the drain rail, so the E- cascode falls into triode and the E-
       weights read 2 to 8% low.
     - The E- mirror uses pfet_01v8_lvt (V_SG 0.54 to 0.60 V at the slow
       corner), which keeps the cascode in saturation.
     - cutoff and thd at the slow corner
   * - C2
     - medium
     - A standard-threshold PMOS input pair of the OTA has no headroom at
       1.62 V and 0 C with the doubled tail.
     - The pair is four parallel pfet W=4 L=4 a side. The tail keeps 0.17 V
       at the slow corner, which is small but in saturation.
     - cmfb_phase_margin and cmrr at the slow corner
   * - C3
     - low
     - In fast mode at the slow corner the PMOS source that feeds the casc
       stack keeps only 0 to 40 mV above saturation, so casc and the rail can
       sag while the filter settles.
     - None yet. The wake-up error at the slow corner shows the effect if it
       is there.
     - wakeup_error at the slow corner
   * - C4
     - low
     - At the slow corner U is 21 nA against a 20 nA input swing, so a static
       full-scale input drives Y down to about 0.2 nA.
     - None beyond the 26 nA level. A full-scale tone must not clip.
     - full_scale_thd (own row, THD at m = 1)
   * - C5
     - low
     - When fast falls, a skew between the trimmed source and sink lines puts
       a net charge on every state node (about 1.8% of Y for each microsecond
       at the slow corner).
     - The trimmed lines settle to 0.5% in 50 to 100 us. The wake-up bench checks
       static inputs at m = 0 and +/-0.9 on each output at every corner.
     - wakeup_error
   * - C6
     - low
     - The supply-current row has no stated window, and precharge adds about
       0.6 uA for 244 us.
     - The row is read from 1 to 2 ms after READY, with the clock running.
     - supply_current

4. Findings of the corner and mismatch review
---------------------------------------------

The first cut was run at the locked corners, with 30 mismatch samples at each
of them, and at four crossings of the ranges, all on the schematic. The
findings below are those runs' figures. Each fix was made at its cause in the
circuit, and no row or window was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - At ff, 1.98 V, 70 C with high R and C the output common-mode shift
       is 1.14% (limit 1%). With the tone on, the common-mode mean rises and
       carries a 400 Hz term, both second order in the signal.
     - The E- chain's gain moved with its current. Wide-swing cascoded
       mirrors and one shared mirror for the self and cross terms (design
       notes 1.10, 1.11 and 1.14). The crossing is a fourth corner,
       ff_hot_high, of the project's configuration.
     - cm_shift at ff_hot_high and every corner
   * - M2
     - medium
     - The cutoff reaches 743 Hz at ff_hot_high and 1331 Hz at ss, 1.62 V,
       0 C with low R and C, inside 0.7 to 1.4 kHz but with 5 to 6% left.
     - None in the circuit. Both crossings run every row or bench (the
       first in CI, the second in the crossing runs).
     - cutoff at ff_hot_high; make crossings (section 7 of the design
       notes)
   * - M3
     - medium
     - The passband gain is -0.85 dB at tt against a limit of -1 dB, from a
       differential leak of about 0.07 I0 in integrator 1.
     - The leak came mostly from the E- mirror chain (design notes 1.10).
       Cascoded mirrors, two-unit lifts and a W=16 L=4 unit give 0.003 to
       0.010 I0.
     - function_typical; integrator bench (dm_leak)
   * - M4
     - medium
     - The output common-mode shift is 0.97% at the slow corner.
     - As M1.
     - cm_shift
   * - M5
     - medium
     - Under mismatch the rejection is 41.6 dB at fast and 42.5 dB at tt
       (sample 14), limited by the 42.4 to 44.2 dB of loop gain at 50 Hz.
     - Doubled sense swing, larger sense and reference devices, two-high
       correction stacks (design notes 3.4 to 3.7).
     - cmrr_mismatch at tt, slow and fast
   * - M6
     - low
     - The differential gain under mismatch spreads with a sigma of 8 to
       11% of its mean, from 8 um2 translinear devices and mirrors.
     - Shared E- mirror and a W=16 L=4 unit (design notes 1.11). 4.3% at tt,
       above the 3% aim.
     - gain_spread (stretch)
   * - M7
     - low
     - The output noise is three times the plan's estimate and its sources
       were not known.
     - The noise bench ranks the ten largest device totals. The E- NMOS
       mirror leads (design notes 5.2).
     - dynamic_range (stretch), noise bench log

5. Review of the changes to the common-mode loop
------------------------------------------------

The change to the common-mode loop (cm_sense diodes at U with two fixed
sinks, four-unit diodes, an 8-a-side sense mirror and OTA pair, two-high
correction stacks and a smaller tail) was given, with the specification alone,
to a reviewer who had no part in it. The reviewer worked by arithmetic and
scratch ngspice decks with ideal bias sources. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - low
     - The phase margin falls to 57 degrees at ss, 1.62 V, 70 C, under the
       60 degrees aimed for (the limit is 45), because cm_sense has half the
       transconductance and twice the capacitance.
     - The tail is 5 units, which gives 60.7 to 66.7 degrees at every corner
       and crossing (design notes 3.7).
     - cmfb_phase_margin at every corner; make crossings (ss_hot_high)
   * - L2
     - low
     - The wire-load estimates of cm_sense and sense were not raised,
       although their fan-out doubled. Each added 0.5 pF costs 2.5 to 3
       degrees.
     - 100 fF on cm_sense and 40 fF on sense until the blocks are drawn.
     - cmfb_phase_margin
   * - L3
     - medium
     - At the slow corner U is about 21 nA, so a full-scale input leaves the
       input diode with about 1 nA, and the spread of U under mismatch (9% in
       the reviewer's 30 samples) cuts it off in about half the parts. This
       was so before the change (design review C4).
     - None yet. The full_scale_mismatch row (stretch) runs the 30 samples
       at slow: 8 of them are above -30 dB (worst -21.2 dB). In the worst
       samples the states rest 10 to 20 mV low, so the output trough clips,
       and in one an input diode also nears cut-off (design notes 3.8).
     - full_scale_thd at every corner; full_scale_mismatch (stretch) at
       slow; open

6. Review of the changes to the integrator
------------------------------------------

The change to the integrator (W=16 L=4 translinear unit, two-unit lifts, a
self unit sharing one cascoded mirror of gain 2 with the cross unit, 23-unit
capacitors, retuned precharge ratios) was given, with the specification alone,
to a reviewer who had no part in it. The reviewer worked by arithmetic and
scratch ngspice decks of one cell with ideal bias and held state nodes.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - medium
     - At ff, 1.98 V, 70 C the pcas stack leaves the PMOS mirror units 0.13 V
       of V_SD at rest and 0.005 V at a state ratio of 50, so the mirror
       tops out near 10 I0. At m = 1 the ratio of the Y states stays under
       0.02 for about 9% of each period, and the missing pull-down raises
       the state floor. Nothing below m = 0.7 is affected.
     - None. The proposed fix (pcas top diodes back to L=20 with the
       cascodes at W=4 L=4) raises the differential leak of integrator 1
       from 0.003 to 0.021 at fast (design notes 1.17), which costs
       passband gain at every level to win range above m = 0.7.
     - full_scale_thd at fast and ff_hot_high, which holds m = 1 within
       its limit there
   * - G2
     - medium
     - A mismatch between the two sides' shared mirrors (sigma of the gain
       0.137 in 16 scratch samples) turns the common-mode state into a
       differential term, because the self term now also passes through the
       mirror. The old cut had a coefficient of the same order.
     - None in the circuit. The rejection under mismatch is judged on 30
       samples at tt, slow and fast. Larger mirror units would reduce it.
     - cmrr_mismatch


7. Review of the change to the trim range
-----------------------------------------

The change to the bias mirror (a 5-unit input stack, 6-unit trimmed and fast
bases, so that the trim spans 0.6 to 1.3 times mid-scale in steps of 10%) was
given, with the specification alone, to a reviewer who had no part in it. The
reviewer worked by arithmetic and scratch ngspice decks of the cell with an
ideal reference current, over the codes, fast mode, enable, power-down and 60
mismatch seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - medium
     - The first steps (7/6 and 8/7) are wider than 12%, so a part whose
       mid-scale cutoff lies at 1325 to 1343 Hz or 1514 to 1567 Hz has no
       code within 6% of 1 kHz. The old trim had no gap up to 1590 Hz.
     - None. In the trim conditions (27 C, 1.8 V) the mid-scale cutoff
       spans 730 to 1208 Hz over the corners, below both gaps. A uniform
       3-bit trim cannot reach both 1.29 times and steps of 12% at once.
     - trimmed_cutoff (stretch) at every corner
   * - T2
     - low
     - At ff_hot_high the best code is the last one and leaves 0.6% to the
       6% limit. The sigma of the code-7 current under mismatch is 2.76% at
       tt, so some parts miss at that corner.
     - None. The row is a stretch row judged on the nominal part.
     - trimmed_cutoff (stretch)
   * - T3
     - low
     - The fraction device of the fixed line at L=10 carries 0.60 of a unit,
       not 0.5, so the fixed line rose by 0.58% at tt.
     - L=10.5, within 0.17% of the old fixed current (design notes 2.7).
     - every row of the filter configuration

8. Review of the change to the compressor
-----------------------------------------

The change to the compressor (a half-unit diode and sense replica, a two-unit
lift, design notes 1.18) was given, with the specification alone, to a
reviewer who had no part in it. The reviewer ran operating points of the core
at slow, tt and fast with the old and new compressor, device sweeps of W=8 L=4
and W=16 L=8 against a unit at four corners, and the response and cmfb_loop
benches at slow, the wakeup bench at ss_hot_high and part of the cmrr bench at
tt. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - high
     - The states settle 0.9 to 2.2 mV above their precharge levels, and the
       wake-up error reads 1.08% at ss_hot_high against 1%.
     - Replica ratios 33/8 and 34/16 (design notes 1.19).
     - wakeup_error at every corner
   * - K2
     - medium
     - The half unit is made by width. At equal V_GS it carries 0.488 to
       0.498 of a unit, which raises the input weight by 0.4 to 2.4% and
       accounts for part of the move in cm_gain and gain.
     - None. Length scaling reads 0.65 to 0.70 of a unit. The ratio and its
       share of the move are recorded in design notes 1.18.
     - integrator_cm_gain, function_typical, function_corners
   * - K3
     - medium
     - The worst CMRR sample under mismatch fell from 44.3 to 41.8 dB at slow.
     - None. A run by device shows the correction sinks set the common to
       differential part and the diode adds 4e-6 for 1% (design notes 3.9).
     - cmrr_mismatch at tt, slow and fast
   * - K4
     - medium
     - The pending row of integrator_cm_gain and the notes that call the row
       out of reach are stale once the row is met.
     - Row removed from the pending list, design notes 1.16 and 5.6 and the
       datasheet tables follow the change.
     - log_integrator configuration, pending list
   * - K5
     - low
     - The integrator bench still builds its input and feedback nodes from
       bench subcircuits, which once read another threshold (design notes
       6.2).
     - The fixtures are plain kit instances. Both forms give the same figures
       to five digits (design notes 6.2).
     - integrator_cm_gain
   * - K6
     - low
     - The sense replica's V_DS sits 59 to 62 mV under the diode's, so U
       settles about 0.3% high.
     - None. The error is 0.3% of U and moves every state alike.
     - cm_shift, function_corners
   * - K7
     - low
     - The change was first reported without every row, and with an old
       figure of the output common-mode shift at slow.
     - Every row comes from one sign-off run in the datasheet tables.
     - every row of the filter configuration
   * - K8
     - none
     - Headroom at full scale at slow, supply current, loop margin and cutoff
       at slow are unchanged.
     - None.
     - supply_current, cmfb_phase_margin, cutoff

9. Review of the IP as built
----------------------------

The whole IP as built at commit 1653c9d (netlists, benches, layout, model,
logic and flow) was read by a reviewer who had no part in it, with short
decks where a finding needed a figure. The findings and what was done with
each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Seven model parameters (reference start-up, injection, precharge
       ratio and four supply currents) were typed-in typical values at every
       corner. At tt the model's quiescent output read 26.25 nA against
       27.57 nA, its start-up about 78 us against 14.5 us, and at fast its
       power-down current 0.21 nA against 3.92 nA.
     - Block runs of the model bench give every parameter, with a wake deck
       for the start-up, the precharge levels and the supply by phase, and
       the state ratios read from the decks (design notes 8.7 to 8.9). The
       typed values serve only the sequencer bench.
     - model_cutoff, model_quiescent (new row, 3%)
   * - R2
     - high
     - The planted circuit fault that was meant to move the model edited the
       core's wiring, which the model's block decks do not use, so the
       model stayed at 925 Hz while the transistors moved to 758 Hz.
     - A second circuit fault puts a trim unit of the bias mirror under the
       wrong switch, a leaf cell that the block decks share with the core.
       The model's cutoff moves with the transistors' (design notes 8.10).
     - cutoff at slow, ff_hot_high and ss_hot_high, for the fault
       trim_unit_on_trim1
   * - R3
     - high
     - In power-down only the injection line was clamped. After a wake-up
       the expander cascode line and the drain rail floated, and OUTP at
       fast still carried 26 nA 100 us and 5.2 nA 290 us after PD rose.
     - Both lines are pulled to ground while bias_en is low, and the wakeup
       bench judges every power-down interval (design notes 4.6).
     - powerdown_current (worst interval), powerdown_output (new row, 1 nA)
   * - R4
     - medium
     - The function and distortion benches printed their figures when READY
       had not risen before the clock stopped.
     - Both withhold their figures then (design notes 4.7).
     - function_typical, function_corners, thd, cm_shift
   * - R5
     - high
     - At ff, 1.98 V, 0 C with low R and C every whole-IP transient ended in
       a time reversal of the Icarus shim, so no row was judged there.
     - A 1 us output delay of the d_cosim model (design notes 4.5). The
       point is the crossing ff_cold_low.
     - make crossings (design notes section 7)
   * - R6
     - low
     - Integrator 1's half line drew about 8 nA with its damping off.
     - The half source's gate is a port, tied off in integrator 1 (design
       notes 6.9).
     - supply_current
   * - R7
     - medium
     - The junction of each state's p-well pocket to its deep n-well (about
       0.35 pF) was in neither netlist.
     - Not possible as a matched device, because the PDK has no pw2dn device
       that Magic extracts. Magic extracts 147 fF of it, and the core carries
       the other 207 fF as an estimate (design notes 6.7).
     - cutoff at ff_hot_high, pending item pocket_junctions
   * - R8
     - medium
     - Every port of the drawn integrator was a label inside the cell, 18
       of them under the metal4 bus.
     - Ports are metal2 pins on the bottom edge (design notes 6.8).
     - DRC and LVS of the log_integrator configuration
   * - R9
     - low
     - Four matched groups had no end dummies, and the cross units were not
       common-centroid with their lift diodes.
     - Dummies added. The cross units keep their one-row offset, because
       split units move the integrator row by up to 2.3% (design notes
       6.10).
     - LVS of the log_integrator configuration, integrator_cm_gain
   * - R10
     - low
     - Metal3 covered 0.614 of the cell and 0.896 of the capacitor array
       against 0.60.
     - The capacitor columns stand apart, 0.590 over the cell. The array
       keeps 0.875, because its bottom plates are metal3 (design notes
       6.11).
     - recorded run of the layout script
   * - R11
     - medium
     - The dynamic range, the gain spread and full scale under mismatch
       miss their stretch limits, and 76% of the output noise is flicker of
       integrator 1's E- NMOS mirror.
     - A split of the E- mirror gave 2.2 to 2.4 dB and left the spread
       rows where they were, at 40 nA of supply and a thinner wake-up
       margin, so it was not taken. The attempts are recorded (design notes
       1.20, 3.8, 5.2 and 5.4).
     - dynamic_range, gain_spread, full_scale_mismatch (stretch rows,
       pending)
   * - R12
     - low
     - The datasheet gave no output current at rest, which sits at 23 to
       34 nA a side, not at the input's 20 nA.
     - New row and pin description.
     - output_rest_current (new row)
   * - R13
     - low
     - The model records showed THD of -210 dB and no common-mode shift,
       which read as figures of the circuit.
     - The table is titled as a check of the model's numerics only.
     - make model-records
   * - R14
     - low
     - The model's error at READY (0.23%, 0.18% with the block runs) is
       far under the transistors' (0.69%) at tt.
     - None. The model holds no kick when fast falls (design notes 4.4),
       and no row judges the model's wake-up error.
     - none

10. Review of the power-down, co-simulation and cell changes
------------------------------------------------------------

The changes made for the findings of section 9 (the power-down clamps, the
power-down windows of the wakeup bench, the READY guard, the co-simulation
delay, the half line's port, the redrawn integrator and the pocket estimate)
were given, with the specification alone, to a reviewer who had no part in
them. The reviewer ran the wakeup, distortion and function benches at the
five corners of the filter configuration and at ff_cold_low, the wakeup
bench with the old co-simulation delay, the function bench with bias_en held
low, the model bench at three corners, the cmrr bench with 30 samples at
slow, the integrator configuration, and small decks for the clamp leakage,
the half line and the power-down windows. The noise, trim, full_scale,
sequencer and flow benches were not run. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - medium
     - ff_cold_low, the only point where the co-simulation broke, was kept
       outside CI, so losing the delay would still pass CI. With the old
       1 ns delay the wakeup bench there is void, and at fast it runs clean.
     - ff_cold_low is a corner of the filter configuration.
     - every row at ff_cold_low
   * - P2
     - low
     - The worst power-down supply current started from 0, so a supply of
       the wrong sign (5 nA fed into VDDA) read 0 and passed.
     - The first interval seeds the worst, and the windows sit in an
       include with known-answer cases.
     - own tests (power-down worst in both orders, wrong sign, short run)
   * - P3
     - low
     - The README, the datasheet tables and the pending list still quoted
       figures of the CI run of c167970 (wake-up error 0.95% at
       ss_hot_high, now 0.963%, power-down current 3.92 nA at fast, now
       1.39 nA).
     - Tables, README and pending list from the final sign-off run.
     - the datasheet tables
   * - P4
     - low
     - The explanation of the 1 us delay was wrong. d_cosim passes an output
       on without a cut when the step ends within the delay of it, so a cut
       came only from steps more than 1 us past an output, and a retry of
       such a step shortened by eight could still end before the output.
     - The delay is 3 us, longer than the 2 us maximum step, so no step is
       cut (design notes 4.5).
     - every whole-IP row at ff_cold_low
   * - P5
     - none
     - The clamps leak 2.6 pA at ff, 70 C. The cascode line and the rail
       settle within 35 us of bias_en at ff_hot_high. The pocket estimate's
       value and sign, the half line's idle nodes and the layout's matching
       hold. A 20 ns kick of up to 260 nA (4 fC) leaves the outputs when PD
       rises, which no row judges.
     - None.
     - wakeup_error, powerdown_output, cutoff at ff_hot_high

11. Review of the fourth-order ladder plan
------------------------------------------

The plan of the fourth-order ladder was reviewed before design by a reviewer
who had no part in it, with the specification, the biquad's design notes and
the integrator schematic. The findings below are that review's, with the run
or row of the ladder's configuration (``signoff/ilinlog_ladder.toml``) that
covers each. Their IDs are those of the review and belong to this section.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - Every state resting at U while the ladder peaks inside (x1 1.81 at
       1.16 fc, x2 1.40 at 0.88 fc) clips x2 at the slow corner above
       0.35 fc at m = 1, and x1 in a wake-up with 0.9 of full scale.
     - Each state rests above its own peak. As built the common-mode losses
       are 0.5, 2.5, 3 and 0.5 with 0, 1, 2 and 1 units of the biquad's
       injection, which puts the states at 2.38, 1.58, 1.14 and 1.04 U by
       the balance and at 2.41, 1.62, 1.18 and 1.09 U at tt on the
       transistors (design notes 10.9).
     - full_scale_thd (200 Hz) and full_scale_thd_fc (0.8 fc) at m = 1,
       every corner
   * - L2
     - high
     - With the biquad's schedule and a fast line of twice the current an
       ideal ladder is 2.35% of full scale from its final value at READY at
       slow, against 1%.
     - The ladder's line runs at five times its rest value while fast is
       high (three more input units of ladder_bias), which leaves at most
       0.31% on an ideal ladder over cutoffs of 700 to 1400 Hz (design
       notes 10.8).
     - wakeup_error, m = 0 and +-0.9, every corner
   * - L3
     - high
     - A supply row of 2.0 uA against the specification's 1.0 uA; the first
       count gave 1.07 uA at tt.
     - The ladder's trim line runs at 2/3 of the biquad's I0 (ladder_bias),
       with capacitors of 12 and 28 units, and the row is 1.0 uA at tt.
     - supply_current
   * - L4
     - medium
     - Lift poles of 10.6 to 23 kHz with 8 to 10 gates at 5.66 nA raise the
       Q of the 1.31 pair to 1.8, peak the passband by 1.3 dB and move the
       cutoff up 12%.
     - The common-mode loss is set by the E- mirror's output count, so no
       lift carries more than six gates, and every state's lift has four
       unit diodes at twice the line (design notes 6.14 and 10.4).
     - peaking and cutoff, every corner; crossings
   * - L5
     - low
     - The four integrator cells need 0.55 to 0.58 mm2 with their dummy
       rings, against a budget of 0.5 mm2.
     - Budget 0.6 mm2. The drawn cells take 0.575 mm2.
     - cell sizes of ``signoff/ladder_integrators.toml`` (design notes 6.12)

12. Review of the ladder as designed
------------------------------------

The ladder as designed (the ladder_bias line at 2/3 of I0, the integrator
variants with their common-mode losses set by the E- mirror's output count
and four-unit lifts, the injections, the precharge levels and the fast line
at five times its rest value) was given, with the specification alone and
the netlists of the change, to a reviewer who had no part in it. The
reviewer ran small ngspice benches of the transistor core with the first
capacitor cores of 12 and 28 units on the schematic, with the controls as
PWL sources in place of the sequencer. The extracted layout, the 200 Hz
tones, noise, the common-mode loop's phase margin, mismatch beyond four
seeds, area and CI time were not checked. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - high
     - With 0.9 of full scale the error at READY misses 1% at five of six
       corners (-2.27% at slow, +2.2% at fast). When fast falls the two
       ladder lines settle with different time constants, so every state
       sees a common-mode imbalance for about 15 us, which multiplies the
       differential state, and the output steps by 4 to 9% and rings.
     - Not fixed in this work. A fast exit that steps each state's sources
       and sinks with one time constant, or a differential precharge, is
       the way the review and design notes 10.3 and 10.11 point to.
     - wakeup_error, open in the pending list
   * - N2
     - high
     - The reviewer's AC bench read the cutoff at 639 Hz (ss, 1.62 V, 70 C,
       high R and C), 666 Hz (ff_hot_high) and about 656 Hz (slow), and
       849 Hz at tt, with the 12 and 28 unit cores.
     - The cores are 11 and 27 units (design notes 10.10). The sign-off
       response bench reads the cutoffs of the README's ladder table; it
       read 907 Hz at tt with the first cores where the reviewer's bench
       read 849 Hz, and that difference was not traced.
     - cutoff, every corner
   * - N3
     - medium
     - With mismatch at tt and no input two of four seeds put the output
       21.3 and 18.4 nA off (47 and 40% of full scale), because the common-
       mode loss is the difference of the E- mirror's output and input, and
       integrators 2 and 3 multiply the unit mismatch by 3.5 and 4.
     - Not fixed in this work. Larger E- mirror units or a lower loss with
       more injection would reduce it, and no row judges the offset yet.
     - pending item ladder_mismatch_offset
   * - N4
     - low
     - ladder_bias draws 51.8 nA, not the 28 nA of the first budget, and
       the integrators 316 nA with their E+ current.
     - Budget corrected in design notes 10.7. The supply row holds.
     - supply_current
   * - N5
     - low
     - The common-mode gain from input to x4 is 0.27, not 0.13, and the
       common-mode poles are 0.46, 1.16, 2.43 and 2.85 wc.
     - The notes quote the measured 0.28 (design notes 10.6).
     - printed by the response bench

13. Review of the lag of the trimmed source line
------------------------------------------------

The lag of the trimmed source line (the cell trim_line_delay between the DAC
diode's line and every trimmed PMOS source) and the wakeup bench at a static
full-scale input were given, with the specification alone and the netlists
of the change, to a reviewer who had no part in them. The reviewer ran the
wakeup bench at the six corners and three crossings, and scratch copies of
it and of the core with the cell removed, at other inputs and trim codes,
with AC and .noise decks. Mismatch samples, the other benches, the ladder
and a full sign-off run were not part of the review. W1 is the fault that
led to the change.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - With a static full-scale input (m = +1 or -1) the error at READY read
       1.08% at ff_hot_high and 1.11% at ff, 1.62 V, 70 C, high R and C.
     - trim_line_delay cancels the kick when fast falls (design notes 5.8).
     - wakeup_error at m = 0 and +-1, every corner
   * - D1
     - low
     - The comments gave the cell the sink line's lag of about 3 us. It lags
       the DAC diode by 6.5 to 9.6 us, as long as the E- mirrors, and the Y
       states step 1.65 mV up when fast falls.
     - Comments and design notes 5.8 give the measured lags.
     - wakeup_error
   * - D2
     - low
     - ff_hot_high_lowvdd, which missed the row before the change, ran only
       outside CI, and ss_hot_high read 1.016% without the cell.
     - ff_hot_high_lowvdd is a corner of the filter's configuration.
     - every row at ff_hot_high_lowvdd
   * - D3
     - low
     - A volt on VDDA moves the differential output by 12.6 nA at 1 kHz
       against 8.6 nA before (ss_hot_high, m = +1), because 0.26 pF of the
       line to VSS sits behind 2.9 MOhm.
     - None. The specification sets no supply-rejection row (design notes
       5.8).
     - none

Checked with no fault: start-up and precharge levels, power-down currents,
static inputs of m = 0.5, 0.75 and -0.5, trim codes 7 and 2, the output
noise (97.5 pA with and without the cell at ss_hot_high), and the planted
fault patches, which still apply.
