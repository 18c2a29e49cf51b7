"""Accuracy of integrator states against a tight-tolerance run."""

import numpy as np

from meas import MeasError


def worst_difference(t_reference, reference, t, states, start=None, stop=None):
    """Largest difference of any state from the reference over their common span.

    reference and states are (points, states) arrays on their own time steps;
    both are interpolated onto the union of the two sets of time points.
    Returns the difference and the index of the state that has it.
    """
    t_reference, t = np.asarray(t_reference, dtype=float), np.asarray(t, dtype=float)
    reference, states = np.asarray(reference, dtype=float), np.asarray(states, dtype=float)
    for name, times, values in (("reference", t_reference, reference), ("run", t, states)):
        if values.ndim != 2 or times.ndim != 1 or values.shape[0] != times.size or times.size < 2:
            raise MeasError(f"{name}: states must be a (points, states) array with one time a point")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
            raise MeasError(f"{name}: a value is not finite")
        if np.any(np.diff(times) < 0):
            raise MeasError(f"{name}: time goes backwards")
    if reference.shape[1] != states.shape[1]:
        raise MeasError(f"{reference.shape[1]} reference states against {states.shape[1]}")

    # compare on both runs' time points inside the common span
    first = max(t_reference[0], t[0], -np.inf if start is None else start)
    last = min(t_reference[-1], t[-1], np.inf if stop is None else stop)
    if not first < last:
        raise MeasError("the runs share no time span")
    grid = np.union1d(t_reference, t)
    grid = grid[(grid >= first) & (grid <= last)]
    worst, index = 0.0, 0
    for k in range(reference.shape[1]):
        difference = np.max(np.abs(np.interp(grid, t_reference, reference[:, k])
                                   - np.interp(grid, t, states[:, k])))
        if difference > worst:
            worst, index = float(difference), k
    return worst, index


def loosest(differences, limit):
    """The loosest tolerance whose worst difference is within the limit."""
    if not differences:
        raise MeasError("no runs to choose from")
    for tolerance, difference in differences.items():
        if not (np.isfinite(tolerance) and tolerance > 0 and np.isfinite(difference)):
            raise MeasError(f"tolerance {tolerance} with difference {difference} is unusable")
    good = [tolerance for tolerance, difference in differences.items() if difference <= limit]
    if not good:
        raise MeasError(f"no tolerance keeps the states within {limit:g}")
    return max(good)


def cheapest(candidates, limit):
    """The name of the cheapest candidate whose worst difference is within the limit.

    candidates maps a name to (worst difference, cost); the cost is any count that grows with
    CPU time, such as Newton iterations, which the machine's load does not move.
    """
    if not candidates:
        raise MeasError("no runs to choose from")
    for name, (difference, cost) in candidates.items():
        if not (np.isfinite(difference) and np.isfinite(cost) and cost > 0):
            raise MeasError(f"{name}: difference {difference} at cost {cost} is unusable")
    good = {name: cost for name, (difference, cost) in candidates.items() if difference <= limit}
    if not good:
        raise MeasError(f"no candidate keeps the states within {limit:g}")
    return min(good, key=good.get)


def level_at(t, value, when):
    """A waveform's value at one instant, interpolated between its time points."""
    t, value = np.asarray(t, dtype=float), np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != value.shape or t.size < 2:
        raise MeasError("time and value must be one-dimensional, of equal length, two points at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(value)) and np.isfinite(when)):
        raise MeasError("a time or value is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasError("time goes backwards")
    if not t[0] <= when <= t[-1]:
        raise MeasError(f"{when:g} s lies outside the waveform, {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(when, t, value))


def accepted(before_flip, flip_level, limit, near_zero):
    """Whether a candidate keeps to the accuracy rule.

    Its states stay within limit of the reference up to the first decision that differs, and
    that decision, if any, was taken on a reference level within near_zero of zero, where
    any tolerance may tip it. flip_level is None when no decision differs.
    """
    for name, value in (("difference", before_flip), ("limit", limit), ("near_zero", near_zero)):
        if not (np.isfinite(value) and value >= 0):
            raise MeasError(f"{name} {value} is unusable")
    if flip_level is not None and not np.isfinite(flip_level):
        raise MeasError(f"level {flip_level} at the differing decision is not finite")
    return before_flip <= limit and (flip_level is None or abs(flip_level) <= near_zero)
