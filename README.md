# vinca-sigma

vinca-sigma is a second-order, fully differential, feed-forward
switched-capacitor delta-sigma modulator for a microcontroller's 10 kHz
analog input, on IHP SG13G2 at 1.2 V (1.08 V to 1.32 V, -40 C to 85 C). It
samples at 1.28 MHz (OSR 64), quantizes with a 5-level flash and shapes the
mismatch of its four DAC units with data-weighted averaging (DWA). It
carries a published 0.18 um design (Porrazzo et al., "Power optimization of
high-resolution low-bandwidth SC delta-sigma modulators") to this process;
`doc/datasheet.rst` states each change.

Every block is on transistors and the first integrator is drawn: its
layout passes DRC and LVS, and the whole-modulator benches run its
extracted netlist. The model, the DWA's flow and several rows of the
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

Latest CI run, of commit be07cc1 on 2026-12-24 (clean clone, empty HOME,
153 minutes): `signoff/integrator1.toml` ended `SIGNOFF PASS`;
`signoff/modulator.toml` ended `SIGNOFF FAIL` because two runs stopped
with 'timestep too small' (dc sample 3 at 88.38 us, the sine at ss_cold at
338.38 us) and had no pending row. Those rows were added after the run
(commit 88aba78), and CI was not run again. Its figures are in
`build/ci_be07cc1` on the machine that ran it and are not yet copied into
the table below, which still gives the CI run of ce4655c (design notes,
sections 4.9 to 4.11).

The figures below come from one finished CI run (`.ci/run` on a clean
clone of commit ce4655c with an empty HOME, so `make check` and
`signoff run` on both configurations), on 2026-12-24. It took 96 minutes
of wall time. `signoff/integrator1.toml` ended `SIGNOFF PASS`: no DRC
error, an LVS match (145 devices, 28 ports), capacitance-only extraction
(2,276 fF of wiring, 68,817 um^2) and the planted missing via caught by
LVS. `signoff/modulator.toml` ended `SIGNOFF FAIL`: six of its ngspice
runs stopped with 'timestep too small' at the default tolerances (design
notes, section 4.9), so ten rows have no value at one corner or sample.
Both of its planted faults were caught. The rows that failed are now in
`signoff/pending`; CI was not run again after that.

Every bench that instantiates integrator1 (settle, loop1 and the whole
modulator) ran its extracted netlist; the other blocks are schematics
with estimated wire loads. The booster and ota1 benches use subcircuits of
the integrator files and so stay on the schematic. `doc/results.rst` holds
the same figures, written by `python/datasheet.py` from that run.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | |
|---|---|---|---|---|---|---|
| function_tt, function (sine, short-record function figure) | >= 70 dB | 85.5 | 81.3 | stopped | 85.5 | pending |
| power (sine) | <= 400 uW | 149.9 | | | | met |
| int1_swing (sine, x1 continuous peak) | <= 50 % | 35.9 | 37.0 | stopped | 30.5 | pending |
| x1 state at the CLK rises (sine, no row) | | 33.2 | 35.9 | stopped | 29.3 | |
| int2_swing (sine, x2 peak) | <= 50 % | 27.1 | 32.4 | stopped | 27.7 | pending |
| t_setup, t_hold (sine, project rows) | >= 300 ns | 387.5, 392.9 | 386.4, 393.7 | stopped | 387.8, 392.7 | pending |
| dc_error (dc, 128 codes at half scale) | <= 1 % | stopped | 0.058 | 0.034 | 0.001 | pending |
| dc_error_mismatch (dc, 5 samples at tt) | <= 1 % | 0.426, 0.429, stopped, stopped, 0.039 | | | | pending |
| startup (cycles to settled common modes) | <= 32 | 13 | 11 | 14 | stopped | pending |
| x1 at the reset release (startup, no row) | | -0.0002 mV | 0.0015 mV | -0.0003 mV | 0.0 mV | |
| ota1_pm (loop1, extracted) | >= 60 deg | 89.4 | 93.3 | stopped | 87.7 | pending |
| ota1_cm_overshoot (loop1, extracted) | <= 10 % | 0.46 | 0.50 | stopped | 0.34 | pending |
| ota2_pm (loop2) | >= 60 deg | 92.1 | 113.0 | 99.1 | 86.7 | met |
| ota2_cm_overshoot (loop2) | <= 10 % | 0.50 | 0.46 | 0.45 | 0.45 | met |
| int1_settle (settle, 0.1 %, extracted; both configurations) | <= 330 ns | 261.7 | 273.9 | 310.4 | 248.5 | met |
| ota1_booster_pm, ota2_booster_pm (booster, project rows) | >= 60 deg | 85.1, 87.5 | 84.9, 87.4 | 86.5, 88.5 | 85.7, 87.4 | met |
| boot_oxide_voltage (boot, project row) | <= 1.6 V | | | | 1.386 | met |
| boot_junction_voltage (boot, project row) | <= 6 V | | | | 1.967 | met |
| comparator_offset (comparator, sigma of 10 samples, project row) | <= 1 aD/32 | 1.29 | | | | missed, pending |
| dwa_failures, dwa_checked, dwa_reset (dwa) | 0, >= 10000, 0 | 0, 12000, 0 | | | | met |
| sndr, sfdr, model_agreement (model) | | | | | | not built, pending |
| flow_violations, flow_setup, flow_hold (flow) | | | | | | not built, pending |

The function figure is a short-record function figure: it checks that the
loop converts, with a spread of about 3 dB on an ideal loop, and is not an
SNDR (design notes, section 8.1). The specification's SNDR rows are
judged on the model.

The sine bench was also run at each corner outside CI on a working copy
that had the new integrators (schematic) and decoupling but the first
landing's clock generator, comparator, flash and ladder. Those runs went
through all 552 cycles and read an x1 peak of 32.1, 34.2, 30.3 and 36.2 %
at tt, ss_cold, ss_hot and ff_hot (design notes, section 6.1).

CPU time of each ngspice run in the same CI run, in seconds as ngspice
reports it, is listed below. Eight runs shared eight cores, with up to
three sine runs of the working copy above beside them for most of the run. `make probe`
read 6.39 s a cycle at ss_cold against the 3.5 s working limit
(`probe_cpu` in `signoff/pending`).

| Bench | tt | ss_cold | ss_hot | ff_hot | Samples at tt |
|---|---|---|---|---|---|
| sine (16 + 512 cycles) | 5068 | 5026 | 524, stopped | 5141 | |
| dc (16 + 128 cycles) | 101, stopped | 1634 | 1610 | 1701 | 1657, 1608, 383 and 936 stopped, 1517 |
| startup (48 cycles) | 467 | 459 | 423 | 278, stopped | |
| loop1 | 120 | 129 | 104, stopped | 110 | |
| loop2 | 20 | 22 | 23 | 20 | |
| boot | | | | 83 | |
| comparator | | | | | 51 to 68 each |

The block benches were also run once outside CI at nine crossings of
process, supply, temperature and passives (`make crossings`, design
notes, section 10.1). Two cases there are open and listed in
`signoff/pending`.

## Setting up

The project needs ngspice, Icarus Verilog, Verilator, KLayout, Magic,
netgen, Python 3 with its `venv` module (Debian's `python3-venv`), the IHP
SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`. `.ci/run`
installs the Debian packages among them. The two commands below build
everything else they need on a fresh clone: the DWA for d_cosim, the drawn
integrator1, and a virtual environment under `build/venv` with the Python
packages pinned in `requirements.txt`, in which every Python step and the
benches' post lines run.

```
make sim      # the whole modulator at the typical corner, waves in build/sim
make check    # builds the DWA, sizes the loop, runs pytest and signoff run
```

`make sim CORNER=ss VDD=1.08 TEMP=-40` runs the slow corner instead.
CORNER is tt, ss (ss_cold), ff (ff_hot) or a corner of
`signoff/modulator.limits.toml`, and make refuses any other name before it
builds anything, as well as a VDD or TEMP outside the specified 1.08 V to
1.32 V and -40 C to 85 C unless `ALLOW_OUTSIDE=1` is added. CORNER, VDD
and TEMP are read from the make command line only, never from the
environment.
`make size` prints the loop sizing beside the published design's figures,
`make layout` draws integrator1 into `build/layout/integrator1.gds` and
`doc/integrator1_layout.png`, `make probe` times a 20-cycle run at
ss_cold, `make accuracy` compares the harness's time-step control with a
tighter one, `make crossings` runs the block benches at the corners of
`benches/crossings.toml`, and `make spectrum` and `make datasheet` make
`doc/spectrum.png` and `doc/results.rst` from the last runs.

`signoff` is the project's sign-off: `make check` calls
`signoff run` on `signoff/integrator1.toml` (the drawn block) and
`signoff/modulator.toml` (the whole modulator), and the last line each
prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`, which CI prints on every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `layout/` | the klayout.db script that draws integrator1, and its plot |
| `rtl/`, `tb/` | the DWA in SystemVerilog, its testbench and reset test |
| `benches/` | ngspice decks of the sign-off rows, `blocks/` for block benches |
| `python/` | sizing, behavioural loop, spectrum code, bench scripts |
| `tests/` | pytest cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, results and plots |
