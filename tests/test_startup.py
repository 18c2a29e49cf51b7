"""Tests of meas.startup."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError
from meas import startup

CASES = Path(__file__).resolve().parent / "cases"
VCM = 1.65
OPERATING = {"nbias": 0.8, "pbias": 2.2}


def test_case_that_settles():
    t, pairs, bias = startup.read_run(CASES / "startup_settles.txt", ["s1i", "yi"], ["nbias", "pbias"])
    settle, slowest = startup.judge(t, pairs, bias, VCM, OPERATING)
    print(f"settles at {settle * 1e6:.3f} us, last {slowest}")

    # s1i's common mode enters 20 mV of vcm at 0.5 us + ln(1.65 / 0.02) us
    assert slowest == "cm_s1i"
    assert settle == pytest.approx(0.5e-6 + np.log(1.65 / 0.02) * 1e-6, abs=20e-9)


def test_case_with_a_node_stuck_at_300_mv_fails():
    t, pairs, bias = startup.read_run(CASES / "startup_stuck.txt", ["s1i", "yi"], ["nbias", "pbias"])
    with pytest.raises(MeasError, match="cm_s1i ends at 0.3"):
        startup.judge(t, pairs, bias, VCM, OPERATING)


def test_flat_node_off_target_fails_though_it_does_not_move():
    t = np.linspace(0, 10e-6, 401)
    flat = np.full_like(t, 1.62)
    with pytest.raises(MeasError, match="cm_s2q"):
        startup.judge(t, {"s2q": (flat, flat)}, {"nbias": np.full_like(t, 0.8)}, VCM, OPERATING)


def test_bias_line_is_held_to_one_percent_of_its_operating_value():
    t = np.linspace(0, 10e-6, 401)
    node = np.full_like(t, VCM)
    pairs = {"s1i": (node, node)}
    startup.judge(t, pairs, {"nbias": np.full_like(t, 0.8 * 1.009)}, VCM, OPERATING)
    with pytest.raises(MeasError, match="nbias"):
        startup.judge(t, pairs, {"nbias": np.full_like(t, 0.8 * 1.011)}, VCM, OPERATING)
    with pytest.raises(MeasError, match="pbias"):
        startup.judge(t, pairs, {"pbias": np.full_like(t, 2.2 * 0.989)}, VCM, OPERATING)


def exponential(t, start, target, tau):
    return target + (start - target) * np.exp(-t / tau)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_signal_sets_the_time_in_either_order(order):
    t = np.linspace(0, 20e-6, 4001)
    taus = {"fast": 1e-6, "slow": 2e-6}
    signals = {name: (exponential(t, 0.0, VCM, taus[name]), VCM, 0.02) for name in order}
    settle, slowest = startup.settle_time(t, signals)
    assert slowest == "slow"
    assert settle == pytest.approx(2e-6 * np.log(VCM / 0.02), rel=1e-3)


def test_overshoot_counts_from_either_side():
    t = np.linspace(0, 20e-6, 4001)
    above = VCM + 0.3 * np.exp(-t / 1e-6)
    below = VCM - 0.3 * np.exp(-t / 1e-6)
    for wave in (above, below):
        settle, _ = startup.settle_time(t, {"x": (wave, VCM, 0.02)})
        assert settle == pytest.approx(1e-6 * np.log(0.3 / 0.02), rel=1e-3)


def test_missing_or_garbled_input_fails(tmp_path):
    t = np.linspace(0, 10e-6, 401)
    node = np.full_like(t, VCM)
    with pytest.raises(MeasError, match="no operating value"):
        startup.judge(t, {"s1i": (node, node)}, {"ntrk": node}, VCM, OPERATING)
    with pytest.raises(MeasError):
        startup.judge(t, {}, {"nbias": node}, VCM, OPERATING)
    broken = node.copy()
    broken[7] = np.nan
    with pytest.raises(MeasError):
        startup.judge(t, {"s1i": (broken, node)}, {"nbias": np.full_like(t, 0.8)}, VCM, OPERATING)
    with pytest.raises(MeasError, match="no column"):
        startup.read_run(CASES / "startup_settles.txt", ["s1i", "s2i"], ["nbias"])
    with pytest.raises(MeasError):
        startup.read_run(tmp_path / "none.txt", ["s1i"], ["nbias"])
    headless = tmp_path / "headless.txt"
    headless.write_text("0 1 2\n1 1 2\n")
    with pytest.raises(MeasError, match="name the columns"):
        startup.read_run(headless, ["s1i"], ["nbias"])
