"""Smoke test of the built behavioural model."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import spectrum

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "Vtb_model"
IDEAL = ROOT / "model" / "ideal.params"
FS = 125e6
TONE_ON_BIN = 17 * FS / 512


def rk4_step(slope, t, h, v1, v2, dac):
    """One classical Runge-Kutta step of both stages with the DAC level held."""
    a1, a2 = slope(t, v1, v2, dac)
    b1, b2 = slope(t + h / 2, v1 + h / 2 * a1, v2 + h / 2 * a2, dac)
    c1, c2 = slope(t + h / 2, v1 + h / 2 * b1, v2 + h / 2 * b2, dac)
    d1, d2 = slope(t + h, v1 + h * c1, v2 + h * c2, dac)
    return v1 + h / 6 * (a1 + 2 * b1 + 2 * c1 + d1), v2 + h / 6 * (a2 + 2 * b2 + 2 * c2 + d2)


@pytest.fixture(scope="module", autouse=True)
def built_model():
    if not MODEL.exists():
        pytest.fail(f"{MODEL} is missing; run 'make model' first")


def params(tmp_path, name="run.params", **changes):
    lines = []
    for line in IDEAL.read_text().splitlines():
        key = line.split("=")[0].strip()
        if key in changes:
            line = f"{key} = {changes.pop(key)}"
        lines.append(line)
    lines += [f"{key} = {value}" for key, value in changes.items()]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, param_file, clocks=576, seed=1, tone=4.150e6, level=-6.0, name="out.txt"):
    out = tmp_path / name
    result = subprocess.run(
        [str(MODEL), f"+params={param_file}", f"+seed={seed}", f"+clocks={clocks}",
         f"+tone={tone}", f"+level={level}", f"+out={out}"],
        capture_output=True, text=True)
    return result, out


def table(path):
    return np.loadtxt(path)


# reference of the loop equations, fine RK4 with the DAC edge on a step boundary

def reference(clocks, delay_fraction=0.4, level=-6.0, tone=4.150e6, steps=640):
    g1 = gd = g1b = 36e-6
    g2, gb1, gc, gm1, gm2, c = 3.5e-6, 1.08e-6, 51e-6, 74e-6, 45e-6, 2e-12
    amplitude = 0.9 * 10 ** (level / 20)
    h = 1 / (FS * steps)
    switch = round(delay_fraction * steps)

    def slope(t, v1, v2, dac):
        vin = amplitude * np.exp(2j * np.pi * tone * t)
        d1 = (g1 * vin - gd * dac - g2 * v1 - gb1 * v2 + 1j * gc * v1) / c
        d2 = (g1b * v1 - g2 * v2 + 1j * gc * v2) / c
        return d1, d2

    v1 = v2 = 0j
    dac_old = dac_new = 0j
    bits, states = [], []
    for n in range(clocks):
        y = gm1 * v1 + gm2 * v2
        bit = complex(1 if y.real >= 0 else -1, 1 if y.imag >= 0 else -1)
        bits.append(bit)
        states.append((v1, v2))
        dac_old, dac_new = dac_new, 0.9 * bit
        for k in range(steps):
            t = (n * steps + k) * h
            dac = dac_old if k < switch else dac_new
            v1, v2 = rk4_step(slope, t, h, v1, v2, dac)
    return np.array(bits), np.array(states)


def test_model_follows_the_loop_equations(tmp_path):
    clocks = 120
    result, out = run(tmp_path, params(tmp_path, noise=0), clocks=clocks)
    assert result.returncode == 0, result.stderr
    data = table(out)
    bits, states = reference(clocks)
    print(f"comparing {clocks} clocks with the reference")

    # each line holds the bits decided at its edge and the states at that edge
    model_bits = (2 * data[:, 0] - 1) + 1j * (2 * data[:, 1] - 1)
    assert np.array_equal(model_bits, bits)
    model_v1 = data[:, 2] + 1j * data[:, 3]
    model_v2 = data[:, 4] + 1j * data[:, 5]
    assert np.max(np.abs(model_v1 - states[:, 0])) < 2e-5
    assert np.max(np.abs(model_v2 - states[:, 1])) < 2e-5


def test_tone_reads_minus_6_dbfs_with_states_in_range(tmp_path):
    result, out = run(tmp_path, IDEAL)
    assert result.returncode == 0, result.stderr
    data = table(out)
    levels = spectrum.measure_bits(data[:, 0], data[:, 1])
    print(levels)
    assert levels["tone_dbfs"] == pytest.approx(-6.02, abs=0.3)
    assert levels["sndr_db"] > 40
    assert np.max(np.abs(data[:, 2:])) < 0.45


def test_negative_frequency_tone_is_not_in_band(tmp_path):
    result, out = run(tmp_path, IDEAL, clocks=4608, tone=-TONE_ON_BIN)
    assert result.returncode == 0, result.stderr
    data = table(out)
    levels = spectrum.measure_bits(data[:, 0], data[:, 1], clocks=4608, record=4096,
                                   tone=TONE_ON_BIN)
    print(levels)
    assert levels["image_db"] < -20


def ok(run_result):
    """Output file of a run that must succeed and write something."""
    result, out = run_result
    assert result.returncode == 0, result.stdout + result.stderr
    assert out.exists() and out.stat().st_size > 0, f"{out} is missing or empty"
    return out


def test_seeds_differ_and_repeat(tmp_path):
    param_file = params(tmp_path)
    first = ok(run(tmp_path, param_file, seed=1, name="a.txt"))
    again = ok(run(tmp_path, param_file, seed=1, name="b.txt"))
    other = ok(run(tmp_path, param_file, seed=2, name="c.txt"))
    assert first.read_text() == again.read_text()
    assert first.read_text() != other.read_text()


def test_path_keys_set_one_path(tmp_path):
    clocks = 4608
    images = {}
    for name, changes in (("matched", {}), ("g1_q", {"g1_q": 32.4e-6})):
        result, out = run(tmp_path, params(tmp_path, f"{name}.params", **changes),
                          clocks=clocks, tone=TONE_ON_BIN, name=f"{name}.txt")
        assert result.returncode == 0, result.stderr
        data = table(out)
        images[name] = spectrum.measure_bits(data[:, 0], data[:, 1], clocks=clocks,
                                             record=4096, tone=TONE_ON_BIN)["image_db"]
    print(images)

    # a 10% gain error on one path puts the image near 20 log10(0.05 / 0.95), -25.6 dB
    assert images["matched"] > 35
    assert images["g1_q"] == pytest.approx(25.6, abs=1.5)


def test_suffixed_key_wins_whatever_its_place(tmp_path):
    before = params(tmp_path, "before.params")
    before.write_text("g1_q = 32.4e-6\n" + before.read_text())
    after = params(tmp_path, "after.params", g1_q=32.4e-6)
    first = ok(run(tmp_path, before, name="before.txt"))
    second = ok(run(tmp_path, after, name="after.txt"))
    matched = ok(run(tmp_path, IDEAL, name="matched.txt"))
    assert first.read_text() == second.read_text()
    assert first.read_text() != matched.read_text()


@pytest.mark.parametrize("key, value", [("c_1q", 2.2e-12), ("cb1", 15e-15)])
def test_node_and_lead_keys_move_the_output(tmp_path, key, value):
    matched = ok(run(tmp_path, IDEAL, name="matched.txt"))
    changed = ok(run(tmp_path, params(tmp_path, **{key: value}), name="changed.txt"))
    assert changed.read_text() != matched.read_text()


@pytest.mark.parametrize("line", ["gx = 1", "g2_3i = 1e-6", "g1 1e-6", "g1_1i = 1e-6",
                                  "g2_i = 1e-6", "fs_i = 1e6", "steps = 8", "gd_delay = -1e-9",
                                  "gd_delay = 45e-9"])
def test_bad_parameter_file_fails(tmp_path, line):
    path = params(tmp_path)
    path.write_text(path.read_text() + line + "\n")
    result, _ = run(tmp_path, path)
    assert result.returncode != 0
    assert "durqan_model" in result.stdout + result.stderr


def test_gd_delay_adds_to_the_loop_delay_without_the_path(tmp_path):
    split = ok(run(tmp_path, params(tmp_path, "split.params", noise=0, loop_delay=1.6e-9,
                                    gd_delay=2.4e-9), name="split.txt"))
    whole = ok(run(tmp_path, params(tmp_path, "whole.params", noise=0, loop_delay=4.0e-9),
                   name="whole.txt"))
    first, second = table(split), table(whole)
    print("largest state difference", np.max(np.abs(first[:, 2:] - second[:, 2:])))
    assert np.array_equal(first[:, :2], second[:, :2])
    assert np.max(np.abs(first[:, 2:] - second[:, 2:])) < 1e-6


def test_gd_delay_leaves_the_path_on_the_loop_delay(tmp_path):
    # With gd and the path on one delay the split run is the whole run. With gd 1.2 Ts late and
    # the path 0.2 Ts late, the path shows the newest decision at the next edge and not the one
    # before, so the records part.
    common = {"noise": 0, "gdy": 5e-6}
    same = ok(run(tmp_path, params(tmp_path, "same.params", loop_delay=9.6e-9, gd_delay=0,
                                   **common), name="same.txt"))
    whole = ok(run(tmp_path, params(tmp_path, "whole.params", loop_delay=9.6e-9, **common),
                   name="whole.txt"))
    split = ok(run(tmp_path, params(tmp_path, "split.params", loop_delay=1.6e-9,
                                    gd_delay=8.0e-9, **common), name="split.txt"))
    assert same.read_text() == whole.read_text()
    assert not np.array_equal(table(split)[:, :2], table(whole)[:, :2])


def test_missing_parameter_file_fails(tmp_path):
    result, _ = run(tmp_path, tmp_path / "none.params")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


# trim tables and calibration keys; the conversion runs at code 16

@pytest.mark.parametrize("key, moves", [("trim_rppd_c16", True), ("trim_rhigh_c16", True),
                                        ("trim_rppd_c15", False), ("trim_rhigh_c17", False),
                                        ("sustain_g", False), ("sustain_amp", False)])
def test_trim_keys_act_at_their_code_only(tmp_path, key, moves):
    matched = ok(run(tmp_path, IDEAL, name="matched.txt"))
    changed = ok(run(tmp_path, params(tmp_path, **{key: 1.1}), name="changed.txt"))
    assert (changed.read_text() != matched.read_text()) == moves


def test_trim_scale_of_code_16_scales_every_transconductor(tmp_path):
    scaled = {name: f"{value * 1.1:.12g}" for name, value in
              (("g1", 36e-6), ("gd", 36e-6), ("g1b", 36e-6), ("gm1", 74e-6), ("gm2", 45e-6),
               ("gc", 51e-6), ("g2", 3.5e-6), ("gb1", 1.08e-6))}
    by_table = ok(run(tmp_path, params(tmp_path, "table.params", trim_rppd_c16=1.1,
                                       trim_rhigh_c16=1.1), name="table.txt"))
    by_value = ok(run(tmp_path, params(tmp_path, "value.params", **scaled), name="value.txt"))
    first, second = table(by_table), table(by_value)
    assert np.array_equal(first[:, :2], second[:, :2])
    assert np.max(np.abs(first[:, 2:] - second[:, 2:])) < 1e-9


@pytest.mark.parametrize("line", ["trim_rppd_c32 = 1", "trim_rppd_c1 = 1", "trim_rppd_cx1 = 1",
                                  "trim_rhigh_c05_i = 1", "trim_rppd_c07 = 0", "sustain_g_i = 1e-6"])
def test_bad_trim_key_fails(tmp_path, line):
    path = params(tmp_path)
    path.write_text(path.read_text() + line + "\n")
    result, _ = run(tmp_path, path)
    assert result.returncode != 0
    assert "durqan_model" in result.stdout + result.stderr


# decision law: extra DAC delay against |Y| at the sampling edge

def law_lines(points):
    lines = {}
    for k, (level, delay) in enumerate(points):
        lines[f"decision_y_{k:02d}"] = level
        lines[f"decision_delay_{k:02d}"] = delay
    return lines


def law_delay(level, points):
    """Extra delay of the law at |Y|, linear in ln |Y| and flat outside its points."""
    levels = [point[0] for point in points]
    delays = [point[1] for point in points]
    return float(np.interp(np.log(max(level, 1e-30)), np.log(levels), delays))


def reference_with_law(clocks, points, delay_fraction=0.4, steps=640):
    """The loop equations with each path's DAC edge moved by the law for its own |Y|."""
    g1 = gd = g1b = 36e-6
    g2, gb1, gc, gm1, gm2, c, rsum = 3.5e-6, 1.08e-6, 51e-6, 74e-6, 45e-6, 2e-12, 10e3
    amplitude = 0.9 * 10 ** (-6.0 / 20)
    period = 1 / FS

    def slope(t, v1, v2, dac):
        vin = amplitude * np.exp(2j * np.pi * 4.150e6 * t)
        return ((g1 * vin - gd * dac - g2 * v1 - gb1 * v2 + 1j * gc * v1) / c,
                (g1b * v1 - g2 * v2 + 1j * gc * v2) / c)

    v1 = v2 = 0j
    old = new = 0j
    bits, states = [], []
    for n in range(clocks):
        y = rsum * (gm1 * v1 + gm2 * v2)
        bit = complex(1 if y.real >= 0 else -1, 1 if y.imag >= 0 else -1)
        bits.append(bit)
        states.append((v1, v2))
        old, new = new, 0.9 * bit
        switch_i = delay_fraction * period + law_delay(abs(y.real), points)
        switch_q = delay_fraction * period + law_delay(abs(y.imag), points)
        times = sorted(set(np.linspace(0, period, steps + 1).tolist() + [switch_i, switch_q]))
        for start, stop in zip(times[:-1], times[1:]):
            middle = 0.5 * (start + stop)
            dac = complex(new.real if middle >= switch_i else old.real,
                          new.imag if middle >= switch_q else old.imag)
            t, h = n * period + start, stop - start
            v1, v2 = rk4_step(slope, t, h, v1, v2, dac)
    return np.array(bits), np.array(states)


def test_each_dac_edge_moves_by_the_law_for_its_own_y(tmp_path):
    # 2 ns later at 20 mV and below, none at 200 mV and above, so the edges spread over 0.25 Ts
    points = [(0.02, 2e-9), (0.2, 0.0)]
    clocks = 120
    result, out = run(tmp_path, params(tmp_path, noise=0, **law_lines(points)), clocks=clocks)
    assert result.returncode == 0, result.stderr
    data = table(out)
    bits, states = reference_with_law(clocks, points)
    plain, _ = reference_with_law(clocks, [(1.0, 0.0)])
    print(f"comparing {clocks} clocks with the reference; "
          f"{np.count_nonzero(bits != plain)} decisions differ from a loop without the law")
    assert np.count_nonzero(bits != plain) > 0
    model_bits = (2 * data[:, 0] - 1) + 1j * (2 * data[:, 1] - 1)
    assert np.array_equal(model_bits, bits)
    assert np.max(np.abs(data[:, 2] + 1j * data[:, 3] - states[:, 0])) < 2e-5
    assert np.max(np.abs(data[:, 4] + 1j * data[:, 5] - states[:, 1])) < 2e-5


def test_flat_law_adds_to_the_loop_delay_of_gd_and_the_path(tmp_path):
    common = {"noise": 0, "gdy": 5e-6, "gd_delay": 0.8e-9}
    law = ok(run(tmp_path, params(tmp_path, "law.params", loop_delay=2.2e-9,
                                  **law_lines([(1e-3, 1e-9), (0.5, 1e-9)]), **common), name="law.txt"))
    whole = ok(run(tmp_path, params(tmp_path, "whole.params", loop_delay=3.2e-9, **common),
                   name="whole.txt"))
    first, second = table(law), table(whole)
    print("largest state difference", np.max(np.abs(first[:, 2:] - second[:, 2:])))
    assert np.array_equal(first[:, :2], second[:, :2])
    assert np.max(np.abs(first[:, 2:] - second[:, 2:])) < 1e-9


def test_zero_law_leaves_the_model_as_it_was(tmp_path):
    zero = ok(run(tmp_path, params(tmp_path, "zero.params", **law_lines([(1e-3, 0.0), (0.1, 0.0)])),
                  name="zero.txt"))
    none = ok(run(tmp_path, IDEAL, name="none.txt"))
    assert zero.read_text() == none.read_text()


@pytest.mark.parametrize("lines", [
    ["decision_y_00 = 1e-3"],
    ["decision_delay_00 = 1e-12"],
    ["decision_y_01 = 1e-3", "decision_delay_01 = 1e-12"],
    ["decision_y_00 = 2e-3", "decision_delay_00 = 0", "decision_y_01 = 1e-3", "decision_delay_01 = 0"],
    ["decision_y_00 = 1e-3", "decision_delay_00 = 0", "decision_y_01 = 1e-3", "decision_delay_01 = 0"],
    ["decision_y_00 = 0", "decision_delay_00 = 0"],
    ["decision_y_00 = 1e-3", "decision_y_00 = 2e-3", "decision_delay_00 = 0"],
    ["decision_y_08 = 1e-3", "decision_delay_08 = 0"],
    ["decision_y_0 = 1e-3", "decision_delay_0 = 0"],
    ["decision_y_00_i = 1e-3", "decision_delay_00 = 0"],
    ["decision_y_00 = 1e-3", "decision_delay_00 = -4e-9"],
    ["decision_y_00 = 1e-3", "decision_delay_00 = 45e-9"],
])
def test_bad_decision_law_fails(tmp_path, lines):
    path = params(tmp_path)
    path.write_text(path.read_text() + "\n".join(lines) + "\n")
    result, _ = run(tmp_path, path)
    assert result.returncode != 0
    assert "durqan_model" in result.stdout + result.stderr
