======================================
yanaffedq datasheet
======================================

yanaffedq is one single-ended DQ bit slice of a DDR4-style memory controller
interface in SKY130 at 1.8 V and 2 Gb/s (UI = 500 ps). Its transmitter is a
4-tap addition-only FFE of inverter segments, after *A 20 Gb/s/pin 1.18 pJ/b
1149 um2 Single-Ended Inverter-based 4-tap Addition-Only Feed-Forward
Equalization Transmitter* (ISSCC 2022, paper 28.4). Every figure below is
labelled schematic, model or extracted and names the run that made it. The
summing driver is the one drawn block, and every bench that holds it
simulates its extracted netlist.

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
demux clocks. The logic of each slice calibrates the termination, finds the
Vref and strobe delay codes and the word alignment on the real-number model,
and the transistor lane runs with the codes it found.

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
tx_driver   Ten legs of 320 ohm at VTT (1, 5, 3, 1), drawn        20
dq_pad      200 fF pad capacitor, two kit ESD diodes              0
rx_term     Split 50 ohm termination to VDD/2, 6-bit trim         54
rx_termcal  Quarter-scale replica, StrongARM, input swap          77
rx_vref     32-tap poly ladder, 0.54 to 1.26 V, fixed mid tap     364
rx_slicer   Low-threshold StrongARM, equaliser, latch                 22
rx_demux    1:4 latch demux on divider phases                     206
rx_strobe   Low-threshold differential pair, gate                 14
rx_delay    64-code switched-load line, thermometer top bits      370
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

The lane bench (``benches/lane.py``) first does the model bench's work at its
corner (section 8): it characterises the blocks, builds the model and both
slices' logic in Verilator and trains from reset. It then joins two slices on
transistors by two copies of the channel, one slice writing and the other
reading at the codes that the logic found. Each slice carries its idle half
as the blocks on its pads. The writer's clocks, data streams and strobe
streams (1010 on every word) come through 50 ohm with 60 ps edges. The lane
sends 16 preamble bits, 127 bits of PRBS7 and 17 postamble bits, and compares
the slicer outputs and the eight demux streams with what was sent at the
latency with fewest errors. A run of 127 bits proves no low error rate, and
ngspice's devices are silent in transient.

4.1 Figures
-----------

The following table gives the lane's figures (extracted driver, every other
block schematic) from the lane bench of ``signoff run signoff/dq.toml`` as CI
runs it (``bash .ci/run`` on a clean clone), at the codes that the logic
trained on the model at the same corner. ``signoff sim signoff/dq.toml lane
--corner tt,ss,ss_cold,ff`` on the same revision gave the same figures.

=====================================  ============  ============  ============  ============  ============
Figure                                 tt            ss            ss_cold       ff            Limit
=====================================  ============  ============  ============  ============  ============
PRBS7 errors at the slicers, 127 bits  0             0             0             0             0
Errors on the eight demux streams      0             0             0             0             0
Eye height at the receiver pad         717 mV        593 mV        635 mV        808 mV        100 mV at ss
Eye width at the receiver pad          0.92 UI       0.93 UI       0.92 UI       0.89 UI       0.40 UI at ss
Eye height at the far pad, model       726 mV        635 mV        659 mV        800 mV
Model against transistors              1.1 %         7.1 %         3.8 %         1.0 %         20 %
Codes: termination / Vref / delay      28/14/17      56/15/44      42/13/15      9/14/48       trained
Termination at VTT                     49.86 ohm     48.80 ohm     49.86 ohm     50.26 ohm     45 to 55 ohm
Chords to VTT -/+ 0.3 V                49.85/49.86   48.78/48.83   49.86/49.87   50.26/50.26   45 to 55 ohm
Return loss to 2 GHz                   17.3 dB       17.4 dB       17.2 dB       17.4 dB       15 dB
Return loss, codes nearest 45 ohm      17.3 dB       17.4 dB       17.2 dB       17.4 dB       15 dB
Return loss, codes nearest 55 ohm      16.3 dB       16.2 dB       16.2 dB       16.6 dB       15 dB
Pad capacitance, whole receiver pad    439 fF        439 fF        444 fF        434 fF        450 fF (plan)
dq_pad on the pad                      260 fF        269 fF        266 fF        252 fF
Extracted driver on the pad            123 fF        129 fF        128 fF        117 fF        140 fF
Termination on the pad                 46 fF         31 fF         40 fF         56 fF         70 fF (plan)
Two slicers on the pad                 9.4 fF        9.8 fF        9.7 fF        9.2 fF
Energy, data bit                       18.3 pJ       16.1 pJ       16.1 pJ       20.7 pJ       40 pJ at tt
Energy, strobe                         16.8 pJ       14.8 pJ       14.6 pJ       19.5 pJ       reported
=====================================  ============  ============  ============  ============  ============

Signoff's table calls these rows met on the schematic, because fifteen of the
sixteen blocks are simulated from their schematics. The lane prints
``driver_extracted = 1`` when its driver is the extraction, and the row
``extracted_driver`` holds it at every corner.

The schematic driver of legs of 240 ohm put 117.7 fF on the pad at tt, and
the lane on it gave eye heights of 773, 652, 690 and 860 mV. The extracted
driver of legs of 320 ohm (section 7) puts 123.3 fF there, and its weaker legs
cost 6 to 9 % of eye height and save 0.6 pJ/bit at tt.

At ff the code nearest 55 ohm is code 0, so 55 ohm itself lies just outside
the trim range there.

.. image:: plots/eye_tt.png

The eye figures are folded at the pad over the 127 PRBS7 bits at the delay of
largest opening, and the width is taken at the mid-point of that opening. The
agreement is the distance of the model's eye height at the far pad (the same
127 bits at the trained codes) from the transistors', as a share of theirs.
The data energy counts VDD and VTT of both slices over the 127 bits, transmit
clock buffers included. The termination's split legs draw 9.0 mA from VDD at
tt (8.1 pJ/bit, section 6.1), and the strobe figure counts the strobe's own
supplies, its transmitter and the receive divider included.

The odd slicer's demux drives streams 0, 2, 4 and 6 and the even one's streams
1, 3, 5 and 7. With the faster slicer the even demux takes the quadrature
phase of rx_ck500 and the odd one the in-phase edge, so each word holds the
odd slicer's bit ahead of its even partner, and this order keeps every word's
bits in time order.

4.2 Run time
------------

The following table gives the lane bench's CPU seconds in the first CI run
of these circuits and benches. The second gave 810, 622, 689 and 915 s for the
whole bench (transients 670, 473, 528 and 760 s). Characterisation, build and training are the model bench's work,
which the lane repeats at its corner because benches share no results.

==============================  ======  ======  =======  ======  ======
Part                            tt      ss      ss_cold  ff      Budget
==============================  ======  ======  =======  ======  ======
Characterisation of the blocks  118     132     133      139     120
Model and logic build           18      18      17       18      60
Training                        10      12      10       10      30
Pad AC runs                     5       6       5        7
Lane transient, 89 ns           627     463     519      718     600
Whole bench                     780     632     685      893     810
==============================  ======  ======  =======  ======  ======

All four corners ran at once with the rest of CI on 8 cores. The same bench
run by ``signoff sim`` on the same revision, with other runs on the machine,
cost 859 s at tt (transient 687 s), and earlier CI runs of the schematic
driver 875 to 1,002 s, so the figures move by about 10 % with the machine's
load. The transient misses its budget at tt in every run.

5. Strobe path
==============

The delay line puts its unit loads on every other stage of a 36-stage chain,
with each code line driven by its own inverter, so that neighbouring loads do
not interact and every segment weighs the same. The following table gives its
figures from ``signoff sim signoff/dq.toml strobe --corner C`` (schematic).
The ratio of the mean step at ss to that at ff is 1.61 (1.56 on the largest
step).

==================  =========  ========  =========  ========  ===========
Figure              tt         ss        ss_cold    ff        Limit
==================  =========  ========  =========  ========  ===========
Range over 64 codes 1.432 UI   1.866 UI  1.792 UI   1.158 UI  1 UI at ff
Largest step        12.54 ps   16.31 ps  15.34 ps   10.44 ps  25 ps at ss
Mean step           11.37 ps   14.81 ps  14.22 ps   9.19 ps
Reversals           0          0         0          0         0 at ss
==================  =========  ========  =========  ========  ===========

Over 8 mismatch samples at ss the largest step lies between 15.77 and
19.37 ps and no step reverses (rows ``strobe_step_mismatch`` and
``strobe_monotonic_mismatch``). The first delay line reached 27.9 ps in one of
those samples.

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
signoff/dq.toml vref --corner tt`` (two slicers clocked at 1 GHz as load,
schematic).

==========================================  ===============================
Figure                                      tt
==========================================  ===============================
Taps 0 / 15 / 16 / 31                       0.538 / 0.888 / 0.912 / 1.262 V
Step                                        23.4 mV
Fixed mid tap                               0.900 V
Ladder current                              111.4 uA
Settling of one step to half a step         12.2 ns
Error 32 ns after a jump from code 31 to 0  77.7 mV (limit 11.7 mV)
Kickback of two slicers                     2.36 mV (plan: 2 mV)
==========================================  ===============================

The low-threshold input pair of the faster slicer raised the kickback from
2.02 to 2.36 mV at tt (2.73 mV at ff). At ss_cold a clocked load leaves the
output 14.8 mV below its tap, so one step does not settle to half a step
within 32 ns there. The training search changes Vref one code at a time.

6.3 Slicer
----------

The slicer is a StrongARM with a low-threshold input and cross pair, every
clocked device on rx_ck, an output equaliser and high-threshold latch
pull-ups. The following table gives its figures (schematic): clock to output
from ``signoff sim signoff/dq.toml slicer_delay --corner C`` (10 mV overdrive,
every decision flipping the latch), offset from the slicer bench over 16
mismatch samples, and the capture bench (``rx_capture``, divider, slicers and
demuxes with PRBS7 at 10 and 300 mV overdrive).

==================================  ========  ========  ========  ========  ==========
Figure                              tt        ss        ss_cold   ff        Limit
==================================  ========  ========  ========  ========  ==========
Clock to q and qb, worse direction  165 ps    219 ps    218 ps    133 ps    250 ps
Offset, mean and 3 sigma            20.2 mV   19.4 mV   19.4 mV   21.2 mV   30 mV
Capture errors at 10 / 300 mV       0 / 0     0 / 0     0 / 0     0 / 0     0
==================================  ========  ========  ========  ========  ==========

Both slicers load the pad with 9.4 fF while their clocks are low, and rx_ck
with 7.1 to 9.0 fF, about two and a half small inverters. The first slicer
decided 420 to 514 ps after its clock at tt and never at ss_cold (design
failures, section 4.14).

7. Transmitter
==============

7.1 Driver
----------

The driver is ten legs of 320 ohm at VTT at tt, each a PMOS pull-up of six
3.21 um fingers and a low-threshold NMOS pull-down of two 2.78 um fingers,
with separate gates. A1 alone gives 64 ohm and all ten legs 32 ohm. The
specification leaves the driver unmatched, because the far-end termination
absorbs reflections, and legs of 240 ohm could not meet the 140 fF limit of
the high-impedance driver once drawn (section 7.2). The following table gives
the driver's figures (extracted driver, schematic predriver and dq_pad) from
``signoff sim signoff/dq.toml tx_driver --corner tt``, one driver with its
predriver into dq_pad and 50 ohm to VTT.

================================================  =====================
Figure                                            Value
================================================  =====================
Leg resistance at VTT, pull-up / pull-down        320.7 / 320.2 ohm
A1 alone (5 legs), pull-up / pull-down            64.1 / 64.0 ohm
All ten legs, pull-up / pull-down                 32.1 / 32.0 ohm
Long run on A1 into 50 ohm to VTT, above / below  469 / 536 mV
1010 with the preset, above / below VTT           639 / 676 mV
Pad edges, 20 to 80 %, rise / fall                37 / 32 ps
High-impedance driver on the pad, 1 GHz           123.3 fF
dq_pad (pad and ESD), 1 GHz                       259.9 fF
Pad leakage, tx_en low                            2.5 nA
================================================  =====================

Legs set to 320 ohm at VTT are saturated there, so a long run on A1 swings
more than a linear 64 ohm source would (0.38 V) and sits 34 mV below VTT. The
high-impedance driver is over the plan's budget of 90 fF and within the
specification's 140 fF.

7.2 Driver layout
-----------------

The driver is drawn by ``layout/tx_driver.tcl``, a Magic script on the kit's
device generators (``make layout`` writes ``build/layout/tx_driver.gds``). The
ten legs stand in a row at a pitch of 3.90 um, each PMOS above its NMOS. Each
tap group's gates join on its own piece of an met2 track above the PMOS row
(pull-up) and below the NMOS row (pull-down), and the VDD and VSS straps run
along the top and bottom on their tap rows. The pad bus is 1 um of met3 over
the PMOS drains, reached by a via stack at every drain. Drain metal covers only
the middle of each drain stripe and source metal only the ends of each source
stripe, so pad and supply metal seldom run side by side. Only capacitance is
extracted, so no simulation holds the legs' contact and li resistance. With
the values of the kit's Magic technology file (585 ohm for each licon on p+
diffusion and 185 ohm on n+), the 63 licons of a PMOS and the 24 of an NMOS
would add about 38 ohm to a leg's pull-up and 35 ohm to its pull-down, about
11 % of 320 ohm, and the li left bare an estimated 3 to 5 ohm more. Widening
the legs to make this up would take the pad capacitance to about 140 fF at
ss.

.. image:: plots/layout_tx_driver.png

The following table gives the sign-off of the drawn driver (extracted) from
``signoff run signoff/tx_driver.toml``, which ended SIGNOFF PASS.

================================================  ======================================
Figure                                            Value
================================================  ======================================
Size                                              39.35 x 12.65 um, 497.8 um2
Devices extracted                                 80 fingers, 20 devices after merging
DRC, Magic full rules and the kit's KLayout deck  0 errors
LVS, netgen                                       20 devices and 11 ports match
Wiring capacitance, every net                     111.6 fF
High-impedance pad capacitance, tt / ss           123.3 / 129.3 fF
High-impedance pad capacitance, ss_cold / ff      128.2 / 117.2 fF
Limit, every corner                               140 fF
================================================  ======================================

At tt the devices give 88.4 fF of the pad capacitance and the wiring 34.9 fF,
the li stripes of neighbouring drains and sources included. The planted fault ``driver_leg_drain_open`` leaves leg 0's drains
off the pad bus, and LVS catches it.

7.3 Transmit core
-----------------

The following table gives the transmit core's figures (schematic core,
extracted driver) from the tx_core and tx_window benches of ``signoff run
signoff/dq.toml`` in CI.

================================================  =====================  ==========================
Figure                                            Value                  Run
================================================  =====================  ==========================
Mux input margin to its select window             148 / 138 / 164 ps     tx_core, ss / ss_cold / ff
PRBS7 errors at the mux outputs and the pad       0 in 142 bits          tx_core, ss / ss_cold / ff
Load window, arrival 0.3 to 2.2 ns after CK250    0 errors, 160 bits     tx_window, ss and ff
CK1G to CK1G_B skew at the mux                    5.8 / 4.3 / 4.7 ps     tx_core, ss / ss_cold / ff
Core energy (shift to mux)                        0.92 / 0.89 / 1.11 pJ  tx_core, ss / ss_cold / ff
================================================  =====================  ==========================

8. Model
========

The model (``model/``) is real-number SystemVerilog run with the logic in
Verilator. The far pad is the sum of every bit's step through the channel,
each step the change of an equivalent source behind A1's resistance whose
level gives the DC pad voltage of the legs that bit fires. DQS takes the same
path through its own channel, its crossings of VTT start the strobe path's
delay by code, and each slicer samples after its aperture delay with its
offset and a seeded Gaussian input noise. The calibration comparator compares
the ZQ node of the replica with the mid-point of VDD and VTT. Every parameter
comes from block simulations at the corner, made by the model bench
(``benches/model.py``, ``dqsim/characterise.py``). ``make model-params``
writes the parameter sets of the four corners to ``model/params/`` for the
logic bench.

The following table gives the model's figures from ``signoff sim
signoff/dq.toml model --corner tt,ss,ss_cold,ff`` (``make model-params``,
which wrote the parameter sets in ``model/params/``), with the driver's
parameters taken from its extracted netlist (model).

=======================================  =======  =======  =======  =======  ==============
Figure                                   tt       ss       ss_cold  ff       Limit
=======================================  =======  =======  =======  =======  ==============
Training from reset, word clocks         44,341   44,333   44,337   44,341   100,000
Codes: termination / Vref / delay        28/14/17 56/15/44 42/13/15 9/14/48
Eye height at the far pad, preset        726 mV   635 mV   659 mV   800 mV
Eye height at the far pad, main-only     535 mV   437 mV   465 mV   617 mV
Preset gain over main-only               35.6 %   45.2 %   41.6 %   29.6 %   20 % at ss
Isolated bit against transistors         0.97 %   1.17 %   5.79 %   2.20 %
A1 resistance of the equivalent source   64.1     78.5     77.0     54.6     ohm
Slicer noise, sigma                      5.08 mV  3.85 mV  4.58 mV  2.66 mV
Slicer aperture delay                    27.5 ps  42.3 ps  37.4 ps  17.8 ps
=======================================  =======  =======  =======  =======  ==============

The taps' legs are a larger share of the conductance against the weaker A1,
so the preset gains more over main-only than with legs of 240 ohm (34.1 % at
ss).

The slicer noise is referred to the input from a .noise run with the clock
held at the highest DC level at which the precharge still holds both outputs
equal, integrated over a window as long as the aperture delay. It is an
estimate: a window twice as long gives a sigma smaller by the square root of
two. The calibration comparator's offset is taken as zero, because the
comparator made no decisions at a 1 GHz clock and kickback onto its reference
gave 18 mV of history-dependent hysteresis at 4 ns, and the swapped search
cancels the offset to first order.

.. image:: plots/training_tt.png

The training trace shows the pass map of the 2-D search at tt, Vref code
against delay code, with the trained point circled.

9. Logic
========

The logic of each slice (``rtl/``, synthesisable SystemVerilog) turns 16-bit
words into the eight 250 Mb/s streams of the transmitter on CK250, takes the
eight received streams on rx_ck250 through an eight-entry FIFO with Gray-coded
pointers, and holds the PRBS generator and checkers, the training sequencer
and the register block. In a lane the reader asks its writer for each burst
over a two-wire stand-in for the command bus, which ``rtl/dq_logic.sv``
defines.

9.1 Training
------------

Training runs calibration, the 2-D search and alignment in turn. Calibration
probes codes 0 and 63 and then runs a successive approximation of term_code,
once with cal_swap low and once high, and takes the mean flip code. The search
scans Vref upward a row at a time with the delay sweeping up and down in turn,
21 clocks a point (4 words of settling, 16 checked and one to decide), keeps
the longest run of passing delays, and then scans the column of its centre
delay again from Vref 31 to 0 for the Vref centre. A point passes only if
every stream received all 16 words without error and saw a 1. Alignment tries
16 positions of the word 0x358E for 4 words each, and a second burst finds the
first data word. The following table gives the training at each corner from
the logic bench (model, committed parameter sets), which the lane bench's own
training at each corner in the CI run matched code for code.

======================  ======  ======  =======  ======
Figure                  tt      ss      ss_cold  ff
======================  ======  ======  =======  ======
Word clocks to done     44,341  44,333  44,337   44,341
Termination code        28      56      42       9
Vref code               14      15      13       14
Delay code              17      44      15       48
======================  ======  ======  =======  ======

The specification allows 100,000 word clocks. Every case of the bench that
trained took at most 44,349.

9.2 Logic bench
---------------

The logic bench (``benches/logic.py``, ``tb/``) builds both slices and the
lane model in Verilator once and runs 44 cases of its own, two at a time. The
following table lists them. Every case that trains then sends user words
(64, 7 and 200) from the writer and checks every word at the reader.

=========================================  ==========================================  ==========
Case                                       Condition                                   Outcome
=========================================  ==========================================  ==========
train at tt, ss, ss_cold, ff               Corner's parameter set                      done
zq_missing, zq_2k, zq_20                   ZQ resistor missing, 2 kohm, 20 ohm         cal. time-out
no_passing_point                           Slicer offset -1,500 mV                     search time-out
strobe, every corner                       Shift 0.25, 0.5, 0.75 UI, reset delay 16, 32, 48  done
rx_late                                    Divider starts one rx_ck250 late            done
slip_1 to slip_15                          Every other alignment position              done
turnaround                                 12 bursts of 1 to 250 words, 1 to 300 idle clocks  done
prbs15, main_only                          Pattern PRBS15, writer main-only            done
offset_plus, offset_minus                  Slicer offset of 22 mV either way           done
fifo_phase                                 rx_ck250 phase over 8 ns in 25 ps steps     no lost word
silent_sender                              Writer's DQ held low, strobe running        search time-out
late_sender                                Writer's DQ held low for 12,000 clocks      done, codes of train_tt
=========================================  ==========================================  ==========

The train cases stand for shift 0 with reset delay code 0 and for slip 0.
The bench's synchroniser delays its input by 500 ps (clock-to-output and
setup), so a clock edge within that window of a pointer's change takes the old
value. With these delays a four-entry FIFO read from two entries dropped words
at 41 of the 320 phases, and the eight-entry FIFO read from half full dropped
none. In the CI run (``bash .ci/run`` on a clean clone) the bench printed 0
failures, 3 calibration time-outs reported and 524 CPU seconds (618 s in a
second run), and the reset
test in Icarus left 0 outputs unknown.

10. Crossed corners
===================

Each block's shortest bench was run once, outside CI, at crossings of the
specification's ranges that the locked corners miss (``make crossed``,
``benches/crossed.toml``): fast transistors at 105 C and 1.71 V with nominal
passives, slow transistors with low passives at 1.71 V and 0 C, and fast
transistors with high passives at 1.89 V and 0 C. No row of
``signoff/dq.toml`` failed there. The strobe range at ff and 105 C is 1.391 UI,
the mux margin 200 ps, the capture benches made no error, and the slicer
offset stayed within 11.4 mV (4 samples). Those runs held the schematic driver
of legs of 240 ohm. The tx_driver and tx_core benches were run again there on
the extracted driver of legs of 320 ohm (``signoff sim benches/crossed.toml
tx_driver`` and ``tx_core``): the driver puts 118.1, 128.2 and 117.2 fF on the
pad, the mux margin is 200, 138 and 164 ps and the transmit core makes no
error. The other benches hold no driver and were not run again. With slow transistors and low
passives the termination's code nearest 50 ohm is 6, six codes from the end of
the trim against the plan's eight, and Vref kickback lies between 2.09 and
2.48 mV at the three crossings.

11. Open items
==============

Every row not yet met and every part not yet built is listed in
``signoff/pending``, which CI prints. The main ones are the OpenROAD flow of
the logic, the error-rate estimate, the CPU budgets of the lane and of CI, and
the plan's budget of 90 fF for the high-impedance driver, which the extracted
driver exceeds while it meets the specification's 140 fF.
