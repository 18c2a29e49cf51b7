"""Model parameters from block figures, and the model's level sweep."""

import math

import numpy as np

from meas import MeasError

CODES = range(32)
RESET_CODE = 16


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasError(f"{name} is not finite")
    return value


def trim_scale(values, reset=RESET_CODE):
    """Each code's value against the reset code's, from a mapping of code to value.

    Every code from 0 to 31 must be there with a positive, finite value.
    """
    missing = [code for code in CODES if code not in values]
    if missing:
        raise MeasError("trim law misses codes " + ", ".join(str(code) for code in missing))
    extra = sorted(set(values) - set(CODES))
    if extra:
        raise MeasError("trim law has codes outside 0 to 31: " + ", ".join(str(code) for code in extra))
    for code in CODES:
        if _finite(f"code {code}", values[code]) <= 0:
            raise MeasError(f"trim law value at code {code} is not positive")
    return {code: values[code] / values[reset] for code in CODES}


def stage_resonance(gc_i, gc_q, g_i, g_q, c_i, c_q):
    """Resonance in Hz of one complex stage of the model.

    The stage is C_I dVi/dt = -g_I Vi - gc_I Vq and C_Q dVq/dt = -g_Q Vq + gc_Q Vi, and the
    resonance is the imaginary part of its eigenvalue over 2 pi.
    """
    values = [_finite(name, value) for name, value in
              (("gc_i", gc_i), ("gc_q", gc_q), ("g_i", g_i), ("g_q", g_q), ("c_i", c_i), ("c_q", c_q))]
    gc_i, gc_q, g_i, g_q, c_i, c_q = values
    if c_i <= 0 or c_q <= 0:
        raise MeasError("node capacitance must be positive")
    if gc_i <= 0 or gc_q <= 0:
        raise MeasError("gc must be positive for a forward resonance")
    matrix = np.array([[-g_i / c_i, -gc_i / c_i], [gc_q / c_q, -g_q / c_q]])
    return float(np.max(np.linalg.eigvals(matrix).imag)) / (2 * np.pi)


def nearest_code(centre, target):
    """The code whose centre frequency lies nearest the target; the lower code on a tie."""
    if not centre:
        raise MeasError("no codes to choose from")
    for code, value in centre.items():
        _finite(f"centre at code {code}", value)
    return min(sorted(centre), key=lambda code: abs(centre[code] - target))


def input_noise(output_noise, gains):
    """Input-referred noise density of one path from the summed output noise of all paths.

    output_noise is the noise current of every path's input cells together (A/rtHz) and
    gains holds each path's input transconductance (S). The paths are alike, so each
    carries an equal share of the noise power.
    """
    noise = _finite("output noise", output_noise)
    gains = [_finite("gain", gain) for gain in gains]
    if not gains:
        raise MeasError("no input gains")
    if noise < 0 or any(gain <= 0 for gain in gains):
        raise MeasError("output noise must not be negative and gains must be positive")
    return noise / math.sqrt(len(gains)) / float(np.mean(gains))


def mean_delay(delays, period=8e-9):
    """Mean of delays after their clock edges (s), such as a DAC edge's.

    A delay outside 0 to one clock period means that a crossing was missed or taken from
    another edge, so it fails.
    """
    delays = [_finite("delay", delay) for delay in delays]
    if not delays:
        raise MeasError("no delays")
    outside = [delay for delay in delays if not 0 < delay < period]
    if outside:
        raise MeasError(f"a delay of {outside[0]:g} s is outside one clock period")
    return float(np.mean(delays))


def decision_law(decisions, period=8e-9):
    """Extra clock-to-DAC delay (s) against |Y| at the sampling edge, from a quantizer deck.

    decisions holds (|Y|, edge, delay) for every DAC edge, where edge names the path and the
    direction of the step. The largest |Y| is the reference: each smaller |Y| gets the mean over
    its edges of the delay less the mean reference delay of the same edge, because rising and
    falling steps differ by far more than the law. Returns (|Y|, extra delay) pairs in rising
    |Y|, the reference last at zero, which alone is a law of no extra delay.
    """
    groups = {}
    for level, edge, delay in decisions:
        level = _finite("|Y|", level)
        if level <= 0:
            raise MeasError(f"|Y| of {level:g} V is not positive")
        delay = _finite("delay", delay)
        if not 0 < delay < period:
            raise MeasError(f"a delay of {delay:g} s at |Y| = {level:g} V is outside one clock period")
        groups.setdefault(level, {}).setdefault(edge, []).append(delay)
    if not groups:
        raise MeasError("no quantizer edges for a decision law")

    reference = max(groups)
    law = []
    for level in sorted(groups)[:-1]:
        shifts = []
        for edge, delays in sorted(groups[level].items(), key=lambda item: str(item[0])):
            if edge not in groups[reference]:
                raise MeasError(f"edge {edge} at |Y| = {level:g} V has no reference at {reference:g} V")
            shifts += [delay - float(np.mean(groups[reference][edge])) for delay in delays]
        law.append((level, float(np.mean(shifts))))
    return law + [(reference, 0.0)]


def peak_sndr(levels, sndr):
    """Largest SNDR over a level sweep and the level (dBFS) where it falls."""
    levels, sndr = _sweep(levels, sndr)
    best = int(np.argmax(sndr))
    return float(sndr[best]), float(levels[best])


def dynamic_range(levels, sndr, highest=-30.0):
    """Input range from the level where SNDR would reach 0 dB up to 0 dBFS.

    It is read from every level at or below `highest` dBFS, where SNDR rises dB for dB with
    the level, as the mean of SNDR - level.
    """
    levels, sndr = _sweep(levels, sndr)
    low = levels <= highest
    if not np.any(low):
        raise MeasError(f"no level at or below {highest:g} dBFS for the dynamic range")
    return float(np.mean(sndr[low] - levels[low]))


def _sweep(levels, sndr):
    levels = np.asarray(levels, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if levels.ndim != 1 or levels.shape != sndr.shape or levels.size == 0:
        raise MeasError("levels and SNDR must be one-dimensional, non-empty and of equal length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndr))):
        raise MeasError("a level or SNDR is not finite")
    if len(set(levels.tolist())) != levels.size:
        raise MeasError("a level appears twice")
    return levels, sndr
