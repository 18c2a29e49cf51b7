"""Turn of a ramp and its lag behind a square-wave DAC."""

import numpy as np

from meas import MeasError, waveform

MIN_POINTS = 10


def turn_time(t, v, start, stop, peak):
    """Time of the turn of a ramp inside (start, stop): its maximum if peak, else its minimum.

    The extreme sample is refined by a parabola through it and its two neighbours. An extreme at
    either end of the window means that the ramp does not turn inside it, which fails.
    """
    t, v = waveform(t, v)
    if not start < stop:
        raise MeasError(f"the window ({start:g} to {stop:g} s) is empty")
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    if inside.size < MIN_POINTS:
        raise MeasError(f"too few points between {start:g} and {stop:g} s")
    level = v[inside] if peak else -v[inside]
    k = int(np.argmax(level))
    if k == 0 or k == inside.size - 1:
        raise MeasError(f"the ramp does not turn between {start:g} and {stop:g} s")
    j = inside[k]
    (t0, t1, t2), (y0, y1, y2) = t[j - 1:j + 2], level[k - 1:k + 2]
    curvature = (y2 - y1) / (t2 - t1) - (y1 - y0) / (t1 - t0)
    if curvature >= 0:
        return float(t1)
    # vertex of the parabola through the three points
    numerator = (t1 - t0) ** 2 * (y1 - y2) - (t1 - t2) ** 2 * (y1 - y0)
    denominator = (t1 - t0) * (y1 - y2) - (t1 - t2) * (y1 - y0)
    return float(t1 - 0.5 * numerator / denominator)


def without_slow_part(t, v, period, step=10e-12):
    """Resample on a uniform grid and subtract a centred moving average over two clock periods.

    A square-wave DAC of period 2 Ts gives a triangle at Y that averages to a constant over that
    window, while a 4 MHz rotation of the states or a settling tail passes almost unchanged and is
    taken out. Points without a full window either side are dropped.
    """
    t, v = waveform(t, v)
    grid = np.arange(t[0], t[-1], step)
    level = np.interp(grid, t, v)
    width = int(round(2 * period / step))
    if width >= grid.size:
        raise MeasError("the run is shorter than two clock periods")
    window = np.ones(width + 1) / (width + 1)
    mean = np.convolve(level, window, mode="valid")
    half = width // 2
    return grid[half:half + mean.size], level[half:half + mean.size] - mean


def synchronous_average(t, v, start, periods, span, step=10e-12):
    """Median of v over `periods` windows of length `span` from start, each `span` after the last.

    Returns the times within one window, from 0, and the median waveform on them. The median
    rather than the mean keeps one disturbed window (a common-mode burst of the filter) from
    moving the result, while noise that does not repeat with the window still falls.
    """
    t, v = waveform(t, v)
    if periods < 1 or span <= 0:
        raise MeasError("the average needs at least one window of positive length")
    if start < t[0] or start + periods * span > t[-1]:
        raise MeasError("the record does not cover the windows asked for")
    grid = np.arange(0, span, step)
    windows = [np.interp(start + k * span + grid, t, v) for k in range(periods)]
    return grid, np.median(windows, axis=0)


def swing_ratio(out, reference):
    """Peak-to-peak swing of out over that of reference, for two waveforms on the same grid."""
    out = np.asarray(out, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if out.shape != reference.shape or out.ndim != 1 or out.size < 2:
        raise MeasError("the two waveforms must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(reference))):
        raise MeasError("a waveform holds a value that is not finite")
    swing = np.ptp(reference)
    if swing == 0:
        raise MeasError("the reference waveform does not move")
    return float(np.ptp(out) / swing)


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
