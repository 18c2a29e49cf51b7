"""Tests of the bench support in benches/spice.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_operating_point_keeps_node_voltages_only():
    voltages = spice.operating_point(CASES / "op_point_raw.txt")
    print(voltages)
    assert voltages == {"a": 1.0, "xfilt.s1ip": 1.651349, "b": 0.88070113709}


def test_nodesets_round_to_six_digits():
    text = spice.nodesets({"xfilt.s1ip": 1.651349123, "b": -2.5e-9})
    assert text == ".nodeset v(xfilt.s1ip)=1.65135\n.nodeset v(b)=-2.5e-09\n"


def test_operating_point_of_a_sweep_is_refused(tmp_path):
    text = (CASES / "op_point_raw.txt").read_text().replace("No. Points: 1", "No. Points: 2")
    (tmp_path / "sweep.raw").write_text(text)
    with pytest.raises(spice.BenchError, match="one point"):
        spice.operating_point(tmp_path / "sweep.raw")
