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

The figures come from `signoff run signoff/modulator.toml`, run by CI
(`make check`) on the schematic netlists; `make datasheet` writes every
figure at every corner, and the CPU time of each bench, to
`doc/results.rst`. Rows not yet met are listed with their figures in
`signoff/pending`.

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
