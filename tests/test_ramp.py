"""Tests of meas.ramp."""

import numpy as np
import pytest

from meas import MeasError
from meas.ramp import dac_midpoint, lag_at_half_rate, swing_ratio, synchronous_average, turn_time, without_slow_part

TURN = 3.2e-9


def triangle(up=0.05e9, down=-0.1e9, turn=TURN, step=20e-12, noise=0.0):
    """A ramp turning at `turn`; the parabola refines a sharp corner to within half a step."""
    t = np.arange(0, 10e-9, step)
    v = np.where(t < turn, up * (t - turn), down * (t - turn)) + 0.01
    if noise:
        v = v + np.random.default_rng(2).normal(0, noise, t.size)
    return t, v


def test_turn_of_a_triangle():
    t, v = triangle()
    assert turn_time(t, v, 0.5e-9, 8e-9, peak=True) == pytest.approx(TURN, abs=10e-12)


@pytest.mark.parametrize("up, down", [(0.05e9, -0.1e9), (0.1e9, -0.05e9)])
def test_turn_with_unequal_slopes(up, down):
    t, v = triangle(up=up, down=down)
    assert turn_time(t, v, 0.5e-9, 8e-9, peak=True) == pytest.approx(TURN, abs=10e-12)


def test_turn_of_a_falling_ramp_is_its_minimum():
    t, v = triangle()
    assert turn_time(t, -v, 0.5e-9, 8e-9, peak=False) == pytest.approx(TURN, abs=10e-12)
    with pytest.raises(MeasError, match="does not turn"):
        turn_time(t, -v, 0.5e-9, 8e-9, peak=True)


def test_turn_of_a_rounded_wave_between_samples():
    # a sine at half the clock rate, sampled every 10 ps, peaking 3 ps after a sample
    period = 8e-9
    t = np.arange(0, 4 * period, 10e-12)
    peak = 1.5 * period + 3e-12
    v = np.cos(np.pi * (t - peak) / period)
    assert turn_time(t, v, period, 2.5 * period, peak=True) == pytest.approx(peak, abs=0.5e-12)


def test_turn_through_noise():
    t, v = triangle(noise=1e-4)
    assert turn_time(t, v, 0.5e-9, 8e-9, peak=True) == pytest.approx(TURN, abs=20e-12)


def test_later_turn_reads_later():
    t, v = triangle(turn=2 * TURN)
    assert turn_time(t, v, 0.5e-9, 9.5e-9, peak=True) == pytest.approx(2 * TURN, abs=10e-12)


def test_no_turn_fails():
    t = np.arange(0, 10e-9, 20e-12)
    with pytest.raises(MeasError, match="does not turn"):
        turn_time(t, 0.05e9 * t, 0.5e-9, 8e-9, peak=True)


def test_empty_window_or_too_few_points_fail():
    t, v = triangle()
    with pytest.raises(MeasError):
        turn_time(t, v, 8e-9, 0.5e-9, peak=True)
    with pytest.raises(MeasError, match="too few"):
        turn_time(t, v, 3.1e-9, 3.2e-9, peak=True)


def test_garbled_input_fails():
    t, v = triangle()
    v[50] = np.nan
    with pytest.raises(MeasError):
        turn_time(t, v, 0.5e-9, 8e-9, peak=True)
    t, v = triangle()
    with pytest.raises(MeasError):
        turn_time(t, v[:-3], 0.5e-9, 8e-9, peak=True)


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


# synchronous average

def test_average_keeps_the_repeating_ramp_and_its_turn():
    t, dac, y = square_and_integral(1.5e-9)
    noisy = y + np.random.default_rng(3).normal(0, 0.02 * np.ptp(y), t.size)
    start = 10 * PERIOD - PERIOD / 2
    grid, mean = synchronous_average(t, noisy, start, 12, 2 * PERIOD)
    assert grid[-1] < 2 * PERIOD
    # the DAC rises at 10 Ts, so Y = -integral turns from rising to falling 1.5 ns later
    assert turn_time(grid, mean, 0, 2 * PERIOD, peak=True) - PERIOD / 2 == pytest.approx(1.5e-9, abs=50e-12)


def test_average_of_a_ramp_and_its_inverse_reads_opposite_turns():
    t, dac, y = square_and_integral(3e-9)
    start = 10 * PERIOD - PERIOD / 2
    grid, mean = synchronous_average(t, -y, start, 4, 2 * PERIOD)
    assert turn_time(grid, mean, 0, 2 * PERIOD, peak=False) - PERIOD / 2 == pytest.approx(3e-9, abs=20e-12)
    assert turn_time(grid, mean, 0, 2 * PERIOD, peak=True) - PERIOD / 2 == pytest.approx(3e-9 + PERIOD, abs=20e-12)


def test_average_ignores_one_disturbed_window():
    t, dac, y = square_and_integral(2e-9)
    start = 10 * PERIOD - PERIOD / 2
    burst = (t > start + 2 * 2 * PERIOD + 5e-9) & (t < start + 2 * 2 * PERIOD + 7e-9)
    disturbed = y + np.where(burst, 3 * np.ptp(y), 0.0)
    grid, mean = synchronous_average(t, disturbed, start, 5, 2 * PERIOD)
    assert turn_time(grid, mean, 0, 2 * PERIOD, peak=True) - PERIOD / 2 == pytest.approx(2e-9, abs=20e-12)


def test_average_past_the_record_or_of_garbled_input_fails():
    t, dac, y = square_and_integral(1e-9, periods=4)
    with pytest.raises(MeasError, match="does not cover"):
        synchronous_average(t, y, PERIOD, 4, 2 * PERIOD)
    y[10] = np.inf
    with pytest.raises(MeasError):
        synchronous_average(t, y, 0, 1, 2 * PERIOD)


# swing ratio

def test_swing_ratio_reads_a_gain_and_its_inverse():
    t = np.arange(0, 16e-9, 10e-12)
    y = 0.01 * np.sin(2 * np.pi * t / 16e-9)
    assert swing_ratio(6 * y + 0.3, y) == pytest.approx(6.0, rel=1e-9)
    assert swing_ratio(y, 6 * y) == pytest.approx(1 / 6, rel=1e-9)


def test_swing_ratio_of_unequal_or_flat_input_fails():
    y = np.linspace(0, 1, 50)
    with pytest.raises(MeasError):
        swing_ratio(y[:-1], y)
    with pytest.raises(MeasError, match="does not move"):
        swing_ratio(y, np.zeros_like(y))


def complex_filter_y(delay, period=8e-9, clocks=24, step=10e-12):
    """Y of the ideal complex loop filter (model/ideal.params) driven open loop by a DAC that
    flips every clock `delay` after the edge, as in the loop_delay bench."""
    g1b, gd, g2, gb1, gc, gm1, gm2, c, rsum, gdy = 36e-6, 36e-6, 3.5e-6, 1.08e-6, 51e-6, 74e-6, 45e-6, 2e-12, 10e3, 3e-6
    first = 10e-9
    edges = [first] + [first + period / 2 + k * period for k in range(clocks)]
    t = np.arange(0, edges[-1] + period, step)
    dac = np.full(t.size, -0.9)
    for k, edge in enumerate(edges[1:], 1):
        dac[t >= edge + delay] = 0.9 if k % 2 else -0.9
    state = np.zeros(4)
    y = np.zeros(t.size)
    for n in range(t.size):
        v1i, v1q, v2i, v2q = state
        if t[n] >= first:
            state = state + step / c * np.array([-gd * dac[n] - g2 * v1i - gb1 * v2i - gc * v1q,
                                                 -gd * dac[n] - g2 * v1q - gb1 * v2q + gc * v1i,
                                                 g1b * v1i - g2 * v2i - gc * v2q,
                                                 g1b * v1q - g2 * v2q + gc * v2i])
        y[n] = rsum * (gm1 * state[0] + gm2 * state[2] - gdy * dac[n])
    return t, dac, y, edges


@pytest.mark.parametrize("delay", [1.28e-9, 3.2e-9])
def test_turn_at_y_of_the_ideal_filter_reads_the_dac_delay(delay):
    period = 8e-9
    t, dac, y, edges = complex_filter_y(delay)
    fitted = edges[12:-1]
    periods = (len(fitted) - 1) // 2
    ty, yy = without_slow_part(t, y, period)
    for edge in fitted[:2]:
        rising = np.interp(edge + 0.9 * period, t, dac) > np.interp(edge, t, dac)
        grid, wave = synchronous_average(ty, yy, edge - period / 2, periods, 2 * period)
        turn = turn_time(grid, wave, 0, 2 * period, peak=rising) - period / 2
        assert turn == pytest.approx(delay, abs=40e-12)
