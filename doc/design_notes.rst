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
   The leak is not corrected yet. A weight offset of about +0.06 I0 on the E-
   cell cancels it in a scratch run (+0.22 dB, Q 0.74), at the cost of a 4%
   lower A state.

1.9 Slow E- mirror
   An NMOS 1:3 mirror at L = 20 put a pole near 8 kHz on the state node and
   lowered f0 to 883 Hz. The mirror is W=2 L=4.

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
   at 50 Hz, which would not hold a 40 dB CMRR. The tail is 12 fixed units
   (156 nA), which gives 43.8 dB at 50 Hz and 68 degrees of phase margin at tt
   (cmfb_loop bench).

3.5 Shorted labels
   Two devices' labels landed on the same coordinates in a schematic, and
   xschem joined a reference device to the tail without an error in the
   netlist. The devices were moved apart and every device line of the netlist
   was checked.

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
   the first cut, and 48.5, 49.5 and 47.3 dB on the current cut. The .noise
   estimate of the output noise is 93 to 121 pA rms from 0.5 Hz to 1 kHz on the
   current cut, three to four times the 26 pA of shot noise in the plan. Its
   sources have not been split yet.
