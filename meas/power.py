"""Average power of supplies, references and blocks over a window."""

import numpy as np

from meas import MeasError, waveform

# every source that feeds the IP in a conversion
SOURCES = ("vdd", "vddd", "vcm", "vrefp", "vrefn", "vclk")


def average(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal on the simulator's own steps."""
    t, y = waveform(t, y)
    if np.any(np.diff(t) < 0):
        raise MeasError("time goes backwards")
    if not start < stop:
        raise MeasError(f"the window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasError(f"the window {start:g} to {stop:g} s is not inside the waveform, "
                        f"{t[0]:g} to {t[-1]:g} s")

    # cut the window with interpolated ends
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    keep = np.append(np.diff(times) > 0, True)
    times = times[keep]
    values = np.interp(times, t, y)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (stop - start))


def delivered(t, v, i, start, stop):
    """Average power that a voltage source delivers.

    ngspice gives a source's current into its positive terminal, so a source
    that feeds the circuit has a negative current.
    """
    return average(t, -np.asarray(v, dtype=float) * np.asarray(i, dtype=float), start, stop)


def drawn(t, v, i, start, stop):
    """Average power drawn through a series ammeter whose current flows into the block."""
    return average(t, np.asarray(v, dtype=float) * np.asarray(i, dtype=float), start, stop)


def total(powers, sources=SOURCES):
    """Sum over every source of its power, each counted as drawn.

    A reference that takes current back still costs its driver that power, so
    each source counts with its magnitude.
    """
    missing = [name for name in sources if name not in powers]
    if missing:
        raise MeasError("no power for " + ", ".join(missing))
    bad = [name for name in sources if not np.isfinite(powers[name])]
    if bad:
        raise MeasError("power is not finite for " + ", ".join(bad))
    return float(sum(abs(powers[name]) for name in sources))
