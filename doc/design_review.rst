==========================================================================
Design review
==========================================================================

The plan of vinca-sigma was reviewed before design work by reviewers who
had no part in it. They worked concrete cases through it and reported only
faults they could show. A second review of the plan added cases C1 and C2.
The table below gives each finding, its severity, the fix taken and the
test or run that covers it. Where the covering part is not built yet, the
finding names the part, and ``signoff/pending`` lists it.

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
listed below. None of them is mended yet, so the last column names the
test or run that is to cover each one; the rows they touch are in
``signoff/pending`` where they miss.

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
