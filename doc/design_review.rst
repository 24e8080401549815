======================================
yanaffedq design review
======================================

The plan was reviewed before any circuit was drawn, by reading and hand
calculation, and again after the first blocks were simulated. Each finding
below was shown with a failing case. The tables give the case, its severity,
the fix and the test or run that covers it. A sign-off row is named with its
bench, a unit test by its function and file, a planted fault by its name, and
a run outside CI by its make target.

Figures marked CI-9 come from the CI run of revision 8191db6 (``bash .ci/run``
on a clean clone), which took 23.6 minutes on 8 cores and exited 0. In that
run 324 unit tests passed, the slice's sign-off was open only on the three
rows of the logic's OpenROAD flow, which had no bench yet, and the driver's
sign-off passed. CI does not run the benches that no row uses (tx_driver,
term, termcal, vref and strobe_vref), so their figures come from their make
targets and name them. Figures marked CI-10 come from the same command on
revision 13a163c, which added the flow bench and the error-rate estimate and
ended SIGNOFF PASS for both configurations.

Figures marked T21-1, T21-E, T21-2 and T21-2F come from ``signoff sim`` runs
of the slice after the training, model and reset work: T21-1 ran the lane,
model, calibration, logic and flow benches at every corner on revision
404b626, T21-E the logic bench and T21-2 the lane and model benches at every
corner on 6d42506 (training on the earliest phase), and T21-2F the flow on the
same revision. Runs TC-S are the termcal bench with 30 mismatch samples at each
corner, and F21-R the calibration bench with the planted fault
``replica_three_units`` applied to a copy. CI-18 is ``taskset -c 0,1 bash
.ci/run`` on a clean clone of 691bdaf, which ended SIGNOFF OPEN for the slice
on the open items of the logic bench's calibration cases and the margin rows,
and SIGNOFF PASS for the driver.

1. First review
===============

The following table holds the findings of the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The TX mux selected the even decode from the same CK1G edge that shifts
       it, so at ss half the even bits began with the previous bit's gates.
     - high
     - Odd enables pass a flip-flop on CK1G rising, even ones a latch open
       while CK1G is low, so each mux input moves only while the other is
       selected.
     - Row ``mux_margin`` (tx_core bench, shift registers to driver into
       50 ohm to VTT, PRBS7 then 1100, at ss, ss_cold and ff): 137.85 ps at
       worst (ss_cold) and 164.37 ps at best against 100 ps in CI-9. Row
       ``eye_width`` (lane bench, ss): 0.931 UI in CI-9. Unit tests
       ``test_margins_catch_an_edge_inside_its_window`` and
       ``test_margin_picks_the_worst_in_either_order``
       (``tests/test_tx_core.py``) check the margin measurement.
   * - R2
     - The strobe receiver compared DQS with the swept Vref, so the extreme
       Vref codes gave runts and the divider slipped.
     - high
     - rx_strobe compares with a fixed mid tap at VTT, decoupled on its own.
     - ``make strobe_vref`` at tt, outside CI: DQS at +-0.29 V through 50 ohm
       while the data Vref ramps from 0.54 to 1.26 V gave 32 of 32 rx_ck
       edges and a duty cycle of 50.5 % with a spread of 0.03 %. That run
       predates the present slicer and delay line and has not been repeated.
       DQS comes from a source, not through the channel. Not run at ss. No
       model case yet.
   * - R3
     - Word alignment ran at the reset delay code, which can sample in the
       crossing at some corner.
     - high
     - Each stream carries PRBS7 with its own checker, the 2-D search runs
       first and alignment follows at the chosen point.
     - Logic bench cases ``train_tt`` to ``train_ff`` and
       ``strobe_0.25_delay_16_tt`` to ``strobe_0.75_delay_48_ff`` at the
       parameters of every corner. They pair the strobe shifts with the reset
       delay codes (0 UI with 0, 0.25 UI with 16, 0.5 UI with 32 and 0.75 UI
       with 48), and each must train within 100,000 word clocks and pass 271
       user words. Row ``logic_bench``: 0 failures in CI-9. Row ``training``
       (model bench): 44,333 to 44,341 word clocks over the four corners in
       CI-9. Rows ``prbs`` and ``demux`` (lane bench at the trained codes): 0
       errors at every corner in CI-9.
   * - R4
     - Both demux stages closed on one rx_ck500 edge while the slicer output
       was still moving, so small inputs were taken as the previous bit.
     - high
     - Each demux stage runs on the divider phase midway between its input's
       changes, and the lane compares the eight streams (row ``demux``).
     - Rows ``capture_small`` and ``capture_large`` (rx_capture bench,
       divider, slicers and demuxes, PRBS7 at +-10 and +-300 mV, every
       corner) and the locked row ``demux`` (lane bench): 0 errors at each
       corner in CI-9 (section 3, V1). Unit test
       ``test_demux_words_in_either_interleave``
       (``tests/test_rx_capture.py``) checks the demux comparison.
   * - R5
     - The TX load window's edges fell on CK1G rising edges, so skew decided
       whether a word was loaded once, twice or never.
     - medium
     - The window is retimed on CK1G falling and placed 3 ns after CK250
       rising, and the logic's flow bounds the streams' output delay.
     - Row ``load_window`` (tx_core bench, arrival swept from 0.3 to
       2.2 ns after CK250 rising in 0.1 ns steps, 160 bits compared at the
       mux outputs and the pad): 0 errors at ss and ff in CI-9 (then the
       tx_window bench), and at ss, ss_cold and ff in CI-16.
       The flow bench constrains the streams to that window (output delay
       against ck250 of at most 1.8 ns and at least -0.3 ns) and holds them
       in rows ``setup_slack`` and ``hold_slack`` at its slow and fast
       corners, CI-10.
   * - R6
     - An NMOS switch at VTT has little overdrive at ss_cold, so a leg
       calibrated at a 0.45 V drop lands low at VTT.
     - high
     - Base segment plus 6-bit trim, switches sized at ss_cold, operating
       point in the calibration budget, corner ss_cold added.
     - Row ``termination`` (lane bench, rx_term at VTT and as chords to VTT
       +- 0.3 V at the trained code, every corner, ss_cold included): 48.785
       to 50.264 ohm over its twelve values in CI-9, the least at ss. Row
       ``calibrated_termination`` (model bench): 48.804 to 50.259 ohm in
       CI-9. The planted fault ``replica_three_units`` was caught by
       ``calibrated_termination`` in CI-9 (60.97 ohm at ss_cold). ``make
       term`` and ``make crossed`` run the termination bench outside CI, and
       at slow transistors with low passives the code nearest 50 ohm leaves
       six spare codes against the plan's eight (open item
       ``term_trim_spare``).
   * - R7
     - The pad capacitance of driver, trim legs and ESD exceeded the return
       loss budget.
     - high
     - Driver sized at tt, base and trim split, small ESD, budget 450 fF.
     - Row ``return_loss`` (lane bench, AC run of the whole receiver pad at
       the calibrated code, every corner): 17.23 dB at worst (ss_cold) to
       17.40 dB against 15 dB in CI-9. The lane also prints the return loss
       at the codes nearest 45 and 55 ohm and the pad capacitance of each
       block, but no row holds them (section 5.2). Unit tests
       ``test_known_values`` and ``test_capacitance_recovered``
       (``tests/test_retloss.py``) check both measurements.
   * - R8
     - After a turnaround the divider started at any phase and three reads in
       four came back rotated.
     - high
     - DQS gate, divider reset released on the first gated edge, alignment
       checked again.
     - Logic bench case ``turnaround``: 12 bursts of 1 to 250 words with 1 to
       300 idle clocks between them, the writer's driver off and its pad at
       VTT in between. The case fails unless all 498 words arrive in order
       and unchanged. Row ``logic_bench``: 0 failures in CI-9. The reader
       never writes in the case, and no kept transistor bench parks DQS at
       VTT and restarts it (section 5.2).
   * - R9
     - The delay line's range at ff and step at ss need a bounded ss/ff ratio.
     - medium
     - MOS-gate load cells, thermometer top bits, range set from the measured
       ratio.
     - Rows ``strobe_range`` (ff) 1.158 UI, ``strobe_step`` (ss) 16.31 ps
       and ``strobe_monotonic`` (ss) 0 in CI-9 (strobe bench). Over 8
       mismatch samples at ss, ``strobe_step_mismatch`` gave 15.77 to
       19.37 ps and ``strobe_monotonic_mismatch`` 0 in every sample in CI-9.
       The ratio of the mean steps at ss and ff is 1.61, from ``make strobe``
       at both corners (the datasheet, section 5). The largest step is 1.10
       times the mean at ss and 1.14 at ff against the plan's 1.1 (open item
       ``delay_uniformity``).

2. Findings of the first simulations
====================================

The following table holds the faults of the plan that the first block and lane
simulations showed. S1 to S4 are cases of a second review of the plan, worked
by reading. S5 to S8 were found by simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A word is two 8-bit groups, so word alignment has 16 positions, not
       8, and PRBS7 read from any offset is still PRBS7. A receiver one
       rx_ck250 late joins halves of two words and every checker passes.
     - high
     - After the search the sender switches to a fixed 16-bit word unlike all
       its rotations, and alignment tries all 16 positions or times out.
     - Logic bench cases ``slip_1`` to ``slip_15`` (receive latency moved by
       1 to 15 bits) and ``rx_late`` (divider started four DQS edges, one
       rx_ck250 cycle, late), each of which must train and pass 271 user
       words. Row ``logic_bench``: 0 failures in CI-9. Unit test
       ``test_slip_moves_the_word_by_its_bits`` (``tests/test_model_sv.py``)
       checks the model's slip.
   * - S2
     - On write-to-read the DQS gate opens at an uncontrolled strobe edge, so
       the divider may start a strobe cycle off or on a runt.
     - high
     - The sender drives DQS low for two word clocks before the preamble, and
       the divider is released and the gate opened in that interval.
     - Logic bench case ``turnaround``: the sender holds DQS low four word
       clocks before each preamble, and the receiver releases the divider
       and opens the gate in that interval. Row ``logic_bench``: 0 failures
       in CI-9. On transistors the gate was seen to hold rx_strobe's output
       low with DQS parked at VTT only in a scratch deck run while rx_strobe
       was designed, at tt and ss, which is not kept (section 5.2).
   * - S3
     - Without a postamble the last word stays in the demux and gearbox when
       the strobe stops, and DQS parked at the threshold can clock noise.
     - high
     - DQS toggles for two more words after the data, then is driven low
       until the gate closes, and the postamble words are discarded.
     - Logic bench case ``turnaround``: a two-word postamble, discarded by
       the receiver, then DQS low until the gate closes. Row
       ``logic_bench``: 0 failures in CI-9. The lane sends 17 postamble bits
       and keeps DQS running, so no transistor run parks DQS at the
       threshold (section 5.2).
   * - S4
     - The rows for the extracted driver can pass on the schematic driver,
       since the lane cannot tell which it simulates.
     - high
     - The lane prints ``driver_extracted``, 1 only when its tx_driver
       differs from the schematic, and the project row ``extracted_driver``
       requires it.
     - Row ``extracted_driver`` (lane bench): 1 at every corner in CI-9.
   * - S5
     - The slicer decides 590 to 680 ps after its clock at ss and its output
       stays high at ss_cold, so the lane makes 21 and 63 errors there.
     - high
     - A faster StrongARM and output stage, and training on a model that
       samples after the slicer's aperture delay.
     - Rows ``prbs`` and ``demux`` (lane bench) and ``capture_small`` and
       ``capture_large`` (rx_capture bench): 0 errors at every corner in
       CI-9. Row ``slicer_delay`` (slicer_delay bench): 132.71 to 218.98 ps
       against 250 ps in CI-9, the worst at ss (section 3, V1).
   * - S6
     - A termination leg with its switch at VTT has half the gate drive, so
       the off trim legs put 700 fF on the pad against 70 fF.
     - high
     - Split legs to VDD and VSS whose rail switches short the rail end of
       each leg. ``make term`` at tt, outside CI, gives 46 fF at the
       calibrated code and 71 fF at code 0 (the datasheet, section 6.1).
     - Row ``return_loss`` (lane bench): 17.23 dB at worst in CI-9, which
       700 fF of termination on the pad could not give. The lane prints the
       termination's own share (``pad_cap_rx_term_ff``), which no row holds.
   * - S7
     - Legs of 240 ohm at VTT at tt put 118 fF on the pad against 90 fF.
     - medium
     - None. The legs set the output impedance, and the whole pad stays
       within the 500 fF of the return-loss budget at ss.
     - Row ``hiz_pad_capacitance`` of ``signoff/tx_driver.toml``
       (driver_hiz bench, extracted driver of legs of 320 ohm): 117.24 to
       129.33 fF against 140 fF in CI-9. Row ``return_loss`` (lane bench):
       17.23 dB at worst in CI-9. The plan's 90 fF is still exceeded (open
       item ``driver_pad_cap``).
   * - S8
     - A passive Vref ladder cannot settle a jump from code 31 to 0 within
       32 ns (77.7 mV off, limit 11.7 mV).
     - medium
     - The 2-D search scans Vref in serpentine order, so every change of the
       scan is one step, which settles in 12.2 ns at tt (``make vref``, the
       datasheet, section 6.2).
     - Reading of ``rtl/dq_train.sv``: the grid raises Vref by one code a
       row, and the scan of the chosen delay column steps from code 31 to 0
       one code at a time. ``make vref`` runs the ladder bench outside CI.
       The model holds Vref ideal, so the logic bench cannot see the ladder
       settle (section 5.2). After the column scan Vref jumps from code 0 to
       the chosen code, at most 0.72 V. By reading the sequencer, the
       alignment burst's head of four words, its preamble word and the four
       words skipped before the first try put at least nine word clocks
       (72 ns, four and a half time constants of the ladder) between that
       jump and the first compared word, which leaves at most about 8 mV,
       against eye heights of at least 593 mV (CI-9).

3. Review of the first lane and of the logic and model
======================================================

The following table holds the findings of the review of the first transistor
lane (V1 to V6) and of the review of the logic, model and run-time plan (P1 to
P4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The slicer decided 420 to 514 ps after its clock at tt and 590 to
       680 ps at ss, and never at ss_cold, so the precharge wiped decisions
       and the SR latch kept the previous bit.
     - high
     - Low-threshold input and cross pairs, every clocked device on rx_ck,
       an output equaliser and high-threshold latch pull-ups. The demux
       phases follow the faster output.
     - Row ``slicer_delay`` (slicer_delay bench, 10 mV overdrive, every
       corner): 132.71 to 218.98 ps against 250 ps in CI-9, the worst at ss.
       Rows ``capture_small`` and ``capture_large`` (rx_capture bench) and
       the lane's ``prbs`` and ``demux``: 0 errors at every corner in CI-9.
   * - V2
     - The lane spent about 405 s expanding subcircuits, and cost 2,324 CPU s
       at tt.
     - high
     - ``set ngbehavior=hs`` in every command bench's run folder and KLU in
       the lane's transient (design failures, section 5.5).
     - The CPU figures that every command bench prints, and the sum that CI
       prints. CI-9 took 152.6 CPU minutes against the plan's 110, and its
       lane cost 810 CPU s at tt with a transient of 670 s, as the open items
       ``lane_cpu`` and ``ci_cpu`` record. No row holds CPU time (section
       5.2).
   * - V3
     - A sampling point placed at mid-UI ignores the slicer's aperture delay.
     - high
     - The model bench characterises the aperture delay at each corner
       (27.5, 42.3, 37.4 and 17.8 ps at tt, ss, ss_cold and ff from ``make
       model-params``) and the model samples there.
     - The lane at the codes that the logic trained on the model: rows
       ``prbs`` and ``demux`` 0 errors at every corner and row ``agreement``
       1.01 to 7.06 % in CI-9. Unit tests ``test_aperture_in_both_orders``
       and ``test_aperture_swapped_edge_raises``
       (``tests/test_characterise.py``) check the aperture measurement.
   * - V4
     - One of 8 mismatch samples at ss gave a largest delay step of 27.9 ps.
     - medium
     - Unit loads on every other stage of the chain, each code line driven
       by its own inverter (design failures, section 4.13).
     - Row ``strobe_step_mismatch`` (strobe bench, 8 mismatch samples at
       ss): 15.77 to 19.37 ps against 25 ps in CI-9.
   * - V5
     - The termination legs are split pairs to VDD and VSS, not legs to VTT,
       and draw about 9 mA from VDD in read mode.
     - medium
     - Accepted. The datasheet states the split legs and their static
       current.
     - The datasheet, section 6.1 (9.04 mA from VDD at tt, 8.1 pJ/bit, from
       ``make term``). Row ``energy`` (lane bench, tt): 18.35 pJ/bit against
       40 pJ/bit in CI-9, the split legs' current included.
   * - V6
     - The strobe-code run took 358 CPU s a corner only to pick a delay code.
     - medium
     - The model bench times 28 codes in one pipelined transient and
       composes the others, checked against simulated codes.
     - The lane bench prints ``cpu_strobe_s`` for the strobe run of its
       characterisation, and the model bench counts it in
       ``cpu_characterise_s``. No row holds them and the CI-9 report does not
       carry them (section 5.2). The model bench fails when the composed delays
       miss the simulated check codes by more than 5 ps. Unit tests
       ``test_composed_delays_exact_for_a_quadratic`` and
       ``test_strobe_pairs_known_delays`` (``tests/test_characterise.py``)
       check the composition and the delay measurement.
   * - P1
     - A four-entry receive FIFO drops every fifth word at some phases of
       rx_ck250.
     - high
     - Eight entries, read from half full.
     - Logic bench case ``fifo_phase``: 320 phases of rx_ck250 across 8 ns
       in 25 ps steps, with a bench synchroniser that delays its input by
       500 ps of clock-to-output and setup. A phase fails unless at least 100
       words arrive in order, one on every clock once reading starts. Row
       ``logic_bench``: 0 failures in CI-9.
   * - P2
     - The model's driver had no equalisation, since every bit sat behind
       48 ohm at the rail.
     - high
     - An equivalent source behind A1's resistance that gives the DC pad
       voltage of the legs that fire.
     - Row ``agreement`` (lane bench, model against transistors on eye
       height, every corner): 1.01 to 7.06 % against 20 % in CI-9, the worst
       at ss. Row ``preset_gain`` (stretch, model bench at ss): 45.15 % in
       CI-9. The model bench's ``pulse_error_pct`` (0001000 against a
       transistor run of the driver into the channel) is held by no row. It
       gave 0.97, 1.17, 5.79 and 2.20 % at tt, ss, ss_cold and ff in ``make
       model-params`` (the datasheet, section 8). Unit tests
       ``test_each_tap_adds_its_legs`` and ``test_main_only_fires_a1_alone``
       (``tests/test_model_sv.py``) check the equivalent source.
   * - P3
     - A silent sender passes every point of the search.
     - high
     - A point passes only with every expected word received and at least
       one 1 on every stream.
     - Logic bench cases ``silent_sender`` (search time-out) and
       ``late_sender`` (must train within two codes of ``train_tt``). Row
       ``logic_bench``: 0 failures in CI-9. The planted fault
       ``prbs_zero_stream`` drops the rule and was caught by
       ``logic_bench`` in CI-9 (2 failures). Unit test
       ``test_late_sender_moved_three_codes_fails_either_way``
       (``tests/test_logic.py``) checks the code comparison.
   * - P4
     - The lane simulates about 188 UI, over its CPU budget.
     - medium
     - 600 CPU s for the lane's transient at tt, 810 s for the whole lane
       bench.
     - The lane's ``cpu_lane_s`` and ``cpu_s``: 670 and 810 CPU s at tt in
       CI-9, as the open item ``lane_cpu`` records. Not met. No row holds CPU
       time (section 5.2).

4. Review of the drawn driver
=============================

Drawn with legs of 240 ohm, the driver missed the specification's 140 fF on
the pad (164.3 fF at tt, 172.2 fF at ss). The plan's change to legs of 300 ohm
was reviewed by small ngspice decks and a redrawn copy of the layout, with
ideal gate edges and an ideal termination resistor where the lane is not
needed. The lane, the strobe benches and mismatch were not run in that review.
The legs were then taken to 320 ohm (L1). The following table holds the
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Legs of 300 ohm, redrawn on the same floorplan, extract to 141.7 fF at
       ss and 140.6 fF at ss_cold, because the wiring shrinks only to 86 %
       while the devices shrink to 80 %.
     - high
     - A 1 um met3 bus and a via stack at every drain cut the wiring of the
       300 ohm legs from 41.4 to 36.9 fF, and legs of 320 ohm leave 34.9 fF
       of wiring at tt.
     - Row ``hiz_pad_capacitance`` of ``signoff/tx_driver.toml`` (driver_hiz
       bench, extracted driver, every corner): 117.24 to 129.33 fF against
       140 fF in CI-9, the worst at ss.
   * - L2
     - The layout script held coordinates for one leg width, so a new width
       drew 60 DRC errors and tied every gate to its supply.
     - medium
     - The script takes both finger widths from two variables and derives
       every coordinate from them.
     - DRC (Magic and the kit's KLayout deck) and LVS of ``signoff run
       signoff/tx_driver.toml``: no violation, and 20 devices and 11 ports
       match in CI-9. The planted fault ``driver_leg_drain_open`` leaves leg
       0's drains off the pad bus and was caught by LVS in CI-9.
   * - L3
     - The receiver pad reaches the plan's 450 fF at tt with no margin.
     - low
     - None. The budget is the plan's, the row is return loss.
     - Row ``return_loss`` (lane bench): 17.23 dB at worst (ss_cold) against
       15 dB in CI-9. The lane prints the pad capacitance (439 fF at tt,
       444 fF at ss_cold) and the return loss at the code nearest 55 ohm
       (16.2 dB at worst), which no row holds (the datasheet, section 4.1).
   * - L4
     - The plan's long-run swing and equivalent source assume 48 ohm.
     - low
     - The datasheet gives the driver's own figures. The model characterises
       A1 and the tap levels from the extracted driver, so it needs no edit.
     - ``make tx_driver`` at tt, outside CI: 469 and 536 mV above and below
       VTT on A1, A1 64.1 ohm (the datasheet, section 7.1). Row
       ``agreement`` (lane bench): 1.01 to 7.06 % in CI-9. The model bench's
       ``pulse_error_pct``, 0.97 to 5.79 % in ``make model-params``, is held
       by no row.
   * - L5
     - The strobe's swing at ss drops with the weaker legs, while the strobe
       benches drive DQS from fixed sources of +-0.29 and +-0.30 V taken as
       the slow corner's.
     - medium
     - None. The strobe benches' swing is no larger than the least that the
       lane showed.
     - Rows ``prbs`` and ``demux`` (lane bench, DQS through its own channel,
       at the trained delay codes): 0 errors at every corner in CI-9. The
       lane under ``signoff sim`` at every corner, read from its saved far
       DQS pad after 20 ns, gave peaks of 300 to 479 mV either side of
       VDD/2, the least +300 mV at ss_cold. No bench prints the DQS swing,
       and the model bench characterises the strobe path at +-0.35 V
       (section 5.2).

The review found no fault in the eye at ss (its deck gave 679 mV with legs of
300 ohm against 731 mV), the preset's gain, reflections from the 40 ohm
package (a round-trip echo of at most 2.6 mV per volt), return loss, or the
predriver on the smaller gates (gate edges 8 to 12 % faster, the same overlap
of pull-up and pull-down).

5. Coverage
===========

5.1 Status by finding
---------------------

A finding is covered when every test that its review asked for runs and is
held, and partly covered when a part of it is not run or is printed without a
row. The following table gives the status of every finding.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Finding
     - Covering test or run
     - Status
   * - R1
     - ``mux_margin`` (tx_core), ``eye_width`` (lane), CI-9
     - covered
   * - R2
     - ``make strobe_vref`` at tt, outside CI
     - partly covered
   * - R3
     - Logic bench strobe and train cases, ``training``, ``prbs``,
       ``demux``, CI-9
     - covered
   * - R4
     - ``capture_small``, ``capture_large`` (rx_capture), ``demux`` (lane),
       CI-9
     - covered
   * - R5
     - ``load_window`` (tx_core), CI-16; ``setup_slack``, ``hold_slack``
       (flow), CI-10
     - covered
   * - R6
     - ``termination`` (lane), ``calibrated_termination`` (model), fault
       ``replica_three_units``, CI-9
     - covered
   * - R7
     - ``return_loss`` (lane), CI-9
     - partly covered
   * - R8
     - Logic bench case ``turnaround``, CI-9
     - partly covered
   * - R9
     - ``strobe_range``, ``strobe_step``, ``strobe_monotonic`` and their
       mismatch rows (strobe), CI-9
     - covered
   * - S1
     - Logic bench cases ``slip_1`` to ``slip_15`` and ``rx_late``, CI-9
     - covered
   * - S2
     - Logic bench case ``turnaround``, CI-9
     - partly covered
   * - S3
     - Logic bench case ``turnaround``, CI-9
     - partly covered
   * - S4
     - ``extracted_driver`` (lane), CI-9
     - covered
   * - S5
     - ``prbs``, ``demux`` (lane), ``capture_small``, ``capture_large``
       (rx_capture), ``slicer_delay``, CI-9
     - covered
   * - S6
     - ``return_loss`` (lane), CI-9
     - covered
   * - S7
     - ``hiz_pad_capacitance`` (driver_hiz), ``return_loss`` (lane), CI-9
     - covered
   * - S8
     - Reading of ``rtl/dq_train.sv``, ``make vref`` at tt
     - partly covered
   * - V1
     - ``slicer_delay``, ``capture_small``, ``capture_large``, ``prbs``,
       ``demux``, CI-9
     - covered
   * - V2
     - CPU figures of every bench and of CI, CI-9
     - partly covered
   * - V3
     - ``prbs``, ``demux``, ``agreement`` (lane), CI-9
     - covered
   * - V4
     - ``strobe_step_mismatch`` (strobe), CI-9
     - covered
   * - V5
     - The datasheet, section 6.1, ``energy`` (lane), CI-9
     - covered
   * - V6
     - ``cpu_strobe_s`` (lane) and ``cpu_characterise_s`` (model), printed
     - partly covered
   * - P1
     - Logic bench case ``fifo_phase``, CI-9
     - covered
   * - P2
     - ``agreement`` (lane), ``preset_gain`` (model), CI-9
     - covered
   * - P3
     - Logic bench cases ``silent_sender`` and ``late_sender``, fault
       ``prbs_zero_stream``, CI-9
     - covered
   * - P4
     - ``cpu_lane_s`` and ``cpu_s`` (lane), CI-9
     - partly covered
   * - L1
     - ``hiz_pad_capacitance`` (driver_hiz), CI-9
     - covered
   * - L2
     - DRC and LVS of the driver, fault ``driver_leg_drain_open``, CI-9
     - covered
   * - L3
     - ``return_loss`` (lane), CI-9
     - covered
   * - L4
     - ``agreement`` (lane), CI-9, and ``make tx_driver`` at tt
     - covered
   * - L5
     - ``prbs``, ``demux`` (lane), CI-9
     - partly covered

Of the 32 findings, 21 are covered and 11 partly covered.

5.2 Findings not covered
------------------------

Every finding has some cover. The following table lists the parts of the
partly covered findings that no test or run covers, with the reason.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Part not covered
     - Reason
   * - R2
     - The strobe receiver at ss, with DQS through the channel, on the
       present slicer and delay line, and a model case with weak DQS.
     - The strobe_vref bench is run only by its make target, was last run
       before the slicer and delay line were redrawn, and drives DQS from a
       source. The model has no weak-DQS case.
   * - R7
     - Return loss at the codes nearest 45 and 55 ohm, and the 450 fF
       budget of the pad.
     - The lane prints them, but no row holds them.
   * - R8
     - A write between two reads, and DQS parked at VTT and restarted on
       transistors.
     - The logic bench's reader never writes, and no transistor strobe
       bench of that case is kept.
   * - S2
     - The DQS gate holding rx_strobe's output low with DQS parked at VTT.
     - It was seen only in a scratch deck, which is not kept.
   * - S3
     - DQS parked at the threshold on transistors.
     - The lane keeps DQS running after the postamble.
   * - S8
     - The ladder's settling during the search and after the final jump to
       the chosen Vref code, and settling at ss_cold.
     - The model holds Vref ideal. The jump from code 0 to the chosen code
       before alignment is not one step, and at ss_cold one step does not
       settle to half a step within 32 ns (open item ``vref_settle_cold``).
   * - V2
     - The budgets of 3 CPU s a bit for the lane and 110 CPU minutes for CI.
     - No row holds CPU time, and both budgets were missed in CI-9.
   * - V6
     - A recorded CPU time of the strobe characterisation.
     - It is printed in every run but held by no row, and the CI-9 report
       does not carry it.
   * - P4
     - The lane's budgets of 600 CPU s for the transient and 810 s for the
       bench.
     - No row holds CPU time, and the transient missed its budget in CI-9.
   * - L5
     - The DQS swing at the far pad, and the strobe characterisation at the
       least swing.
     - No bench prints the swing, which was read from saved waveforms, and
       the model bench characterises the strobe path at +-0.35 V, above the
       lane's least peak of 300 mV.

6. Review of the built slice
============================

The slice that met every binding row was read as a whole, its training was
probed in the logic bench's own binary, and its lane was run at corners
inside the operating range that the locked corners do not hold. The
following table holds the findings. Those marked as later work are covered
by the receiver's work on transistors (the complementary slicer, the strobe
edges, the Vref switches, calibration on transistors, wire estimates and
break-before-make), which follows, and stand in the open items until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ff the delay line spans 1.13 UI and the eye lies across both ends
       of the range. At Vref 14 the search passed codes 34 to 63 and 0 to 26
       and trained to code 48, 172 ps into the bit, where the eye's centre
       lay near 260 ps. A strobe shifted by 0.75 UI at tt trained 36 ps late
       at code 0.
     - high
     - The sequencer learns the delay codes in one UI from two edges of the
       same kind in one row, treats a passing run at code 0 or 63 as open,
       joins it with the run at the other end one UI away, and centres the
       joined eye (datasheet, section 4).
     - Row ``training_centre`` (logic bench): the trained phase lies at most
       0.025 UI from the centre of the phases that pass the PRBS check, over
       train_tt to train_ff and the strobe shifts of 0.25, 0.5 and 0.75 UI at
       every corner, run T21-E (0.187 UI at ff before). Lanes at the new
       codes, run T21-2: 0 errors in 127 PRBS7 bits at every corner, ff at
       delay code 5. Tests in ``tests/test_logic.py``.
   * - B2
     - At ss calibration balances at code 56, and code 63 leaves the
       replica's node 8.2 mV below the reference, so a comparator offset
       above 8.2 mV of either sign made one pass see no flip and training
       reported a time-out with a good resistor.
     - high
     - The comparator's offset is simulated at every corner and its sigma
       taken from termcal mismatch runs, both carried by the model. A pass
       that sees no flip is clamped at its end and flagged and the mean is
       still taken, and only a decision that stays constant in both passes
       is a time-out. The trim's range itself is later work.
     - Logic bench cases ``cal_offset_plus_CORNER`` and
       ``cal_offset_minus_CORNER`` at every corner and at ss transistors with
       low passives: no time-out, and the eight beyond tt clamp (listed
       misses, open item ``dq:spec:logic_bench``). termcal with 30 mismatch
       samples a corner, runs TC-S: sigma 12.5 to 17.4 mV.
   * - B3
     - At ss_cold the slicer needs 256 ps at the trained Vref of 0.80 V,
       526 ps at 0.70 V and never decides at 0.65 V or below.
     - high
     - A complementary input stage. Later work.
     - Open item ``review_b3``.
   * - B4
     - At ff, 1.89 V and 105 C the strobe characterisation's composed table
       misses its check code by 7.59 ps against 5 ps, and the model and lane
       benches stop before training.
     - high
     - A composed table that misses its check falls back to simulating all
       64 codes, at any corner, and the benches print ``strobe_composed``
       and ``strobe_check_ps``.
     - Runs B4-1 and B4-2, ``signoff sim signoff/dq.toml lane --corner ff
       --at temp=105``: codes 18/14/43, 0 errors in 127 PRBS7 bits at the
       slicers and the demux, eye 766.4 and 766.1 mV. Unit tests of the
       fallback in ``tests/test_characterise.py``.
   * - B5
     - The odd slicer follows the falling DQS edge, but the strobe rows judge
       the rising edge alone and the model gave the odd slicer the rising
       edge's delays.
     - high
     - The characterisation times both edges in one transient and the model
       takes a falling-edge table for the odd slicer. The strobe bench's
       falling-edge rows are later work.
     - ``strobe_fall_ps`` in every committed set, row ``params_current``
       (model), tests of the odd slicer's table in
       ``tests/test_model_sv.py`` and ``tests/test_ber.py``. The falling-edge
       rows stay in open item ``review_b5``.
   * - B6
     - The Vref tap switch is 24 kohm at ss_cold, below threshold at tap 16.
     - medium
     - Low-threshold switches of at most 1 kohm. Later work.
     - Open item ``review_b6``.
   * - B7
     - The strobe receiver's tail runs in triode, so rising and falling edges
       slew on different currents.
     - medium
     - Pair and tail resized. Later work.
     - Open item ``review_b7``.
   * - B8
     - The transistor calibration loop never runs in CI.
     - medium
     - Later work.
     - Open item ``review_b8``. The termcal bench now prints the
       comparator's offset (runs TC-S).
   * - B9
     - The model took its step response at the code nearest 50 ohm whatever
       the calibration found, changed Vref at once, and nothing compared the
       logic bench's committed parameters with fresh ones.
     - medium
     - Step tables at the codes nearest 45, 50 and 55 ohm, interpolated in
       conductance at the calibrated code, Vref settling with the ladder's
       measured time constant, and the model bench's comparison of fresh and
       committed parameters.
     - Rows ``params_current`` (at most 0.0005 of a tolerance) and
       ``step_interpolation`` (0.25 to 0.42 %) of the model bench, run
       T21-2. SystemVerilog tests of the far pad by code and of Vref settling
       in ``tests/test_model_sv.py``.
   * - B10
     - A control write at clock 20,000 of training switched the termination
       off under the slicers and left the sequencer waiting with its counter
       cleared, with no time-out within 100,000 clocks.
     - medium
     - Role, mode and pattern latched at start, writes to control and code
       registers refused during training and flagged in status bit 6, and
       every wait bounded by a counter that is not cleared while it waits.
     - Logic bench cases ``refused_calibration``, ``refused_search``,
       ``refused_codes``, ``refused_alignment`` and ``align_timeout``, run
       T21-E.
   * - B11
     - rst_n cleared every flop of the three clock domains directly, with no
       synchroniser, and the flow timed it as a synchronous input.
     - medium
     - A reset synchroniser in each domain, recovery and removal timed, the
       crossings between clk and rx_ck250 bounded, and no unconstrained pin.
     - Rows ``flow_unconstrained_endpoints``,
       ``flow_unconstrained_startpoints``, ``recovery_slack`` and
       ``removal_slack`` (flow): 0, 0, +1.736 and +0.126 ns, run T21-2F. Row
       ``logic_reset`` (Icarus), whose test fails unless each domain asserts
       at once and releases on its own second edge.
   * - B12
     - The calibration replica draws 3.4 mA in both roles.
     - medium
     - A calibration enable. Later work.
     - Open item ``review_b12``.
   * - B13
     - rx_strobe, rx_delay's generator, tx_decode and tx_retime carry no wire
       estimate.
     - medium
     - Later work.
     - Open item ``review_b13``.
   * - B14
     - The error-rate estimate held slicer noise and strobe jitter alone and
       was floored at 1e-40 at every corner.
     - medium
     - The statistical eye carries the strobe's edge difference, the Vref
       error under load, the slicers' offset residuals, transmit jitter and a
       supply-noise budget, and the bench prints the four margins at 1e-12.
     - Rows ``margin_early``, ``margin_late``, ``margin_high`` and
       ``margin_low`` (model), missed at every corner under the stated
       budgets, run T21-2 (open items ``dq:spec:margin_early`` to
       ``dq:spec:margin_low`` and ``margin_supply``). Tests in
       ``tests/test_ber.py``.
   * - B15
     - CI took 235.6 CPU minutes on 8 cores, and a clean clone pinned to two
       cores ran 171 minutes, beyond CI's 120.
     - high
     - Every bench shortened without dropping a case, a corner, a sample or
       a compared bit, and the faults aimed at short benches.
     - Runs CI-12 to CI-18, ``taskset -c 0,1 bash .ci/run`` on a clean
       clone, with the CPU of every bench run printed by CI (datasheet,
       section 5). The 75 minutes are met. The 110 CPU minutes are not on
       the slow host of CI-17 (open item ``ci_cpu``).
   * - B16
     - Nothing compares the model's sampling instant with the transistors'.
     - medium
     - Later work.
     - Open item ``review_b16``.
   * - B17
     - Both devices of a driver leg conduct together for about 20 ps on
       every edge.
     - medium
     - Later work.
     - Open item ``review_b17``.

7. Review of the changed plan
=============================

The plan's changes for the findings above were reviewed by reading and hand
calculation. The following table holds the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plan's own per-bench figures add to 118 CPU minutes before
       rx_capture, the deck benches and the faults.
     - high
     - A per-bench CPU table against measured CPU, and every bench printing
       its CPU seconds.
     - ``doc/cpu_table.py``, run by CI on every sign-off folder, and its
       tests in ``tests/test_cpu_table.py``. Benches over their line are
       listed in the open items with their figures.
   * - C2
     - The code nearest 50 ohm is 51 at ss and 42 at ss_cold, so a slice
       calibrated hot reads 45.5 to 46.0 ohm at 0 C.
     - medium
     - A calibration-only start between bursts (control bit 5). The term
       bench's drift runs are later work.
     - Logic bench case ``cal_only_ss_cold``: trained on ss, recalibrated on
       ss_cold's tables from code 56 to 42, run T21-E. Open item
       ``review_c2``.
   * - C3
     - A self-seeding checker counts one wrong bit three times, the bus has
       no read strobe, and no status bit was free.
     - medium
     - Errors counted against a generator seeded once, cleared by a write,
       and a seventh status bit for a refused write.
     - Logic bench cases ``prbs_none``, ``prbs_1``, ``prbs_5``, ``prbs_100``
       (each count exact, read twice) and ``errors_cleared``, run T21-E.
   * - C4
     - A level-shifting slicer front end cannot cover the Vref range at
       ss_cold.
     - medium
     - The complementary input stage. Later work.
     - Open item ``review_c4``.
   * - C5
     - The split termination alone draws 8.1 pJ/bit, and the extracted
       driver puts 123 fF on the pad, beyond the old budgets.
     - medium
     - Both tables restated from the built blocks. The energy by block at
       every corner is later work.
     - Open item ``review_c5``.

8. Review of the run-time work
==============================

The changes that brought CI within 75 minutes on two cores were read again.
The following table holds the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The calibration bench printed ``term_ohm`` at the code left by a
       time-out, code 32, which lies inside 45 to 55 ohm at tt and ss_cold,
       so row ``calibrated_termination`` passed with no calibration.
     - medium
     - The bench prints no code-dependent figure unless calibration finished
       with no time-out.
     - ``tests/test_calibration.py`` feeds a time-out status and finds no
       ``term_ohm``. Logic bench case ``zq_missing``. Fault
       ``replica_three_units`` leaves 59.7 ohm at tt and no figure at ff
       (run F21-R).
   * - D2
     - ``make model-params`` wrote a corner's set from a run that missed its
       own rows.
     - low
     - A set is written only when every other row of its run was met or is
       an open item.
     - ``tests/test_model_params.py``: an unmet row stops the set, an open
       item or a stretch row does not.
   * - D3
     - The committed set was matched without its resistor and capacitor
       corner.
     - low
     - Matched on process, supply, temperature, res and cap.
     - ``tests/test_model.py``: a corner that differs only in res trains on
       fresh parameters.
   * - D4
     - The offset was held to 0.5 mV but measured in 1 mV steps.
     - low
     - Slicer and comparator offsets bisected to 0.1 mV against the
       reference before the clock edge.
     - The model bench at tt gives 2.616 and 2.635 mV with its narrow and
       wide sweeps, 0.019 mV apart (run D4-S).
