# ==============================================================================
# logic_waves.py   Full-swing test waveforms with known edges
# ==============================================================================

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
