"""Tests of meas.calibration."""

import numpy as np
import pytest

from meas import MeasError
from meas.calibration import nearest_code, read_figures, read_sweep

FS = 125e6


def falling(count=32, first=5.0e6, step=0.1e6):
    return [first - step * k for k in range(count)]


def write_sweep(path, frequencies, clocks=2048, sense=1, skip=None):
    with open(path, "w") as handle:
        for code, freq in enumerate(frequencies):
            if code == skip:
                continue
            for clock in range(clocks):
                phase = 2 * np.pi * freq * clock / FS
                handle.write(f"{code} {clock} {0.2 * np.cos(phase):.9e} "
                             f"{sense * 0.2 * np.sin(phase):.9e}\n")


# nearest code

def test_nearest_code_between_two_codes():
    # codes 3 and 4 rotate at 4.7 and 4.6 MHz
    assert nearest_code(falling(), 4.62e6) == (4, False)
    assert nearest_code(falling(), 4.68e6) == (3, False)


def test_nearest_code_on_a_code():
    assert nearest_code(falling(), 3.5e6) == (15, False)


def test_nearest_code_at_the_ends():
    assert nearest_code(falling(), 5.0e6) == (0, False)
    assert nearest_code(falling(), 1.9e6) == (31, False)


def test_target_beyond_code_0():
    assert nearest_code(falling(), 5.01e6) == (0, True)


def test_target_beyond_code_31():
    assert nearest_code(falling(), 1.89e6) == (31, True)


def test_rotation_rising_with_the_code_fails():
    with pytest.raises(MeasError):
        nearest_code(falling()[::-1], 4.0e6)


def test_one_step_out_of_order_fails():
    frequencies = falling()
    frequencies[10], frequencies[11] = frequencies[11], frequencies[10]
    with pytest.raises(MeasError):
        nearest_code(frequencies, 4.0e6)


def test_negative_rotation_fails():
    with pytest.raises(MeasError):
        nearest_code([-f for f in falling()[::-1]], -4.0e6)


def test_too_few_codes_fail():
    with pytest.raises(MeasError):
        nearest_code([4.0e6], 4.0e6)


# sweep

def test_sweep_reads_each_code(tmp_path):
    path = tmp_path / "sweep.txt"
    frequencies = [4.3e6, 4.1e6, 3.9e6]
    write_sweep(path, frequencies)
    measured = read_sweep(path, FS, codes=3)
    assert measured == pytest.approx(frequencies, rel=1e-4)


def test_sweep_reads_clockwise_as_negative(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [4.1e6, 3.9e6], sense=-1)
    assert read_sweep(path, FS, codes=2) == pytest.approx([-4.1e6, -3.9e6], rel=1e-4)


def test_sweep_missing_code_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [4.3e6, 4.1e6, 3.9e6], skip=1)
    with pytest.raises(MeasError):
        read_sweep(path, FS, codes=3)


def test_sweep_extra_code_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [4.3e6, 4.1e6, 3.9e6])
    with pytest.raises(MeasError):
        read_sweep(path, FS, codes=2)


def test_sweep_garbled_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [4.3e6, 4.1e6])
    with open(path, "a") as handle:
        handle.write("1 2048 0.1\n")
    with pytest.raises(MeasError):
        read_sweep(path, FS, codes=2)


def test_sweep_missing_file_fails(tmp_path):
    with pytest.raises(MeasError):
        read_sweep(tmp_path / "none.txt", FS)


# figures

def test_figures_read():
    text = "tb_logic: mode calibrate\ncode = 5\ncal_error = 0\nother = 3\n"
    assert read_figures(text, ("code", "cal_error")) == {"code": 5, "cal_error": 0}


def test_missing_figure_fails():
    with pytest.raises(MeasError):
        read_figures("code = 5\n", ("code", "cal_error"))


def test_repeated_figure_fails():
    with pytest.raises(MeasError):
        read_figures("code = 5\ncode = 6\n", ("code",))


def test_figure_not_an_integer_fails():
    with pytest.raises(MeasError):
        read_figures("code = x5\n", ("code",))
