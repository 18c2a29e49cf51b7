"""Tests of meas.loopfit."""

import math

import numpy as np
import pytest

from meas import MeasError
from meas.loopfit import (decision_law, mean_delay, dynamic_range, input_noise, nearest_code, peak_sndr, stage_resonance,
                          trim_scale)


def law(step=0.02):
    return {code: 1.0 / (1 + step * (code - 16)) for code in range(32)}


def test_trim_scale_is_one_at_the_reset_code():
    scale = trim_scale({code: 3 * value for code, value in law().items()})
    assert scale[16] == 1.0
    assert scale[0] == pytest.approx(1 / (1 - 0.32))
    assert scale[31] == pytest.approx(1 / 1.30)


def test_trim_scale_refuses_a_missing_code():
    values = law()
    del values[7]
    with pytest.raises(MeasError, match="misses codes 7"):
        trim_scale(values)


def test_trim_scale_refuses_a_code_outside_the_range():
    values = law()
    values[32] = 1.0
    with pytest.raises(MeasError, match="outside"):
        trim_scale(values)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_trim_scale_refuses_a_bad_value(bad):
    values = law()
    values[3] = bad
    with pytest.raises(MeasError):
        trim_scale(values)


def test_stage_resonance_is_gc_over_c():
    assert stage_resonance(51e-6, 51e-6, 3.5e-6, 3.5e-6, 2e-12, 2e-12) == pytest.approx(
        51e-6 / (2 * math.pi * 2e-12), rel=1e-9)


def test_stage_resonance_of_unequal_paths_is_the_geometric_mean():
    expected = math.sqrt(50e-6 * 52e-6 / (2e-12 * 2.1e-12)) / (2 * math.pi)
    forward = stage_resonance(50e-6, 52e-6, 0, 0, 2e-12, 2.1e-12)
    swapped = stage_resonance(52e-6, 50e-6, 0, 0, 2.1e-12, 2e-12)
    assert forward == pytest.approx(expected, rel=1e-9)
    assert swapped == pytest.approx(expected, rel=1e-9)


def test_stage_resonance_doubles_with_half_the_capacitance():
    full = stage_resonance(51e-6, 51e-6, 0, 0, 2e-12, 2e-12)
    half = stage_resonance(51e-6, 51e-6, 0, 0, 1e-12, 1e-12)
    assert half == pytest.approx(2 * full, rel=1e-9)


def test_stage_resonance_with_unequal_losses():
    gc, c = 51e-6, 2e-12
    expected = math.sqrt((gc / c) ** 2 + (1e-6 * 9e-6) / c ** 2 - ((1e-6 + 9e-6) / (2 * c)) ** 2)
    assert stage_resonance(gc, gc, 1e-6, 9e-6, c, c) == pytest.approx(expected / (2 * math.pi), rel=1e-9)


def test_stage_resonance_refuses_a_backward_or_empty_stage():
    with pytest.raises(MeasError):
        stage_resonance(-51e-6, 51e-6, 0, 0, 2e-12, 2e-12)
    with pytest.raises(MeasError):
        stage_resonance(51e-6, 51e-6, 0, 0, 0, 2e-12)
    with pytest.raises(MeasError):
        stage_resonance(51e-6, float("nan"), 0, 0, 2e-12, 2e-12)


def test_nearest_code_from_either_side():
    centre = {15: 4.20e6, 16: 4.10e6, 17: 4.00e6}
    assert nearest_code(centre, 4.092e6) == 16
    assert nearest_code(centre, 4.04e6) == 17
    rising = {15: 4.00e6, 16: 4.10e6, 17: 4.20e6}
    assert nearest_code(rising, 4.04e6) == 15


def test_nearest_code_takes_the_lower_code_on_a_tie():
    assert nearest_code({9: 4.0e6, 8: 4.2e6}, 4.1e6) == 8


def test_nearest_code_refuses_nothing_and_nan():
    with pytest.raises(MeasError):
        nearest_code({}, 4.092e6)
    with pytest.raises(MeasError):
        nearest_code({3: float("nan")}, 4.092e6)


def test_input_noise_of_two_paths():
    gain = 40e-6
    per_path = 150e-9 * gain
    total = math.sqrt(2) * per_path
    assert input_noise(total, [gain, gain]) == pytest.approx(150e-9, rel=1e-12)
    assert input_noise(total, [gain]) == pytest.approx(math.sqrt(2) * 150e-9, rel=1e-12)


def test_input_noise_refuses_bad_input():
    with pytest.raises(MeasError):
        input_noise(1e-12, [])
    with pytest.raises(MeasError):
        input_noise(1e-12, [40e-6, 0])
    with pytest.raises(MeasError):
        input_noise(float("nan"), [40e-6])


def test_mean_delay_is_the_mean_edge():
    assert mean_delay([1.1e-9, 1.2e-9, 1.3e-9]) == pytest.approx(1.2e-9)
    assert mean_delay([1.3e-9, 1.1e-9]) == pytest.approx(1.2e-9)


@pytest.mark.parametrize("delays", [[], [1.1e-9, -0.2e-9], [1.1e-9, 9e-9], [float("nan")]])
def test_mean_delay_refuses_missed_edges(delays):
    with pytest.raises(MeasError):
        mean_delay(delays)


LEVELS = [-40.0, -30.0, -20.0, -12.0, -6.0, -3.0, -2.0, -1.0]


def sweep(dr=60.0, overload=-3.0):
    return [min(dr + level, dr + overload - 4 * (level - overload)) for level in LEVELS]


def test_peak_sndr_and_its_level():
    assert peak_sndr(LEVELS, sweep()) == (57.0, -3.0)
    assert peak_sndr(LEVELS[::-1], sweep()[::-1]) == (57.0, -3.0)


def test_dynamic_range_from_the_low_levels():
    assert dynamic_range(LEVELS, sweep(dr=58.0)) == pytest.approx(58.0)
    assert dynamic_range(LEVELS[::-1], sweep(dr=58.0)[::-1]) == pytest.approx(58.0)


def test_dynamic_range_averages_the_low_levels():
    sndr = sweep()
    sndr[0] += 1.0
    sndr[1] -= 3.0
    assert dynamic_range(LEVELS, sndr) == pytest.approx(59.0)


def test_dynamic_range_needs_a_low_level():
    with pytest.raises(MeasError, match="no level"):
        dynamic_range([-6.0, -3.0], [50.0, 53.0])


@pytest.mark.parametrize("levels, sndr", [
    ([], []),
    ([-6.0, -3.0], [50.0]),
    ([-6.0, -6.0], [50.0, 51.0]),
    ([-6.0, -3.0], [50.0, float("nan")]),
])
def test_sweeps_refuse_garbled_input(levels, sndr):
    with pytest.raises(MeasError):
        peak_sndr(levels, sndr)
    with pytest.raises(MeasError):
        dynamic_range(np.array(levels) - 40, sndr)


# decision law from the quantizer deck's edges

def quantizer_edges(shift_small=-3e-12, shift_smaller=-4e-12):
    rise, fall = 1.174e-9, 1.147e-9
    return [(0.1, ("dac", "fall"), fall), (0.1, ("dac", "rise"), rise), (0.1, ("dac", "fall"), fall + 0.2e-12),
            (0.1, ("dac2", "rise"), rise + 1e-12), (0.1, ("dac2", "fall"), fall - 1e-12),
            (2e-3, ("dac", "rise"), rise + shift_small), (2e-3, ("dac2", "fall"), fall - 1e-12 + shift_small),
            (0.5e-3, ("dac", "fall"), fall + 0.1e-12 + shift_smaller),
            (0.5e-3, ("dac2", "rise"), rise + 1e-12 + shift_smaller)]


def test_decision_law_takes_each_edge_against_its_own_reference():
    law = decision_law(quantizer_edges())
    print("law", law)
    assert [level for level, _ in law] == [0.5e-3, 2e-3, 0.1]
    assert law[0][1] == pytest.approx(-4e-12, abs=1e-16)
    assert law[1][1] == pytest.approx(-3e-12, abs=1e-16)
    assert law[2][1] == 0.0


def test_decision_law_keeps_a_later_small_edge_positive():
    law = dict(decision_law(quantizer_edges(shift_small=2e-12, shift_smaller=5e-12)))
    assert law[2e-3] == pytest.approx(2e-12, abs=1e-16)
    assert law[0.5e-3] == pytest.approx(5e-12, abs=1e-16)


def test_decision_law_does_not_depend_on_the_order_of_the_edges():
    edges = quantizer_edges(shift_small=-1e-12, shift_smaller=-6e-12)
    assert decision_law(edges) == decision_law(edges[::-1])


def test_decision_law_averages_unequal_edges_of_one_level():
    edges = quantizer_edges()
    edges[5] = (2e-3, ("dac", "rise"), 1.174e-9 - 1e-12)
    edges[6] = (2e-3, ("dac2", "fall"), 1.147e-9 - 1e-12 - 5e-12)
    assert dict(decision_law(edges))[2e-3] == pytest.approx(-3e-12, abs=1e-16)
    assert dict(decision_law(edges[::-1]))[2e-3] == pytest.approx(-3e-12, abs=1e-16)


def test_decision_law_of_reference_edges_alone_is_zero():
    assert decision_law(quantizer_edges()[:5]) == [(0.1, 0.0)]


@pytest.mark.parametrize("edit", [
    lambda edges: [edge for edge in edges if edge[0] != 0.1],
    lambda edges: [edge for edge in edges if edge[1] != ("dac2", "rise") or edge[0] != 0.1],
    lambda edges: edges + [(2e-3, ("dac", "rise"), 9.2e-9)],
    lambda edges: edges + [(2e-3, ("dac", "rise"), -1e-12)],
    lambda edges: edges + [(2e-3, ("dac", "rise"), float("nan"))],
    lambda edges: edges + [(0.0, ("dac", "rise"), 1.17e-9)],
    lambda edges: edges + [(-2e-3, ("dac", "rise"), 1.17e-9)],
    lambda edges: [],
])
def test_decision_law_refuses_missing_or_garbled_edges(edit):
    with pytest.raises(MeasError):
        decision_law(edit(quantizer_edges()))
