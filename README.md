# ilinlog-biquad

ilinlog-biquad is a fully differential log-domain second-order Butterworth lowpass for the
biopotential channel of an ECG and EMG patch chip on SKY130. It has a 1 kHz cutoff, draws under
1 uA, and its common-mode response is linear. Each integrator is derived from a cross-coupled Gm-C
prototype with a transconductor ratio of k = 2 in which every linear transconductor is replaced by
an exponential cell, so the common-mode transfer is a first-order lowpass of gain 1 and a plain
common-mode loop can hold it. The exponential devices are NMOS in weak inversion with their bodies
tied to their sources in deep n-well.

```
 INP ─┐                                                            ┌─► OUTP
 INN ─┤ log_compressor ─► log_integrator 1 ─► log_integrator 2 ─► exp_expander ─► OUTN
      │   │      ▲          (A states)     ◄── y crossed ──┘ (Y states)
      │ cm_sense cm_ctrl
      │   ▼      │            precharge_replica ─► precharge, injection, drain rail
      │  cmfb_ota
 TRIM[2:0] ─► bias_mirror ◄── bias_reference (PTAT beta multiplier, start-up)
                 └─► trim_line_delay ─► source line of every trimmed PMOS source
 CLK, PD ─► wake_sequencer ─► bias_en, pre, fast ;  READY ◄─
```

The fourth-order ladder `ilinlog_ladder` has the same pins and is a drop-in for the biquad. It
is a leapfrog simulation of the doubly terminated fourth-order Butterworth ladder built from four
variants of the same integrator, with the biquad's compressor, expander, common-mode loop,
reference, trim mirror, precharge replica and sequencer. A leaf cell of its own, `ladder_bias`,
runs the ladder's trim line at 2/3 of the biquad's and at five times that while the sequencer's
fast phase lasts.

```
 INP,INN ─► log_compressor ─► int 1 ─► int 2 ─► int 3 ─► int 4 ─► exp_expander ─► OUTP,OUTN
              (cm loop)        ▲ └─◄─x─┘ └─◄─x─┘ └─◄─x─┘  │  (damped: int 1 and int 4)
   bias_reference, bias_mirror ─► ladder_bias (2/3 line, 5x while fast) ─► every trimmed bias
   precharge_replica, wake_sequencer: the biquad's      ─◄─x─ : feedback crossed (minus sign)
```

## 1. Results

Every figure below comes from `signoff run signoff/ilinlog_biquad.toml` on commit bc20670 in the
project's working tree, outside CI (its `build/signoff/ilinlog_biquad/spec/values.csv`), whose
verdict is SIGNOFF PASS. Both integrators are simulated from their extracted layout (Magic, capacitance
only), and every other block from its schematic (xschem leaf cells netlisted with the kit's devices,
junction areas and estimated wire loads). Signoff's own table calls such a row "met on the
schematic", because not every block of the bench is drawn. The corners are tt (1.8 V, 27 C), slow
(ss, 1.62 V, 0 C, high R and C), fast (ff, 1.98 V, 70 C, low R and C) and four crossings of the
ranges that once missed a row or stopped a run, ff_hot_high (ff, 1.98 V, 70 C, high R and C),
ss_hot_high (ss, 1.62 V, 70 C, high R and C), ff_cold_low (ff, 1.98 V, 0 C, low R and C) and
ff_hot_high_lowvdd (ff, 1.62 V, 70 C, high R and C). The
other crossings are run by `make crossings`, and their results are in the design notes.

The datasheet (`doc/datasheet.rst`) gives the same rows with their views, together with the pins,
the typical characteristics, the wake-up timing, the trim procedure and the model. Its tables are
generated from the values of the run that it names, so they and the table below come from the
same run.

The mismatch rows differ from earlier runs because the power-down clamps of design notes 4.6
added devices, which moves the seeded draws. The table below gives each row of the specification
and the project's own rows. Where the specification sets a row at one corner (gain and supply
current at tt, power-down current at fast), only that corner is run. The open items of the project
are listed in `signoff/pending`.

| Figure | Limit | tt | slow | fast | ff_hot_high | ss_hot_high | ff_cold_low | ff_hot_high_lowvdd | Bench |
|---|---|---|---|---|---|---|---|---|---|
| Passband gain at 200 Hz (function_typical) | -1 to +1 dB at tt | +0.25 dB | | | | | | | function |
| Rejection of 6 kHz against 200 Hz | at least 20 dB | 33.1 dB | 36.7 dB | 29.1 dB | 37.8 dB | 37.1 dB | 28.6 dB | 37.9 dB | function |
| Cutoff at mid-scale trim | 0.7 to 1.4 kHz | 946 Hz | 772 Hz | 1182 Hz | 716 Hz | 750 Hz | 1218 Hz | 713 Hz | response |
| CMRR at 50 Hz, nominal | at least 40 dB | 46.7 dB | 46.8 dB | 46.7 dB | 47.1 dB | 46.8 dB | 46.8 dB | 47.0 dB | cmrr |
| CMRR at 50 Hz, worst of 30 mismatch samples | at least 40 dB | 42.1 dB | 41.4 dB | 43.2 dB | | | | | cmrr |
| Output common-mode shift, 200 Hz at m = 0.5 | at most 1% | 0.19 % | 0.33 % | 0.11 % | 0.27 % | 0.21 % | 0.17 % | 0.25 % | distortion |
| THD, 200 Hz at m = 0.5 (extracted integrators) | at most -40 dB | -58.9 dB | -56.8 dB | -59.3 dB | -58.3 dB | -58.1 dB | -59.6 dB | -58.1 dB | distortion |
| Power-down release to READY | at most 2 ms | 1.956 ms | 1.956 ms | 1.956 ms | 1.956 ms | 1.956 ms | 1.956 ms | 1.956 ms | wakeup |
| Output error at READY, worst of m = 0, +1, -1 | at most 1% of full scale | 0.40 % | 0.21 % | 0.21 % | 0.33 % | 0.63 % | 0.21 % | 0.26 % | wakeup |
| Analog supply current after READY | at most 1.0 uA at tt | 0.799 uA | | | | | | | wakeup |
| Analog power-down current, worst of three intervals | at most 20 nA at fast | | | 1.39 nA | | | | | wakeup |
| Output current in power-down (own row) | at most 1 nA | 4.3 pA | 3.0 pA | 5.6 pA | 4.6 pA | 4.1 pA | 3.6 pA | 4.7 pA | wakeup |
| Output current per side at rest (own row) | 15 to 45 nA | 27.6 nA | 23.2 nA | 34.5 nA | 25.8 nA | 27.7 nA | 29.0 nA | 25.8 nA | distortion |
| Common-mode loop phase margin | at least 45 deg | 65.2 deg | 64.1 deg | 65.9 deg | 61.9 deg | 62.7 deg | 67.1 deg | 62.0 deg | cmfb_loop |
| Reference start-up after bias enable | at most 200 us | 14.5 us | 14.4 us | 14.7 us | 17.4 us | 15.4 us | 13.7 us | 17.3 us | startup |
| THD at m = 1 (own row) | at most -30 dB | -45.9 dB | -38.4 dB | -53.8 dB | -43.7 dB | -45.2 dB | -48.7 dB | -43.4 dB | noise |
| Dynamic range, .noise estimate (stretch) | at least 55 dB | 48.8 dB | 49.6 dB | 47.6 dB | 50.0 dB | 49.2 dB | 48.2 dB | 50.0 dB | noise |
| Best trimmed cutoff against 1 kHz at 27 C, 1.8 V (stretch) | at most 6% | 3.78 % | 0.73 % | 3.37 % | 5.81 % | 0.73 % | 3.37 % | 5.81 % | trim |
| Sigma of the 50 Hz gain over 30 samples, of its mean (stretch, one seeded draw, while draws of 30 have spread from 3.0 to 5.5% in design notes 5.4, so the aim is not met on every draw) | at most 3% | 2.74 % | 2.97 % | 2.54 % | | | | | cmrr |
| THD at m = 1, worst of 30 mismatch samples (stretch) | at most -30 dB | | -22.0 dB | | | | | | full_scale |
| Model cutoff against the transistors (model and schematic) | at most 5% | 0.72 % | 0.64 % | 0.91 % | 0.84 % | 0.70 % | 0.82 % | 0.83 % | model |
| Model quiescent output against the transistors (own row) | at most 3% | 0.32 % | 1.12 % | 2.04 % | 2.09 % | 0.47 % | 0.61 % | 1.87 % | model |
| Failures of the sequencer's Icarus bench (RTL) | 0 | 0 | | | | | | | sequencer |
| Worst setup and hold slack, slow and fast, 5% derate (routed) | at least 0 ns | 24412 ns, 0.125 ns | | | | | | | flow |
| Routing, DRC and antenna violations (routed) | 0 | 0 | | | | | | | flow |

The drawn integrator has its own configuration, `signoff/log_integrator.toml`, in the same run.
It passes Magic's and KLayout's DRC and the LVS match, its planted layout fault is caught by the
LVS, and its cell is 303.6 x 461.5 um. Its own row, the common-mode DC gain of one integrator
against the prototype's 1, reads 0.984 to 1.012 at the five corners (extracted cell) against the
project's limit of 0.95 to 1.05. The extraction carries only part of the junction of each state's
p-well pocket to its deep n-well, because the PDK has no pw2dn device that Magic extracts, and the
core carries the rest as an estimate (design notes 6.7, pending item pocket_junctions).

![log_integrator layout](doc/log_integrator.png)

### 1.1 Fourth-order ladder

Every figure below comes from `signoff run signoff/ilinlog_ladder.toml` on commit 6e8de52 in the
project's working tree, outside CI (its `build/signoff/ilinlog_ladder/spec/values.csv`), whose
verdict is SIGNOFF OPEN because the wake-up error row is missed and stands in the pending list.
The CI run of commit 62189d6 on a clean clone wrote the same values, byte for byte.
The four integrators are simulated from their extracted layouts and every other block from its
schematic, at the biquad's six corners. The rows are the project's own, from the plan of the
ladder, and take the biquad's limits where the two filters share a quantity.

| Figure | Limit | tt | slow | fast | ff_hot_high | ss_hot_high | ff_cold_low | Bench |
|---|---|---|---|---|---|---|---|---|
| Passband gain at 200 Hz | -1 to +1 dB at tt | +0.28 dB | | | | | | tones |
| Rejection of 6 kHz against 200 Hz | at least 45 dB | 62.9 dB | 74.8 dB | 54.5 dB | 71.3 dB | 72.8 dB | 53.8 dB | tones |
| Cutoff at mid-scale trim | 0.7 to 1.4 kHz | 937 Hz | 758 Hz | 1173 Hz | 720 Hz | 745 Hz | 1206 Hz | response |
| Passband peaking above the DC gain | at most 0.5 dB | 0.14 dB | 0.10 dB | 0.17 dB | 0.13 dB | 0.11 dB | 0.17 dB | response |
| Gain at 2 fc against the ideal -24.1 dB | within 1.5 dB | -0.99 dB | -0.65 dB | -1.24 dB | -1.06 dB | -0.83 dB | -1.19 dB | response |
| CMRR at 50 Hz, nominal | at least 40 dB | 55.2 dB | 55.4 dB | 55.2 dB | 55.6 dB | 55.3 dB | 55.2 dB | cmrr |
| CMRR at 50 Hz, worst of 30 mismatch samples | at least 40 dB | 45.1 dB | 44.4 dB | 46.1 dB | | | | cmrr |
| Output common-mode shift, 200 Hz at m = 0.5 | at most 1% | 0.52 % | 0.66 % | 0.42 % | 0.81 % | 0.56 % | 0.46 % | tones |
| THD, 200 Hz at m = 0.5 (extracted integrators) | at most -40 dB | -57.0 dB | -55.3 dB | -62.8 dB | -52.1 dB | -55.7 dB | -60.9 dB | tones |
| THD at m = 1, 200 Hz | at most -30 dB | -43.8 dB | -36.2 dB | -50.8 dB | -39.5 dB | -42.5 dB | -46.6 dB | noise |
| THD at m = 1, 0.8 fc | at most -30 dB | -45.7 dB | -41.6 dB | -47.5 dB | -41.5 dB | -47.2 dB | -46.1 dB | full_scale |
| Power-down release to READY | at most 2 ms | 1.951 ms | 1.951 ms | 1.951 ms | 1.951 ms | 1.951 ms | 1.951 ms | wakeup |
| Output error at READY, worst of m = 0, +0.9, -0.9 (missed, pending) | at most 1% of full scale | 2.25 % | 1.53 % | 2.08 % | 0.37 % | 0.75 % | 1.89 % | wakeup |
| Analog supply current after READY | at most 1.0 uA at tt | 0.975 uA | | | | | | wakeup |
| Analog power-down current | at most 20 nA at fast | | | 2.36 nA | | | | wakeup |
| Common-mode loop phase margin | at least 45 deg | 65.0 deg | 63.8 deg | 65.7 deg | 61.6 deg | 62.4 deg | 66.8 deg | cmfb_loop |
| Reference start-up after bias enable | at most 200 us | 14.5 us | 14.4 us | 14.7 us | 17.4 us | 15.4 us | 13.7 us | startup |
| Dynamic range, .noise estimate (stretch, missed) | at least 55 dB | 47.2 dB | 47.6 dB | 46.0 dB | 47.9 dB | 47.6 dB | 46.8 dB | noise |

The response bench also prints the response at fc/2, fc, 2 fc and 6 fc against the ideal
fourth-order Butterworth (-0.017, -3.01, -24.1 and -62.3 dB), and the common-mode response of the
core with the loop held (DC gain 0.28, falling 3 dB near 0.4 fc). Its planted fault, integrator 3
taking the feedback of x4 uncrossed, is caught by the peaking row. The error at READY is missed
with a static input of 0.9 of full scale: when the fast phase ends, the ladder's two bias lines
settle at different rates and the states take a common-mode kick that the static input turns into
a differential error (design notes 10.3 and 10.11, design review section 12). The drawn ladder
integrators have their own configuration, `signoff/ladder_integrators.toml` (DRC, LVS, a
common-mode gain row per cell and two planted faults); the four cells take 0.575 mm2.

The plot below shows the ladder's differential response at tt, slow and fast against the ideal
fourth-order Butterworth at 1 kHz, from `make datasheet-ladder` on commit 6e8de52 (extracted
integrators, every other block from its schematic).

![ladder response](doc/datasheet_ladder_response.png)

## 2. Use

The project needs ngspice 45 with XSPICE and the Icarus shim (ivlng), xschem, Icarus Verilog, Magic,
KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11, the SKY130
PDK under `$PDK_ROOT` and `signoff`, the sign-off tool, which the project needs and does not contain. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list in `signoff/pending`.

```
make all         # netlists every schematic, compiles the sequencer and draws the integrator
make test        # own tests of the bench measurements and datasheet tables, then signoff run on every configuration
make layout-png  # redraws doc/log_integrator.png from the integrator's GDS (needs $PYTHON_EXE with klayout)
make sequencer   # the sequencer's self-checking bench around the model, in Icarus
make flow        # the stock OpenROAD flow of the sequencer, into build/flow
make crossings   # each block's shortest bench at six crossings of the ranges, outside CI
make datasheet-ladder
                 # the ladder's response plot against the ideal, outside CI
make model-records
                 # the model at every trim code and corner and a long 200 Hz spectrum, outside CI
make datasheet DATASHEET_RUN="CI run of commit 1234567"
                 # plots and tables of the datasheet, outside CI (see below)
```

`make datasheet` installs matplotlib from PyPI into a virtual environment under `build/venv`, runs
the short data decks of `signoff/plots/plots.toml` into `build/plots/`, draws the plots into `doc/`
and writes the datasheet's tables from the values of a finished `signoff run` (by default
`build/signoff/ilinlog_biquad/spec/values.csv` and its integrator counterpart, which `make test`
leaves). CI does not run it, and the run must be named because the tables quote it.

The supplies must ramp with PD high, because the sequencer has no reset but PD.

## 3. Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic; the integrator's variants come from one schematic and the unit counts in `log_integrator_variants.tcl` |
| `spice/` | `ilinlog_biquad_core` and `ilinlog_ladder_core` (analog blocks and wiring), `ilinlog_biquad` and `ilinlog_ladder` (core, sequencer, drivers), and `ilinlog_control` (sequencer and drivers that both include) |
| `rtl/` | `wake_sequencer`, synthesisable SystemVerilog |
| `model/` | `ilinlog_biquad_model`, the timed real-number model of the IP for Icarus, around the sequencer's RTL |
| `flow/` | the stock OpenROAD flow of the sequencer on sky130_fd_sc_hd: settings, constraints, timing report and figures |
| `layout/` | Magic script of the drawn integrator and its four ladder variants, run in batch into `build/layout/` |
| `scripts/` | `layout_png.py`, which renders a drawn cell to the picture in `doc/`, and the datasheet's plot and table generators |
| `benches/` | ngspice decks, one a bench, with shared fixtures and measurement functions in `include/`, the model bench's block decks, scripts and testbenches in `model/` and the datasheet's data decks in `plots/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list, with the crossing and plot configurations in their own folders |
| `tests/` | own tests (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet with its generated tables and plots, design review and design notes |
