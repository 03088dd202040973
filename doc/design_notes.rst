.. ============================================================================
.. design_notes.rst    design failures met, their causes and fixes
.. ============================================================================

Design notes
============

Each note gives what failed, the cause and the fix, with the run that showed
it. Runs named "scratch" were made outside the sign-off benches while the block
was designed, with ideal bias stand-ins around the block.

1. Translinear cells
--------------------

1.1 Half-width E- device
   A W=2 L=2 device meant as half a unit carried only 0.455 to 0.481 of a
   unit over the corners, from the narrow-width effect (scratch device
   characterisation). The half-weight E- device is now two unit devices in
   series with both bodies on the state node, which gives 0.499 to 0.516.

1.2 Width-scaled mirror devices
   Long-channel mirror devices scaled by width gave ratios far from the width
   ratio (W=1.41 gave 1.557 times a unit sink, a PMOS at W=0.83 gave 0.94 times).
   Ratios are now made by repeated instances or by length, and B comes from two
   PMOS of L=12.45 in series on the fixed line.

1.3 Drain conductance of the E+ devices
   With its drain at VDDA an E+ device carries 10 to 17% more current than the
   lift diode that sets its weight, whose V_DS is only its V_GS (a unit at
   V_DS 1.3 V against 0.4 V: 1.17 times at L=2, 1.11 at L=4, 1.09 at L=8, run
   dibl.sp in scratch). Every E+ weight was about 1.14 I0 against sinks of I0,
   which moved the states (A = 64 nA, Y = 36 nA) and the Q (0.885). A first fix
   enlarged the self and damping sinks to match at tt, but Q then followed the
   corner and the supply (0.650 slow, 0.705 typical, 0.760 fast), which put
   the slow corner's -3 dB point under 700 Hz once the passive corners were
   added. A longer channel does not cure it. The fix puts every translinear
   drain near the V_DS of a diode: the E+ drains run from a rail held at the
   lift level of a replica Y node by a source follower, and the E- devices and
   the expander outputs get cascodes whose gate line sits one V_GS above that
   lift.

1.4 Series halves
   Two unit sinks in series read 0.525 of a unit rather than 0.5, and a
   series pair of unit E+ devices reads 0.529 (scratch sink characterisation).
   A longer nfet than L = 20 has no model bin, so the sqrt(2) damping sink is a
   unit sink in parallel with a three-high stack of W=1 devices (L = 20, 20
   and 11.3), which reads 1.415 units in circuit.

1.5 E- mirror headroom
   With a pfet W=32 L=1 diode (V_SG 0.756 V at the slow corner) the E- cascode
   kept only 4 mV of V_DS. A wide pfet_01v8_lvt gave mirror errors of 1.5 to
   5 times, so the E- mirror is pfet_01v8_lvt W=2 L=20 (V_SG 0.54 to 0.60 V at
   the slow corner).

1.6 Expander cascode at minimum width
   An nfet W=0.42 L=20 cascode stopped the ss simulation with a model error
   (negative Pclm), so the expander cascodes are W=1 L=20.

1.7 Common-mode weights
   With the drain rail in place the quiescent states still sat 17% low (A
   42 nA for 52, Y 22 nA for 26, outputs 22.5 nA at tt, response bench and
   scratch operating points). In integrator 1 the self term and the net E-
   term added to 1.10 I0 instead of I0: the E- series pair read 0.529 of a
   unit, the E- mirror chain gained 2.10 because its PMOS output saw 1.4 V
   against 0.57 V on its diode, and the sink pair read 0.525. The precharge
   replica then set the states 8 to 9 mV above where they settled. The E- cell
   is now one unit device whose current is scaled by 1.5 (a 2:1 PMOS mirror
   with a cascode held at the diode's V_SD, then an NMOS 1:3 mirror), and the
   half weights come from a half line (a unit source into two unit diodes). The
   states now rest within 2% of A = 2U and Y = U at tt and the precharge lands
   within 0.5 mV at every corner.

1.8 Leak of integrator 1
   With exact weights the DC gain moved from -0.10 dB to -0.83 dB at tt (-1.10
   dB at the fast corner, response bench), from a differential leak of about
   0.08 I0 in integrator 1. The likely cause is that the E+ devices (V_GS near
   0.40 V) and the state devices (near 0.46 V) do not follow the same
   exponent, which gives the E- cross cell a small-signal weight unlike the
   self sink's. The old cut hid this behind its own common-mode weight error.
   Note 1.10 gives the cause that runs of one integrator alone found, which
   was mostly elsewhere.

1.9 Slow E- mirror
   An NMOS 1:3 mirror at L = 20 put a pole near 8 kHz on the state node and
   lowered f0 to 883 Hz. The mirror is W=2 L=4.

1.10 Leak of integrator 1 found
   A run of one integrator alone (integrator bench, with a split of the
   differential admittance at xp by device) gave a leak of 0.070 I0 at tt,
   nearly flat against state level (0.067 at 13 nA, 0.074 at 52 nA). Two
   thirds came from the E- chain, whose small-signal ratio sat 1.5% under its
   large-signal 1.513 because the mirror diodes' V_DS followed their current
   while the outputs' did not. A quarter came from the E+ devices (I0/2 per
   unit) and the E- device (I0) running at unlike densities, with gm/I of
   0.663 against 0.654. The rest was drain conductance. Longer mirrors (L=8)
   and wider units alone gave 0.065 I0. Wide-swing cascodes on both mirrors
   and two-unit lifts (every translinear unit at I0/2) gave 0.018 to 0.022 I0,
   and the W=16 L=4 unit then 0.003 to 0.010 I0 over the corners. The
   passband gain is -0.26 dB at tt (function bench, schematic).

1.11 Shared mirror for the self and cross terms
   With separate mirrors the sigma of gain_dm over 30 mismatch samples was
   9.9% at tt, and the E- mirror devices gave the largest terms (cmrr bench
   and a sensitivity run by device). A self unit, gated by the node's own
   lift, now feeds the same mirror of gain 2 as the cross unit and replaces
   the self sink, so a ratio error of the mirror moves only the common-mode
   loss and no longer the differential leak. The sigma fell to 6.1%, and to
   4.3% with the W=16 L=4 unit. The W=1 L=20 lift sources and sinks now give
   the largest terms.

1.12 Lift sink cascode
   A cascode on the lift sink dropped the sink's V_DS from 0.47 V to 0.14 V,
   so it returned about 4% less than I0 and the leak went to -0.04 I0
   (integrator bench, every corner). The sink keeps its drain on the state
   node, near the V_DS of its bias diode.

1.13 PMOS cascode bias at the fast, hot, high-R corner
   With W=2 L=2 top diodes in the pcas stack the PMOS mirror units sat at
   0.11 V of V_SD, in triode, and the leak swung to -0.016 I0 (integrator
   bench at ff_hot_high). The top diodes are W=2 L=4.

1.14 Output common-mode shift
   The shift came from the same E- chain as the leak of note 1.10, whose
   gain moved with its current, so a tone raised the mean of the states and
   put a 400 Hz term on them. The wide-swing mirrors and the shared mirror of
   note 1.11 cut it from 0.71 / 0.97 / 0.66 / 1.14% to 0.15 / 0.25 / 0.14 /
   0.28% at tt / slow / fast / ff_hot_high (distortion bench, schematic).

1.15 Precharge after the unit change
   With the old replica ratios the states sat 1.7 mV (A) and 1.8 mV (Y)
   under their settled levels after precharge (operating point of the core
   with pre high, and the wakeup bench). At 31 and 32 fixed units over 8 and
   16 replica diodes they land 0.4 and 0.5 mV low.

1.16 Common-mode gain read through one unit
   The integrator bench reads the common-mode gain as 0.936 to 0.940 at every
   corner, on the schematic and on the extracted cell alike, against 1 for
   the prototype. An operating-point run with a 1% step of both inputs
   (scratch run of the bench) showed the cell itself exact in log terms: the
   state voltage moved by 0.498 of the input diode's step, against 0.5 for
   A = U + F, and the node currents balanced to 0.1 pA. The loss is in the
   readout. The state is read as the current of one W=16 L=4 unit at 51 nA,
   whose slope is 40.4 mV a neper, while the input diode runs at 26 nA with
   39.1 mV. The kit's unit is not one exponential over that factor of two.
   The bench now also prints cm_gain_log, the same gain in log terms (0.993
   at every corner), and the row stays on cm_gain. A wider unit at a lower
   density does not mend it (note 5.6). Note 1.18 gives the fix.

1.17 PMOS mirror range at the fast, hot corner
   The fix proposed for the shared E- PMOS mirror's range (design review
   G1) was tried on scratch copies of the schematic netlist with the
   integrator bench, which also printed the mirror units' V_SD at rest:

   .. list-table::
      :header-rows: 1

      * - Change
        - V_SD at rest, tt / slow / fast
        - dm_leak, tt / slow / fast
      * - none
        - 0.32 / 0.45 / 0.17 V
        - 0.006 / 0.009 / 0.003
      * - pcas top diodes L=20, cascodes W=4 L=4
        - 0.52 / 0.64 / 0.38 V
        - 0.018 / 0.022 / 0.021
      * - pcas top diodes L=20 alone
        - 0.42 / 0.55 / 0.27 V
        - 0.013 / 0.016 / 0.016

   A lower pcas leaves the cascodes less V_SD, and the differential leak of
   integrator 1 rises three- to sevenfold, which costs passband gain at
   every level to win range only above m = 0.7. The cell keeps its sizes,
   and the finding stays open.

1.18 Compressor at the state density
   The loss of note 1.16 and the state ratio of note 5.6 (1.963 for 2) come
   from loops whose devices run at unlike densities. The compressor diode ran
   at 26 nA a unit while the states and the expander run at 51 nA, and the
   one-unit compressor lift ran at I_T while the E+ unit that it drives runs
   at I_T/2. An operating point of the integrator bench put the input E+
   current 2.5% under U I_T / X. The compressor diode and its sense replica
   are now half units (W=8 L=4) and the compressor lift is two units, as
   every integrator lift is. The loop keeps its weight in ideal exponentials,
   and each device now faces one at its own density. The integrator bench
   reads cm_gain 1.000 / 1.012 / 0.983 / 0.983 / 1.003 at tt / slow / fast /
   ff_hot_high / ss_hot_high (extracted cell), and the state ratio 1.992 to
   2.011. At equal V_GS a W=8 L=4 device carries 0.488 to 0.498 of a unit
   (the review's device sweeps, design review section 8), so part of the
   move is a 0.4 to 2.4% higher input weight rather than the slope. The
   passband gain moved from -0.27 to +0.25 dB at tt (function bench), and
   the output noise from 98.6 to 102.4 pA rms at tt (noise bench). A W=16 L=8
   diode, the same W/L at four times the area, read 0.73, because the longer
   device has another threshold.

1.19 Precharge after the compressor change
   With the input weight of note 1.18 the states settled 1.2 to 2.6 mV above
   their precharge levels (operating points of the core with pre high and
   low), and the wake-up error read 1.08% at ss_hot_high and 1.06% at
   ff_hot_high (sign-off run of the filter configuration). The replica ratios
   are now 33 and 34 fixed units over 8 and 16 diodes, which sit within
   0.2 mV of the settled states at slow and ss_hot_high and up to 1.5 mV above
   them at the fast corners. The rest of the error is the kick when fast
   falls (note 4.4), which is 1.7 mV on A at ss_hot_high with either ratio.
   Runs of the wakeup bench with scratch netlists:

   .. list-table::
      :header-rows: 1

      * - A and Y ratios
        - ss_hot_high
        - ff_hot_high
      * - 31/8 and 32/16
        - 1.08%
        - 1.06%
      * - 32/8 and 33/16
        - 1.01%
        - 0.99%
      * - 33/8 and 33/16
        - 0.96%
        - 0.92%
      * - 33/8 and 34/16
        - 0.95%
        - 0.91%

   With 33/8 and 34/16 the error is 0.69 / 0.83 / 0.61% at tt / slow / fast.

1.20 Flicker noise of the E- NMOS mirror
   The E- NMOS mirror of integrator 1 gave 65% of the output noise power at
   tt, 80% of it flicker (noise bench, schematic, 102.6 pA rms). Its two
   W=2 L=4 input units and four output units ran at I0/2, and its gain of 2
   put the noise of the input units on the state node four times over.
   Larger units of the same mirror slowed it (note 5.2). The split tried
   here puts the gain of 2 in the PMOS mirror, with one input unit at I0,
   two output units and four output cascodes, so every PMOS cascode still
   runs at I0/2. The NMOS mirror is then 1:1 at 2 I0, four input and four
   output units of W=2 L=8 with a cascode each. At twice the current its
   node carries twice the gate area for about the same delay, and its input
   units no longer count four times. The cell keeps its old mirror, for the
   reasons at the end of this note.

   Arrangements were compared on scratch netlists of the schematic. The
   delays come from an AC run of the integrator bench at tt with sense
   sources in the E- chain (phase at 500 Hz), the cutoff from the response
   bench and the wake-up error from the wakeup bench, both at ff_hot_high:

   .. list-table::
      :header-rows: 1

      * - PMOS mirror
        - NMOS mirror
        - PMOS and NMOS delay
        - Cutoff
        - Wake-up error
      * - 2:2
        - 2:4, W=2 L=4 (before)
        - 2.24 and 1.38 us
        - 740.0 Hz
        - 0.67%
      * - 1:2
        - 4:4, W=2 L=4
        - not run
        - 743.7 Hz
        - 0.65%
      * - 1:2
        - 4:4, W=2 L=8 (best)
        - 1.95 and 1.77 us
        - 738.8 Hz
        - 0.77%
      * - 1:2
        - 4:4, W=4 L=8
        - 1.95 and 2.87 us
        - 731.3 Hz
        - 0.95%
      * - 2:4
        - 4:4, W=4 L=8
        - not run
        - 720.6 Hz
        - not run
      * - 1:4
        - 8:4, W=2 L=8
        - not run
        - 729.0 Hz
        - not run

   The wake-up error follows the delay of the NMOS mirror, and the cutoff
   follows the delay of the whole chain at about 7 Hz a microsecond. With
   two output cascodes at I0 in place of four at I0/2, the PMOS output units
   sit about 40 mV lower in V_SD than the input unit, and the wake-up error
   read 2.28%. A PMOS sink in place of the NMOS mirror was not tried,
   because a PMOS that pulls twice the E- current out of a state node at
   0.42 V needs its gate near ground or below.

   With the best split the output noise at tt fell from 102.6 to 78.4 pA
   rms, and the dynamic range rose by 2.2 to 2.4 dB at the five corners
   (note 5.2). The wake-up error reads 0.91 / 0.77 / 0.62% at ss_hot_high /
   ff_hot_high / tt against 0.89 / 0.67 / 0.59% before, and the supply
   current at tt rose from 0.809 to 0.849 uA (wakeup bench, schematic),
   because the NMOS mirror takes 2 I0 at its input. Every figure of this
   note is on the schematic.

   The other rows that the change can move stay met on the schematic: the
   cutoff is 738.8 Hz at ff_hot_high and 978.7 Hz at tt (response bench),
   the output common-mode shift 0.08 to 0.44% and the THD -57.0 dB at worst
   (distortion bench), the worst of 30 samples 42.1 dB of rejection at slow
   (cmrr bench), the phase margin 61.9 degrees (cmfb_loop bench), the
   trimmed cutoff error 2.9% (trim bench), cm_gain 0.984 to 1.013
   (integrator bench) and the model's cutoff error 2.4% at tt (model
   bench), each at the five corners or at the row's own. The
   gain spread and the full scale under mismatch do not follow the E-
   mirror (notes 5.4 and 3.8).

   The split was not taken into the cell. It misses the 3 dB aim (50.0 dB
   at fast against 50.6 dB), leaves the gain spread and the full scale under
   mismatch where they were, and costs 40 nA of supply, 20 nA an integrator,
   which the fourth-order ladder would pay four times. It also moves the
   wake-up error at ss_hot_high from 0.89 to 0.91% on the schematic, and the
   extracted cell already read 0.95% there, so the binding row would keep
   only about 2% of margin.

2. Bias
-------

2.1 Multiplier on a subcircuit
   A scratch deck put m=8 on a small wrapper subcircuit for the K device. It did
   not multiply, the pair had K = 1 and only the zero-current state existed. The
   schematic repeats the eight instances.

2.2 Start-up held off by the cascode gate
   The first start-up kick did not start the reference, because with no
   current the PMOS cascode gate sat within 0.1 V of VDDA and held the cascodes
   off. The kick now pulls the cascode gate low as well.

2.3 Ringing of nA branch currents
   Transient branch currents of 20 nA read 3 to 40 nA with the trapezoidal
   rule. The startup bench integrates with Gear.

2.4 A settling figure without a start
   A bench that only looked for the last exit from the 2% band printed a
   settling time from noise around zero when the reference did not start. The
   bench now requires iref to cross 5 nA first, so a reference that never starts
   gives no figure.

2.5 Bias line settling
   The first mirror used one unit diode for each line. Its lines took 140 to
   250 us to settle at tt and 500 to 700 us at the slow corner after en rose,
   and as long again each time fast switched, so the weights drifted in the
   last settling cycles before READY. A PMOS unit at 10 nA is in moderate
   inversion (IC about 2), so its gm is half the weak-inversion value. Each
   trimmed line is now four unit diodes at four times the unit current, the
   DAC units are cascoded to one drain voltage, and the kickers are low-VT.
   The trimmed lines settle to 0.5% in 50 to 100 us at every corner and I_T is
   within 0.1% of its code at tt. The mirror now draws 128 nA at tt.

2.6 Kick on the DAC node
   With the fast switches above the DAC cascodes, the idle cascode sources
   floated at 0.66 V and pulled the DAC node by 9 to 17 mV when a switch
   closed. The switches sit below the cascodes and the units are W=1 L=5.

2.7 Trim range against high passives
   With I_T = I_ref (8 + code)/24 the codes spanned 0.667 to 1.25 times
   the mid-scale cutoff. High R and C with ff devices put the mid-scale
   cutoff at 730 Hz in the trim bench (27 C, 1.8 V), so the top code gave
   910 Hz, 8.98% from 1 kHz (trim bench at ff_hot_high, CI run of b0342dc).
   The input stack is now 5 units and the trimmed and fast bases 6 units
   each, so I_T = I_ref (6 + code)/20. Mid-scale is unchanged, the codes
   span 0.6 to 1.3 times it in steps of 10%, and fast still doubles every
   code. The fixed line has 6 units and a fraction by length. The best
   code now lies within 0.26 to 5.40% of 1 kHz at the five corners (code 7
   at ff_hot_high), and no other figure of the benches moved by more than 1%
   of its value (every bench but the mismatch runs, at the five corners,
   scratch copy of the tree, with the fraction at L=10).

   A review of the change found the L=10 fraction at 0.60 of a unit, not
   0.5, so the fixed line rose by 0.58% at tt. With L=10.5 it is within
   0.17% of its old value (13.13 nA against 13.11 nA a unit, operating point
   of the cell at tt with 20 nA of I_ref). The review also found that the
   first steps of the wider trim (7/6 and 8/7) leave gaps at mid-scale
   cutoffs of 1325 to 1343 Hz and 1514 to 1567 Hz, where no code comes within
   6%. In the trim bench's conditions (27 C, 1.8 V) the mid-scale cutoff
   spans 730 Hz (high R and C) to 1208 Hz (low R and C), so no corner
   reaches the gaps, and the old trim could not reach 730 Hz.

3. Compressor and common-mode loop
----------------------------------

3.1 Sense replica drain voltage
   The sense replicas' drains sat at 0.80 V against 0.44 V on the input diodes,
   so they read 7% high and U settled at 23.35 nA instead of 26 nA. Each
   replica has a cascode with its gate on the lifted U node.

3.2 Power-down current through the sense mirror
   In power-down the upstream 20 nA per side still flows through the input
   diodes, and the sense mirror drew 70 nA from VDDA. A PMOS switch on the
   fixed line opens the mirror's supply in power-down (47 pA at the fast corner).

3.3 OTA gain
   A 5T OTA with single L = 10 or 20 devices gave only 42 dB, because the kit's
   weak-inversion gds is high and its wide-PMOS bin is poor. The load is a
   series stack of three nfet W=1 L=20 and the pair is four parallel pfet W=4
   L=4 a side, which gives 53 to 56 dB.

3.4 Loop gain at 50 Hz
   The correction gates load cm_ctrl with about 19 pF, not the 10 pF of the
   plan. With a 6-unit tail the loop crossed unity at 4.3 kHz and gave 38.4 dB
   at 50 Hz, which would not hold a 40 dB CMRR. A 12-unit tail gave 42.5 to
   44.2 dB, and the worst of 30 mismatch samples read 41.6 dB at the fast
   corner (cmrr bench). The crossing could not rise further, because the
   margin fell to 60 degrees near 11 kHz (scratch sweeps of the cmfb_loop
   deck). The channel charge of three-high correction stacks lagged 25 to 40
   degrees at 10 to 16 kHz, the 1 pF upstream capacitance on inp put a pole
   near 85 kHz, and the OTA mirror cost about 9 degrees. The cm_sense diodes
   now carry U, because two fixed sinks take U off the summed 2U copy, which
   doubles the sense swing at no current. The correction stacks are two-high
   W=52 L=20 (2,080 um2 a side, the same matching), the reference is two fixed
   units and the load 3 x W=1 L=10. See note 3.7 for the tail.

3.5 Shorted labels
   Two devices' labels landed on the same coordinates in a schematic, and
   xschem joined a reference device to the tail without an error in the
   netlist. The devices were moved apart and every device line of the netlist
   was checked.

3.6 Loop-gain spread under mismatch
   The loop gain goes as I_corr/U, with I_corr = I_in + 2 units - U, so an
   error in U moves it 2.3 times as fast. Its sigma at 50 Hz was 1.0 to
   1.15 dB (30-seed scratch runs of the cmfb_loop deck). Four-unit cm_sense
   and reference diodes, an 8-a-side sense mirror and an 8-a-side OTA pair
   bring it to 0.70 dB. The sense replicas still contribute.

3.7 Margin at the fast, hot, high-R corner
   With a 7-unit tail and three-high stacks the margin was 58.8 degrees at
   ff_hot_high, where the lower bias raises the sense gain while the diode
   poles slow down. Two-high stacks and a 6-unit tail gave 60.9 degrees
   (cmfb_loop bench). A review of the change found that the cm_sense and
   sense nets kept their old wire-load estimates although their fan-out had
   doubled, and that the margin dipped under 60 degrees at ss, 70 C. With
   the estimates raised to 100 fF on cm_sense and 40 fF on sense, the 6-unit
   tail gave 58.2 to 60.6 degrees at tt, slow and fast. The tail is 5 units
   (65 nA), which gives 60.7 to 66.7 degrees and 43.7 to 44.1 dB at 50 Hz at
   the three corners and the four crossings (cmfb_loop bench, make
   crossings configuration).

3.8 Full scale under mismatch at the slow corner
   The full_scale bench (core THD at 200 Hz and m = 1, 30 mismatch samples)
   read -44.6 to -25.9 dB at slow, with 10 samples above -30 dB, and -49.9
   to -37.4 dB at tt, before the trim change of note 2.7 (CI run of
   b0342dc and a scratch run). The nominal part at slow reads -39.3 dB. The fixed
   line raised by 1.2 times (fraction device L=5.2 in place of 6.25, scratch
   netlist) left the spread where it was (-45.1 to -26.4 dB), so the
   quiescent state against the 20 nA input does not set it.

   The first copies of the sample decks ran without signoff's start-up
   file (ngbehavior=hsa), so they drew other mismatch and pointed away from
   the cause (the worst of them read -43.4 dB, not -25.9 dB). Copies run with
   that file reproduce each sample's figure, and they printed the operating
   point and the swings of the two worst and two best samples:

   .. list-table::
      :header-rows: 1

      * - Sample
        - THD
        - A states at rest
        - Y states at rest
        - Outputs at rest
        - Output trough
        - Input diode swing
      * - 3
        - -25.9 dB
        - 454 / 452 mV
        - 433 / 426 mV
        - 21.0 / 17.7 nA
        - 0.78 / 0.25 nA
        - -106 / -111 mV
      * - 12
        - -26.6 dB
        - 458 / 447 mV
        - 433 / 422 mV
        - 20.9 / 15.7 nA
        - 2.3 / 0.23 nA
        - -138 / -195 mV
      * - 2
        - -44.6 dB
        - 470 / 465 mV
        - 446 / 441 mV
        - 30.1 / 26.3 nA
        - 9.5 / 6.1 nA
        - -95 / -94 mV
      * - 27
        - -43.5 dB
        - 472 / 468 mV
        - 448 / 442 mV
        - 31.3 / 26.8 nA
        - 12.6 / 6.6 nA
        - -87 / -79 mV

   The input diodes rest at 431 to 434 mV in every sample, but the states
   of the worst samples rest 10 to 20 mV lower, so their output troughs fall
   under 1 nA and clip, and in sample 12 one input diode also swings nearly
   to cut-off. The rest level of the states under mismatch is set by the
   weights of the translinear loops. That points to the shared E- mirrors,
   whose gain spreads most (design review G2), but the devices were not
   separated here. Larger mirror units are the next step, and they move
   drawn devices. The row is a stretch row, because the specification
   judges THD at m = 0.5.

   The trim change of note 2.7 removed devices from the bias mirror, so
   every mismatch draw after it differs. The CI run of 8b9d7c8 reads -44.8
   to -21.2 dB over the 30 samples at slow, with 8 above -30 dB. The table
   above comes from the draws before the change.

   After the compressor and precharge changes of notes 1.18 and 1.19 the CI
   run of c167970 reads -43.5 to -21.8 dB, with 13 samples above -30 dB,
   from draws that moved again with the device list.

   On the schematic the same cell reads 8 and 10 samples above -30 dB in
   two draws of 30 at slow (full_scale bench, seeds 1 and 2). With the E-
   mirror split of note 1.20 the bench reads 9 and 7 samples (-43.2 to -24.3 dB
   and -45.4 to -23.5 dB), and attempt 4 of note 5.2 read 6 (seed 1). The
   ratio error of the E- chain falls only from about 4.0 to 3.7% (sigma
   from the kit's mismatch coefficients), because the PMOS mirror keeps
   most of it. For the same delay its pfet_01v8_lvt units give about three
   times the mismatch variance of nfet units. The row stays missed.

3.9 Common-to-differential rejection under mismatch
   After the compressor change of note 1.18 the worst of 30 samples read
   42.5 / 41.8 / 43.6 dB at tt / slow / fast (cmrr bench), against 45.0 /
   44.3 / 45.1 dB before. The worst is sample 7 at each corner, and it comes
   from the common to differential part. Runs of the nominal cmrr deck at slow with the width
   of one device at a time raised by 1% (schematic integrators, where a
   device of the cell moves in both integrators at once) gave the conversion
   below, as the differential output over the common input at 50 Hz:

   .. list-table::
      :header-rows: 1

      * - Device (p side)
        - Conversion for 1%
      * - correction sinks MCP1, MCP2
        - 5.3e-3, 4.7e-3
      * - integrator leak sink, E- mirror diodes and outputs
        - 0.6e-4 to 1.5e-4
      * - E+, self and cross units, expander unit
        - 0.2e-4 to 0.7e-4
      * - compressor lift units and lift sink
        - 1.3e-5 to 3.1e-5
      * - compressor diode MDP, sense replica MSP
        - 4e-6, below 1e-9

   The correction sinks, which carry the whole common-mode input, set the
   common to differential part, and the half-unit diode adds nothing that
   shows. The root mean square of the conversion over the 30 samples at
   slow rose from 0.0030 to 0.0036, which lies within the spread of 30 draws
   that moved with the device list. The row (40 dB) is met, and the aim of
   43 dB of note 5.3 is missed at tt and slow.

4. Sequencer co-simulation
--------------------------

4.1 Time reversal in the Icarus shim
   A whole-IP transient with a 10 us maximum step printed "time reversal" errors
   from the d_cosim shim when ngspice rejected a step after the digital side
   had advanced (scratch run of the digital path around a stub core). The
   whole-IP benches use a 2 us maximum step, which removed the errors in that
   run.

4.2 A co-simulation cannot be reset
   The first wakeup bench ran three transients with reset between them. Icarus
   refused the second run ("This VVP simulation has already run and can not be
   reused"), so the wakeup bench now holds three wake-ups in one transient, with
   PD raised again between them.

4.3 Clock held before READY
   Once the settling phase grew to 38 cycles, READY came 2.12 ms into the tone
   benches, but their clock still stopped at 66.75 periods (2.04 ms). The
   sequencer froze before READY, and the distortion bench found no READY edge.
   The clock now stops at 72.75 periods (2.22 ms), and the rest window and the
   tone start moved to 3.0 and 3.5 ms.

4.4 Kick when fast falls
   After the signal path was resized the wake-up error at the slow corner
   read 0.96% of full scale (wakeup bench, schematic). A scratch run of the
   first wake-up showed the output 0.76% high while fast was up, then 3.7%
   low 50 us after fast fell, decaying with the slow common-mode pole (415 us
   at slow). The trimmed source and sink lines settle at different speeds,
   so their skew puts about 50 fC on each state node (design review C5).
   Fewer fast cycles left the differential steps unsettled (8 fast of 38
   gave 1.75% at m = 0.9, 12 gave 1.14%). The settling phase is 41 cycles
   with 16 fast, which gives 0.78% at slow with READY at 1.92 ms. The tone
   benches stop the clock at 75.75 periods (2.31 ms) and each wake-up of the
   wakeup bench lasts 4.4 ms. With the extracted integrators the error was
   then 0.95% at ff_hot_high, where the cutoff is lowest. Scratch runs of the
   first wake-up at ff_hot_high with 2 pF added to each trimmed line moved
   the kick from -4.2% to -5.9% for nbias_trim and not at all for
   pbias_trim, so the sink line, which follows the source line through a
   copy, lags it. Its diode is now 8 units fed by 8 sources (twice the gm,
   33 nA more at tt), which gives a kick of -3.3% and a worst error of 0.83%
   at ff_hot_high (wakeup bench, extracted integrators). The rest of the
   kick came from the E- mirrors, and the lag of the source line of note
   5.8 now cancels it. The crossing ss_hot_high then read
   1.07% (section 7), and the settling phase became 42 cycles with 15 fast
   (section 5.7). READY rises 1.95 ms after PD falls, and the tone benches
   stop the clock at 76.75 periods (2.34 ms).

4.5 Time reversal at the fast, cold corner
   At ff, 1.98 V, 0 C with low R and C every whole-IP transient printed
   "time reversal (0.000946049495->0.0009460485818) in Icarus Shim VPI" at
   the 31st clock edge, so signoff took no value from the function,
   distortion and wakeup benches there (wakeup bench, extracted
   integrators). d_cosim advances Icarus to the end of each accepted analog
   step. When the sequencer changes an output more than the model's output
   delay before that end, d_cosim cuts the step back to a third of the
   delay past the change, and ngspice retries it. The retried step was
   shortened again and ended 0.9 ns before the time that Icarus had already
   reached, and Icarus cannot step back. With the default delay of 1 ns
   nearly every output cuts a step. The 2 us step cap of note 4.1 does not
   help, because the cut comes from the output itself.

   Every deck now gives the d_cosim model a delay of 3 us, longer than the
   benches' 2 us maximum step, so an output always lies within the delay of
   the end of its step and is passed on without a cut. A first fix of 1 us
   ran clean at the five crossings (make crossings), but a step of up to
   2 us could still be cut, and a retry shortened by eight could then end
   before the output, so it was raised. The controls and READY lag the clock
   edge by 3 us. Runs of the wakeup bench cut to 1.6 ms reproduced the error
   with the default delay and ran clean with 100 ns and 1 us. The point is
   a corner of the filter's configuration (ff_cold_low), so every row runs
   there in CI, and a crossing of ``make crossings``.

4.6 Outputs after a second power-down
   Only the injection line was clamped in power-down. The expander cascode
   gate (casc) and the E+ drain rail floated, so after a wake-up the charged
   states kept the expander conducting. At the fast corner OUTP carried
   34.4 nA before PD rose and still 38.8, 26, 9.3 and 5.2 nA at 33, 100, 207
   and 290 us after it, and the first power-down after the supply ramp drew
   3.92 nA (wakeup bench, CI run of c167970). The replica now pulls casc and
   the rail to ground while bias_en is low, with the same W=0.42 L=1 device
   as the injection clamp. The wakeup bench measures the supply current and
   both outputs in all three power-down intervals, and the worst output
   reads 4.7 pA and the worst supply current 1.37 nA at the fast corner
   (wakeup bench, extracted integrators). The row powerdown_output holds the
   output current at 1 nA.

4.7 Tone figures without READY
   The function and distortion benches printed their figures even when
   READY never rose, so a sequencer that stalled before the clock stopped
   still gave a gain and a THD from a filter that was never woken. Both
   benches now measure the READY edge and print no figure when it is
   missing or later than the clock stop, so their rows fail. A scratch copy
   of the function bench at tt with the clock stopped at 60.75 periods
   printed the error and no figure. With the change both benches read at tt
   as before (gain +0.25 dB, THD -58.9 dB, common-mode shift 0.28%), and at
   ff_cold_low they run clean (rejection 28.6 dB, THD -59.6 dB).

5. Limits missed on the way
---------------------------

5.1 wakeup_error (at most 1% of full scale)
   Each attempt below is a run of the wakeup bench, three wake-ups at m = 0,
   +0.9 and -0.9, on the schematic.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Worst error
      * - 1
        - first cut, 20 fast and 32 settle cycles
        - 3.84% at tt, 4.98% at slow
      * - 2
        - exact common-mode weights (note 1.7)
        - 2.52% at tt
      * - 3
        - as 2, with 16 fast and 38 settle cycles (READY at 1.82 ms)
        - 1.14% at tt
      * - 4
        - as 3, with the faster bias lines (note 2.5)
        - 0.38% at tt, 0.59% at slow (met)

5.2 dynamic_range (stretch, at least 55 dB)
   The noise bench gave 50.6 dB at tt, 49.9 dB at slow and 48.9 dB at fast on
   the first cut, and 48.5, 49.5 and 47.3 dB on the second. The .noise
   estimate of the output noise was 93 to 121 pA rms from 0.5 Hz to 1 kHz,
   three to four times the 26 pA of shot noise in the plan. The bench now
   ranks the ten largest device totals. On the second cut the two diodes of
   integrator 1's E- NMOS mirror gave 44.6 pA rms each (mostly flicker) of
   105.7 pA at tt. Attempts on the noise bench at tt:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Dynamic range
      * - 1
        - shared E- mirror of gain 2, W=16 L=4 translinear unit (note 1.11)
        - 49.1 dB (98.8 pA)
      * - 2
        - as 1, E- NMOS mirror units W=4 L=8
        - 51.4 dB (76.5 pA), dropped because the wakeup bench then read
          1.19% of wake-up error at tt
      * - 3
        - as 1, E- NMOS mirror units W=8 L=16
        - 52.3 dB, dropped because the cutoff fell to 854 Hz at tt

   After the compressor change the cell read 48.8 / 49.6 / 47.6 / 50.0 /
   49.2 dB at tt / slow / fast / ff_hot_high / ss_hot_high (noise bench,
   schematic), and integrator 1's E- NMOS mirror gave 65% of the noise
   power. Two more attempts moved the gain of 2 of the E- chain into its
   PMOS mirror (note 1.20), on the same bench and view:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - NMOS mirror
        - tt / slow / fast / ff_hot_high / ss_hot_high
      * - 4
        - 4:4, W=4 L=8
        - 51.8 / 52.6 / 50.7 / 52.8 / 52.2 dB (72.5 pA at tt), dropped
          because the wake-up error rose to 0.98% at ss_hot_high and 0.95%
          at ff_hot_high (wakeup bench, schematic) and the cutoff at
          ff_hot_high fell to 731 Hz
      * - 5
        - 4:4, W=2 L=8
        - 51.2 / 51.9 / 50.0 / 52.2 / 51.5 dB (78.4 pA at tt), not taken
          (note 1.20)

   Attempt 5 gains 2.2 to 2.4 dB, short of the 3 dB that the units of
   attempt 4 would give. The larger units slow the NMOS mirror, and the
   wake-up error at ss_hot_high, 0.95% on the extracted cell before the
   change, leaves no room for that. With attempt 5 the largest terms at tt
   are the mirror's units (44% of the noise power, two thirds of it
   flicker) and integrator 1's lift sinks (13%). The cell keeps the mirror
   of attempt 1, and the row stays missed at 47.6 to 50.0 dB.

5.3 cmrr_mismatch, aim of 43 dB on every sample
   The locked row is 40 dB. The aim of 43 dB was set for margin. Attempts on
   the cmrr bench, 30 samples, schematic:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Worst sample
      * - 1
        - doubled sense swing, 7-unit tail, 2-unit reference, load L=10
        - 41.8 dB at tt (sample 12, common to common)
      * - 2
        - as 1, 4-unit diodes, 8-a-side sense mirror and OTA pair
        - 45.6 / 45.6 / 45.5 dB at tt / slow / fast (met)
      * - 3
        - as 2, two-high W=52 L=20 stacks and a 6-unit tail (note 3.7)
        - common to common at least 45.7 dB, but 41.5 / 40.8 / 42.6 dB at
          tt / slow / fast from sample 26, common to differential

   The last figure came before the signal path was resized, which changes
   every draw. The figures of the merged design are in section 7.
   After the compressor change the worst sample reads 42.6 / 41.8 / 43.6 dB
   at tt / slow / fast, from the common to differential part (note 3.9).

5.4 gain_spread (stretch, sigma of gain_dm at most 3% of the mean)
   Attempts on the cmrr bench, 30 samples at tt, schematic:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Sigma
      * - 1
        - second cut
        - 9.9%
      * - 2
        - shared E- mirror (note 1.11)
        - 6.1%
      * - 3
        - W=16 L=4 translinear unit
        - 4.3%

   The W=1 L=20 lift sources and sinks of the trimmed lines now give the
   largest terms, and larger units there change the bias mirror and every
   block on the trimmed lines.

   The E- mirror split of note 1.20 was run on the cmrr bench, 30 samples
   at tt, schematic, with four draws (seeds 1 to 4) of the old cell and the
   split:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Sigma, seeds 1 / 2 / 3 / 4
      * - 4
        - PMOS mirror 1:2, NMOS mirror 4:4 of W=4 L=8 (seed 1 only)
        - 4.2%
      * - 5
        - PMOS mirror 1:2, NMOS mirror 4:4 of W=2 L=8
        - 5.2 / 3.0 / 4.3 / 3.8%
      * - none
        - old cell, PMOS mirror 2:2, NMOS mirror 2:4 of W=2 L=4
        - 3.3 / 5.5 / 3.0 / 3.5%

   The spread of one draw of 30 samples covers 3.0 to 5.5%, and the root
   mean square over four draws is 4.2% for the split and 3.9% for the
   old cell. A run of the nominal cmrr deck at tt that shifted the threshold
   of each device by 1 mV in turn gave 1.0 to 1.4% of gain_dm a millivolt
   for the lift sources and sinks of integrator 1. Any unit of the old E-
   mirrors gave below 0.06%, and the split's PMOS input unit gives 0.22%,
   because the mirrors carry the self and cross terms alike.
   Weighted by the kit's mismatch of each device, the integrators give a
   sigma of 3.1% (old cell) and 3.2% (split), most of it from the lift
   sources and sinks, so the E- mirrors do not set this row.

   The CI run of 2b9dfbd reads 2.74 / 2.97 / 2.54% at tt / slow / fast, so
   the row is met there. The cell did not change its matching for it. The
   power-down clamps of note 4.6 added devices, which moved every draw, and
   four draws of the same cell above spread from 3.0 to 5.5%, so the row
   can miss again with the next change of the device list.

5.5 cm_shift, aim of 0.7% at every corner and crossing
   Distortion bench, and a 15 ms core-alone tone run from the operating
   point that reproduced the bench within 0.02 points:

   .. list-table::
      :header-rows: 1

      * - Run
        - Change
        - tt / slow / fast / ff_hot_high
      * - 1
        - second cut (note 1.8)
        - 0.71 / 0.97 / 0.66 / 1.14%
      * - 2
        - wide-swing mirrors, two-unit lifts (core run)
        - 0.23 / 0.34 / 0.29 / 0.60%
      * - 3
        - shared mirror, W=16 L=4 unit (bench)
        - 0.15 / 0.25 / 0.14 / 0.27% (met)
      * - 4
        - compressor at the state density (note 1.18), CI run of c167970
        - 0.27 / 0.49 / 0.10 / 0.32% (met)

5.6 integrator_cm_gain (own row, 0.95 to 1.05)
   Integrator bench, tt / slow / fast, with scratch copies of the netlist and
   bench for attempt 3:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - cm_gain
      * - 1
        - W=16 L=4 unit, extracted cell and schematic (note 1.16)
        - 0.940 / 0.936 / 0.939
      * - 2
        - slope of one kit device, 26 nA against 51 nA, over W = 8 to 64,
          L = 2 to 8 and V_DS = 0.4 to 0.9 V (operating point and DC sweep
          at tt, not a cell run)
        - slope ratio 0.977 to 0.986, so no unit size helps
      * - 3
        - W=32 L=4 unit in every translinear device of the cell and the
          fixtures (schematic)
        - 0.946 / 0.943 / 0.940
      * - 4
        - half-unit compressor diode, two-unit compressor lift (note 1.18),
          extracted cell
        - 1.000 / 1.012 / 0.983

   The kit's weak-inversion slope rises by 2 to 4% for each doubling of
   the current in every device that it offers (nfet, nfet_lvt and pfet
   measured at tt), and the k = 2 construction puts the states at twice the
   input level, which the output expander reads with the same unit. The
   figure splits into three factors (attempt 1 at tt): the quiescent state
   ratio over 2 (1.963 / 2 = 0.981), the gain in log terms (0.993) and the
   slope of the readout over the input diode (0.964). With the state ratio
   made exactly 2 the figure would read about 0.958 at tt and 0.959 at
   slow, inside the limit by under 1%. The ratio's shortfall comes from the
   same loops, whose devices run at 8 to 51 nA, and was not separated from
   the slope here. Setting it to 2 would take a weight that is not a whole
   number of units, and so break the unit arrays that set the k = 2
   weights. It was not tried.

   Attempt 4 put the compressor diode at the density of the states and its
   lift at the density of the E+ units (note 1.18). The row reads 0.983 to
   1.012 at the five corners on the extracted cell, and it is met.

5.7 wakeup_error at ss_hot_high (at most 1% of full scale)
   Wakeup bench at ss, 1.62 V, 70 C with high R and C, extracted integrators,
   and scratch copies of its deck with the sequencer compiled for other
   counts:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Fast and settle cycles
        - Worst error
      * - 1
        - 16 of 41 (READY at 1.92 ms)
        - 1.07%
      * - 2
        - 16 of 42, 16 of 43, 14 of 41
        - 1.03%, 0.95% (READY at 1.98 ms), 0.90% (but 1.00% at ff_hot_high)
      * - 3
        - 15 of 42 (READY at 1.95 ms)
        - 0.87%, and at most 0.77% at every other corner and crossing (met)
      * - 4
        - 15 of 42, after the compressor change, precharge replica at 33/8
          and 34/16 (note 1.19)
        - 0.95%, and at most 0.91% at every other corner and crossing (met)

5.8 wakeup_error at a static full-scale input (at most 1% of full scale)
   The wakeup bench judged the error at m = 0, +0.9 and -0.9 only, although
   full scale is m = 1 and a static input may be present during the whole
   wake-up. With m = +1 and -1 it read 1.08% at ff_hot_high (wakeup bench,
   extracted integrators), and a single wake-up at ff, 1.62 V, 70 C with
   high R and C read 1.12%. The bench now uses full scale, and that corner
   is the crossing ff_hot_high_lowvdd of section 7.

   At m = 0 the error was common mode, the output 0.79% low at READY at
   ff_hot_high. The currents into the state a_p were read in a scratch
   transient of the core at ff_hot_high with the controls as PWL sources
   and fast stepped (schematic integrators). When fast falls every trimmed
   current halves, and each follows with the lag of the node that sets it.
   The charge that each group put on a_p against an ideal step was:

   .. list-table::
      :header-rows: 1

      * - Group
        - Current after fast (nA)
        - Charge (fC)
      * - E+ input and feedback
        - +9.7
        - +60
      * - E- devices, direct
        - +9.6
        - +74
      * - E- mirror outputs
        - -19.3
        - -215
      * - Lift source and sink
        - +9.6 and -9.6
        - +73 and -47

   The E- mirror outputs lag their devices by two mirror stages (11 us
   against 8 us), and the sink line lags the DAC diode that it is copied
   from. The net -56 fC on a_p (-18 to -29 fC on y_p) lowers the states by
   about 1.3 mV, and this decays with the slowest common-mode pole, whose
   time constant read from the output is about 500 us at ff_hot_high, so a
   fifth of the kick is left at READY. At m = +1 and
   -1 the side with little current took the larger part and the error split
   into 0.78% common mode and 0.31% differential.

   Each attempt below is a scratch core transient at ff_hot_high with fast
   stepped, read 824 us after fast falls as at READY, against -0.63% of full
   scale without a change, and then the wakeup bench:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Error
      * - 1
        - source line from two, four or eight NMOS copies of the sink line
          into a PMOS diode, so the sources lag the sinks
        - -0.92 to -1.21%. The copied line raised the outputs at rest from
          25.7 to 29.6 nA and left them 3.0% of full scale low while fast
          was up
      * - 2
        - source line through an ideal 1, 3 or 10 MOhm with 1 pF to VDDA
        - -0.41, +0.01 and +1.55%, so an ideal 3 MOhm with 1 pF cancels
          the kick
      * - 3
        - source line through 10 segments of res_high_po_0p35 (254 um each)
          and a 1.0 pF MIM capacitor to VDDA, cell trim_line_delay
        - -0.05 to +0.09% at the six corners and the three crossings. The
          wakeup bench reads 0.21 to 0.63% at m = 0 and +-1 at the six
          corners (extracted integrators), ss_hot_high the worst (met)

   The resistor is the reference's poly, so a high R lengthens the lag as
   much as it lowers I0 and the current step. With the line's own gates the
   cell lags the DAC diode by 9.6 us at ss_hot_high and 6.5 us at
   ff_cold_low (63% points after fast falls, core transients of the review
   in design review section 13), against 2.2 us for the sink line and
   about 12 us for the E- mirror node of integrator 1 without the cell.
   The sources therefore
   fall after the sinks, and the cell balances the charge of the E- mirrors
   rather than the lag of the sink line. 20 us after fast falls the A
   states are 0.21 mV and the Y states 1.65 mV high, against 1.75 and
   1.74 mV low without the cell, and the output stands up to 12.6% above
   its final value for a few tens of microseconds (ss_hot_high, m = +1),
   long before READY.

   The line's capacitance to VSS (resistor bodies, wire and gate overlap,
   about 0.26 pF) now sits behind 2.9 MOhm, so the supply rejection is 2
   to 4 dB worse. A volt on VDDA moves the differential output by 12.6
   nA at 1 kHz and 0.96 nA at 63 Hz, against 8.6 and 0.74 nA without the
   cell (AC runs of the review at ss_hot_high, m = +1). The specification
   sets no row on supply rejection.

   The cell carries no DC current, so no level, gain or supply current
   moved, and it is instantiated last in the core, so the
   seeded mismatch draws of the other blocks are unchanged (cmrr bench, three
   samples at tt, identical before and after). Single wake-ups of the scratch
   deck at m = 0, +-0.9 and +-1 read at most 0.67% at the six corners and
   the three crossings (ss_hot_high at m = +0.9). What is left is mostly the
   differential step from the precharged m = 0 levels, which the fast phase
   does not finish at the lowest cutoffs.

   The RC also smooths the source line's dip when bias_en rises, which the
   DAC line's kicker used to pass on, so the states charge more slowly
   before the precharge. cm_ctrl comes within 2% of its level 238 / 315 /
   186 us after bias_en rises at tt / slow / ff_hot_high, against 191 / 291
   / 100 us before (scratch single wake-ups at m = 0), still inside the
   bias phase of 366 us, and the precharge then sets the states as before.

6. Layout of the integrator
---------------------------

6.1 Row judged on the schematic
   The first integrator bench fed the cell from the bias reference, mirror,
   replica and expander, which have no layout, so signoff judged the row on
   the schematic. The bench now feeds the cell from kit devices with unit
   currents. It read 0.935 against 0.933 with the real bias blocks (integrator
   bench at tt, extracted cell).

6.2 Helper subcircuits in the bench
   Kit devices wrapped in small helper subcircuits of the bench read a
   threshold 2.4 mV higher at the slow corner (1.0281 V against 1.0256 V), and
   cm_gain moved from 0.929 to 0.915 at slow and from 0.931 to 0.962 at fast.
   The cause was not isolated. The bench's bias fixtures are written as plain
   kit instances. The input and feedback state fixtures were two small
   subcircuits of the bench until the compressor change of note 1.18, and
   they are now plain instances too. With that change in place, both forms
   gave the same cm_gain, dm_leak and state ratio to five digits at the five
   corners (integrator bench).

6.3 Metal over the MIM top plate
   The first extraction gave 2.12 and 2.21 pF of wiring on xp and xn. A
   one-unit extraction showed 77 fF a unit (4.3% over the kit model), because
   Magic counts metal4 over the top plate as coupling to the metal3 bottom
   plate. The top contacts cover 5% of each plate, the state tracks are
   narrower and a metal3 comb replaces the sheet under the array. The wiring
   is 0.84 and 0.88 pF (signoff extract).

6.4 Long internal wires of the E- mirrors
   The first cut routed the mirrors' internal nets to trunks at the far left
   and lowered the cutoff to 921 Hz against 982 Hz on the schematic (response
   bench at tt). The internal nets run on metal4 trunks beside their devices,
   which gives 950 against 981 Hz.

6.5 Metal2 spacing at the body taps
   The body via at a guard-ring corner sat 0.07 um from a source via of the
   same net on another track (42 KLayout and 252 Magic metal2 markers). The
   body tap moved 0.2 um outward.

6.6 Centroid of two 23-unit arrays
   An odd count a side cannot map onto itself under a half turn, so the 7 x 7
   core holds three dummies and three swapped cells, which put both centroids
   on cell (3, 3). The script checks the counts and centroids.

6.7 Junctions of the isolated p-wells
   Each isolated p-well forms a junction to its deep n-well on vdda. The
   p-well of a pocket is its deep n-well less the n-well ring (1.6 um inside
   the edge), so the areas and perimeters follow from the script's pocket
   boxes and agree with the GDS. They are given in the table below.

   .. list-table::
      :header-rows: 1

      * - Pocket
        - Area (um²)
        - Perimeter (um)
        - Junction at 0 V / 1.4 V reverse (fF, tt)
      * - xp, xn (each)
        - 1224.0
        - 167.5
        - 528 / 354
      * - exp, exn (each)
        - 132.6
        - 51.8
        - 69 / 47
      * - txp, txn (each)
        - 76.0
        - 45.8
        - 46 / 31

   A schematic diode on these nodes cannot pass LVS with this PDK. Its
   ngspice library holds the junction only as the diode model
   sky130_fd_pr__model__parasitic__diode_pw2dn, with no device of that name,
   and Magic's extraction rules hold no pw2dn device and no marker layer for
   it (the photodiode marker gives ps2dn, a different junction). A trial
   diode on xp in the schematic failed LVS with 0 such devices in the layout
   and 1 in the schematic (signoff run of the integrator configuration, lvs
   only). Magic does extract the p-well over deep n-well as a linear
   capacitor of 0.12 fF/um² without the perimeter term, which gives 147 fF on
   each state node, 16 fF on exp and 9 fF on txp. The extracted netlist
   therefore lacks about 207 fF of the 354 fF on each state node at its
   operating point, 0.45% of the state capacitor. The same 207 fF on xp and
   xn of the schematic lowered the cutoff from 740.0 to 736.8 Hz (response
   testbench at ff_hot_high, schematic view, scratch netlist), so the
   extracted cell's 719.3 Hz would move to about 716 Hz against the 700 Hz
   limit. The junctions are not in the schematic, and the core carries the
   missing 207 fF on each state node as a linear capacitor to vdda, an
   estimate like its wire loads. The diode in both netlists stays open until
   the extraction can carry a pw2dn device.

6.8 Ports inside the cell
   Every port was a label on metal2's label purpose at the top of its trunk,
   inside the cell, and 18 of them lay under the xn metal4 bus, out of reach
   from the level above. The port trunks now run down to the bottom edge of
   the cell, where each port is a metal2 pin 0.5 um wide and 1 um high. DRC
   and LVS pass (signoff run of the integrator configuration).

6.9 Half line of integrator 1
   The half source Mhs took its gate from pbias_trim, so it fed the half
   diodes in integrator 1 too, where damp is tied to vss and the half line
   drives nothing. Its gate is now the port pbias_half, which integrator 1
   ties to vdda and integrator 2 to pbias_trim. The supply current fell from
   0.809 to 0.799 uA (wakeup testbench at tt, extracted integrators, no
   mismatch samples), and the integrator row still passes at the five
   corners.

6.10 Matched groups without end dummies
   The NMOS cascode row, the cascode bias pair Mb1a and Mb2a, the PMOS
   cascode row and the damping sinks Mdp to Mdn had no dummies at their
   ends. Each now ends in a dummy of its own size with every terminal on the
   row's supply. The first cut gave the damping sinks a segment of their own
   and made the lowest row 29 um wider than the capacitor array (cell 325 um
   wide, script output). The half line and the damping sinks now share one
   segment and the dummy between them. The E- mirror sizes, which the
   mirror's units, cascodes and their dummies read, are set once at the top
   of the script.

   Each cross unit sits on the centroid of its lift diodes along the row, one
   row away from them, because its body is the other state. A centroid in both
   directions needs each cross and self unit split into two halves of W = 8
   um, one in each of two wells a state, placed crosswise. That trial passed
   DRC and LVS but moved the integrator row from 1.0005 to 1.0132 at tt and
   from 1.0124 to 1.0354 at slow (integrator testbench, extracted cell),
   because one 16/4 device carries 12.8% more weak-inversion current than two
   8/4 devices in the kit's model (scratch run at a V_GS of 0.35 V). The
   halves would then no longer match the W = 16 um lift diodes and E+ units,
   here and in the other blocks, so the units stay whole and the rows keep the
   one-row offset.

6.11 Metal3 density
   Metal3 covered 0.609 of the cell and 0.905 of the capacitor array
   against the 0.60 maximum of the PDK's density script. The bottom plates
   are metal3 (943 um² a unit, 0.56 of the cell on their own), and the comb
   teeth filled the 0.54 um gaps between columns, which joined the plates
   into one sheet. Narrowing the teeth to 0.4 um left 0.24 um slits (200
   KLayout m3.3cd and 21296 Magic met3.2 markers, signoff run of the
   integrator configuration). The columns now stand apart by the 1.2 um
   bottom plate spacing, and a 0.4 um tooth on each column's left edge ties
   its plates to the bar. Metal3 covers 0.590 of the cell. Over the array it
   covers 0.875, which cannot fall below about 0.87 without moving the
   capacitance, because the bottom plates themselves are metal3. The PDK's
   script judges the whole chip, where the array is averaged with sparser
   blocks. The cell is 303.6 x 461.5 um (140100 um²), and the state wiring
   is 0.84 and 0.87 pF on xp and xn (signoff extract).

6.12 Integrator family of the ladder
   The four integrators of the fourth-order ladder are variants of the
   integrator cell. One schematic and one layout script draw all five
   cells, and the unit counts of every variant are set once in the
   schematic's variant file, which both read. The counts are given in the
   table below.

   .. list-table::
      :header-rows: 1

      * - Cell
        - Capacitor units a side
        - Lift units
        - E+ units a side
        - Injection units
        - E- mirror outputs (kappa)
      * - log_integrator
        - 23
        - 2
        - 3
        - 1
        - 4 (1)
      * - ladder_integrator1
        - 12
        - 4
        - 4
        - 0
        - 3 (0.5)
      * - ladder_integrator2
        - 28
        - 4
        - 4
        - 1
        - 7 (2.5)
      * - ladder_integrator3
        - 28
        - 4
        - 4
        - 2
        - 8 (3)
      * - ladder_integrator4
        - 12
        - 4
        - 4
        - 1
        - 3 (0.5)

   A variant drops the units it lacks at netlist time, and the added units
   are appended to the schematic, so the biquad's netlist keeps its device
   order and is byte-identical to the one built before the family (cmp of
   the two netlists). Every added unit is a kit device of its own, and
   every added mirror output has its own cascode. A four-unit lift has two
   sources and two sinks, so each diode still carries I0/2. The ladder
   variants add the pins lf3p and lf3n after pbias_half, and the inject pin
   of integrator 1 reaches no device.

   The layout script builds its rows from the counts. The cross unit of each
   state well sits over the centre of the other side's lift diodes, and each
   self unit has its four lift diodes around it. The E- mirror puts the two
   inputs of a side a quarter from its ends, so that the outputs share their
   centroid, and every matched row ends in dummies. The capacitor cores of
   11 and 27 units a side are checkerboards of 3 x 8 and 7 x 8 cells with
   two dummies in one row, placed so that both arrays share one centroid,
   which the script checks. The first cores, of 12 and 28 units, alternated
   rows of ABBAABBA and BAABBAAB with no dummy inside; note 10.5 gives the
   reason for the change, which kept every cell's size. The biquad's
   GDS has the same shapes as before (KLayout layout comparison), passes
   DRC and LVS, and its planted fault is still caught (signoff run of the
   integrator configuration, drc, lvs and faults only).

   The ladder cells pass Magic's and KLayout's DRC and the LVS match (signoff
   run of the ladder integrator configuration, drc and lvs only). Their
   sizes with their dummy rings and their state wiring (signoff extract) are
   given below. Together they take 0.575 mm², under the budget of 0.6 mm²
   (Design review of the architecture plan, section 2, finding L5).

   .. list-table::
      :header-rows: 1

      * - Cell
        - Size (um)
        - Area (um²)
        - Wiring on xp / xn (pF)
      * - ladder_integrator1
        - 343.3 x 326.7
        - 112166
        - 0.65 / 0.67
      * - ladder_integrator2
        - 358.4 x 469.5
        - 168250
        - 1.04 / 1.05
      * - ladder_integrator3
        - 384.5 x 471.5
        - 181296
        - 1.08 / 1.09
      * - ladder_integrator4
        - 343.3 x 328.7
        - 112853
        - 0.68 / 0.69

6.13 Pocket junctions of the ladder cells
   The state wells grow with the E+, injection and lift units, so the
   junction of each state pocket to its deep n-well (note 6.7) differs by
   variant. The layout script prints each pocket's p-well, and the junction
   follows from the kit's pw2dn model at tt. Magic extracts 0.12 fF/um² of
   the area, and the rest is missing from the extracted netlist. The figures
   of one state node are given below, and those of the exp and txp pockets
   are the biquad's.

   .. list-table::
      :header-rows: 1

      * - Cell
        - Area (um²)
        - Perimeter (um)
        - Junction at 0 V / 1.4 V reverse (fF)
        - Extracted / missing (fF)
      * - log_integrator
        - 1224.0
        - 167.5
        - 528 / 354
        - 147 / 207
      * - ladder_integrator1
        - 1466.6
        - 193.2
        - 631 / 422
        - 176 / 246
      * - ladder_integrator2
        - 1587.8
        - 206.1
        - 682 / 456
        - 191 / 266
      * - ladder_integrator3
        - 1709.1
        - 219.0
        - 733 / 490
        - 205 / 285
      * - ladder_integrator4
        - 1587.8
        - 206.1
        - 682 / 456
        - 191 / 266

   The core carries the missing part on each state node as a linear
   capacitor to vdda, as for the biquad.

6.14 Lift poles of the ladder
   Each lift of the ladder drives its own self unit, the other side's cross
   unit and the E+ units of the integrators that read it, which are four
   gates on x1 and x4 and six on x2 and x3. A scratch copy of the ladder
   integrator testbench loaded each lift with kit E+ units for the gates of
   the other cells and read the differential transfer from the state to its
   lift (extracted cells, without the core's wire loads). The four-unit
   lifts at twice the line put the poles at the frequencies below, against
   the estimates of 33 kHz for four gates and 26 kHz for six.

   .. list-table::
      :header-rows: 1

      * - Lift
        - Gates
        - tt (kHz)
        - slow (kHz)
        - fast (kHz)
      * - x1
        - 4
        - 40.2
        - 36.3
        - 46.2
      * - x2
        - 6
        - 29.1
        - 26.3
        - 33.3
      * - x3
        - 6
        - 29.7
        - 26.8
        - 34.3
      * - x4
        - 4
        - 39.1
        - 35.4
        - 44.7

   Against the biquad's cutoffs at the same corners (946, 772 and 1182 Hz)
   the lowest pole lies at 28 to 34 times the cutoff.

6.15 Rows of the ladder integrators
   The ladder integrator testbench wires each integrator as in the ladder,
   on kit-device fixtures of the states that drive it, at the ladder's line
   of two thirds of I0, with the states at the design's rest levels. The
   wiring implies a common-mode DC gain of the input weight over the damping
   plus kappa (2 / 1.5, 1 / 2.5, 1 / 3 and 1 / 1.5) and a differential one of
   the input weight over the damping for integrators 1 and 4 (2 and 1). The
   figures of the extracted cells are given below as ratios to those values.
   The fast and ff_hot_high corners give the same DC figures.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - ss_hot_high
      * - Common-mode gain ratio, integrators 1 / 2 / 3 / 4
        - 0.972 / 1.012 / 1.004 / 1.000
        - 0.978 / 1.020 / 1.013 / 1.001
        - 0.961 / 0.995 / 0.987 / 0.992
        - 0.976 / 1.000 / 0.992 / 0.991
      * - Differential gain ratio, integrators 1 / 4
        - 0.970 / 1.004
        - 0.971 / 1.001
        - 0.965 / 1.003
        - 0.974 / 0.995
      * - Differential leak over the input weight, integrators 2 / 3
        - 0.0006 / 0.0034
        - 0.0073 / 0.0093
        - -0.0050 / -0.0017
        - 0.0015 / 0.0049
      * - Rest level of x1 / x2 / x3 / x4 (U)
        - 2.37 / 1.58 / 1.16 / 1.06
        - 2.37 / 1.56 / 1.11 / 1.01
        - 2.37 / 1.62 / 1.23 / 1.15
        - 2.38 / 1.62 / 1.23 / 1.14

   The common-mode rows of the ladder integrator configuration hold each
   ratio to 0.95 to 1.05, as the biquad's integrator row does. Integrator 1
   reads 2 to 4% low in both modes because its input diode runs at U and
   its state at 2.4 U, where the kit's weak-inversion slope differs (note
   5.6). The rest levels follow the design's 2.38, 1.58, 1.14 and 1.04 U
   within 3% at tt and slow. At the hot corners the testbench's injection
   line sits higher, which lifts x3 and x4 by up to 11%.

6.16 Undriven labels of dropped units
   The first netlists of the family made xschem exit with status 10 and
   report undriven nodes (no5xp to no8xp, lf3p and lf3n in the biquad's
   variant), because the labels of a dropped unit stayed in the netlist with
   no device on their net (make netlist, schematic). Each label of an
   optional unit now carries the spice_ignore of its device.

6.17 Second lift source reversed
   The first netlist of ladder_integrator3 had the added lift sources Mls2p
   and Mls2n with their drain on vdda and their source on the lift, because
   the labels of the added PMOS units were placed as for an NMOS, with the
   drain at the top of the symbol. The netlist was read before any
   simulation, and the labels of the PMOS units were swapped.

6.18 Cell renamed to a device cell
   The first layout run of the family wrote no GDS. The script kept the
   variant's cell name in a variable that the row loop reuses for the
   generated device cells, so Magic was asked to rename the top cell to a
   device cell that already existed (layout log). The name now has its own
   variable.

7. Crossings of the ranges
--------------------------

``make crossings`` runs each block's shortest bench once, outside CI, at six
crossings of the ranges. The corners are ss_cold_low (ss, 1.62 V, 0 C, low R
and C), ff_hot_lowvdd (ff, 1.62 V, 70 C, low R and C), ff_hot_high (ff, 1.98 V,
70 C, high R and C), ss_hot_high (ss, 1.62 V, 70 C, high R and C),
ff_cold_low (ff, 1.98 V, 0 C, low R and C) and ff_hot_high_lowvdd (ff,
1.62 V, 70 C, high R and C). The first five columns of the table below hold
the run made after the power-down clamps, the co-simulation delay of 3 us,
the half line and the pocket estimate (notes 4.5, 4.6, 6.7 and 6.9), with
the extracted integrators and every other block as a schematic. The lag of
the source line (note 5.8) carries no DC current, and it moved neither the
rejection at tt nor the output levels of the wakeup bench, so only the
wake-up error was run again there, with the static input at full scale.
The last column is the run of every crossing bench at ff_hot_high_lowvdd
after that change. The rejection is the nominal part, without mismatch
samples, and the supply current is printed only, because its row is judged
at tt. The command ends with an error for that reason, since the supply
current reads 1.04 uA at ff_hot_lowvdd.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_lowvdd
     - ff_hot_high
     - ss_hot_high
     - ff_cold_low
     - ff_hot_high_lowvdd
   * - Cutoff (Hz)
     - 1279
     - 1176
     - 716.2
     - 750.2
     - 1218
     - 712.5
   * - DC gain (dB)
     - +0.42
     - +0.04
     - +0.01
     - +0.19
     - +0.22
     - +0.01
   * - CMRR, nominal (dB)
     - 46.6
     - 46.6
     - 47.1
     - 46.8
     - 46.8
     - 47.0
   * - THD at m = 0.5 (dB)
     - -59.7
     - -59.3
     - -58.3
     - -58.1
     - -59.6
     - -58.1
   * - Output common-mode shift (%)
     - 0.18
     - 0.11
     - 0.33
     - 0.38
     - 0.19
     - 0.25
   * - Output current at rest (nA)
     - 31.0
     - 34.4
     - 25.8
     - 27.6
     - 29.0
     - 25.8
   * - Wake-up error at READY, m = 0 and +-1 (% of full scale)
     - 0.23
     - 0.21
     - 0.33
     - 0.63
     - 0.21
     - 0.26
   * - READY (ms)
     - 1.956
     - 1.956
     - 1.956
     - 1.956
     - 1.956
     - 1.956
   * - Supply current after READY (uA)
     - 0.88
     - 1.04
     - 0.80
     - 0.80
     - 0.85
     - 0.78
   * - Power-down current, worst interval (nA)
     - 0.61
     - 1.19
     - 1.39
     - 0.87
     - 0.68
     - 1.19
   * - Output current in power-down (pA)
     - 3.2
     - 5.6
     - 4.3
     - 3.9
     - 3.6
     - 4.7
   * - Common-mode loop phase margin (deg)
     - 67.6
     - 66.0
     - 61.9
     - 62.7
     - 67.1
     - 62.0
   * - Loop gain at 50 Hz (dB)
     - 43.7
     - 43.6
     - 44.0
     - 43.9
     - 43.8
     - 43.9
   * - Reference start-up (us)
     - 12.0
     - 14.6
     - 17.4
     - 15.4
     - 13.7
     - 17.3
   * - Integrator cm_gain / dm_leak (I0)
     - 1.012 / 0.009
     - 0.981 / 0.006
     - 0.984 / 0.002
     - 1.003 / 0.005
     - 0.995 / 0.005
     - 0.981 / 0.006

ff_hot_high, where the output common-mode shift once missed, ss_hot_high,
where the wake-up error row missed until the sequencer change of section 5.7,
and ff_cold_low, where the co-simulation once stopped (note 4.5), are corners
of the filter's configuration, so every row runs at all three in CI.
ff_hot_high_lowvdd, which gave the worst wake-up error under a static
full-scale input before note 5.8 and holds the lowest cutoff of the fast
devices, is a corner of the configuration as well.
Before the changes of notes 4.6 and 6.7 the same run read a wake-up error of
0.49 / 0.62 / 0.91 / 0.95% at the first four crossings, with the static input
at 0.9 of full scale, and a cutoff of 719.3 Hz at ff_hot_high.

8. Real-number model
--------------------

The model bench gives the model its parameters from block runs at each
corner and compares its cutoff and its quiescent output current with the
core's in the same run. The typed defaults of the model are the typical
corner's and serve only the sequencer testbench, which has no corners.

Every parameter comes from one of five decks, each on the kit's transistors
and the project's cells, with the blocks loaded by their real next stage.
The integrator decks read their states in output units through expander
copies behind unity buffers. The table below gives the deck of each
parameter.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - bias
     - reference and mirror, probe units on the lines, operating points over
       the trim codes
     - I0_MID, TRIM_STEP, FAST_GAIN, I_FIXED
   * - integrator_a
     - integrator 1 with the replica, input and feedback nodes held at U,
       the core's gate loads on its lifts
     - C_NUT_A, LIFT_NUT_Y, FEEDBACK, LEAK, CM_GAIN
   * - integrator_y
     - integrator 2 with the replica's inject line, input nodes held at
       A = 2U, the expander on its states
     - C_NUT_Y, LIFT_NUT_A, DAMPING, INJECT (the balance of the Y node at
       rest)
   * - cmfb
     - compressor and common-mode OTA, loop broken at the control line
     - CMFB_50HZ_DB
   * - wake
     - the core and its output load through supply ramp, power-down, bias,
       precharge, fast and settled phases at the sequencer's timing
     - BIAS_TAU (2% settling of the later bias line over ln 50),
       PRECHARGE_RATIO_A and PRECHARGE_RATIO_Y (states at the end of the
       precharge against 4 I_F and 2 I_F), IDD_POWERDOWN, IDD_PRECHARGE,
       IDD_FAST and IDD_ACTIVE (supply averages of each phase)

The notes below are failures met while the bench and the model were built.

8.1 Block decks without the core's gate loads
   The first block decks loaded each lift only with its own devices. Their
   figures, with the leak and damping taken near DC, put the model's cutoff
   at 911 Hz against 950 Hz on the transistors at tt (4.1%, the model's
   equations solved outside the bench), and a closed loop of the decks' own
   AC sweeps gave 921 Hz. An AC probe of the core's states showed integrator 2
   with 1.4 degrees more lag at 1 kHz in the core than alone. Each lift is a
   pair of unit diodes at I0/2, so the gates that the core hangs on it (the
   other integrator's E+ units, the self and cross units, the sense replica)
   and the expander on the Y states put poles near 30 to 45 kHz. The decks
   now carry those loads as unit devices, and the model has a first-order
   lag on every lift that the other integrator reads. The model then read
   944 Hz at tt (0.63%) and stayed within 1.1% at the five corners (model
   bench, extracted integrators).

8.2 Lift lag shorter than one step
   With lift lags far below the 2 us step of the cutoff search, the explicit
   steps of the model grew without bound and the search found no -3 dB point
   (known-answer test of the search). A lift whose lag is shorter than one
   step now follows its state directly.

8.3 Parameters that missed their scope
   Icarus takes a defparam whose scope does not exist with a warning only.
   The first records compiled the spectrum testbench with lines written for
   the cutoff testbench, so those runs used the model's defaults. The lines
   now name the model instance relative to the testbench, and every model
   build fails on any warning.

8.4 Flat floor in the first spectra
   The first spectrum script stored its first sample under an empty index,
   which left an impulse in every record and a flat floor at -90 dBc. The
   index now starts at zero, and the model's floor lies below -200 dBc.

8.5 Feedback level of the block deck
   After the compressor change of note 1.18 the model's cutoff lay 1.4 to
   3.4% from the transistors' (model bench, five corners), against 0.1 to
   1.1% before. The feedback weight of the integrator 1 deck fell from 1.006
   to 0.966 of the input weight. The deck holds its feedback nodes at U,
   while the core's Y states now rest 3 to 6% above U, and a scratch copy of
   the deck with the feedback diodes at W=15 (a level about 6% higher) read
   a feedback weight of 1.033 and a cutoff error of 0.69% at tt. The deck is
   left at U, because no whole number of fixed units gives the core's level,
   and the row (5%) is met.

8.6 State-level check after the compressor change
   The first sign-off run after the compressor change of note 1.18 gave no
   model_cutoff at any corner, because the integrator 1 deck read A at
   -0.4 mV over its input node, outside the 15 to 40 mV that the model bench
   requires of a circuit at rest, and the damping fault then failed as a
   fault that catches nothing. The half-unit input diode now sits at the
   state density, so the check compares A with the deck's feedback nodes,
   which are unit diodes at U (27.6 mV at tt).

8.7 Quiescent output current
   The model read 26.24 nA a side at rest against 27.57 nA on the core at tt
   (4.8%, model bench with a quiescent print added to the cutoff
   testbench). The integrator decks turned their log-domain gains into
   weights as if the states sat at A = 2U and Y = U. Expander copies showed
   A/Y = 1.920 in the integrator 2 deck and A/U = 1.979 in the integrator 1
   deck, so the damping read 1.408 where the deck's own states give 1.352,
   and the typed injection of 0.414 U left the Y node 3.7% low against the
   same deck. The decks now read the state ratios and convert every gain
   with them, and the injection is taken from the balance of the Y node at
   rest (0.449 U at tt). The deck's common-mode gain, which the bench
   never read, is no longer printed. The model then read 27.66 nA against
   27.57 nA (0.32%), and the cutoff error fell from 2.57 to 0.74% at tt
   (model bench, extracted integrators). At slow and fast the quiescent error is 1.12 and
   2.05%, and the cutoff error 0.65 and 0.90%.

8.8 Start-up of the bias lines
   With the typed 20 us, the model's lines came within 2% of their level
   78 us after bias_en, against 14.5 us for the reference current in the
   start-up bench. The wake deck shows that the lines are slower than the
   reference and come from above, because the slew kickers overshoot. At tt
   the trimmed line carries ten times its current 2 us after bias_en and
   settles within 2% after 30 us, and the fixed line peaks at 4.4 times its
   current and settles after 114 us (model bench, wake deck). BIAS_TAU is
   now fitted to the later line, 29.1 us at tt and 28.2 to 33.1 us at the
   three corners. The model's lines still rise from zero without the
   overshoot, and both are settled long before the 366 us bias phase ends.

8.9 Idle supply current
   The typed power-down current of 0.21 nA came from an operating point,
   against 3.92 nA at fast in the wake-up bench. The wake deck averages the
   supply from 150 to 290 us after a 50 us supply ramp with the bias off,
   as the wake-up bench does, and reads 0.57 nA at tt, 0.23 nA at slow and
   3.53 nA at fast (the core alone, without the pin receivers and drivers).
   These figures came before the power-down clamps of note 4.6, which lower
   the power-down current at every corner.
   The precharge and fast currents are the averages of their whole phases
   less the settled current, so the charge that precharges the state
   capacitors is in the model's supply.

8.10 A trim unit under the wrong switch
   The fault planted in the bias mirror first labelled the source of the
   fourth trim2 cascode as t1. I0 at code 4 moved from 9.990 to 9.986 nA,
   because the unit sinks under the cascodes set the current. The patch now
   labels the drain of that unit sink t1d, and I0 falls to 8.996 nA. The
   model's cutoff at tt moves from 956.8 to 863.0 Hz and the core's from
   949.7 to 856.6 Hz, so the model_cutoff row holds (0.75%), and the cutoff
   row fails at ff_hot_high (648.7 Hz), ss_hot_high (679.3 Hz) and slow
   (698.9 Hz) (model and response benches on a patched copy).

9. Model records
----------------

``make model-records`` runs the model bench at the five corners and then the
model with each corner's parameters at every trim code and under a 1 s,
200 Hz tone at m = 0.5. Its generated results are the document "Model
records". The run behind the figures below was made after the power-down
clamps of note 4.6, the half line of note 6.9 and the pocket estimate of
note 6.7, on the schematic blocks with the extracted integrators.

The model's cutoff at mid-scale trim lies within 0.64 to 0.91% of the
transistors at every corner (notes 8.5 and 8.7). Over the codes it steps by
10% of the mid-scale cutoff a code, as I0 does in the bias runs, from 572 to
1238 Hz at tt and from 434 to 938 Hz at ff_hot_high. The transistors were not
run at the other codes here, and their trim search is its own bench.

The model's 200 Hz spectrum has its harmonics at -204 to -211 dB and no
output common-mode shift, because its states are linear in the input below
the class-A limit. The figures check the model's numerics only. The
circuit's distortion (THD and common-mode shift of the distortion bench) is
not in the model, nor are noise, mismatch, the kick when fast falls (note
4.4) and the range of the E- mirror at large state ratios. The model's gain
at 20 Hz is +0.16 to +0.18 dB against +0.01 to +0.39 dB on the transistors
(model bench).

10. Fourth-order ladder core
----------------------------

The ladder core (``ilinlog_ladder_core``) reuses every block of the biquad
and replaces its two integrators by the four variants ladder_integrator1 to
4. A leaf cell of its own, ladder_bias, turns the bias mirror's pbias_trim
into the ladder's line at 2/3 of I0, which feeds the compressor, the
precharge replica and the four integrators in place of the trimmed line. The
bias mirror's nbias_trim drives nothing outside the mirror. The figures of
this section are on the schematic of every block, with the integrator
netlists of the variant table (12, 28, 28 and 12 capacitor units), from
scratch decks of the core or from copies of the wakeup deck around
``ilinlog_ladder``. The lift poles and the first response runs used hand-made
copies of the variant netlists, which were later checked device by device
against the netlisted variants.

10.1 Ratio of the ladder lines
   The first ladder_bias took the p line from two plain NMOS units of the n
   line. Their drains sat at the p line (0.59 to 1.10 V) while the n line
   diodes sat at their V_GS (0.47 to 0.55 V), so the p line carried 1.008 /
   1.030 / 1.048 / 1.053 times the n line at slow / tt / fast / ff_hot_high
   (operating point of ladder_bias with the bias pair). Every lift source
   then delivered more than its sink returned, which acts as negative
   damping in integrators 2 and 3. Each n line diode now sits under an LVT
   cascode diode, and each p line source under an LVT cascode with its gate
   on that node, so the unit drains sit at the diode voltage. The p line
   reads 1.001 to 1.004 times the n line at the five corners. At slow the
   cascodes keep only 50 mV of V_DS, where they pass the unit's own drain
   voltage, which is then already close to the diode's.

10.2 Fast units under the cascode diodes
   With the cascode diodes the n line node sits 0.85 to 1.04 V above VSS,
   and an NMOS drain switch for the fast units lost its overdrive, so fast
   raised the line by 2.2 times at slow and 3.8 times at tt in place of 5.
   The switch moved to the sources of the fast units as a PMOS, which gave
   4.83 to 4.90 times, and at W=4 L=0.5 both lines rise 4.95 to 4.98 times
   at tt, slow and fast.

10.3 Kick when fast falls
   The p line followed the n line through its own diodes and took about
   three times as long to settle, because its 13.3 nA drive 21 lift sources
   and other PMOS gates. When fast fell the lift sources delivered up to
   1.5 times what their sinks returned for tens of microseconds, which
   lifted x4 by 17.5 mV and the outputs by 55% (scratch core transient with
   fast stepped, tt). The
   common-mode error decays with the slowest common-mode pole, and the
   multiplicative error on both sides becomes a differential error under a
   static input. Attempts on the wakeup bench around the ladder, three
   wake-ups at m = 0, +0.9 and -0.9:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Worst error
      * - 1
        - p line from two units of the loaded n line
        - 3.67% (m = 0) and 6.44% (+-0.9) at tt
      * - 2
        - as 1, with a comparator kicker that pulls the p line up while it
          carries over 1.25 times the n line (five and four units in series)
        - 4.67% at m = 0, tt (one wake-up). The comparator node charged
          through the series stacks and rose 20 us after fast fell, when
          the p line had nearly settled, so it was removed
      * - 3
        - p line from a master, a second n line of the same units and
          cascodes that carries only the p line sources
        - 0.11 / 0.36 / 0.21% at m = 0 and 1.76 / 1.43 / 0.84% at +-0.9,
          at tt / slow / ss_hot_high, 1.56% at fast (row missed)

   With the master the p line and the loaded n line follow pbias_trim with
   about the same lag, and the core transient leaves x4 within 0.26 /
   0.12 / 0.21 mV of its rest level 380 us after fast falls at tt / slow /
   fast, against 4.6 mV before. Two trials on that core transient were not
   taken. A p line from two units of nbias_trim into three diodes settled
   faster than the n line, but its ratio in fast mode moved by 0.9% and the
   states sat 3.5 mV high while fast was up. A MIM capacitor of one to four
   units on the loaded n line, with the master, drove the states 1 to 14 mV
   low, so the lags were already balanced without it. The master costs
   20 nA.

   The error left at +-0.9 is differential. While fast is up the states
   rest 2 to 4% above their settled level (operating point of the core with
   fast high, tt), and the differential output sits 2.3% of full scale low,
   so the step when fast falls rings through the ladder's pole pair of Q
   1.3 and is still 1.8% at READY. The limit stays missed on the schematic
   after three attempts. A smaller fast-mode error needs the E- mirrors and
   lifts to hold their ratios at five times their current, or a differential
   precharge of the states, which the design review's finding L2 offers.

10.4 Lift poles
   Each lift is four unit diodes at I_T/2 with two sources and two sinks.
   Its pole comes from the phase of the lift against its state in the AC
   run of the core at 2 kHz (10 kHz agrees within 15%). The gate count is
   the E+ and E- unit gates on the lift besides its own diodes. The
   compressor lift is two diodes.

   .. list-table::
      :header-rows: 1

      * - Lift
        - Gates
        - tt (fc 943 Hz)
        - slow (fc 759 Hz)
        - fast (fc 1188 Hz)
      * - x1
        - 4 (self, cross, integrator 2's lip and lfp)
        - 66.9 kHz
        - 60.3 kHz
        - 75.2 kHz
      * - x2
        - 6 (self, cross, integrator 1's lf2 and lf3, integrator 3's lip and lfp)
        - 46.7 kHz
        - 42.0 kHz
        - 52.6 kHz
      * - x3
        - 6 (self, cross, integrator 2's lf2 and lf3, integrator 4's lip and lfp)
        - 48.7 kHz
        - 43.8 kHz
        - 55.0 kHz
      * - x4
        - 4 (self, cross, integrator 3's lf2 and lf3)
        - 50.1 kHz
        - 45.5 kHz
        - 55.9 kHz
      * - compressor
        - 3 (integrator 1's lip and lfp, sense replica)
        - 51.5 kHz
        - 43.8 kHz
        - 63.8 kHz

   The lowest pole is 49 / 55 / 44 times the cutoff at tt / slow / fast, so
   no second lift was needed. The lags still sharpen the response a little
   (note 10.5).

10.5 Response and capacitor units
   Differential AC response of the core at mid-scale trim, with each gain
   taken against the DC gain at the measured cutoff fc:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Cutoff
        - DC gain
        - Peaking
        - fc/2
        - 2 fc
        - 6 fc
      * - tt
        - 943.5 Hz
        - +0.27 dB
        - 0.14 dB
        - +0.11 dB
        - -25.49 dB
        - -60.84 dB
      * - slow
        - 759.3 Hz
        - +0.28 dB
        - 0.10 dB
        - +0.08 dB
        - -25.10 dB
        - -60.63 dB
      * - fast
        - 1187.9 Hz
        - +0.17 dB
        - 0.17 dB
        - +0.13 dB
        - -25.71 dB
        - -60.88 dB
      * - ff_hot_high
        - 720.9 Hz
        - +0.15 dB
        - 0.13 dB
        - +0.10 dB
        - -25.53 dB
        - -61.16 dB
      * - ss_hot_high
        - 746.3 Hz
        - +0.16 dB
        - 0.10 dB
        - +0.09 dB
        - -25.28 dB
        - -60.88 dB

   The ideal ladder gives -0.017, -24.1 and -62.3 dB there. With 12 and 28
   units the capacitor ratio is 2.333 against 2.414, which alone puts the
   gain at twice the measured cutoff at -24.5 dB, and the lift lags of note
   10.4 take about 0.8 dB more in the state-space model. Against the DC
   gain the fast corner misses the aim of -24.1 +- 1.5 dB by 0.11 dB, and
   against 0 dB it reads -25.55 dB, inside it by 0.05 dB. The cutoff at
   ff_hot_high is 720.9 Hz on the schematic, 2.1% under the biquad's 736.6
   Hz in the same view, and the extracted biquad lost 2.8% against its
   schematic there.

   A trial with 11 and 27 units (ratio 2.455, scratch copies of the variant
   netlists) read a cutoff of 975.6 / 1227.8 / 747.0 Hz and a gain at twice
   the cutoff of -24.93 / -25.17 / -25.04 dB at tt / fast / ff_hot_high,
   with 0.12 / 0.15 / 0.11 dB of peaking. It centres the cutoff on the
   biquad's, keeps 0.4 to 0.6 dB more margin at 2 fc and needs eight MIM
   units less, so it is the better choice for the variants.

10.6 Common mode
   With cm_ctrl held for small signals (a scratch aid on the core), the
   output common mode follows the input common mode with a DC gain of 0.280
   / 0.276 / 0.272 and falls 3 dB at 397 / 322 / 508 Hz (0.42 / 0.42 / 0.43
   fc) at tt / slow / fast. The network of the variant table gives 0.271
   and 0.39 fc, as output current over input current of one side. The
   common-mode loop, broken at cm_ctrl inside the core with the ladder's
   real loads (double injection as in the cmfb_loop bench), has a phase
   margin of 64.0 / 62.9 / 64.8 / 60.6 / 61.4 degrees and 43.6 to 43.9 dB
   of loop gain at 50 Hz at tt / slow / fast / ff_hot_high / ss_hot_high.

10.7 Supply
   The wakeup deck reads 0.975 uA at tt 1 to 2 ms after READY, and the
   worst power-down interval 1.57 nA at fast. An operating point of the
   core at tt with each block on its own supply gives:

   .. list-table::
      :header-rows: 1

      * - Block
        - Current
      * - bias_reference, bias_mirror
        - 63 nA, 168 nA
      * - ladder_bias (n line 20 nA, master 20 nA, p line 13 nA, kickers)
        - 58 nA
      * - log_compressor, cmfb_ota
        - 170 nA, 92 nA
      * - ladder integrators 1 to 4 from VDDA
        - 60 nA each, 240 nA
      * - precharge_replica, with the E+ currents of all four integrators on its rail
        - 183 nA

   The E+ units draw their current through the replica's rail, about
   (kappa + damping) I_T a side and integrator, about 113 nA in all by
   count, so the
   integrators take about 353 nA against the budget of 350 nA. The bias
   mirror's nbias_trim line draws 80 nA for nothing in the ladder, and each
   integrator's pcas sink another I_T.

10.8 Residual at READY for the schedule kept
   The sequencer is the biquad's: the states are released 22 cycles after
   PD falls, fast holds 15 cycles and READY rises 42 cycles after release.
   An ideal ladder released from zero differential state under a static
   input of 0.9 of full scale, with the line at k times its rest value for
   15 cycles and at its rest value for 27, leaves at READY, as % of full
   scale and worst over nominal cutoffs of 700 to 1400 Hz:

   .. list-table::
      :header-rows: 1

      * - Line while fast
        - Ideal capacitor ratio
        - 12 and 28 units
      * - 2 times
        - 2.67%
        - 2.85%
      * - 4 times
        - 0.73%
        - 0.82%
      * - 5 times
        - 0.31%
        - 0.24%

   The ladder_bias gives 4.97 times, so the linear part is under 0.3% and
   the rest of the measured error is the fast-mode error of note 10.3.
   Precharge puts x1 and x2 at 2U and x3 and x4 at U against rest levels of
   2.41, 1.62, 1.18 and 1.09 U, and that common-mode error decays with the
   slowest common-mode pole, five times faster while fast is up. The m = 0
   wake-ups read 0.11 to 0.36%.

10.9 Distortion and operating point
   Core THD (scratch copy of the full_scale deck, one window of whole
   periods from 5 ms) reads -59.4 / -54.5 dB at 200 Hz and m = 0.5,
   -44.4 / -36.8 dB at 200 Hz and m = 1, and -47.7 / -41.8 dB at m = 1 and
   0.8 fc (755 / 607 Hz) at tt / slow. The states rest at 2.41 / 1.62 /
   1.18 / 1.09 U at tt and 2.39 / 1.60 / 1.17 / 1.07 U at slow, read by a
   unit at each state against the compressor diode, and the outputs at
   28.3 / 23.0 / 35.9 nA a side at tt / slow / fast. At slow every device
   of the integrators and the expander keeps at least 51 mV of V_DS over
   its V_DSAT, the least at the E- PMOS input cascodes as in the biquad.

10.10 Capacitor units of 11 and 27
   The variants were redrawn with 11 and 27 capacitor units a side, the
   choice of note 10.5, because the extracted integrators lower the cutoff
   by about 4% against their schematics (ladder_response_curve at slow and
   fast, 757 and 1172 Hz against 787 and 1231 Hz from the response bench on
   the schematic), and the ladder's cutoff at ff_hot_high must stay above
   700 Hz. Two checkerboard cores with two dummies in one row keep the cell
   sizes of the first cores, and the integrator configuration passes its
   DRC, LVS and faults with them.

10.11 What the residual at READY is not
   The linear part of the step when fast falls cannot explain the error
   left at READY. An ideal ladder started with every state 1 off its final
   value keeps 0.07 to 0.11 of it at x4 after the 27 cycles from the end of
   fast to READY, over cutoffs of 760 to 1188 Hz (scratch state-space run),
   so a 2.3% step would leave at most 0.25%. The error of about 1.8% at
   READY must come from something that settles more slowly than the
   ladder's poles after fast falls, such as the lines or the precharged
   common mode of the states. It was not found in this work, and the row
   stays open with its three attempts in note 10.3.

11. Sign-off benches of the ladder
----------------------------------

The ladder's configuration runs its own rows on the benches of the biquad
wherever the two filters share a measurement. A bench deck names its
fixture, its device under test (the biquad's or the ladder's core or whole
IP) and its runs, each as an include, so a ladder deck differs from the
biquad's only in what it includes and in its times. The ladder has two decks
of its own: the response bench, which adds the points at fc/2, fc, 2 fc and
6 fc and the common-mode network with the loop held, and the tones bench,
which puts the 6 kHz tone and then the 200 Hz tone through one wake-up.
The biquad's decks print the same figures as before at tt, and their
flattened netlists hold the same devices in the same order.

The runs of this section were made with the first capacitor cores of 12 and
28 units and a pocket estimate of 207 fF on every state (notes 6.13
and 10.10 give the cells as built). The table below gives the figures of
``signoff sim`` runs of the ladder's configuration, with the extracted integrators and every other block as a
schematic, and the time of each run with three runs at once. The slow run of
the tones bench judged 6 kHz over 2 ms after 2 ms (note 11.4), and the run
time of the tones bench is that of this 14 ms run. The present run is 12.5 ms
long.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - slow
     - Run time at tt (s)
   * - response, cutoff (Hz)
     - 907.2
     - 733.4
     - 12
   * - response, peaking (dB)
     - 0.151
     - 0.112
     -
   * - response, gain at 2 fc against -24.1 dB (dB)
     - -1.47
     - -1.13
     -
   * - response, gain at fc/2, 2 fc, 6 fc (dB)
     - +0.118, -25.57, -60.88
     - +0.095, -25.23, -60.72
     -
   * - response, common mode with the loop held, gain and -3 dB point
     - 0.280, 387 Hz
     - 0.277, 315 Hz
     -
   * - cmrr, rejection at 50 Hz (dB)
     - 55.2
     - 55.4
     - 11
   * - cmfb_loop, phase margin (deg)
     - 64.9
     - 63.8
     - 3
   * - startup, settling (us)
     - 14.5
     - 14.4
     - 9
   * - full_scale, THD at m = 1 and 0.8 fc (dB)
     - -46.5
     - -41.7
     - 27
   * - noise, THD at m = 1 and 200 Hz (dB)
     - -43.6
     - -36.0
     - 58
   * - noise, dynamic range (dB, .noise estimate)
     - 47.2
     - 47.6
     -
   * - tones, gain at 200 Hz (dB)
     - +0.276
     - +0.283
     - 302 (14 ms run)
   * - tones, rejection of 6 kHz (dB)
     - 66.5
     - 69.4
     -
   * - tones, THD and common-mode shift at m = 0.5
     - -55.9 dB, 0.52%
     - -54.0 dB, 0.64%
     -
   * - wakeup, READY and error at READY
     - 1.951 ms, 1.91%
     - 1.951 ms, 1.31%
     - 425
   * - wakeup, supply and power-down current
     - 0.975 uA, 1.32 nA
     - 0.799 uA, 1.21 nA
     -

A run of the faults check (``signoff run --only faults``) simulated the clean
rows at the six corners before it was stopped, to keep within the cores at
hand. The table below gives what it finished of the response, cmrr and tones
benches, with the extracted integrators. Its mismatch samples of the cmrr
bench read 45.1 to 56.0 dB in the 11 that finished at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ff_hot_high
     - ss_hot_high
     - ff_cold_low
   * - Cutoff (Hz)
     - 907.2
     - 733.4
     - 1136.9
     - 696.6
     - 721.1
     - 1168.8
   * - Peaking (dB)
     - 0.151
     - 0.112
     - 0.184
     - 0.142
     - 0.122
     - 0.187
   * - Gain at 2 fc against -24.1 dB (dB)
     - -1.47
     - -1.13
     - -1.69
     - -1.55
     - -1.32
     - -1.65
   * - Rejection at 50 Hz (dB)
     - 55.2
     - 55.4
     - 55.2
     - 55.6
     - 55.3
     - 55.2
   * - Gain at 200 Hz (dB)
     - +0.276
     - +0.283
     - +0.166
     - +0.167
     - +0.182
     - +0.329
   * - Rejection of 6 kHz (dB)
     - 66.5
     - 71.2
     - 55.7
     - 70.8
     - 70.5
     - 54.9
   * - THD at m = 0.5 (dB)
     - -55.9
     - -54.0
     - -61.2
     - -48.7
     - -53.2
     - -59.9
   * - Output common-mode shift (%)
     - 0.52
     - 0.64
     - 0.42
     - 0.81
     - 0.56
     - 0.46
   * - Tones run time at a load average of 8 to 11 (s)
     - 397
     - 402
     - 447
     - 350
     - 347
     - 360

11.1 Final value read too early
   The first wake-up bench of the ladder lasted 126 clock periods a wake-up,
   and read the final output 1.6 ms after READY. Lengthened to 142 periods
   (2.07 ms after READY), the final outputs of the second wake-up moved by
   29 pA, 0.15% of full scale (wakeup bench at tt, schematic integrators).
   A scratch run of one wake-up at m = 0.9, read up to 7.7 ms after READY,
   put the output within 0.11% of full scale of its last value 1.5 ms after
   READY and within 0.024% from 2 ms on, so every wake-up now lasts 142 periods and the supply
   current is read 1 to 2 ms after READY, as for the biquad.

11.2 Run time of the whole-IP benches
   With the clock running, a millisecond of whole-IP transient took about
   32 s at tt against 16 s with the clock stopped, because every clock edge
   cuts the step (a fit to the first function and wake-up runs of the ladder,
   schematic integrators). By that fit the biquad's wake-up bench, run
   unchanged on the ladder, would take about 7 minutes a corner. The clock now stops 76.75
   periods after each PD rise, after READY, and restarts with the next PD
   rise. Each release comes a third of a clock period later than the one
   before, so the three wake-ups still meet the clock at three phases. The
   6 kHz and 200 Hz tones share one wake-up in the tones bench, which saves a
   wake-up a corner against separate function and distortion benches.

11.3 THD read in one period
   The 200 Hz THD of the whole IP read -53.1 to -58.7 dB at tt as the judged
   period moved (tones and distortion runs, schematic integrators). A scratch
   run of four successive periods after one tone start gave a third harmonic
   of -58.3 to -58.6 dB and the other harmonics at -68 to -122 dB in three of
   them. In the third period every harmonic rose (the third to -55.6 dB, the
   others near -62 dB), so the spread is a disturbance of the numerics and
   not settling. It can only raise the figure, and the row's limit is
   -40 dB.

11.4 Rejection above 60 dB
   The 6 kHz output is about 6 pA at m = 0.25, near the current tolerance of
   the transient. Its gain read -62.4 dB with a 2 ms window after 2 ms and
   -66.2 dB with a 1 ms window after 1.5 ms, against about -64 dB from the
   AC response, taken from its gain at 6 fc (5.44 kHz) and a slope of 80 dB
   a decade (tones and response benches at tt, extracted integrators). At the row's limit of 45 dB the output would be 56 pA, so
   the figure is a few dB uncertain only where it passes by far. The 1 ms
   window is kept.

11.5 CI time
   The budget of the ladder's configuration is 12 minutes of CI on eight
   cores. From the run times above, a corner costs about 1030 s of one core
   (wakeup 425 s at tt and 513 s at slow beside other runs, tones 350 to
   450 s at a load average of 8 to 11, noise 60 to 70 s, the rest about
   100 s), and the 87 further cmrr samples about 14 s each, which gives
   about 15 minutes of eight fully used cores. The same count for the
   biquad's configuration, with its flow and model benches guessed, gives
   about 19 minutes against the 14 minutes that CI takes, and scaled by that
   ratio the ladder adds 11 to 13 minutes, which is at the limit and has not
   been measured in CI. Each cmrr run spends about 8 of its 11 s in an
   operating point that needs gmin stepping (2242 iterations at tt), so a
   core whose operating point converges directly would save about a tenth.

11.6 Crossings of the ladder
   ``make crossings`` runs the ladder's benches through
   ``signoff/crossings/ladder.toml`` at the five crossings of the ranges.
   Three of them (ff_hot_high, ss_hot_high and ff_cold_low) are corners of
   the ladder's configuration, so their figures are those of the sign-off
   run. The other two were run once on commit 62189d6 (extracted
   integrators, no mismatch), with the results below.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold_low
        - ff_hot_lowvdd
      * - Cutoff (Hz)
        - 1240
        - 1158
      * - Peaking (dB)
        - 0.14
        - 0.14
      * - Gain at 2 fc against -24.1 dB (dB)
        - -0.83
        - -0.96
      * - CMRR at 50 Hz (dB)
        - 55.2
        - 55.2
      * - Common-mode loop phase margin (deg)
        - 67.4
        - 65.8
      * - THD at m = 1 and 0.8 fc (dB)
        - -46.7
        - -48.9
      * - Reference start-up (us)
        - 12.0
        - 14.6
      * - Rejection of 6 kHz (dB)
        - 52.9
        - 54.6
      * - THD at m = 0.5 (dB)
        - -62.0
        - -62.3
      * - Output common-mode shift (%)
        - 0.41
        - 0.42
      * - Error at READY (% of full scale)
        - 1.52
        - 2.02
      * - Analog supply current (uA)
        - 1.07
        - 1.27
      * - Power-down current (nA)
        - 1.16
        - 1.98

   The error at READY misses its 1% there as at the sign-off corners
   (pending item). The supply current exceeds 1.0 uA at both crossings,
   as the biquad's does at ff_hot_lowvdd (note 7), but the specification
   judges it at tt alone, where it reads 0.975 uA.
