"""Tests of meas.ramp."""

import numpy as np
import pytest

from meas import MeasError
from meas.ramp import corner_time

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
