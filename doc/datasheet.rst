======================================
yanaffedq datasheet
======================================

yanaffedq is one single-ended DQ bit slice of a DDR4-style memory controller
interface in SKY130 at 1.8 V and 2 Gb/s (UI = 500 ps). Its transmitter is a
4-tap addition-only FFE of inverter segments, after *A 20 Gb/s/pin 1.18 pJ/b
1149 um2 Single-Ended Inverter-based 4-tap Addition-Only Feed-Forward
Equalization Transmitter* (ISSCC 2022, paper 28.4). Every block of the data
path is a hand-written SPICE subcircuit on the kit's devices with half-rate
clocking, and the logic of each slice is synthesisable SystemVerilog. The
summing driver is the one drawn block, and every bench that holds it simulates
its extracted netlist. Every figure below is labelled model, schematic or
extracted and names the run that made it (section 5).

1. Operation
============

A slice has one DQ and one DQS pad, both bidirectional. In write mode the
drivers are on and the termination is off. In read mode the drivers are
high-impedance and the termination is on. A lane is two slices joined by two
copies of the channel (DQ and DQS), one slice writing and the other reading,
so each pad carries the idle half of its own slice as load.

1.1 Write
---------

Data reaches the transmitter as eight streams at 250 Mb/s. Two half-rate
shift registers take the even streams (0, 2, 4, 6) and the odd streams (1, 3,
5, 7) once every 4 ns, in a load window retimed on CK1G falling, and shift on
CK1G rising. Each half gives its next, current and previous bit to the A-FFE
decode, which forms the pull-up and pull-down enables of the four taps. The
odd enables pass flip-flops on CK1G rising and the even ones latches
transparent while CK1G is low, so no mux input changes while it is selected.
Eight 2:1 muxes pick the even enables while CK1G is high and the odd ones while
it is low. Tapered predrivers, gated by tx_en, drive the ten legs of the
summing driver.

The following table gives the taps as built. A tap drives the pad toward the
bit being sent, d[n], and fires only when its condition holds, so a leg's
pull-up and pull-down are never on together.

============  ===========  ==============  ====  ======  =========
Tap           Weight       Fires when      Legs  Preset  Main-only
============  ===========  ==============  ====  ======  =========
A0 precursor  2 W0         d[n] != d[n+1]  1     on      off
A1 main       W1-W0-W2-W3  always          5     on      on
A2 post 1     2 W2         d[n] != d[n-1]  3     on      off
A3 post 2     2 W3         d[n] != d[n-2]  1     on      off
============  ===========  ==============  ====  ======  =========

Each leg is 320 ohm at VTT at tt, so A1 alone gives 64 ohm and all ten legs
32 ohm (section 10.1). The driver is unmatched, and the far-end termination
absorbs reflections.

1.2 Read
--------

The receiver terminates the pad with split legs to VDD and VSS, whose
Thevenin voltage is VDD/2, trimmed by term_code. Two StrongARM slicers compare
the pad with a Vref chosen from a 32-tap ladder (0.54 to 1.26 V). The even
slicer fires on rx_ck rising and the odd one on rx_ck_b rising, and each is
followed by a 1:4 latch demux, so the logic receives eight streams at
250 Mb/s timed by rx_ck250. Slicer offset is untrimmed, and the Vref search
absorbs the slicers' mean offset.

The strobe is sent by a second copy of the transmit path with the data's
preset. At the reader a low-threshold differential pair compares DQS with a
fixed mid tap of the ladder, a 64-code switched-load line delays it, and a
latch divider makes rx_ck, rx_ck_b and the quadrature phases of rx_ck500 and
rx_ck250. The strobe path has its own supplies (VDDS and VTTS), so its energy
is reported apart from the data bit's.

1.3 Bursts and special cases
----------------------------

A burst begins with four words of DQS held low with the driver on, then a
preamble word of 1010 on DQS, the data words, a postamble of two words in which
DQS still toggles, and four words of DQS held low before the driver turns off.
The reader opens dqs_gate and releases div_reset while DQS is held low, so the
divider always starts on the first rising edge of the preamble and the word
alignment found in training holds from burst to burst. It discards the
postamble words and closes the gate and resets the divider once DQS is low
again.

In a lane the reader asks its writer for each burst over a two-wire stand-in
for the command bus (peer_out and peer_in, section 2.2). A request is idle,
PRBS for the 2-D search, the alignment word, or user words. A trained reader
asks for user words while the writer offers them and delivers only the slots
that the writer marked, so a slot left empty by a drop of tx_valid is skipped.

Main-only mode (control bit 1) clears tap0, tap2 and tap3, so A1 alone drives
the pad. In read mode the predrivers hold every driver gate off, whatever the
inner transmit blocks do. In write mode the termination is off, the slicer
clocks are parked low and the strobe receiver is gated. When the ZQ resistor
is missing or far out of range, the calibration comparator gives the same
decision at codes 0 and 63 in both passes and training stops with a
calibration time-out (section 4).

1.4 Blocks
----------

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
rx_termcal  Quarter-scale replica, StrongARM, input swap          85
rx_vref     32-tap poly ladder, 0.54 to 1.26 V, fixed mid tap     364
rx_slicer   Low-threshold StrongARM, equaliser, latch             22
rx_demux    1:4 latch demux on divider phases                     206
rx_strobe   Low-threshold differential pair, gate                 14
rx_delay    64-code switched-load line, thermometer top bits      370
rx_divider  rx_ck, rx_ck_b and quadrature divide-by-2 and by-4    84
==========  ====================================================  ===========

2. Ports
========

2.1 Slice
---------

The analog slice (dq_slice) meets the bench and the logic at the ports in the
following table. Codes and enables are static while data moves, except the
Vref and delay codes during the 2-D search. Benches drive every clock and data
input through 50 ohm with 60 ps edges (20 to 80 %).

======================  =========  =============================================================
Port                    Direction  Function
======================  =========  =============================================================
dq, dqs                 inout      Data and strobe pads, each with its dq_pad
zq                      inout      Calibration pin, 200 ohm (0.1 %) to VDD on the bench
vdd                     supply     Data bit, 1.8 V
vtt                     supply     VDD/2, the lower end of the calibration reference
vdds, vtts              supply     Strobe path, 1.8 V and VDD/2, apart for the energy figures
vss                     supply     Ground
ck1g, ck1g_b            in         1 GHz transmit clock, both phases, into clk_buf
ck500, ck250            in         Transmit load window phases
tx_data0 to tx_data7    in         Eight data streams at 250 Mb/s
dqs_data0 to dqs_data7  in         Eight strobe streams, 1010 while DQS toggles, low around it
tx_en                   in         Drivers on (write mode)
tap0, tap2, tap3        in         Taps A0, A2 and A3 on (programmed preset) or off (main-only)
odt_en                  in         Termination on (read mode)
term0 to term5          in         Termination trim of DQ, DQS and the calibration replica
vref0 to vref4          in         Slicer Vref select
delay0 to delay5        in         Strobe delay
dqs_gate                in         Strobe receiver output enabled
div_reset               in         Divider held in reset
cal_clk, cal_swap       in         Calibration comparator clock and input swap
cal_out                 out        Calibration comparator decision
rx_data0 to rx_data7    out        Eight received streams, timed by rx_ck250
rx_ck250                out        Receive word clock (250 MHz) to the logic
======================  =========  =============================================================

The termination's split legs make their own VDD/2, so rx_term leaves its vtt
port unconnected inside and the vtt supply carries almost no current (section
14).

2.2 Logic
---------

The logic of each slice (dq_logic) has the ports in the following table. It
runs on clk (125 MHz), on CK250, whose rising edges coincide with clk's, and
on rx_ck250 from the slice, which is asynchronous to clk.

================  =========  ==================================================================
Port              Direction  Function
================  =========  ==================================================================
clk               in         Word clock, 125 MHz
ck250             in         Transmit gearbox clock, 250 MHz
rst_n             in         Asynchronous reset, active low
reg_addr[3:0]     in         Register address
reg_wdata[15:0]   in         Register write data
reg_write         in         Register write strobe
reg_rdata[15:0]   out        Register read data, one clock after the address
tx_word[15:0]     in         User word to send (write role)
tx_valid          in         User word offered
tx_ready          out        User word taken in this clock
rx_word[15:0]     out        User word received (read role)
rx_valid          out        Received word valid
peer_out[1:0]     out        Reader's request, or writer's offer and slot mark
peer_in[1:0]      in         The peer slice's peer_out
tx_data[7:0]      out        Data streams to the slice
dqs_data[7:0]     out        Strobe streams to the slice
tx_en             out        Drivers on, from a request until the tail of its burst
tap_enable[2:0]   out        tap0, tap2 and tap3, all high unless main-only
odt_en            out        Termination on, high in the read role
term_code[5:0]    out        Termination code
vref_code[4:0]    out        Vref code
delay_code[5:0]   out        Strobe delay code
dqs_gate          out        Strobe receiver enable
div_reset         out        Divider reset
cal_clk           out        Calibration comparator clock
cal_swap          out        Calibration comparator input swap
cal_out           in         Calibration decision, through a two-flop synchroniser
rx_data[7:0]      in         Received streams
rx_ck250          in         Receive word clock
================  =========  ==================================================================

The eight received streams pass a receive gearbox on rx_ck250 and an
eight-entry FIFO with Gray-coded pointers, read on clk from half full.

3. Registers
============

The register block (dq_regs) holds the registers of the following table on a
synchronous bus of 4 address bits and 16 data bits. Unused addresses read 0,
and the upper data bits of the narrow registers are ignored.

=======  ===========  ====  ======  =========================================================================================
Address  Register     Bits  Access  Function
=======  ===========  ====  ======  =========================================================================================
0        control      6     rw      Bit 0 starts training (reads 0), bit 1 main-only, bit 2 PRBS15, bit 3 read role, bit 4 PRBS check at the trained codes, bit 5 calibration alone (reads 0)
1        term_code    6     rw      Trained termination code, forced when written
2        vref_code    5     rw      Trained Vref code, forced when written
3        delay_code   6     rw      Trained strobe delay code, forced when written
4        status       7     ro      Bit 0 done, bits 1 to 3 calibration, search and alignment time-out, bits 5:4 phase, bit 6 write refused
5        errors       16    ro      PRBS bit errors of the check at the trained codes, saturating at 65,535, cleared by a write here or by a start
6        clocks       16    ro      Word clocks from the start to done or a time-out, bits 15:0
7        clocks_high  4     ro      The same count, bits 19:16
8        cal_flags    1     ro      Bit 0 set when a calibration pass ran out of trim and was clamped
=======  ===========  ====  ======  =========================================================================================

The phase field reads 1 during calibration, 2 during the search, 3 during
alignment and framing, and 0 otherwise. Mode, pattern and role take effect at a
start and hold until the next one. The writer sends the pattern and uses the
mode of its own control register, because the request on peer_out carries
neither, so both slices are started with the same bits 1 and 2; with PRBS15 set
on the reader alone the search times out. While training or a calibration runs,
a write to control or to a code register is refused and sets status bit 6,
which the next accepted start clears, because a role change would switch the
termination off under the sampling slicers. A start in the write role sets done
at once, because only the reader trains.

With control bit 4 set on a trained reader, the writer sends PRBS and each
received stream is compared with a local generator seeded once from the
stream and reseeded only after three words in a row with a mismatch, so each
wrong bit counts once. The bus has no read strobe, so the count is cleared by
a write to its address, which also reseeds the checkers. Control bit 5 runs
one calibration alone between bursts, as a DRAM's short ZQ calibration does,
and updates term_code, so the termination can follow temperature. It returns
to the trained state, and keeps the old code if it times out. It follows only
the termination: the Vref and delay codes hold only near the supply at which
training ran, and a start must be run again after the supply has moved
(section 4).

rst_n asserts at once in every clock domain, and each domain leaves reset on
the second edge of its own clock, so register writes take effect from the
third clk edge after rst_n rises. rx_ck250's domain leaves reset on the first
two edges of the first burst, which therefore writes one word fewer into the
FIFO.

4. Training
===========

Training runs from a start in the read role, in the order of the following
table. Every phase has a time-out that stops the sequence and sets a status
bit, and every wait for a burst to open or close is bounded by a counter that
is not cleared while it waits.

===========  ==============================================================  ===============================================================
Phase        Action                                                          Time-out
===========  ==============================================================  ===============================================================
Calibration  Codes 0 and 63 probed, then 6 bits of successive approximation  Same decision at codes 0 and 63 in both passes, or 4,096 clocks
Search       Vref and strobe delay scanned as a grid, then one column again  No passing point in the grid or in that column
Alignment    16 positions of the word 0x358E tried for 4 words each          No position matches, or 1,024 clocks
Framing      First word after the preamble found in a second burst           Not found within 8 words, a later word differs, or 1,024 clocks
===========  ==============================================================  ===============================================================

Framing shares the alignment bit. Calibration runs twice, once with cal_swap
low and once high, so the comparator's offset cancels to first order, and the
code is the mean of the two flip codes. Each probe takes 22 clocks (16 of
settling, the comparator clock and the synchroniser), and the whole takes 352
clocks. A pass whose decision at code 63 equals that at code 0 has its flip
beyond the trim. It is clamped at the end that its decision at code 0 points
to, cal_flags bit 0 is set, and the mean is still taken. A missing or far-off
ZQ resistor leaves the decision constant in both passes, so calibration times
out after 88 clocks.

During the search the writer sends PRBS7 (or PRBS15, by its own control bit 2)
on each of its eight streams, and each received stream has its own checker
seeded from the stream, so the search needs no word alignment. A point takes 21
clocks (4 words of settling, 16 checked and one to decide), and passes only if
every stream received all 16 words without error and saw a 1. Vref rises once a
row and the delay sweeps up and down in turn, so every step moves one code by
one.

The delay line spans 1.1 to 2 UI, so an eye can lie across both ends of the
range. While it scans, the sequencer learns the number of delay codes in one
UI from a passing run and the failing run beside it, each bounded by edges
and at least two codes long (30 to 60 codes are accepted, the latest kept). A
run that touches code 0 or 63 is open. The row whose two end runs are longest
together is joined across one UI when both reach the codes that lie beyond
one UI and leave at least two failing codes, so two separate bits are never
joined, and the joined eye wins when it is longer than the best closed run.
The centre of the chosen eye is then moved one UI earlier wherever the line
reaches it, because every code of delay adds the strobe path's
supply-induced shift and jitter to the sample. Where no UI was learned, the
longest run of the best row is centred. The column of the chosen delay is
then scanned again from Vref 31 to 0 and the centre of its passing codes
taken, so that rows checked before the writer started cannot bias it.

A 16-bit word leaves as two 8-bit groups, so a received word can start at any
of 16 positions. Alignment tries each position of the word 0x358E, which
differs from every rotation of itself, for 4 words, and keeps the first at
which 4 words in a row match. A second burst then finds the first word after
the preamble at that position, so that data bursts can be framed.

The following table gives the training at each corner from the model benches
of run T21-2 (model). The lane bench's own training at each corner in T21-2
gave the same codes and clocks. The delay code moved from 17, 44, 15 and 48
in CI-10, most at ff, where the old search centred the longer piece of an eye
cut by the ends of the range.

======================  ======  ======  =======  ======  =======
Figure                  tt      ss      ss_cold  ff      Limit
======================  ======  ======  =======  ======  =======
Word clocks to done     44,343  44,339  44,339   44,347  100,000
Termination code        28      56      42       9
Vref code               14      14      13       13
Delay code              18      10      14       5
======================  ======  ======  =======  ======  =======

Every case of the logic bench that trained took at most 44,347 clocks, and
the trained phase lay at most 0.025 UI from the centre of the passing phases
(section 12).

The trained Vref and delay codes hold only near the supply at which training
ran. The strobe path (rx_strobe, the delay line and rx_divider) runs on the
unregulated supply, and its delay moves 1.5 to 2.4 % for each % of VDD (strobe
bench at +-2 % of VDD, runs MG-S), while the data reach the slicers with no
such delay, and nothing tracks it after training. At the trained codes 2 % of
VDD moves the odd slicer's sample by 65, 87, 109 and 39 ps at tt, ss, ss_cold
and ff (the model bench's supply term, section 16, run CI-20). Extrapolated
linearly to a move from one end of the supply range (1.71 V) to the other
(1.89 V), five times that, the sample shifts against the data by 0.65, 0.87,
1.09 and 0.39 UI. At tt, ss and ss_cold that is more than half the eye's width
(section 7.1) and puts the sample in the neighbouring bit, and at ff it is more
than the timing margins at 1e-12 without their supply term (0.32 UI early,
0.30 UI late), so codes trained at one end of the range and held at the other
fail. Temperature moves the path too: at 1.71 V training chooses delay code 10
at 105 C (ss) and 14 at 0 C (ss_cold) (run T21-2). A start must therefore be
run again after the supply has moved; the calibration alone (section 3)
follows only the termination. No run here measures how far the supply may
move before the held codes fail.

.. image:: plots/training_ff.png

The training trace shows the pass map of the 2-D search at ff, Vref code
against delay code, drawn one UI past code 63 so that the joined eye shows
whole, with the trained point circled one UI earlier (model, run T21-2).

5. Specification
================

Every row of the locked limits is listed below with its figure at each
corner. The table is generated by ``doc/spec_table.py`` from the sign-off
reports of the run that it names. The lane's rows hold the extracted driver
with every other block simulated from its schematic. The lane prints
``driver_extracted = 1`` when its driver is the extraction, and the project's
row ``extracted_driver`` holds that at every corner. Signoff's own table calls
these rows met on the schematic, because fifteen of the sixteen blocks are
simulated from their schematics.

.. include:: spec_rows.rst

The following table lists the runs quoted in this datasheet.

======  ====================================================  ========  ============================================
Label   Command                                               Revision  Date
======  ====================================================  ========  ============================================
CI-9    ``bash .ci/run``, CI=true and an empty HOME, on a     8191db6   2026-12-20, 14:25 to 14:49 UTC (23.6 minutes
        clean clone                                                     on 8 cores, 152.6 CPU minutes)
CI-10   The same, on the revision of the flow bench, the      13a163c   2026-12-20, 18:31 to 19:09 UTC (37.5 minutes
        error-rate estimate and the isolated calibration                on 8 cores, 235.6 CPU minutes)
        comparator
CI-12   ``taskset -c 0,1 bash .ci/run``, CI=true and an       3cc6316   2026-12-21, 03:07 to 05:01 UTC (113.7 minutes
        empty HOME, on a clean clone pinned to two cores,               on 2 cores, 219.6 CPU minutes)
        with the shorter benches
CI-13   The same pinned to six cores (``taskset -c 2-7``),    5cb8b04   2026-12-21, 03:31 to 04:15 UTC (44.3 minutes
        on the revision that stops the model's DQS                      on 6 cores, 222.2 CPU minutes)
        estimate after a miss
B4-1    ``signoff sim signoff/dq.toml lane --corner ff        3cc6316   2026-12-21, 03:07 to 03:28 UTC
        --at temp=105``, pinned to one core
CI-14   ``taskset -c 0,1 bash .ci/run``, CI=true and an       3cb3c81   2026-12-21, 07:51 to 09:08 UTC (76.8 minutes
        empty HOME, on a clean clone pinned to two cores,               on 2 cores, 149.7 CPU minutes)
        with the lane on the committed parameter sets
B4-2    ``signoff sim signoff/dq.toml lane --corner ff        3cb3c81   2026-12-21, 07:51 to 08:10 UTC
        --at temp=105``, pinned to one core beside CI-14
CI-15   ``taskset -c 0,1 bash .ci/run`` as CI-14, with        364a2ed   2026-12-21, 09:23 to 10:32 UTC (68.6 minutes
        nothing else on the machine                                     on 2 cores, 132.4 CPU minutes)
CI-16   The same, with the merged transmit core bench and     2777b26   2026-12-21, 12:50 to 14:03 UTC (72.1 minutes
        the shorter strobe and capture benches                          on 2 cores, 139.7 CPU minutes)
ST      ``signoff sim signoff/dq.toml strobe`` at ss, its     c5f999c,  2026-12-21, 11:13 to 12:35 UTC
        samples and ff, each pinned to one core, and the      b800a98
        bench's deck run by ngspice with other settings
        (ST-Ref: 1.25 and 2.5 ps references)
CA      ``signoff sim signoff/dq.toml rx_capture`` at each    c5f999c,  2026-12-21, 11:13 to 12:35 UTC
        corner, each pinned to one core (CA-P: old and new    d8ace7e
        side by side), and the bench's deck by ngspice
        with other settings (CA-S)
TX      ``signoff sim signoff/dq.toml tx_core`` and           c5f999c,  2026-12-21, 11:13 to 12:35 UTC
        ``tx_window`` at ss, ss_cold and ff, each pinned      1f78b35,
        to one core, and variants of the merged deck          a0fa980
        (TX-R5: 5 ps references)
MO      ``signoff sim signoff/dq.toml model`` at each         c5f999c,  2026-12-21, 11:20 to 12:40 UTC
        corner, each pinned to one core, and the              d04016f
        characterisation's strobe decks with other windows
        (MO-N) and steps (MO-Conv)
VB      Verilator builds of the model by hand, with the       c5f999c   2026-12-21, 11:20 to 12:50 UTC
        runtime library at -O0 (VB-1) and with clang 14
        (VB-2), pinned to one core
MG      Margin work: the vref (MG-V), slicer with 16          0757ad7,  2026-12-21, 16:46 to 18:29 UTC
        samples (MG-O), strobe (MG-D), strobe at +-2 % VDD    4bd07ef
        (MG-S) and strobe with 8 samples (MG-DM) benches at
        every corner, a vref deck held 400 ns (MG-V400) and
        the model bench with the margins (MG-M3)
TC-S    ``signoff sim signoff/dq.toml termcal --samples 30``  bc0ff6f   2026-12-21, 17:11 to 18:09 UTC
        at each corner and at ss transistors with low
        passives
D4-S    The model bench's slicer sweeps at tt, narrow and     79fcc49   2026-12-21, 17:38 UTC
        wide
MO-CPU  ``signoff sim signoff/dq.toml model`` at each         0757ad7,  2026-12-21, 18:15 to 19:04 UTC
        corner, before and after, side by side                52c1fdd
FT      The flow bench on the new sequencer: the checker      5f53b8a,  2026-12-21, 18:53 to 19:50 UTC
        in series (FT-1), 7,823 cells (FT-2), the join        1c1fd81,
        without registers (FT-3)                              044837f
T21-1   ``signoff sim signoff/dq.toml lane model              404b626   2026-12-21, 20:14 to 20:25 UTC
        calibration logic logic_silent flow --corner
        tt,ss,ss_cold,ff`` on 8 cores
T21-E   ``signoff sim signoff/dq.toml logic``, training on    6d42506   2026-12-21, 20:26 to 20:29 UTC
        the earliest phase
T21-2   ``signoff sim signoff/dq.toml lane model --corner     6d42506   2026-12-21, 20:30 to 20:34 UTC
        tt,ss,ss_cold,ff`` on 8 cores
T21-2F  ``signoff sim signoff/dq.toml flow``                  6d42506   2026-12-21, 20:30 to 20:37 UTC
F21-R   The calibration bench at every corner on a copy with  baff87f   2026-12-21, 20:39 UTC
        the planted fault ``replica_three_units``
CI-18   ``taskset -c 0,1 bash .ci/run``, CI=true and an       691bdaf   2026-12-21, 20:41 to 20:59 UTC (18.3 minutes
        empty HOME, on a clean clone pinned to two cores,               on 2 cores, 33.9 CPU minutes, fast host)
        after the training, model and reset work
CI-19   The same, on the revision whose logic bench reads     c3f69b2   2026-12-21, 21:10 to 21:27 UTC (17.0 minutes
        the parameter sets through the model's reader                   on 2 cores, 31.2 CPU minutes, fast host)
E27-R   An operating point of rx_termcal alone in ngspice,    d4e56cd   2026-12-22, 06:03 UTC
        tt, code 28, ZQ 200 ohm to VDD, VTT 0.9 V, cal_clk
        and cal_swap low; the deck is not committed
CI-20   The same as CI-18, on the revision with the           88db507   2026-12-22, 06:08 to 07:19 UTC (71.0 minutes
        corrected energy, supply and pattern statements                 on 2 cores, 137.9 CPU minutes, slow host)
======  ====================================================  ========  ============================================

CI-19 ended as CI-18 did, with the same rows and figures, 710 unit tests
passed and a CPU sum of the benches of 1,810 s (lanes 407 s, flow 521 s).
CI-20 ended as CI-18 did too, with the same rows and figures, 710 unit tests
passed, on a host as slow as that of CI-17 (section 5.1).

CI-18 ended SIGNOFF OPEN for the slice and SIGNOFF PASS for the driver, with
37 of 42 rows met, every planted fault caught (3 of 3, and the driver's) and
709 unit tests passed, and exited 0. The five rows missed are all open items:
``logic_bench`` with its eight listed calibration misses at three sigma and
the four margin rows (section 16). Its lanes trained to the codes of T21-2
(28/14/18, 56/14/10, 42/13/14 and 9/13/5) and carried 127 PRBS7 bits with no
slicer or demux error, and the model benches found the committed sets within
0.0005 of their tolerances. CI-18 ran on a host some five times faster in
the lanes than that of CI-17, so its CPU figures are not comparable with the
earlier runs' (section 5.1).

CI-16 ended SIGNOFF PASS for both configurations, with 32 of 32 rows, every
planted fault caught and 505 unit tests passed. Its lanes trained to the codes
of CI-14 and carried 127 PRBS7 bits with no slicer or demux error, with the
same eyes (715.9, 592.4, 636.7 and 809.9 mV at tt, ss, ss_cold and ff), and the
model benches found the committed sets within 0.0005 of their tolerances. The
strobe bench's largest step at ss reads 16.22 ps against 16.16 ps, because
its delays are printed to 0.1 ps late in the sweep.

CI-14 ended SIGNOFF PASS for both configurations, with 32 of 32 rows (the new
project row ``params_current`` among them), every planted fault caught and 501
unit tests passed. Its lanes trained to the codes of CI-13 at every corner
(28/14/17, 56/15/44, 42/13/15 and 9/14/48) and carried 127 PRBS7 bits with no
slicer or demux error, and their eyes lie within 0.4 % of CI-10's (715.9
against 717.7 mV at tt). The model benches found the committed sets within
0.0005 of their tolerances at every corner. The flow closed with 0
violations, setup slack +0.294 ns and hold slack +0.159 ns. B4-2 trained at
ff, 1.89 V and 105 C on freshly characterised parameters (no committed set
applies there), its composed strobe table missed its check by 7.58 ps so every
code was simulated, and the lane carried 127 PRBS7 bits with no error at
codes 18/14/43 with an eye of 766.1 mV and 0.913 UI.

CI-13 ended SIGNOFF PASS for both configurations, with every row of the
specification and of the project met (31 of 31), every planted fault caught
and 475 unit tests passed. Its lane figures equal CI-10's within 0.4 % (eye
height at tt 718.2 against 717.7 mV) at the same trained codes, and training
takes the same word clocks at every corner. CI-12 and CI-13 differ in one
model change, which acts only after an estimate of the DQS receiver has
missed its bound (section 11), and the logic bench printed the same 44 case
lines on both revisions.

CI-10 ended SIGNOFF PASS for both configurations. Its figures of the lane and
the model equal CI-9's within a few tenths of a percent (eye height at tt
717.7 against 717.5 mV, the calibration comparator's two new inverter pairs
being the one circuit change), and training takes two word clocks more
(44,343 / 44,335 / 44,339 / 44,343), because the sequencer now decides on
alignment a clock after each word. Figures marked CI-9 below are that run's.

CI does not run the benches that no row uses (tx_driver, term, termcal, vref
and strobe_vref), the strobe bench at tt and ss_cold, the slicer's mismatch
run away from tt, the crossed corners or the channel generator. Their figures
name their command where they are quoted, and the revision and date of those
runs were not recorded.

5.1 Run time
------------

CI may run on a 2-core machine, where it stops at 120 minutes, so the plan
shares 110 CPU minutes out among the benches and asks for at most 75 minutes
on two cores. Every bench prints its CPU seconds, and CI prints them by bench
and corner with their sum (``doc/cpu_table.py``). The following table gives
the CPU seconds of each line of the plan's table in the two-core review run of
the plan (some 20 % high), in run CI-12 before the shorter benches, in run
CI-14 and in run CI-16, each a clean clone pinned to two cores, against the
plan's line.

==============================================  ==========  ======  ======  ======  ======
Benches in CI                                   Review run  CI-12   CI-14   CI-16   Plan
==============================================  ==========  ======  ======  ======  ======
Lane, four corners                              4,780       4,493   2,971   2,987   2,400
Strobe, ff, ss and eight mismatch samples       3,730       2,882   1,707   1,412   700
Model, four corners                             1,430       1,415   1,019   1,036   500
Flow                                            1,975       1,427   845     886     1,100
Logic and logic_silent                          1,208       446     409     428     300
rx_capture, four corners                        1,714       860     675     523     200
tx_core (with tx_window until CI-14)            1,449       939     788     552     300
Slicer, slicer_delay, calibration, driver_hiz   about 300   265     209     198     300
Planted faults, their reruns                    1,777 wall  296     234     242     400
Sum of the benches                                          13,024  8,857   8,264
Whole CI, CPU seconds                           19,317      13,174  8,981   8,384   6,600
Whole CI, minutes on two cores                  171         113.7   76.8    72.1    75
==============================================  ==========  ======  ======  ======  ======

CI-18 ran on revision 691bdaf, pinned to two cores of another host, in 18.3
minutes and 2,034 CPU s, with the benches' sum at 1,965 s: lanes 525, flow
503, model 262, strobe 205, logic and logic_silent 152, tx_core 72,
calibration 63, rx_capture 62, slicer and slicer_delay 17, planted faults
105 s. The same code costs up to three times more on one host than on
another, and the lanes of CI-17 cost 5.4 times those of CI-18, so these
figures are not held against the plan's table, which is set on the slow host
of CI-17. On one host, side by side, the model bench grew by 21 to 35 % with
the falling-edge sweep, the step tables, the comparator's bisection and the
Vref step (runs MO-CPU), the logic bench fell from 218.5 to 202.9 s with 21
more results, logic_silent rose from 29.9 to 37.4 s in its build, and the flow
rose from about 470 to 620 s with the larger logic (runs T21-2F and FT).

CI-20 ran on revision 88db507, pinned to two cores of a host as slow as that
of CI-17 (lanes 2,749 CPU s against 2,814), in 71.0 minutes and 8,274 CPU s,
with the benches' sum at 8,159 s: lanes 2,749, strobe 1,525, model 1,337,
flow 943, tx_core 472, rx_capture 351, logic and logic_silent 343,
calibration 137, slicer and slicer_delay 74, planted faults 226 s. It is
within the plan's 75 minutes by 4 and 28 CPU minutes over its 110 (open item
``ci_cpu``). Against CI-16 the model bench rose from 1,036 to 1,337 s, the
flow from 886 to 943 s and the strobe bench rose from 1,412 to 1,525 s, and
the lanes fell from 2,987 to 2,749 s; the two runs were not made side by side
on one host.

CI-16 ran on revision 2777b26 (12:50 to 14:03 UTC) with nothing else on the
machine and ended SIGNOFF PASS for both configurations, with 32 of 32 rows,
3 of 3 faults and 505 unit tests. It is within the plan's 75 minutes but
29.7 CPU minutes over its 110 (open item ``ci_cpu``). Since CI-14 the tx_core
bench sweeps the streams' arrival in its own PRBS section, so the tx_window
bench and its two runs are gone, the strobe bench holds each code only until
its falling edge has left the last loaded stage, the rx_capture bench saves
only its probes and starts sooner, and the characterisation's transmit run
is 1 ns shorter (design failures, sections 10.25 to 10.28). Run CI-15, on the
code of CI-14, took 68.6 minutes and 7,942 CPU s. The benches that did not
change took within 5 % of their CPU in CI-14 but 17 to 39 % more than in
CI-15 (the lanes 2,987 against 2,971 and 2,550 s), so the machine's speed
moves the whole by that much from run to run. Against converged references,
coarser time steps than those kept move the strobe, capture and transmit
figures beyond what the benches read now (sections 10.25 to 10.27), so the
benches over their lines stand in the open items with the attempts made on
each (section 18). The calibration and logic_silent benches have no line of
their own in the plan's table and are counted with the deck benches and the
logic bench.

6. Channel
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

The channel's loss is plotted in section 17.

7. Lane
=======

The lane bench (``benches/lane.py``) first trains at its corner as the model
bench does (section 11). It builds the model and both slices' logic in
Verilator and trains from reset on the corner's committed parameter set, which
the model bench holds to freshly characterised parameters (row
``params_current``), and it sweeps rx_term's DC table afresh for its
termination figures. Off the four corners (``signoff sim --at``) no committed
set applies, so the lane characterises every block first. It then joins two slices on
transistors by two copies of the channel, one slice writing and the other
reading at the codes that the logic found. The writer's clocks, data streams
and strobe streams come through 50 ohm with 60 ps edges. The lane sends 16
preamble bits, 127 bits of PRBS7 and 17 postamble bits, and compares the
slicer outputs and the eight demux streams with what was sent at the latency
with fewest errors. A run of 127 bits proves no low error rate, and ngspice's
devices are silent in transient.

7.1 Figures
-----------

The following table gives the lane's figures in run T21-2 (extracted driver,
every other block schematic), at the codes that the logic trained on the model
at the same corner.

=====================================  ============  ============  ============  ============  ============
Figure                                 tt            ss            ss_cold       ff            Limit
=====================================  ============  ============  ============  ============  ============
PRBS7 errors at the slicers, 127 bits  0             0             0             0             0
Errors on the eight demux streams      0             0             0             0             0
Eye height at the receiver pad         717 mV        593 mV        632 mV        810 mV        100 mV at ss
Eye width at the receiver pad          0.91 UI       0.94 UI       0.92 UI       0.89 UI       0.40 UI at ss
Eye height at the far pad, model       724 mV        627 mV        658 mV        802 mV
Model against transistors              1.1 %         5.6 %         4.2 %         1.0 %         20 %
Codes, termination / Vref / delay      28/14/18      56/14/10      42/13/14      9/13/5        trained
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
Energy, data bit, lane as built        18.3 pJ       16.1 pJ       16.1 pJ       20.7 pJ       40 pJ at tt
Energy, strobe                         16.8 pJ       14.6 pJ       14.6 pJ       19.2 pJ       reported
=====================================  ============  ============  ============  ============  ============

The eye figures are folded at the pad over the 127 PRBS7 bits at the delay of
largest opening, and the width is taken at the mid-point of that opening. The
agreement is the distance of the model's eye height at the far pad (the same
127 bits at the trained codes) from the transistors', as a share of theirs. The
data energy counts VDD and VTT of both slices as the lane holds them over the
127 bits, transmit clock buffers included, and the strobe figure counts the
strobe's own supplies, its transmitter and the receive divider included
(section 14). The lane holds the writer's read half and the reader's write half
as pad loads only, so the data energy is not that of two whole slices: it
leaves out the writer's calibration replica and Vref ladder and the reader's
transmit clocks (section 14). At ff the code
nearest 55 ohm is code 0, so 55 ohm itself lies just outside the trim range
there.

In earlier CI runs the schematic driver of legs of 240 ohm put 117.7 fF on the
pad at tt, and the lane on it gave eye heights of 773, 652, 690 and 860 mV. The
extracted driver of legs of 320 ohm puts 123.3 fF there, and its weaker legs
cost 6 to 9 % of eye height and save 0.6 pJ/bit at tt.

The odd slicer's demux drives streams 0, 2, 4 and 6 and the even one's streams
1, 3, 5 and 7. With the faster slicer the even demux takes the quadrature
phase of rx_ck500 and the odd one the in-phase edge, so each word holds the
odd slicer's bit ahead of its even partner, and this order keeps every word's
bits in time order. The eye at tt is plotted in section 17.

7.2 Run time
------------

The following table gives the lane bench's CPU seconds in run CI-14 (two
cores). At the four corners the lane trains on the committed parameter set,
so its only characterisation is rx_term's DC table.

==============================  ======  ======  =======  ======  ======
Part                            tt      ss      ss_cold  ff      Plan
==============================  ======  ======  =======  ======  ======
rx_term's DC table              2       3       2        3       90
Model and logic build           31      32      27       33      15
Training                        9       8       8        8       15
Pad AC runs                     8       8       9        10      15
Lane transient, 90 ns           679     520     650      908     465
Whole bench                     733     574     699      966     600
==============================  ======  ======  =======  ======  ======

The transient runs with KLU, device bypass and node and current tolerances of
100 uV and 1 nA. Bypass took 17 % off it at tt and 18 % at ss, and the
tolerances a further 12 % at tt and 17 % at ss, each with every slicer
decision and demux bit on a sent bit unchanged and the eye within 0.4 %
(lane runs X1 to X5, and design failures, section 10.15). The tt transient
took 6,102 time points and 28,135 iterations, and the ff one 6,992 and
34,291. In run CI-13
the whole bench cost 1,213, 1,020, 1,118 and 1,344 CPU s, of which 237 to
259 s were the characterisation that the lane then repeated.

8. Strobe path
==============

The delay line puts its unit loads on every other stage of a 36-stage chain,
with each code line driven by its own inverter, so that neighbouring loads do
not interact and every segment weighs the same. The following table gives its
figures (schematic) from the strobe bench, at ss and ff in run CI-9 and at tt
and ss_cold from ``signoff sim signoff/dq.toml strobe --corner C``. The ratio
of the mean step at ss to that at ff is 1.61 (1.56 on the largest step).

===================  =========  ========  =========  ========  ===========
Figure               tt         ss        ss_cold    ff        Limit
===================  =========  ========  =========  ========  ===========
Range over 64 codes  1.432 UI   1.866 UI  1.792 UI   1.158 UI  1 UI at ff
Largest step         12.54 ps   16.31 ps  15.34 ps   10.44 ps  25 ps at ss
Mean step            11.37 ps   14.81 ps  14.22 ps   9.19 ps
Reversals            0          0         0          0         0 at ss
===================  =========  ========  =========  ========  ===========

Over 8 mismatch samples at ss in run CI-9 the largest step lies between 15.77
and 19.37 ps and no step reverses (rows ``strobe_step_mismatch`` and
``strobe_monotonic_mismatch``). The first delay line reached 27.9 ps in one of
those samples.

The strobe bench (``benches/strobe.sp``) times all 64 codes in one transient
with KLU, device bypass and node and current tolerances of 100 uV and 1 nA.
Each code is set, and 100 ps later one DQS pulse
passes the receiver, the line and the divider's clock buffers. The code holds
until the pulse's falling edge has left n32, the line's last loaded stage, so
the receiver and the buffers overlap with the neighbouring codes, and the
windows are sized from two short runs at codes 0 and 63. Every crossing must
fall inside its own window, and n32 must cross a guard time before the next
code is set, or the deck prints no figure and the rows fail. Its delays lie
within 1.6 ps of those of the former deck, which restarted every code from its
operating point, and its figures at ss and ff equal the former deck's within
0.37 ps in step and 0.002 UI in range (design failures, section 10.4). The
tolerances and the tighter windows moved no delay by more than 1.0 ps and no
mismatch sample's largest step by more than 0.17 ps (section 10.16). The
deck keeps a 10 ps largest time step. Against a converged reference it reads
the delays 5.9 ps off at ss and 10.2 ps off at ff, and the steps 0.44 and
0.61 ps off, and no cheaper setting came as close (section 10.25).

9. Termination, Vref and slicer
===============================

9.1 Termination
---------------

Every termination leg is a pull-up and pull-down pair of poly resistors, so
the pad sees 50 ohm to VDD/2, and its trim switches sit at the rails, where
they have full gate drive. The following table gives the termination's figures
(schematic) from ``signoff sim signoff/dq.toml term --corner tt`` and
``termcal``.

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
Calibration flip code, swap low / high       28 / 28 (49.86 ohm)
===========================================  =========================

The termcal bench decides as the logic does, one decision a 176 ns step with
cal_clk high for 16 ns, and sweeps the code up and down in both swaps. The
following table gives its flip codes (schematic) from ``signoff sim
signoff/dq.toml termcal --corner tt,ss,ss_cold,ff``, each the same rising and
falling, so the comparator shows no hysteresis.

====================================  ======  ======  =======  ======
Figure                                tt      ss      ss_cold  ff
====================================  ======  ======  =======  ======
Flip code, swap low / high            28/28   56/56   41/42    8/8
Mean code, as the logic rounds        28      56      42       8
Termination at the mean code (ohm)    49.86   48.80   49.86    50.69
Code nearest 50 ohm (term bench)      28      51      42       10
Slowest decision after cal_clk (ns)   0.62    0.79    0.84     0.46
====================================  ======  ======  =======  ======

At tt and ss_cold calibration lands on the code nearest 50 ohm. At ss it lands
5 codes above it and at ff 2 below, because the replica is read at 0.75 VDD,
where it weighs the termination's unequal pull-down and pull-up halves twice
(design failures, section 4.5). Both lie within the specification's 45 to
55 ohm.

The termcal bench also bisects the comparator's offset to 0.1 mV in both
swaps, with the logic's timing, and the reference divider's own error. With
30 mismatch samples at each corner (runs TC-S) the offset's sigma is 13.77,
17.40, 12.53 and 13.75 mV at tt, ss, ss_cold and ff (12.53 mV at ss
transistors with low passives), and the reference divider's 3.1 to 3.7 mV,
which the swap does not cancel. Code 63 leaves 8.2 mV beyond the balance at
ss, so one pass sees no flip in 17 of the 30 samples at ss, 10 at ff and 19
at ss transistors with low passives, and none at tt or ss_cold. The logic
clamps such a pass (section 4), but the trim keeps far less than three sigma
in hand (open item ``review_b2``).

9.2 Vref
--------

The following table gives the Vref ladder's figures (schematic) from
``signoff sim signoff/dq.toml vref --corner tt``, with two slicers clocked at
1 GHz as load.

==========================================  ===============================
Figure                                      tt
==========================================  ===============================
Taps 0 / 15 / 16 / 31                       0.538 / 0.888 / 0.912 / 1.262 V
Step                                        23.4 mV
Fixed mid tap                               0.900 V
Ladder current                              111.4 uA
Settling of one step to half a step         12.2 ns
Error 32 ns after a jump from code 31 to 0  77.7 mV (half a step 11.7 mV)
Kickback of two slicers                     2.36 mV (plan 2 mV)
==========================================  ===============================

The low-threshold input pair of the faster slicer raised the kickback from
2.02 to 2.36 mV at tt (2.73 mV at ff). At ss_cold a clocked load leaves the
output 14.8 mV below its tap, so one step does not settle to half a step
within 32 ns there. The training search changes Vref one code at a time.

9.3 Slicer
----------

The slicer is a StrongARM with a low-threshold input and cross pair, every
clocked device on rx_ck, an output equaliser and high-threshold latch
pull-ups. The following table gives its figures (schematic). Clock to output
comes from the slicer_delay bench of run CI-9 (10 mV overdrive, every decision
flipping the latch). The offset over 16 mismatch samples comes from the slicer
bench, at tt in run CI-9 and elsewhere from ``signoff sim``. The capture
errors come from the rx_capture bench of run CI-9 (divider, slicers and
demuxes with PRBS7 at 10 and 300 mV overdrive). The rx_capture bench now
sends both overdrives in one transient of 143 ns (an 8-bit preamble at 10 mV,
127 bits at 10 mV, 127 bits at 300 mV and a trailer) with KLU, bypass and a
15 ps largest step, and averages each overdrive's energy over 16 whole words of its own
record. The slicer bench finds the flip on a coarse ramp of 8 mV a cycle and
reads the offset on a fine ramp of 1 mV a cycle over 12 mV either side of it,
and runs the whole 330 ns ramp when a flip lies within 4 mV of the fine
window's edge. Its 16 offsets at tt and ss lie within 0.44 mV of the whole
ramp's.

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

10. Transmitter
===============

10.1 Driver
-----------

The driver is ten legs of 320 ohm at VTT at tt, each a PMOS pull-up of six
3.21 um fingers and a low-threshold NMOS pull-down of two 2.78 um fingers,
with separate gates. Legs of 240 ohm could not meet the 140 fF limit of the
high-impedance driver once drawn (section 10.2). The following table gives the
driver's figures (extracted driver, schematic predriver and dq_pad) from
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

10.2 Driver layout
------------------

The driver is drawn by ``layout/tx_driver.tcl``, a Magic script on the kit's
device generators (``make layout`` writes ``build/layout/tx_driver.gds``). The
ten legs stand in a row at a pitch of 3.90 um, each PMOS above its NMOS. Each
tap group's gates join on its own piece of a met2 track above the PMOS row
(pull-up) and below the NMOS row (pull-down), and the VDD and VSS straps run
along the top and bottom on their tap rows. The pad bus is 1 um of met3 over
the PMOS drains, reached by a via stack at every drain. Drain metal covers only
the middle of each drain stripe and source metal only the ends of each source
stripe, so pad and supply metal seldom run side by side.

Only capacitance is extracted, so no simulation holds the legs' contact and li
resistance. With the values of the kit's Magic technology file (585 ohm for
each licon on p+ diffusion and 185 ohm on n+), the 63 licons of a PMOS and the
24 of an NMOS would add about 38 ohm to a leg's pull-up and 35 ohm to its
pull-down, about 11 % of 320 ohm, and the li left bare an estimated 3 to 5 ohm
more. Widening the legs to make this up would take the pad capacitance to about
140 fF at ss.

The following table gives the sign-off of the drawn driver (extracted) from
``signoff run signoff/tx_driver.toml`` in run CI-9, which ended SIGNOFF PASS.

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
the li stripes of neighbouring drains and sources included. The planted fault
``driver_leg_drain_open`` leaves leg 0's drains off the pad bus, and LVS
catches it. The layout is plotted in section 17.

10.3 Transmit core
------------------

The following table gives the transmit core's figures (schematic core,
extracted driver) from the tx_core bench of run CI-16. Its PRBS7 section of
160 bits arrives at a new time every word, from 0.3 to 2.2 ns after CK250 in
0.1 ns steps, and a 1100 square, the taps' switch to main-only and a PRBS7
tail follow it.

================================================  =====================  ==========================
Figure                                            Value                  Bench, corners
================================================  =====================  ==========================
Mux input margin to its select window             148 / 138 / 164 ps     tx_core, ss / ss_cold / ff
PRBS7 errors at the mux outputs and the pad       0 in 182 bits          tx_core, ss / ss_cold / ff
Load window, arrival 0.3 to 2.2 ns after CK250    0 errors, 160 bits     tx_core, ss / ss_cold / ff
CK1G to CK1G_B skew at the mux                    5.8 / 4.3 / 5.4 ps     tx_core, ss / ss_cold / ff
Energy of clock buffers and shift to mux          0.91 / 0.87 / 1.09 pJ  tx_core, ss / ss_cold / ff
================================================  =====================  ==========================

The energy is that of the core's own VDD, which feeds clk_buf, tx_shift,
tx_decode, tx_retime and tx_mux. The predrivers and the driver sit on a
supply of their own in that bench. The energy is averaged over the whole
PRBS7 section. Over the former bench's shorter span it reads within 0.07 % of
the former bench's (runs TX-X20 against TX-B1 to TX-B3). The bench solves with
KLU and bypass (node tolerance 100 uV, current tolerance 1 nA) at a 20 ps
largest step and takes the pad delay on edges after the leading words. Against the default solver
every mux margin moved by at most 0.6 ps, the energy by 0.01 % and no judged
bit.

11. Model
=========

The model (``model/``) is real-number SystemVerilog run with the logic in
Verilator. The far pad is the sum of every bit's step through the channel,
each step the change of an equivalent source behind A1's resistance whose
level gives the DC pad voltage of the legs that bit fires. The step tables are
simulated with the termination at the codes nearest 55, 50 and 45 ohm and
interpolated in conductance at the code that the logic calibrated, so the far
pad follows the calibration. DQS takes the same path through its own channel.
Its rising crossings of VTT start the strobe path's rising-edge delay by code
for the even slicer, and its falling crossings the falling-edge delay for the
odd slicer. Each slicer samples after its aperture delay with its offset and a
seeded Gaussian input noise. Vref follows a code change with the ladder's
measured time constant. The calibration comparator compares the ZQ node of the
replica with the mid-point of VDD and VTT, plus its simulated offset, whose
sign follows cal_swap.

Every parameter comes from block simulations at the corner, made by the model
bench (``benches/model.py``, ``dqsim/characterise.py``). Both parsers read
the parameter files by key. ``make model-params`` runs the model bench at each
corner alone and writes its set to ``model/params/`` for the logic and lane
benches only when every other row of that run was met, is an open item or is
a stretch row (``benches/model_params.py``). A set is matched to a corner by
process, supply, temperature, resistor and capacitor corner, and a corner
that matches none trains on fresh parameters. The set of ss transistors with
low passives (``model/params/ss_passives_low.txt``) is written the same way
from the crossed configuration, for the logic bench's calibration cases.
Every model bench run compares its fresh parameters with the committed set of
its corner and prints the largest difference in units of each parameter's
tolerance (``params_drift``), and the project row ``params_current`` holds it
to at most 1 at every corner, so a block change fails the model bench until
the sets are made again.

The comparator's offset sigma over mismatch is not simulated in each run. It
comes from the termcal bench with 30 mismatch samples at each corner (runs
TC-S) and is carried into the sets by their generator as ``cal_sigma_mv``,
for the logic bench's cases at three sigma. Both the slicer's and the
comparator's offsets are bisected to 0.1 mV against the reference just before
the clock edge, and the slicer's narrow and wide sweeps agree within
0.019 mV at tt (run D4-S).

The following table gives the model's figures (model) from the model benches
of run T21-2, with the driver's parameters taken from its extracted netlist.
The committed parameter sets hold the same values within 0.0005 of their
tolerances.

=======================================  ========  ========  ========  ========  ==============
Figure                                   tt        ss        ss_cold   ff        Limit
=======================================  ========  ========  ========  ========  ==============
Training from reset, word clocks         44,343    44,339    44,339    44,347    100,000
Codes, termination / Vref / delay        28/14/18  56/14/10  42/13/14  9/13/5
Eye height at the far pad, preset        724 mV    627 mV    658 mV    802 mV
Eye height at the far pad, main-only     534 mV    430 mV    465 mV    618 mV
Preset gain over main-only               35.7 %    45.8 %    41.7 %    29.7 %    20 % at ss
Isolated bit against transistors         0.15 %    1.51 %    7.71 %    0.83 %
Step table interpolation check           0.34 %    0.25 %    0.42 %    0.28 %    1 %
A1 resistance of the equivalent source   64.1 ohm  78.5 ohm  77.0 ohm  54.6 ohm
Slicer offset                            2.61 mV   1.10 mV   1.18 mV   4.30 mV
Slicer noise, sigma                      5.05 mV   3.83 mV   4.56 mV   3.07 mV
Slicer aperture delay                    28.0 ps   42.8 ps   37.8 ps   13.3 ps
Comparator offset                        0 mV      0.33 mV   0.25 mV   0 mV
Comparator offset sigma, mismatch        13.8 mV   17.4 mV   12.5 mV   13.8 mV
Vref time constant                       22.7 ns   27.8 ns   112.1 ns  10.1 ns
Strobe duty-cycle distortion             30.4 ps   47.7 ps   53.9 ps   25.6 ps
=======================================  ========  ========  ========  ========  ==============

The eye at ss is lower than in CI-14 (634 mV) because the step now follows the
calibrated code 56 (48.8 ohm) rather than the code nearest 50 ohm. The
isolated bit at ss_cold misses the transistors' by 7.71 %, because the
transmitter's latches start in another state under the transient tolerances
of CI-14 (design failures, section 10.14). The step table check predicts the
table at the code nearest 50 ohm from the outer two, and the project row
``step_interpolation`` holds it within 1 %. The Vref time constant is the
time to 63 % after a one-code step with both slicers attached and their clocks
held low, so it leaves out their kickback. The duty-cycle distortion is the
falling-edge delay less the rising-edge delay at the trained code, to rx_ck
and rx_ck_b, and holds rx_divider's 19 to 29 ps of skew between them.

The strobe path's delay by code is composed from 28 simulated codes for each
edge, timed in one transient at a 10 ps largest step with each code held until
its falling edge has left the line's last loaded stage, and checked against
three more. Where a composed table misses a check by more than 5 ps, all 64
codes are simulated, and the bench prints ``strobe_composed`` (0 when it fell
back) and ``strobe_check_ps``. rx_term is swept in 0.1 V steps and the channel
load at 18 points interpolated onto the driver's grid, each checked against
its own error estimate and swept finely where it misses. The model and logic
are built by Verilator at -O1. The model bench prints the CPU seconds of each
of its decks. Run side by side on one host it cost 98.6, 100.0, 102.2 and
88.7 CPU s at tt, ss, ss_cold and ff against 77.4, 82.0, 81.1 and 65.9 s
before the falling edge, the step tables, the comparator and the Vref step
were added (runs MO-CPU).

The DQS receiver of the model finds its crossings on a 50 ps grid. The far pad
cannot change before the next launch, so the scan runs ahead to it, and a
bounded estimate from the recent source changes passes grid points that
cannot show a crossing. Every other point is read exactly, and an estimate
found outside its bound ends estimating for the run.

The slicer noise is referred to the input from a .noise run with the clock
held at the highest DC level at which the precharge still holds both outputs
equal, integrated over a window as long as the aperture delay. It is an
estimate, and a window twice as long gives a sigma smaller by the square root
of two.

12. Logic bench
===============

The logic bench (``benches/logic.py``, ``tb/``) builds both slices and the
lane model in Verilator once, at -O3, and runs its cases one after another on
the committed parameter sets of the four corners and of ss transistors with
low passives. The FIFO phase sweep has its own top (``tb/tb_fifo.sv``), built
beside the lane cases' top. The following table lists the cases. Every case
that trains then sends user words (64, 7 and 200) from the writer and checks
every word at the reader.

===========================================  =====================================================  ==========================
Case                                         Condition                                              Outcome
===========================================  =====================================================  ==========================
train at tt, ss, ss_cold, ff                 Corner's parameter set, then a sweep of the delay      done, centred within
                                             codes under the PRBS check                             0.05 UI
strobe, every corner                         Shift 0.25, 0.5, 0.75 UI, reset delay 16, 32, 48,      done, centred within
                                             then the same sweep                                    0.05 UI
refused_calibration, _search, _alignment     Control written in each phase of train_tt              refused, status bit 6
refused_codes                                Term and delay codes written during the search         refused, codes unchanged
prbs_none, prbs_1, prbs_5, prbs_100          PRBS check at train_tt's codes with 0, 1, 5 and 100    each count exact, read
                                             separated wrong bits                                   twice
errors_cleared                               A write to the errors register                         count 0
cal_only_ss_cold                             Calibration alone after train_ss, on ss_cold's         code 56 to 42, as the
                                             termination tables                                     tables give
cal_offset_plus, _minus, five corners        Comparator offset of plus and minus three sigma        no time-out, the code the
                                                                                                    tables give, no clamp
zq_missing, zq_2k, zq_20                     ZQ resistor missing, 2 kohm, 20 ohm                    calibration time-out
no_passing_point                             Slicer offset -1,500 mV                                search time-out
align_timeout                                Writer silent from the alignment phase                 alignment time-out
rx_late                                      Divider starts one rx_ck250 late                       done
slip_1 to slip_15                            Every other alignment position                         done
turnaround                                   12 bursts of 1 to 250 words, 1 to 300 idle clocks      done
prbs15, main_only                            Pattern PRBS15, writer main-only                       done
offset_plus, offset_minus                    Slicer offset of 22 mV either way                      done
fifo_phase                                   rx_ck250 phase over 8 ns in 25 ps steps                no lost word
silent_sender                                Writer's DQ held low, strobe running                   search time-out
late_sender                                  Writer's DQ held low for 12,000 clocks                 done, codes of train_tt
===========================================  =====================================================  ==========================

The train cases stand for shift 0 with reset delay code 0 and for slip 0.
After training, the centring sweep forces each delay code in turn at the
trained Vref and counts wrong bits under the PRBS check, maps each code to its
sampling phase through the parameter set's rising and falling delay tables,
and finds the centre of the passing phases with the wrap at one UI. The
project row ``training_centre`` holds the largest distance of the trained
phase from that centre at 0.05 UI. rx_late, the slip cases and turnaround
take train_tt's codes instead of searching: the bench forces the reader's
sequencer to alignment 64 clocks into the search, because a slip or a late
divider does not change what the search sees. The calibration cases end once
calibration does, and each code is checked against the one that the set's
tables and the offset give. The bench's synchroniser delays a pointer by
1.5 ns, the flow's bound, so a clock edge within that window of a pointer's
change takes the old value, and the FIFO read from half full dropped no word
at any of the 320 phases.

The following table gives the bench's results from run T21-E. Of its 65
results, the eight calibration cases at three sigma beyond tt fail as listed
misses (open item ``dq:spec:logic_bench``): at ss, ss_cold, ff and ss
transistors with low passives one pass runs out of trim and clamps, though
none times out. The sigma is 17.4 mV at ss against 8.2 mV of range beyond the
balance.

==============================  ==============  ==================  ================
Case                            Offset          Code (plain code)   Outcome
==============================  ==============  ==================  ================
cal_offset, tt                  +-41.3 mV       32 (28)             pass
cal_offset, ss                  +52.5/-51.9 mV  40, 41 (56)         clamped, miss
cal_offset, ss_cold             +37.8/-37.3 mV  40, 40 (42)         clamped, miss
cal_offset, ff                  +-41.3 mV       16, 16 (9)          clamped, miss
cal_offset, ss, low R and C     +37.8/-37.4 mV  14, 14 (6)          clamped, miss
==============================  ==============  ==================  ================

Every case that trained took at most 44,347 clocks, the trained phase lay at
most 0.025 UI from the centre of the passing phases (0.187 UI at ff with the
former search), 3 calibration time-outs were reported, and the reset test in
Icarus left 0 outputs unknown. The bench cost 202.4 CPU s in run T21-E, and
side by side on one host 202.9 s against 218.5 s for its 44 cases before. The
silent-sender case also runs alone as the bench ``logic_silent``, whose row
``silent_sender`` the planted logic fault ``prbs_zero_stream`` breaks, so the
fault reruns one case and not the whole bench.

The project row ``calibrated_termination`` is taken from the calibration bench
(``benches/calibration.py``), which characterises only the corner's
termination, replica, Vref ladder and comparator offset, runs the logic's
calibration alone on the model and prints the code and its resistance at VTT,
only when calibration finished with no time-out. It gives the model bench's
codes and resistances at all four corners (28, 56, 42 and 9; 49.857, 48.804,
49.862 and 50.259 ohm) in about 22 CPU s a corner (run T21-1), and the planted
fault ``replica_three_units`` reruns it in place of the model bench (59.7 ohm
at tt and no figure at ff, run F21-R).

13. Crossed corners
===================

Each block's shortest bench was run once, outside CI, at crossings of the
specification's ranges that the locked corners miss (``make crossed``,
``benches/crossed.toml``). These are fast transistors at 105 C and 1.71 V with
nominal passives, slow transistors with low passives at 1.71 V and 0 C, and
fast transistors with high passives at 1.89 V and 0 C. No row of
``signoff/dq.toml`` failed there. The strobe range at ff and 105 C is 1.391 UI,
the mux margin 200 ps, the capture benches made no error, and the slicer
offset stayed within 11.4 mV (4 samples). Those runs held the schematic driver
of legs of 240 ohm.

The tx_driver and tx_core benches were run again there on the extracted driver
of legs of 320 ohm (``signoff sim benches/crossed.toml tx_driver`` and
``tx_core``). The driver puts 118.1, 128.2 and 117.2 fF on the pad, the mux
margin is 200, 138 and 164 ps, and the transmit core makes no error. The other
benches hold no driver and were not run again. With slow transistors and low
passives the termination's code nearest 50 ohm is 6, six codes from the end of
the trim against the plan's eight, and Vref kickback lies between 2.09 and
2.48 mV at the three crossings.

14. Energy by block
===================

The following table sets the data bit's energy at tt against the plan's budget.
The parts are measured by different benches, and no bench yet splits the
lane's own figure by block.

========================================  =====================  ===================  ===========================  =========================
Part                                      Budget at tt           Figure at tt         Source                       Run
========================================  =====================  ===================  ===========================  =========================
Driver and termination current            7.5 pJ/bit             8.1 pJ/bit for the   schematic                    ``signoff sim``, term, tt
                                                                 termination alone
Predrivers, retiming, mux, decode, shift  2.5 pJ/bit             not run at tt        schematic                    CI-9, tx_core
TX clock buffers                          1.0 pJ/bit             with the row above   schematic                    CI-9, tx_core
Slicers, demux, Vref ladder               1.0 pJ/bit             0.52 pJ/bit and      schematic                    CI-9, rx_capture, and
                                                                 0.10 pJ/bit                                       ``signoff sim``, vref, tt
Data bit in all, lane as built            12 pJ/bit (limit 40)   18.3 pJ/bit          schematic, extracted driver  CI-9, lane
Writer's replica and ladder, not in lane  not budgeted           3.1 and 0.10 pJ/bit  schematic                    E27-R, and
                                                                                                                   ``signoff sim``, vref, tt
Strobe, own supplies                      reported               16.8 pJ/bit          schematic, extracted driver  CI-9, lane
========================================  =====================  ===================  ===========================  =========================

The termination's split legs draw 9.04 mA from VDD at tt (section 9.1), which
alone exceeds the plan's budget for driver and termination together. The
tx_core bench runs only at ss, ss_cold and ff in CI, where the clock buffers
and the core from shift to mux take 0.92, 0.89 and 1.11 pJ/bit, and it counts
no predriver. The rx_capture figure covers both slicers and both demuxes at
10 mV overdrive together with the divider, which the lane counts with the
strobe. The ladder's 111.4 uA gives the 0.10 pJ/bit at 1.8 V and 2 Gb/s.

The lane prints its energy by supply, which the following table gives.

======================  ==================  ============  ============  ============  ============
Supply                  Lane figure         tt            ss            ss_cold       ff
======================  ==================  ============  ============  ============  ============
Writer's VDD            energy_vdd_a_pj     6.55 pJ       5.50 pJ       5.35 pJ       7.73 pJ
Writer's VTT            energy_vtt_a_pj     0.00 pJ       0.00 pJ       0.00 pJ       0.00 pJ
Reader's VDD            energy_vdd_b_pj     11.80 pJ      10.63 pJ      10.74 pJ      13.03 pJ
Reader's VTT            energy_vtt_b_pj     -0.01 pJ      -0.01 pJ      -0.01 pJ      -0.01 pJ
Writer's VDDS           energy_vdds_a_pj    7.41 pJ       6.20 pJ       6.00 pJ       8.86 pJ
Reader's VDDS           energy_vdds_b_pj    9.42 pJ       8.55 pJ       8.56 pJ       10.63 pJ
======================  ==================  ============  ============  ============  ============

The figures are per bit over the 127 bits (schematic, extracted driver, run
CI-10). The writer's VDD carries its whole transmitter, clock buffers,
predrivers and driver current included, and the reader's VDD its termination,
whose split legs draw 8.1 pJ/bit of it at tt, with the slicers, demuxes, Vref
ladder and idle calibration. The VTT supplies deliver almost nothing, because
the termination is split to VDD and VSS.

The lane holds the writer's read half as dq_read_idle (terminations off,
slicers and strobe receiver) and the reader's write half as dq_write_idle
(drivers held off), pad loads only, so these figures leave out the writer's
calibration replica with its ZQ resistor and reference divider and its Vref
ladder, which draw current at all times, and the reader's transmit clocks. At
tt the writer's replica draws 3.43 mA from VDD at code 28, the code that tt
trains to (run E27-R), 3.1 pJ/bit, and its ladder 0.10 pJ/bit, which with the
lane's 18.3 pJ/bit sum to 21.5 pJ/bit for two whole slices less the reader's
transmit clocks, which are not measured in the read role. The limit of 40
pJ/bit holds either way, and the figures at ss, ss_cold and ff leave out the
same currents.

15. Logic implementation
========================

The logic goes through the stock OpenROAD flow on sky130hd (``benches/flow.py``
with the settings under ``flow/``), timed at two corners with a 5 % derate on
cells and nets: slow is ss at 1.60 V and -40 C, the slower of the library's
two ss views at 1.60 V (a chain of the logic's common cells is 11 % slower
there than at 100 C), and fast is ff at 1.95 V and -40 C. The repair holds a
hold margin of 0.1 ns at both. The constraints give clk 8 ns, and ck250 and
rx_ck250 4 ns, with rx_ck250 asynchronous to the other two. The transmit
streams (tx_data, dqs_data and tx_en) leave on ck250 and must reach the slice
between 0.3 and 2.2 ns after CK250 rises, the window in which the tx_core
bench loads every group correctly at ss, ss_cold and ff, so their output delay
against ck250 is at most 1.8 ns and at least -0.3 ns. rx_data is taken from
the demux 0.15 to 0.50 ns after rx_ck250 falls, and the register bus, user
words and peer bus take a quarter of the word period.

rst_n and cal_out are asynchronous. rst_n clears a two-flop reset synchroniser
in each clock domain at once, and each synchroniser's release is timed for
recovery and removal against its own clock. cal_out enters through a two-flop
synchroniser. Both ports carry an 8 ns bound with no clock. The clocks of the
receive side are no longer declared asynchronous: every path between rx_ck250
and clk or ck250 carries a bound of one word period (8 ns) with no clock
latency and no hold check, and the receive FIFO's Gray pointers into their
synchronisers' first flops 1.5 ns, below the 2.0 ns from which the logic
bench's FIFO phase sweep first lost a word. The flow bench counts the
endpoints and start points that no check reaches and prints recovery and
removal slack by corner and clock.

The following table gives the routed block's figures (routed) from the flow
bench of run T21-2F.

=====================================  ==================
Figure                                 Value
=====================================  ==================
Routing DRC violations                 0
Antenna violations                     0
Flow's KLayout DRC items               0
Worst setup slack, slow / fast         +0.126 / +1.132 ns
Worst hold slack, slow / fast          +0.144 / +0.126 ns
Worst recovery slack, slow / fast      +1.736 / +3.236 ns
Worst removal slack, slow / fast       +0.144 / +0.126 ns
Unconstrained endpoints, start points  0 / 0
Cells (well taps included)             7,104
Cell area                              60,342 um2
Utilisation                            47.1 %
Flow bench, wall / CPU                 439 s / 618 s
=====================================  ==================

The block grew from 5,204 cells in CI-10 with the checkers that count each
wrong bit once, the joined eye's bookkeeping and the reset synchronisers. Its
worst setup path is now the FIFO's write pointer into its synchroniser under
the 1.5 ns bound. The stream outputs are held to their window by the setup
and hold rows with the rest of the block. The first routed logic missed setup
by 2.17 ns at the slow corner, and four paths were pipelined to meet it (the
design failures, sections 9 and 11.3). The flow's KLayout deck checks only
its back-end and off-grid rules, and the routed block has no LVS, because the
flow's own LVS fails as installed.

.. image:: plots/flow_dq_logic.png

16. Error-rate estimate and margins
===================================

The model bench estimates the bit error rate and the margins from a
statistical eye at the trained codes. The far pad is the model's own
equation, VTT plus each bit's source level less VTT times the one-UI pulse of
the step table at the calibrated code, with the source level set by the legs
that the bit and its neighbours fire in the programmed preset. Because a level
depends on the bit, the one after it and the two before it, the ISI
distribution is built exactly over every combination of those bits, all
equiprobable and independent, rather than as a plain convolution of cursors.
The far pad rebuilt this way must match the model's own 127-bit record within
0.1 mV (``ber_model_check_mv``).

A bit is read as 1 when the pad less Vref and the slicer's offset, plus
Gaussian input noise, is above zero. The even slicer samples at the DQS rising
crossing plus the rising table's strobe delay at the trained code plus the
slicer's aperture delay, and the odd slicer from the falling crossing through
the falling table, so the strobe path's duty-cycle distortion reaches the odd
sample. The terms of the following table widen the eye's bounds. Random terms
add in quadrature. Deterministic terms move the threshold and the sampling
instant either way, and each margin is the least over the ends of that range.

=================================  =============  ======================================================
Term                               Kind           Source
=================================  =============  ======================================================
Slicer input noise                 random         .noise run of the slicer at the corner
Strobe path jitter                 random         .noise runs of rx_strobe, rx_delay and rx_divider
Transmit jitter, DQ against DQS    random         stated, 5 ps rms
Supply noise                       deterministic  stated, 2 % of VDD peak, slower than the strobe path
Vref error under slicer load       deterministic  vref bench, output less tap 16 and kickback (runs MG-V)
Slicers' offset residual           deterministic  three sigma of half the pair's difference, from the
                                                  slicer bench's mismatch run (runs MG-O)
Strobe edge difference             deterministic  three sigma of the falling less the rising delay over
                                                  the strobe bench's mismatch samples (runs MG-DM)
=================================  =============  ======================================================

Supply noise is taken as a shift of both supplies of one slice, independent
between the two slices. It moves the strobe path's delay by its measured
sensitivity (1.8, 1.9, 2.4 and 1.5 % for each % of VDD at tt, ss, ss_cold and
ff, strobe bench at +-2 % of VDD, runs MG-S) and each level in proportion to
its supply. Training centres only the mean offset of the two slicers, which
share the swept Vref, so each keeps half their difference.

For each slicer the bench prints the time from the sampling instant to the
eye's early and late edges and the voltage from the threshold to the ones and
to the zeros, at 1e-12, and the rows hold the worse slicer's at 0.25 UI and
100 mV. The BER is the mean of the two slicers' error probabilities at the
worst end of the deterministic range, printed for the worse slicer and floored
at 1e-40. Nothing is printed when training did not finish. The following
table gives the figures at each corner (model) from run T21-2.

=================================  ==========  ==========  ==========  ==========  ==========
Figure                             tt          ss          ss_cold     ff          Limit
=================================  ==========  ==========  ==========  ==========  ==========
Margin to the early edge           0.194 UI    0.059 UI    0.030 UI    0.245 UI    0.25 UI
Margin to the late edge            0.157 UI    0.084 UI    0.063 UI    0.226 UI    0.25 UI
Margin above the threshold         154.5 mV    91.1 mV     58.2 mV     238.7 mV    100 mV
Margin below the threshold         141.1 mV    39.9 mV     22.8 mV     185.9 mV    100 mV
log10 BER, worse slicer            -40         -31.0       -20.3       -40         -12
Supply noise, timing (even)        64.0 ps     85.0 ps     106.2 ps    38.1 ps
Supply noise, voltage              26.0 mV     22.3 mV     22.2 mV     28.8 mV
Vref error under load              6.0 mV      8.0 mV      14.8 mV     3.2 mV
Kickback                           2.4 mV      2.0 mV      1.9 mV      2.7 mV
Slicers' offset residual           13.7 mV     13.3 mV     13.0 mV     14.8 mV
Strobe edge difference             14.7 ps     19.9 ps     20.4 ps     9.9 ps
Slicer input noise sigma           5.05 mV     3.83 mV     4.56 mV     3.07 mV
Strobe path jitter sigma           0.57 ps     1.01 ps     0.67 ps     0.47 ps
=================================  ==========  ==========  ==========  ==========  ==========

No margin is met at every corner. Voltage is met at tt and ff, and timing
comes within 0.005 UI at ff. The stated supply noise on the 1.5 to 2.3 ns
strobe path takes the most, 38 to 106 ps a side. Without it the early margin
would be 0.35, 0.22, 0.27 and 0.53 UI at the codes of the earlier training
(run MG-M3). At ss and ss_cold training's Vref lies about one code low,
because the ladder settles during the column scan with a time constant of 28
and 112 ns. The rows stand in the open items with their figures
(``dq:spec:margin_early`` to ``dq:spec:margin_low``, ``margin_supply`` and
``vref_column_bias``). The stretch row ``ber`` (at most -12) is met at every
corner, at -20.3 at ss_cold. The estimate holds only for the noise, jitter
and budgets stated here. The 127 bits of each transistor lane prove no low
error rate.

.. image:: plots/bathtub_ff.png

The bathtub at ff gives both slicers' log10 BER against the sampling phase,
with the trained instant dotted and the deterministic range shaded (model,
run T21-2).

17. Plots
=========

The following table lists the plots of this datasheet and what writes them.
The training trace stands in section 4.

=============================  =====================================================  ========================================
File                           Content                                                Written by
=============================  =====================================================  ========================================
plots/channel_loss.png         Channel loss, ladder against physical model            ``make channel``
plots/eye_tt.png               Eye at the receiver pad, tt (schematic, extracted      lane bench at tt, run T21-2
                               driver)
plots/eye_ss.png               Eye at the receiver pad, ss (schematic, extracted      lane bench at ss, run T21-2
                               driver)
plots/bathtub_ff.png           Bathtub at ff (model estimate)                         model bench at ff, run T21-2
plots/training_ff.png          Pass map of the 2-D search, ff (model)                 model bench at ff, run T21-2
plots/layout_tx_driver.png     Layout of tx_driver                                    ``make layout-plot``
plots/flow_dq_logic.png        Routed logic, metal 1 to 5 (routed)                    flow bench, run T21-2F
=============================  =====================================================  ========================================

The plots marked T21-2 and T21-2F were copied from those runs' folders.
``make lane``, ``make model`` (with ``CORNER=``) and ``make flow-plot`` write
the same files.

.. image:: plots/channel_loss.png

.. image:: plots/eye_tt.png

.. image:: plots/eye_ss.png

.. image:: plots/layout_tx_driver.png

.. image:: plots/flow_dq_logic.png

18. Open items
==============

Every part not yet built and every figure of the plan not met stands in the
list of open items (``signoff/pending``), which CI prints. Rows of the
sign-off that are missed stand there under their own keys, so the slice's
sign-off ends SIGNOFF OPEN, not SIGNOFF PASS, until they are met. The list
holds the following items.

Rows not met:

- ``dq:spec:logic_bench``. Eight cases of the logic bench fail, each a listed
  miss: calibration with the comparator's offset at plus and minus three
  sigma runs out of trim in one pass and clamps, with no time-out, at ss, at
  ss_cold, at ff and at ss transistors with low passives (section 12). Every
  other case passes. The trim's range is circuit work in rx_termcal.
- ``dq:spec:margin_early``, ``dq:spec:margin_late``, ``dq:spec:margin_high``
  and ``dq:spec:margin_low``. The model's margins at 1e-12 miss 0.25 UI and
  100 mV under the stated budgets (section 16), most of all through the
  strobe path's supply sensitivity (``margin_supply``).

Parts not yet built and checks not yet made:

- ``driver_contacts``. The driver's extraction is capacitance only, so its
  legs' contact resistance is not simulated. At the kit's Magic values (585
  ohm a licon on p+, 185 ohm on n+) it adds about 38 ohm to a 320 ohm pull-up
  and 35 ohm to a pull-down, and no other block's contacts are simulated
  either.
- ``model_alignment``. The model's word alignment after the divider's release
  is not compared with the transistor divider and demux. Training finds every
  one of the 16 positions, so the lane does not depend on it.
- ``model_strobe_swing``. The model's strobe delays (strobe_path_ps) are
  characterised with DQS at +-0.35 V about VTT at the far pad, while the
  lane's least far-pad DQS peak is +0.30 V at ss_cold. The lane at the trained
  codes is error-free at every corner, but the model's strobe timing is not
  taken at the smallest swing.

Figures of the plan not met:

- ``driver_pad_cap``. The extracted high-impedance driver puts 123.3 fF on the
  pad at tt against the plan's 90 fF (the specification's 140 fF is met). Legs
  of 320 ohm at VTT need that width, and legs of 240 ohm gave 164 fF.
- ``delay_uniformity``. The largest delay step is 1.10 times the mean at ss
  (16.31 against 14.81 ps) and 1.14 at ff (10.44 against 9.19 ps) against the
  plan's 1.1, because bit 0 is a single unit of one polarity.
- ``termcal_replica``. The calibration replica balances 5 codes above the code
  nearest 50 ohm at ss (code 56 against 51, 48.80 ohm) and 2 below at ff (8
  against 10, 50.69 ohm) in the termcal bench, against the plan's code nearest
  50 ohm. At tt and ss_cold it lands on it. The replica is an exact four-fold
  copy of rx_term, but it is read at 0.75 VDD, where it weighs the
  termination's unequal pull-down and pull-up halves twice (0.95 % at ss), and
  no single code read at one bias can remove that. Separate pull-up and
  pull-down codes calibrated at VTT would, at the cost of a second code
  register and replica.
- ``term_trim_spare``. With ss transistors and low passives at 1.71 V and 0 C
  the code nearest 50 ohm is 6, leaving six codes below it against the plan's
  eight (term bench, crossed corner).
- ``vref_settle_cold``. The model's Vref time constant, from a one-code step
  with the slicers attached, is 112 ns at ss_cold against 23 ns at tt, so one
  step never settles to half a step within the plan's 32 ns there. The vref
  bench's 14.8 mV below tap 16, read 25 to 40 ns after a step, is mostly that
  settling (design failures, section 11.9).
- ``vref_kickback``. Two slicers move the Vref output by 2.36 mV at tt, 2.73
  mV at ff and 2.09 to 2.48 mV at the crossed corners against the plan's 2 mV.
  A larger output capacitor (3.7 pF in place of 2.6 pF) cut it only to 2.19 mV
  at tt and 2.56 mV at ff and stretched the one-step settling at tt from 12.2
  to 19.2 ns (vref bench, tt and ff), so the kick is not set by that capacitor
  alone. The capacitor was kept.
- ``strobe_dcd``. The strobe bench's duty-cycle distortion, receiver and delay
  line together, is 33.3 ps at ss (33.5 ps in CI-10) and up to 57.3 ps over
  its mismatch samples, against the plan's 25 ps for rx_strobe alone, which no
  bench measures on its own. The characterisation, which times the falling
  edge to rx_ck_b, reads 30.4, 47.7, 53.9 and 25.6 ps at tt, ss, ss_cold and
  ff, because rx_divider's rx_ck_b path is 19 to 29 ps slower than its rx_ck
  path. The model carries both edges, so the odd slicer's sample moves with
  it.
- ``model_latency``. The model's far pad crosses VTT 61 to 71 ps after the
  transistors' in the pulse runs, because tx_latency_ps ends at the near pad's
  crossing. DQ and DQS move together, so codes and eye are not affected.
- ``strobe_time_step``. Against a converged reference the strobe bench's
  10 ps step reads the delays 5.9 ps off at ss and 10.2 ps off at ff, and the
  steps from code to code, which its rows judge, 0.44 and 0.61 ps off. No
  cheaper setting came as close (design failures, section 10.25).
- ``strobe_sweep_step``. The characterisation's strobe sweep now times both
  edges at a 10 ps largest step. The former 20 ps sweep read the strobe path
  15 to 41 ps slow against 2 ps steps, and the 10 ps sweep has not been
  compared with that reference (design failures, sections 10.28 and 11.8).
- ``lane_cpu``. The lane bench cost 757, 597, 716 and 918 CPU s at tt, ss,
  ss_cold and ff in run CI-16 against the plan's 600 s a corner with 465 s of
  transient. Device bypass took 17 % off the transient and node and current
  tolerances of 100 uV and 1 nA a further 12 % at tt, and training on the
  committed parameter set took the characterisation out. Plain gmin stepping
  failed at ff, and trtol 14, gear, a longer step and a shorter preamble or
  flush were rejected on accuracy or because a latch or the last word would go
  unjudged.
- ``ci_cpu``, ``strobe_cpu``, ``model_cpu``, ``logic_cpu``, ``capture_cpu``
  and ``txcore_cpu``. The whole run (72.1 minutes and 139.7 CPU minutes on two
  cores in CI-16) and five benches are over their CPU lines of the plan's
  table, though the 75 minutes are met. Section 5.1 gives every bench's figure
  against its line, and the open items give the attempts made on each. Against
  converged references, the cheaper solver settings tried read the strobe,
  capture and transmit figures farther off than the settings kept (design
  failures, sections 10.25 to 10.27).

- ``margin_supply``. The strobe path runs on the unregulated supply and its
  delay moves 1.5 to 2.4 % for each % of VDD, so the stated 2 % of supply noise
  moves the sample by 38 to 106 ps against the data. A static move of the
  supply moves it the same way, and nothing tracks it after training: from one
  end of the 1.71 to 1.89 V range to the other the sample shifts by 0.65, 0.87,
  1.09 and 0.39 UI at tt, ss, ss_cold and ff (five times the model's 2 % term
  at the trained codes, run CI-20, extrapolated linearly), so codes trained at
  one end fail at the other and a start must be run again after the supply has
  moved. How far the supply may move under held codes is not measured. A
  regulated or supply-compensated strobe path is not planned yet.
- ``vref_column_bias``. Training's Vref column is scanned downwards with 4
  words of settling a point, so where the ladder settles slowly the chosen
  Vref lies about one code low (ss and ss_cold).
- ``termcal_reference``. The comparator's reference divider has an error of
  3.1 to 3.7 mV sigma over mismatch that the input swap does not cancel, which
  spreads the calibrated code by about 2.4 codes at tt. The model does not
  carry it.

Findings of the design review not yet built stand under the keys
``review_b2``, ``review_b3``, ``review_b5`` to ``review_b8``, ``review_b12``,
``review_b13``, ``review_b16``, ``review_b17``, ``review_c2``, ``review_c4``
and ``review_c5`` (design review, sections 6 and 7). Of them, review_b2,
review_b5 and review_c2 are built in the logic and the model and stay open
for their circuits, strobe rows and term bench runs.
