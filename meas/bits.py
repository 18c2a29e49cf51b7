"""Bits held by the capture flip-flops."""

import numpy as np

from meas import MeasError, read_named

# a level inside this share of the swing from either rail is not a bit
MARGIN = 0.2


def _waveform(t, level):
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float)
    if t.ndim != 1 or t.shape != level.shape:
        raise MeasError("time and level must be one-dimensional and of equal length")
    if t.size < 2:
        raise MeasError("a waveform needs two points at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(level))):
        raise MeasError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasError("time goes backwards")

    # drop repeated time points, keeping the later value
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], level[keep]


def sample(t, level, times, vlogic):
    """Read a logic waveform at the given times as +1 (high) or -1 (low)."""
    if not vlogic > 0:
        raise MeasError(f"logic level {vlogic} V is not positive")
    t, level = _waveform(t, level)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasError("no sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasError(f"sampling times {times.min():g} to {times.max():g} s fall outside "
                        f"the waveform, {t[0]:g} to {t[-1]:g} s")
    values = np.interp(times, t, level)
    between = np.nonzero((values > MARGIN * vlogic) & (values < (1 - MARGIN) * vlogic))[0]
    if between.size:
        k = between[0]
        raise MeasError(f"{between.size} samples sit between the logic levels, the first "
                        f"({values[k]:.3f} V) at {times[k]:g} s")
    return np.where(values > vlogic / 2, 1, -1)


def capture_times(first_edge, period, clocks, after):
    """Sampling times of the bits decided at edges 0 to clocks - 1.

    The bit decided at edge k reaches the capture flip-flop's output after
    edge k + 1, so it is read `after` seconds past that edge.
    """
    if not period > 0 or not 0 < after < period:
        raise MeasError(f"the sampling delay {after:g} s must lie inside the period {period:g} s")
    if clocks < 1 or clocks != int(clocks):
        raise MeasError(f"{clocks} is not a count of clocks")
    return first_edge + (np.arange(int(clocks)) + 1) * period + after


def read_bits(t, q_i, q_q, first_edge, period, clocks, after, vlogic):
    """I and Q bits, one a clock, from the capture flip-flops' outputs."""
    times = capture_times(first_edge, period, clocks, after)
    return sample(t, q_i, times, vlogic), sample(t, q_q, times, vlogic)


def read_capture(path, names=("time", "qi", "qq")):
    """Read the time and both flip-flop outputs from a named table."""
    columns = read_named(path, names)
    return tuple(columns[name] for name in names)


def first_difference(reference, bits):
    """Index of the first clock at which either path's bit differs, or None.

    reference and bits are (I, Q) pairs of equal-length bit arrays.
    """
    pairs = [(np.asarray(a), np.asarray(b)) for a, b in zip(reference, bits)]
    if len(pairs) != 2 or any(a.shape != b.shape or a.ndim != 1 for a, b in pairs):
        raise MeasError("both runs need I and Q bits of equal length")
    differ = np.nonzero((pairs[0][0] != pairs[0][1]) | (pairs[1][0] != pairs[1][1]))[0]
    return int(differ[0]) if differ.size else None
