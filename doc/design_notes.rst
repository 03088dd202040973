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

2.1 Time reversal in the Icarus shim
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
