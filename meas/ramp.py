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
