"""Start-up judged against absolute targets."""

import numpy as np

from meas import MeasError, read_named

CM_TOLERANCE = 0.02        # V about vcm
BIAS_TOLERANCE = 0.01      # share of the operating value


def settle_time(t, signals):
    """Time after which every signal stays inside its band, and the slowest signal.

    signals maps a name to (waveform, target, tolerance). A signal outside its
    band at the last point never settled, and that fails.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0) or not np.all(np.isfinite(t)):
        raise MeasError("time must be finite, rising and two points long at least")
    if not signals:
        raise MeasError("no signals to judge")
    settled = {}
    for name, (waveform, target, tolerance) in signals.items():
        w = np.asarray(waveform, dtype=float)
        if w.shape != t.shape or not np.all(np.isfinite(w)):
            raise MeasError(f"{name}: waveform is not finite or not as long as time")
        if not (np.isfinite(target) and tolerance > 0):
            raise MeasError(f"{name}: target {target} or tolerance {tolerance} is unusable")
        error = np.abs(w - target)
        outside = np.nonzero(error > tolerance)[0]
        if outside.size and outside[-1] == t.size - 1:
            raise MeasError(f"{name} ends at {w[-1]:.4f}, outside {target:.4f} +- {tolerance:.4f}")
        if not outside.size:
            settled[name] = float(t[0])
            continue

        # interpolate the entry into the band after the last point outside
        k = outside[-1]
        share = (error[k] - tolerance) / (error[k] - error[k + 1])
        settled[name] = float(t[k] + share * (t[k + 1] - t[k]))
    slowest = max(settled, key=settled.get)
    return settled[slowest], slowest


def targets(t, pairs, bias, vcm, operating, cm_tolerance=CM_TOLERANCE,
            bias_tolerance=BIAS_TOLERANCE):
    """Bands for each node pair's common mode about vcm and each bias line about its operating value.

    pairs maps a name to (positive, negative) waveforms, bias a line's name to
    its waveform, and operating a line's name to its operating-point voltage.
    """
    signals = {}
    for name, (positive, negative) in pairs.items():
        signals[f"cm_{name}"] = ((np.asarray(positive, dtype=float) + np.asarray(negative, dtype=float)) / 2,
                                 vcm, cm_tolerance)
    for name, waveform in bias.items():
        if name not in operating:
            raise MeasError(f"no operating value for bias line {name}")
        value = operating[name]
        if not (np.isfinite(value) and value > 0):
            raise MeasError(f"operating value {value} of bias line {name} is unusable")
        signals[name] = (waveform, value, bias_tolerance * value)
    return signals


def judge(t, pairs, bias, vcm, operating):
    """Settling time of every CM node and bias line, judged against absolute targets."""
    if not pairs or not bias:
        raise MeasError("both node pairs and bias lines are needed")
    return settle_time(t, targets(t, pairs, bias, vcm, operating))


def read_run(path, pairs, bias):
    """Read a start-up table with a named column per node (pairs as NAMEp, NAMEn)."""
    names = ["time"] + [f"{pair}{side}" for pair in pairs for side in "pn"] + list(bias)
    columns = read_named(path, names)
    return (columns["time"],
            {pair: (columns[f"{pair}p"], columns[f"{pair}n"]) for pair in pairs},
            {line: columns[line] for line in bias})
