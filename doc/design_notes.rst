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

2. Sequencer co-simulation
--------------------------

2.1 Time reversal in the Icarus shim
   A whole-IP transient with a 10 us maximum step printed "time reversal" errors
   from the d_cosim shim when ngspice rejected a step after the digital side
   had advanced (scratch run of the digital path around a stub core). The
   whole-IP benches use a 2 us maximum step, which removed the errors in that
   run.
