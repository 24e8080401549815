#!/usr/bin/env python3
# ==============================================================================
# lane.py   Two slices through the channel on transistors
# ==============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import characterise, eye, lanemodel, prbs, retloss, spice, stim, waves    # noqa: E402

import model    # noqa: E402

# ------------------------------------------------------------------------------
# Timing of the bench
# ------------------------------------------------------------------------------

# Neither end has a word to spare. The receiver first decides preamble bit 2
# to 5, and every demux position must carry a preamble bit before the pattern.
# The word holding the last pattern bit is read 1.6 to 3.6 ns before the stop,
# depending on which DQS edge starts the divider.

UI         = 500e-12
WORD       = 4e-9          # CK250 period, eight bits
T0         = 1.0e-9        # first rising edge of every bench clock
ARRIVAL    = 1.0e-9        # streams change this long after CK250 rising
PREAMBLE   = [1, 0] * 8
POSTAMBLE  = [1, 0] * 8 + [0]
RESET_OFF  = T0 + 9e-9     # divider released once DQS toggles at the far pad
SETTLE     = 9e-9          # after the last word, for the demux to flush
READ_AFTER = 0.95e-9       # slicer output read just before its next decision
TERM_OHM   = 50.0
Z0         = 50.0
LEGS       = {"tap0": 1, "tap2": 1, "tap3": 1}    # programmed preset

LEVELS = ["dq_tx", "dq_slice"]

# Bypass skips a device whose terminals have not moved, which takes about a
# fifth off the transient. Node and current tolerances of 100 uV and 1 nA let
# it skip more, and took another 11 % off at tt and 17 % at ss with the same
# decision on every pattern bit. The operating point keeps the default gmin
# stepping, because ten plain gmin steps were six times faster at tt but found
# no operating point at ff.
TRAN_OPTIONS = "option klu bypass=1 vntol=100u abstol=1n"


CORNER = spice.Corner()
VDD = CORNER.vdd
VTT = VDD / 2
RUN = CORNER.folder
SimulationError = spice.SimulationError


def deck_head(title):
    return CORNER.head(title, [ROOT / "circuits" / (level + ".spice") for level in LEVELS])


def ngspice(name, lines):
    return CORNER.run(name, lines)


def bits_of(code, width):
    return [(code >> k) & 1 for k in range(width)]


def level(bit):
    return f"{VDD if bit else 0.0:.4g}"


# ------------------------------------------------------------------------------
# Netlist of the driver
# ------------------------------------------------------------------------------

def driver_extracted():
    """1 when the netlist's tx_driver differs from its schematic, so it came from the layout."""
    def body(text):
        found = re.search(r"(?ims)^\.subckt tx_driver\b.*?^\.ends\b", text)
        if not found:
            raise SimulationError("the netlist holds no tx_driver")
        lines = [" ".join(line.split("$")[0].split()).lower() for line in found.group(0).splitlines()]
        return [line for line in lines if line and not line.startswith("*")]
    netlist = Path(CORNER.netlist).read_text()
    schematic = (ROOT / "circuits" / "tx_driver.spice").read_text()
    return int(body(netlist) != body(schematic))


# ------------------------------------------------------------------------------
# Lane transient
# ------------------------------------------------------------------------------

def serial_bits():
    pattern = prbs.prbs7(127)
    serial = PREAMBLE + pattern + POSTAMBLE
    if len(serial) % 8:
        raise ValueError("the lane sends whole words")
    return serial, len(PREAMBLE), pattern


def code_pins(code, width):
    return " ".join("hi" if bit else "0" for bit in bits_of(code, width))


def writer():
    """Slice a in write mode: its read half shows only its pad loads."""
    taps = " ".join("hi" if LEGS[tap] else "0" for tap in ("tap0", "tap2", "tap3"))
    data = " ".join(f"a_d{k}" for k in range(8))
    strobe = " ".join(f"a_s{k}" for k in range(8))
    return [f"xa_write a_dq a_dqs vdd_a vdds_a 0 a_ck1g a_ck1g_b a_ck500 a_ck250 {data} {strobe} hi {taps} dq_write",
            "xa_read a_dq a_dqs vdd_a vtt_a vdds_a vtts_a 0 dq_read_idle",
            "xa_pad_dq a_dq vdd_a 0 dq_pad", "xa_pad_dqs a_dqs vdds_a 0 dq_pad"]


def reader(codes):
    """Slice b in read mode: its write half shows only its pad loads."""
    pins = ["b_dq", "b_dqs", "b_zq", "vdd_b", "vtt_b", "vdds_b", "vtts_b", "0", "hi",
            code_pins(codes["term"], 6), code_pins(codes["vref"], 5), code_pins(codes["delay"], 6),
            "hi", "b_div_reset", "b_cal_clk", "b_cal_swap", "b_cal_out"]
    pins += [f"b_rx{k}" for k in range(8)] + ["b_rx_ck250"]
    return ["xb_read " + " ".join(pins) + " dq_read",
            "xb_write b_dq b_dqs vdd_b vdds_b 0 dq_write_idle",
            "xb_pad_dq b_dq vdd_b 0 dq_pad", "xb_pad_dqs b_dqs vdds_b 0 dq_pad"]


def lane(codes):
    serial, first, pattern = serial_bits()
    words = len(serial) // 8
    stop = T0 + words * WORD + SETTLE
    lines = deck_head("lane")
    lines += [".include " + f'"{ROOT / "channel" / "dq_channel.spice"}"']

    # supplies, each measured apart
    lines.append(f"vhi hi 0 {VDD}")
    for side in ("a", "b"):
        lines += [f"vvdd_{side} vdd_{side} 0 {VDD}", f"vvtt_{side} vtt_{side} 0 {VTT}",
                  f"vvdds_{side} vdds_{side} 0 {VDD}", f"vvtts_{side} vtts_{side} 0 {VTT}",
                  f"rzq_{side} {side}_zq vdd_{side} 200",
                  f"vcal_clk_{side} {side}_cal_clk 0 0", f"vcal_swap_{side} {side}_cal_swap 0 0"]

    # writer clocks and streams through 50 ohm
    clocks = {"ck1g": (1e-9, 0.0), "ck1g_b": (1e-9, 0.5e-9), "ck500": (2e-9, 0.0), "ck250": (4e-9, 0.0)}
    for name, (period, shift) in clocks.items():
        count = int(stop / period) + 2
        lines += [f"vs_a_{name} s_a_{name} 0 {stim.pwl_clock(T0 + shift, period, count, 0.0, VDD)}",
                  f"rs_a_{name} s_a_{name} a_{name} 50"]
    for k, stream in enumerate(stim.streams(serial)):
        lines += [f"vs_a_d{k} s_a_d{k} 0 {stim.pwl_bits(stream, T0 + ARRIVAL, WORD, 0.0, VDD)}",
                  f"rs_a_d{k} s_a_d{k} a_d{k} 50"]

    # strobe streams: 1010 over every word sent
    for k, stream in enumerate(stim.streams([1, 0] * (len(serial) // 2))):
        lines += [f"vs_a_s{k} s_a_s{k} 0 {stim.pwl_bits(stream, T0 + ARRIVAL, WORD, 0.0, VDD)}",
                  f"rs_a_s{k} s_a_s{k} a_s{k} 50"]

    lines.append(f"vreset_b b_div_reset 0 pwl(0 {VDD} {RESET_OFF:.4g} {VDD} {RESET_OFF + 100e-12:.4g} 0)")
    lines += writer() + reader(codes)
    lines += ["xch_dq a_dq b_dq dq_channel", "xch_dqs a_dqs b_dqs dq_channel"]

    # energy over the pattern, from its first bit at the driver
    start = T0 + (first // 8) * WORD + 5e-9
    end = start + len(pattern) * UI
    probes = ["v(b_dq)", "v(b_dqs)", "v(xb_read.rx_ck)", "v(xb_read.rx_ck_b)", "v(xb_read.q_even)", "v(xb_read.q_odd)",
              "v(b_rx_ck250)"] + [f"v(b_rx{k})" for k in range(8)]
    supplies = [f"{kind}_{side}" for side in ("a", "b") for kind in ("vdd", "vtt", "vdds", "vtts")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes + [f"i(v{name})" for name in supplies]),
              TRAN_OPTIONS,
              f"tran 10p {stop:.4g} 0 40p", "rusage all"]
    for name in supplies:
        volts = VTT if name.startswith("vtt") else VDD
        lines += [f"let p_{name} = {-volts:.4g} * i(v{name})",
                  f"meas tran e_{name} integ p_{name} from={start:.4g} to={end:.4g}",
                  f'echo "energy {name} $&e_{name}"']
    lines += ["wrdata lane.txt " + " ".join(probes), ".endc"]
    out = ngspice("lane", lines)

    energy = {name: float(value) for name, value in re.findall(r"(?m)^energy (\w+) (\S+)\s*$", out)}
    if sorted(energy) != sorted(supplies):
        raise SimulationError(f"the lane measured energy on {sorted(energy)}, not every supply")
    data = waves.read_wrdata(RUN / "lane.txt", probes)
    return serial, first, pattern, data, energy


def slicer_bits(data):
    """Decisions read late in the cycle that each slicer clock edge starts."""
    times = []
    for clock, output in (("v(xb_read.rx_ck)", "v(xb_read.q_even)"), ("v(xb_read.rx_ck_b)", "v(xb_read.q_odd)")):
        edges = waves.crossings(data["t"], data[clock], VDD / 2, "rise")
        edges = edges[(edges > RESET_OFF) & (edges + READ_AFTER < data["t"][-1])]
        read = edges + READ_AFTER
        times += list(zip(read, waves.bits(data["t"], data[output], read, VDD / 2)))
    return [bit for _, bit in sorted(times)]


def demux_bits(data):
    """The eight streams read on rx_ck250 rising, where the logic takes them."""
    edges = waves.crossings(data["t"], data["v(b_rx_ck250)"], VDD / 2, "rise")
    edges = edges[edges > RESET_OFF]
    serial = []
    for edge in edges:
        serial += [waves.bits(data["t"], data[f"v(b_rx{k})"], [edge], VDD / 2)[0] for k in range(8)]
    return serial


# ------------------------------------------------------------------------------
# Return loss and pad capacitance by block
# ------------------------------------------------------------------------------

def pad_loads(codes, table):
    """AC runs of everything on the receiving DQ pad, whole and block by block."""
    near45, near55 = characterise.nearest(table, 45.0), characterise.nearest(table, 55.0)
    variants = {"cal": codes["term"], "r45": near45, "r55": near55}
    lines = deck_head("receiver pad AC")
    lines += [f"vdd vdd 0 {VDD}", f"vtt vtt 0 {VTT}", f"vhi hi 0 {VDD}", "vlo lo 0 0"]
    blocks = {
        "dq_pad": ["xpad{n} p{n} vdd 0 dq_pad"],
        "tx_driver": ["xpre{n} lo lo lo lo lo lo lo lo lo pg0{n} ng0{n} pg1{n} ng1{n} pg2{n} ng2{n} pg3{n} ng3{n} vdd 0 tx_predrv",
                      "xdrv{n} p{n} pg0{n} ng0{n} pg1{n} ng1{n} pg2{n} ng2{n} pg3{n} ng3{n} vdd 0 tx_driver"],
        "rx_term": ["xterm{n} p{n} vtt hi {code} vdd 0 rx_term"],
        "rx_slicer": ["xse{n} p{n} vtt lo qe{n} qbe{n} vdd 0 rx_slicer", "xso{n} p{n} vtt lo qo{n} qbo{n} vdd 0 rx_slicer"],
    }
    names = []

    def add(node, parts, code):
        code_pins = " ".join("hi" if bit else "lo" for bit in bits_of(code, 6))
        for block in parts:
            lines.extend(line.format(n=node, code=code_pins) for line in blocks[block])
        lines.append(f"iac{node} 0 p{node} dc 0 ac 1")
        # A block without the termination is biased at VTT through 1 kohm, which
        # leaves the imaginary part of its admittance, and so its capacitance,
        # unchanged. A weaker bias leaves the ESD diodes' node singular.
        if "rx_term" not in parts:
            lines.append(f"rbias{node} p{node} vtt 1k")
        names.append(node)

    for name, code in variants.items():
        add(name, list(blocks), code)
    for block in blocks:
        add(block, [block], codes["term"])
    columns = [f"v(p{node})" for node in names]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac lin 201 10e6 2.01e9", "wrdata pad.txt " + " ".join(columns), ".endc"]
    ngspice("pad", lines)

    data = waves.read_wrdata_ac(RUN / "pad.txt", columns)
    freq = data["f"]
    z = {node: data[f"v(p{node})"] for node in names}
    loss = {name: retloss.return_loss_db(freq, z[name], Z0, 2e9) for name in variants}
    caps = {node: retloss.shunt_capacitance(freq, z[node], 1e9) for node in names}
    return loss, caps, variants


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    trained = model.run_model(CORNER, estimate=False)
    if not trained["done"]:
        raise SimulationError(f"training on the model ended with status {trained['status']:#06b}, "
                              "so the lane has no trained codes")
    codes, table = trained["codes"], trained["term_table"]

    loss, caps, variants = pad_loads(codes, table)

    serial, first, pattern, data, energy = lane(codes)
    got = slicer_bits(data)
    errors, lag, compared = prbs.align(pattern, got, range(len(got)))
    streams = demux_bits(data)
    demux_errors, demux_lag, demux_compared = prbs.align(pattern, streams, range(len(streams)))

    starts = [T0 + (n // 8) * WORD + (n % 8) * UI for n in range(first, first + len(pattern))]
    grid = [k * 2e-12 for k in range(int(2e-9 / 2e-12), int(14e-9 / 2e-12))]
    opening = eye.measure(data["t"], data["v(b_dq)"], starts[0], UI, pattern, grid)
    extracted = driver_extracted()
    source = "extracted driver, schematic elsewhere" if extracted else "schematic"
    eye.plot(RUN / "eye.png", data["t"], data["v(b_dq)"], starts[0], UI, opening,
             f"Receiver pad, {CORNER.name}, {len(pattern)} PRBS7 bits ({source})")
    agree = lanemodel.agreement_pct(trained["eye_height_mv"], opening.height * 1e3)

    data_energy = sum(energy[f"{kind}_{side}"] for side in "ab" for kind in ("vdd", "vtt"))
    strobe_energy = sum(energy[f"{kind}_{side}"] for side in "ab" for kind in ("vdds", "vtts"))
    r_vtt, chord_low, chord_high = table[codes["term"]]

    figures = [(f"model_{name}", value) for name, value in trained["figures"] if not name.startswith("cpu_")]
    figures += [
        ("driver_extracted", extracted),
        ("bit_errors", errors), ("demux_errors", demux_errors), ("bits", compared),
        ("slicer_lag", lag), ("demux_lag", demux_lag),
        ("eye_height_mv", opening.height * 1e3), ("eye_width_ui", opening.width_ui),
        ("eye_threshold_mv", opening.threshold * 1e3), ("agree_pct", agree),
        ("term_code", codes["term"]), ("vref_code", codes["vref"]), ("delay_code", codes["delay"]),
        ("term_ohm", r_vtt), ("term_ohm", chord_low), ("term_ohm", chord_high),
        ("term_vtt_ohm", r_vtt), ("term_chord_low_ohm", chord_low), ("term_chord_high_ohm", chord_high),
        ("return_loss_db", loss["cal"][0]), ("return_loss_worst_ghz", loss["cal"][1] / 1e9),
        ("return_loss_45_db", loss["r45"][0]), ("return_loss_55_db", loss["r55"][0]),
        ("term_45_code", variants["r45"]), ("term_55_code", variants["r55"]),
        ("pad_cap_total_ff", caps["cal"] * 1e15),
        ("pad_cap_dq_pad_ff", caps["dq_pad"] * 1e15), ("pad_cap_tx_driver_ff", caps["tx_driver"] * 1e15),
        ("pad_cap_rx_term_ff", caps["rx_term"] * 1e15), ("pad_cap_rx_slicer_ff", caps["rx_slicer"] * 1e15),
        ("energy_pj", data_energy / len(pattern) * 1e12),
        ("energy_vtt_pj", sum(energy[f"vtt_{side}"] for side in "ab") / len(pattern) * 1e12),
        ("strobe_energy_pj", strobe_energy / len(pattern) * 1e12),
    ]
    figures += [(f"energy_{name}_pj", energy[name] / len(pattern) * 1e12) for name in sorted(energy)]
    figures += [(name, value) for name, value in trained["figures"] if name.startswith("cpu_")]
    figures += [(f"cpu_{name}_s", seconds) for name, seconds in CORNER.cpu.items()]
    figures.append(("cpu_s", model.cpu_seconds()))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
