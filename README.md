# vinca-sigma

vinca-sigma is a second-order, fully differential, feed-forward
switched-capacitor delta-sigma modulator for a microcontroller's 10 kHz
analog input, on IHP SG13G2 at 1.2 V (1.08 V to 1.32 V, -40 C to 85 C). It
samples at 1.28 MHz (OSR 64), quantizes with a 5-level flash and shapes the
mismatch of its four DAC units with data-weighted averaging (DWA). It
carries a published 0.18 um design (Porrazzo et al., "Power optimization of
high-resolution low-bandwidth SC delta-sigma modulators") to this process;
`doc/datasheet.rst` states each change.

This is a first cut: every block is on transistors and the loop converts at
the typical corner, but nothing is drawn yet and several rows of the
specification are still open (`signoff/pending`).

## Block diagram

```
                 +--------------+ x1  +--------------+ x2
  INP, INN --+-->| integrator1  |--+->| integrator2  |---+
             |   | k1 = 4/7,    |  |  | k2 = 1       |   |
             |   | 4-unit DAC   |  |  +--------------+   |
             |   +------^-------+  |                     |
             |          |          | c1 = 3.5            | c2 = 1.75
             |          |          v                     v
             +----------|------> adder (passive, attenuation a) --> sum
                        |                                            |
                    SEL[3:0]                                         v
                 +------+------+        T[3:0]         +---------------------+
                 |  DWA (RTL)  |<----------------------| flash: rppd ladder, |
                 +-------------+                       | 4 comparators       |--> T[3:0]
                                                       +---------------------+
  CLK, RST_N --> clockgen --> p1, p1d, p2, p2d, p2dac, latch, rst
  IBIAS      --> bias     --> vbp, vbpc, vbn
```

The output level is the number of ones in T, standing for -D, -D/2, 0,
+D/2 and +D, with D = VREFP - VREFN = 0.6 V. The internal sampling phase p1
is high while CLK is high; T changes a few nanoseconds after each CLK fall
and the host captures it on the CLK rise.

## Results

The figures below come from one finished CI run (`.ci/run` on a clean
clone of commit 511186b with an empty HOME, so `make check` and
`signoff run signoff/modulator.toml`), on 2026-12-23. Every figure is from
the schematic netlists of the transistor circuit; none comes from the
model, which is not built, or from a layout. The run ended
`SIGNOFF OPEN`: the spec check passed 17 of its 26 items, every failing
item is listed in `signoff/pending`, and both planted faults were caught.
`doc/results.rst` holds the same figures, written by `make datasheet` from
that run.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | |
|---|---|---|---|---|---|---|
| function_tt, function (sine, short-record SNDR of 512 codes) | >= 70 dB | 100.2 | 83.1 | 81.2 | 91.0 | met |
| power (sine) | <= 400 uW | 100.6 | | | | met |
| int1_swing (sine, x1 peak) | <= 50 % | 77.0 | 59.7 | 67.9 | 77.6 | missed, pending |
| int2_swing (sine, x2 peak) | <= 50 % | 25.2 | 26.5 | 22.1 | 25.0 | met |
| t_setup, t_hold (sine, T to the CLK rise, project rows) | >= 300 ns | 387.5, 392.9 | 386.2, 393.7 | 385.3, 394.2 | 388.0, 392.7 | met |
| dc_error (dc, 128 codes at half scale) | <= 1 % | 0.030 | 0.421 | 0.021 | 0.012 | met |
| dc_error_mismatch (dc, 5 samples at tt) | <= 1 % | 0.016 to 0.361 | | | | met |
| startup (cycles to settled common modes) | <= 32 | 12 | 10 | 13 | 15 | met |
| ota1_pm (loop1) | >= 60 deg | 90.2 | 98.4 | 94.9 | 87.3 | met |
| ota1_cm_overshoot (loop1) | <= 10 % | 0.63 | 0.62 | 0.55 | 0.48 | met |
| ota2_pm (loop2) | >= 60 deg | 94.2 | 117.4 | 101.5 | 88.8 | met |
| ota2_cm_overshoot (loop2) | <= 10 % | 0.50 | 0.47 | 0.45 | 0.44 | met |
| int1_settle (settle, 0.1 %) | <= 330 ns | 158 | 173 | 200 | 152 | met |
| boot_voltage (boot, project row) | <= 1.6 V | | | | 2.09 | missed, pending |
| comparator_offset (comparator, sigma of 10 samples, project row) | <= 1 aD/32 | 1.49 | | | | missed, pending |
| dwa_failures, dwa_checked, dwa_reset (dwa) | 0, >= 10000, 0 | 0, 12000, 0 | | | | met |
| sndr, sfdr, model_agreement (model) | | | | | | not built, pending |
| flow_violations, flow_setup, flow_hold (flow) | | | | | | not built, pending |

The function figure has only two noise bins, so it checks that the loop
converts and is not an SNDR. The 100.2 dB at tt is far above the
long-record quantization limit (88.4 dB in the behavioural run of
`make size`) and is taken as a high reading of that spread. The
specification's SNDR rows are judged on the model.

The same run noted that the operating points of the sine, dc, startup and
comparator benches converged only through ngspice's transient fallback.
`make sim CORNER=ss VDD=1.08 TEMP=-40` was run on the same commit beside
it and gave the same ss_cold figures as the CI run (83.06 dB, x1 at
59.7 %); it exits non-zero because `int1_swing` misses there, after
writing its waveforms.

CPU time of each ngspice run in the same CI run, in seconds as ngspice
reports it, is listed below. Eight runs shared eight cores, with the
`make sim` run above as a ninth. The whole CI run took 108 minutes of wall
time and 9.4 CPU hours, against the 45 minutes aimed at; `make probe` read
8.99 s a cycle at ss_cold against the 3.5 s working limit, and the miss is
listed in `signoff/pending` as `probe_cpu`.

| Bench | tt | ss_cold | ss_hot | ff_hot | Samples at tt |
|---|---|---|---|---|---|
| sine (40 + 512 cycles) | 4704 | 6443 | 4413 | 5660 | |
| dc (16 + 128 cycles) | 1361 | 2969 | 1297 | 1681 | 1163 to 1207 each |
| startup (48 cycles) | 358 | 445 | 368 | 481 | |
| loop1 | 52 | 55 | 50 | 50 | |
| loop2 | 22 | 20 | 18 | 22 | |
| settle | 21 | 23 | 28 | 25 | |
| boot | | | | 29 | |
| comparator | | | | | 51 to 78 each |

## Setting up

The project needs ngspice, Icarus Verilog, Verilator, Python 3 with numpy,
scipy, pytest and matplotlib, the IHP SG13G2 kit under `PDK_ROOT`, and the
sign-off command `signoff`. `.ci/run` installs all of them but `signoff` and
the kit.

```
make sim      # the whole modulator at the typical corner, waves in build/sim
make check    # builds the DWA, sizes the loop, runs pytest and signoff run
```

`make sim CORNER=ss VDD=1.08 TEMP=-40` runs the slow corner instead.
`make size` prints the loop sizing beside the published design's figures,
`make probe` times a 20-cycle run at ss_cold, `make spectrum` and
`make datasheet` make `doc/spectrum.png` and `doc/results.rst` from the
last runs.

`signoff` is the project's sign-off: `make check` calls
`signoff run signoff/modulator.toml`, and the last line it prints is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`, which CI prints on every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `rtl/`, `tb/` | the DWA in SystemVerilog, its testbench and reset test |
| `benches/` | ngspice decks of the sign-off rows, `blocks/` for block benches |
| `python/` | sizing, behavioural loop, spectrum and SNDR code, bench scripts |
| `tests/` | pytest cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, results and plots |
