"""Turn of a ramp, from two fitted lines."""

import numpy as np

from meas import MeasError

MIN_POINTS = 10


def corner_time(t, v, before, after):
    """Time where the line fitted over `before` meets the line fitted over `after`.

    Each window is a (start, stop) pair in seconds. The two slopes must have
    opposite signs, or the ramp does not turn between the windows.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("a waveform holds a value that is not finite")
    if not before[1] <= after[0]:
        raise MeasError(f"the window before ({before[0]:g} to {before[1]:g} s) must end "
                        f"before the window after starts ({after[0]:g} s)")
    fits = []
    for start, stop in (before, after):
        inside = (t >= start) & (t <= stop)
        if inside.sum() < MIN_POINTS:
            raise MeasError(f"too few points between {start:g} and {stop:g} s")
        fits.append(np.polyfit(t[inside], v[inside], 1))
    (slope1, offset1), (slope2, offset2) = fits
    if np.sign(slope1) == np.sign(slope2):
        raise MeasError("the ramp does not turn between the windows")
    return float((offset2 - offset1) / (slope1 - slope2))


def without_slow_part(t, v, period, step=10e-12):
    """Resample on a uniform grid and subtract a centred moving average over two clock periods.

    A square-wave DAC of period 2 Ts gives a triangle at Y that averages to a constant over that
    window, while a 4 MHz rotation of the states or a settling tail passes almost unchanged and is
    taken out. Points without a full window either side are dropped.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasError("time and value must be one-dimensional, of equal length and longer than one point")
    grid = np.arange(t[0], t[-1], step)
    level = np.interp(grid, t, v)
    width = int(round(2 * period / step))
    if width >= grid.size:
        raise MeasError("the run is shorter than two clock periods")
    window = np.ones(width + 1) / (width + 1)
    mean = np.convolve(level, window, mode="valid")
    half = width // 2
    return grid[half:half + mean.size], level[half:half + mean.size] - mean


def dac_midpoint(t, dac, edge, period):
    """Time after the edge of the one zero crossing of the DAC output within a period."""
    t = np.asarray(t, dtype=float)
    dac = np.asarray(dac, dtype=float)
    window = (t > edge) & (t < edge + period)
    level, times = dac[window], t[window]
    crossing = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
    if len(crossing) != 1:
        raise MeasError(f"the DAC output crosses zero {len(crossing)} times after the edge at {edge:g} s")
    j = crossing[0]
    return float(times[j] + (times[j + 1] - times[j]) * level[j] / (level[j] - level[j + 1]) - edge)


def fundamental(t, v, start, periods, period):
    """Complex amplitude at half the clock rate over a whole number of its periods from start."""
    t = np.asarray(t, dtype=float)
    if start < t[0] or start + periods * 2 * period > t[-1]:
        raise MeasError("the record does not cover the periods asked for")
    grid = np.arange(start, start + periods * 2 * period, 5e-12)
    level = np.interp(grid, t, np.asarray(v, dtype=float))
    return 2 * np.mean(level * np.exp(-1j * np.pi * (grid - start) / period))


def lag_at_half_rate(t, dac, v, start, periods, period):
    """Lag of v behind the ideal negative integral of the DAC at half the clock rate, in seconds.

    An ideal integrator of the inverted DAC leads the DAC by 90 degrees. The result is ambiguous
    by 2 Ts.
    """
    ratio = fundamental(t, v, start, periods, period) / fundamental(t, dac, start, periods, period)
    lag = (np.pi / 2 - np.angle(ratio)) % (2 * np.pi)
    return float(lag / (np.pi / period))
