==========================================================================
Design review
==========================================================================

The plan of vinca-sigma was reviewed before design work by reviewers who
had no part in it. They worked concrete cases through it and reported only
faults they could show. A second review of the plan added cases C1 and C2.
The table below gives each finding, its severity, the fix taken and the
test or run that covers it. Where the covering part is not built yet, the
finding names the part; ``signoff/pending`` lists the rows, cells and
faults of the specification that are not built or not met, and the
findings left to a later issue are marked 'Not built yet' here.

1 Findings
==========================================================================

The findings are listed in the order of the review, serious ones first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A reset switch across Ci1 parks the PMOS gates at VCM, where the ota1
       tail leaves saturation at ss_cold, and the loop starts starved
       (128-code errors of -1.17 % and -1.56 % in a behavioural run).
     - serious
     - Both integrators reset differentially: RST shorts OUTP to OUTN and
       both virtual grounds to each other and to VCMI. No switch is placed
       across an integrating capacitor.
     - ``startup`` bench prints ``ota1_input_cm_error_mv`` at the first p2
       after RST_N rises, beside ``startup.cycles``; ``dc_error_mismatch``.
   * - R2
     - A Blackman-Harris window on 512 codes leaves no noise bin, and a
       rectangular one leaks the integrator state step (52 dB for an ideal
       loop with 0.3 mV offset).
     - serious
     - ``short_sndr_db`` removes the mean, applies a periodic Hann window,
       takes the tone from bins 0 to 2 and noise from bins 3 and 4, and
       raises an error when fewer than two noise bins remain or the tone
       is not the largest band bin.
     - ``tests/test_spectrum.py`` (known ratios, halved band, wrong bin,
       garbled input); ``tests/test_loop.py::test_short_record_grid``
       (0, 0.3 and 1 mV above 76 dB, first-order below 70 dB, misses
       listed); ``function_tt``.
   * - R3
     - An open-loop agreement check adds up every gain difference over the
       run, so a correct circuit reads 70 % to 82 % of the x1 peak.
     - serious
     - The agreement is taken one step at a time from the transistor x1,
       with the measured reference.
     - Not built: the model and the ``agreement`` bench
       (``model_agreement``) are pending.
   * - R4
     - The CI budget counted one bench and not every whole-modulator run.
     - serious
     - Every whole-modulator run is counted, the cost per cycle is probed
       on 20 cycles at ss_cold before bench lengths are frozen, and the
       whole-modulator benches have explicit time limits.
     - ``make probe``, recorded in the design notes, section 4.3 (a miss:
       the 2 s budget is not met); the CPU time of each bench in the
       README, from the CI run.
   * - R5
     - Comparator offsets of D/16 push x1 to 54.6 % and x2 to 55 %, while
       the swing rows run without mismatch.
     - serious
     - ``make size`` holds both integrators within 40 % with every sign
       pattern of four comparator offsets at 3 sigma, and the comparator
       budget is sigma at most aD/32.
     - ``tests/test_loop.py::test_sized_swings_hold_at_three_sigma_comparator_offsets``;
       the ``comparator_offset`` row (C2). The model's printed peaks for
       its mismatch samples are not built yet.
   * - R6
     - Held in p2, the virtual grounds and the CMFB control node have no
       DC path, so the loop benches' operating point is arbitrary.
     - serious
     - The loop benches run the integrator clocked first, then hold those
       nodes at the values read through bench-only 1 kH inductors, open
       above 100 kHz. The plan's 1 Gohm let 35 pA of leakage move the
       held nodes by tens of millivolts (design notes, section 3.3).
     - ``loop1`` and ``loop2`` print ``tail_ua`` and ``out_cm`` beside
       ``pm_deg``.
   * - R7
     - integrator2 had no split feedback port, so loop2 could only probe an
       edited copy.
     - serious
     - integrator2 brings out OUTP/OUTN and FBP/FBN, joined in
       ``modulator``.
     - ``loop2`` instantiates the listed integrator2 cell, and the
       whole-modulator decks include the same file.
   * - R8
     - The DC budget did not add up: the window residue alone reaches
       0.6 % in an ideal loop.
     - serious
     - Offset and window residue are budgeted together, gain and
       references take 0.2 %, and the bench reference impedance is 20 ohm.
     - ``tests/test_loop.py::test_dc_window_budget`` (sweep of plus and
       minus 3 mV); ``dc_error_mismatch``.
   * - R9
     - A bootstrapped gate reaches 2.22 V at ff_hot, over the kit's 1.6 V
       across an uncascoded pull-down.
     - minor
     - The gate pull-down is cascoded by an NMOS with its gate on VDD, and
       the charging PMOS n-well sits on the boosted node.
     - ``boot`` bench at ff_hot, 0 dBFS, row ``boot_voltage``: 2.09 V,
       missed and pending. The cascode holds drain to source, but the
       pull-down's drain junction still sees the boosted gate.
   * - R10
     - With bcs capacitors the stretch noise line has no margin at ff_hot.
     - minor
     - ``make size`` applies the bcs factor and keeps 1 dB of margin on the
       stretch row.
     - ``make size``; ``sndr_stretch`` at ff_hot is pending with the model.
   * - R11
     - One DAC unit 10 % large hides behind the DWA (80 dB SNDR).
     - minor
     - The planted DAC fault draws one unit at twice its size, caught by
       ``spec:sndr``.
     - Not built: the fault waits for the model and is pending.
   * - R12
     - The settle bench's step was not the largest x1 change.
     - minor
     - ``make size`` reports the largest one-cycle x1 change (433 mV
       differential), and the settle bench applies it in both polarities.
     - ``settle`` at every corner, ss_hot the worst.
   * - R13
     - A 1 Mohm bias source takes 11 % to 13 % of IBIAS.
     - minor
     - The bench source is 10 Mohm with 1 pF, and the bias block's pin
       voltage and the ota1 tail current are printed.
     - ``settle`` prints ``ibias_pin_v`` and ``tail_ua``.
   * - C1
     - T is timed from p1, which is not a port. A host that captures T on
       the wrong CLK edge has only the clock generator and comparator
       delays as hold time.
     - serious
     - p1 is high while CLK is high, so T changes a few ns after the CLK
       fall and the host captures T on the CLK rise. The benches read T
       there.
     - ``sine`` prints ``t_setup_ns`` and ``t_hold_ns`` of T against the
       CLK rise, held by the project's rows ``t_setup`` and ``t_hold``.
   * - C2
     - No row holds the comparator offset, and a comparator at twice the
       offset budget pushes x2 to 51 % while the nominal sine reads 29 %.
     - serious
     - A project row holds the measured offset sigma of a comparator, with
       the adder in front, to aD/32, a taken at the same corner.
     - ``comparator`` bench, row ``comparator_offset`` (samples). The
       model's x2 peak with 3-sigma offsets waits for the model.

2 Findings on the first landed circuit
==========================================================================

The first landed circuit was reviewed again by reading its netlists,
benches, measurement code and documents, with short runs. Its findings are
listed below. When they were first listed none of them was mended; the
fix column of each now says how it stands, the last column names the test
or run that covers it, and the rows they touch are in ``signoff/pending``
where they miss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R14
     - A whole-modulator cycle costs 7.6 s of CPU at tt and 9.6 s at
       ss_cold alone on a core, so CI takes 88 of its 120 minutes. The
       flash is poorly conditioned at the comparator reset, which stops
       looser tolerances with a singular matrix.
     - serious
     - Partly fixed. The ladder's end segments are single rppd devices,
       the comparators share one set of clock buffers, and the clock
       generator has 58 PSP devices in place of 84: 6.39 s a cycle at
       ss_cold in place of 9.21 s. Every looser time-step setting still
       stopped some run at the slow delay stages of the clock generator,
       so the harness keeps the default (design notes, sections 4.4 to
       4.8). The CI run of ce4655c still lost six runs to 'timestep too
       small' at the default (section 4.9). Traced in section 4.10:
       Newton fails at every step size at instants near the clock
       generator's slow edges, whose outputs swing 0.8 V to 0.96 V beyond
       the rails; a MIM-loaded delay stage ended the swing but made every
       dc run at tt stop, and is not kept. The delays are now chains of
       weak inverters with MIM loads, every edge about 1 ns and no node
       more than 42 mV beyond the rails (section 4.11). loop1's stop at
       ss_hot is mended in the bench (a shorter first step of the
       common-mode run). Open in ``signoff/pending`` as ``probe_cpu``.
     - ``make probe`` at ss_cold; ``make accuracy``; the CPU table of a
       finished CI run in the README; the ``clockgen`` bench's
       ``slow_under_mv`` and ``slow_over_mv``; loop1 at every corner.
   * - R15
     - x1 jumps by about its own final step, the other way, at every DAC
       edge, because nothing loads x1 in P2 (design notes, section 6.1).
     - serious
     - Fixed. Gate ramps on the DAC reference switches, 1 pF across x1
       and ota1 at twice its currents; on the settle bench the wrong-way
       excursion fell from -1.0 to -0.12 of the step (design notes,
       section 6.1).
     - ``sine`` at every corner: ``int1_swing`` with ``int1_state_pct``
       printed beside it (30.5 % to 37.0 % in the CI run of ce4655c, whose
       ss_hot run stopped; design notes, section 6.1); ``settle``.
   * - R16
     - The one-transistor cascode boosters saturate on large DAC edges, and
       their own loops are not shown stable.
     - serious
     - Fixed. A 100 fF capacitor on each booster output and narrower
       boosters: margins of 85 to 89 degrees, fold node 0.18 V to 0.34 V
       (design notes, section 3.9).
     - The ``booster`` bench, rows ``ota1_booster_pm`` and
       ``ota2_booster_pm`` at every corner.
   * - R17
     - The sine bench's 512-code SNDR has four degrees of freedom of noise
       (4 dB spread on an ideal loop), so it is a function check.
     - serious
     - Fixed. The figure is called a short-record function figure, and is
       taken by a Hann-weighted least-squares fit of the tone and its
       second harmonic (design notes, section 8.1).
     - pytest (``tests/test_spectrum.py``): spread and first-order
       readings on fixed seeds, with the misses listed in
       ``tests/cases/short_record_misses.csv``.
   * - R18
     - pm_deg is taken modulo 360, settling is measured against the value
       at the end of the window, and the dc, sine and startup scripts have
       no known-answer tests.
     - serious
     - Fixed. ``loop_post.py`` unwraps the phase and fails outside 0 to
       180 degrees; ``settle_post.py`` measures against a held final
       value; known-answer tests for every post script (design notes,
       sections 8.2 and 8.3).
     - pytest (``tests/test_post.py``, ``tests/test_block_post.py``,
       ``tests/test_loop.py``), with a two-pole network run in ngspice.
   * - R19
     - Reset does not hold integrator1 at ss_cold: P2DAC still drives all
       four units to -D during reset.
     - serious
     - Fixed. P2DAC is held low while RST is high; x1 at the reset
       release reads under 0.01 mV at every corner (design notes, section
       4.6).
     - ``startup`` at every corner, printing ``x1_release_mv``; the
       clockgen block bench's ``p2dac_reset_mv``.
   * - R20
     - ``boot_voltage`` counts a reverse-biased junction against an oxide
       limit (design notes, section 3.8).
     - minor
     - Fixed. Rows ``boot_oxide_voltage`` (1.6 V) and
       ``boot_junction_voltage`` (6 V, half the 12 V junction breakdown),
       citing the SG13G2 Process Specification, sections 2.1 and 2.2
       (design notes, section 8.4).
     - ``boot`` at ff_hot.
   * - R21
     - At the measured comparator offset, the worst 3-sigma pattern moves
       x2 more than the plan allowed.
     - minor
     - Open. One structural attempt, a preamplifier, read a sigma near
       3.7 aD/32 and is not taken (design notes, section 5.1, attempt 5).
       ``make size`` rechecks x2 at the measured 1.29 aD/32: 50.4 % in
       the worst 3-sigma pattern.
     - ``comparator_offset`` (pending); ``make size``; the model's x2
       peak, not built.
   * - R22
     - The cascode bias line VBPC is shared and undecoupled, so ota1's DAC
       kick reaches ota2.
     - minor
     - Fixed. VBP, VBPC and VBN decoupled at each OTA, 1 pF in
       integrator1 and 0.5 pF in integrator2 (design notes, section
       3.10).
     - ``loop2`` and ``sine``.
   * - R23
     - The schematic has no MIM plate parasitics, which the kit leaves to
       extraction.
     - minor
     - Fixed. Bottom-plate and wiring estimates in integrator2 and the
       adder, and in the comparator's hold nodes; integrator1 is
       extracted (design notes, section 7.2).
     - ``settle`` (extracted) and ``sine``.
   * - R24
     - The 30 pF of reference and supply decoupling is sized from a wrong
       recharge time.
     - minor
     - Fixed. 2 pF on VDD and 1 pF on each reference, from a budget of 5
       mV at any instant and the static value within 10 uV at the end of
       p2 (design notes, section 7.1).
     - A 20-cycle run saving the pins (design notes, section 7.1);
       ``sine``.
   * - R25
     - ``.ci/run`` installs Python packages into the system interpreter,
       which Debian's Python refuses.
     - minor
     - Fixed. ``.ci/run`` makes ``build/venv`` and installs the pinned
       packages there (design notes, section 8.6).
     - CI in a clean clone with an empty HOME.

3 Findings on the corners and layout landings
==========================================================================

The landings that drew integrator1 and rebuilt the clock generator were
reviewed by reading their netlists, benches, measurement code, layout
script and documents, with runs at the corners and crossings. No full CI
run and no sine at ss_hot or ff_hot was part of that review. Its findings
are listed below. The fix column starts with open or in progress, and the
last column with in progress where the covering run is being built now, or
not built yet where it comes with the later work on margins and layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R26
     - A whole-modulator run stops with 'timestep too small' when one PSP
       evaluation returns NaN, which ngspice carries into every retry.
       dc mismatch sample 3 at tt stopped at 88.3817 us after a 532 ps
       step across the bench's CLK ramp, and the CI run of be07cc1 lost
       two of its runs this way, in about 3,700 whole-modulator cycles. A
       stopped run has no figures.
     - serious
     - Fixed in the bench; the set is not run in full. Traced (design notes,
       section 4.12): the NaN ends a Newton divergence in the 0.4 ns to
       0.5 ns time step that crosses the threshold of the clock input
       inverter in the middle of the bench's 1 ns CLK ramp. A chain of
       fast gates (clock input, non-overlap NOR, P2 drivers, the adder's
       bootstrap clocks) switches within that one step, the first node
       out of bounds is a gate's series node, and the PSP model, which
       has no Newton limiting, lets the iterates run away to NaN, which
       ngspice then carries into every retry. The harness now writes the
       1 ns CLK and RST_N edges as ten straight segments, so no step
       across an edge exceeds about 50 ps: 0 stops in 22 runs of 30 us at
       tt and ff, 1.32 V and -40 C, against 4 of 6 at tt before, for
       3.3 % more CPU. The clock generator's delay stages end in 1 ns
       edges for the same reason (section 4.13). The stop-rate set on the
       final circuit did not finish in the session that built it and
       stands in ``signoff/pending`` as ``stop_rate_set`` (section 4.14).
     - The stop-rate set, which is the dc bench at tt and at ff, each at
       1.32 V and -40 C, nominal, five mismatch samples and five more
       seeds (open, ``stop_rate_set``), and the CI run of the final commit
       (design notes, sections 4.12 and 4.14).
   * - R27
     - A cycle costs about 7.6 s of CPU at ss_cold alone, two thirds of
       it in the clock generator's delay chains (33 gate edges in series
       after a CLK rise, 37 after a fall), and CI took 93 minutes. At ff,
       1.32 V and -40 C the non-overlap is 4.70 ns and P2DAC 11.7 ns after
       the P1 fall.
     - serious
     - Partly fixed. One bias-referenced delay stage per delay (a MIM
       ramp discharged by a copy of the clock's own bias branch) ending in
       a squarer of three weak stages with 1 ns edges: 76 PSP devices
       against 94, 13 to 18 gate edges in series on a CLK edge against 33
       to 37. ``make probe`` reads 6.33 s a cycle at ss_cold alone, still
       over the 3.5 s limit, and stays in ``signoff/pending`` as
       ``probe_cpu``; four faster-edged or regenerative stages stopped at
       their threshold crossings (design notes, section 4.13).
       Every clock figure is met at ff, 1.32 V and -40 C.
     - ``make probe`` at ss_cold and the CPU table of the final CI run
       (``probe_cpu``, open); the ``clockgen`` bench at the four corners
       and nine crossings with IBIAS at 4.5, 5.0 and 5.5 uA (design
       notes, section 4.13).
   * - R28
     - With the OTA outputs held by a servo, vds - vdsat reads -53 mV for
       XMPC at 0.75 V at ss_hot and -13 mV for the sink XMN at rest at
       ff_hot. ota2 reads -54, -7 and -3.5 mV at ss_hot, ss_cold and
       ff_hot. The one-transistor booster puts the fold node at its own
       VGS, which moves 160 mV over the corners. The gain stays at
       68.9 dB or more, so no row fails.
     - serious
     - Open. The fold node is set from a reference at every corner, and
       the PMOS source and cascode are budgeted together (P3).
     - Not built yet: an operating-point bench of each OTA at every
       corner printing the smallest vds - vdsat at rest and at both ends
       of the 50 % swing, held by a project row.
   * - R29
     - The gate-to-mid voltage of the bootstrap cascode XM7 reads 1.596 V
       at ss, 1.32 V, -40 C and 1.578 V at ff, 1.32 V, -40 C, against the
       1.6 V of the row. The boot bench takes the magnitude of each
       junction pair, so forward bias is never flagged (node x falls to
       -0.31 V and bot to -0.19 V, and refp reaches 1.05 V at tt and
       1.09 V at ss_cold above its n-well on VREFP).
     - serious
     - Open. A second cascode or a device rated for the voltage, and a
       signed row holding any junction forward bias to 0.3 V (P5).
     - Not built yet: ``boot`` at ff_hot and at ss_cold, both at 1.32 V,
       with the signed forward-bias row.
   * - R30
     - Within 20 ns of each LATCH rise the summing-node common mode falls
       223 mV at tt (163 mV at ss_cold), which pulls x1p and x2p down
       150 mV and the input pins 25 mV through the driven adder plates.
       LATCH rises 0.3 ns after P1 crosses mid-rail. At ss_cold the T2
       threshold sits 2.6 mV to 3.0 mV off its tap on nominal devices
       (about 1.1 aD/32), which the offset row, at tt only, cannot see.
     - serious
     - Open. LATCH rises at least 1 ns after every p1 sampling switch has
       opened, integrator2's included, with the adder plates still driven
       (P1). The kickback is kept off the summing nodes at its source, by
       isolation or neutralisation in the comparator.
     - Not built yet: the ``comparator`` bench printing the systematic
       threshold error and the decision time at every corner, each held
       by a project row. The latch timing is covered under P1.
   * - R31
     - The settle bench on the extracted integrator1 at ss_hot reads
       310.4 ns at 5 uA of IBIAS, 334.4 ns at 4.5 uA and 291.6 ns at
       5.5 uA, against the specification's 330 ns. The DAC gate ramp
       takes about 100 ns of the window.
     - serious
     - Open. Settling margin at the worst corner with IBIAS at 4.5 uA,
       for example from the ramp's length or ota1's gm.
     - Not built yet: ``settle`` at ss_hot with IBIAS at 4.5 uA, as a
       project row.
   * - R32
     - Seven of 40 mutants of the measurement code pass pytest: the Tian
       cross term at 1x or 0, the phase margin taken at the last unity
       crossing, the quiet-test bar at four times the band, ota1's input
       common mode sampled a quarter period late, the dc bench's x1 read
       at the first sample, and the sign of the behavioural dc error. The
       arithmetic done in the comparator, boot, clockgen and startup decks
       has no test.
     - serious
     - Open. A two-way test loop with a known margin, a loop with two
       unity crossings, a slowly drifting settling case, time-varying
       waves in the dc and startup tests, and known-answer decks or post
       scripts for the deck arithmetic, each with a factor-of-2 and a
       sign case.
     - Not built yet: pytest.
   * - R33
     - No committed figure comes from a CI run of the final circuit. The
       README table is from the CI run of ce4655c, with the previous clock
       generator, and says 'pending' for rows that ``signoff/pending``
       does not list. The results table lacks ten rows and labels an
       extracted figure 'schematic'.
     - serious
     - In progress. The figures of the final CI run are committed as
       generated, with every row and the stopped runs, and with status
       words that match ``signoff/pending``.
     - In progress: the final CI run; the datasheet.
   * - R34
     - The layout script reads and flattens the netlist, places what the
       floorplan omits in extra rows, gives every net a track in each
       channel and searches for each Metal4 spine, which is the general
       router that the plan excludes. Ci P and Ci N sit off the array centre (columns 2.14 and
       2.86, row 1.29, against 2.5 and 1.5), the XMN and XMP rows have no
       end dummies, and the halves are mirrored in order only.
     - serious
     - Open. The script draws integrator1's own floorplan and each net's
       route as written in it, reads the netlist only to check, and
       places Ci common-centroid with end dummies.
     - Not built yet: DRC and LVS of ``signoff/integrator1.toml``, and
       the planted layout fault.
   * - R38
     - At ff, 1.32 V and -40 C, inside the specification's ranges, the dc
       bench stopped in four of its six runs, about four stops in 460
       cycles against two in about 3,700 at the four corners. At tt,
       1.32 V and -40 C it stopped in five of six (sample 5 at
       3.2253 us), at ff, 1.08 V and -40 C in one, and at ff, 1.32 V and
       27 C in none. In sample 3's stop at ff the 0.5 ns step across the
       CLK ramp does not converge, and the clock generator's input and the
       1 fF inner nodes of the adder's bootstraps run to 10 V, 89 V and
       525 V before the solution reaches NaN.
     - serious
     - Fixed in the bench (R26): with the CLK edges in ten segments, 0
       stops in 22 runs of 30 us at tt and ff, 1.32 V and -40 C, on the
       landed circuit, where 4 of 6 runs at tt stopped within the same
       30 us. The cases are listed, with their commands, in the design
       notes, section 4.14; the set on the final circuit is not run in
       full.
     - The stop-rate set of R26 (open, ``stop_rate_set``; design notes,
       sections 4.12 and 4.14).
   * - R35
     - The datasheet and the design notes quote 55 dB to 58 dB for a
       plain folded cascode that no committed deck makes. ota1's 1/f
       noise reads 8.18 uV rms against the 7 uV of the noise budget and
       is stated only in the design notes.
     - minor
     - In progress. The figure is dropped from the datasheet and is to go
       from the design notes, section 3.2. The datasheet, section 6,
       states the noise miss with its effect on the stretch row,
       estimated from the noise budget.
     - In progress: the ``ota1`` bench's noise figure in the final CI
       run; the datasheet.
   * - R36
     - ``crossing_settle_ff_hot_low`` reads 2,852.5 ns, the length of the
       held run, because the drift of the held value never passes the
       quiet test.
     - minor
     - Open. Each step is measured against a value that the drift cannot
       move, and that figure is listed.
     - Not built yet: ``settle`` at ff, 1.08 V and 85 C
       (``make crossings``), listed in ``signoff/pending`` as
       ``crossing_settle_ff_hot_low``.
   * - R37
     - P2DAC falls 0.1 ns to 0.16 ns before P2, so the reference switches
       open before the virtual-ground switches and the end of integration
       has no bottom-plate order.
     - minor
     - Fixed. P2DAC falls 11.6 ns or more after P2, and P1 rises only
       after P2DAC has fallen.
     - The ``clockgen`` bench at the four corners and nine crossings with
       IBIAS at 4.5, 5.0 and 5.5 uA (``p2dac_fall_ns``,
       ``p2dac_to_p1_ns``; design notes, section 4.13).

4 Findings on the changed plan
==========================================================================

The plan's changes for R26 to R37 were reviewed again, with the netlists
beside them. Five faults were shown, and the plan carries each fix. That
review gave them no severity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The adder plates open at the p2 rise, which also resets the
       summing nodes and clocks the DWA, so a latch after that compares a
       reset node or adds a cycle of loop delay. With the plates open the
       summing node sits on about 0.1 pF, where the pairs' gate charge
       takes about 75 % of the signal against 20 % of the threshold.
     - not graded
     - Partly fixed. LATCH rises with the P1D fall, 7.7 ns or more after
       P1 has passed a tenth of the supply and 7.7 ns or more before the
       P2 rise, with the adder plates driven (they switch on P2 alone).
       Keeping the kickback off at its source (R30) is not built yet.
     - The ``clockgen`` bench at the four corners and nine crossings with
       IBIAS at 4.5, 5.0 and 5.5 uA (``latch_after_p1_off_ns``,
       ``latch_to_p2_ns``); the kickback is left to the comparator bench
       of R30, not built yet.
   * - P2
     - A single bias-referenced stage that reaches the next gate's
       threshold in td has an edge of about 2 td (6 ns to 10 ns here),
       the kind of edge that stopped every dc run at tt (design notes,
       section 4.10). Its delay scales as VDD/IBIAS, 0.74 of its ff_hot
       value at 1.08 V with IBIAS 10 % high.
     - not graded
     - Partly fixed. Each stage ends in a squarer of three weak stages
       with MIM loads, so no edge slower than about 1 ns reaches a logic
       gate, and the minimum delays are met at 1.08 V with IBIAS 10 %
       high (non-overlap 12.1 ns or more at every corner and current).
       The squarer is not regenerative: every regenerative squarer tried
       switched inside one time step and stopped the whole-modulator runs
       (design notes, section 4.13), so the first weak inverter carries
       some crowbar current while the ramp passes its threshold.
     - The ``clockgen`` bench at the four corners and nine crossings with
       IBIAS at 4.5, 5.0 and 5.5 uA (design notes, section 4.13).
   * - P3
     - A referenced fold node mends only the NMOS side of R28. XMPC is
       the device at -53 mV at ss_hot, and at 1.08 V the PMOS source and
       cascode share 330 mV.
     - not graded
     - Open. Their vdsat sum is held to 230 mV at ss_hot.
     - Not built yet: the operating-point bench of R28.
   * - P4
     - The CPU budget did not close. The cycle table summed to 3,920, not
       4,016, and at 4 s a cycle alone the sine at ss_cold takes about
       57 minutes with eight runs on the cores. Zero stops in 4,000
       cycles passes a circuit that stops once in 4,000 a third of the
       time.
     - not graded
     - In progress. The 45-minute aim needs about 3.2 s a cycle alone.
       The stops are removed at their cause, and the stop-rate set
       confirms it.
     - In progress: ``make probe`` and the CPU table of the final CI run
       (R27); the stop-rate set (R26).
   * - P5
     - The new bootstrap rules of R29 had no covering row.
     - not graded
     - Open. The boot bench runs at 1.32 V at ss_cold as well as at
       ff_hot, with a signed forward-bias row.
     - Not built yet: ``boot`` at ff_hot and at ss_cold, both at 1.32 V,
       with the signed row holding forward bias to 0.3 V.
