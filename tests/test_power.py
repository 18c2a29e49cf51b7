"""Tests of meas.power."""

import numpy as np
import pytest

from meas import MeasError
from meas import power

PERIOD = 8e-9


def uneven_times(stop, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 400e-12, int(stop / 50e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def pulse_current(t, high, low, duty=0.5):
    return np.where((t % PERIOD) < duty * PERIOD, high, low)


def test_constant_supply():
    t = uneven_times(100 * PERIOD)
    v = np.full_like(t, 3.3)
    i = np.full_like(t, -1e-3)
    assert power.delivered(t, v, i, 10 * PERIOD, 90 * PERIOD) == pytest.approx(3.3e-3, rel=1e-9)
    assert power.drawn(t, v, -i, 10 * PERIOD, 90 * PERIOD) == pytest.approx(3.3e-3, rel=1e-9)


def test_average_is_weighted_by_time_not_by_points():
    # dense points in the high half would push a plain mean of the samples near 2
    t = np.concatenate((np.linspace(0, 0.5, 2001), np.linspace(0.55, 1, 10)))
    y = np.where(t <= 0.5, 2.0, 0.0)
    assert power.average(t, y, 0, 1) == pytest.approx(1.05, rel=1e-9)


def test_quarter_duty_current_gives_a_quarter():
    t = uneven_times(200 * PERIOD)
    t = np.union1d(t, np.arange(201) * PERIOD)
    t = np.union1d(t, np.arange(200) * PERIOD + PERIOD / 4)
    i = pulse_current(t, -4e-3, 0.0, duty=0.25)
    p = power.delivered(t, np.full_like(t, 1.2), i, 40 * PERIOD, 200 * PERIOD)
    assert p == pytest.approx(1.2e-3, rel=0.01)


def test_window_is_cut_with_interpolated_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 2.0, 3.0])
    assert power.average(t, y, 0.5, 2.5) == pytest.approx(1.5, rel=1e-12)
    assert power.average(t, y, 2.0, 3.0) == pytest.approx(2.5, rel=1e-12)


def test_sign_of_a_source_that_takes_power_back():
    t = uneven_times(10 * PERIOD)
    v = np.full_like(t, 1.65)
    i = np.full_like(t, 2e-6)
    assert power.delivered(t, v, i, 0, 9 * PERIOD) == pytest.approx(-3.3e-6, rel=1e-9)


def test_total_counts_every_source_as_drawn():
    powers = {"vdd": 6.0e-3, "vddd": 0.2e-3, "vcm": -0.05e-3, "vrefp": 0.03e-3,
              "vrefn": -0.02e-3, "vclk": 0.01e-3}
    assert power.total(powers) == pytest.approx(6.31e-3, rel=1e-12)
    swapped = dict(powers, vdd=0.2e-3, vddd=6.0e-3)
    assert power.total(swapped) == pytest.approx(6.31e-3, rel=1e-12)


def test_missing_or_garbled_input_fails():
    powers = {"vdd": 6e-3, "vddd": 0.2e-3, "vcm": 0.0, "vrefp": 0.0, "vrefn": 0.0}
    with pytest.raises(MeasError, match="vclk"):
        power.total(powers)
    with pytest.raises(MeasError, match="not finite"):
        power.total(dict(powers, vclk=float("nan")))
    t = uneven_times(10 * PERIOD)
    y = np.ones_like(t)
    with pytest.raises(MeasError):
        power.average(t, y, 2 * PERIOD, 20 * PERIOD)
    with pytest.raises(MeasError):
        power.average(t, y, 5 * PERIOD, 5 * PERIOD)
    with pytest.raises(MeasError):
        power.average(t, y[:-1], 0, PERIOD)
    y[10] = np.inf
    with pytest.raises(MeasError):
        power.average(t, y, 0, PERIOD)
