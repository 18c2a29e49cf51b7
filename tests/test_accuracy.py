"""Tests of meas.accuracy."""

import numpy as np
import pytest

from meas import MeasError
from meas.accuracy import accepted, cheapest, level_at, loosest, worst_difference


def states(t, scale=1.0, shift=0.0):
    return np.column_stack([scale * 0.3 * np.sin(2 * np.pi * 4.1e6 * t + shift),
                            scale * 0.2 * np.cos(2 * np.pi * 4.1e6 * t + shift)])


def test_identical_runs_on_other_steps_agree():
    t_ref = np.linspace(0, 256e-9, 20001)
    t = np.sort(np.random.default_rng(1).uniform(0, 256e-9, 3000))
    t = np.concatenate(([0.0], t, [256e-9]))
    difference, _ = worst_difference(t_ref, states(t_ref), t, states(t))
    assert difference < 1e-5


def test_offset_on_one_state_is_found_with_its_index():
    t = np.linspace(0, 256e-9, 5001)
    run = states(t)
    run[:, 1] += 0.008
    difference, index = worst_difference(t, states(t), t, run)
    assert difference == pytest.approx(0.008, rel=1e-9)
    assert index == 1
    run = states(t)
    run[:, 0] -= 0.004
    assert worst_difference(t, states(t), t, run) == (pytest.approx(0.004, rel=1e-9), 0)


def test_window_limits_the_comparison():
    t = np.linspace(0, 256e-9, 5001)
    run = states(t)
    run[t > 200e-9, 0] += 0.05
    assert worst_difference(t, states(t), t, run, stop=190e-9)[0] < 1e-12
    assert worst_difference(t, states(t), t, run)[0] == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("differences", [{1e-3: 0.012, 3e-4: 0.006, 1e-4: 0.002},
                                         {1e-4: 0.002, 3e-4: 0.006, 1e-3: 0.012}])
def test_loosest_passing_tolerance_in_either_order(differences):
    assert loosest(differences, 0.01) == 3e-4
    assert loosest(differences, 0.02) == 1e-3


def test_no_passing_tolerance_fails():
    with pytest.raises(MeasError):
        loosest({1e-3: 0.02, 3e-4: 0.011}, 0.01)


def test_missing_or_garbled_input_fails():
    t = np.linspace(0, 256e-9, 101)
    with pytest.raises(MeasError):
        worst_difference(t, states(t), t, states(t)[:, :1])
    with pytest.raises(MeasError):
        worst_difference(t, states(t), t + 1e-6, states(t))
    broken = states(t)
    broken[3, 0] = np.nan
    with pytest.raises(MeasError):
        worst_difference(t, states(t), t, broken)
    with pytest.raises(MeasError):
        worst_difference(t, states(t), t[:-1], states(t))
    with pytest.raises(MeasError):
        loosest({}, 0.01)
    with pytest.raises(MeasError):
        loosest({1e-3: float("nan")}, 0.01)


def test_cheapest_passing_candidate_wins():
    candidates = {"gear": (0.002, 987), "gear, chgtol": (0.006, 508), "trap, chgtol": (0.012, 406)}
    assert cheapest(candidates, 0.01) == "gear, chgtol"
    assert cheapest(candidates, 0.02) == "trap, chgtol"
    assert cheapest(candidates, 0.003) == "gear"


def test_no_passing_or_unusable_candidate_fails():
    with pytest.raises(MeasError, match="within"):
        cheapest({"gear": (0.02, 900)}, 0.01)
    with pytest.raises(MeasError, match="unusable"):
        cheapest({"gear": (0.002, 0)}, 0.01)


def test_level_at_reads_a_ramp_between_points():
    t = np.array([0.0, 1e-9, 2e-9])
    y = np.array([-2e-3, 0.0, 6e-3])
    assert level_at(t, y, 0.5e-9) == pytest.approx(-1e-3, rel=1e-9)
    assert level_at(t, y, 1.5e-9) == pytest.approx(3e-3, rel=1e-9)
    assert level_at(t, y, 2e-9) == pytest.approx(6e-3, rel=1e-9)


def test_level_at_refuses_a_bad_waveform_or_instant():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasError):
        level_at(t, np.array([0.0, 1.0]), 1e-9)
    with pytest.raises(MeasError):
        level_at(t, np.array([0.0, np.nan, 1.0]), 1e-9)
    with pytest.raises(MeasError):
        level_at(t[::-1], np.array([0.0, 1.0, 2.0]), 1e-9)
    with pytest.raises(MeasError):
        level_at(t, np.array([0.0, 1.0, 2.0]), 3e-9)


def test_accepted_judges_states_and_the_flipped_level():
    assert accepted(0.004, None, 0.010, 0.002)
    assert accepted(0.004, -1.5e-3, 0.010, 0.002)
    assert accepted(0.004, 1.5e-3, 0.010, 0.002)
    assert not accepted(0.004, 2.5e-3, 0.010, 0.002)
    assert not accepted(0.004, -2.5e-3, 0.010, 0.002)
    assert not accepted(0.011, None, 0.010, 0.002)
    assert not accepted(0.011, 1e-4, 0.010, 0.002)


def test_accepted_refuses_unusable_figures():
    with pytest.raises(MeasError):
        accepted(float("nan"), None, 0.010, 0.002)
    with pytest.raises(MeasError):
        accepted(0.004, float("inf"), 0.010, 0.002)
    with pytest.raises(MeasError):
        accepted(0.004, None, -0.010, 0.002)
