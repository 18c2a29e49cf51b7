"""Tests of meas.ramp."""

import numpy as np
import pytest

from meas import MeasError
from meas.ramp import corner_time, dac_midpoint, lag_at_half_rate, without_slow_part

TURN = 3.2e-9


def triangle(up=0.05e9, down=-0.1e9, turn=TURN, step=20e-12, noise=0.0):
    t = np.arange(0, 10e-9, step)
    v = np.where(t < turn, up * (t - turn), down * (t - turn)) + 0.01
    if noise:
        v = v + np.random.default_rng(2).normal(0, noise, t.size)
    return t, v


def test_turn_of_a_triangle():
    t, v = triangle()
    assert corner_time(t, v, (0.5e-9, 2.5e-9), (4e-9, 8e-9)) == pytest.approx(TURN, abs=1e-13)


@pytest.mark.parametrize("up, down", [(0.05e9, -0.1e9), (-0.1e9, 0.05e9), (0.1e9, -0.05e9)])
def test_turn_with_either_sign_and_unequal_slopes(up, down):
    t, v = triangle(up=up, down=down)
    assert corner_time(t, v, (0.5e-9, 2.5e-9), (4e-9, 8e-9)) == pytest.approx(TURN, abs=1e-13)


def test_turn_through_noise():
    t, v = triangle(noise=1e-4)
    assert corner_time(t, v, (0.5e-9, 2.5e-9), (4e-9, 8e-9)) == pytest.approx(TURN, abs=20e-12)


def test_later_turn_reads_later():
    t, v = triangle(turn=2 * TURN)
    assert corner_time(t, v, (0.5e-9, 5.5e-9), (7e-9, 9.5e-9)) == pytest.approx(2 * TURN, abs=1e-13)


def test_no_turn_fails():
    t = np.arange(0, 10e-9, 20e-12)
    with pytest.raises(MeasError, match="does not turn"):
        corner_time(t, 0.05e9 * t, (0.5e-9, 2.5e-9), (4e-9, 8e-9))


def test_swapped_windows_or_too_few_points_fail():
    t, v = triangle()
    with pytest.raises(MeasError):
        corner_time(t, v, (4e-9, 8e-9), (0.5e-9, 2.5e-9))
    with pytest.raises(MeasError, match="too few"):
        corner_time(t, v, (0.5e-9, 0.6e-9), (4e-9, 8e-9))


def test_garbled_input_fails():
    t, v = triangle()
    v[50] = np.nan
    with pytest.raises(MeasError):
        corner_time(t, v, (0.5e-9, 2.5e-9), (4e-9, 8e-9))
    with pytest.raises(MeasError):
        corner_time(t, v[:-3], (0.5e-9, 2.5e-9), (4e-9, 8e-9))


# half-rate lag, DAC midpoint and slow-part removal

PERIOD = 8e-9


def square_and_integral(delay, periods=40, step=5e-12):
    """A +-1 square wave of period 2 Ts and the negative integral of it, delayed by `delay`."""
    t = np.arange(0, periods * 2 * PERIOD, step)
    dac = np.where(((t // PERIOD) % 2) == 0, 1.0, -1.0)
    shifted = np.where((((t - delay) // PERIOD) % 2) == 0, 1.0, -1.0)
    y = -np.cumsum(shifted) * step
    return t, dac, y - y.mean()


@pytest.mark.parametrize("delay", [1e-9, 2e-9, 4e-9])
def test_lag_at_half_rate_reads_the_delay(delay):
    t, dac, y = square_and_integral(delay)
    lag = lag_at_half_rate(t, dac, y, 8 * PERIOD, 10, PERIOD)
    assert lag == pytest.approx(delay, abs=20e-12)


def test_lag_at_half_rate_sees_an_inverted_integrator():
    t, dac, y = square_and_integral(1e-9)
    lag = lag_at_half_rate(t, dac, -y, 8 * PERIOD, 10, PERIOD)
    assert lag == pytest.approx(1e-9 + PERIOD, abs=20e-12)


def test_lag_at_half_rate_needs_the_whole_record():
    t, dac, y = square_and_integral(1e-9, periods=4)
    with pytest.raises(MeasError):
        lag_at_half_rate(t, dac, y, 2 * PERIOD, 10, PERIOD)


def test_dac_midpoint_rising_and_falling():
    t = np.arange(0, 3 * PERIOD, 10e-12)
    dac = np.tanh((t - 1.3e-9) / 0.1e-9)
    assert dac_midpoint(t, dac, 0.0, PERIOD) == pytest.approx(1.3e-9, abs=1e-12)
    assert dac_midpoint(t, -dac, 0.0, PERIOD) == pytest.approx(1.3e-9, abs=1e-12)


def test_dac_midpoint_with_no_crossing_fails():
    t = np.arange(0, 2 * PERIOD, 10e-12)
    with pytest.raises(MeasError):
        dac_midpoint(t, np.ones_like(t), 0.0, PERIOD)


def test_without_slow_part_keeps_the_triangle_and_drops_a_slow_ramp():
    t, dac, y = square_and_integral(0.0)
    slow = 0.01 * t / t[-1]
    grid, fast = without_slow_part(t, y + slow, PERIOD)
    reference = np.interp(grid, t, y)
    assert np.max(np.abs(fast - (reference - reference.mean()))) < 0.02 * np.ptp(reference)


def test_without_slow_part_on_a_short_record_fails():
    t = np.arange(0, PERIOD, 10e-12)
    with pytest.raises(MeasError):
        without_slow_part(t, np.zeros_like(t), PERIOD)
