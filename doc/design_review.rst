======================================
yanaffedq design review
======================================

The plan was reviewed before any circuit was drawn, by reading and hand
calculation, and again after the first blocks were simulated. Each finding
below was shown with a failing case. The table gives the case, its severity,
the fix and the test or run that covers it; a run is named by its command.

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
     - Row ``mux_margin`` of ``signoff/dq.toml`` (tx_core bench at ss, ss_cold and ff, PRBS7 then 1100): 148, 138 and 165 ps against 100 ps; and the lane's eye width.
   * - R2
     - The strobe receiver compared DQS with the swept Vref, so the extreme
       Vref codes gave runts and the divider slipped.
     - high
     - rx_strobe compares with a fixed mid tap at VTT, decoupled on its own.
     - ``signoff sim signoff/dq.toml strobe_vref --corner tt``: DQS at +-0.29 V while the data Vref ramps 0.54 to 1.26 V gives 32 of 32 rx_ck edges, duty 50.5 % with a spread of 0.03 %. Not run at ss from this configuration. No model case yet.
   * - R3
     - Word alignment ran at the reset delay code, which can sample in the
       crossing at some corner.
     - high
     - Each stream carries PRBS7 with its own checker, the 2-D search runs
       first and alignment follows at the chosen point.
     - Logic bench (``signoff sim signoff/dq.toml logic``): strobe shifted by
       0, 0.25, 0.5 and 0.75 UI with reset delay codes 0, 16, 32 and 48 at
       the parameters of every corner, each trained in 44,333 to 44,341 word
       clocks; the lane at the trained codes, error-free at every corner.
   * - R4
     - Both demux stages closed on one rx_ck500 edge while the slicer output
       was still moving, so small inputs were taken as the previous bit.
     - high
     - Each demux stage runs on the divider phase midway between its input's
       changes, and the lane compares the eight streams (row ``demux``).
     - Rows ``capture_small`` and ``capture_large`` (rx_capture bench, PRBS7 at +-10 and +-300 mV, every corner) and the locked row ``demux``: error-free at every corner (section 3, V1).
   * - R5
     - The TX load window's edges fell on CK1G rising edges, so skew decided
       whether a word was loaded once, twice or never.
     - medium
     - The window is retimed on CK1G falling and placed 3 ns after CK250
       rising.
     - Row ``load_window`` (tx_window bench, arrival swept 0.3 to 2.2 ns in 0.1 ns steps at ss and ff): 0 errors in 160 bits at each.
   * - R6
     - An NMOS switch at VTT has little overdrive at ss_cold, so a leg
       calibrated at a 0.45 V drop lands low at VTT.
     - high
     - Base segment plus 6-bit trim, switches sized at ss_cold, operating
       point in the calibration budget, corner ss_cold added.
     - The lane's ``term_ohm`` at VTT and as chords to VTT +- 0.3 V at every corner, ss_cold included (49.86 to 50.15 ohm at tt, ss and ss_cold); ``benches/term.sp``.
   * - R7
     - The pad capacitance of driver, trim legs and ESD exceeded the return
       loss budget.
     - high
     - Driver sized at tt, base and trim split, small ESD, budget 450 fF.
     - The lane's AC run at the calibrated code and at the codes nearest 45 and 55 ohm, printing the pad capacitance of each block: 17.4 to 17.6 dB at the calibrated code (section 2, cases S2 and S3).
   * - R8
     - After a turnaround the divider started at any phase and three reads in
       four came back rotated.
     - high
     - DQS gate, divider reset released on the first gated edge, alignment
       checked again.
     - Logic bench case ``turnaround``: 12 bursts of 1 to 250 words with
       1 to 300 idle clocks between them, 498 words sent and 498 received
       without error.
   * - R9
     - The delay line's range at ff and step at ss need a bounded ss/ff ratio.
     - medium
     - MOS-gate load cells, thermometer top bits, range set from the measured
       ratio.
     - The strobe bench at ss and ff and its 8 mismatch samples at ss: ratio of mean steps 1.52, range 1.365 UI at ff, largest step 21.3 ps at ss, no reversal.

2. Findings of the first simulations
====================================

The following table holds the faults of the plan that the first block and lane
simulations showed. S1 to S4 are cases of a second review of the plan, worked
by reading; S5 to S8 were found by simulation.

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
       8, and PRBS7 read from any offset is still PRBS7: a receiver one
       rx_ck250 late joins halves of two words and every checker passes.
     - high
     - After the search the sender switches to a fixed 16-bit word unlike all
       its rotations, and alignment tries all 16 positions or times out.
     - Logic bench cases ``slip_1`` to ``slip_15`` (receive latency moved by
       1 to 15 bits) and ``rx_late`` (receiver one rx_ck250 late), each
       trained and checked 271 user words without error.
   * - S2
     - On write-to-read the DQS gate opens at an uncontrolled strobe edge, so
       the divider may start a strobe cycle off or on a runt.
     - high
     - The sender drives DQS low for two word clocks before the preamble, and
       the divider is released and the gate opened in that interval.
     - Logic bench case ``turnaround``: the sender holds DQS low four word
       clocks before each preamble, and the receiver releases the divider
       and opens the gate in that interval. On transistors the gate holds
       rx_strobe's output low with DQS parked at VTT (a scratch deck run
       while designing rx_strobe, at tt and ss, not kept in the repository).
   * - S3
     - Without a postamble the last word stays in the demux and gearbox when
       the strobe stops, and DQS parked at the threshold can clock noise.
     - high
     - DQS toggles for two more words after the data, then is driven low
       until the gate closes; the postamble words are discarded.
     - Logic bench case ``turnaround``: a two-word postamble, discarded by
       the receiver, then DQS low until the gate closes. The lane sends 17
       postamble bits and keeps DQS running.
   * - S4
     - The rows for the extracted driver can pass on the schematic driver,
       since the lane cannot tell which it simulates.
     - high
     - The lane prints ``driver_extracted``, 1 only when its tx_driver
       differs from the schematic, and the project row ``extracted_driver``
       requires it.
     - Row ``extracted_driver``, open until the driver is drawn.
   * - S5
     - The slicer decides 590 to 680 ps after its clock at ss and its output
       stays high at ss_cold, so the lane makes 21 and 63 errors there.
     - high
     - A faster StrongARM and output stage, and training on a model that
       samples after the slicer's aperture delay.
     - Rows ``prbs``, ``demux``, ``capture_small``, ``capture_large`` and
       ``slicer_delay`` (section 3, V1).
   * - S6
     - A termination leg with its switch at VTT has half the gate drive, so
       the off trim legs put 700 fF on the pad against 70 fF.
     - high
     - Split legs to VDD and VSS whose rail switches short the rail end of
       each leg; 46 fF at the calibrated code and 71 fF at code 0 at tt.
     - ``benches/term.sp`` and the lane's pad capacitance by block.
   * - S7
     - Legs of 240 ohm at VTT at tt put 118 fF on the pad against 90 fF.
     - medium
     - None yet: the legs set the output impedance. The whole pad is 434 fF
       at ss, within the 500 fF of the return-loss budget.
     - The lane's ``pad_cap_tx_driver_ff`` and ``return_loss_db``.
   * - S8
     - A passive Vref ladder cannot settle a jump from code 31 to 0 within
       32 ns (77.7 mV off, limit 11.7 mV).
     - medium
     - The 2-D search scans Vref in serpentine order, so every change is one
       step (12.4 ns).
     - ``benches/vref.sp``; the search changes Vref by one code a row, and
       the final Vref scan of the chosen delay column steps from code 31 to
       0 one code at a time (``rtl/dq_train.sv``, logic bench).

3. Review of the first lane and of the logic and model
======================================================

The following table holds the findings of the review of the first transistor
lane (V1 to V6) and of the review of the logic, model and run-time plan (P1 to
P4). Lane figures come from ``signoff sim signoff/dq.toml lane --corner C``,
run on this revision at each corner.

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
       an output equaliser and high-threshold latch pull-ups; the demux
       phases follow the faster output.
     - Row ``slicer_delay`` (165, 219, 218 and 133 ps at tt, ss, ss_cold and
       ff against 250 ps), rows ``capture_small`` and ``capture_large`` (0
       errors at every corner) and the lane (0 slicer and 0 demux errors at
       every corner).
   * - V2
     - The lane spent about 405 s expanding subcircuits, and cost 2,324 CPU s
       at tt.
     - high
     - ``set ngbehavior=hs`` in every command bench's run folder and KLU in
       the lane's transient (design failures, section 5.5).
     - The CPU figures that every command bench prints, and the sum that CI
       prints.
   * - V3
     - A sampling point placed at mid-UI ignores the slicer's aperture delay.
     - high
     - The model bench characterises the aperture delay at each corner
       (27.5, 42.3, 37.4 and 17.8 ps at tt, ss, ss_cold and ff) and the model
       samples there.
     - The lane at the codes the logic trained on the model, error-free at
       every corner.
   * - V4
     - One of 8 mismatch samples at ss gave a largest delay step of 27.9 ps.
     - medium
     - See the row ``strobe_step_mismatch`` below.
     - Row ``strobe_step_mismatch`` (strobe bench, 8 samples at ss).
   * - V5
     - The termination legs are split pairs to VDD and VSS, not legs to VTT,
       and draw about 9 mA from VDD in read mode.
     - medium
     - Accepted. The datasheet states the split legs and their static
       current.
     - The datasheet, section 6.1; the lane's energy figures.
   * - V6
     - The strobe-code run took 358 CPU s a corner only to pick a delay code.
     - medium
     - The model bench times 28 codes in one pipelined transient and
       composes the others, checked against simulated codes.
     - The model bench's ``cpu_strobe_s`` (29 s at tt).
   * - P1
     - A four-entry receive FIFO drops every fifth word at some phases of
       rx_ck250.
     - high
     - Eight entries, read from half full.
     - Logic bench case ``fifo_phase``: 320 phases of rx_ck250 across 8 ns
       with the flops' delays modelled, 38,400 words checked, 0 wrong.
   * - P2
     - The model's driver had no equalisation, since every bit sat behind
       48 ohm at the rail.
     - high
     - An equivalent source behind A1's resistance that gives the DC pad
       voltage of the legs that fire.
     - The model bench's ``pulse_error_pct`` against a transistor run of the
       driver into the channel (0.63, 1.29, 7.14 and 2.35 % at tt, ss,
       ss_cold and ff) and ``preset_gain_pct`` (26.4, 34.1, 30.7 and 21.9 %).
   * - P3
     - A silent sender passes every point of the search.
     - high
     - A point passes only with every expected word received and at least
       one 1 on every stream.
     - Logic bench cases ``silent_sender`` (search time-out) and
       ``late_sender`` (trains to the codes of a prompt sender), and the
       planted fault ``prbs_zero_stream``.
   * - P4
     - The lane simulates about 188 UI, over its CPU budget.
     - medium
     - 600 CPU s for the lane's transient at tt, 810 s for the whole lane
       bench.
     - The lane's ``cpu_lane_s`` and ``cpu_s``: not met (listed in
       ``signoff/pending`` as ``lane_cpu``).


4. Review of the drawn driver
=============================

Drawn with legs of 240 ohm, the driver missed the specification's 140 fF on
the pad (164.3 fF at tt, 172.2 fF at ss). The plan's change to legs of 300 ohm
was reviewed by small ngspice decks and a redrawn copy of the layout, with
ideal gate edges and an ideal termination resistor where the lane is not
needed. The lane, the strobe benches and mismatch were not run in that review.
The legs were then taken to 320 ohm (D1). The following table holds the
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Legs of 300 ohm, redrawn on the same floorplan, extract to 141.7 fF at
       ss and 140.6 fF at ss_cold, because the wiring shrinks only to 86 %
       while the devices shrink to 80 %.
     - high
     - A 1 um met3 bus and a via stack at every drain cut the wiring of the
       300 ohm legs from 41.4 to 36.9 fF, and legs of 320 ohm leave 34.9 fF
       of wiring at tt.
     - Row ``hiz_pad_capacitance`` of ``signoff/tx_driver.toml``: 123.3,
       129.3, 128.2 and 117.2 fF at tt, ss, ss_cold and ff.
   * - D2
     - The layout script held coordinates for one leg width, so a new width
       drew 60 DRC errors and tied every gate to its supply.
     - medium
     - The script takes both finger widths from two variables and derives
       every coordinate from them.
     - DRC (Magic and the kit's KLayout deck) and LVS of
       ``signoff run signoff/tx_driver.toml``.
   * - D3
     - The receiver pad reaches the plan's 450 fF at tt with no margin.
     - low
     - None. The budget is the plan's, the row is return loss.
     - The lane's pad capacitance: 439 fF at tt, 444 fF at ss_cold. Return
       loss 16.2 dB at worst at the code nearest 55 ohm.
   * - D4
     - The plan's long-run swing and equivalent source assume 48 ohm.
     - low
     - The datasheet gives the driver's own figures. The model characterises
       A1 and the tap levels from the extracted driver, so it needs no edit.
     - ``signoff sim signoff/dq.toml tx_driver --corner tt``: 469 and 536 mV
       above and below VTT on A1, A1 64.1 ohm. The model's
       ``pulse_error_pct`` 0.97 to 5.79 %.
   * - D5
     - The strobe's swing at ss drops with the weaker legs, while the strobe
       benches drive DQS from a fixed source of +-0.29 V taken as the slow
       corner's.
     - medium
     - None. The benches' swing is still the smaller.
     - The lane at every corner (``signoff sim signoff/dq.toml lane``), read
       from its saved far DQS pad after 20 ns: peaks 300 to 479 mV either
       side of VDD/2, the least +300 mV at ss_cold; 0 slicer and 0 demux
       errors at the trained delay codes.

The review found no fault in the eye at ss (its deck gave 679 mV with legs of
300 ohm against 731 mV), the preset's gain, reflections from the 40 ohm
package (a round-trip echo of at most 2.6 mV per volt), return loss, or the
predriver on the smaller gates (gate edges 8 to 12 % faster, the same overlap
of pull-up and pull-down).
