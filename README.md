# yanaffedq

yanaffedq is one single-ended DQ bit slice of a DDR4-style memory controller
interface in SKY130 at 1.8 V and 2 Gb/s. Its transmitter is a 4-tap
addition-only feed-forward equaliser (A-FFE) built of inverter segments:
precursor and postcursor taps fire only on transitions and drive toward the
current bit, so pull-up and pull-down never fight. Every block of the data path
is a hand-written SPICE subcircuit on the kit's devices, with half-rate
clocking, and a lane of two slices carries PRBS7 through the project's own
channel model in ngspice.

## 1 Block diagram

The diagram shows the write direction of a lane. Every block named is one file
under `circuits/`.

```
 8 x 250 Mb/s                                                       DQ channel              far slice
 --> tx_shift -> tx_decode -> tx_retime -> tx_mux -> tx_predrv -> tx_driver -> dq_pad ~~~~~ dq_pad -+-> rx_term
                                                                                                    +-> rx_slicer x2 -> rx_demux x2 --> 8 x 250 Mb/s
 1,0 -> tx_shift -> tx_decode -> tx_retime -> tx_mux -> tx_predrv -> tx_driver -> dq_pad ~~~~~ dq_pad -+-> rx_term
                                                       DQS channel                                  +-> rx_strobe -> rx_delay -> rx_divider -> slicer, demux clocks
 clk_buf: CK1G, CK500, CK250 from the bench     rx_vref: swept Vref to slicers, mid tap to rx_strobe     rx_termcal: replica and StrongARM on ZQ
```

## 2 Results

Every figure below is from the schematic (no block is extracted yet, and the
model is not written yet). Unless a row says otherwise it comes from
`signoff run signoff/dq.toml` as CI runs it (`bash .ci/run` on a clean clone),
the lane bench (`benches/lane.py`) at the corner named. The following table
gives the lane's figures.

| Figure                               | tt      | ss      | ss_cold | ff      | Limit          |
|--------------------------------------|---------|---------|---------|---------|----------------|
| PRBS7 errors at the slicers (127 bits) | 0     | 21      | 63      | 0       | 0              |
| Errors on the eight demux streams    | 0       | 21      | 61      | 0       | 0              |
| Eye height at the receiver pad       | 776 mV  | 666 mV  | 694 mV  | 859 mV  | 100 mV at ss   |
| Eye width at the receiver pad        | 0.90 UI | 0.93 UI | 0.92 UI | 0.89 UI | 0.40 UI at ss  |
| Termination at VTT, calibrated code  | 49.86 ohm | 50.12 ohm | 49.86 ohm | 49.83 ohm | 45 to 55 ohm |
| Termination chords to VTT -/+ 0.3 V  | 49.85 / 49.86 | 50.11 / 50.15 | 49.86 / 49.87 | 49.84 / 49.83 | 45 to 55 ohm |
| Return loss to 2 GHz, calibrated code | 17.5 dB | 17.4 dB | 17.4 dB | 17.7 dB | 15 dB          |
| Pad capacitance, whole receiver pad  | 430 fF  | 434 fF  | 436 fF  | 423 fF  | 450 fF at tt (plan) |
| Energy, data bit (VDD and VTT)       | 19.0 pJ | 16.5 pJ | 16.7 pJ | 21.6 pJ | 40 pJ at tt    |
| Energy, strobe (own supplies)        | 17.4 pJ | 15.1 pJ | 15.1 pJ | 20.1 pJ | reported       |
| Codes: termination, Vref, delay      | 28, 15, 24 | 51, 15, 59 | 42, 15, 34 | 10, 15, 47 | by the rule below |

The eye at tt is `doc/plots/eye_tt.png`, written by the lane bench
(`make lane`). The errors at ss and ss_cold come from the slicer, not from the
eye: at ss its decision lands 590 to 680 ps after its clock, and at ss_cold its
output stays high (`doc/failures.rst`, section 4.14).

The following table gives the short benches' figures from the same run.

| Figure                                   | Value                         | Limit            |
|------------------------------------------|-------------------------------|------------------|
| Strobe delay range at ff                 | 1.365 UI                      | 1 UI             |
| Largest strobe delay step at ss          | 21.3 ps (mean 16.5 ps)        | 25 ps            |
| Delay reversals at ss, nominal and 8 mismatch samples | 0              | 0                |
| Slicer offset at tt, 16 mismatch samples | 22.3 mV (mean and 3 sigma)    | 30 mV            |
| TX mux input margin, ss / ss_cold / ff   | 148 / 138 / 165 ps            | 100 ps (project) |
| TX load window sweep, ss and ff          | 0 errors in 160 bits each     | 0 (project)      |

Until the logic trains the slice on the model, the lane computes its codes at
its corner from block simulations by a fixed rule: the termination code is the
one whose resistance at VTT in a DC sweep of rx_term is nearest 50 ohm, the
Vref code is the tap of rx_vref nearest VTT, and the delay code is the one
whose strobe-path delay (DQS pad crossing to rx_ck rising, rx_strobe,
rx_delay and rx_divider loaded by both slicers) lies nearest the middle of a
UI. The lane sends 16 preamble bits, 127 bits of PRBS7 and 17 postamble bits
from one slice to the other through two copies of the channel, and compares
the slicer outputs and the demux streams with what was sent at the latency
with fewest errors. Each slice carries its idle half as the blocks on its
pads. The lane costs 32 to 48 CPU minutes a corner (1,922 s for its 89 ns
transient at tt and 358 s for the strobe-code run), far above the 300 s
budget, and the whole CI run took about 51 minutes on 8 cores.

## 3 Sign-off

The project's sign-off is the `signoff` command, which the project needs
installed on the machine (it is not part of this repository). Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the
list of open items, `signoff/pending`, which CI prints.

The test command is `make test`: the unit tests of the measurement code, then
`signoff run signoff/dq.toml`, whole. CI (`.ci/run`) installs the Python
packages of `requirements.txt` and runs it.

## 4 Layout of the repository

The following table lists the folders.

| Folder        | Contents                                                          |
|---------------|-------------------------------------------------------------------|
| `circuits/`   | Leaf blocks, one subcircuit a file, and the levels above them     |
| `channel/`    | Channel generator (scikit-rf) and the subcircuit it writes         |
| `benches/`    | ngspice decks and Python command benches                          |
| `dqsim/`      | Stimulus, waveform and measurement code of the benches            |
| `tests/`      | Unit tests; `tests/cases/` holds inputs written here              |
| `signoff/`    | Sign-off configuration, locked limits and open items              |
| `doc/`        | Datasheet, design review, design failures and plots               |

## 5 Make targets

The following table lists the make targets. `CORNER=` picks another corner for
the one-corner targets.

| Target                  | Runs                                                          |
|-------------------------|---------------------------------------------------------------|
| `make lane`             | The lane at tt, its figures and `doc/plots/eye_tt.png`        |
| `make strobe`, `slicer` | Strobe delay line and slicer offset benches                   |
| `make tx_core`, `tx_window`, `rx_capture` | Design-review benches of the transmit core and the capture path |
| `make tx_driver`, `term`, `termcal`, `vref`, `strobe_vref` | Block benches of the driver, termination, calibration, Vref and strobe |
| `make channel`          | Regenerates `channel/dq_channel.spice` and its loss plot      |
| `make unit`             | Unit tests                                                    |
| `make test`             | Unit tests, then the whole sign-off run                       |

Further documents are `doc/datasheet.rst`, `doc/design_review.rst` and
`doc/failures.rst`.
