#!/usr/bin/env python3
# ==============================================================================
# make_channel.py   DQ channel model and its SPICE ladder
# ==============================================================================

import argparse
import functools
import pathlib
import re
import subprocess
import tempfile
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.media import DefinedGammaZ0

HERE   = pathlib.Path(__file__).resolve().parent
OUTPUT = HERE / "dq_channel.spice"

C0    = 299792458.0
MU0   = 4e-7 * np.pi
Z_REF = 50.0

# ------------------------------------------------------------------------------
# Physical channel
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Stripline:
    width:     float    # m
    thickness: float    # m, copper
    near:      float    # m, dielectric to the near plane
    far:       float    # m, dielectric to the far plane
    er:        float    # at 1 GHz
    tand:      float    # at 1 GHz
    roughness: float    # m, rms
    length:    float    # m
    sigma:     float = 5.8e7


# Board: dual stripline, 1/2 oz copper. The far plane lies across the 1 mm
# core of a six-layer 1.6 mm board, so the strip is offset to the near plane.
BOARD_WIDTH     = 75e-6
BOARD_THICKNESS = 17.5e-6
BOARD_FAR       = 1.0e-3
BOARD_ER        = 4.2
BOARD_TAND      = 0.02
BOARD_LENGTH    = 0.30
BOARD_Z0        = 50.0

# Packages: stripline in a build-up substrate, the same for both
PACKAGE_WIDTH     = 15e-6
PACKAGE_THICKNESS = 12e-6
PACKAGE_ER        = 3.3
PACKAGE_TAND      = 0.01
PACKAGE_ROUGHNESS = 0.4e-6
PACKAGE_Z0        = 40.0
CONTROLLER_LENGTH = 10e-3
DRAM_LENGTH       = 8e-3

CONNECTOR_L = 1.6e-9
CONNECTOR_C = 0.5e-12
PAD_C       = 260e-15       # pad plus two ESD diodes, not in the subcircuit

LOSS_TARGET_DB = 6.0
F_LOSS         = 1e9


def z0_air_symmetric(width, thickness, spacing):
    """Stripline impedance in air, after Wheeler, "Transmission-line properties
    of a strip line between parallel planes" (thick-strip formula)."""
    x = thickness / spacing
    n = 2.0 / (1.0 + 2.0 / 3.0 * x / (1.0 - x))
    dw = (spacing - thickness) * x / (np.pi * (1.0 - x)) * (
        1.0 - 0.5 * np.log((x / (2.0 - x)) ** 2
                           + (0.0796 * x / (width / spacing + 1.1 * x)) ** n))
    m = (width + dw) / (spacing - thickness)
    a = 4.0 / (np.pi * m)
    return 30.0 * np.log(1.0 + a * (2.0 * a + np.sqrt((2.0 * a) ** 2 + 6.27)))


def z0_air(width, thickness, near, far):
    """Offset stripline as the parallel combination of two symmetric lines."""
    z_near = z0_air_symmetric(width, thickness, 2 * near + thickness)
    z_far = z0_air_symmetric(width, thickness, 2 * far + thickness)
    return 2 * z_near * z_far / (z_near + z_far)


def permittivity(f, er, tand, f_ref=1e9, m1=4, m2=12):
    """Wideband Debye model through (er, tand) at f_ref, after Djordjevic et al.,
    "Wideband frequency-domain characterization of FR-4 and time-domain causality"."""
    def spread(omega):
        return np.log10((10.0 ** m2 + 1j * omega) / (10.0 ** m1 + 1j * omega))
    at_ref = spread(2 * np.pi * f_ref)
    slope = -er * tand / at_ref.imag
    return er - slope * at_ref.real + slope * spread(2 * np.pi * np.asarray(f))


def surface_factor(line):
    """Incremental inductance rule of Wheeler, "Formulas for the skin effect",
    in ohm/m per ohm/square."""
    step = 1e-9

    def inductance(width, thickness, near, far):
        return z0_air(width, thickness, near, far) / C0

    base = inductance(line.width, line.thickness, line.near, line.far)
    strip = inductance(line.width - 2 * step, line.thickness - 2 * step,
                       line.near + step, line.far + step) - base
    planes = inductance(line.width, line.thickness, line.near + step, line.far + step) - base
    return (strip + planes) / step / MU0


ROUGH_POLES = np.logspace(7, 12, 16)    # Hz, causal roughness branches


def excess_resistance(line, omega):
    """Rough-copper excess over the smooth surface resistance, per metre, after
    Hammerstad and Jensen, "Accurate models for microstrip computer-aided design"."""
    delta = np.sqrt(2.0 / (omega * MU0 * line.sigma))
    rough = 1.0 + 2.0 / np.pi * np.arctan(1.4 * (line.roughness / delta) ** 2)
    return (rough - 1.0) * surface_factor(line) / (line.sigma * delta)


@functools.lru_cache(maxsize=None)
def roughness_branches(line):
    """R||L branches whose resistance follows Hammerstad's factor.

    Hammerstad gives a resistance only. Fitting it with R||L branches supplies
    the matching reactance, so the line model stays causal.
    """
    if line.roughness == 0:
        return ()
    omega = 2 * np.pi * np.logspace(6, 11.5, 300)
    columns = []
    for pole in ROUGH_POLES:
        x = 1j * omega / (2 * np.pi * pole)
        columns.append((x / (1 + x)).real)
    target = excess_resistance(line, omega)
    scale = target + target.max() * 1e-3
    solution, _ = nnls(np.array(columns).T / scale[:, None], target / scale, maxiter=5000)
    return tuple((r, pole) for r, pole in zip(solution, ROUGH_POLES) if r > 0)


def rlgc(line, f):
    """Series impedance and shunt admittance per metre."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    area = surface_factor(line)
    delta = np.sqrt(2.0 / (omega * MU0 * line.sigma))
    surface = (1 + 1j) / (line.sigma * delta)

    # strip faces as a slab, edges and planes as skin only
    u = (1 + 1j) * line.thickness / (2 * delta)
    slab = u / np.tanh(u) / (line.sigma * line.width * line.thickness)
    internal = slab + surface * (area - 1.0 / (2 * line.width))
    for resistance, pole in roughness_branches(line):
        x = 1j * omega / (2 * np.pi * pole)
        internal = internal + resistance * x / (1 + x)

    z_air = z0_air(line.width, line.thickness, line.near, line.far)
    series = 1j * omega * z_air / C0 + internal
    shunt = 1j * omega / (C0 * z_air) * permittivity(f, line.er, line.tand)
    return series, shunt


def impedance(line, f=F_LOSS):
    series, shunt = rlgc(line, np.array([f]))
    return float(np.sqrt(series / shunt)[0].real)


def height_for(z0, width, thickness, er, tand, roughness, far=None):
    """Dielectric height (near plane, or both if far is None) for z0 at 1 GHz."""
    def miss(height):
        line = Stripline(width, thickness, height, height if far is None else far,
                         er, tand, roughness, 1.0)
        return impedance(line) - z0
    return brentq(miss, 2e-6, 1e-3, xtol=1e-9)


def board_line(roughness):
    """Near dielectric on a 5 um grid for BOARD_Z0 with smooth copper."""
    near = height_for(BOARD_Z0, BOARD_WIDTH, BOARD_THICKNESS, BOARD_ER, BOARD_TAND, 0.0, BOARD_FAR)
    return Stripline(BOARD_WIDTH, BOARD_THICKNESS, round(near / 5e-6) * 5e-6, BOARD_FAR,
                     BOARD_ER, BOARD_TAND, roughness, BOARD_LENGTH)


def package_lines():
    height = height_for(PACKAGE_Z0, PACKAGE_WIDTH, PACKAGE_THICKNESS, PACKAGE_ER,
                        PACKAGE_TAND, PACKAGE_ROUGHNESS)
    height = round(height / 1e-6) * 1e-6

    def package(length):
        return Stripline(PACKAGE_WIDTH, PACKAGE_THICKNESS, height, height,
                         PACKAGE_ER, PACKAGE_TAND, PACKAGE_ROUGHNESS, length)
    return package(CONTROLLER_LENGTH), package(DRAM_LENGTH)


def frequency(f):
    """scikit-rf frequency axis, with a DC point moved to 1 kHz."""
    f = np.asarray(f, dtype=float).copy()
    f[f < 1e3] = 1e3
    return skrf.Frequency.from_f(f, unit="Hz")


def line_network(line, axis):
    series, shunt = rlgc(line, axis.f)
    media = DefinedGammaZ0(axis, z0_port=Z_REF, z0=np.sqrt(series / shunt),
                           gamma=np.sqrt(series * shunt))
    return media.line(line.length, "m")


def physical_channel(axis, roughness, pads=False):
    """Controller package, board, connector, DRAM package, from pad a to pad b."""
    media = DefinedGammaZ0(axis, z0_port=Z_REF)
    controller, dram = package_lines()
    half = media.shunt_capacitor(CONNECTOR_C / 2)
    parts = [line_network(controller, axis), line_network(board_line(roughness), axis),
             half, media.inductor(CONNECTOR_L), half, line_network(dram, axis)]
    if pads:
        parts = [media.shunt_capacitor(PAD_C)] + parts + [media.shunt_capacitor(PAD_C)]
    return skrf.network.cascade_list(parts)


def loss_db(network, f=F_LOSS):
    return float(-np.interp(f, network.f, network.s_db[:, 1, 0]))


def tune_roughness(count=40):
    """Board roughness that puts the padded loss at 1 GHz on target, by bisection."""
    axis = frequency([F_LOSS])
    low, high = 0.0, 10e-6
    for _ in range(count):
        middle = 0.5 * (low + high)
        if loss_db(physical_channel(axis, middle, pads=True)) < LOSS_TARGET_DB:
            low = middle
        else:
            high = middle
    return round(0.5 * (low + high) / 0.01e-6) * 0.01e-6


# ------------------------------------------------------------------------------
# Ladder synthesis
# ------------------------------------------------------------------------------

BOARD_POLES   = (0.02e9, 0.15e9, 1e9, 6e9)   # Hz, R||L branches of a board cell
PACKAGE_POLES = (0.1e9, 1e9)                  # Hz, R||L branches of a package
FIT_BAND      = (1e6, 10e9)
BOARD_CELLS   = 3
PACKAGE_CELLS = 3


@dataclass
class PackageFit:
    resistance:  float      # per metre, DC
    inductance:  float      # per metre
    branches:    list       # (R, L) per metre
    capacitance: float      # per metre


def fit_package(line):
    """Foster fit of the series impedance by NNLS, with C at 1 GHz.

    The package dielectric loss (0.02 dB a package at 1 GHz) is left out of
    the ladder to save nodes.
    """
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)
    omega = 2 * np.pi * f
    series, _ = rlgc(line, f)

    resistance = 1.0 / (line.sigma * line.width * line.thickness)
    columns = [1j * omega]
    for pole in PACKAGE_POLES:
        x = 1j * omega / (2 * np.pi * pole)
        columns.append(x / (1 + x))
    basis = np.array(columns).T / np.abs(series)[:, None]
    target = (series - resistance) / np.abs(series)
    solution, _ = nnls(np.vstack([basis.real, basis.imag]), np.concatenate([target.real, target.imag]))
    branches = [(r, r / (2 * np.pi * pole)) for r, pole in zip(solution[1:], PACKAGE_POLES) if r > 0]

    _, shunt = rlgc(line, np.array([F_LOSS]))
    return PackageFit(resistance, solution[0], branches, float((shunt / (2j * np.pi * F_LOSS)).real[0]))


# ------------------------------------------------------------------------------
# Netlist elements
# ------------------------------------------------------------------------------


@dataclass
class Element:
    name:  str
    nodes: tuple
    value: float
    extra: float = 0.0      # delay of a T line


class Builder:
    def __init__(self):
        self.elements = []
        self.groups = []

    def group(self, label):
        self.groups.append((len(self.elements), label))

    def add(self, kind, a, b, value, extra=0.0):
        name = f"{kind}{sum(e.name[0] == kind for e in self.elements) + 1}"
        self.elements.append(Element(name, (a, b), value, extra))

    def series_chain(self, start, end, parts, prefix):
        """Series R, L and R||L parts from start to end, through new nodes."""
        node = start
        for k, part in enumerate(parts):
            after = end if k == len(parts) - 1 else f"{prefix}_{k + 1}"
            if part[0] == "l":
                self.add("l", node, after, part[1])
            elif part[0] == "r":
                self.add("r", node, after, part[1])
            else:
                self.add("r", node, after, part[1])
                self.add("l", node, after, part[2])
            node = after

    def shunt(self, node, capacitance, branches, prefix):
        """C to ground and series R-C branches."""
        self.add("c", node, "0", capacitance)
        for k, (resistance, cap) in enumerate(branches):
            inner = f"{prefix}_d{k + 1}"
            self.add("r", node, inner, resistance)
            self.add("c", inner, "0", cap)


def package_section(builder, start, end, line, fit, label, prefix):
    """Pi cells, with the conductor loss lumped in the middle cell."""
    builder.group(label)
    cell = line.length / PACKAGE_CELLS
    builder.add("c", start, "0", fit.capacitance * cell / 2)
    node = start
    for i in range(PACKAGE_CELLS):
        after = end if i == PACKAGE_CELLS - 1 else f"{prefix}{i + 1}"
        parts = [("l", fit.inductance * cell)]
        if i == PACKAGE_CELLS // 2:
            parts += [("r", fit.resistance * line.length)]
            parts += [("rl", r * line.length, l * line.length) for r, l in fit.branches]
        builder.series_chain(node, after, parts, f"{prefix}{i + 1}")
        builder.add("c", after, "0", fit.capacitance * cell / (2 if i == PACKAGE_CELLS - 1 else 1))
        node = after


def board_section(builder, start, end, board):
    """Symmetric pi cells for the loss, then the T line for the delay."""
    builder.group("board stripline ladder")
    parts = [("l", board.inductance), ("r", board.resistance)]
    parts += [("rl", r, l) for r, l in board.branches]
    duals = [(board.z0 ** 2 / r, l / board.z0 ** 2) for r, l in board.branches]
    capacitance = board.inductance / board.z0 ** 2

    def shunt(node, share, prefix):
        builder.shunt(node, capacitance * share, [(r / share, c * share) for r, c in duals], prefix)

    shunt(start, 0.5, "line0")
    node = start
    for i in range(BOARD_CELLS):
        after = f"line{i + 1}"
        builder.series_chain(node, after, parts, f"line{i + 1}")
        shunt(after, 0.5 if i == BOARD_CELLS - 1 else 1.0, f"line{i + 1}")
        node = after
    builder.group("board delay")
    builder.add("t", node, end, board.z0, board.delay)


def connector_section(builder, start, end):
    builder.group("DIMM connector")
    builder.add("c", start, "0", CONNECTOR_C / 2)
    builder.add("l", start, end, CONNECTOR_L)
    builder.add("c", end, "0", CONNECTOR_C / 2)


# ------------------------------------------------------------------------------
# Board cells
# ------------------------------------------------------------------------------


@dataclass
class BoardCells:
    z0:         float
    delay:      float
    inductance: float
    resistance: float
    branches:   list        # (R, L) of parallel branches, per cell
    error:      float


def cell_chain(cells, omega):
    """ABCD of the board cells and T line."""
    series = cells.resistance + 1j * omega * cells.inductance
    shunt = 1j * omega * cells.inductance / cells.z0 ** 2
    for r, l in cells.branches:
        series = series + 1j * omega * l * r / (r + 1j * omega * l)
        shunt = shunt + 1.0 / (cells.z0 ** 2 / r + cells.z0 ** 2 / (1j * omega * l))
    one = np.ones_like(omega, dtype=complex)
    zero = np.zeros_like(omega, dtype=complex)
    half = np.array([[one, zero], [shunt / 2, one]]).transpose(2, 0, 1)
    middle = np.array([[one, series], [zero, one]]).transpose(2, 0, 1)
    chain = np.linalg.matrix_power(half @ middle @ half, BOARD_CELLS)
    theta = omega * cells.delay
    line = np.array([[np.cos(theta), 1j * cells.z0 * np.sin(theta)],
                     [1j * np.sin(theta) / cells.z0, np.cos(theta)]]).transpose(2, 0, 1)
    return chain @ line


def fit_board(line, count=41):
    """Cell branches from the delay-removed S21 of the board line, by NNLS.

    A cell whose shunt branches are the duals of its series branches stays
    near z0 at every frequency, so N cells pass about exp(-N Z / z0). The T
    line delay is searched over a fixed grid, and the grid point whose cells
    best match the board line is kept.
    """
    f = np.linspace(FIT_BAND[0], FIT_BAND[1], 2000)
    omega = 2 * np.pi * f
    s21 = line_network(line, frequency(f)).s[:, 1, 0]
    exponent = -np.log(np.abs(s21)) - 1j * np.unwrap(np.angle(s21))
    z0 = impedance(line)

    # weights even out the linear grid per decade below 100 MHz
    weight = np.abs(s21) * np.sqrt(np.maximum(1.0, 1e8 / f))

    # DC resistance is held at its physical value
    resistance = line.length / (line.sigma * line.width * line.thickness) / BOARD_CELLS
    columns = [1j * omega]
    for pole in BOARD_POLES:
        x = 1j * omega / (2 * np.pi * pole)
        columns.append(x / (1 + x))
    basis = np.array(columns).T * weight[:, None]
    stacked = np.vstack([basis.real, basis.imag])

    high = -np.unwrap(np.angle(s21))[-1] / omega[-1]
    best = None
    for delay in np.linspace(high - 0.4e-9, high, count):
        # the series resistor has no shunt dual, so it loses R / 2 z0, not R / z0
        target = ((exponent - 1j * omega * delay) * z0 / BOARD_CELLS - resistance / 2) * weight
        solution, _ = nnls(stacked, np.concatenate([target.real, target.imag]), maxiter=5000)
        branches = [(r, r / (2 * np.pi * pole)) for r, pole in zip(solution[1:], BOARD_POLES) if r > 0]
        cells = BoardCells(z0, delay, solution[0], resistance, branches, 0.0)
        model = skrf.network.a2s(cell_chain(cells, omega), Z_REF)[:, 1, 0]
        cells.error = float(np.max(np.abs(model - s21)))
        if best is None or cells.error < best.error:
            best = cells
    return best


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------


def synthesize(roughness):
    board = board_line(roughness)
    controller, dram = package_lines()
    package_fit = fit_package(controller)
    cells = fit_board(board)

    builder = Builder()
    package_section(builder, "a", "pkg_a", controller, package_fit, "controller package", "pa")
    board_section(builder, "pkg_a", "dimm", cells)
    connector_section(builder, "dimm", "pkg_b")
    package_section(builder, "pkg_b", "b", dram, package_fit, "DRAM package", "pb")
    return builder


SUFFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k")]


def engineering(value):
    for scale, suffix in reversed(SUFFIXES):
        if abs(value) >= scale:
            return f"{value / scale:.5g}{suffix}"
    return f"{value / 1e-15:.5g}f"


NOTES = {
    "board stripline ladder": [
        "* Every shunt R-C branch is the dual of a series R||L branch about z0, so",
        "* the pi cells stay near z0 and carry the loss and the dispersion."],
    "board delay": [
        "* The fixed part of the board delay sits in a lossless line, because a",
        "* ladder fine enough for 2 ns would need hundreds of nodes."],
}


def netlist_text(roughness):
    builder = synthesize(roughness)
    lines = ["* Generated by make_channel.py. Do not edit, run the generator instead.",
             "* " + "=" * 78,
             "* dq_channel.spice   DQ channel, pad to pad, pads excluded",
             "* " + "=" * 78,
             "",
             ".subckt dq_channel a b"]
    labels = dict(builder.groups)
    for index, element in enumerate(builder.elements):
        if index in labels:
            lines.append("")
            lines.append(f"* {labels[index]}")
            lines += NOTES.get(labels[index], [])
        a, b = element.nodes
        if element.name[0] == "t":
            lines.append(f"{element.name:<6} {a:<9} 0 {b:<9} 0 z0={element.value:.4g} "
                         f"td={engineering(element.extra)}s rel=10")
        else:
            lines.append(f"{element.name:<6} {a:<9} {b:<9} {engineering(element.value)}")
    lines += ["", ".ends dq_channel", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Netlist reader and nodal analysis
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subcircuit(text, name="dq_channel"):
    """Elements and ports of one R, L, C and T subcircuit."""
    body, ports = None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 4 or words[1] != name:
                raise ValueError(f"line {number}: no subcircuit {name} with two ports")
            ports, body = tuple(words[2:]), []
            continue
        if words[0] == ".ends":
            if body is None:
                raise ValueError(f"line {number}: .ends without .subckt")
            if len(ports) != 2:
                raise ValueError(f"{name} has {len(ports)} ports, not two")
            return ports, body
        if body is None:
            raise ValueError(f"line {number}: element outside the subcircuit")
        kind = words[0][0]
        if kind in "rlc":
            if len(words) != 4:
                raise ValueError(f"line {number}: {words[0]} needs two nodes and a value")
            value = spice_number(words[3])
            if value <= 0:
                raise ValueError(f"line {number}: {words[0]} is not positive")
            body.append(Element(words[0], (words[1], words[2]), value))
        elif kind == "t":
            options = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if len(words) < 7 or "z0" not in options or "td" not in options or words[2] != "0" or words[4] != "0":
                raise ValueError(f"line {number}: T line needs a b-referenced pair, z0 and td")
            body.append(Element(words[0], (words[1], words[3]), spice_number(options["z0"]),
                                spice_number(options["td"])))
        else:
            raise ValueError(f"line {number}: unknown element {words[0]}")
    raise ValueError(f"no complete subcircuit {name}")


def load_subcircuit(path, name="dq_channel"):
    return read_subcircuit(pathlib.Path(path).read_text(), name)


def s_parameters(elements, f, ports=("a", "b"), chunk=256):
    """Two-port S-parameters (50 ohm) of an R, L, C, T netlist by nodal analysis."""
    nodes = sorted({n for e in elements for n in e.nodes if n != "0"} | set(ports))
    index = {n: i for i, n in enumerate(nodes)}
    extras = [e for e in elements if e.name[0] in "lt"]
    size = len(nodes) + sum(1 if e.name[0] == "l" else 2 for e in extras)
    f = np.asarray(f, dtype=float)
    result = np.empty((len(f), 2, 2), dtype=complex)

    for begin in range(0, len(f), chunk):
        omega = 2 * np.pi * f[begin:begin + chunk]
        count = len(omega)
        matrix = np.zeros((count, size, size), dtype=complex)

        def stamp(a, b, y):
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p != "0" and q != "0":
                    matrix[:, index[p], index[q]] += sign * y

        def touch(node, column, value):
            if node != "0":
                matrix[:, index[node], column] += value
                matrix[:, column, index[node]] += value

        row = len(nodes)
        for e in elements:
            a, b = e.nodes
            kind = e.name[0]
            if kind == "r":
                stamp(a, b, 1.0 / e.value)
            elif kind == "c":
                stamp(a, b, 1j * omega * e.value)
            elif kind == "l":
                # branch current i: v(a) - v(b) - jwL i = 0
                touch(a, row, 1.0)
                if b != "0":
                    matrix[:, index[b], row] -= 1.0
                    matrix[:, row, index[b]] -= 1.0
                matrix[:, row, row] = -1j * omega * e.value
                row += 1
            else:
                # currents i1 into a, i2 into b, lossless ABCD in implicit form
                theta = omega * e.extra
                first, second = row, row + 1
                if a != "0":
                    matrix[:, index[a], first] += 1.0
                    matrix[:, first, index[a]] += 1.0
                if b != "0":
                    matrix[:, index[b], second] += 1.0
                    matrix[:, first, index[b]] += -np.cos(theta)
                    matrix[:, second, index[b]] += -1j * np.sin(theta) / e.value
                matrix[:, first, second] += 1j * e.value * np.sin(theta)
                matrix[:, second, first] += 1.0
                matrix[:, second, second] += np.cos(theta)
                row += 2

        for port in ports:
            stamp(port, "0", 1.0 / Z_REF)
        drive = np.zeros((count, size, 2), dtype=complex)
        for k, port in enumerate(ports):
            drive[:, index[port], k] = 2.0 / Z_REF       # 2 V behind 50 ohm
        volts = np.linalg.solve(matrix, drive)
        v = volts[:, [index[p] for p in ports], :]
        result[begin:begin + count] = v - np.eye(2)[None]
    return result


def network_of(elements, f):
    return skrf.Network(frequency=frequency(f), s=s_parameters(elements, f), z0=Z_REF)


def with_pads(network):
    pad = DefinedGammaZ0(network.frequency, z0_port=Z_REF).shunt_capacitor(PAD_C)
    return pad ** network ** pad


def node_count(elements):
    return len({n for e in elements for n in e.nodes} - {"0", "a", "b"})


# ------------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------------

STEP       = 2e-12
POINTS     = 16384
PULSE_T0   = 1e-9
PULSE_EDGE = 100e-12        # linear 0 to 100 %, 60 ps from 20 to 80 %
PULSE_UI   = 500e-12


def source_wave(t, width=PULSE_UI):
    """EMF of the bench source: one UI between 50 % points, 1 V high."""
    rise = np.clip((t - PULSE_T0) / PULSE_EDGE, 0, 1)
    fall = np.clip((t - PULSE_T0 - width) / PULSE_EDGE, 0, 1)
    return rise - fall


def received(s21, width=PULSE_UI):
    """Far-end voltage into 50 ohm for the source wave through a network."""
    t = np.arange(POINTS) * STEP
    spectrum = np.fft.rfft(source_wave(t, width))
    return t, np.fft.irfft(0.5 * s21 * spectrum, POINTS)


def fft_axis():
    return np.fft.rfftfreq(POINTS, STEP)


def flight_time(s21):
    """Delay between the 50 % points of a long step at the source and at the far end."""
    t, far = received(s21, width=20e-9)
    final = far[np.searchsorted(t, PULSE_T0 + 18e-9)]
    crossing = t[np.argmax(far > 0.5 * final)]
    return crossing - (PULSE_T0 + 0.5 * PULSE_EDGE)


def _ngspice(deck, data):
    """Run a deck and read the table it writes; a failed run raises."""
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed:\n{run.stdout}\n{run.stderr}")
    return np.loadtxt(data)


def ngspice_pulse(netlist_path, workdir, stop=20e-9):
    """Far-end pulse of the subcircuit in an ngspice transient run."""
    deck = pathlib.Path(workdir) / "channel_pulse.sp"
    data = pathlib.Path(workdir) / "channel_pulse.txt"
    deck.write_text(f"""channel pulse response
.include {netlist_path}
vsrc src 0 pwl(0 0 {PULSE_T0:g} 0 {PULSE_T0 + PULSE_EDGE:g} 1 {PULSE_T0 + PULSE_UI:g} 1 {PULSE_T0 + PULSE_UI + PULSE_EDGE:g} 0)
rsrc src a 50
xchannel a b dq_channel
rload b 0 50
.control
set num_threads=1
tran 1p {stop:g} 0 1p
linearize v(b)
wrdata {data} v(b)
quit
.endc
.end
""")
    table = _ngspice(deck, data)
    return table[:, 0], table[:, 1]


def ngspice_loss(netlist_path, workdir, f=F_LOSS, pads=True):
    """|S21| in dB of the subcircuit between 50 ohm ports from an ngspice AC run."""
    deck = pathlib.Path(workdir) / "channel_ac.sp"
    data = pathlib.Path(workdir) / "channel_ac.txt"
    pad = f"cpad_a a 0 {PAD_C:g}\ncpad_b b 0 {PAD_C:g}" if pads else ""
    deck.write_text(f"""channel loss
.include {netlist_path}
vsrc src 0 dc 0 ac 2
rsrc src a 50
xchannel a b dq_channel
rload b 0 50
{pad}
.control
set num_threads=1
ac lin 1 {f:g} {f:g}
wrdata {data} vm(b)
quit
.endc
.end
""")
    table = np.atleast_2d(_ngspice(deck, data))
    return float(-20 * np.log10(table[0, 1]))


def pulse_error(t_spice, v_spice, t_reference, v_reference, stop=20e-9):
    """Largest difference as a fraction of the reference peak, both on one time axis."""
    keep = t_reference <= stop
    difference = np.interp(t_reference[keep], t_spice, v_spice) - v_reference[keep]
    return float(np.max(np.abs(difference)) / np.max(np.abs(v_reference[keep])))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def plot(path, roughness, elements):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 5e9, 500)
    bare = physical_channel(frequency(f), roughness)
    padded = physical_channel(frequency(f), roughness, pads=True)
    model = with_pads(network_of(elements, f))
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.plot(f / 1e9, bare.s_db[:, 1, 0], label="channel")
    axes.plot(f / 1e9, padded.s_db[:, 1, 0], label="channel with 260 fF pads")
    axes.plot(f / 1e9, model.s_db[:, 1, 0], "--", label="SPICE ladder with pads")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_xlim(0, 5)
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the DQ channel subcircuit and print its figures.")
    parser.add_argument("--plot", type=pathlib.Path, help="write the loss plot to this PNG")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--no-spice", action="store_true", help="skip the ngspice checks")
    options = parser.parse_args(argv)

    roughness = tune_roughness()
    text = netlist_text(roughness)
    options.output.write_text(text)
    _, elements = read_subcircuit(text)

    f_fft = fft_axis()
    model_s21 = network_of(elements, f_fft).s[:, 1, 0]
    target_s21 = physical_channel(frequency(f_fft), roughness).s[:, 1, 0]
    padded_model = with_pads(network_of(elements, f_fft)).s[:, 1, 0]
    padded_target = physical_channel(frequency(f_fft), roughness, pads=True).s[:, 1, 0]

    f_check = np.array([1e9, 2e9])
    target = physical_channel(frequency(f_check), roughness, pads=True)
    model = with_pads(network_of(elements, f_check))
    board = board_line(roughness)
    controller, _ = package_lines()

    figures = {
        "board_near_um":         board.near * 1e6,
        "board_far_um":          board.far * 1e6,
        "board_z0_ohm":          impedance(board),
        "board_roughness_um":    roughness * 1e6,
        "package_height_um":     controller.near * 1e6,
        "package_z0_ohm":        impedance(controller),
        "loss_1ghz_db":          loss_db(target, 1e9),
        "loss_2ghz_db":          loss_db(target, 2e9),
        "ladder_loss_1ghz_db":   loss_db(model, 1e9),
        "ladder_loss_2ghz_db":   loss_db(model, 2e9),
        "flight_time_ps":        flight_time(padded_target) * 1e12,
        "ladder_flight_time_ps": flight_time(padded_model) * 1e12,
        "ladder_nodes":          node_count(elements),
    }
    t, v_model = received(model_s21)
    _, v_target = received(target_s21)
    figures["fit_pulse_error_pct"] = 100 * pulse_error(t, v_model, t, v_target)

    if not options.no_spice:
        with tempfile.TemporaryDirectory() as workdir:
            t_spice, v_spice = ngspice_pulse(options.output.resolve(), workdir)
            figures["pulse_error_pct"] = 100 * pulse_error(t_spice, v_spice, t, v_model)
            figures["spice_loss_1ghz_db"] = ngspice_loss(options.output.resolve(), workdir)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if options.plot:
        plot(options.plot, roughness, elements)


if __name__ == "__main__":
    main()
