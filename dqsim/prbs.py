# ==============================================================================
# prbs.py   PRBS patterns and bit-stream alignment
# ==============================================================================

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, state=None):
    """Fibonacci LFSR x^order + x^(order-1) + 1, first output bit first."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    width = order
    state = (1 << width) - 1 if state is None else state
    if not 0 < state < (1 << width):
        raise ValueError("the PRBS state must be non-zero")
    high, low = TAPS[order]
    bits = []
    for _ in range(count):
        new = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        bits.append(state >> (width - 1) & 1)
        state = ((state << 1) | new) & ((1 << width) - 1)
    return bits


def prbs7(count, state=None):
    return prbs(7, count, state)


def align(sent, got, lags):
    """Errors of got against sent at the lag with fewest, as (errors, lag, compared).

    Bit i of sent is compared with bit i + lag of got. Only lags at which every
    sent bit has a received partner are tried; ties go to the first lag given.
    """
    sent, got = list(sent), list(got)
    if not sent or not got:
        raise ValueError("nothing to compare")
    if any(bit not in (0, 1) for bit in sent + got):
        raise ValueError("bits must be 0 or 1")
    best = None
    for lag in lags:
        if lag < 0 or lag + len(sent) > len(got):
            continue
        errors = sum(a != b for a, b in zip(sent, got[lag:lag + len(sent)]))
        if best is None or errors < best[0]:
            best = (errors, lag, len(sent))
    if best is None:
        raise ValueError("no lag gives every sent bit a received partner")
    return best
