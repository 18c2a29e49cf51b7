"""Tests of meas.bits."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError
from meas import bits

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 8e-9
FIRST_EDGE = 10e-9
AFTER = 4e-9
VLOGIC = 1.2


def flip_flop(pattern, delay=0.3e-9, edge=0.1e-9, step=0.05e-9):
    """Output of a flip-flop that takes bit k at edge k + 1, on uneven time steps."""
    stop = FIRST_EDGE + (len(pattern) + 1.5) * PERIOD
    t = np.arange(0, stop, step)
    t = np.sort(np.concatenate((t, t[::7] + step / 3)))
    level = np.zeros_like(t)
    for k, bit in enumerate(pattern):
        change = FIRST_EDGE + (k + 1) * PERIOD + delay
        after = t >= change + edge
        ramp = (t >= change) & (t < change + edge)
        target = VLOGIC if bit > 0 else 0.0
        previous = level[np.searchsorted(t, change) - 1] if np.searchsorted(t, change) else 0.0
        level[ramp] = previous + (target - previous) * (t[ramp] - change) / edge
        level[after] = target
    return t, level


PATTERN_I = [1, -1, -1, 1, 1, 1, -1, 1, -1, -1, 1, -1]
PATTERN_Q = [-1, -1, 1, 1, -1, 1, 1, 1, -1, 1, -1, -1]


def test_bits_are_read_one_a_clock():
    t, qi = flip_flop(PATTERN_I)
    _, qq = flip_flop(PATTERN_Q)
    got_i, got_q = bits.read_bits(t, qi, qq, FIRST_EDGE, PERIOD, len(PATTERN_I), AFTER, VLOGIC)
    print("I", got_i, "Q", got_q)
    assert list(got_i) == PATTERN_I
    assert list(got_q) == PATTERN_Q


def test_bit_k_is_read_after_edge_k_plus_1():
    t, qi = flip_flop(PATTERN_I)
    times = bits.capture_times(FIRST_EDGE, PERIOD, 3, AFTER)
    assert times == pytest.approx([22e-9, 30e-9, 38e-9], abs=1e-15)

    # reading at the edge itself would give the previous bit
    early = bits.sample(t, qi, times - AFTER + 0.1e-9, VLOGIC)
    assert list(early) == [-1] + PATTERN_I[:2]


def test_a_level_between_the_rails_fails():
    t, qi = flip_flop(PATTERN_I)
    times = bits.capture_times(FIRST_EDGE, PERIOD, len(PATTERN_I), AFTER)
    qi[np.abs(t - times[5]) < 1e-9] = 0.6
    with pytest.raises(MeasError, match="between the logic levels"):
        bits.sample(t, qi, times, VLOGIC)


def test_case_with_a_bit_stuck_mid_level_fails():
    t, qi, qq = bits.read_capture(CASES / "capture_mid_level.txt")
    print(f"{len(t)} points read")
    bits.read_bits(t, qi, qi, FIRST_EDGE, PERIOD, 3, AFTER, VLOGIC)
    with pytest.raises(MeasError, match="between the logic levels"):
        bits.read_bits(t, qi, qq, FIRST_EDGE, PERIOD, 3, AFTER, VLOGIC)


@pytest.mark.parametrize("clocks, after", [(13, AFTER), (12, 0.0), (12, PERIOD), (0, AFTER)])
def test_sampling_outside_the_run_or_the_period_fails(clocks, after):
    t, qi = flip_flop(PATTERN_I)
    with pytest.raises(MeasError):
        bits.read_bits(t, qi, qi, FIRST_EDGE, PERIOD, clocks, after, VLOGIC)


def test_garbled_or_missing_input_fails(tmp_path):
    t, qi = flip_flop(PATTERN_I)
    broken = qi.copy()
    broken[100] = np.nan
    with pytest.raises(MeasError):
        bits.read_bits(t, broken, qi, FIRST_EDGE, PERIOD, 12, AFTER, VLOGIC)
    with pytest.raises(MeasError):
        bits.read_bits(t[::-1], qi, qi, FIRST_EDGE, PERIOD, 12, AFTER, VLOGIC)
    with pytest.raises(MeasError):
        bits.read_bits(t, qi[:-1], qi, FIRST_EDGE, PERIOD, 12, AFTER, VLOGIC)
    with pytest.raises(MeasError):
        bits.read_capture(tmp_path / "none.txt")
    with pytest.raises(MeasError, match="no column"):
        bits.read_capture(CASES / "capture_mid_level.txt", names=("time", "qi", "qx"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time qi qq\n0 0 0\n1e-9 1.2 x\n")
    with pytest.raises(MeasError):
        bits.read_capture(garbled)


def test_first_differing_clock_on_either_path():
    i = np.array([1, 1, -1, 1, -1])
    q = np.array([-1, 1, 1, -1, -1])
    assert bits.first_difference((i, q), (i.copy(), q.copy())) is None
    flipped = q.copy()
    flipped[3] = 1
    assert bits.first_difference((i, q), (i, flipped)) == 3
    early = i.copy()
    early[1] = -1
    assert bits.first_difference((i, q), (early, flipped)) == 1


def test_first_difference_needs_equal_lengths():
    i = np.array([1, -1, 1])
    with pytest.raises(MeasError):
        bits.first_difference((i, i), (i[:2], i[:2]))
