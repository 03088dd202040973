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
     - The sequencer raises a fast line for the first 16 of 38 settle cycles, which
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
