# ==============================================================================
# stim.py   Piecewise-linear bench sources
# ==============================================================================

EDGE = 100e-12    # linear 0 to 100 % ramp, 60 ps from 20 to 80 %


def _number(value):
    return f"{value:.6g}"


def pwl_bits(bits, t0, period, low, high, edge=EDGE):
    """Bit k holds from t0 + k*period, its ramp starting at that instant."""
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    if edge <= 0 or edge >= period:
        raise ValueError("the edge must be shorter than a bit")
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = t0 + k * period
            points += [(start, level[bits[k - 1]]), (start + edge, level[bits[k]])]
    return "pwl(" + " ".join(f"{_number(t)} {_number(v)}" for t, v in points) + ")"


def pwl_clock(t0, period, cycles, low, high, edge=EDGE, duty=0.5):
    """Rising edges start at t0 + k*period; low before t0."""
    if t0 <= 0:
        raise ValueError("the first rising edge must start after 0")
    points = [(0.0, low)]
    for k in range(cycles):
        rise = t0 + k * period
        fall = rise + duty * period
        points += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
    return "pwl(" + " ".join(f"{_number(t)} {_number(v)}" for t, v in points) + ")"


def streams(serial, width=8):
    """Stream j carries bit j of every word: serial[8w + j]."""
    serial = list(serial)
    if len(serial) % width:
        raise ValueError(f"{len(serial)} bits are no whole number of {width}-bit words")
    return [serial[j::width] for j in range(width)]
