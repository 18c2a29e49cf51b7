"""Tests of the model record runner in meas/record.py."""

import stat
import sys

import numpy as np
import pytest

from meas import MeasError
from meas.record import model_record

FAKE = """\
import sys
args = dict(a[1:].split("=", 1) for a in sys.argv[1:])
if args["params"] == "fail":
    sys.exit(3)
lines = int(args["clocks"]) - (args["params"] == "short")
with open(args["out"], "w") as out:
    for k in range(lines):
        out.write(f"{k % 2} {1 - k % 2} {args['seed']} {args['level']} {float(args['tone']):.6e} 0.5\\n")
"""


@pytest.fixture
def fake_model(tmp_path):
    script = tmp_path / "fake_model.py"
    script.write_text(FAKE)
    launcher = tmp_path / "fake_model"
    launcher.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    launcher.chmod(launcher.stat().st_mode | stat.S_IXUSR)
    return launcher


def test_a_record_comes_back_with_its_arguments(fake_model, tmp_path):
    data = model_record(fake_model, "ok", 7, 12, 4.15e6, -6.0, tmp_path / "run.txt")
    assert data.shape == (12, 6)
    assert np.array_equal(data[:4, 0], [0, 1, 0, 1])
    assert np.array_equal(data[:4, 1], [1, 0, 1, 0])
    assert np.all(data[:, 2] == 7) and np.all(data[:, 3] == -6.0)
    assert data[0, 4] == pytest.approx(4.15e6)


def test_a_relative_output_is_read_from_the_working_folder(fake_model, tmp_path):
    assert model_record(fake_model, "ok", 1, 3, 4.15e6, -6.0, "run.txt", cwd=tmp_path).shape == (3, 6)


@pytest.mark.parametrize("params", ["fail", "short"])
def test_a_failed_or_short_run_fails(fake_model, tmp_path, params):
    with pytest.raises(MeasError):
        model_record(fake_model, params, 1, 12, 4.15e6, -6.0, tmp_path / "run.txt")


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(MeasError):
        model_record(tmp_path / "nokit_model", "ok", 1, 12, 4.15e6, -6.0, tmp_path / "run.txt")
