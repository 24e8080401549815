======================================
yanaffedq design failures
======================================

Each failure met while building the transistor lane, the logic, the model and
the driver's layout is kept here with its cause and its fix. Figures name the run that showed them.

1. Channel
==========

1.1 Rough-copper loss broke causality
-------------------------------------
Hammerstad's roughness factor, applied alike to the resistance and the
reactance of the board line, is not causal, so no series R||L network fitted
the board's S21 with its delay removed (error 0.038 with ten poles). The
roughness is now sixteen R||L branches fitted to the extra resistance alone,
and the fit error fell to 0.001 (``channel/make_channel.py``).

1.2 Short physical ladder mismatched
------------------------------------
A ladder holding the per-metre skin and dielectric branches over only a small
part of the delay gave 5 to 8 % pulse error, because the branch reactances
swamped the small L and C. The cells are now constant-resistance cells (each
shunt R-C the dual of a series R||L about z0), fitted by non-negative least
squares to the board's S21 with the delay removed.

1.3 DC resistance counted twice
-------------------------------
The fit first took the loss of the series DC resistor as R/z0 instead of
R/2z0, which left DC ``|S21|`` 0.033 low. It now uses R/2z0.

1.4 Ladder delay chosen from the ideal cascade
----------------------------------------------
Choosing the ideal line's delay from the cascade formula left 0.3 to 0.5 ns
in the ladder and about 8 % pulse error. The delay is now picked on a fixed
41-point grid from the real cell chain.

1.5 One-sided cells reflected
-----------------------------
Series-then-shunt cells gave a board S11 of 0.16 at 2 GHz and 1 dB of ripple
in the padded S21 above 2.5 GHz, bouncing across the ideal line. Symmetric pi
cells cut the S11 error to 0.04 below 2 GHz for four more nodes.

1.6 A symmetric stripline could not reach 6 dB
----------------------------------------------
With a symmetric 50 ohm stripline of 75 um trace the pad-to-pad loss stayed
near 5.0 to 5.3 dB at 1 GHz even at the limit of the roughness model. The
board line is an offset stripline (45 um to the near plane, 1.0 mm to the
far one), and the copper roughness, 2.07 um rms, is the one tuned value.

2. Transmitter
==============

2.1 Subcircuit multiplier refused
---------------------------------
``m=`` on a project subcircuit without parameters stops ngspice in the
compatibility mode of the sign-off runs ("0 formal but 1 actual params").
Each group of legs and predriver chains is now written out as separate
instances, and kit devices take ``m=`` directly.

2.2 Fingers given as total width
--------------------------------
``nf`` with the total width on kit transistors failed the model check
("u0 is not positive"). Devices now give the width of one finger with ``m=``.

2.3 Predriver chains of unequal delay
-------------------------------------
The three-stage pull-up chain lagged the two-stage pull-down chain by 45 to
60 ps, so the pad stalled at VTT on rising edges (109 ps rise) and the gates
overlapped for 16 ps on falls. Both chains were resized, and the pad edges are
32 and 30 ps at tt (``benches/tx_driver.sp``, tt).

2.4 Driver over its pad-capacitance budget
------------------------------------------
Legs sized for 240 ohm at VTT at tt put 117.7 fF on the pad (tt) against the
plan's 90 fF, even with low-threshold NMOS pull-downs. Scaling the legs to
0.7x would give about 84 fF but would no longer be 240 ohm at VTT, which sets
the output impedance, so the legs were kept at first. The drawn driver showed
that legs of 240 ohm cannot meet the specification's 140 fF, and the legs are
now 320 ohm (sections 8.1 and 8.3). The extracted driver puts 123.3 fF on the
pad at tt, still over the plan's 90 fF.

2.5 Long-run swing above the plan's estimate
--------------------------------------------
The plan's 0.44 V for a long run on A1 alone assumed linear 48 ohm legs. Legs
set to 240 ohm at VTT are saturated there, so into 50 ohm to VTT A1 gives
+544 and -609 mV at tt, with the mid-level 32 mV below VTT because the NMOS is
stronger than the PMOS at low drain voltage (``benches/tx_driver.sp``, tt).

2.6 Load stages took a word one cycle late at ss
------------------------------------------------
The load select came from a window retimed on CK1G falling. The retiming
flip-flop (about 200 ps) and a minimum select inverter (about 180 ps) left only
60 to 80 ps of setup before the load edge at ss, and the transmit core made 28
and then 70 bit errors. The falling-edge window is now sampled again on CK1G
rising one cycle earlier, so the select changes just after a shift edge and
has a whole cycle of setup.

2.7 Mux input margin short at ff
--------------------------------
With a fast retime clock-to-output the mux inputs changed only 115 ps from the
select window at ff, 15 ps above the design-review limit. The first two
inverters of the retime output stage now have L = 0.25 um, which gives 164 ps
at ff and 138 ps at ss_cold (``signoff sim signoff/dq.toml tx_core``).

2.8 Retime output inverted every enable
---------------------------------------
The retime output stage first had an even number of inversions from the node
it was fed by, which inverted every enable. It was found by reading the
netlist before simulation and now has three inverters fed from the
complement node.

3. Pads
=======

3.1 ESD diodes stalled the transient
------------------------------------
The kit's plain junction diodes carry a series resistance of about 1 pohm
inside, which makes a node of 1e9 S. Every deck holding a pad ran about 50
times slower (4 ns of strobe path took 4 minutes instead of 5 s) and an AC run
whose pad was held only by a large resistor found no operating point. dq_pad
now uses the kit's ESD variants of the same junctions, whose series resistance
is a 1.1 ohm resistor outside, with the area scaled back by their 1.54 factor
(259.9 fF at 1 GHz in both versions, tt).

4. Receiver
===========

4.1 Slicer hysteresis from the SR latch
---------------------------------------
A NAND SR latch on the StrongARM outputs loaded them by an amount that
depended on its state, which favoured the previous decision and gave +12.5 mV
of offset with no mismatch. Inverters now sit between the StrongARM and a NOR
SR latch, and the slicer bench ramps up and down and reports the mean.

4.2 Demux captured the previous bit
-----------------------------------
The first slicer had 550 to 650 ps of clock-to-q, so the even slicer's output
changed at the ck500q edge that closed the first demux stage (30 errors at
10 mV overdrive, tt). The slicer was made faster and the first stage moved to
the phase midway between its input's changes: ck500i for the even demux and
ck500q for the odd one. The plan's 150 to 250 ps from clock to slicer output
is not met (420 to 514 ps at tt), so the demux phases follow the measured
delay (``benches/rx_capture.py``, tt).

4.3 Termination pad capacitance ten times its budget
----------------------------------------------------
The first termination put a transmission gate at the VTT end of every leg. A
gate at VTT has only VDD/2 of drive, so holding it to 8 % of the leg left
about 10 fF behind every 4.7 kohm unit, and the off trim legs showed 695 to
756 fF at the pad at 1 GHz against the budget of 70 fF. Every leg is now a
split pair to VDD and VSS (50 ohm to VDD/2 seen from the pad), and the trim
switch sits at the rail, with full gate drive, shorting the rail-end third of
the leg. The pad capacitance fell to 46 fF at the calibrated code and 71 fF at
code 0 (``benches/term.sp``, tt). The split legs draw 9.0 mA from VDD at tt,
8.1 pJ/bit at 2 Gb/s, and the ``vtt`` port of rx_term is no longer used
inside.

4.4 Extra-high poly resistor gave an impossible operating point
---------------------------------------------------------------
Legs of ``res_xhigh_po`` with a multiplier gave an inner node at 253 V. Its
body is a voltage-dependent behavioural resistor; the legs use
``res_high_po``. The exact cause was not found.

4.5 Replica reads above the termination
---------------------------------------
The calibration replica flipped 2 (tt, ss_cold), 4 (ff) and 6 (ss) codes above
the code nearest 50 ohm, so calibration landed at 48.2 to 49.3 ohm
(``benches/termcal.sp``, all corners). Two causes were found. The larger was
the comparator's hysteresis (section 4.16), now fixed, after which tt and
ss_cold land on the code nearest 50 ohm. The rest is the replica's static
match. The replica is an exact four-fold copy of rx_term, and at one bias
their ratio is 4.0000 at every code and corner. The termination's pull-down
and pull-up halves are not equal, however, and the replica is read at
0.75 VDD, where the pull-down half weighs three times the pull-up half, so it
reads the termination's imbalance e = (R_dn - R_up) / (R_dn + R_up) twice,
as a ratio of about 4 (1 + 2e). At ss (105 C) e is +0.95 % and the replica
balances at code 56 against 51 (48.8 ohm), at ff e is -0.49 % and it balances
at 9 against 10 (50.3 ohm); both lie within the specification's 45 to
55 ohm. No single code read at one bias can do better than e. Separate
pull-up and pull-down codes, each calibrated at VTT, would remove it, at the
cost of a second code register and a second replica, so it is not fixed.

4.6 Vref full-scale settling
----------------------------
A passive ladder of 111 uA with 2.6 pF on its output has a time constant near
16 ns, so after a jump from code 31 to code 0 the output is still 77.7 mV off
after 32 ns (limit 11.7 mV); one step settles in 12.4 ns (``signoff sim signoff/dq.toml vref``,
tt). The 2-D search scans Vref in serpentine order, so every change during
the search is one step. The jump to the chosen code before alignment leaves at
least nine word clocks before the first compared word (design review, S8).

4.7 Name clash shorted the Vref ladder
--------------------------------------
Ladder nodes b1 to b7 had the names of the predecoder's outputs, which drew
297 uA and put tap 0 at 0.483 V. The ladder nodes were renamed.

4.8 Delay units counted as one
------------------------------
On kit devices ``mult`` scales only the mismatch, so the binary groups of the
delay line all loaded as one unit and the delay followed the number of set
bits. Every unit is now a device of its own.

4.9 Heavy load on one delay node swallowed pulses
-------------------------------------------------
Sixteen units on one node gave edges of about 500 ps, and at ss the 1 GHz
strobe pulses became runts and were lost, so codes of 32 and above read one
period late. Every code group is now spread over 16 loaded nodes with at most
four units on a node.

4.10 NMOS-switched load forgot its charge
-----------------------------------------
A load cell switched by an NMOS alone stored only VDD - VTN and drifted while
the strobe was idle, so the first pulse after idle shrank and vanished at ss.
It also loaded rising edges only. Each unit is now a transmission gate to one
NMOS and one PMOS gate load.

4.11 Carry steps doubled
------------------------
Segments on adjacent nodes interacted through the slow edges between them,
which doubled the carry steps (24 ps against 12 ps at ff from code 31 to 32
and 47 to 48). Every group now loads all sixteen nodes in the same pattern,
and unloaded stages at both ends make every loaded node weigh alike.

4.12 Strobe receiver second stage gave duty-cycle distortion
------------------------------------------------------------
A common-source second stage with a current sink tripped at balance, but its
weak PMOS pull-up gave 40 to 210 ps of duty-cycle distortion, and the widened
pulses were lost in the delay line at ss. It was replaced by a skewed
inverter.

4.13 Delay step uniformity and mismatch
---------------------------------------
The first line put its units on sixteen adjacent stages behind switches of
minimum width, with each gate line driven by the min-size decode. Its largest
step at ss was 21.3 ps against a mean of 16.5 ps (1.29 times) and 1.20 times
the mean at ff, because the steps grew from about 12 to 20 ps across the codes.
In 8 mismatch samples at ss the largest step reached 27.9 ps, always at a carry
(15 to 16, 31 to 32 or 47 to 48), and the smallest fell to 5.9 ps.

Three causes were found. A switch of minimum width hides much of the load
behind it while the edges are fast, so each unit weighed more as the codes
slowed the edges. Loads on adjacent stages interact, because a loaded stage
driven by a slow edge weighs more, so the same unit weighed about 1 ps more for
each loaded neighbour. And the gate lines of the segments, behind the min-size
decode, loaded the line about 5% more per unit than those of the binary bits,
whose true lines the bench drives directly, so every carry step was too large.

The following table gives the attempts that missed, each from the strobe bench
with the variant in place of rx_delay (ss at 105 C and 1.71 V, ff at 0 C and
1.89 V, nominal unless a seed is named). The first two rows measured 12
codes around the carries, the others all 64. Steps are in ps.

=====================================================================  ========  =======  ==========  ============================
Change                                                                 ss mean   ss max   ff range    Miss
=====================================================================  ========  =======  ==========  ============================
Switches 0.84 um wide                                                  25.5      31.6     not run     step
Switches 1.26 um wide                                                  none      none     not run     code 63 gave no output edge
Switches 0.84 um, gate loads L = 0.25 um                               20.1      24.3     not run     step, seed 2 gave 27.1
Gate loads 0.42 x 0.15 um, chain PMOS 1.9 um                           18.2      21.5     1.37 UI     step, carries 1.18 x mean
Chain 1.05 / 2.4 um                                                    14.1      17.1     1.07 UI     carries 1.22 x mean
Groups placed by measured node weights                                 14.8      17.2     1.12 UI     carries and bit 2 step
Loads on every other stage                                             11.6      20.1     0.98 UI     carries 1.73 x mean, range
Strong gate line drivers                                               11.4      12.2     0.97 UI     range
Gate loads 0.52 um wide                                                12.1      12.9     1.03 UI     range, 3% to spare
Chain 0.84 / 1.93 um, loads of one polarity                            14.3      15.1     1.22 UI     falling step 8% above rising
=====================================================================  ========  =======  ==========  ============================

The last attempt held every one of 8 mismatch samples at ss to 17.9 ps, but
with every loaded node of one polarity the falling step ran 15.36 ps against
14.26 ps for the rising one at ss (8.73 against 9.66 ps at ff), so the
duty-cycle distortion of the line's output grew from 41 ps at code 0 to 110 ps
at code 63 at ss. rx_ck and rx_ck_b are the line's output and its complement,
so this moved the odd slicer's sampling point by up to 0.22 UI against the even
one.

Fixed: the switches are 0.84 um wide, the gate loads 0.52 by 0.15 um, an
unloaded stage separates any two loaded nodes, the loaded nodes of the first
half are of one polarity and those of the second half of the other, and every
gate line, true and complement, has its own inverter of 2.0 and 4.0 um. The
line has 36 stages instead of 20. At ss the largest step is 16.31 ps against a
mean of 14.81 ps (1.10 times), the 8 mismatch samples give 15.77 to 19.37 ps,
no step reverses, and the duty-cycle distortion stays between 29 and 34 ps over
the codes. At ff the range is 1.158 UI with a largest step of 10.44 ps (1.14
times the mean of 9.19 ps). Bit 0 is a single unit of one polarity, so odd and
even steps still differ by about 1.3 ps at ss. The insertion delay at code 0
rose from 1139 to 1866 ps at ss.

4.14 Slicer too slow at ss and stuck at ss_cold
------------------------------------------------
The first slicer had a regular-threshold input pair at L = 0.35 um, a
two-inverter clock buffer and a NOR SR latch behind output inverters. Its
output changed 420 to 514 ps after its clock at tt and 591 to 682 ps at ss,
so at ss the precharge wiped decisions still in progress and the SR latch kept
the previous bit. The lane then made 21 errors at ss (each a 0 after a 1) with
an eye of 666 mV by 0.93 UI at the pad, and at ss_cold both outputs stayed high
(63 errors). The slicer delay bench, which alternates the input at 10 mV
overdrive so that every decision flips the latch, gave 561 ps at tt, 762 ps at
ss, 411 ps at ff and no decision at ss_cold.

The following table gives the attempts that missed 250 ps, each from the
slicer delay bench.

================================================================  ===  =======  =======  =======
Change (delay in ps)                                              tt   ss       ss_cold  ff
================================================================  ===  =======  =======  =======
Low-threshold pair, W = 4 um, L = 0.25 um, direct latch pull-ups  321  428      440      262
Same pair with the NOR latch kept                                 408  not run  554      not run
Low-threshold cross pair, L = 0.15 um, pair drains not reset      256  not run  358      not run
Tail on the clock pin, precharge buffered, pair W = 8 um          184  236      229      151
Every clocked device on the clock pin, no equaliser               179  not run  245      not run
================================================================  ===  =======  =======  =======

The two-inverter clock buffer alone took 82 ps at tt and 98 ps at ss_cold. With
the tail on the clock pin and the precharge still behind the buffer, the
outputs were not reset at ss_cold (1.29 V and 1.62 V at the next clock edge),
because the unreset pair drains and the tail draw charge through the cross
pair. The 229 ps at ss_cold therefore carried a memory of the previous bit.
Without the equaliser the outputs still stood at 1.36 V and 1.60 V at the edge.

The first design that met 250 ps (210 ps at ss) pulled each latch output up
with a standard PMOS gated by outn or outp. Its flip coupled back onto the
StrongARM outputs through the gate-drain capacitance and gave 8.1 mV of
hysteresis at ff against 3.2 mV at tt and 1.2 mV for the first slicer at ff,
and the capture bench made 24 errors at 10 mV overdrive at ff with a clock to q of
245 ps. Pull-ups behind a second inverter removed the hysteresis (1.1 mV) but
took 259 ps at ss. High-threshold pull-ups gated by outn and outp turn on only
once the StrongARM has nearly decided, which leaves 0.15 mV of hysteresis at
ff and 219 ps at ss.

The faster slicer also broke the capture path at first. Its output changed
135 ps after rx_ck, only 95 to 155 ps before the first demux stage closed on
ck500i, so the capture bench made 17 to 19 errors at tt and 17 at ss_cold while the
slicers themselves made none. The demux phases had been chosen for the slow
slicer. Fixed: the even demux takes ck500q and the odd one ck500i on their
first stages, whose edges now fall midway between the slicer output changes.

Fixed: the input and cross pairs are low-threshold devices, every clocked device
takes rx_ck directly, an equaliser replaces the reset of the pair drains, and
high-threshold pull-ups drive the latch outputs. The slicer delay bench gives
165 ps at tt, 219 ps at ss, 218 ps at ss_cold and 133 ps at ff, the capture
bench makes no error at 10 mV or 300 mV at any corner, and the offset is at
most 21.2 mV (mean and 3 sigma of 16 samples, ff). The lane has not been run
with this slicer.

4.15 Odd bits grouped ahead of their even partners
--------------------------------------------------
With the faster slicer the even demux takes ck500q and the odd one ck500i on
their first stages (section 4.14). The capture bench accepts a word read with
either slicer first, but the lane reads the eight streams in order, and its
first run with the new slicer and the trained codes made 0 slicer errors and
27 demux errors at tt, all on streams 1, 3, 5 and 7
(``signoff sim signoff/dq.toml lane --corner tt``). Each word now held the odd
slicer's bit ahead of its even partner: read in the order 1, 0, 3, 2, 5, 4, 7, 6
the same record gave 0 errors. The odd demux now drives streams 0, 2, 4 and 6
and the even one streams 1, 3, 5 and 7, so every word holds its bits in time
order and the logic's rotation search covers every alignment.

4.16 Calibration comparator held its last decision
--------------------------------------------------
rx_termcal's StrongARM drove its NAND SR latch straight from its outputs. The
latch's state loads the two outputs unequally, so the comparator kept its last
decision until the input overdrove it: about +-10 mV at tt and +-16 mV at ff
with ideal inputs, several termination codes. The swap cannot cancel it,
because it follows the last decision on ZQ, not the comparator's sides. Under
the logic's timing the old circuit flipped 16 codes apart rising and falling
at tt, and at ss never flipped on a rising sweep, so calibration would have
timed out there. It was hidden because the old termcal bench swept only
upward at 100 MHz, where kickback on the reference divider partly cancelled
it, and the model carries the comparator without hysteresis. It is the slicer's
fault of section 4.1 met again in a second block. Two inverters on each
output now isolate the latch, as in rx_slicer, and the bench decides at
the logic's 176 ns step in both directions and both swaps: the flips rising
and falling agree at every corner (``signoff sim signoff/dq.toml termcal
--corner tt,ss,ss_cold,ff``).

5. Benches and measurement
==========================

5.1 Time step set by the print step
-----------------------------------
ngspice takes the transient print step as its largest step, so a 2 ps print
step made the capture bench run 14.5 minutes an overdrive. Benches now give a
coarser print step and an explicit largest step.

5.2 Measures read outside the control block
-------------------------------------------
A netlist ``.meas`` read by a ``let`` in ``.control`` fails in batch mode.
Every bench runs its analyses and measures inside ``.control``.

5.3 Bench measurements with unchecked copies
--------------------------------------------
The first transmit-core and capture benches carried their own waveform
readers. One skipped any row of the wrong length and sampled by the nearest
index on an assumed grid, and one wrapped silently to the end of the pattern
for its first two bits. Both benches now read through the project's tested
waveform code, which fails on a garbled or missing input.

5.4 Lane too slow on whole slices
---------------------------------
The first lane simulated both slices whole, about 6,500 transistors, and
needed 1.9 minutes for its operating point and about 45 CPU seconds for each
nanosecond. Each slice now carries its idle half as the blocks on its pads
(termination, slicer inputs and strobe receiver in write mode; predrivers and
drivers in read mode), whose inner blocks have static inputs in that mode, and
the largest time step is 40 ps. On a 37 ns lane at tt the 40 ps step moved the
eye height by 0.4 % and the strobe edges by 14 ps against a 10 ps step, and cut
the time from 20 to 14 minutes.

5.5 Subcircuit expansion dominated every lane run
-------------------------------------------------
Each kit transistor is a subcircuit that holds about 60 binned model cards,
and ngspice copied them for every instance, so the lane deck spent about 405 s
expanding and 92 s parsing before its first step, and the lane cost 2,324 CPU s
at tt. Every ngspice run of the command benches now starts from a
``.spiceinit`` in its run folder with ``set ngbehavior=hs``, which shares the
copies, and the lane's transient uses KLU. On the full lane at tt
(``signoff sim signoff/dq.toml lane --corner tt``, rule-based codes) the
slicers and the demux streams still gave 0 errors in 127 bits, the eye height
moved from 776 mV (the same lane without either setting, in the CI run of the
first lane) to 774.5 mV (0.2 %) and the width stayed 0.90 UI. The
transient fell from 1,922 to 612 CPU s and the strobe-code run from 358 to
151 CPU s, so the bench fell from 2,324 to about 790 CPU s. With KLU the idle
latches may settle to another operating point at time zero, which the
preamble absorbs.

5.6 Characterisation analyses cost more to start than to run
-------------------------------------------------------------
Each ``op`` or DC sweep cost about 0.2 s to start, so 64 separate termination
sweeps took 9.1 CPU s. Two codes now share each sweep (the lowest bit as the
outer source), and the Vref and replica decks take four codes a run, which
brought the termination deck to about 3 s.

5.7 Blocks solved together fell back to gmin stepping
-----------------------------------------------------
The Vref ladder and the termination replica in one deck sent 74 DC points into
gmin stepping (13.4 CPU s at ss_cold), and apart they took 3.3 s. The driver
groups and the channel load in one deck cost 23.8 s (142 s without KLU and
bypass at 10 mV steps), and apart 7 s.

5.8 Delay codes do not add
--------------------------
Taking each code's delay as its binary part plus its segment part was 68 ps
short at code 63 at tt, because each load slows the edge that the next loads
see. Each segment is now composed from segment 0's binary delays, scaled to
its own span with a bow fitted to its middle code, which stays within 5.2 ps
of a run of every code at tt, ss and ff. A composed code more than 5 ps from
one of the simulated check codes fails the run.

5.9 Repeated time rows and lost measures
----------------------------------------
ngspice writes some breakpoint time points twice, which the waveform reader
rejects. The characterisation reader drops a row that repeats the time before
it and fails on time that runs back. A ``meas`` result is lost once the next
``tran`` starts a new plot, so it is read before that run.

5.10 Slicer ramp missed at ff
-----------------------------
Slicer kickback raises the Vref output about 5 mV above its DC tap while
clocked at ff, so a +-5 mV ramp never flipped the slicer. The ramp is now
+-12 mV at 1 mV a cycle.

5.11 A training time-out stopped the model bench
------------------------------------------------
The model bench first raised an error whenever training ended with a time-out
status. In the first CI run the planted replica fault (three series resistors
of four in each replica unit) moved the termination trained at tt to 59.7 ohm,
but at ff the replica read so low that no code balanced it, calibration timed
out after 44 word clocks and the bench exited with an error, so signoff took
the row as unmeasured and the fault as not caught. A time-out is a result of
the training, not a failed simulation. The bench now prints the status
register as ``train_status`` and the codes that the logic left, prints
``train_clocks`` only when training is done, so the training row stays
unmeasured and fails, and the lane refuses to run without trained codes.

5.12 Trip points found by a DC sweep
------------------------------------
The jitter estimate biases each inverter of the strobe path at its trip
point. A DC sweep found it but cost 55 CPU s at a corner, because every point
solves the whole deck. Secant steps on output minus input reach the same trip
point within 5 uV in five operating points, about 1.2 CPU s.

5.13 Edge slopes read low at a coarse time step
-----------------------------------------------
The jitter of a stage is its noise divided by the slope of its input at the
crossing. With a 20 ps largest time step the slopes came out up to 20 % low,
which would have overstated the jitter by as much. At 10 ps they lie within
2 % of a 2 ps run, and the edge run now uses 10 ps.

5.14 Statistical eye too slow
-----------------------------
The first statistical eye took 10 CPU s a corner, most of it carrying empty
bins of the ISI histogram and a fine phase grid over the whole UI. Only the
occupied span of the histogram is kept now, and the phase grid is 5 ps, refined
to 1 ps near the trained phases and the 1e-12 crossings, so it takes about
3 CPU s.

6. Model
========

6.1 Queue of reals indexed slowly
---------------------------------
The step table was first held in a SystemVerilog queue, which Verilator keeps
as a double-ended queue, and a training run on a stand-in parameter file took
48.6 CPU s for 525 us of simulated time, above the 30 s budget of a whole
training. Widening the DQS crossing search from a 20 ps to a 50 ps grid, with
two steps of false position inside it, halved that, and holding the table in a
fixed array halved it again, to 12.0 s. The pass map kept every point except
three at the edge of the eye, where one or two of about 500 samples changed.

6.2 Pulse compared against an unsettled model pad
-------------------------------------------------
The model's pad starts at VTT, while the transistor run of 0001000 starts
from its operating point with the driver already low. Read 4 ns after the
model's first bit, the model's low level was still 34 mV short of its final
value at ss_cold, and the pulse error read 9.4 % at ss_cold and 2.7 % at tt.
Four words of zeros now lead the model's record, and the errors are 7.1 % and
0.6 %. The rest at ss_cold is the transistor pulse, which peaks 21 mV lower
than the model's (0.296 V against 0.318 V above VTT).

6.3 Model's far pad late by the near pad's delay
------------------------------------------------
The model starts each bit's step at tx_latency_ps after CK250 rising, but that
figure ends at the near pad's crossing of VTT, which comes after the start of
the equivalent source's step. In the pulse runs the model's far pad crosses
VTT 61 to 71 ps after the transistors' at every corner. DQ and DQS move
together, so the trained codes and the eye are not affected. Not fixed.

7. Logic
========

7.1 Reset from time zero left every output unknown
--------------------------------------------------
The first reset test in Icarus held rst_n low from time zero. With no falling
edge the asynchronous resets did not fire before the first clock edge, and all
17 outputs of dq_logic read unknown. The test now asserts reset after time
zero, and the count is 0.

7.2 Enumerated state from a conditional expression
--------------------------------------------------
Icarus refused three assignments of the sequencer's state from a conditional
expression ("This assignment requires an explicit cast"). They are written as
if statements.

7.3 Late sender moved the Vref centre
-------------------------------------
The Vref centre was first taken from the rows of the grid. A sender that
started 12,000 clocks into the scan left the rows before it failing, and the
Vref code came out 19 against 15 for a prompt sender. After the grid the
column of the centre delay is now scanned again over all 32 Vref codes (672
clocks), which also replaces the table of rows. The late sender now trains to
the codes of a prompt one, and training rose from 43,629 to 44,347 word clocks.

7.4 Reader with no user request
-------------------------------
The lane top ties the reader's user inputs, so a reader cannot be asked by its
user to read. The writer now offers its words over the peer pair and marks
every data slot that holds one, and the trained reader asks for a burst while
words are offered and delivers only the marked slots.

7.5 No-eye case kept an eye
---------------------------
A slicer offset of -600 mV still left an eye at the top Vref codes (training
ended done at Vref 29), so that case did not test the search time-out. It now
uses -1,500 mV, which makes every decision a 1.

7.6 Calibration mean wrapped to code 0
--------------------------------------
The calibration takes the mean of the two flip codes, each one above the last
code kept, so two flips at 64 summed to a mean of 64, which a 6-bit code
wraps to 0, the highest termination resistance. It needs code 63 to fall on
code 0's side in the successive approximation after probe 1 found it on the
other, so no bench met it; it was found by reading the logic. The mean now
saturates at code 63.

8. Driver layout
================

8.1 Legs of 240 ohm over the pad-capacitance limit
--------------------------------------------------
Drawn with the kit's generators, legs of 240 ohm at VTT extracted to 164.3,
172.2, 170.7 and 156.4 fF at tt, ss, ss_cold and ff against the 140 fF limit of
the high-impedance driver (``signoff sim signoff/tx_driver.toml driver_hiz``).
The devices alone gave 115.9 fF at tt, and the li stripes of neighbouring
drains and sources add about 0.26 fF per finger, so no wiring could bring the
driver under the limit. Overlap and fringe capacitance dominate and scale with
width, and no other kit device gives less capacitance for the same conductance
at VTT. Because the driver is unmatched, the legs were raised to 320 ohm
(section 8.3), which gives 123.3, 129.3, 128.2 and 117.2 fF.

8.2 Full generator metal on every stripe
----------------------------------------
With the generator's metal on every drain and source stripe, drain and source
metal ran side by side on every finger and the driver extracted 186 fF at tt.
Drain metal now covers only the middle of each drain stripe and source metal
only the two ends of each source stripe, which took 23 fF off the pad. The li
left bare adds an estimated 3 to 5 ohm to a 320 ohm leg, which a
capacitance-only extraction does not show.

8.3 Legs of 300 ohm still over the margin
-----------------------------------------
The first resize, to legs of 300 ohm, extracted 130.8, 137.2, 136.0 and
124.3 fF, 2.8 fF inside the limit at ss. The wiring shrank to 86 % and not with
the width, because the leg pitch is set by the six PMOS fingers. A narrower
pad bus (1 um of met3), a via stack under the bus at every drain and an met3
riser from each NMOS drain cut the wiring from 41.4 to 36.9 fF, and the legs
were taken to 320 ohm for a margin of 10 fF at ss.

8.4 N-well enclosure of the tap row
-----------------------------------
Magic's rule diff/tap.10 (n-well over the n-tap by 0.18 um) failed at both
ends of the VDD tap row. The tap row is inset 0.30 um from the well edge.

8.5 Extraction refused after a resize
-------------------------------------
``signoff extract`` refused the layout at the new widths because the schematic
still gave the old sizes. The schematic is changed first, then the layout's
two width variables.

9. Logic implementation
=======================

9.1 Search bookkeeping too deep for the slow corner
---------------------------------------------------
The first routed logic missed setup by 2.17 ns at the slow corner (ss, 1.60 V,
-40 C, 5 % derate). The worst path ran from the PRBS checkers' pass flag
through the run length's increment, its compare with the row's longest run and
that row's compare with the best row into the best row's codes, two magnitude
compares in series behind a 16-input check. Every input but the pass flag holds
still through a search point, so the compares are now registered while the
point settles and only the pass flag selects among them at the decision.

9.2 Error count, alignment and FIFO paths
-----------------------------------------
With the search fixed three more paths missed at the slow corner. The PRBS
error count summed 16 mismatch bits in the clock that found them (-0.97 ns),
and now sums them a clock later. The alignment compared a barrel shift of the
last two words with the alignment word (-0.57 ns), and now matches the word at
all 16 offsets in parallel and registers the matches, so the sequencer decides
a clock later with the same sequence of tries. The receive FIFO's full flag
came from Gray decoding, a subtraction and a compare ahead of the write enable
of every entry (-0.68 ns at 4 ns). A registered flag computed through the next
write pointer still missed by 0.03 ns, so full is now the Gray pointers'
compare, taken on the edges between writes, which alternate with rx_ck250.

9.3 Flow settings
-----------------
The stock flow takes ABC's clock period from the first period it finds in the
constraints, which here is a variable, so the period is given in the
configuration. The kit's full-adder cells take over a nanosecond a stage at the
slow corner and put the error count 3.2 ns short, so adders are left to ABC's
gates. With a minimum input delay of 0 the flow buffered rst_n for hold and
reset recovery then failed at the slow corner, so the word-clock inputs take a
quarter of the period as both their minimum and maximum delay. The last metal 4
stripe fell at the core's edge beside the edge pins and left 13 metal 3 spacing
violations that the router could not clear, so the core has a 4 um margin. A
tie cell touched its neighbour until each is padded by a site on both sides
before legalisation.


10. Run time
============

Each entry below names the run that showed it. Runs named X, A, B, D, H, L, S
or C are one bench at one corner by ``signoff sim signoff/dq.toml BENCH --corner C
-j 1``, made while other simulations shared the machine, so their CPU seconds
read some 10 to 50 % above a quiet machine's. Runs named F are the flow bench
by ``taskset -c 4,5 signoff sim signoff/dq.toml flow -j 1``, on two cores that
no other run used. F0 ran at revision ac3a728, and F1 to F6 at ac3a728 with
the change that their entry names.

10.1 Strobe table stopped the bench at a legal corner
-----------------------------------------------------
At ff, 1.89 V and 105 C the strobe characterisation's table, composed from 28
timed codes, missed its check code by 7.59 ps against its 5 ps tolerance, and
the model and lane benches stopped with a simulation error (model bench at ff
with ``--at temp=105``). A table that misses its check now falls back to a
transient that times all 64 codes, and both benches print
``strobe_composed`` and ``strobe_check_ps``. The lane there then trained to
codes 18/14/43 and carried 127 PRBS7 bits with no slicer or demux error (eye
766.2 mV, 0.912 UI).

10.2 Narrow slicer sweep placed early
-------------------------------------
The characterisation's slicer sweep first tries a narrow window (+-4 mV of
ramp, 16 aperture steps) and falls back to the wide one when the flip lies
outside it. The first narrow window spanned -61 to +14 ps about the nominal
clock edge and missed the 27.5 ps aperture at tt, because the clock crosses
mid-rail some 50 ps after its nominal edge, so every run fell back (model
bench X2 at tt). The window now starts 40 ps after the nominal edge. The narrow
sweep moves the slicer offset by up to 0.67 mV, within the ramp's 1 mV step.

10.3 Strobe bench codes never switched
--------------------------------------
The first pipelined strobe deck set its code sources with ``alter
@vc$bit[pulse]`` in a loop. ngspice read ``$bit[pulse]`` as an index into the
variable ``bit``, so the sources kept their netlist waveforms and the run gave
a range of 0.04 UI with 35 reversals and no error. Each source now has its own
``alter`` line, and every crossing must fall inside its code's window or the
deck prints no figure.

10.4 Strobe delays follow the largest time step
-----------------------------------------------
Raising the strobe deck's largest time step from 10 to 15 ps moved every delay
by +7.6 to +10.3 ps, and 20 ps by +14 to +25 ps (at 40 ps ten reversals
appeared). The step stays at 10 ps, and the delays of both the old and the new
deck probably carry a bias of about 7 ps from it. The pipelined deck's delays
lie within 1.6 ps of the old deck's, which restarted every code from its
operating point. The rest is the state carried from window to window, since
KLU, bypass and the edges' phase against the time step each move a delay by
0.2 ps at most.

10.5 Capture energy read over an idle tail
------------------------------------------
The rx_capture bench averaged its supply current up to 2 ns before the stop,
about 10 ns after the data ended, where the receiver draws 11 to 12 % less.
Its energy per bit read 1.1 to 1.4 % low at every corner. Each overdrive's
record is now averaged over 16 whole words of its own PRBS7 bits.

10.6 Coarse time step moved the slicer's clock to output
--------------------------------------------------------
In the rx_capture bench a largest time step of 20 to 40 ps moved the slicer's
clock-to-output by 2 to 8 ps while every decision stayed the same, and cubic
interpolation through the same points gave the same shift, so the points
themselves were off. The step is held at 15 ps, which keeps every figure
within 0.7 ps and 0.1 % of the 10 ps run.

10.7 Pad delay median between two groups
----------------------------------------
With KLU the tx_core bench's pad delay at ss_cold moved from 236.75 to
226.80 ps. The pad's rising and falling delays fall in two groups (226.7 and
236.8 ps), and an extra crossing during start-up, from KLU's other latch state
at time zero, moved the median across. The delay is now taken on edges after
the leading word has reached the mux, and agrees with the old figure within
0.05 ps at every corner.

10.8 Breakpoint-free stimulus aborted
-------------------------------------
Clocks and streams written as behavioural sources of time, which set no
breakpoints, cut the tx_core deck's time points by 19 %, but the run stopped
with "Timestep too small" at 89.2 ns on a body node of the shift register.
The bench keeps PWL voltage sources.

10.9 Late-sender case judged nothing alone
------------------------------------------
The logic bench's late-sender case compares its Vref centre with the tt
training case's, and passed when that case had no result. Once cases could be
selected by name it would have passed unjudged, so it now fails when the tt
training result is missing.

10.10 Verilator's runtime compiled twice
----------------------------------------
Verilator's makefile makes its runtime objects depend on each top's makefile,
so the FIFO sweep's top, built in the same folder as the lane cases' top,
compiled the whole runtime again (about 17 s). The second build keeps the
existing runtime objects, since both tops use the same flags.

10.11 Slicer offset window off the ramp's grid
----------------------------------------------
The slicer deck now finds the flip on a coarse ramp and reads the offset on a
fine one. Its first fine window was centred on the coarse flip without
rounding, so the input at each clock edge sat off the whole ramp's 1 mV grid
and offsets moved by up to 0.79 mV. Rounding the window's middle to whole
millivolts from VDD/2 restored the grid. With a 3 or 10 ns lead the input had
not settled from the kickback (0.81 mV), so the fine window has a 20 ns lead,
twice the ladder tap's time constant.

10.12 A vector where alterparam wants a number
----------------------------------------------
``let half = vdd/2`` after an analysis made a vector the length of the time
points, so ``alterparam ... = $&half`` failed with "too many args" and
signoff voided the run. The deck takes ``vdd[0]/2``.

10.13 Global router reserve set too late
----------------------------------------
A metal 1 reserve for the global router, given on the command line of a rerun
of global and detailed routing, left metal 1 at the kit's 22.7 % reserve,
because the stock flow reads its global-routing settings at floorplan and
keeps them in the database. The reserve is set in ``flow/config.mk`` and the
flow is run whole (flow bench A2: 0 violations, setup +0.293 ns, hold
+0.159 ns).

10.14 Characterisation decks over their line
--------------------------------------------
The model bench's characterisation cost 246 and 255 CPU s at tt and ss (model
bench C1 and C2, with about 90 s planned), and the decks ran at a tolerance
that their figures did not need. Every deck now solves with node and current
tolerances of 100 uV and 1 nA. rx_term is swept at 0.1 V in place of 25 mV,
each side of the driver only over its own half, and the channel load, which
is linear within 0.1 uA, at 18 steps interpolated onto the driver's grid. The
transmit run ends 10 ns after the launching edge in place of 12 ns, since the
pulse has passed the far pad 8.5 ns after it at ss. The edge run's DQS wave keeps only
the points that a straight line between its neighbours misses by more than
0.2 mV (101 of 197 at tt), because every point is a breakpoint that restarts
the step small. The coarse sweeps and the shorter run check themselves and
are run again finely or longer where they miss. The following table gives
the CPU seconds of the changed decks before (C1, C2) and after (C3, C4). The
edge run is counted with the error rate estimate, not the characterisation.

================  ======  ======  ======  ======
Deck              C1 tt   C3 tt   C2 ss   C4 ss
================  ======  ======  ======  ======
strobe            105.8   86.1    116.3   101.0
transmit          53.8    42.5    53.1    37.6
strobe_edges      26.6    17.1    31.4    16.3
driver            13.1    5.6     11.8    6.2
load              8.3     3.0     7.9     3.2
term              5.7     2.3     4.9     2.3
Characterisation  246.5   183.8   254.9   200.7
================  ======  ======  ======  ======

Against C1 and C2 every strobe delay stayed within 1.0 ps, the step table
within 0.38 mV, the driver levels within 0.002 mV, the termination within
0.0005 %, the slicer offset within 0.05 mV and the aperture within 0.001 ps.
The training, codes and error rates did not change and the eyes moved by
0.5 mV at most. tx_latency_ps moved by 0.53 and 1.21 ps and the pulse error
went from 1.23 to 0.15 % at tt and from 0.94 to 1.53 % at ss, because with
the new tolerances the transmitter's latches start in another state. The
pad's pattern before the first word then differs, and the channel's slow
tail carries it into the isolated bit. The shorter run alone gives the old
record exactly. A largest step of 15 or 20 ps in the step run was rejected,
since its edge lay 1.5 and 2.6 mV off a 5 ps run against 0.6 mV at 10 ps, and
a 0.5 mV thinning of the DQS wave moved the strobe jitter by 1.3 %.

10.15 Lane transient over its CPU line
--------------------------------------
The lane's transistor deck cost 839 CPU s at tt (lane bench L1, before the
change below) against the plan's 465 s. Its rusage gave 4,860 accepted and
1,156 rejected time points, 29,254 iterations in the transient and 1,741 in
the operating point's gmin stepping, and 72 % of the transient went to loading
the devices. Node and current tolerances of 100 uV and 1 nA, as in the tx_core
bench, let bypass skip more devices, and the operating point at tt then
converged in 61 iterations without gmin stepping. The lane cost 746 CPU s at
tt (L2, 4,877 accepted time points, 27,826 iterations) and 588 against 709 s
at ss (L4 against L3). Rerun side by side on two cores, the two tt decks took
831 and 733 CPU s. Every slicer decision and demux bit on a sent bit stayed
the same, except two preamble bits that reached the receiver at ss before its
clocks started in L4. The eye moved by -0.32 % in height and -0.26 % in width
at tt and by -0.15 % and -0.005 % at ss, the data and strobe energies by
0.07 % at most, and termination, return loss and pad capacitance stayed the
same.

The new operating point changed what the transmitters send before their first
word, which nothing judges. At ss DQS toggled from 4.6 ns at the far pad in L3
but stayed quiet until the preamble in L4, so the divider started on the
preamble's first edge, the demux lag went from 30 to 26 bits, and the word
holding the last pattern bit was read 0.62 ns before the stop instead of
2.62 ns. At ss_cold (L5) and ff (L6) that word was read 2.10 and 2.18 ns
before the stop, with no error and eyes of 636.7 and 809.9 mV. At ff the
operating point fell back from dynamic to true gmin stepping.

The bench's timing was kept. The receiver first decides preamble bit 2 to 5,
and every demux position must carry a preamble bit before the pattern, so a
preamble shorter by a word would leave latches unset at tt. A stop 1 ns
earlier would lose the last word in L4, so the settling time after the last
word was raised from 8 to 9 ns to keep at least 1.6 ns in hand at every
corner. The 36 time points before the first clock edge cost under 1 %.

10.16 Looser solver tolerances in the strobe and capture decks
--------------------------------------------------------------
The strobe and rx_capture decks take ``vntol=100u abstol=1n`` beside KLU and
bypass. Fewer Newton iterations are needed at each time point (strobe 3.80 to
3.47 at ff and 3.60 to 3.10 at ss, rx_capture 4.17 to 3.99 at tt and 3.96 to
3.81 at ss), and more devices are bypassed. The strobe bench's CPU time fell
from 208.1 to 176.6 s at ff and from 276.5 to 244.8 s at ss (D1 to D4), and
rx_capture's from 195.1 to 184.8 s at tt and from 194.4 to 164.9 s at ss (D5 to
D8, and 162.5 and 156.4 s in reruns D21 and D22). Every strobe delay moved by
0.6 ps or less rising and 1.0 ps or less falling. The range moved from 1.1567
to 1.1562 UI at ff and the largest step from 16.1 to 16.3 ps at ss, well within
a tenth of their margins (0.016 UI and 0.89 ps), and no step reversed.
rx_capture kept every decision, with no slicer or demux error at either
overdrive, its clock to output within 0.1 ps and its energy within 0.04 %.

10.17 Slicer decks keep the default tolerances
----------------------------------------------
In the slicer deck ``option vntol=100u abstol=1n`` in the control block changed
nothing, with the same iterations in every sample (D11, D12), because each
pass's ``reset`` rebuilds the circuit and drops options set there. Given as a
netlist ``.option`` it cut the iterations by 4 to 6 % and moved the 3 sigma
offsets by 0.04 mV or less, but sample 14 at tt read its falling flip one 1 mV
ramp step higher (offset -0.26 to +0.24 mV, hysteresis 1.30 to 0.30 mV), so a
decision changed (D9, D10, D13, D14). The CPU time of 85.6 and 88.9 s at tt and
ss read 66.9 and 78.5 s with it, but a rerun of the unchanged deck took 92.1 s.
In slicer_delay the tolerances moved no delay by more than 0.01 ps and cut the
iterations by 4 to 6 %, but the run costs about 3 CPU s, mostly start-up, and
saved nothing measurable (D15 to D18). Neither deck was changed.

10.18 Strobe windows tightened
------------------------------
Each code is now set 100 ps ahead of its DQS edge (300 ps before), and its
window keeps a tenth of the range plus 60 ps (150 ps before) after the falling
output edge is due. The variants below were run by ngspice on the decks that
signoff wrote for D1 and D2, with the tolerances of section 10.16 and only the
lead and the spare changed. Every code was found in its own window with its
falling edge the 100 ps guard ahead of the next code. The table gives the
length of the code sweep, its time points and the largest move of any rising
or falling delay from D3 and D4.

=========  ==========  ================  =============  =========
Lead (ps)  Spare (ps)  Sweep ff/ss (ns)  Points ff/ss   Move (ps)
=========  ==========  ================  =============  =========
300        150         156.4 / 221.5     17888 / 24516  reference
150        150         146.8 / 211.9     16913 / 23541  0.19
300        60          150.7 / 215.8     17312 / 23940  0.11
150        60          141.1 / 206.2     16337 / 22965  0.11
200        100         146.8 / 211.9     16918 / 23546  0.13
100        60          137.9 / 203.0     16012 / 22640  0.14
50         60          134.7 / 199.8     15498 / 22126  0.20
=========  ==========  ================  =============  =========

The 100 ps lead keeps a margin over the 50 ps ramp of the code. The 60 ps spare
leaves the falling edge 117.7 ps ahead of the next code at ff and 152.8 ps at
ss, and a range of 1 UI or more keeps it above the guard. With both changes
the strobe bench took 148.2 s at ff and 194.9 s at ss (D19, D20), against
208.1 and 276.5 s before, with range 1.1559 UI at ff and largest step 16.16 ps
at ss. Over the eight mismatch samples at ss the largest step read 15.41 to
19.41 ps, against 15.32 to 19.24 ps for the former deck run as the same
samples. Every sample's step moved by 0.17 ps or less (a tenth of the margin
is 0.58 ps), every rising delay by 0.6 ps or less and every falling one by
1.3 ps or less, and no step reversed. The samples took 1396.5 s against
1864.7 s.

10.19 Pin access searched for three points a pin
------------------------------------------------
The global route step's pin access looked for at least three valid access
points on every pin and took 255 CPU s. The detailed router then searched
towards every one of them and took 670 CPU s (flow bench F0: 1,356 CPU s, 0
violations, setup +0.293 ns, hold +0.159 ns). Pin access now stops at one
point a pin. It took 69 CPU s and the detailed router 372 CPU s, with 1,234
violations after the first pass and none after the fifth (flow bench F1: 836
CPU s, 0 violations, setup +0.294 ns, hold +0.159 ns). Run F7 at revision
ca4a7d7 repeated every figure and took 839 CPU s.

10.20 Cell padding cost setup slack
-----------------------------------
One free site on either side of every cell in detailed placement took pin
access to 41 CPU s and the detailed router to 353 CPU s, but the worst setup
slack fell from +0.294 to +0.204 ns (flow bench F2: 791 CPU s, 0 violations,
hold +0.175 ns). Cells are not padded, because the padding gives up a third
of the setup margin for 5 % of the run.

10.21 Larger metal 1 reserve gained nothing
-------------------------------------------
A metal 1 reserve of 70 % instead of 60 % in the global router left 1,104
violations after the detailed router's first pass instead of 1,234 and the
same run time (flow bench F3: 834 CPU s, 0 violations, setup +0.287 ns, hold
+0.157 ns). The reserve stays at 60 %.

10.22 CUGR global router aborted
--------------------------------
With ``-use_cugr`` in the global route arguments the detailed router began
from 1,647 violations and took 494 CPU s, and OpenROAD then aborted on signal
6 before writing its result (flow bench F4). FastRoute is kept.

10.23 Antenna diode routed without access points
------------------------------------------------
A larger core (35 % utilisation, placement density 0.45) took the detailed
router to 299 CPU s, but its longer wires left one antenna violation. The
flow's antenna repair placed a diode and routed again with
``-no_pin_access``, and the router stopped with DRT-0218, because the diode
had no access points (flow bench F5). Every detailed route after the first
now computes pin access itself. The same core then routed clean after the
repair, but took 1,228 CPU s, of which 259 went to the second pin access, and
setup slack fell to +0.143 ns (flow bench F6, hold +0.178 ns), so the core
keeps 40 % utilisation and density 0.50. With the change in place and no
antenna repair, run F8 at revision deb5445 routed exactly as F7 did (0
violations, setup +0.294 ns, hold +0.159 ns) and took 891 CPU s. The router's
passes were the same as in F7, so the 6 % between them is the machine's.

10.24 Committed parameter sets out of date
------------------------------------------
The first model bench run that compared its fresh parameters with the
committed set found them 1.34 tolerances apart at tt (slicer offset 0.67 mV
off, against 0.5 mV allowed, and the step table 0.6 mV). The sets had not
been made again after the slicer's narrow sweep moved its offset (section
10.2), so the logic bench had trained on stale sets. The sets were made again
with ``make model-params`` at revision 6f2bd33, and the model benches of run
CI-14 found them within 0.0005 tolerances at every corner. The target stopped
before writing the sets the first time, because signoff exits with an error
when row ``params_current`` fails against the sets being replaced. It now
writes the sets whatever the rows say, and stops only where a corner's run
left no set.

10.25 Strobe bench step not converged
-------------------------------------
The strobe bench's 10 ps largest step was compared with a converged
reference: ten codes (0, 1, 15, 16, 31, 32, 47, 48, 62 and 63) in 3.8 ns
windows at a 1.25 ps step with reltol 1e-4, node tolerance 1 uV, current
tolerance 1 pA and no bypass, which a 2.5 ps step met within 0.27 ps at ss
and 0.50 ps at ff (runs ST-Ref at ss and ff, cores 2 and 3). The bench's setting
reads the delays 5.9 ps off at ss and 10.2 ps off at ff, and the step from
code to code 0.44 and 0.61 ps off. The following table gives the settings
tried at ss with their largest differences from the reference.

==============================================  ========  ========  ======  ==========
Setting at ss                                   Delay     Step      Points  Iterations
==============================================  ========  ========  ======  ==========
10 ps, bench tolerances, bypass (the bench)     5.89 ps   0.44 ps   3,982   12,284
10 ps, reltol 1e-4                              5.64 ps   0.16 ps   4,042   13,459
10 ps, reltol 2e-3                              5.63 ps   0.57 ps   3,982   11,988
12 ps                                           8.11 ps   0.28 ps   3,333   10,814
Gear, 10 ps                                     18.16 ps  0.93 ps   3,982   12,259
20 ps, trtol 2                                  21.33 ps  0.91 ps   2,161   7,845
20 ps, trtol 0.2                                4.30 ps   0.72 ps   5,117   15,881
20 ps, trtol 0.05                               0.93 ps   0.52 ps   8,670   25,103
30 ps, trtol 0.1                                2.29 ps   0.66 ps   6,604   19,721
==============================================  ========  ========  ======  ==========

No cheaper setting came as close, and reltol 1e-4, the only one closer at
ss, was farther at ff (1.19 ps in step) with 22 % more points, so the bench
keeps its step. The bench's own reltol of 1e-3 sets a floor of 1 to 2 ps on
the delays whatever the step. A DQS pulse of 200 ps in place of 400 ps shortened
the falling delay of code 63 by 50 ps at ss, and even 400 ps is 1 ps short of
settled (2,827.8 ps against 2,828.8 ps at 600 ps), so the pulse stays.
Setting the code as the DQS ramp starts moved rising delays by 0.42 ps at
carry codes.

The bench now holds each code only until the falling edge has left n32, the
last loaded stage of rx_delay, so the receiver ahead of the line and the
buffers after it overlap with the next code. It cut the points by 5 % and the
CPU of the eight mismatch samples by 6.8 % (ST-F3 against the former deck on
the same samples side by side, 1,281.8 against 1,375.3 CPU s), and moved no
delay by more than 0.17 ps at ss, ff or any sample.

10.26 Capture bench against a converged reference
-------------------------------------------------
The rx_capture bench's 15 ps largest step was compared with a 2.5 ps step at
tt and ss (runs CA-S3 and CA-S6, 606 and 542 CPU s), which a 5 ps step met
within 0.7 ps. At 15 ps the clock to output reads 1.2 ps off and setup 0.6 ps,
and every decision is the same. Steps of 20, 30 and 50 ps moved the clock to
output by 2.6, 8.5 and 8.0 ps, Gear by 6.7 ps, and sources without
breakpoints moved setup by 1.2 ps. Error control from charge and trtol ran
longer than the whole bench, and reltol 2e-3 saved nothing. None was taken.
The transient spends 87 of 133 s loading devices, never rejects a step, and
takes about 2.7 extra points at each of its 870 stimulus corners (CA-S1).
Saving only the probes, releasing reset 2 ns earlier and a one-word preamble
took 11.5 % off with every figure within 0.06 ps (CA-P1 to CA-P8, 616.5 against
545.4 CPU s for four corners run side by side).

10.27 Transmit window sweep run apart from the core
---------------------------------------------------
The tx_window bench ran the transmit core a second time at ss and ff only to
sweep the streams' arrival. The sweep now runs in the tx_core bench's own
PRBS section, one arrival time a word, so one transient of 113 ns a corner
carries both rows, and the load window is checked at ss_cold as well. With one
lead word, the earliest arrival moved the streams into the window where the
clock's input charge is measured and raised it by 0.7 % at ss (run TX-N1).
Two lead words keep every figure of the former bench, and each mux margin
moved by 0.5 ps or less (TX-P1 to TX-P3). A 5 ps step as a reference (TX-R5,
TX-R5C, TX-R5F, 403 to 453 CPU s) puts the 20 ps step's margins 2.6 ps low at ss,
2.1 ps low at ss_cold and 3.5 ps high at ff. Steps of 25 and 30 ps (3.6 and
7.2 ps), Gear (7.1 ps), reltol 2e-3 and trtol 1 to 3 at longer steps were all
farther from it, and trtol 14 was farther at ss_cold, so the step stays.

10.28 Characterisation's strobe sweep follows its breakpoints
-------------------------------------------------------------
The characterisation's strobe sweep (28 codes at a 20 ps largest step) never
lets the error control set a step. After each stimulus corner the step runs
2, 4, 8, 16 and 20 ps, so a delay depends on where the corners fall. A spare
10 ps longer, which moves nothing physical, moved single codes by up to
2.4 ps at tt, 1.1 ps at ss, 3.9 ps at ss_cold and 10.4 ps at ff (runs MO-N
at the four corners). Against 2 ps and 5 ps steps on single edges at codes 0
and 63 the 20 ps step reads the strobe path 19 to 29 ps slow at tt, 16 to
23 ps at ss, 15 to 20 ps at ss_cold and 24 to 41 ps at ff (runs MO-Conv). Overlapping the windows therefore moved codes by
up to 6.6 ps and was not taken. A converged sweep (trtol 0.1 with a 50 ps
step came within 2 ps of a 2 ps step) would cost two to three times as much
and needs new committed parameter sets. It is listed as ``strobe_sweep_step``
in the open items, beside the comparison of the model's sampling instant with
the transistors'. The transmit run now ends 9 ns after its launching edge,
since the far pad is back through VTT by 8.53 ns at every corner, and left
every committed parameter set unchanged (runs MO-D at ss_cold and ff and
MO-F at tt and ff, each byte for byte). Stopping
the end runs once rx_ck had crossed saved about 1 CPU s a corner, but
ngspice ends a stopped run with an error message at ss_cold and ff, which the
run check would have had to accept, so it was not taken.

10.29 Verilator builds
----------------------
The model is built by Verilator in each model, lane and calibration run. A
runtime library at -O0 built 5 s faster but doubled the training run (17.7
against 9.0 CPU s, run VB-1), and clang 14 built the model in 32.5 CPU s
against 27 to 33 s for g++ (VB-2). The build stays as it was.

11. Training, model and reset
=============================

11.1 Training centred the longer piece of a cut eye
---------------------------------------------------
At ff the delay line spans 1.13 UI, so the eye lies across both ends of the
range, and the search centred the longer of its two pieces. On the present
parameter sets the trained phase lay 0.187 UI from the centre of the passing
phases at ff, and 0.068 and 0.058 UI away with the strobe shifted by 0.25 UI
at tt and ff (logic bench sweeps on the unchanged sequencer). The sequencer
now learns the delay codes in one UI from a passing run and the failing run
beside it, joins the runs at codes 0 and 63 across one UI when both reach the
overlap, and centres the joined eye. The largest distance is 0.025 UI over
every corner and strobe shift (run T21-E).

11.2 The joined eye trained to its later twin
---------------------------------------------
The first joined centre was taken where it fell, so tt trained to delay code
61, ss_cold to 50 and ff to 59, one UI later than the same phase at codes 18,
14 and 5. Every code of delay adds the strobe path's supply-induced shift, so
the model's margins fell by 18 to 25 ps a side (0.125 UI early at tt in run
T21-1). The sequencer now takes the same phase one UI earlier wherever the
line reaches it, and the margins rose to 0.194 UI early at tt and from
-0.038 to 0.030 UI at ss_cold (run T21-2). The lanes at the new codes carried
127 PRBS7 bits with no error at every corner (run T21-2).

11.3 Stream checkers missed setup at the slow corner
----------------------------------------------------
The checker that counts each wrong bit once ran the two bits of a stream in
series through its seed and score logic and missed setup by 1.07 ns at the
slow corner (run FT-1). It now takes both bits of a word at once. The joined
eye's arithmetic, first computed without registers, missed by 0.89 ns (run
FT-3) and is now judged a clock ahead of the choice, whose inputs hold still
while the last burst closes. At 7,823 cells the clk tree's latency rose from
1.29 to 1.56 ns and the gearbox's crossing from clk to CK250 missed by
0.014 ns (run FT-2), so the logic was trimmed to 7,001 cells. The flow closes
at +0.126 ns of setup slack with 7,104 cells (run T21-2F).

11.4 A calibration pass that runs out of trim
---------------------------------------------
A comparator offset of 10 or 15 mV at ss made one pass see no flip, and
training reported a calibration time-out with a good resistor. A pass whose
decision at code 63 equals that at code 0 is now clamped at the end that its
decision at code 0 points to and flagged (address 8, bit 0), and the mean is
still taken, so only a decision that stays constant in both passes is a
time-out. Placing the flag in bit 6 of term_code was tried first and would
have broken every bench that reads the whole register as the code.

11.5 The first register write was lost in reset
-----------------------------------------------
With a reset synchroniser in each domain, the logic bench's first register
write fell on the second clk edge after rst_n rose, while clk's domain was
still in reset. The main_only case then lost its mode bit and still passed,
at Vref 14 instead of 13, so it no longer tested main-only. The bench now
waits two word clocks after reset, since writes count from the third clk edge.

11.6 Reset and crossings left untimed
-------------------------------------
On the routed logic before the synchronisers, 34 endpoints had no check
(every reset pin of rx_ck250's domain, both pointer synchronisers' first
flops and cal_out's), 128 start points had none, and rx_ck250's recovery
section was empty. The synchronisers, the timed reset release, the pointer
bound of 1.5 ns and the 8 ns bound on every other crossing leave none (run
T21-2F). The FIFO's phase sweep fails from 2.0 ns of crossing delay, which
sets the pointer bound.

11.7 Offsets read inside the clock's kick
-----------------------------------------
The slicer's offset ramp read the input less Vref in the middle of the clock
edge's kick, so the narrow and wide sweeps gave offsets 0.67 mV apart at tt
with no circuit change. Both the slicer's and the comparator's offsets are
now bisected to 0.1 mV against the reference just before the edge, and the
two sweeps agree within 0.019 mV (run D4-S). The slicer's offsets moved to
2.61, 1.10, 1.18 and 4.30 mV at tt, ss, ss_cold and ff. A first trial 1 ns
after the operating point still read 0.2 mV off while the pair's drains
recharged, so the first edge now comes at 0.3 ns. At ss_cold the comparator's
first decision read 1 at 6.4 mV below the reference, so its setting levels
now lie 51.2 mV away.

11.8 The falling edge's composed table at 20 ps
-----------------------------------------------
Timing both strobe edges in one sweep at a 20 ps largest step cost no more
than the rising edge alone, but the falling edge's composed table missed its
check code by 7.9 ps at ff and fell back to all 64 codes, nearly twice the
cost. A 15 ps step still missed by 5.3 ps. At 10 ps every check lies within
2.1 ps, and the sweep runs there.

11.9 Vref settles like no single pole
-------------------------------------
After a one-code step the Vref output reaches 63 % in 22.7 ns at tt, then
takes 32.4 ns more to reach 86 %. The model takes the time to 63 % as its time
constant (112 ns at ss_cold). The vref bench's 14.8 mV of load offset at
ss_cold, read 25 to 40 ns after a step, is mostly that settling: held for
400 ns the output came within 0.5 mV of the tap (run MG-V400).

11.10 A bathtub interpolated in log BER
---------------------------------------
Interpolating the bathtub linearly in log10 BER read the timing margins 0.40
to 0.48 ps optimistic on a lane with linear edges, because log Q is concave
between grid points. It is interpolated on the Q scale, within 0.18 ps.

11.11 Margins missed under the stated budgets
---------------------------------------------
The model's four margins at 1e-12 miss 0.25 UI and 100 mV (open items
``dq:spec:margin_early`` to ``dq:spec:margin_low``). The strobe path, 1.5 to
2.3 ns of receiver, delay line and divider on the unregulated supply, moves
1.5 to 2.4 % for each % of VDD (runs MG-S), so the stated 2 % of supply noise
moves the sample by 38 to 106 ps against the data. rx_divider's rx_ck_b path
is 19 to 29 ps slower than its rx_ck path, the edge difference over mismatch
adds 10 to 20 ps at three sigma, and at ss and ss_cold training's Vref lies
about one code low while the ladder settles during the column scan. Not
fixed.

11.12 Comparator offset against the trim
----------------------------------------
Over 30 mismatch samples the calibration comparator's offset has a sigma of
12.5 to 17.4 mV (runs TC-S), while code 63 leaves 8.2 mV of range at ss. On
transistors one pass sees no flip in 17 of 30 samples at ss, 10 at ff and 19
at ss transistors with low passives, and the comparator's reference divider
adds 3.1 to 3.7 mV sigma that the swap does not cancel. Not fixed: the trim's
range is circuit work in rx_termcal.
