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
NMOS cascode is now driven by a one-transistor booster. The ``ota1`` bench
(open loop, held in p2, with x1's p2 load) reads 75.9, 73.1, 71.9 and
71.3 dB at tt, ss_cold, ss_hot and ff_hot, with a unity-gain frequency of
13 MHz to 18 MHz.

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

The ``ota1`` bench takes the input-referred noise from ``.noise`` (an
estimate, since the devices are silent in transient). At twice the first
cut's currents it reads 112 nV/sqrt(Hz) differential at 1 kHz at tt, and
8.2 uV rms from 60 Hz to 10 kHz, against the 7 uV budget (7.4 uV at
ss_cold, 9.3 uV at ss_hot, 9.0 uV at ff_hot). The budget is missed. The
input pair (192 um^2 each) and the folding sinks contribute about equally.
No row holds this figure; it enters the SNDR rows through the model, which
is not built yet. The likely fix is to split each sink into a long fixed
part on VBN and a small part driven by the CMFB.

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
that document does not say. The row is now split into an oxide and
drain-source row and a junction row (section 8.4), and both are met.

3.9 Cascode booster loops
--------------------------------------------------------------------------

Each NMOS cascode of both OTAs is driven by a one-transistor booster, and
nothing showed that those local loops are stable (design review, finding
R16). The ``booster`` bench opens each loop with a Tian probe between the
booster output and the cascode gate, on one half of each OTA at its
integrating-phase operating point. The halves are subcircuits of the
integrator files with the two nodes as separate ports, joined by the OTA.
The bench writes both probe runs, and ``booster_post.py`` forms each loop
gain and its margin with the code of the loop benches (section 8.2).
The first run at tt read 49.4 degrees for ota1 and 38.1 degrees for ota2,
at unity-gain frequencies of 212 MHz and 272 MHz, above the pole of the
fold node with its large input and sink devices. A 100 fF MIM capacitor
on each booster output brings the crossing to 39 MHz to 60 MHz for ota1
and 23 MHz to 35 MHz for ota2, above the 6 MHz to 9 MHz of the main
loops, and the margins to 85 to 89 degrees at every corner. The rows
``ota1_booster_pm`` and ``ota2_booster_pm`` hold them to 60 degrees.

The fold node sat at 0.148 V at ff_hot, where the sinks reach triode. The
boosters are now half as wide (4u/1u in ota1, 2u/1u in ota2), which
raises their gate-source voltage and puts the fold node at 0.18 V to
0.34 V over the corners (0.26 V at tt). During the slewing at a large DAC
step the booster of the side whose sink takes the whole pair current still
falls to the ground rail, since that cascode must carry no current; it
recovers within the settling that ``int1_settle`` holds.

3.10 Shared bias lines
--------------------------------------------------------------------------

VBPC and VBP come from one bias cell for both OTAs. With 10 fF on the
line, VBPC swung from 0.505 V to 0.629 V at tt on ota1's DAC kicks, which
reached ota2's cascodes (design review, finding R22). Each OTA now
decouples VBP and VBPC to VDD and VBN to ground at its own cell, 1 pF each
in integrator1 and 0.5 pF in integrator2, and the kick itself is smaller
(section 6.1). A 20-cycle whole-modulator run at tt saw VBPC move by about
5 mV.

==========================================================================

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

4.4 Flash conditioning at the comparator reset
--------------------------------------------------------------------------

With looser time-step control the whole-modulator runs stopped with
'timestep too small' 7 to 9 ns after a CLK rise, and the operating point
at ss_cold failed gmin stepping with a singular matrix at an inner node of
the ladder (design review, finding R14). The stop was reproduced on the
20-cycle probe at ss_cold with ``option reltol=3e-3``: it came 8.45 ns
after the first CLK rise, 6 s into the run. During the failing step every
end-segment rppd reported 'V(i1,c) voltage is greater than specified by
vmax'. The kit leaves vmax of r3_cmc at 9.9e9 V, so the warning only says
that a Newton iterate had run away through the ladder. ngspice names no
node ('cause unrecorded'), and its last step of 6.25e-21 s is one eighth
of the minimum step, so Newton failed even where every capacitor pins its
node. Each attempt below is a probe at ss_cold that saved every node.

1. The end segments of the ladder, 13 rppd units in series each, left 24
   inner nodes that carry only the resistor model's own capacitance. Each
   end segment is now one rppd of 207.35 um, which holds 13.00 units
   within 0.05 % at tt, ss_cold and ff_hot. The singular matrix at the
   ladder left the operating point, and the stop moved from the first CLK
   rise to the third. With ideal resistors in the ladder, a diagnostic run
   only, the probe passed all 20 cycles.
2. Each comparator had its own clock buffers (LATCH to latchb, clock, the
   starved settle node and release), with 1 fF on latchb and none on the
   starved node. One set of buffers in the flash, four times as wide, now
   drives all four comparators, and the probe passed all 20 cycles at a
   relative tolerance of 3e-3. A diagnostic copy with 2 fF to 5 fF more
   on the comparator nodes that float during reset (tails, tail2, set,
   reset, the output stack nodes) passed as well.
3. The comparator bench started with P1 and P2 both low, so the adder
   plates and the summing nodes were held by gmin alone in its operating
   point. At ss_cold with three mismatch samples two of three operating
   points failed, with the ladder's vmax warning (one of three before
   item 1). The bench now starts in P2 with the plates reset, and all
   three samples ran.
4. Later stops, on the leaner clock generator of section 4.5 and the
   redesigned integrator1, came 11 to 37 ns after a CLK rise, each while
   a slow edge of the clock generator crossed a gate threshold: p2wait,
   kicked 0.15 V above VDD by the Miller charge of its long-channel stage,
   at the NOR (first landing), and p1s or p1wait, kicked 0.3 V to 0.4 V
   below ground, at the P1D rise. Section 4.1, item 3, found the same. A
   minimum inverter after each P1D and P2D delay stage, and in a further
   copy two tapered stages after every slow stage, left the stops in
   place.
5. Diagnostic runs only, each at relative tolerances of 3e-3 and 5e-3
   and with trtol 4. With the clock generator replaced by ideal phases in
   its own timing, the probe passed all 20 cycles every time, at 2.6 s to
   2.9 s a cycle. With the real NOR latch, P1, P2, LATCH and reset
   drivers, and only P1D, P2D, P2DAC and the two wait signals ideal, it
   passed every time as well, at 3.0 s to 3.7 s a cycle, with the same
   codes and x1 within 0.2 mV of the committed netlist at the default
   tolerance over the first 18 cycles. With the supply pin of the harness
   at 1 mohm in place of 1 ohm the committed netlist passed the same three
   settings. With the clock generator alone on an ideal supply it still
   stopped, in cycle 11.

The flash no longer shows in the stops. The whole modulator still stops
at looser tolerances, at the slow long-channel delay stages of the clock
generator, and that cause is not mended: a clock generator whose delays
come without a slow edge into a gate is the next attempt. The whole-modulator operating point still needs
ngspice's transient operating point at ss_cold: the supply starts at 0 V,
where every switch is off and most nodes float.

4.5 Fewer device evaluations a cycle
--------------------------------------------------------------------------

The four comparators share one set of nine buffer devices in the flash in
place of 36 (141 PSP devices in the flash in place of 168), the ladder has
5 rppd in place of 29, and the clock generator has 58 PSP devices in place
of 84:

- P1D and P2D come from one slow stage and a minimum inverter in place of
  two slow stages and an inverter.
- p1wait and p2wait are one slow stage from P1DB and P2DB.
- P2DAC is a three-input NAND of p2set, p2wait and RSTB, and rises with
  p2wait in place of six slow stages after P2 (section 4.6).
- LATCH is one inverter from P1, and RST and RSTB one inverter each.

The whole modulator now has 403 PSP devices, with integrator1 at 108. The
clockgen bench reads:

====================  ======  ========  =======  =======  ==========
Figure (ns)           tt      ss_cold   ss_hot   ff_hot   required
====================  ======  ========  =======  =======  ==========
non-overlap           6.15    6.86      9.31     5.82     at least 5
p1d after p1          4.79    5.20      7.10     4.70     at least 3
p2d after p2          3.73    3.98      5.51     3.67     at least 3
p2dac after p1 fall   21.8    24.8      32.0     20.0     at least 15
latch after p1 fall   0.37    0.57                0.26
====================  ======  ========  =======  =======  ==========

The first landing read 7.15, 3.51, 3.31 and 19.6 ns at tt, and 29.2 ns for
P2DAC at ss_hot. The first integrator keeps at least 358.6 ns to settle,
against the 355 ns of the plan. P2 now rises 1.9 ns after P1D falls at
ff_hot (3.8 ns before). At ff_cold, outside the four corners, the
non-overlap reads 3.96 ns and p2d 2.43 ns (4.81 ns and 2.23 ns on the first
landing). The bench now reads P2DAC's edges after the reset release and
LATCH's width from its next fall.

The comparator bench reads the same offset at tt and ff_hot as before
(1.30 mV, 1.28 mV without mismatch) and 2.79 mV at ss_cold in place of
2.36 mV, where the flip comes one ramp step (0.43 mV) later. The
``comparator_offset`` row reads 1.29 aD/32 at tt over 10 samples, against
1.49 before.

4.6 Reset charge from the DAC at ss_cold
--------------------------------------------------------------------------

During reset the DWA holds SEL at 0000, and each P2DAC drove all four DAC
units to -D against the reset switches; x1 read -32, +29 and +45 mV at
the ends of the reset cycles at ss_cold (design review, finding R19).
P2DAC is now held low while RST is high (at most 0.29 mV during reset in
the clockgen bench at every corner). The startup bench prints x1 at the
CLK rise that releases reset as ``x1_release_mv``: 0 at tt, 0.0073 mV
at ss_cold, -0.0003 mV at ss_hot and 0.0001 mV at ff_hot, with ``cycles``
at 13, 9, 13 and 14. The same runs print an ota1 input common-mode error
in the first p2 after reset of 42, 7.8, 46 and 113 mV; no row holds it,
and no figure of the first landing stands beside it.

4.7 Time-step control of the harness
--------------------------------------------------------------------------

Each setting was tried on the 20-cycle probe at ss_cold, on the netlists
of the time: A, the first landing; B, A with the single-rppd end segments;
C, B with the shared comparator buffers; D, C with the leaner clock
generator; E, D with the wire loads of the taps; F, E with the redesigned
integrator1 and its decoupling; G, as committed. The CPU time is the
analysis time a cycle, with three to eight other runs on the eight cores,
so it compares only roughly from row to row.

=======================================  ===============================  =========
Netlist and setting                      Result                           s a cycle
=======================================  ===============================  =========
A, reltol 3e-3                           stop 8.45 ns after CLK rise 0
A, xtrtol 2                              20 cycles                        7.98
B, reltol 3e-3                           stop 8.4 ns after CLK rise 3
B, reltol 3e-3, abstol 1e-10             20 cycles                        5.94
B, reltol 2e-3, abstol 1e-10, xtrtol 2   stop 8.4 ns after CLK rise 5
C, reltol 3e-3                           20 cycles                        5.58
D, reltol 3e-3                           20 cycles                        4.80
D, reltol 3e-3, xtrtol 3                 stop at 4.4 ns, supply ramp
D, reltol 3e-3, xtrtol 2                 stop 18 ns after CLK rise 4
D, reltol 5e-3                           stop 18 ns after CLK rise 12
E, reltol 3e-3, abstol 1e-10             stop 18 ns after CLK rise 9
E, reltol 3e-3, 10 ns step cap           stop 18 ns after CLK rise 10
E, reltol 2e-3, abstol 1e-10             20 cycles                        5.60
E, reltol 2.5e-3, abstol 1e-10           stop 18 ns after CLK rise 14
F, default                               20 cycles                        6.70
F, reltol 2e-3, abstol 1e-10             stop 16 ns after CLK rise 8
G, default                               20 cycles                        6.99
G, reltol 1.5e-3, abstol 1e-10           20 cycles                        6.05
G, reltol 2e-3, abstol 1e-10             stop 21 ns after CLK rise 19
G, reltol 3e-3                           stop 22 ns after CLK rise 6
G, xtrtol 2                              stop 22 ns after CLK rise 18
G, xtrtol 4                              20 cycles                        5.10
G, xtrtol 7                              stop 19 ns after CLK rise 2
=======================================  ===============================  =========

With xtrtol 4 in the harness, ``make probe`` read 5.44 s a cycle, but the
startup bench at ss_cold stopped 21 ns after the CLK rise of cycle 12. No
looser setting held through every run, and each stop costs a whole run in
CI, so the harness keeps the default tolerances. ``make accuracy`` runs
``benches/accuracy.sp`` (the reset and 40 cycles of the sine stimulus) at
tt and ss_cold with the harness's setting and again at a relative
tolerance of 1e-4 with trtol at 1, and compares the level and the
differential x1 at each CLK rise. For the default it read:

=======  ===============  =============  =========  =================
Corner   Codes differing  Worst x1 (mV)  s a cycle  s a cycle at 1e-4
=======  ===============  =============  =========  =================
tt       0                0.037          7.27       13.9
ss_cold  0                0.016          6.80       12.7
=======  ===============  =============  =========  =================

The x1 error is far inside the 1 mV allowed, so accuracy does not limit a
looser setting. The stops do.

4.8 CPU time a cycle after the changes
--------------------------------------------------------------------------

``make probe`` (20 cycles at ss_cold) read 9.21 s a cycle on the first
landing and 6.39 s a cycle as committed, with a load of about three other
runs, against the working limit of 3.5 s and the aim of 2 s. The limit is
still missed. Probes of the same kind, at the default tolerance, read:

================================================  =========
Netlist                                           s a cycle
================================================  =========
A, the first landing                              9.21
C, single-rppd end segments, shared buffers       8.71
D, and the leaner clock generator                 6.46
F, with the redesigned integrator1                6.70
G, as committed                                   6.99
G, ideal P1D, P2D, P2DAC and waits (diagnostic)   4.90
G, ideal clock phases (diagnostic)                3.79
================================================  =========

With ideal phases the probe took 14,211 time points and 45,616 Newton
iterations against 18,915 and 67,257, most of the difference in the slow
edges of P1D, P2D and P2DAC. The slow delay stages thus cost about a
third of the CPU time at the default tolerance, and with them made ideal
the probe passed every looser setting tried, at 3.0 s to 3.7 s a cycle.
Runs at tt, cut to 22 cycles where noted:

=============================  ===========  ==============  ==============
Deck                           s a cycle    cycles a run    s a run
=============================  ===========  ==============  ==============
sine (22 cycles)               7.41         530             about 3,900
dc (22 cycles)                 7.22         146             about 1,050
startup (whole run)            6.84         48              329
dc (whole run)                 6.80         146             993
=============================  ===========  ==============  ==============

The whole dc run read an error of 0.048 % at tt, and the startup runs took
298 s at ss_cold, 266 s at ss_hot and 1,014 s at ff_hot, the last with
eight runs on the eight cores (481 s in the first CI run).

The sine bench now warms up for 16 cycles in place of 40, since the
startup bench reads 9 to 15 cycles to settle over the corners, and the dc
bench keeps its 16 and its 128-code window.

4.9 Stops at the default tolerance in the CI run of ce4655c
--------------------------------------------------------------------------

The CI run of commit ce4655c (integrator1 extracted, the leaner clock
generator of section 4.5, the shared comparator buffers and the
single-rppd ladder) lost six runs to 'timestep too small' at the default
tolerances, each with a step of 6.25e-21 s or less:

=================  ========  ==================================================
Run                Stopped   Where
=================  ========  ==================================================
sine, ss_hot       36.85 us  26.6 ns after the CLK rise of cycle 47, every
                             ladder rppd past vmax in the failing step
dc, tt             7.13 us   0.44 ns after the CLK rise of cycle 9
dc, sample 3       26.68 us  16.9 ns after a CLK rise
dc, sample 4       70.03 us  in cycle 89
startup, ff_hot    24.33 us  in cycle 31
loop1, ss_hot      5 ps      'trouble with node vdd', at the start of the
                             clocked run
=================  ========  ==================================================

The first landing's CI ran all its runs at these tolerances without a
stop. loop1 holds no clock generator and no flash, only integrator1 and
the bias cell, and it ran at every locked corner and every crossing on
the schematic (section 10.1), so the extracted integrator1 netlist, with
its 1,300 parasitic capacitors, is the first suspect. A sine run at ss_hot
on the first landing's clock generator, comparator, flash and ladder with
the new integrators (schematic) and decoupling ran all 552 cycles, and
the 20- to 146-cycle runs of sections 4.7 and 4.8, on the new clock
generator with the integrator1 schematic, ran clean too. After the CI
run the dc deck at tt was cut to 10 us on a copy of that commit and run
twice through ``signoff sim``: on the extracted integrator1 it stopped at
7.13169 us exactly as in CI, and with ``--schematic`` it ran the whole
10 us. The stop comes with the extracted netlist, which has no
capacitor-only node; which of its elements sets it off is not found, and
the circuit is not changed after that CI run. A third diagnostic run of
the cut dc deck with ``rshunt=1e12`` added to the configuration's
simulator options went through the whole 10 us on the extracted netlist
(103 s), while loop1 at ss_hot, whose block harness already sets that
option, still stopped at the start of its common-mode step. The option is
not adopted: one run passing a stop is no accuracy run and no proof that
the other stops go.

4.10 The stops traced, and two attempts that were not kept
--------------------------------------------------------------------------

Each stop of section 4.9 was run again, on copies of commit 485dc82 whose
circuits are those of ce4655c, through ``signoff sim`` and then with
ngspice on the deck that ``signoff sim`` wrote. The runs repeat to the
last digit: the dc run at tt stopped at 7.13169 us, loop1 at ss_hot at
5 ps into its common-mode run ('trouble with node vdd') and the startup
run at ff_hot at 24.3341 us, as in CI. Every stop of a whole-modulator
run ends in steps cut by eight down to 6.25e-21 s with 'cause unrecorded',
which in ngspice means that no node failed the convergence test: a device
model kept Newton from converging. Runs that were changed anywhere
followed another path from some microseconds on, so one passing run of a
changed deck shows only that its path missed that instant.

What each diagnostic showed (the dc deck at tt cut to 10 us unless said):

1. Without the 1,039 wire capacitors of the extracted integrator1, or
   without those under 0.5 fF, or with the drain and source areas left to
   the kit's wrappers, the run went through. So did runs with
   ``rshunt=1e12`` and without KLU. These only change the path.
2. With the DWA's adc_bridge threshold moved by 1 uV the run stopped at
   the same 7.13169 us on the same path, so no bridge input sat at its
   threshold. With ``itl4=100`` it also stopped there: a hundred Newton
   iterations did not converge at any step size.
3. XSPICE limits the change of a code model's analog input to a quarter
   of its value or 0.1 V between Newton iterations and counts each limited
   iteration as not converged. With the limit lifted
   (``convstep=2 convabsstep=2``) the dc run at tt went through, its path
   leaving the committed one at 1.66 us, where the limit had acted; the
   sine at ss_hot ran past 36.85 us to the 40 us of the cut deck; the
   startup run at ff_hot stopped at the same 24.3341 us; and dc sample 2,
   which ran in CI, stopped at 22.78 us. Not kept: it moves the stops and
   does not remove them.
4. At the startup stop at ff_hot, p1s and p2s, the outputs of the clock
   generator's long-channel delay stages, were coming back from -0.84 V
   and +2.20 V. The ``clockgen`` bench now prints the slow-stage outputs
   beyond the rails (``slow_under_mv``, ``slow_over_mv``). On the
   committed clock generator they read, below ground and above the supply:

   =======  ==========  ==========
   Corner   under (mV)  over (mV)
   =======  ==========  ==========
   tt       915         940
   ss_cold  958         949
   ss_hot   808         855
   ff_hot   843         885
   =======  ==========  ==========

   On every edge the channel charge of the 0.3 um wide, 4 um to 14 um long
   devices couples into an output that carries only a minimum inverter's
   gate, until a drain junction clamps it. On silicon that forward-biases
   the junctions and injects carriers into the substrate each cycle.
   Section 4.11 mends it.
5. Attempt on the delay stage: a weak inverter (0.3 um wide, 1 um to
   2 um long) charging a MIM load of 96 fF to 150 fF, the delays held by
   the lengths and loads (P1D stage 2u/1.4u with 150 fF, P2D stage
   2u/0.6u with 150 fF, wait stages 1u/0.7u and 1u/0.65u with 96 fF). The
   kicks fell to at most 35 mV below ground and 22 mV above the supply at
   every corner and crossing, and the clock bench read a non-overlap of
   7.2, 9.9, 13.1 and 6.1 ns, P1D 5.2, 7.0, 9.5 and 4.5 ns, P2D 4.9, 6.5,
   8.9 and 4.2 ns and P2DAC 19.4, 27.7, 34.1 and 15.3 ns at tt, ss_cold,
   ss_hot and ff_hot (ff_cold: 4.1, 2.9, 2.7 and 11.3 ns). The clock
   generator alone ran 32 cycles at tt without a stop. In the whole
   modulator, with the XSPICE limit of item 3 lifted, the sine at ss_hot
   ran its 40 us, but the dc run at tt and all five mismatch samples
   stopped within 20 us, each 7.1 ns to 7.3 ns after a CLK rise, where
   p2wait falls through the NOR's threshold and P1 starts to rise; the
   startup run at ff_hot stopped at 29.01 us. Not kept.
6. On that failing set (dc at tt and five samples, cut to 25 us):
   without KLU 4 of 6 stopped (sample 5 at 107 ns); with
   ``cshunt=1e-16`` 4 of 6; with ideal capacitors in place of the MIM
   loads 4 of 6; with ``method=trap`` 6 of 6; with ``pivrel=0.1`` 1 of 4
   with KLU and 2 of 4 without. On sample 5 cut to 1 us, ``gmin=1e-11``,
   ``itl4=100`` and ``rshunt=1e12`` stopped at the same instant, while
   ``reltol=1e-4``, ``method=trap``, ``maxord=1``, ``cshunt`` and
   ``pivrel=0.1`` each ran through once. With the DWA's XSPICE devices
   replaced by fixed SEL sources (trtol held at 1) a run stopped at
   20.7 ns after a CLK rise with 'trouble with node vdd_pin', so the
   stops do not need XSPICE.
7. loop1 at ss_hot: the common-mode run starts from an operating point
   with its holds through 1e3 H inductors and 1 mohm. Its first 5 ps
   step did not converge, nor did any shorter retry. With 10 H, 100 H,
   1e4 H or 1e5 H, with ``vntol=1e-4`` or ``abstol=1e-9``, or with a first
   step of 0.5 ps or 2.5 ps the run went through. The loop benches now
   start that run with an output step of 0.05 ns (first step 0.5 ps),
   the step cap staying at 0.5 ns. loop1 and loop2 then ran at all four
   corners on the extracted integrator1 (``signoff sim``, 2026-12-24):
   ota1_pm 89.4, 93.3, 91.5 and 87.7 deg and ota1_cm_overshoot 0.46,
   0.50, 0.38 and 0.34 % at tt, ss_cold, ss_hot and ff_hot; ota2_pm
   92.1, 113.0, 99.1 and 86.7 deg.

A CI run of commit 5323310 (the circuits of ce4655c) was started and
then stopped for the clock generator of section 4.11; before it was
stopped its dc run at tt and its sine at ss_hot had stopped again, after
230 s and 930 s of CPU.

Where it stood after these runs: the whole-modulator stops are Newton
failures that hold at every step size at particular instants near the
clock generator's slow edges, and they need the rest of the modulator
around the clock generator. Which model evaluation diverges is not found;
ngspice 45 names no element. The next attempt, a clock generator whose
delays come from fast edges only, is section 4.11.

4.11 A clock generator with fast edges only
--------------------------------------------------------------------------

Each delay is now a chain of weak inverters (0.3 um and 0.6 um wide,
0.5 um long), each charging a 30 fF MIM load, so every edge into a gate
takes about 1 ns and the channel charge is about a tenth of the load:
seven stages from P1 to P1D and from P2 to P2D, three for each wait, and
two more of 58 fF between p2wait and the P2DAC gate, which hold P2DAC at
15 ns or more at ff_hot. The clock generator has 94 PSP devices and
22 MIM loads in place of 58 devices, and the whole modulator 439 PSP
devices. The ``clockgen`` bench (``signoff sim``, schematic, 2026-12-24) reads:

====================  ======  ========  =======  =======  ==========
Figure (ns)           tt      ss_cold   ss_hot   ff_hot   required
====================  ======  ========  =======  =======  ==========
non-overlap           7.91    10.99     13.59    6.21     at least 5
p1d after p1          5.51    7.53      9.45     4.35     at least 3
p2d after p2          5.37    7.35      9.23     4.24     at least 3
p2dac after p1 fall   19.5    27.1      33.4     15.3     at least 15
slow outputs below    31      23        26       42       (mV)
slow outputs above    11      13        10       9        (mV)
====================  ======  ========  =======  =======  ==========

P2DAC at 33.4 ns after the P1 fall at ss_hot leaves the first integrator
357 ns, against the 355 ns of the plan. At the nine crossings
(``make crossings`` with the clock bench) every figure is met but at
ff_cold, 1.32 V and -40 C: non-overlap 4.70 ns and P2DAC 11.7 ns
(3.96 ns and 14.9 ns before), listed as ``crossing_clockgen_cold``; no
output leaves the rails by more than 39 mV there.

Judged first on the runs that the MIM-loaded stage of section 4.10 had
failed, all outside CI and with the harness as committed: the dc bench at
tt and its five mismatch samples, cut to 25 us, ran all 32 cycles each,
and the startup bench ran its 48 cycles at ff_hot (the CI stop of
section 4.9; 14 cycles to settle) and at ss_cold (11 cycles). These
288 cycles are too few to show a rate near that of the CI run of
ce4655c (five whole-modulator stops in about 3,700 cycles); the next CI
run is the test.

The CI run of be07cc1 (2026-12-24, 153 minutes of wall time) then ran
every dc corner, four of the five dc samples, all four startup runs, all
four loop1 runs and the sines at tt, ss_hot and ff_hot through. Two runs
stopped with 'timestep too small ... cause unrecorded': dc sample 3 at
88.38 us, 0.47 ns after a CLK rise, where only the clock input buffer
moves (as the ce4655c stop at tt, 0.44 ns after a CLK rise), and the sine
at ss_cold at 338.38 us. That is two whole-modulator stops in about
3,700 cycles against five before. integrator1 ended SIGNOFF PASS;
modulator ended SIGNOFF FAIL because these two stops had no pending row;
the rows were added after that run and CI was not run again.

4.12 The stops traced at 1.32 V and -40 C, and the clock edges in segments
--------------------------------------------------------------------------

At the cold, high-supply end of the ranges the landed circuit (commit
6762daf) stops far more often than at the four corners (design review,
R38). ``signoff sim signoff/modulator.toml dc --corner tt --at vdd=1.32
--at temp=-40`` (2026-12-24) stopped five of its six runs with 'Timestep
too small ... cause unrecorded': the nominal run at 13.7722 us, mismatch
samples 1, 2, 4 and 5 at 11.0378, 33.6941, 18.8503 and 3.2253 us; sample 3
ran its 146 cycles (1,715 s of CPU). Every stop lies 0.3 ns to 0.35 ns
into a CLK edge.

Sample 5 was run again from the deck that ``signoff sim`` wrote, with the
kit's PSP library wrapped by the review's evaluation trace (the tool notes
give its build). It repeats the stop at 3.2253 us. The CLK rise starts at
3.2250 us; the steps that follow are 0.1 ns and 0.2 ns, set by ngspice's
rule for the first step after a breakpoint (a tenth of the distance to the
next one) and then doubled, and the third step, 0.4 ns from 3.2253 us to
3.2257 us, crosses the middle of the 1 ns ramp, where the clock input
inverter switches. Within that one step the whole chain behind it has to
switch at once: the clock input, the non-overlap gate, the P2 drivers and
the adder's bootstrap clocks. The Newton iteration of that step does not
converge. In pass 6 the series-PMOS node of the non-overlap NOR stands at
2.73 V, in pass 9 a node of the P2D delay chain at 8.5 V, in passes 27 to
37 the cascode, pull-down and pass nodes of the adder's bootstraps swing
between -8.9 V and +6.0 V, in pass 45 a pass node of the INN bootstrap
reaches -758 V, in passes 47 and 48 a node of comparator 3 reaches
-4.6e5 V and -1.2e7 V, and from pass 49 the solution is NaN. So the NaN
is the end of a Newton divergence, as in the review's trace at ff (tool
notes), and the first node to leave the rails is a series node between
two devices of a logic gate, which has almost no capacitance and no DC
path while its stack is off.

Two facts make such a step fatal. The kit's PSP 103.6 has no limiting of
the Newton update, where ngspice's own MOS models bound each update; and
on a failed step ngspice cuts the step by eight and starts again from the
last iterate, which OSDI devices read as their previous solution (the
native models would start from their predicted states), so once the
iterate is NaN every retry fails down to 6.25e-21 s. The second is a
defect of the simulator as installed; no small deck that shows it is
committed, because a step that diverges to NaN has so far needed the
whole modulator around it. The cause that the project can remove is the
first: a step long enough for a chain of fast gates to switch inside it.

Candidates, each on the same decks:

=============================================  ==========================  ================
Candidate                                      Stops                       CPU (probe)
=============================================  ==========================  ================
A, as landed (pulse source on CLK)             5 of 6 runs at tt (146      171.4 s
                                               cycles each); 4 of them
                                               within the first 30 us
B, CLK and RST_N edges in ten segments         0 in 11 runs at tt and 11   177.1 s (+3.3 %)
                                               at ff, each to 30 us
                                               (about 810 cycles)
=============================================  ==========================  ================

Candidate B writes the bench's 1 ns linear edges as ten straight
segments, the same waveform as the pulse source. Each corner of a segment
is a breakpoint, so the step after it starts at 10 ps and no step across an
edge exceeds about 50 ps. Traced at the same edge of sample 5, every step
across the ramp converged in 2 to 5 Newton passes and no iterate left the
range of -0.1 V to 1.7 V; the run went on to 12 us. The 22 runs of the
table are the nominal run, the five mismatch samples and seeds 6 to 10 of
the dc bench at tt and at ff (``--corner ff_hot --at temp=-40``), each
1.32 V and -40 C, cut to 30 us (``build/stop`` on the machine that ran
them, 2026-12-24); in the same 30 us candidate A stops in four of its six
runs at tt and, per the review, in sample 3 at ff (18.850 us). The CPU
column is ``make probe`` at ss_cold on the landed circuit, both run side
by side on the same machine. Candidate B is adopted in the harness of the
whole-modulator benches; its accuracy run and the stop-rate set on the
final circuits are in section 4.14.

4.13 A clock generator with one bias-referenced stage per delay
--------------------------------------------------------------------------

The clock generator of section 4.11 sets off 33 gate edges in series on a
CLK rise and 37 on a fall, and its chains take two thirds of a cycle's
Newton iterations (design review, R27). Each delay is now one stage: a MIM
ramp discharged by a copy of the clock's own 2.5 uA bias branch (VBC, kept
apart from the OTAs' lines), ending in a squarer, so the delays scale
mostly as VDD/IBIAS. Attempts, each run as ``make probe`` (20 cycles at
ss_cold) and where it went through as whole-modulator runs at the cold
crossings:

1. A fast squarer (a minimum inverter with an NMOS feedback onto the
   ramp). The clock bench met every timing figure at the four corners and
   nine crossings with IBIAS at 4.5, 5.0 and 5.5 uA, but the probe stopped
   at 6.35787 us and the startup bench at tt at 6.35824 us, where a ramp
   reaches its squarer's threshold. Along the quiet linear ramp the step
   grows to 1 ns to 2 ns, and the squarer and every gate after it switch
   inside the step that crosses the threshold. Traced, the first node out
   of bounds was the series node of the P1 NAND (-4.8 V, pass 23). With
   5 fF or 10 fF on every series node, with the feedback device 1, 2 or
   4 um long, or with three plain inverters and no feedback, the probe
   stopped, mostly at the first threshold crossing (0.89 us). Not kept.
2. A weak squarer, the fast-edge stage of section 4.11 (0.3/0.5 um NMOS,
   0.6/0.5 um PMOS into 30 fF) with the feedback device. The probe
   stopped at 0.899116 us: the squarer's edge, driven by the slow ramp,
   took some nanoseconds, the step grew to 1.9 ns, and the P2D gate and
   the P1 path switched inside it (first out of bounds: the series nodes
   of the P2D and P1 NAND gates, at 3.6 V and -8.2 V). Not kept.
3. The weak squarer with its feedback, followed by two more weak stages,
   so that the edge leaving the stage takes about 1 ns. The probe ran its
   20 cycles and the dc bench at tt, 1.32 V and -40 C its nominal run and
   samples 1 and 2 to 12 us. Run side by side with the clock generator of
   section 4.11, the probe took 58,719 Newton iterations and 13,643 time
   points against 73,271 and 15,901 (-20 %).
4. With P2D and P2DAC both taken from the delay's edge at two gate
   thresholds, P1 could rise before P2DAC had fallen: a start-up deck
   (supply ramped over 5 us, IBIAS present or ramped over 20 us) read an
   overlap of P1 and P2DAC of 0.38 V. P2D is now a NAND of the delayed
   edge, P2 and the complement of P2DAC, so P1 waits for P2DAC; the same
   deck reads at most 9 mV of overlap of P1 and P2 and at most 35 mV of
   P1 or P1D with P2DAC, and 0.11 V of P1D with P2D while the supply
   passes 0.36 V, below any switch's threshold; the delayed copies are
   gated by their phases, so they hold the order while the bias settles.
   This circuit (attempts 3 and 4, commit d71b286) then stopped twice:
   ``make accuracy``'s run at ss_cold at 2.85357 us and the dc run at
   ss_cold of a CI run of that commit at 15.3536 us (that CI run was
   stopped there by hand). Traced at the first, the steps grew along the
   wait stage's ramp from 0.13 ns to 1.12 ns, and in the next step of
   1.59 ns the wait stage's ramp and squarer output stood at -0.66 V and
   1.68 V in pass 3, the feedback loop between them, before the P2
   cascade (its NAND at -3.35 V, the adder's bootstrap pull-down nodes at
   -5.6 V) ran away to NaN. Not kept.
5. The same without the feedback device: the squarer is three weak
   inverters with MIM loads, the first of which turns the ramp's
   0.1 V/ns into an edge of about 1 ns. Run from the decks of attempt 4's
   stops and of its CI run, with only the delay stage changed (2026-12-24,
   ``build/stop`` on the machine that ran them): the accuracy deck at
   ss_cold through its 40 cycles, the dc bench at tt, 1.32 V and -40 C
   (nominal and sample 1) and at ff there (nominal) to 25 us, and the dc
   and sine decks at ss_cold, the dc at ss_hot and the sine at tt to
   30 us, about 300 cycles, with no stop. Kept. The stop-rate set of
   section 4.14 judges it.

6. With the clock's 2.5 uA branch in the bias cell, every block bench
   that includes that cell simulated a changed matrix, and in a CI run of
   commit b090fac (2026-12-24, stopped by hand once this was seen) the
   loop benches' common-mode runs stopped at their first step: loop1 at tt
   and ff_hot, loop2 at ff_hot ('trouble with node vdd' and 'vtie#branch'
   at 1e-17 s to 1e-12 s). The common-mode run starts from the operating
   point with its holds through 1 kH inductors, which ill-condition the
   matrix at picosecond steps (section 4.10, item 7). With the inductors
   at 100 H for that run loop1 still stopped at ff_hot and the overshoot
   read 6 % to 9 % against 0.3 % to 0.5 %, and at 10 H 130 % to 270 %, so
   the bench's common-mode figure depends on its holds (a measurement
   question left to the margins issue, design review R32). The branch is
   now inside the clock generator, fed from VBP, and the bias cell and the
   block benches are again as landed (commit 6762daf), whose loop benches
   ran at all four corners in the CI run of be07cc1. The same CI run of
   b090fac ran its dc bench at the four corners and five samples and its
   startup bench at the four corners with no stop (about 1,500 cycles):
   dc errors of 0.026, 0.020, 0.025 and 0.383 % at tt, ss_cold, ss_hot and
   ff_hot and 0.014 % to 0.022 % over the samples, startup in 13, 11, 14
   and 14 cycles.

The clock generator has 76 PSP devices, against the plan's budget of
about 60, and 13 to 18 gate edges in series on a CLK edge, counting each
ramp and each squarer stage, against about a dozen. The ``clockgen``
bench (``signoff sim benches/crossings.toml clockgen``, schematic,
2026-12-24) with IBIAS at 4.5, 5.0 and 5.5 uA reads, worst over the three
currents:

=============  =======  ======  ======  =========  ==========  =======  =======  ======
Corner         overlap  p1d     p2d     p2dac      window      dac-p1   latch    latch
                                        after p2                        after    to p2
                                                                        p1 off
=============  =======  ======  ======  =========  ==========  =======  =======  ======
tt             14.18    8.90    13.69   13.37      366.17      0.81     9.22     9.45
ss_cold        16.43    10.15   15.64   15.10      362.69      1.32     10.63    10.14
ss_hot         17.20    10.96   16.40   15.87      361.33      1.33     11.48    9.89
ff_hot         12.96    8.22    12.62   12.41      368.14      0.56     8.42     9.04
ss_cold_high   15.45    9.54    14.98   14.71      363.61      0.74     9.83     11.05
ff_hot_low     12.63    8.10    12.13   11.80      369.20      0.82     8.40     7.74
ff_cold        12.15    7.57    11.83   11.62      369.51      0.52     7.75     8.86
ss_bcs         14.80    9.49    14.01   13.49      365.87      1.31     9.99     8.01
ff_wcs         15.14    9.44    14.79   14.55      364.00      0.57     9.65     11.06
sf_cold        13.71    8.59    13.10   12.69      367.63      1.02     8.91     8.46
fs_cold        14.18    8.78    13.53   13.12      366.45      1.05     9.21     9.04
sf_hot         14.34    9.07    13.94   13.68      365.81      0.66     9.30     9.79
fs_hot         14.95    9.35    14.52   14.23      364.42      0.71     9.65     10.49
required       >= 5     >= 3    >= 3    > 0        >= 355      > 0      >= 1     >= 6
=============  =======  ======  ======  =========  ==========  =======  =======  ======

"overlap" is the non-overlap of P1 and P2, p1d and p2d the fall of each
delayed phase after its phase, "p2dac after p2" the fall of P2DAC after
P2 (design review, R37), the window the time from the P2DAC rise to the P2
fall, "dac-p1" the P1 rise after the P2DAC fall, and the latch columns
the LATCH rise after P1 has passed a tenth of the supply (design review,
P1) and before the P2 rise, where the DWA takes T. Every figure is met at
every corner and current, ff_cold included (``crossing_clockgen_cold``
leaves the pending list). The clock generator draws 6.4 uW to 10.8 uW
with its switch loads, and its bias branch 2.5 uA; VBC moves 10 mV to
21 mV over a cycle and VBN 0.1 mV; no ramp node leaves the rails by more
than 3.1 mV. P2DAC now rises 0.3 ns to 1 ns after P2: integrator1's
reference switches are held off by its 64 ns to 74 ns gate ramps,
integrator2 has no switch that SEL drives (its P2D switch puts the Cs2
bottom plates on VCM), and the adder switches on P2 alone, its plates
driven through the comparators' decision.

``make probe`` on the committed circuit, alone on the machine, reads
126.7 s for 20 cycles, 6.33 s a cycle at ss_cold (2026-12-24), against
the 3.5 s working limit and 2 s aim; attempt 3 read 6.18 s the same way.
This is the third recorded attempt of this issue on the cycle cost that
runs, and the miss stays in ``signoff/pending`` as ``probe_cpu``. With
ideal clock phases the landed circuit took 3.8 s a cycle (tool notes),
so the clock generator alone cannot bring the cycle under 3.5 s.

4.14 Accuracy of the segmented edges, and the stop-rate set
--------------------------------------------------------------------------

``make accuracy`` (2026-12-24, on the clock generator of section 4.13,
attempt 5, with its bias branch still in the bias cell, commit b090fac)
compares the harness as committed, the CLK and RST_N edges in ten
segments included, with the same decks at a relative tolerance of 1e-4
over 40 cycles: the codes are identical at tt and at ss_cold, and x1 lies
within 0.063 mV and 0.017 mV of the tight run, against the 1 mV of the
check. Its CPU figures (30 s to 70 s a cycle) were read with the machine
loaded about twice over by other runs at a lower priority and say nothing
of the cost; ``make probe`` gives the cost (section 4.13).

The stop-rate set of the issue is the dc bench at tt and at ff, each at
1.32 V and -40 C, with its nominal run, five mismatch samples and five
more seeds, beside the CI run of the final commit:

    signoff sim signoff/modulator.toml dc --corner tt,ff_hot --at vdd=1.32 --at temp=-40
    signoff sim signoff/modulator.toml dc --corner tt,ff_hot --at vdd=1.32 --at temp=-40 --samples 5 --seed 1

It was started on commit b090fac at the lowest priority beside that
commit's CI run, and no run of it finished: three runs of the second
command (run from the decks that ``signoff sim`` wrote, with the seed
changed) were ended by the runner's 50-minute limit for lack of CPU, the
others were stopped by hand after about an hour to give the CI run the
cores, and the commit's bias branch was then moved (section 4.13, item 6). The set is therefore not run on the
final circuit, and stands in ``signoff/pending`` as ``stop_rate_set``.
What was run on the final kinds of circuit without a stop: the 22 runs of
section 4.12 at 1.32 V and -40 C on the landed clock generator with the
segmented edges (about 810 cycles), about 300 cycles on the committed
delay stage (section 4.13, attempt 5), and the dc and startup runs of
the CI run of b090fac (about 1,500 cycles); these show another path each
and prove nothing by themselves.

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

5. A structural attempt (design review, finding R21): an always-on
   preamplifier in each comparator, its signal and threshold pairs
   (16u/0.6u) sharing diode-connected PMOS loads (2u/4u) on tails of about
   4 uA, driving both pairs of the dynamic stage, with the threshold hold
   switches and capacitors removed. The static pairs see a constant gate
   charge, so nothing is lost from the summing node. Over 10 samples at tt
   four runs stopped with 'timestep too small', and the six that ran read
   0.70, 5.20, -3.17, -0.39, -2.41 and -5.51 aD/32, a sigma near
   3.7 aD/32. The small diode loads and their mismatch, at a gain of only
   about three, dominate.

None is taken: attempt 4 trades the random offset for a shift of a
quarter of the threshold spacing that moves with the corner, and attempt 5
is worse than the first cut. With the comparator clock buffers shared
in the flash (section 4.5) the row reads 1.29 aD/32 over 10 samples at
tt, and it stays pending. The summing node (about 1.39 pF a side) sets a
floor near 0.9 aD/32 for this first stage. The candidate fixes are larger
adder units, which allow larger pairs at the same a, or offset sampling.

``make size`` rechecks the loop at the measured offset. With the four
offsets at 3 sigma of 1.29 aD/32 in their worst sign pattern, x2 peaks at
50.4 % against the 50 % of ``int2_swing`` (k2 = 1); at the first landing's
1.49 aD/32 it read 55.4 %. That case is the model's x2 row, not built
yet.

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
output. The edge couples through the units onto the virtual grounds,
divided by the input pair's gate and parasitic capacitance, and reaches x1
whole because nothing loads x1 in P2, before ota1 slews it back (design
review, finding R15).

The charge of the largest step, about 0.7 pC a side, cannot pass ota1 in
less than Q/I, 70 ns at the 10 uA a side that ota1 could then deliver.
The attempts were judged on the ``settle`` bench at tt by the ratio of
x1's wrong-way excursion to its final step (the largest step of ``make
size``, 433 mV), with ``int1_settle`` beside it:

1. Gate ramps on the reference switches (2.5 uA into 200 fF from the bias
   lines, 1.2 V in about 120 ns): -0.6, 220 ns. A switch turns on within
   a few nanoseconds once its gate passes the threshold, so a ramp alone
   spreads the charge over only about 10 ns.
2. The ramps and 1 pF across x1: -0.28, but 337 ns, over the 330 ns
   limit. ota1 slewed for 100 ns and its boosters sat at the rail.
3. The ramps, the 1 pF and ota1 at twice its currents (40 uA tail, 20 uA
   in each cascode branch): -0.12, 237 ns.
4. As 3 without the ramps: -0.37, 172 ns.

Attempt 3 is taken. On the schematic the settle bench then read 237,
273, 283 and 223 ns at tt, ss_cold, ss_hot and ff_hot, and the loop1
bench a phase margin of 89 to 94 degrees. ota1 draws about 48 uW more.
The sine bench prints the sampled state (``int1_state_pct``) beside the
continuous peak that ``int1_swing`` holds.

Sine runs outside CI on a working copy with these integrators (schematic)
and the first landing's clock generator, comparator, flash and ladder read
an x1 peak of 32.1, 34.2, 30.3 and 36.2 % at tt, ss_cold, ss_hot and
ff_hot, with the sampled state at 29.0, 33.1, 28.4 and 32.0 %. The CI run
of commit ce4655c, with integrator1 extracted, read 35.9, 37.0 and 30.5 %
at tt, ss_cold and ff_hot (state 33.2, 35.9 and 29.3 %); its ss_hot run
stopped (section 4.9).


7 Supplies, references and wire estimates
==========================================================================

7.1 Reference and supply decoupling
--------------------------------------------------------------------------

The first cut carried six 5 pF cap_cmim on VDD, VREFP and VREFN, about
20,200 um^2, sized from a recharge time of 200 ns where 20 ohm and 10 pF
give 0.2 ns (design review, finding R24). The decoupling is now sized
from a droop budget for the bench's reference path (20 ohm from each pin
to its source, 1 ohm at the supply pin): 5 mV at any instant, and the
static value within 10 uV at the end of p2, where the integrators take
their charge. With the DAC gate ramps of section 6.1 the DAC charge comes
over tens of nanoseconds, so 2 pF on VDD and 1 pF on each reference are
kept for the nanosecond edges of the drivers and comparators. A 20-cycle
whole-modulator run at tt (the probe deck, saving the pins) read a worst
droop of 3.6 mV on VREFP, 3.3 mV on VREFN and 2.9 mV on VDD, and at every
p2 fall the static values (-0.20 mV, +0.20 mV and -0.11 mV, the ladder
and idle currents through the pin resistances) to within 1 uV.

7.2 MIM plate parasitics
--------------------------------------------------------------------------

The kit's cap_cmim model holds the plate-to-plate capacitance with its
40 aF/um perimeter term, and leaves the plates' capacitance to the
substrate to extraction, so the schematic had none (design review,
finding R23). Every block not yet drawn now carries an estimate on its
bottom-plate nets: about 12 aF/um^2 from Metal5 to the substrate, the
series of the area capacitances from Metal1 to Metal5 in the SG13G2
Process Specification, section 2.17, plus about 1 fF of wiring a unit.
That is 1 fF on each 125 fF unit of integrator2 and 0.4 fF on each 50 fF
unit of the adder. Integrator1 is drawn, and its extracted netlist holds
its own.


8 Measurements
==========================================================================

8.1 Short-record function figure
--------------------------------------------------------------------------

The sine bench's ``sndr_db`` took its noise from bins 3 and 4 of a Hann
spectrum of the 512 codes, with bins 0 to 2 as tone. On the behavioural
second-order 5-level loop over the pytest grid (the twelve grid phases and
48 seeded ones) it read 87.6, 86.8 and 85.9 dB at 0, 0.3 and 1 mV of offset,
with 4.3, 4.1 and 3.0 dB of spread. First-order records read 70 dB or more
in 12 %, 3 % and 13 % of the cases, and an HD2 of -60 dBc read 68.3 dB,
because bin 2 counted as tone.

Part of the spread belongs to the record itself. Filtering the error of a
long behavioural run with a sharp 10 kHz low-pass and taking its power over
the span of the 512 codes gave 89.1 dB with 3.2 dB of spread over 100
phases (2.8 and 3.2 dB at 0.3 and 1 mV), so no estimator from one period
can do much better than about 3 dB.

Four estimators were tried on 200 seeded phases. A rectangular
least-squares fit of the tone, with the Hann spectrum of the residual,
read 62 dB at 0.3 mV: the rectangular fit takes the leaked shaped noise at
bin 1 (56 dB below the tone) as tone and leaves it in the residual.
Fitting every band bin under Hann weights read 80 dB on average, since
undoing the Hann mixing at the band edge lets the noise above the band in.
Fitting the tone alone under Hann weights took up part of the HD2, which
read 64 dB. Fitting the tone and its second harmonic under Hann weights,
and counting the harmonic and the Hann spectrum of the residual in bins 1
to 4, is the figure now. On the pytest grid, with the sine bench's 16
warm-up codes (section 4.5), it reads 86.4, 85.4 and 84.8 dB with 3.4, 3.6
and 2.8 dB of spread, every second-order case above 76 dB (lowest
79.1 dB), first-order records at 70 dB or more in 5 %, 2 % and 0 % of the
cases, and the HD2 at 60.0 dB (60.4 dB at most). The four first-order
cases that miss are listed in ``tests/cases`` (three with the former 40
warm-up codes). White noise reads
within 0.5 dB of the power of the six band degrees of freedom that the tone
fit leaves, and a tone at the band edge reads 0.79 dB high, because its Hann
bin 5 lies outside the band.

8.2 Phase margin taken modulo 360 degrees
--------------------------------------------------------------------------

The loop benches took ``pm_deg`` modulo 360 degrees, so a phase of -200
degrees at unity gain read 340 degrees and passed. The decks now write the
Tian probe's four vectors and the common-mode step, and ``loop_post.py``
forms the loop gain, unwraps its phase from the lowest frequency and exits
non-zero on a margin outside 0 to 180 degrees. A two-pole transconductor
loop run in ngspice reads 51.90 degrees against 51.90 degrees from its
formula, and 38.72 degrees against 38.71 degrees with twice the gain. At
tt the margins are unchanged, 90.25 degrees for ota1 and 94.17 degrees for
ota2. The unity-gain frequency is now interpolated in log frequency and
reads 10.92 MHz for ota1 where the deck's linear interpolation read
10.925 MHz.

8.3 Settling measured against the value at 771 ns
--------------------------------------------------------------------------

The settle bench took each step's final value at 771 ns, just before P2
falls, so a step that never settled read about the window length. Each
step now runs a second time with its P2 held for 2.5 us from 760 ns into
the cycle, input and selection frozen, and ``settle_post.py`` measures the
band entry against the end of that run. A step still moving at the end of
the held run reads the whole held run. The first version set the stop for
the held runs after the clocked run, and ngspice warned that the breakpoint
lay in the past before it stopped correctly anyway. A ``reset`` before the
held runs removes the warning.

At tt on the snapshot of the first landing the bench read 158.45 ns
against 771 ns and reads 158.67 ns against the held final values, with the
end of each window 0.00015 % of the step away from them. The bench takes
2 min instead of 19 s. The planted tail fault read 1018 ns there (steps
1018 ns, 979 ns, 1007 ns and 993 ns, each 76 % to 83 % short at the end of
its window). On the current amplifier (40 uA tail) the bench reads 237.3 ns,
the end of each held run within 0.5 % of a quarter band of its final
value. The fault (4 uA) reads 2852 ns: the first step still creeps with
the output common mode at 0.195 V after the hold, and the others settle
after 1039 ns to 1087 ns.

8.4 Bootstrap device voltages
--------------------------------------------------------------------------

The boot row held every terminal pair to 1.6 V, so the drain junction of
the bootstrap pull-down and the boosted n-well, both against the
substrate, counted against the oxide limit. The SG13G2 Process
Specification (sections 2.1 and 2.2) gives VGS at most 1.65 V at 125 C,
BVDSS at least 2.0 V for the NMOS and 2.2 V for the PMOS, and 12 V for the
source and drain to body junctions. The bench now prints the gate-oxide and
drain-source pairs, held to 1.6 V, and the junction pairs (drain and source
to bulk, and the n-wells of the bootstrap PMOS to the substrate), held to
6 V. The document gives no n-well to substrate figure, and that more lightly
doped junction is held to the same 6 V. At ff_hot the oxide and
drain-source pairs peak at 1.452 V, between the boosted plate of an
integrator1 bootstrap and node x (XM3 gate to source, XM6 drain to
source), and the junctions at 2.091 V, the n-well on that boosted plate
against the substrate. On the snapshot of the first landing at tt the
figures were 1.459 V and 1.992 V, and the larger equals the former single
figure, 1.992 V, with the boosted gate to bulk unchanged at 1.992 V. On the
current circuit at tt they read 1.458 V and 1.992 V.

8.5 One harness for the block benches
--------------------------------------------------------------------------

loop1, loop2, settle and boot now include ``benches/block_harness.sp``
for supplies, references, bias and the common clock phases. With all nine
phases in it, loop2 read 0.50259 % of common-mode overshoot against
0.50268 % before, since the edges of its unused P2DAC source add time
points. Each deck now adds its own DAC phase or delayed P2. At tt loop1,
settle (against 771 ns, recomputed from the clocked run: 158.44 ns against
158.45 ns) and boot then read as before. loop2 reads 0.50262 % and an
output common mode 10 uV higher. The old loop2 deck with the unused
reference sources added read its old figures exactly, so the remaining
difference is the position of the P2D sources in the netlist.

8.6 Python packages in CI
--------------------------------------------------------------------------

Debian's python3 3.13 refuses pip into the system interpreter with an empty
HOME ('externally-managed-environment'). ``.ci/run`` now makes
``build/venv`` with ``python3 -m venv``, installing python3-venv when that
fails, installs the pinned packages there and puts it first on PATH. Its
part alone, run with an empty HOME and PATH=/usr/bin:/bin, gave numpy 2.4.6,
scipy 1.17.1, pytest 9.2.0 and matplotlib 3.11.2 from the environment's
python3, also in a child shell, in 17 s, and 1 s on a second run.


9 Layout of the first integrator
==========================================================================

9.1 Floorplan and wiring
--------------------------------------------------------------------------

``make layout`` runs ``layout/integrator1.py`` in KLayout. The script reads
``spice/integrator1.sp``, flattens integrator1 and places each kit device
as its PCell, one at a time, in rows of one kind (NMOS, PMOS or MIM). A
device that the floorplan does not name is still drawn, in a row of its
own kind below the array, so a new device in the netlist costs placement
quality but never goes missing.

From the bottom up the rows are the NMOS half of the four DAC units, with
the DAC gates and ramp drivers gathered in the middle, the two ramp
capacitors, the PMOS half of the units, the two bootstraps, the bootstrap
and decoupling capacitors, the ota1 loads, the PMOS cascodes, the CMFB,
booster and output capacitors, the NMOS cascodes and boosters, the folding
sinks, the input pair with its tail, the top-plate and reset switches, and
the capacitor array. The rows are centred, and rows that hold both halves
of ota1 or both bootstraps place the halves as mirror images. The input
pair is drawn as two pieces a side in the order ABBA with the tail's four
pieces at the two ends, and the sinks and loads as four pieces a side in
the order ABBA ABBA. Each piece keeps an even finger count, so that the
drain stripes are shared and the outer stripes are sources.

The array holds the eight Cs1 units and the fourteen Ci1 units in four rows
of six with two dummies, inside a ring of twenty-four dummy units. Each DAC
unit's P and N capacitors sit at mirror places, and the Cs1 centroids of
both sides fall on the array's centre. The odd count of seven Ci1 units a
side leaves each side's centroid 0.2 of a row pitch and 0.4 of a column
pitch off the centre, the two sides mirrored.

Each transistor gets a contacted poly bar and a source bar below its
diffusion and a drain bar above, all on Metal1. A Metal2 riser takes each
bar up to a Metal3 track in the channel above the row, and a MIM's plates
go up on Metal4. A net that reaches more than one channel gets a Metal4
spine, placed as near the middle of its pins as the spacing to other
spines (1.2 um) and to the MIMs' risers allows. Tracks at 0.8 um pitch
share a height where their spans leave room.

9.2 DRC
--------------------------------------------------------------------------

The first full drawing gave 36 NBL.a errors (nBuLay narrower than 1 um),
all at ntap1 PCells. The deck grows its own buried layer inside every NWell
wider than 3 um, 1 um in from the well's edge, and the 1.48 um square of
nBuLay that the ntap1 PCell draws overlapped that grown layer only in part,
which left slivers. The well ties are now drawn by the script with the
PCell's Activ, contacts and Metal1 and no nBuLay. The first such tie held
nine contacts at 0.28 um pitch and gave 1,580 Cnt.b errors; it now holds
four at 0.4 um. Tracks as short as a single via later gave seven M3.d errors
(area under 0.144 um2), and every track is now at least 0.8 um long. The
kit's deck then finds no error.

9.3 Extraction and settling
--------------------------------------------------------------------------

LVS matched from the first drawing. The first floorplan kept every spine in
one column on the block's left side and ran the rows in the schematic's
order, so the fold nodes, the virtual grounds and the outputs crossed most
of the block. Magic extracted 4.20 pF of wiring, 392 fF of it on vgp, and
the settling bench on the extracted netlist read 329.9 ns at tt against the
330 ns row. That run was on the netlist before the booster capacitors came
in and the boosters narrowed, so it does not compare exactly with the runs
below.

Each later attempt, on the netlist now in ``spice/integrator1.sp``, read as
follows at ss_hot (the schematic with its wire estimates reads 283.8 ns).

=========================================================================================================================================================  ========  =========
Attempt                                                                                                                                                    wiring    settle
=========================================================================================================================================================  ========  =========
spines beside their pins, ota1 rows stacked so that each fold node spans three adjacent rows, input pair beside the switches and the array, shared tracks  2.70 pF   329.4 ns
centred rows, track pitch 0.5 to 0.8 um, spine gap 0.75 to 1.2 um                                                                                          2.22 pF   318.7 ns
input pair pieces of six fingers in place of three                                                                                                         2.17 pF   319.0 ns
ramp drivers beside the units                                                                                                                              2.17 pF   312.9 ns
DAC gates and ramp drivers in the middle of the unit rows, ramp capacitors between the two unit rows (kept)                                                2.28 pF   310.4 ns
an empty track on either side of dacn, dacp, vgp, vgn, topp and topn (not kept)                                                                            2.35 pF   307.4 ns
=========================================================================================================================================================  ========  =========

The last attempt took dacn from 43 fF to 29 fF but made the block 35 um
taller for 3 ns, so the layout stays at the one before it.

To find where the time goes, the third attempt's extracted netlist was run
again at ss_hot with groups of its wiring capacitors deleted. Without any
wiring it read 281.0 ns, without the wiring on ota1's inner nets 315.7 ns,
and without the wiring on vgp and vgn 312.2 ns, against 319.0 ns with all
of it. Most of the cost is on the DAC ramp nodes dacn and dacp. Their
wiring adds to the 200 fF ramp capacitors, so the ramp and the DAC charge
arrive later: taking dacn from 69 fF to 53 fF gained 6 ns. The kept
layout leaves 43 fF on dacn and 47 fF on dacp.

Part of what Magic reports is no wire. Its area capacitance of poly counts
the gate area too, so an input device's gate couples to its own well (the
tail) and the sinks' gate to the substrate. Between vgp and FBP, the two
plates of Ci1, it reports 42 fF beside the 3.29 pF of the MIMs, most likely
TopMetal1 over Metal5 inside the MIMs, where the top plate shields the two.
These stay in the signed-off netlist.

9.4 Sign-off of the drawn block
--------------------------------------------------------------------------

``signoff run signoff/integrator1.toml`` first listed bias as a cell of
its own with no layout, which kept int1_settle from being measured on the
extracted netlist ('bias has no layout yet'). The configuration now lists
integrator1 alone, and the settle bench brings in the bias schematic
itself. The settle and loop1 benches read the tail current from the
schematic's device name (``@n.x1.xa.xmt``), which the extracted netlist
renumbers, so each run stopped with an ngspice error; the tail current is
now read by the ``ota1`` bench on the schematic OTA. The schematic's
wire-estimate capacitors, which LVS refuses as ideal elements, are gone
from ``spice/integrator1.sp``. A run of the whole configuration with the
bench and schematic in that form signed off: no DRC error, 145 devices and
28 ports matched, 2,276 fF of wiring, and settling of 261.7 ns at tt,
273.9 ns at ss_cold, 310.4 ns at ss_hot and 248.5 ns at ff_hot. The
planted missing via (section 9.5) is caught by LVS.

The script reads ``spice/integrator1.sp`` for the devices and their
sizes, so a slip typed into the netlist is drawn too. The planted tail
fault of the models configuration relies on that: its build step redraws
the block, and ``int1_settle`` runs on the extraction of the slip.

9.5 Planted layout fault
--------------------------------------------------------------------------

``tests/faults/layout_missing_via.patch`` leaves out the Via3 that joins
vgp's Metal4 spine to its track in the channel above the input pair. LVS
then finds 79 nets against 78, with the gates of the vgp half of the input
pair on a net of their own.


10 Crossings
==========================================================================

10.1 Block benches beyond the four corners
--------------------------------------------------------------------------

``make crossings`` runs the block benches at nine corners that the
specification's ranges allow beyond the four of the lock (configuration
``benches/crossings.toml``, outside CI). The runs below were made on the
schematic of every block, integrator1 included, before its layout key was
set; the comparator row took 10 mismatch samples at each corner.

The figures of each crossing are listed below (pm in degrees, settle and
clock delays in ns, boot voltages in V, the comparator in aD/32).

============  =====  =====  ======  ======  ======  =====  =====  ======  =====  =====  ======  ====
Corner        ota1   ota2   settle  boost1  boost2  oxide  junct  a       overl  p2d    p2dac   cmp
============  =====  =====  ======  ======  ======  =====  =====  ======  =====  =====  ======  ====
ss_cold_high  90.0   93.8   256.5   84.7    87.2    1.577  2.111  0.1459  4.67   2.71   16.5    1.03
ff_hot_low    88.6   89.3   2852.5  85.8    87.5    1.345  1.870  0.1416  7.73   4.85   27.0    1.70
ff_cold       88.1   88.8   198.1   83.2    86.1    1.455  2.090  0.1428  3.96   2.43   14.9    1.12
ss_bcs        90.7   97.3   238.6   85.2    87.7    1.436  1.869  0.1431  9.31   5.51   32.0    1.49
ff_wcs        88.4   87.6   264.8   87.0    88.3    1.477  2.113  0.1447  5.82   3.68   20.0    1.26
sf_cold       91.7   100.0  214.9   84.2    86.8    1.473  1.877  0.1445  6.14   3.65   21.8    1.45
fs_cold       91.0   103.7  220.9   84.2    86.8    1.423  1.876  0.1443  5.96   3.53   22.6    1.42
sf_hot        88.8   89.0   252.8   85.8    88.0    1.496  2.107  0.1445  6.18   3.82   20.4    1.24
fs_hot        88.7   88.4   255.2   86.1    88.0    1.451  2.103  0.1438  6.20   3.82   21.3    1.22
============  =====  =====  ======  ======  ======  =====  =====  ======  =====  =====  ======  ====

ss_cold_high is ss at 1.32 V and -40 C with wcs passives, ff_hot_low ff at
1.08 V and 85 C with bcs passives, ff_cold ff at 1.32 V and -40 C, ss_bcs
ss at 1.08 V and 85 C with bcs passives, ff_wcs ff at 1.32 V and 85 C with
wcs passives, and the sf and fs corners typical passives at 1.08 V and
-40 C or 1.32 V and 85 C.

Three cases fail, and two stay listed in ``signoff/pending``:

1. The adder bench's operating point failed at fs_cold, with both phases
   low at the start and the summing nodes held by gmin alone, as in the
   comparator bench (section 4.4). The bench now starts in P2, and fs_cold
   reads an attenuation of 0.1443.
2. The settle bench reads 2852.5 ns at ff_hot_low. Steps 5 to 7 settle
   within 217 ns, but during the first step's held run x1 drifts by
   0.25 mV over 2.6 us while its common mode climbs from 0.65 V to 0.67 V:
   the CMFB, refreshed only in P1, leaks at 85 C, and the quiet test of
   section 8.3 reads the drift as settling that never ends. Listed as
   ``crossing_settle_ff_hot_low``.
3. At ff_cold and ss_cold_high, fast devices at 1.32 V and -40 C, the
   clock generator's slow stages run short: non-overlap 3.96 ns and
   4.67 ns against the 5 ns of the plan, p2d 2.43 ns and 2.71 ns after
   p2 against 3 ns, and p2dac 14.9 ns after the p1 fall at ff_cold against
   15 ns. The first landing also missed there. With the clock generator
   of section 4.11 ss_cold_high is met and ff_cold reads 4.70 ns of
   non-overlap and P2DAC 11.7 ns, p2d 3.17 ns. Listed as
   ``crossing_clockgen_cold``.

The comparator row is missed at every crossing, as at tt, and stays
pending as it is.

