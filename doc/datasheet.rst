======================================
yanaffedq datasheet
======================================

yanaffedq is one single-ended DQ bit slice of a DDR4-style memory controller
interface in SKY130 at 1.8 V and 2 Gb/s (UI = 500 ps). Its transmitter is a
4-tap addition-only FFE of inverter segments, after *A 20 Gb/s/pin 1.18 pJ/b
1149 um2 Single-Ended Inverter-based 4-tap Addition-Only Feed-Forward
Equalization Transmitter* (ISSCC 2022, paper 28.4). Every figure below is
labelled schematic, model or extracted and names the run that made it. No
figure is extracted yet, and the model is not written yet.

1. Operation
============

A slice has one DQ and one DQS pad, both bidirectional. In write mode the
drivers are on and the termination is off; in read mode the drivers are
high-impedance and the termination is on. Data reaches the transmitter as
eight streams at 250 Mb/s. Two half-rate registers (even and odd bits) shift on
CK1G, the A-FFE decode forms the pull-up and pull-down enables of the four taps,
and a retimed 2:1 mux selects the even enables while CK1G is high. The taps
drive toward the current bit and fire only on transitions, so a segment's
pull-up and pull-down are never on together.

The following table gives the taps of the programmed preset.

============  ===========  ==============  ====  ======
Tap           Weight       Fires when      Legs  Preset
============  ===========  ==============  ====  ======
A0 precursor  2 W0         d[n] != d[n+1]  1     on
A1 main       W1-W0-W2-W3  always          5     on
A2 post 1     2 W2         d[n] != d[n-1]  3     on
A3 post 2     2 W3         d[n] != d[n-2]  1     on
============  ===========  ==============  ====  ======

The receiver terminates the pad to VDD/2 with split legs, compares it with a
32-step Vref in two StrongARM slicers clocked by the delayed strobe, and
demultiplexes each slicer 1:4. The strobe transmitter sends 1010 with the data
preset; a low-threshold differential pair compares DQS with a fixed mid tap, a
64-code switched-load line delays it, and a latch divider makes the slicer and
demux clocks.

2. Blocks
=========

The following table lists the leaf blocks and their transistor counts (m
counted), from their netlists.

==========  ====================================================  ===========
Block       Function                                              Transistors
==========  ====================================================  ===========
clk_buf     Buffers of CK1G, CK1G_B, CK500 and CK250              32
tx_shift    Even and odd half-rate registers, load window         264
tx_decode   A-FFE pull-up and pull-down enables of both halves    114
tx_retime   Odd enables through flip-flops, even through latches  288
tx_mux      Eight 2:1 muxes on CK1G                               64
tx_predrv   Tapered chains with tx_en gating, one per leg         140
tx_driver   Ten legs of 240 ohm at VTT (1, 5, 3, 1)               20
dq_pad      200 fF pad capacitor, two kit ESD diodes              0
rx_term     Split 50 ohm termination to VDD/2, 6-bit trim         54
rx_termcal  Quarter-scale replica, StrongARM, input swap          77
rx_vref     32-tap poly ladder, 0.54 to 1.26 V, fixed mid tap     364
rx_slicer   StrongARM, output inverters, NOR SR latch             27
rx_demux    1:4 latch demux on divider phases                     206
rx_strobe   Low-threshold differential pair, gate                 14
rx_delay    64-code switched-load line, thermometer top bits      316
rx_divider  rx_ck, rx_ck_b and quadrature divide-by-2 and by-4    84
==========  ====================================================  ===========

3. Channel
==========

The channel is an RLGC ladder with rough-copper skin and dielectric branches,
fitted with its delay removed and followed by an ideal line for the delay. It
runs through a 40 ohm controller package (10 mm), 30 cm of 75 um FR4 offset
stripline (er 4.2, tan d 0.02, 45 um to the near plane), a DIMM connector
(1.6 nH, 0.5 pF) and a 40 ohm DRAM package (8 mm). The following table gives
its figures (``python3 channel/make_channel.py``, no corner).

=====================================  ==========================================
Figure                                 Value
=====================================  ==========================================
Loss pad to pad at 1 GHz, 260 fF pads  6.12 dB (ladder), 6.00 dB (physical model)
Loss pad to pad at 2 GHz               10.46 dB (ladder)
Flight time                            2356 ps
Pulse response against IFFT of S21     0.67 % of peak
Ladder nodes                           47
=====================================  ==========================================

.. image:: plots/channel_loss.png

4. Lane
=======

The lane bench (``benches/lane.py``) joins two slices by two copies of the
channel, one slice writing and the other reading. Each slice carries its idle
half as the blocks on its pads. The writer's clocks and streams come through
50 ohm with 60 ps edges. The bench computes its codes from block simulations
at the corner (section 4.2), sends 16 preamble bits, 127 bits of PRBS7 and 17
postamble bits, and compares the slicer outputs and the demux streams with
what was sent.

4.1 Figures
-----------

The following table gives the lane's figures from ``signoff run
signoff/dq.toml`` as CI runs it (schematic).

=====================================  =========  =========  =========  =========  ============
Figure                                 tt         ss         ss_cold    ff         Limit
=====================================  =========  =========  =========  =========  ============
PRBS7 errors at the slicers, 127 bits  0          21         63         0          0
Errors on the eight demux streams      0          21         61         0          0
Eye height at the receiver pad         776 mV     666 mV     694 mV     859 mV     100 mV at ss
Eye width at the receiver pad          0.90 UI    0.93 UI    0.92 UI    0.89 UI    0.40 UI at ss
Termination at VTT                     49.86 ohm  50.12 ohm  49.86 ohm  49.83 ohm  45 to 55 ohm
Return loss to 2 GHz                   17.5 dB    17.4 dB    17.4 dB    17.7 dB    15 dB
Return loss, codes nearest 45 ohm      17.5 dB    17.6 dB    17.4 dB    17.6 dB    15 dB
Return loss, codes nearest 55 ohm      16.5 dB    16.4 dB    16.4 dB    16.8 dB    15 dB
Pad capacitance, whole receiver pad    430 fF     434 fF     436 fF     423 fF     450 fF (plan)
dq_pad on the pad                      260 fF     269 fF     266 fF     252 fF
High-impedance driver on the pad       118 fF     125 fF     124 fF     110 fF     90 fF (plan)
Termination on the pad                 46 fF      34 fF      40 fF      55 fF      70 fF (plan)
Two slicers on the pad                 5.8 fF     5.9 fF     5.8 fF     5.9 fF
Energy, data bit                       19.0 pJ    16.5 pJ    16.7 pJ    21.6 pJ    40 pJ at tt
Energy, strobe                         17.4 pJ    15.1 pJ    15.1 pJ    20.1 pJ    reported
=====================================  =========  =========  =========  =========  ============

At ff the code nearest 55 ohm is code 0 (54.5 ohm), so 55 ohm itself lies just
outside the trim range there; the calibrated code at ff is 10.

.. image:: plots/eye_tt.png

The eye figures are folded at the pad over the 127 PRBS7 bits at the delay of
largest opening, and the width is taken at the mid-point of that opening. The
errors at ss and ss_cold come from the slicer, whose decision lands 590 to
680 ps after its clock at ss and whose output stays high at ss_cold. The data
energy counts VDD and VTT of both slices over the 127 bits, transmit clock
buffers included; the termination's split legs draw 9.0 mA from VDD at tt
(8.1 pJ/bit), and the strobe figure counts the strobe's own supplies, its
transmitter and the receive divider included.

4.2 Codes
---------

Until the logic trains the slice on the model, the lane takes its codes from
block simulations at its corner: the termination code whose resistance at VTT
in a DC sweep of rx_term is nearest 50 ohm, the rx_vref tap nearest VTT, and
the delay code whose strobe-path delay lies nearest the middle of a UI. The
following table gives them.

===========  ==  ==  =======
Code         tt  ss  ss_cold
===========  ==  ==  =======
Termination  28  51  42
Vref         15  15  15
Delay        24  59  34
===========  ==  ==  =======

4.3 Run time
------------

The lane's 89 ns transient took 1,922 CPU seconds at tt (1,480 at ss, 1,614 at
ss_cold, 2,466 at ff), and the block runs for its codes about 400 s more,
against a budget of 300 s for the whole lane. Two whole
slices took about 45 CPU seconds a nanosecond; carrying the idle halves as
their pad loads and a 40 ps largest step brought that to about 22.

5. Strobe path
==============

The following table gives the strobe delay line's figures (``signoff run
signoff/dq.toml``, strobe bench, schematic). The ratio of the mean step at ss
to that at ff is 1.52 (1.64 on the largest step), and the range at ff was set
from it.

===================  =======  ========  ===========
Figure               ss       ff        Limit
===================  =======  ========  ===========
Range over 64 codes  2.08 UI  1.365 UI  1 UI at ff
Largest step         21.3 ps  13.0 ps   25 ps at ss
Mean step            16.5 ps  10.8 ps
Reversals            0        0         0 at ss
Delay of code 0      1139 ps  660 ps
===================  =======  ========  ===========

Over 8 mismatch samples at ss there was no reversal; the largest step ranged
up to 27.9 ps, above the nominal limit, which the specification holds without
mismatch.

6. Termination, Vref and slicer
===============================

6.1 Termination
---------------

Every termination leg is a pull-up and pull-down pair of poly resistors, so
the pad sees 50 ohm to VDD/2, and its trim switches sit at the rails, where
they have full gate drive. The following table gives the termination's figures
from ``signoff sim signoff/dq.toml term --corner tt`` and ``termcal`` (schematic).

===========================================  =========================
Figure                                       tt
===========================================  =========================
Code nearest 50 ohm                          28
Resistance at VTT / chords to VTT -/+ 0.3 V  49.86 / 49.97 / 49.75 ohm
Resistance at code 0 / code 63               62.5 / 40.6 ohm
LSB                                          0.79 %
Spare codes below / above                    28 / 35
Codes nearest 45 / 55 ohm                    44 / 15
Thevenin offset from VDD/2                   -0.7 mV
Static current from VDD, calibrated          9.04 mA (8.1 pJ/bit)
Pad capacitance, calibrated code / code 0    46.2 / 71.1 fF
Calibration flip code, swap low / high       30 / 30 (49.18 ohm)
===========================================  =========================

The calibration replica flips two codes above the code nearest 50 ohm at tt,
and up to six at ss (``doc/failures.rst``, section 4.5).

6.2 Vref
--------

The following table gives the Vref ladder's figures from ``signoff sim
signoff/dq.toml vref --corner tt`` (two slicers clocked at 1 GHz as load).

==========================================  ===============================
Figure                                      tt
==========================================  ===============================
Taps 0 / 15 / 16 / 31                       0.538 / 0.888 / 0.912 / 1.262 V
Step                                        23.4 mV
Fixed mid tap                               0.900 V
Ladder current                              111.4 uA
Settling of one step to half a step         12.4 ns
Error 32 ns after a jump from code 31 to 0  77.7 mV (limit 11.7 mV)
Kickback of two slicers                     2.02 mV (plan: 2 mV)
==========================================  ===============================

6.3 Slicer
----------

The slicer's untrimmed offset over 16 mismatch samples at tt is 22.3 mV (mean
and three sigma), against 30 mV (``signoff run signoff/dq.toml``). Its clock to
output delay in the capture bench (``rx_capture``, same run) is 514 / 420 ps at
tt (10 / 300 mV overdrive), 682 / 591 ps at ss and 360 / 296 ps at ff; the
capture bench is error-free at tt and ff, makes 31 and 32 errors at ss, and
gets no output at ss_cold.

7. Transmitter
==============

The following table gives the transmitter's figures (schematic). The driver
figures come from ``signoff sim signoff/dq.toml tx_driver --corner tt`` (one
driver with its predriver into dq_pad and 50 ohm to VTT), the core figures
from the tx_core bench of ``signoff run signoff/dq.toml``.

================================================  =====================  ==========================
Figure                                            Value                  Run
================================================  =====================  ==========================
Leg resistance at VTT, pull-up / pull-down        240.0 / 239.9 ohm      tx_driver, tt
A1 alone (5 legs), pull-up / pull-down            48.0 / 48.0 ohm        tx_driver, tt
All ten legs                                      24.0 ohm               tx_driver, tt
Long run on A1 into 50 ohm to VTT, above / below  544 / 609 mV           tx_driver, tt
1010 with the preset, above / below VTT           700 / 726 mV           tx_driver, tt
Pad edges, 20 to 80 %                             32 / 30 ps             tx_driver, tt
High-impedance driver on the pad, 1 GHz           117.7 fF               tx_driver, tt
dq_pad (pad and ESD), 1 GHz                       259.9 fF               tx_driver, tt
Pad leakage, tx_en low                            2.2 nA                 tx_driver, tt
Mux input margin to its select window             148 / 138 / 165 ps     tx_core, ss / ss_cold / ff
PRBS7 errors at the mux outputs and the pad       0 in 142 bits          tx_core, ss / ss_cold / ff
Load window, arrival 0.3 to 2.2 ns after CK250    0 errors, 160 bits     tx_window, ss and ff
CK1G to CK1G_B skew at the mux                    5.8 / 4.3 / 4.7 ps     tx_core, ss / ss_cold / ff
Core energy (shift to mux)                        0.92 / 0.89 / 1.11 pJ  tx_core, ss / ss_cold / ff
================================================  =====================  ==========================

Legs set to 240 ohm at VTT are saturated there, so a long run on A1 swings
more than a linear 48 ohm source would (0.44 V) and sits 32 mV below VTT. The
high-impedance driver puts 117.7 fF on the pad against the plan's 90 fF.

8. Open items
=============

Every row not yet met and every part not yet built is listed in
``signoff/pending``, which CI prints. The main ones are the real-number model,
the logic, the driver's layout (so no figure is extracted), the OpenROAD flow
and the four planted faults.
