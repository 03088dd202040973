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

RESULTS_TABLE

## 2. Use

The project needs ngspice 45 with XSPICE and the Icarus shim (ivlng), xschem, Icarus Verilog, the
SKY130 PDK under `$PDK_ROOT` and `signoff`, the sign-off tool. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list in `signoff/pending`.

```
make all     # netlists every schematic and compiles the sequencer
make test    # own tests of the bench measurements, then signoff run on every configuration
```

The supplies must ramp with PD high, because the sequencer has no reset but PD.

## 3. Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | `ilinlog_biquad_core` (analog blocks and wiring) and `ilinlog_biquad` (core, sequencer, drivers) |
| `rtl/` | `wake_sequencer`, synthesisable SystemVerilog |
| `benches/` | ngspice decks, one a bench, with shared fixtures and measurement functions in `include/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | own tests (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review and design notes |
