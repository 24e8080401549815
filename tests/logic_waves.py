# ==============================================================================
# logic_waves.py   Test waveforms with known edges, and PWL points
# ==============================================================================

import re

import numpy as np

VDD = 1.8


def steps(t, initial, changes, ramp=20e-12):
    """Full-swing wave starting at bit initial, crossing VDD/2 at each (time, bit) change."""
    times, values, bit = [t[0]], [initial * VDD], initial
    for when, new in sorted(changes):
        if new != bit:
            times += [when - ramp / 2, when + ramp / 2]
            values += [bit * VDD, new * VDD]
            bit = new
    return np.interp(t, times + [t[-1]], values + [bit * VDD])


def toggles(t, initial, times):
    bit, changes = initial, []
    for when in sorted(times):
        bit = 1 - bit
        changes.append((when, bit))
    return steps(t, initial, changes)


def points(text):
    """Time and value arrays of a pwl(...) source text, held to 1 us as ngspice does."""
    match = re.fullmatch(r"pwl\(([^()]*)\)", text)
    assert match, text
    numbers = np.array([float(word) for word in match.group(1).split()])
    assert numbers.size % 2 == 0
    return np.append(numbers[0::2], 1e-6), np.append(numbers[1::2], numbers[-1])
