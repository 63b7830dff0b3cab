==========================================================================
Design notes
==========================================================================

Each design failure met while building vinca-sigma is kept here with its
cause and its fix. Where a row of the specification is missed, every
attempt is recorded with its figure before the next one is made.

1 Sizing
==========================================================================

1.1 Noise transfer function
--------------------------------------------------------------------------

``make size`` compares second-order NTFs with peak gains from 2 to 4 in a
behavioural run at -3 dBFS with every sign pattern of four comparator
offsets at 3 sigma (D/32 referred to the quantizer input). Lower peak gains
cut the quantizer input range but cost SQNR: a peak of 2.0 reads 80.1 dB and
2.5 reads 83.0 dB, both below the 85 dB the noise budget leaves for
quantization. A peak of 3.5 reads 89.3 dB, but its integrator peaks at
k1 = k2 = 1 reach 0.90 D, so k1 and k2 would have to shrink and Ci1 and the
adder ratios grow. The pure (1 - z^-1)^2 reads 88.4 dB with peaks of 0.68 D
and is kept.

1.2 Sampling capacitor
--------------------------------------------------------------------------

With 88.4 dB of SQNR, 7 uV rms of 1/f noise and 1 dB of margin on the 82 dB
stretch row, the thermal noise must stay 85.2 dB below the -3 dBFS signal at
85 C. That needs 1.69 pF per side at bcs, so Cs1 is drawn as four 470 fF
units (1.88 pF). The first plan assumed 86 dB for thermal noise and 2.3 pF;
the difference is the SQNR of the chosen NTF, which leaves more room for
thermal noise than the plan's 85 dB.

2 DWA logic
==========================================================================

2.1 Reset test blind to a missing reset
--------------------------------------------------------------------------

The first RTL chose SEL with a ``case`` on the pointer. Icarus takes the
default branch when the pointer is unknown, so with the reset deleted the
reset test still read zero unknown outputs. SEL is now a shift of the
count-of-ones mask by the pointer, which passes an unknown pointer through.
With the reset removed the test counts 276 unknown bits (and the
testbench 3655 failures, with the logic of section 2.5).

2.2 Synchronous reset passing the testbench
--------------------------------------------------------------------------

The mid-run reset of the testbench happened to land while the pointer was
zero, so a synchronous reset passed. The reset now waits for a nonzero
pointer, and the Icarus test also reads the outputs before the first p1
rise. With the logic of section 2.5 a synchronous reset gives no
testbench failure but four unknown bits, which the reset test counts.

2.3 d_cosim analysis run twice
--------------------------------------------------------------------------

A deck with ``.tran`` and a ``run`` in its control block ran the analysis a
second time under ``ngspice -b``, and the Icarus image refused to restart
("This VVP simulation has already run and can not be reused"). Every deck
that holds the DWA runs exactly one analysis.

2.4 Planted fault that broke the build
--------------------------------------------------------------------------

The first draft of the pointer-wrap fault kept 2-bit case labels against a
3-bit pointer, and Verilator's width warnings stopped the build, which is
no catch. The fault as kept is lint-clean and is caught by 1798 failures of
the testbench.

2.5 T bits and SEL changes lost in d_cosim
--------------------------------------------------------------------------

In a 21-cycle whole-modulator run at tt, x1 followed k1 (u - v) within
4 mV in most cycles, but in about one cycle in three it was off by
k1 D/2: one DAC unit took the wrong reference. In those cycles three T
bits fell, one 100 ps before the other two, and SEL held two ones for a
code of one. SEL was combinational from T, so the first bit's change made
an output inside the same analog step. d_cosim cannot step back: when an
output falls due less than its delay before the end of the step, it cuts
the step and drops the inputs still queued, and the later bits never
reached the logic. With the logic delay raised to the 5 ns maximum step
the step was no longer cut, but two outputs in one step then lost a SEL
change, and SEL2 stayed high for three cycles.

The plan's combinational SEL is therefore replaced: the logic takes T,
the pointer and SEL on the p2 rise, 7 ns to 11 ns after the p1 fall, when T
has settled (about 2 ns after the fall). Every output change now follows
a single input event. SEL settles about 2.5 ns after the p2 rise, with the
bridges and a 1 ns logic delay, and holds through P2DAC; the pointer
advances on the p2 rise instead of the p1 rise. The testbench and the
reset test clock the logic the same way.

3 Amplifiers and integrators
==========================================================================

3.1 Tail current 24 uA to 26 uA instead of 20 uA
--------------------------------------------------------------------------

The pin mirror's copy device saw 0.3 V more drain voltage than the pin
diode. The pin diode is now stacked and the copy cascoded, which gives
19.3 uA to 20.3 uA over the corners. The pin voltage rose to 0.51 V to
0.80 V, so the 10 Mohm bench source takes 1 % to 1.6 % of IBIAS.

3.2 DC gain of the plain folded cascode
--------------------------------------------------------------------------

The plain folded cascode gave 55 dB to 58 dB against the 60 dB budget: the
NMOS devices reach a gm/gds of only 25 to 35 even at L = 2 um to 4 um. Each
NMOS cascode is now driven by a one-transistor booster, which gives 67 dB to
78 dB (66.6 dB at ff_hot, where the sinks enter triode).

3.3 Loop benches without an operating point
--------------------------------------------------------------------------

Held in p2 through 1 Gohm, about 35 pA of gate and switch leakage moved
the held nodes by tens of millivolts, and with no DC path for the output
common mode the operating point railed or failed to converge. The loop
benches hold the virtual grounds and the CMFB control node through 1 kH
inductors at the values read after the clocked run. They are open above
100 kHz, so the loop is unchanged where the phase margin is read.

3.4 Common-mode overshoot
--------------------------------------------------------------------------

ota1 read 11 % and ota2 10.06 % at ss_cold: in the held phase the
virtual-ground common mode floats and couples through the integrating
capacitor. A stronger CMFB made it worse (24 % with 200 fF sense
capacitors). With 50 fF sense capacitors both read under 0.7 % at every
corner. A first step method that injected charge into the CMFB node read
29 % from direct feedthrough; the benches step both outputs with equal
currents instead.

3.5 Mid-rail switches of integrator2 at ss_cold
--------------------------------------------------------------------------

The CMOS switches at VCM and x1 were nearly off at 1.08 V and -40 C (about
100 kohm), which put a shelf in the ota2 loop gain. They are widened to
2u/4u, and the CMFB transmission gates to 1u/2u.

3.6 Common mode after reset
--------------------------------------------------------------------------

The first whole-modulator runs showed x1 at a common mode of 1.2 V when
RST_N rose, settling over eight cycles, and the virtual grounds of
integrator2 pulled to -0.15 V in p2, which forward-biased the top-plate
switch junctions. The CMFB control node has no DC path and starts wherever
the supply ramp leaves it, and the reset only shorted OUTP to OUTN. The
reset now also puts both outputs on VCM and the CMFB control on the sink
replica (VBN), so each integrating capacitor is cleared to VCM - VCMI and
the first cycle after reset starts at the right operating point.

3.7 1/f noise of ota1
--------------------------------------------------------------------------

The input-referred noise at 1 kHz is 121 nV/sqrt(Hz) differential at tt,
about 8.6 uV rms from 60 Hz to 10 kHz, against the 7 uV budget. It was
148 nV/sqrt(Hz) before the input pair grew to 192 um^2 each and the top
sources to L = 4 um. The input pair and the folding sinks now contribute
about equally. This is an estimate from ``.noise`` in a private run, not a
row; it enters the SNDR rows through the model, which is not built yet.
The likely fix is to split each sink into a long fixed part on VBN and a
small part driven by the CMFB.

3.8 Bootstrap device voltages
--------------------------------------------------------------------------

The cascoded gate pull-down of each bootstrap keeps its drain-source
voltage within 1.6 V, but its drain junction to the grounded bulk sees the
whole boosted gate. The ``boot`` bench at ff_hot in the CI runs of commits
cd1ac87 and 511186b read 2.09 V in integrator1 (400 fF bootstrap capacitor) and
1.89 V in the adder. The row ``boot_voltage`` counts that reverse-biased
junction against the same 1.6 V as the oxide, which is stricter than the
kit's documents. The SG13G2 Process Specification (sections 2.1 and 2.2)
gives VGS at most 1.65 V at 125 C, BVDSS at least 2.0 V for NMOS and
2.2 V for PMOS, and 12 V for the junction breakdown; the 1.6 V of the
models' safe-operating-area flags is a blanket setting. An earlier
version of this note called 1.6 V the kit's drain-to-bulk limit, which
that document does not say. The row stays pending as it stands. Splitting
it into an oxide and drain-source row and a junction row is the planned
repair; it is not made yet.

4 Whole-modulator simulation
==========================================================================

4.1 'Timestep too small' in whole-modulator runs
--------------------------------------------------------------------------

The first whole-modulator runs stopped with 'timestep too small' after 5
to 116 cycles, at tt and at ss_cold, always at a clock edge. The attempts
are listed in order.

1. Trapezoidal integration with the default tolerances and a 20 ns maximum
   step stopped at cycle 110. Gear integration with a relative tolerance
   of 2e-3 stopped at cycles 24 to 52; ``rshunt``, ``gmin`` and ``cshunt``
   moved the stop earlier; ``trtol`` and ``itl4`` changed nothing.
2. A node tolerance of 10 uV and a maximum step of 10 ns let a tt run pass
   64 cycles, but another stopped at cycle 116 and ss_cold runs at cycles
   5 to 24.
3. Each stop was traced by saving every node up to it. In every case a
   slow ramp was crossing the threshold of a logic gate at that edge: the
   rppd RC delay of the clock generator into an inverter (ideal resistors
   in its place did not help, so the RC itself was the cause, not rppd),
   or the starved delay node of the comparator. Making that one comparator
   node fast let the failing run pass the edge where it had stopped.
4. The clock generator now builds its delays from long-channel inverters,
   and the comparator clock changes only at the p1 edges, never on the DAC
   edge. Runs at tt with these cells still stopped, now always 0.3 ns into
   a CLK fall, at cycles 3.5, 4.5 and 36.5, while only the clock input
   inverter was switching. Saving every node up to the stop showed no
   slow ramp and no node out of range.
5. Forty-cycle runs at tt, each changing one thing, all stopped at a CLK
   fall: 1 fF on every comparator node that had none (cycle 3.5), ideal
   resistors for the ladder (3.5), the default sparse solver in place of
   KLU (3.5), 10 pF across the supply pin (14.5). With the DWA replaced
   by controlled sources for this test only, ngspice named the node: "trouble
   with node vdd_pin" (3.5), so the stop does not need the d_cosim
   bridges. The cause inside the simulator was not found.
6. A relative tolerance of 1e-4 with Gear integration passed all 50 CLK
   falls of the same 40-cycle run with the cells unchanged, at about the
   cost of twice the CPU time a cycle (12.8 s against 6.7 s in runs
   that saved every node, with other runs sharing the cores). The
   whole-modulator decks now run with ``reltol=1e-4`` through their
   common harness, and the block benches set it themselves. The
   comparator offset bench keeps the default: with 1e-4 its operating
   point failed at tt, where the output latch is bistable while LATCH
   is low. Relative tolerances of 2e-4 and 3e-4 stopped at cycles 3.5
   and 14.5, and ``itl4=30`` or ``abstol=1e-10`` beside 1e-4 changed the
   CPU time by less than 10 %.
7. After the comparator clock (section 4.2) and the DWA timing (section
   2.5) were mended, 40-cycle runs at the default tolerance passed at tt,
   ss_cold, ss_hot and ff_hot, while trapezoidal integration stopped at
   cycle 32. The harness went back to the default, at half the CPU time.

The decks keep the 10 uV node tolerance and a 5 ns maximum step. The
modulator now also carries its own supply and reference decoupling
(10 pF each), which the plan gives to the IP.

4.2 Comparator clock in phase with p1
--------------------------------------------------------------------------

The comparator clock was drawn as two inverters from P1, under a comment
saying it is high while P1 is low. LATCH was therefore P1 itself: the
comparators decided about 2 ns after the P1 rise, with the adder plates
only 5 ns off their P2 reset, and T changed 10 ns after the CLK rise. A
40-cycle run at tt read 9.8 ns of hold time to the CLK rise against the
300 ns of the ``t_hold`` row; the loop still converted, because the DAC
selection follows T combinationally and the pointer update at the P1
rise happened to come 2 ns before T moved. LATCH now takes a third
inversion, so the comparators decide once P1 has fallen, and T holds from
a few nanoseconds after the CLK fall to the next one.

5 Quantizer
==========================================================================

5.1 Comparator offset over aD/32
--------------------------------------------------------------------------

The row ``comparator_offset`` holds the offset sigma of a comparator,
behind the loaded adder, to aD/32 (about 2.7 mV), with a read in the same
run. The first cut reads 4.05 mV, 1.49 aD/32 at tt over 10 samples
(``comparator`` bench), with a mean of +0.71 aD/32. Runs with the mismatch
of all devices but one group switched off read 0.96 aD/32 from the two
input pairs, 0.36 from the second-stage latch and 0.28 from the rest.
When LATCH rises the four signal pairs draw gate charge from the floating
summing node and lose 16 % to 21 % of the difference within 4 ns, so the
input pairs' offset is divided by about 0.8, and larger pairs lose more.
The attempts, each a run of the ``comparator`` bench on an edited copy
at tt over 10 samples:

1. Both pairs 16u/1.2u and a latch of twice the area: 1.04 aD/32, but
   four samples never decided; the latch tail could no longer drive the
   larger pair.
2. The same latch with pairs of 16u/1.8u: 1.04 aD/32, the same failure.
3. Threshold pair 32u/1.2u with hold capacitors four times larger, signal
   pair unchanged: 1.24 aD/32, mean +0.36.
4. As 3 with the signal pair 16u/1u and the threshold pair 32u/2u: 0.99
   at tt, 1.12 at ss_cold and 0.98 at ff_hot, but a systematic offset of
   -4.3 mV at tt and -5.7 mV at ff_hot, since the two pairs no longer
   track in threshold and gate charge.

None is taken: attempt 4 trades the random offset for a shift of a
quarter of the threshold spacing that moves with the corner. The summing
node (about 1.39 pF a side) sets a floor near 0.9 aD/32 for this first
stage. The candidate fixes are larger adder units, which allow larger
pairs at the same a, or a first stage with a preamplifier or offset
sampling. The row stays pending at 1.49 aD/32.

4.3 CPU time a cycle over the 2 s budget
--------------------------------------------------------------------------

``make probe`` (20 cycles at ss_cold) read 27.5 s of analysis time a
cycle with a relative tolerance of 1e-4. The 40-cycle runs of section 4.1,
item 7, at the default tolerance read 8.5 s a cycle at ss_cold, 6.5 s at
ss_hot and 8.6 s at ff_hot, against the 2 s budget. The whole modulator
takes about 1500 time points a cycle, nine tenths of them within 20 ns of
the two CLK edges, where the clock phases, the comparators, the bridges and
the switch drivers all move. The budget is missed; the sine bench's time
limit is raised to 240 minutes and CI takes longer than its aim.

After the harness went back to the default tolerance, ``make probe`` on
2026-12-23 read 179.8 s of analysis time for its 20 cycles, 8.99 s a
cycle at ss_cold, with one other whole-modulator run on the machine. The
working limit is 3.5 s a cycle and the aim 2 s. The miss stands in
``signoff/pending`` as ``probe_cpu`` until the flash's conditioning and the
time-step control are mended.

6 Integrator swing
==========================================================================

6.1 First integrator peak at the DAC edge
--------------------------------------------------------------------------

The sine run at tt (``make sim``, with a relative tolerance of 1e-4) read
an x1 peak of 76.8 % of D against the 50 % of ``int1_swing``, while the
integrator state at each CLK rise peaks at 28.4 % and x2 at 25.0 %. The
peak, 0.46 V differential, comes 3 ns after the P2DAC rise and is gone
within about 20 ns, when the bottom plates of the four DAC units jump from
the sampled input to the references in about 1 ns.

An earlier version of this note put the cause in the load on ota1's
output from integrator2 and the adder. The netlists show otherwise: the
adder's x1 plates are switched to VCM during P2 and integrator2 samples
x1 during P1, so in P2 x1 carries only its wire estimate and ota1's own
output. The review of the first landing (finding R15 in
``doc/design_review.rst``) traced the jump to the DAC edge itself. The
edge couples through the units onto the virtual grounds, divided by the
input pair's gate and parasitic capacitance, and reaches x1 whole because
nothing loads x1 in P2, before ota1 slews it back. The candidate fixes
are a load on x1 during P2, more ota1 current, or a DAC edge that ota1
can follow within the 330 ns of ``int1_settle``. None is tried yet, and
the row stays pending with its figure.
