# yanaffedq

yanaffedq is one single-ended DQ bit slice of a DDR4-style memory controller
interface in SKY130 at 1.8 V and 2 Gb/s. Its transmitter is a 4-tap
addition-only feed-forward equaliser (A-FFE) built of inverter segments:
precursor and postcursor taps fire only on transitions and drive toward the
current bit, so pull-up and pull-down never fight. Every block of the data path
is a hand-written SPICE subcircuit on the kit's devices, with half-rate
clocking. The logic of each slice (SystemVerilog) calibrates the termination
and trains the Vref, the strobe delay and the word alignment on a real-number
model of the lane, and a lane of two slices then carries PRBS7 on transistors
through the project's own channel model in ngspice at the codes the logic
found.

## 1 Block diagram

The diagram shows the write direction of a lane. Every block named is one file
under `circuits/`. The logic (`rtl/dq_logic.sv`) sends the eight data and
eight strobe streams and takes the eight received streams on rx_ck250.

```
 8 x 250 Mb/s                                                       DQ channel              far slice
 --> tx_shift -> tx_decode -> tx_retime -> tx_mux -> tx_predrv -> tx_driver -> dq_pad ~~~~~ dq_pad -+-> rx_term
                                                                                                    +-> rx_slicer x2 -> rx_demux x2 --> 8 x 250 Mb/s
 1010 > tx_shift -> tx_decode -> tx_retime -> tx_mux -> tx_predrv -> tx_driver -> dq_pad ~~~~~ dq_pad -+-> rx_term
                                                       DQS channel                                  +-> rx_strobe -> rx_delay -> rx_divider -> slicer, demux clocks
 clk_buf: CK1G, CK500, CK250 from the bench     rx_vref: swept Vref to slicers, mid tap to rx_strobe     rx_termcal: replica and StrongARM on ZQ
```

## 2 Results

The summing driver is drawn (`layout/tx_driver.tcl`) and every bench that
holds it simulates its extracted netlist; every other block is simulated from
its schematic, and each figure below is labelled as extracted, schematic or
model. Unless a row says otherwise a figure comes from `signoff run` as CI runs
it (`bash .ci/run` on a clean clone). The lane bench (`benches/lane.py`) first
trains both slices' logic on the real-number model at its corner, then runs
the transistor lane at the codes the logic found. The following table gives
the lane's figures (extracted driver, schematic elsewhere).

| Figure                                   | tt        | ss        | ss_cold   | ff        | Limit          |
|------------------------------------------|-----------|-----------|-----------|-----------|----------------|
| PRBS7 errors at the slicers (127 bits)   | 0         | 0         | 0         | 0         | 0              |
| Errors on the eight demux streams        | 0         | 0         | 0         | 0         | 0              |
| Eye height at the receiver pad           | 717 mV    | 593 mV    | 635 mV    | 808 mV    | 100 mV at ss   |
| Eye width at the receiver pad            | 0.92 UI   | 0.93 UI   | 0.92 UI   | 0.89 UI   | 0.40 UI at ss  |
| Model against transistors, eye height    | 1.1 %     | 7.1 %     | 3.8 %     | 1.0 %     | 20 %           |
| Trained codes: termination, Vref, delay  | 28, 14, 17 | 56, 15, 44 | 42, 13, 15 | 9, 14, 48 | model       |
| Termination at VTT, trained code         | 49.86 ohm | 48.80 ohm | 49.86 ohm | 50.26 ohm | 45 to 55 ohm   |
| Return loss to 2 GHz, trained code       | 17.3 dB   | 17.4 dB   | 17.2 dB   | 17.4 dB   | 15 dB          |
| Pad capacitance, whole receiver pad      | 439 fF    | 439 fF    | 444 fF    | 434 fF    | 450 fF at tt (plan) |
| Extracted driver on the pad              | 123 fF    | 129 fF    | 128 fF    | 117 fF    | 140 fF         |
| Energy, data bit (VDD and VTT)           | 18.3 pJ   | 16.1 pJ   | 16.1 pJ   | 20.7 pJ   | 40 pJ at tt    |
| Energy, strobe (own supplies)            | 16.8 pJ   | 14.8 pJ   | 14.6 pJ   | 19.5 pJ   | reported       |
| Lane bench, CPU seconds (transient)      | 780 (627) | 632 (463) | 685 (519) | 893 (718) | 810 (600) at tt |

The CPU seconds come from the first of two CI runs of these circuits and
benches. The second gave 810, 622, 689 and 915 s, so they move with the
machine's load, and the lane's transient misses its budget at tt in both. The
two CI runs took 23.5 and 23.6 minutes on 8 cores and 149.4 and 152.6 CPU
minutes, against an aim of 30 minutes and 110 CPU minutes.

The driver is ten legs of 320 ohm at VTT, drawn in a row with each PMOS above
its NMOS and the pad bus on met3. The following table gives its own sign-off
(extracted), from `signoff run signoff/tx_driver.toml`, which ends SIGNOFF
PASS.

| Figure                                           | Value                              | Limit            |
|--------------------------------------------------|------------------------------------|------------------|
| Size                                             | 39.35 x 12.65 um, 497.8 um2        |                  |
| DRC, Magic full rules and the kit's KLayout deck | 0 errors                           | 0                |
| LVS, netgen                                      | 20 devices and 11 ports match      | match            |
| High-impedance pad capacitance, tt / ss / ss_cold / ff | 123.3 / 129.3 / 128.2 / 117.2 fF | 140 fF      |
| Planted fault: leg 0's drains off the pad bus    | caught by LVS                      | caught           |

![Layout of tx_driver](doc/plots/layout_tx_driver.png)

The following table gives the model's figures (model), from the model bench
of the same run.

| Figure                                   | tt        | ss        | ss_cold   | ff        | Limit          |
|------------------------------------------|-----------|-----------|-----------|-----------|----------------|
| Training from reset, word clocks         | 44,341    | 44,333    | 44,337    | 44,341    | 100,000        |
| Eye height at the far pad, preset        | 726 mV    | 635 mV    | 659 mV    | 800 mV    |                |
| Eye height at the far pad, main-only     | 535 mV    | 437 mV    | 465 mV    | 617 mV    |                |
| Preset gain over main-only               | 35.6 %    | 45.2 %    | 41.6 %    | 29.6 %    | 20 % at ss (stretch) |
| Isolated bit against transistors         | 0.97 %    | 1.17 %    | 5.79 %    | 2.20 %    |                |
| Estimated bit error rate                 | not built | not built | not built | not built | 1e-12 (stretch) |

The eye at tt is `doc/plots/eye_tt.png`, written by the lane bench
(`make lane`), and the training trace at tt, the pass map of the 2-D search
with the trained point, is `doc/plots/training_tt.png` (`make model`).

The following table gives the short benches' figures from the same run.

| Figure                                           | Value                              | Limit            |
|--------------------------------------------------|------------------------------------|------------------|
| Slicer clock to output at 10 mV, tt / ss / ss_cold / ff | 165 / 219 / 218 / 133 ps    | 250 ps (project) |
| Slicer offset at tt, 16 mismatch samples         | 20.2 mV (mean and 3 sigma)         | 30 mV            |
| Capture errors at 10 and 300 mV, every corner    | 0                                  | 0 (project)      |
| Strobe delay range at ff                         | 1.158 UI                           | 1 UI             |
| Largest strobe delay step at ss                  | 16.31 ps (mean 14.81 ps)           | 25 ps            |
| Largest step over 8 mismatch samples at ss       | 19.37 ps                           | 25 ps (project)  |
| Delay reversals at ss, nominal and 8 samples     | 0                                  | 0                |
| Termination at the code trained on the model     | 48.80 to 50.26 ohm                 | 45 to 55 ohm (project) |
| TX mux input margin, ss / ss_cold / ff           | 148 / 138 / 164 ps                 | 100 ps (project) |
| TX load window sweep, ss and ff                  | 0 errors in 160 bits each          | 0 (project)      |
| Logic bench (Verilator, model, every corner)     | 0 failures, 3 time-outs reported   | 0, at least 1    |
| Reset test (Icarus)                              | 0 outputs unknown                  | 0                |

The logic bench runs 44 cases on the committed model parameter sets of the
four corners (`model/params/`): training from reset, calibration with the ZQ
resistor missing or far out of range, no passing point, the strobe shifted by
up to 0.75 UI, all 16 alignment positions, turnaround bursts, PRBS15,
main-only, slicer offsets of 3 sigma, rx_ck250's phase swept over 8 ns, and a
silent and a late sender. The datasheet (`doc/datasheet.rst`) gives every
figure with its run, the design review (`doc/design_review.rst`) the test of
every finding, and `doc/failures.rst` every design failure met.

## 3 Sign-off

The project's sign-off is the `signoff` command, which the project needs
installed on the machine (it is not part of this repository). Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the
list of open items, `signoff/pending`, which CI prints.

The test command is `make test`: the unit tests of the measurement code, then
the driver's layout (`make layout`) and `signoff run`, whole, on every
configuration in `signoff/`: `signoff/dq.toml` (the slice, kind models) and
`signoff/tx_driver.toml` (the drawn driver, kind analog). CI (`.ci/run`)
checks that ngspice, Verilator, Icarus, Yosys, Magic, Netgen, KLayout and
signoff are on the machine, installs the Python
packages of `requirements.txt`, runs `make test` and prints the CPU seconds of
the whole run. Every command bench prints its own CPU seconds (`cpu_s` and its
parts); the plain ngspice decks print none, so their cost shows only in the
whole run's figure.

## 4 Layout of the repository

The following table lists the folders.

| Folder        | Contents                                                          |
|---------------|-------------------------------------------------------------------|
| `circuits/`   | Leaf blocks, one subcircuit a file, and the levels above them     |
| `layout/`     | Magic script of the driver's layout and its picture script        |
| `channel/`    | Channel generator (scikit-rf) and the subcircuit it writes         |
| `benches/`    | ngspice decks and Python command benches                          |
| `dqsim/`      | Stimulus, waveform and measurement code of the benches            |
| `tests/`      | Unit tests; `tests/cases/` holds inputs written here              |
| `signoff/`    | Sign-off configuration, locked limits and open items              |
| `rtl/`        | Logic of a slice, synthesisable SystemVerilog                     |
| `model/`      | Real-number model of the lane, its parameter sets and testbench   |
| `tb/`         | Reset test and self-checking bench of the logic                   |
| `doc/`        | Datasheet, design review, design failures and plots               |

## 5 Make targets

The following table lists the make targets. `CORNER=` picks another corner for
the one-corner targets.

| Target                  | Runs                                                          |
|-------------------------|---------------------------------------------------------------|
| `make lane`             | The lane at tt, its figures and `doc/plots/eye_tt.png`        |
| `make model`            | The model bench at tt and `doc/plots/training_tt.png`         |
| `make model-params`     | The model's parameter sets of every corner, in `model/params/` |
| `make logic`            | Reset test and self-checking logic bench                      |
| `make logic-lint`       | Verilator lint and Yosys synthesis of the logic               |
| `make strobe`, `slicer`, `slicer_delay` | Strobe delay line, slicer offset and slicer delay benches |
| `make crossed`          | Short benches at crossed corners, outside CI                  |
| `make tx_core`, `tx_window`, `rx_capture` | Design-review benches of the transmit core and the capture path |
| `make tx_driver`, `term`, `termcal`, `vref`, `strobe_vref` | Block benches of the driver, termination, calibration, Vref and strobe |
| `make layout`           | Draws the driver into `build/layout/tx_driver.gds` (Magic, batch) |
| `make layout-plot`      | Writes `doc/plots/layout_tx_driver.png` from that GDS (KLayout) |
| `make driver_hiz`       | Pad capacitance of the drawn driver alone, extracted          |
| `make rx_delay`         | Rewrites `circuits/rx_delay.spice` from its generator `circuits/rx_delay.py` |
| `make channel`          | Regenerates `channel/dq_channel.spice` and its loss plot      |
| `make unit`             | Unit tests                                                    |
| `make test`             | Unit tests, then the whole sign-off run of every configuration |

Further documents are `doc/datasheet.rst`, `doc/design_review.rst` and
`doc/failures.rst`.
