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
     - RUN_R1
   * - R2
     - The strobe receiver compared DQS with the swept Vref, so the extreme
       Vref codes gave runts and the divider slipped.
     - high
     - rx_strobe compares with a fixed mid tap at VTT, decoupled on its own.
     - RUN_R2
   * - R3
     - Word alignment ran at the reset delay code, which can sample in the
       crossing at some corner.
     - high
     - Each stream carries PRBS7 with its own checker, the 2-D search runs
       first and alignment follows at the chosen point.
     - Not covered yet: the logic is not built (``signoff/pending``).
   * - R4
     - Both demux stages closed on one rx_ck500 edge while the slicer output
       was still moving, so small inputs were taken as the previous bit.
     - high
     - Each demux stage runs on the divider phase midway between its input's
       changes, and the lane compares the eight streams (row ``demux``).
     - RUN_R4
   * - R5
     - The TX load window's edges fell on CK1G rising edges, so skew decided
       whether a word was loaded once, twice or never.
     - medium
     - The window is retimed on CK1G falling and placed 3 ns after CK250
       rising.
     - RUN_R5
   * - R6
     - An NMOS switch at VTT has little overdrive at ss_cold, so a leg
       calibrated at a 0.45 V drop lands low at VTT.
     - high
     - Base segment plus 6-bit trim, switches sized at ss_cold, operating
       point in the calibration budget, corner ss_cold added.
     - RUN_R6
   * - R7
     - The pad capacitance of driver, trim legs and ESD exceeded the return
       loss budget.
     - high
     - Driver sized at tt, base and trim split, small ESD, budget 450 fF.
     - RUN_R7
   * - R8
     - After a turnaround the divider started at any phase and three reads in
       four came back rotated.
     - high
     - DQS gate, divider reset released on the first gated edge, alignment
       checked again.
     - Not covered yet: the logic is not built (``signoff/pending``).
   * - R9
     - The delay line's range at ff and step at ss need a bounded ss/ff ratio.
     - medium
     - MOS-gate load cells, thermometer top bits, range set from the measured
       ratio.
     - RUN_R9
