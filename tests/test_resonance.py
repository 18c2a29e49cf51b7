"""Tests of meas.resonance."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasError
from meas.resonance import damping, resonance, rotation_admittance

ROOT = Path(__file__).resolve().parents[1]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "meas.resonance", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def stage(freq, gc, c, g, lag_deg=0.0):
    """Rotation admittance of C dV/dt = -g V + j gc V, gc lagging by lag_deg."""
    w = 2 * np.pi * freq
    y_self = g + 1j * w * c
    y_cross = gc * np.exp(-1j * np.radians(lag_deg)) * np.ones_like(freq)
    return rotation_admittance(y_self, y_cross)


FREQ = np.linspace(2.5e6, 6.5e6, 81)


def test_resonance_is_gc_over_c():
    y = stage(FREQ, 51e-6, 2e-12, 3.5e-6)
    assert resonance(FREQ, y) == pytest.approx(51e-6 / (2 * np.pi * 2e-12), rel=1e-9)
    assert damping(FREQ, y, 4.06e6) == pytest.approx(3.5e-6, rel=1e-9)


def test_half_and_double_capacitance():
    wide = np.linspace(1e6, 10e6, 181)
    low = resonance(wide, stage(wide, 51e-6, 4e-12, 3.5e-6))
    high = resonance(wide, stage(wide, 51e-6, 1e-12, 3.5e-6))
    assert low == pytest.approx(51e-6 / (2 * np.pi * 4e-12), rel=1e-9)
    assert high == pytest.approx(51e-6 / (2 * np.pi * 1e-12), rel=1e-9)
    with pytest.raises(MeasError):
        resonance(FREQ, stage(FREQ, 51e-6, 1e-12, 3.5e-6))


def test_lag_lowers_frequency_and_damping():
    y = stage(FREQ, 51e-6, 2e-12, 3.5e-6, lag_deg=2.0)
    centre = resonance(FREQ, y)
    assert centre == pytest.approx(51e-6 * np.cos(np.radians(2)) / (2 * np.pi * 2e-12), rel=1e-9)
    assert damping(FREQ, y, centre) == pytest.approx(3.5e-6 - 51e-6 * np.sin(np.radians(2)), rel=1e-9)


def test_reversed_rotation_fails():
    with pytest.raises(MeasError):
        resonance(FREQ, stage(FREQ, -51e-6, 2e-12, 3.5e-6))


def test_short_mismatched_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasError):
        resonance(FREQ[:2], np.ones(2))
    with pytest.raises(MeasError):
        resonance(FREQ, np.ones(80))
    bad = tmp_path / "bad.txt"
    bad.write_text("4e6 1 0\n4.1e6 one 0\n")
    for path, reason in ((bad, "not a number"), (tmp_path / "missing.txt", "no such file")):
        result = run_cli(path)
        print(result.stderr.strip())

        # the command itself must refuse the file, not fail to start
        assert result.returncode == 1
        assert result.stderr.startswith("error:") and reason in result.stderr
        assert "Traceback" not in result.stderr


def test_command_reads_a_table(tmp_path):
    y = stage(FREQ, 51.4e-6, 2e-12, 3.5e-6)
    table = tmp_path / "stage.txt"
    table.write_text("".join(f"{f:.9e} {v.real:.12e} {v.imag:.12e}\n" for f, v in zip(FREQ, y)))
    result = run_cli(table)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("resonance_hz =")[1].split()[0])
    assert value == pytest.approx(51.4e-6 / (2 * np.pi * 2e-12), rel=1e-9)
