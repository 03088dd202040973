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
 CLK, PD ─► wake_sequencer ─► bias_en, pre, fast ;  READY ◄─
```

## 1. Results

Every figure below comes from the schematic (xschem leaf cells netlisted with the kit's devices,
junction areas and estimated wire loads), simulated by `signoff sim signoff/ilinlog_biquad.toml
BENCH --corner CORNER`, which runs the named bench of `benches/`. No block is drawn yet, so no
figure comes from an extracted layout. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C,
high R and C) and fast (ff, 1.98 V, 70 C, low R and C).

The table below gives each row of the specification and the project's own rows. Where the
specification sets a row at one corner (gain and supply current at tt, power-down current at fast),
the other corners are printed for information and judge nothing. The THD row must finally hold on
the extracted integrator core, which is not drawn yet, so it stays on the pending list. The
open items of the project are listed in `signoff/pending`.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Passband gain at 200 Hz (function_typical) | -1 to +1 dB at tt | -0.85 dB | -0.78 dB | -1.14 dB | function |
| Rejection of 6 kHz against 200 Hz | at least 20 dB | 31.2 dB | 34.8 dB | 27.1 dB | function |
| Cutoff at mid-scale trim | 0.7 to 1.4 kHz | 981 Hz | 799 Hz | 1231 Hz | response |
| CMRR at 50 Hz, nominal | at least 40 dB | 46.8 dB | 47.2 dB | 45.3 dB | cmrr |
| CMRR at 50 Hz, worst of 30 mismatch samples | at least 40 dB | 42.5 dB | 42.5 dB | 41.6 dB | cmrr |
| Output common-mode shift, 200 Hz at m = 0.5 | at most 1% | 0.71 % | 0.97 % | 0.66 % | distortion |
| THD, 200 Hz at m = 0.5 (schematic, not yet extracted) | at most -40 dB | -56.0 dB | -52.8 dB | -56.4 dB | distortion |
| Power-down release to READY | at most 2 ms | 1.815 ms | 1.815 ms | 1.815 ms | wakeup |
| Output error at READY, worst of m = 0, +0.9, -0.9 | at most 1% of full scale | 0.38 % | 0.59 % | 0.29 % | wakeup |
| Analog supply current after READY | at most 1.0 uA at tt | 0.866 uA | 0.710 uA | 1.145 uA | wakeup |
| Analog power-down current | at most 20 nA at fast | 0.26 nA | 0.19 nA | 0.94 nA | wakeup |
| Common-mode loop phase margin | at least 45 deg | 67.7 deg | 66.7 deg | 68.7 deg | cmfb_loop |
| Common-mode loop gain at 50 Hz | (printed) | 43.8 dB | 44.2 dB | 42.5 dB | cmfb_loop |
| Reference start-up after bias enable | at most 200 us | 14.5 us | 14.4 us | 14.6 us | startup |
| THD at m = 1 (own row) | at most -30 dB | -45.0 dB | -39.5 dB | -46.1 dB | noise |
| Dynamic range, .noise estimate (stretch) | at least 55 dB | 48.5 dB | 49.5 dB | 47.3 dB | noise |
| Best trimmed cutoff against 1 kHz at 27 C, 1.8 V (stretch) | at most 6% | 1.93 % | 1.41 % | 4.91 % | trim |

## 2. Use

The project needs ngspice 45 with XSPICE and the Icarus shim (ivlng), xschem, Icarus Verilog, Magic,
the SKY130 PDK under `$PDK_ROOT` and `signoff`, the sign-off tool. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list in `signoff/pending`.

```
make all         # netlists every schematic, compiles the sequencer and draws the integrator
make test        # own tests of the bench measurements, then signoff run on every configuration
make layout-png  # redraws doc/log_integrator.png from the integrator's GDS (needs $PYTHON_EXE with klayout)
```

The supplies must ramp with PD high, because the sequencer has no reset but PD.

## 3. Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | `ilinlog_biquad_core` (analog blocks and wiring) and `ilinlog_biquad` (core, sequencer, drivers) |
| `rtl/` | `wake_sequencer`, synthesisable SystemVerilog |
| `layout/` | Magic scripts of the drawn cells (`log_integrator`), run in batch into `build/layout/` |
| `scripts/` | `layout_png.py`, which renders a drawn cell to the picture in `doc/` |
| `benches/` | ngspice decks, one a bench, with shared fixtures and measurement functions in `include/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | own tests (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review and design notes |
