.. ============================================================================
.. datasheet.rst    datasheet of the ilinlog-biquad filter IP
.. ============================================================================

ilinlog-biquad datasheet
========================

1. Description
--------------

ilinlog-biquad is a fully differential log-domain second-order Butterworth
lowpass for the biopotential channel of an ECG and EMG patch chip on SKY130.
Its cutoff is 1 kHz, trimmable in eight steps, and the analog supply current
is under 1 uA. The input and output signals are currents. Each integrator is
derived from a cross-coupled Gm-C prototype with a transconductor ratio of
k = 2 in which every linear transconductor is replaced by an exponential cell,
so the common-mode transfer is a first-order lowpass of gain 1 and a plain
common-mode loop holds it. The exponential devices are NMOS in weak inversion
with their bodies tied to their sources in deep n-well.

The input compressor turns the two input currents into log-domain voltages.
Two log integrators form the biquad, and the expander turns the Y states back
into output currents. The compressor's diodes are half units, so they run at
the current density of the states and of the expander's units, and the kit's
weak-inversion slope cancels between input and output. A PTAT beta-multiplier reference and a trimmed mirror
bias every block, and a precharge replica sets the integrator states before
they settle. The trimmed PMOS sources take the mirror's line through an RC
(trim_line_delay) that lags it about as much as the integrators' E- mirrors
lag, so the states take no net common-mode kick when the fast phase ends. A wake-up sequencer, clocked from CLK, releases the bias, the
precharge and a fast settling phase in turn after PD falls, and then asserts
READY. The block diagram is shown below.

::

    INP ─┐                                                            ┌─► OUTP
    INN ─┤ log_compressor ─► log_integrator 1 ─► log_integrator 2 ─► exp_expander ─► OUTN
         │   │      ▲          (A states)     ◄── y crossed ──┘ (Y states)
         │ cm_sense cm_ctrl
         │   ▼      │            precharge_replica ─► precharge, injection, drain rail
         │  cmfb_ota
    TRIM[2:0] ─► bias_mirror ◄── bias_reference (PTAT beta multiplier, start-up)
                    └─► trim_line_delay ─► source line of every trimmed PMOS source
    CLK, PD ─► wake_sequencer ─► bias_en, pre, fast ;  READY ◄─

2. Pins
-------

The pins of the IP (subcircuit ``ilinlog_biquad``) are listed below in the
order of the subcircuit.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 10 30 48

   * - Name
     - Direction
     - Level
     - Description
   * - VDDA
     - supply
     - 1.62 to 1.98 V
     - Analog supply of the core
   * - VDDD
     - supply
     - 1.62 to 1.98 V
     - Supply of the pin receivers, the sequencer and the control drivers,
       equal to VDDA in every characterised corner
   * - VSS
     - supply
     - 0 V
     - Ground of both supplies
   * - INP, INN
     - input
     - 20 nA quiescent, current into the pin
     - Differential current input from the upstream amplifier, full scale
       (m = 1) at 20 nA of peak signal on each side
   * - OUTP, OUTN
     - output
     - current sunk from the next stage
     - Differential current output, 0 dB of current gain in the passband,
       for a next stage held near 0.9 V. At rest each side carries the
       expander's quiescent current (row output_rest_current), not the
       input's 20 nA, and no current flows while PD is high.
   * - CLK
     - input
     - CMOS, VDDD
     - Sequencer clock (section 5.2)
   * - PD
     - input
     - CMOS, VDDD
     - Power-down, active high and asynchronous. It is the only reset of
       the sequencer.
   * - TRIM2, TRIM1, TRIM0
     - input
     - CMOS, static
     - Cutoff trim code, TRIM2 the most significant bit. Code 4 is
       mid-scale. The bits drive NMOS switches of the trim DAC directly.
   * - READY
     - output
     - CMOS, VDDD
     - High when the outputs have settled after PD falls

3. Electrical characteristics
-----------------------------

3.1 Conditions
~~~~~~~~~~~~~~

Unless a row states otherwise, the figures are taken with the conditions
below, which are those of the benches.

.. list-table:: Test conditions
   :header-rows: 1

   * - Condition
     - Value
   * - Input quiescent current
     - 20 nA on each side
   * - Source of each input
     - 1 GOhm in parallel with 1 pF
   * - Load of each output
     - 10 kOhm to 0.9 V, in parallel with 2 pF to ground
   * - Trim code
     - 4 (mid-scale)
   * - CLK
     - 32.768 kHz
   * - Supply ramp
     - 50 us, with PD high

The response, rejection, noise and trim benches drive the analog core with
static controls, and the common-mode loop and start-up benches hold only the
blocks concerned. The function, distortion and wake-up benches run the whole
IP, with the pin receivers, the sequencer in co-simulation and the kit
buffers that drive the controls.

The view column of each table tells which netlist gave the figure. Both
integrators are simulated from their extracted layout (Magic, capacitance
only), and every other block from its schematic with junction areas and
estimated wire loads. Such a figure is given as "schematic, extracted
log_integrator", because not every block of the bench is drawn. The row of
the integrator alone is taken on its extracted cell. The extraction carries
only part of the junction between each state's p-well pocket and its deep
n-well, and the core adds the rest (207 fF a state) as an estimate.

3.2 Results
~~~~~~~~~~~

.. include:: datasheet_tables.rst
   :start-after: .. part: characteristics
   :end-before: .. part: open items

4. Typical characteristics
--------------------------

The plots below come from short runs of their own, outside the sign-off. Each
caption names its run and its view.

.. include:: datasheet_plots.rst
   :start-after: .. part: typical
   :end-before: .. part: trim

5. Operation
------------

5.1 Power-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supplies must ramp with PD high, because the sequencer has no reset but
PD. With PD low during the ramp the sequencer can start in any state, and
READY can rise before the bias and the precharge. While PD is high the
reference and every bias line are off, the expander's cascode line and the
drain rail of the integrators are pulled to ground, and the analog supply
draws only the power-down current of section 3. The outputs carry no current
then, also when PD rises again after a wake-up with the integrator states
still charged (row powerdown_output). The rows judge every power-down of the
wake-up bench, the one after the supply ramp and two after wake-ups.

5.2 Wake-up
~~~~~~~~~~~

When PD falls, the sequencer counts rising CLK edges through its phases. The
lengths are parameters of the sequencer's RTL. They are given below with the
edge, counted from PD falling, at which each phase begins and the controls
that it asserts inside the IP.

.. list-table:: Wake-up phases
   :header-rows: 1

   * - Phase
     - First edge
     - Clock cycles
     - Controls asserted
     - Purpose
   * - Release
     - PD falls
     - 1 to 2
     - none
     - PD is synchronised to CLK
   * - Bias
     - 2
     - 12
     - bias_en
     - The reference starts and the bias lines settle
   * - Precharge
     - 14
     - 8
     - bias_en, pre
     - The replica sets the A and Y states to their quiescent levels
   * - Settle, fast
     - 22
     - 15
     - bias_en, fast
     - Every trimmed current is doubled, which doubles the cutoff, so a
       static input settles quickly
   * - Settle
     - 37
     - 27
     - bias_en
     - The filter settles at its own cutoff
   * - Ready
     - 64
     - until PD rises
     - bias_en, READY
     - Normal operation

READY therefore rises 63 to 64 clock periods after PD falls, depending on
where in the period PD falls, which is 1.92 to 1.95 ms at 32.768 kHz. The
benches read 1.956 ms, because the outputs of the co-simulated sequencer
lag its clock edge by 3 us. The wake-up error row gives the output's distance from its final value at that
moment, for static inputs at m = 0 and at full scale, m = +1 and -1. A static
input may be present during the whole wake-up. The clock can stop low after READY,
because the sequencer then holds its state and the filter needs no clock.

5.3 Trim
~~~~~~~~

The trimmed lines carry I_ref (6 + code)/20 per unit, so the cutoff follows
6 + code nearly in proportion. Code 4 is mid-scale, and the codes span 0.6
to 1.3 times the mid-scale cutoff in steps of 10% of it. To trim a part, the
-3 dB frequency f4 is measured at code 4, the code round(10 x 1 kHz / f4) - 6,
limited to 0 to 7, is applied, and the cutoff is measured again. Every
mid-scale cutoff from about 730 Hz to 1.32 kHz can be brought within 6% of
1 kHz. At 27 C and 1.8 V the corners of section 3 give 730 to 1208 Hz.

.. include:: datasheet_plots.rst
   :start-after: .. part: trim
   :end-before: .. part: end

5.4 Signal range
~~~~~~~~~~~~~~~~

The modulation index m is the peak signal current of one input over its
20 nA quiescent current. The THD row is judged at m = 0.5 and the full-scale
row at m = 1. At m = 1 under mismatch the THD at the slow corner spreads
from -44.2 to -22.0 dB over 30 samples (stretch row full_scale_mismatch),
so full scale is specified for the nominal part only (section 7).

6. Model
--------

The real-number SystemVerilog model ``ilinlog_biquad_model``
(``model/ilinlog_biquad_model.sv``) stands in for the IP in a chip
simulation. It integrates the four log-domain states of the two integrators
in their translinear form, with the time constant C n U_T / I0, the
cross-coupled feedback, the damping of integrator 2, the leak and the lift
lags, and it holds the common-mode path with the loop's gain at 50 Hz, the
class-A limit of the inputs, the trim code's effect on I0 and the supply
current. It instantiates the sequencer's RTL, so READY and the wake-up
phases are those of the logic. Its ports are given below.

.. list-table:: Ports of ilinlog_biquad_model
   :header-rows: 1

   * - Port
     - Type
     - Direction
     - Description
   * - inp, inn
     - real
     - input
     - Input currents in A, as at INP and INN
   * - outp, outn
     - real
     - output
     - Output currents in A, as at OUTP and OUTN
   * - idd
     - real
     - output
     - Analog supply current in A
   * - clk
     - logic
     - input
     - Sequencer clock, as CLK
   * - pd
     - logic
     - input
     - Power-down, as PD
   * - trim[2:0]
     - logic
     - input
     - Trim code, as TRIM2 to TRIM0
   * - ready
     - logic
     - output
     - As READY

The model's parameters default to the typical corner. The model bench
takes every one of them at each corner from block runs (the bias blocks for
I0 against the trim code, each integrator alone for its time constant,
leak, common-mode gain, damping and injection, the common-mode loop for its
50 Hz gain, and a wake-up of the core for the start-up of the bias lines,
the precharge levels and the supply current of each phase). It compares the
model's cutoff with the core's AC response, and its quiescent output
current with the core's operating point, in the same run. The model_cutoff
row requires agreement within 5% and the model_quiescent row within 3%.

In a chip simulation the model is compiled with the sequencer
(``iverilog -g2012 rtl/wake_sequencer.sv model/ilinlog_biquad_model.sv``
with the chip's own sources, timescale 1 ns / 1 ps) and instantiated in
place of the IP. The upstream block drives inp and inn, and the next stage
reads outp and outn. The outputs rest at the precharge level until the
states settle and are valid once READY is high. A corner other than typical
is set by overriding the parameters with those that the model bench prints
at that corner. The model has no distortion, noise, mismatch or range limit
of the E- mirrors, and its 20 Hz gain is +0.16 to +0.18 dB against +0.01 to
+0.39 dB on the transistors, so it serves for timing, gain, bandwidth and
power, and never for linearity.

7. Verification status
----------------------

The sign-off runs two configurations. The filter's configuration holds
every row of section 3, judges the circuit with the extracted integrators,
and also runs the model bench, the sequencer's self-checking Icarus bench
around the model and the stock OpenROAD flow of the sequencer on
sky130_fd_sc_hd at its slow and fast corners with a 5% derate. The drawn
integrator has a configuration of its own, which runs Magic's and KLayout's
DRC, the LVS match and its own row. Six crossings of the ranges
(ss_cold_low, ff_hot_lowvdd, ff_hot_high, ss_hot_high, ff_cold_low and
ff_hot_high_lowvdd) were run once outside the sign-off on each block's
shortest bench, and ff_hot_high, ss_hot_high, ff_cold_low and
ff_hot_high_lowvdd are also corners of the sign-off.
The results of those runs are kept in the design notes.

Each planted fault below is a patch applied to a copy, and the sign-off
requires the row named beside it to fail.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Kind
     - Caught by
   * - The OTA's inputs swapped
     - circuit
     - cmrr
   * - Integrator 2's damping gate on the fixed line in the core
     - circuit, in the core's wiring only
     - model_cutoff
   * - A trim DAC unit under the trim1 switch in the bias mirror
     - circuit, moves the model's cutoff with the core's
     - cutoff
   * - A dummy capacitor unit tied to a state node
     - layout
     - LVS
   * - The fast line held one cycle too long
     - logic
     - sequencer_bench

.. include:: datasheet_tables.rst
   :start-after: .. part: open items

8. Fourth-order ladder
----------------------

ilinlog_ladder is a fourth-order Butterworth lowpass with a 1 kHz cutoff and
the same pins, supplies, controls and timing as the biquad (section 2), so it
is a drop-in for it. Four variants of the biquad's integrator form a
leapfrog simulation of the doubly terminated LC ladder, and the compressor,
expander, common-mode loop, reference, trim mirror, precharge replica and
sequencer are the biquad's. The ladder's trim line runs at 2/3 of the
biquad's from a small mirror of its own (ladder_bias), and at five times that
while the sequencer's fast phase lasts. Each state rests above its own peak
inside the passband (2.4, 1.6, 1.2 and 1.1 times the input's quiescent
level), set by the common-mode loss of each integrator and by injection.

The table below gives the ladder's rows from ``signoff run
signoff/ilinlog_ladder.toml`` on commit 6e8de52, outside CI, with the four
integrators from their extracted layouts and every other block from its
schematic. The error at READY is missed with a static input of 0.9 of full
scale and stands in the open items. The analog supply current is 0.975 uA at
tt, of which the four integrators take about 316 nA.

.. list-table:: Rows of the ladder
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - ff_hot_high
     - ss_hot_high
     - ff_cold_low
     - Bench
   * - Passband gain at 200 Hz
     - -1 to +1 dB at tt
     - +0.28 dB
     - 
     - 
     - 
     - 
     - 
     - tones
   * - Rejection of 6 kHz against 200 Hz
     - at least 45 dB
     - 62.9 dB
     - 74.8 dB
     - 54.5 dB
     - 71.3 dB
     - 72.8 dB
     - 53.8 dB
     - tones
   * - Cutoff at mid-scale trim
     - 0.7 to 1.4 kHz
     - 937 Hz
     - 758 Hz
     - 1173 Hz
     - 720 Hz
     - 745 Hz
     - 1206 Hz
     - response
   * - Passband peaking above the DC gain
     - at most 0.5 dB
     - 0.14 dB
     - 0.10 dB
     - 0.17 dB
     - 0.13 dB
     - 0.11 dB
     - 0.17 dB
     - response
   * - Gain at 2 fc against the ideal -24.1 dB
     - within 1.5 dB
     - -0.99 dB
     - -0.65 dB
     - -1.24 dB
     - -1.06 dB
     - -0.83 dB
     - -1.19 dB
     - response
   * - CMRR at 50 Hz, nominal
     - at least 40 dB
     - 55.2 dB
     - 55.4 dB
     - 55.2 dB
     - 55.6 dB
     - 55.3 dB
     - 55.2 dB
     - cmrr
   * - CMRR at 50 Hz, worst of 30 mismatch samples
     - at least 40 dB
     - 45.1 dB
     - 44.4 dB
     - 46.1 dB
     - 
     - 
     - 
     - cmrr
   * - Output common-mode shift, 200 Hz at m = 0.5
     - at most 1%
     - 0.52 %
     - 0.66 %
     - 0.42 %
     - 0.81 %
     - 0.56 %
     - 0.46 %
     - tones
   * - THD, 200 Hz at m = 0.5 (extracted integrators)
     - at most -40 dB
     - -57.0 dB
     - -55.3 dB
     - -62.8 dB
     - -52.1 dB
     - -55.7 dB
     - -60.9 dB
     - tones
   * - THD at m = 1, 200 Hz
     - at most -30 dB
     - -43.8 dB
     - -36.2 dB
     - -50.8 dB
     - -39.5 dB
     - -42.5 dB
     - -46.6 dB
     - noise
   * - THD at m = 1, 0.8 fc
     - at most -30 dB
     - -45.7 dB
     - -41.6 dB
     - -47.5 dB
     - -41.5 dB
     - -47.2 dB
     - -46.1 dB
     - full_scale
   * - Power-down release to READY
     - at most 2 ms
     - 1.951 ms
     - 1.951 ms
     - 1.951 ms
     - 1.951 ms
     - 1.951 ms
     - 1.951 ms
     - wakeup
   * - Output error at READY, worst of m = 0, +0.9, -0.9 (missed, pending)
     - at most 1% of full scale
     - 2.25 %
     - 1.53 %
     - 2.08 %
     - 0.37 %
     - 0.75 %
     - 1.89 %
     - wakeup
   * - Analog supply current after READY
     - at most 1.0 uA at tt
     - 0.975 uA
     - 
     - 
     - 
     - 
     - 
     - wakeup
   * - Analog power-down current
     - at most 20 nA at fast
     - 
     - 
     - 2.36 nA
     - 
     - 
     - 
     - wakeup
   * - Common-mode loop phase margin
     - at least 45 deg
     - 65.0 deg
     - 63.8 deg
     - 65.7 deg
     - 61.6 deg
     - 62.4 deg
     - 66.8 deg
     - cmfb_loop
   * - Reference start-up after bias enable
     - at most 200 us
     - 14.5 us
     - 14.4 us
     - 14.7 us
     - 17.4 us
     - 15.4 us
     - 13.7 us
     - startup
   * - Dynamic range, .noise estimate (stretch, missed)
     - at least 55 dB
     - 47.2 dB
     - 47.6 dB
     - 46.0 dB
     - 47.9 dB
     - 47.6 dB
     - 46.8 dB
     - noise

.. figure:: datasheet_ladder_response.png
   :alt: Ladder response

   Differential current gain of the ladder's core at mid-scale trim, at tt,
   slow and fast, against the ideal fourth-order Butterworth at 1 kHz.
   Extracted integrators, make datasheet-ladder on commit 6e8de52.

The four drawn integrator cells take 0.575 mm2 with their dummy rings. They
pass DRC and LVS in their own configuration, signoff/ladder_integrators.toml.
