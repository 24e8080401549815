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

The figures below come from runs T21-2 (`signoff sim signoff/dq.toml lane
model --corner tt,ss,ss_cold,ff` on revision 6d42506), T21-2F (the flow bench
on the same revision) and T21-E (the logic bench), made on one 8-core host
after the training, model and reset work. The summing driver is drawn
(`layout/tx_driver.tcl`) and every bench that holds it simulates its
extracted netlist. Every other block is simulated from its schematic. The
lane bench first trains both slices' logic on the real-number model at its
corner, then runs the transistor lane at the codes that the logic found. The
following table gives the main figures, each labelled as the datasheet labels
it.

| Figure                                 | tt        | ss        | ss_cold   | ff        | Limit                | Source                      |
|----------------------------------------|-----------|-----------|-----------|-----------|----------------------|-----------------------------|
| PRBS7 errors at the slicers (127 bits) | 0         | 0         | 0         | 0         | 0                    | schematic, extracted driver |
| Errors on the eight demux streams      | 0         | 0         | 0         | 0         | 0                    | schematic, extracted driver |
| Eye height at the receiver pad         | 717 mV    | 593 mV    | 632 mV    | 810 mV    | 100 mV at ss         | schematic, extracted driver |
| Eye width at the receiver pad          | 0.91 UI   | 0.94 UI   | 0.92 UI   | 0.89 UI   | 0.40 UI at ss        | schematic, extracted driver |
| Model against transistors, eye height  | 1.1 %     | 5.6 %     | 4.2 %     | 1.0 %     | 20 %                 | model, schematic            |
| Termination at VTT, trained code       | 49.86 ohm | 48.80 ohm | 49.86 ohm | 50.26 ohm | 45 to 55 ohm         | schematic, extracted driver |
| Return loss to 2 GHz, trained code     | 17.3 dB   | 17.4 dB   | 17.2 dB   | 17.4 dB   | 15 dB                | schematic, extracted driver |
| High-impedance driver on the pad (CI-10) | 123 fF  | 129 fF    | 128 fF    | 117 fF    | 140 fF               | extracted                   |
| Energy, data bit (lane as built)       | 18.3 pJ   | 16.1 pJ   | 16.1 pJ   | 20.7 pJ   | 40 pJ at tt          | schematic, extracted driver |
| Energy, strobe (own supplies)          | 16.8 pJ   | 14.6 pJ   | 14.6 pJ   | 19.2 pJ   | reported             | schematic, extracted driver |
| Trained codes, term / Vref / delay     | 28/14/18  | 56/14/10  | 42/13/14  | 9/13/5    |                      | model                       |
| Training from reset, word clocks       | 44,343    | 44,339    | 44,339    | 44,347    | 100,000              | model                       |
| Preset gain over main-only             | 35.7 %    | 45.8 %    | 41.7 %    | 29.7 %    | 20 % at ss (stretch) | model                       |
| Margin to the early / late edge        | 0.19 / 0.16 UI | 0.06 / 0.08 UI | 0.03 / 0.06 UI | 0.25 / 0.23 UI | 0.25 UI (project row, missed) | model estimate |
| Margin above / below the threshold     | 154 / 141 mV | 91 / 40 mV | 58 / 23 mV | 239 / 186 mV | 100 mV (project row, missed at ss, ss_cold) | model estimate |
| Estimated BER, log10 (floored at -40)  | -40       | -31.0     | -20.3     | -40       | -12 (stretch)        | model estimate              |
| Lane bench, CPU seconds (transient)    | 195 (160) | 154 (119) | 180 (146) | 235 (199) | 810 (600) at tt      | run time, this host         |

The data-bit energy counts both slices as the lane holds them, with the
writer's read half and the reader's write half as pad loads only. It leaves
out the writer's calibration replica with its ZQ resistor and reference
divider, which draw 3.43 mA from VDD at tt (3.1 pJ/bit, run E27-R), its Vref
ladder (0.10 pJ/bit) and the reader's transmit clocks, which are not measured.
With the first two the figure at tt becomes 21.5 pJ/bit, the reader's transmit
clocks still left out (datasheet section 14).

Training now joins an eye that the delay range cuts at both ends, centres it,
and trains the same phase one UI earlier wherever the line reaches it, so the
trained phase lies within 0.025 UI of the centre of the passing phases at
every corner and strobe shift of the logic bench (run T21-E), against 0.187 UI
at ff before. The margins at 1e-12 carry the strobe's edge difference, the
Vref error under load, the slicers' offsets, 5 ps rms of transmit jitter and
2 % of supply noise, and they miss the project's 0.25 UI and 100 mV: the
strobe path runs 1.5 to 2.3 ns on the unregulated supply, so the supply noise
alone moves the sample by 38 to 106 ps (open items `dq:spec:margin_early` to
`dq:spec:margin_low` and `margin_supply`). For the same reason the trained
Vref and delay codes hold only near the supply at which training ran: moved
from one end of the 1.71 to 1.89 V range to the other, the strobe path shifts
the sample by 0.39 UI at ff to 1.09 UI at ss_cold at the trained codes (the
model's supply term, run CI-20, extrapolated linearly), so a start
must be run again after the supply has moved, and the calibration alone
follows only the termination. Both slices are started with the same mode and
pattern bits, because the writer sends the pattern and uses the mode of its
own control register. The logic bench's eight cases of
calibration at three sigma of comparator offset beyond tt clamp at the end of
the trim, though none times out (open item `dq:spec:logic_bench`), because the
comparator's offset sigma over mismatch is 12.5 to 17.4 mV against 8.2 mV of
range at ss. Until these are met the slice's sign-off ends SIGNOFF OPEN.

The routed logic (stock OpenROAD flow on sky130hd, slow corner ss 1.60 V
-40 C and fast corner ff 1.95 V -40 C, 5 % derate) has a reset synchroniser
in each clock domain, 0 routing, antenna and flow DRC violations, 0
unconstrained endpoints and start points, a worst setup slack of +0.126 ns,
hold +0.126 ns, recovery +1.736 ns and removal +0.126 ns, with 7,104 cells on
60,342 um2 (run T21-2F). The drawn driver's own configuration
(`signoff/tx_driver.toml`) passed with no DRC error in Magic or the kit's
KLayout deck, an LVS match of 20 devices and 11 ports, and its planted fault
caught by LVS. The reset test in Icarus left no output unknown.

![Routed logic](doc/plots/flow_dq_logic.png)

Run CI-18 (`bash .ci/run` with CI=true and an empty HOME, pinned to two cores
with `taskset -c 0,1`, on a clean clone of 691bdaf, 2026-12-21) took 18.3
minutes and 33.9 CPU minutes on a fast host and exited 0, with SIGNOFF OPEN
for the slice (37 of 42 rows met, the five missed all open items: the logic
bench's eight listed calibration misses and the four margin rows), SIGNOFF
PASS for the driver, every planted fault caught and 709 unit tests passed.
Its lanes trained to the codes above and carried 127 PRBS7 bits with no error
at every corner. Run CI-19, the same command on c3f69b2, ended the same way in
17.0 minutes and 31.2 CPU minutes with 710 unit tests passed. Run CI-20, the
same command on 88db507 on a host as slow as that of CI-17, ended the same way
in 71.0 minutes and 137.9 CPU minutes, within the 75 minutes but over the
plan's 110 CPU minutes (open item `ci_cpu`). The datasheet's section 5.1 gives
the CPU by bench.

The datasheet gives every row of the specification with its figure at each
corner and the runs it quotes (section 5, Specification), the figures of each
bench (sections 7 to 13, Lane to Crossed corners), the energy by block
(section 14), the routed logic (section 15), the error-rate estimate with its
noise and jitter (section 16), the plots (section 17) and every open item
(section 18). The design review keeps the test of every finding, and the
design failures every failure met.

## 3 Sign-off

The project's sign-off is the `signoff` command, which the project needs
installed on the machine (it is not part of this repository). Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the
list of open items, `signoff/pending`, which CI prints.

The test command is `make test`: the unit tests of the measurement code, then
the driver's layout (`make layout`) and `signoff run`, whole, on every
configuration in `signoff/`: `signoff/dq.toml` (the slice, kind models) and
`signoff/tx_driver.toml` (the drawn driver, kind analog). CI (`.ci/run`)
checks that ngspice, Verilator, Icarus, Yosys, OpenROAD with
OpenROAD-flow-scripts, Magic, Netgen, KLayout and its Python module, the
sky130A kit and signoff are on the machine, installs Debian's jemalloc
(`libjemalloc2`, which the flow bench preloads into OpenROAD) where it is
missing and the Python packages of `requirements.txt`, runs `make test`, and
prints the CPU seconds of every bench run with their sum
(`doc/cpu_table.py`) and the CPU seconds of the whole run. Every bench prints
its own CPU seconds (`cpu_s`, and its parts where a command bench has
several); a plain ngspice deck reads its process's CPU time from /proc at its
end, because `rusage` gives wall time in this ngspice build. CI may run on a
2-core machine, where it must end within 75 minutes; `taskset -c 0,1 bash
.ci/run` runs it as such a machine does, since signoff takes its worker count
from the CPU affinity.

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
| `flow/`       | Stock OpenROAD flow settings and constraints of the logic         |
| `model/`      | Real-number model of the lane, its parameter sets and testbench   |
| `tb/`         | Reset test and self-checking bench of the logic                   |
| `doc/`        | Datasheet, design review, design failures and plots               |

## 5 Make targets

The following table lists the make targets. `CORNER=` picks another corner for
the one-corner targets.

| Target                  | Runs                                                          |
|-------------------------|---------------------------------------------------------------|
| `make lane`             | The lane at tt, its figures and `doc/plots/eye_tt.png`        |
| `make model`            | The model bench at tt, its training trace and bathtub plots   |
| `make model-params`     | The model's parameter sets of every corner, in `model/params/` |
| `make logic`            | Reset test and self-checking logic bench                      |
| `make logic_silent`     | The silent-sender case alone, the short bench of the logic's fault |
| `make calibration`      | The logic's calibration on the model at tt, with its termination |
| `make logic-lint`       | Verilator lint and Yosys synthesis of the logic               |
| `make flow`             | The logic through the stock OpenROAD flow, slow and fast corners |
| `make flow-plot`        | Runs the flow and writes `doc/plots/flow_dq_logic.png`        |
| `make spec-table RUN=label` | Rewrites `doc/spec_rows.rst` from `build/signoff`'s reports |
| `make strobe`, `slicer`, `slicer_delay` | Strobe delay line, slicer offset and slicer delay benches |
| `make crossed`          | Short benches at crossed corners, outside CI                  |
| `make tx_core`, `rx_capture` | Design-review benches of the transmit core (its load window included) and the capture path |
| `make tx_driver`, `term`, `termcal`, `vref`, `strobe_vref` | Block benches of the driver, termination, calibration, Vref and strobe |
| `make layout`           | Draws the driver into `build/layout/tx_driver.gds` (Magic, batch) |
| `make layout-plot`      | Writes `doc/plots/layout_tx_driver.png` from that GDS (KLayout) |
| `make driver_hiz`       | Pad capacitance of the drawn driver alone, extracted          |
| `make rx_delay`         | Rewrites `circuits/rx_delay.spice` from its generator `circuits/rx_delay.py` |
| `make channel`          | Regenerates `channel/dq_channel.spice` and its loss plot      |
| `make unit`             | Unit tests                                                    |
| `make test`             | Unit tests, then the whole sign-off run of every configuration |

Further documents, under `doc/`, are the datasheet, the design review and the
design failures met.
