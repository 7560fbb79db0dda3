"""Figures from simulated curves: butterfly SNM, bit-line write margin and 50 % delays."""

import math

import numpy as np

ROOT2 = math.sqrt(2.0)


class MarginError(ValueError):
    pass


class NotHeld(MarginError):
    """The cell lost its state before the write sweep began, with WWL high and both bit lines high."""


def _curve(name, x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise MarginError(f"{name}: needs two equal vectors of at least 3 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MarginError(f"{name}: holds values that are not finite")
    return x, y


def _rotated(name, x, y):
    """The curve in axes turned by 45 degrees, as v over a strictly rising u."""
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise MarginError(f"{name}: the curve folds back on the rotated axis, so it is not an inverter's")
    return u, v


def butterfly_snm(q_driven, qb_read, qb_driven, q_read):
    """Side of the largest square in each lobe of a butterfly, in the curves' unit.

    The first curve is QB read while Q is driven, the second Q read while QB is driven. Returns
    (smaller lobe, lobe of the Q = 0 state, lobe of the Q = 1 state). A lobe that has closed gives
    a figure of zero or below.
    """
    x1, y1 = _curve("butterfly, Q driven", q_driven, qb_read)
    y2, x2 = _curve("butterfly, QB driven", qb_driven, q_read)
    u1, v1 = _rotated("butterfly, Q driven", x1, y1)
    u2, v2 = _rotated("butterfly, QB driven", x2, y2)

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not low < high:
        raise MarginError("butterfly: the two curves share no range on the rotated axis")
    u = np.union1d(u1, u2)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u1, v1) - np.interp(u, u2, v2)

    # Where Q is low the curve of the driven Q lies outside the other one, and inside where Q is high.
    zero_lobe = float(np.max(gap)) / ROOT2
    one_lobe = float(np.max(-gap)) / ROOT2
    return min(zero_lobe, one_lobe), zero_lobe, one_lobe


def write_margin(bit_line, node, vdd):
    """Bit-line voltage at which the falling storage node crosses VDD/2, from a sweep that runs down.

    Where the node never crosses, VDD/2 minus the node at the end of the sweep, which is negative.
    Returns (margin, flipped) in the unit of the inputs.
    """
    bit_line, node = _curve("write sweep", bit_line, node)
    if np.any(np.diff(bit_line) >= 0):
        raise MarginError("write sweep: the bit line does not fall from point to point")
    half = vdd / 2
    if node[0] <= half:
        raise NotHeld("write sweep: the node is not above VDD/2 at the start, so the cell did not hold "
                      "the state that is to be written over")
    below = np.nonzero(node < half)[0]
    if below.size == 0:
        return half - float(node[-1]), False
    i = int(below[0])
    fraction = (node[i - 1] - half) / (node[i - 1] - node[i])
    return float(bit_line[i - 1] + fraction * (bit_line[i] - bit_line[i - 1])), True


def crossing(time, wave, level, rising, after=None):
    """Time of the first crossing of a level in the given sense, at or after a time; None if none."""
    time, wave = _curve("waveform", time, wave)
    if np.any(np.diff(time) <= 0):
        raise MarginError("waveform: time does not rise from point to point")
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    start = max(start, 1)
    before, now = wave[start - 1:-1], wave[start:]
    hits = (before < level) & (now >= level) if rising else (before > level) & (now <= level)
    found = np.nonzero(hits)[0]
    if found.size == 0:
        return None
    i = start + int(found[0])
    fraction = (level - wave[i - 1]) / (wave[i] - wave[i - 1])
    return float(time[i - 1] + fraction * (time[i] - time[i - 1]))


def delay_50(time, trigger, target, vdd, trigger_rising=True, target_rising=False):
    """Trigger at VDD/2 to target at VDD/2; infinite where the target never gets there."""
    start = crossing(time, trigger, vdd / 2, trigger_rising)
    if start is None:
        raise MarginError("delay: the trigger never crosses VDD/2, so the bench did not run as written")
    end = crossing(time, target, vdd / 2, target_rising, after=start)
    if end is None:
        return math.inf
    return end - start
