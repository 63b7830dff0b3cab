==========================================================================
vinca-sigma datasheet
==========================================================================

1 Description
==========================================================================

vinca-sigma is a second-order, fully differential, switched-capacitor
delta-sigma modulator for a 10 kHz analog input, on IHP SG13G2 at 1.2 V
(1.08 V to 1.32 V, -40 C to 85 C). It samples at 1.28 MHz with an
oversampling ratio of 64 and gives a 5-level thermometer code. The loop is
the low-distortion feed-forward loop: the input reaches the quantizer
directly through a passive capacitive adder, so the signal transfer is unity
and both integrators carry only shaped quantization noise. Data-weighted
averaging (DWA) shapes the mismatch of the four DAC units.

The design carries a published 0.18 um, 1.8 V, 17-level modulator (Porrazzo
et al., "Power optimization of high-resolution low-bandwidth SC delta-sigma
modulators") to this process. Section 6 states each change and its reason.

2 Interface
==========================================================================

The ports of the top cell ``modulator`` are listed below.

============  =========  ===================================================
Port          Direction  Level
============  =========  ===================================================
VDD, VSS      supply     1.08 V to 1.32 V
INP, INN      input      VCM +- 0.3 V, differential full scale +- 0.6 V
VREFP, VREFN  input      0.9 V and 0.3 V (D = 0.6 V) at every corner
VCM           input      0.6 V, input and output common mode
VCMI          input      0.3 V, virtual-ground common mode of the OTAs
IBIAS         input      5 uA into the pin
CLK           input      1.28 MHz, 50 % duty
RST_N         input      low clears the DWA pointer and both integrators
T3 to T0      output     thermometer code, T0 the lowest threshold
============  =========  ===================================================

Full scale is the differential reference D = VREFP - VREFN. The output
level is the number of ones in T, standing for -D, -D/2, 0, +D/2 and +D.
Half scale is a differential DC input of +0.3 V.

The internal sampling phase p1 is high while CLK is high. The comparators
decide just after the CLK fall, so T changes a few nanoseconds after each
CLK fall and holds until the next one. The host captures T on the CLK rise.
The setup and hold times of T to that edge are held by the project's rows
``t_setup`` and ``t_hold`` (at least 300 ns each), read by the sine bench at
every corner.

3 Operation
==========================================================================

Both integrators are delaying. With input u, output level v and quantizer
input y,

    x1[n+1] = x1[n] + k1 (u[n] - v[n])
    x2[n+1] = x2[n] + k2 x1[n]
    y[n]    = u[n] + c1 x1[n] + c2 x2[n]

The noise transfer function is (1 - z^-1)^2, chosen by ``make size`` as the
best SQNR (88.4 dB at -3 dBFS in a behavioural run) whose integrator peaks
stay small. The coefficients, realised in whole unit capacitors, are
k1 = 4/7, k2 = 1, c1 = 3.5 and c2 = 1.75. With every sign pattern of four
comparator offsets at 3 sigma (D/32 sigma referred to y) the behavioural
integrator peaks are 38.7 % and 37.4 % of D.

The clock generator makes two non-overlapping phases from CLK, delayed
copies for bottom-plate sampling, a DAC phase that rises with p2 (the
first integrator's gate ramps hold its reference switches off until the
comparators and the DWA have settled) and falls after it, and the
comparator clock, which rises with the p1d fall. Each delay is a MIM ramp
discharged by a copy of the clock's own 2.5 uA bias branch, squared by
three weak stages, so the delays follow IBIAS. In p1 the
first integrator samples the input on its four DAC units through
bootstrapped NMOS switches, the second integrator samples x1, and the adder
plates follow u, x1 and x2. At the p1 fall the four comparators decide. In
p2 the DWA selection puts each unit on VREFP or VREFN, both integrators
integrate and the adder is reset.

4 Blocks
==========================================================================

The blocks are listed below. Each is one hand-written SPICE subcircuit in
``spice/``, with the reason for each device size beside it.

===========  ===============================================================
Cell         Contents
===========  ===============================================================
integrator1  ota1 (PMOS-input folded cascode at 40 uA of tail, boosted NMOS
             cascodes, switched-capacitor CMFB), two bootstrap circuits,
             four DAC units of 470 fF a side with gate ramps on their
             reference switches, Ci1 of seven units, 1 pF across the
             outputs, bias decoupling, differential reset; drawn
             (``make layout``, ``doc/integrator1_layout.png``)
integrator2  ota2 (the same topology at 17.5 uA), Cs2 = Ci2 = 0.25 pF,
             bias decoupling
adder        Cf0 : Cf1 : Cf2 = 4 : 14 : 7 units of 50 fF a side,
             bootstrapped input switches, reset to VCM
ladder       rppd string of 29 unit lengths (13, 3 units, 13) with four
             decoupled taps at VCM +- aD/8 and +- 3aD/8
comparator   double-tail latch with a signal pair and a threshold pair,
             output latch; the four share one set of clock buffers
clockgen     non-overlap interlock, three bias-referenced delay stages with
             their own bias branch from VBP, drivers, reset buffers
bias         mirrors from IBIAS to the tails, sources and cascodes
flash        parent: ladder, four comparators and their clock buffers
modulator    parent: all blocks and the DWA
===========  ===============================================================

The DWA (``rtl/dwa.sv``) is synthesisable SystemVerilog. On each p2 rise,
once T has settled, it sets SEL to as many units as T has ones, placed
from a 2-bit pointer upward and wrapping, and advances the pointer by that
count. In ngspice it runs under Icarus through d_cosim.

5 Capacitor sizes
==========================================================================

``make size`` sizes the sampling capacitor from equation (1) of the
published design, in its fully differential two-phase form 4kT/(OSR Cs)
with an OTA factor of 1.5, so that quantization, thermal and 1/f noise
leave 83 dB (the 82 dB stretch row plus 1 dB) at 85 C with bcs capacitors.
The sizes are compared below with the published ones (its Table I).

==================  ============  ============
Item                Published     vinca-sigma
==================  ============  ============
Levels              17            5
Supply              1.8 V         1.2 V
OSR, fs             64, 1.28 MHz  64, 1.28 MHz
Cs1                 2.08 pF       1.88 pF
Ci1                 0.32 pF       3.29 pF
Cs2                 0.32 pF       0.25 pF
Ci2                 0.178 pF      0.25 pF
Cf unit             36.5 fF       50 fF
Cf0 : Cf1 : Cf2     2 : 7 : 15    4 : 14 : 7
==================  ============  ============

6 Changes from the published design
==========================================================================

Seventeen levels become five, so the flash has four comparators and the
DWA four elements, and the flash and the mismatch shaping stay small. The
larger quantization error of a 5-level quantizer makes the integrator
states larger, so k1 is 4/7 and Ci1 is larger than Cs1, where the published
design had Ci1 much smaller than Cs1.

The chopper is dropped. The 1/f noise of ota1 is carried by the area of its
input pair (192 um^2 each) and long folding devices instead. That misses
the 1/f noise budget of 7 uV rms from 60 Hz to 10 kHz (architecture,
section 5). The ``ota1`` bench reads 8.18 uV rms at tt from ``.noise``, an
estimate (design notes, section 3.7), and 7.4 uV to 9.3 uV at the other
corners. No row holds this figure.

The effect on the 82 dB stretch SNDR row is estimated below from the noise
budget, not simulated, since the model that gives that row is not built
yet. The -3 dBFS signal is 0.30 V rms differential, so 7 uV lies 92.6 dB
below it and 8.18 uV 91.3 dB below. Added in power to the thermal noise
(86 dB below the signal at 85 C with bcs capacitors) and the quantization
noise (85 dB below), the budgeted total falls from 82.06 dB
(10^-8.6 + 10^-8.5 + 10^-9.26) to 81.93 dB (10^-8.6 + 10^-8.5 + 10^-9.13),
0.14 dB less and just under the stretch row. At 9.0 uV (ff_hot) and
9.3 uV (ss_hot), the hot corners where the thermal budget is taken, the
same sum gives 81.8 dB. The sizes of section 5 keep 1 dB of margin on the
stretch row with 7 uV of 1/f noise, and with 8.18 uV that 83.0 dB becomes
82.8 dB.

The supply falls from 1.8 V to 1.2 V, so the reference shrinks to 0.6 V
differential. For the same thermal noise the sampling capacitor would grow,
but the 5-level loop's SQNR leaves room, so Cs1 stays near the published
value.

The input switches are clock-bootstrapped NMOS devices, since CMOS gates
lose conduction at mid-rail at 1.08 V and -40 C.

The OTA inputs sit at a separate low common mode (VCMI = 0.3 V) for the
headroom of the PMOS input pairs, and both integrators reset differentially
so that the pairs never leave their input range.

The NMOS cascodes of both OTAs are boosted by one transistor each, to hold
ota1's DC gain above the 60 dB of its budget at every corner (design notes,
section 3.2).

7 Results
==========================================================================

``make datasheet`` writes the figures of a finished sign-off run to
``doc/results.rst``. The committed copy comes from the CI run of commit
01be9fa on 2026-12-25, with integrator1 extracted where a bench
instantiates it and the other blocks on their schematics, and the README
gives the same figures with the limits. No ngspice run stopped in it.
``doc/spectrum.png`` (``make spectrum``) shows the output spectrum of the
typical-corner ``make sim`` run on commit 511186b, before the changes of
the corners and layout work, and ``doc/waves.png`` (``make sim``) the
clock phases, common modes, integrator outputs and codes of the same run.
