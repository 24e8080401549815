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

============  ============  ==============  =====  ===========
Tap           Weight        Fires when      Legs   Preset
============  ============  ==============  =====  ===========
A0 precursor  2 W0          d[n] != d[n+1]  1      on
A1 main       W1-W0-W2-W3   always          5      on
A2 post 1     2 W2          d[n] != d[n-1]  3      on
A3 post 2     2 W3          d[n] != d[n-2]  1      on
============  ============  ==============  =====  ===========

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

BLOCK_TABLE

3. Channel
==========

The channel is an RLGC ladder with rough-copper skin and dielectric branches,
fitted with its delay removed and followed by an ideal line for the delay. It
runs through a 40 ohm controller package (10 mm), 30 cm of 75 um FR4 offset
stripline (er 4.2, tan d 0.02, 45 um to the near plane), a DIMM connector
(1.6 nH, 0.5 pF) and a 40 ohm DRAM package (8 mm). The following table gives
its figures (``python3 channel/make_channel.py``, no corner).

==========================================  ==============
Figure                                      Value
==========================================  ==============
Loss pad to pad at 1 GHz, 260 fF pads       6.12 dB (ladder), 6.00 dB (physical model)
Loss pad to pad at 2 GHz                    10.46 dB (ladder)
Flight time                                 2356 ps
Pulse response against IFFT of S21          0.67 % of peak
Ladder nodes                                47
==========================================  ==============

.. image:: plots/channel_loss.png

4. Lane
=======

LANE_SECTION

5. Strobe path
==============

STROBE_SECTION

6. Termination, Vref and slicer
===============================

RX_SECTION

7. Transmitter
==============

TX_SECTION

8. Open items
=============

Every row not yet met and every part not yet built is listed in
``signoff/pending``, which CI prints. The main ones are the real-number model,
the logic, the driver's layout (so no figure is extracted), the OpenROAD flow
and the four planted faults.
