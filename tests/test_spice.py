"""Tests of the bench support in benches/spice.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402
import circuit  # noqa: E402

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


def fake_run(deck_text, folder, name, **options):
    """Stand-in for ngspice: keep the deck and write the case's operating point as op.raw."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    (folder / "op.raw").write_text((CASES / "op_point_raw.txt").read_text())
    return ""


def test_seed_writes_the_operating_point_as_nodesets(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run)
    path = spice.seed("seed deck\n.end\n", tmp_path / "seed")
    print(path.read_text())
    assert path == tmp_path / "seed" / "nodeset.inc"
    assert path.read_text() == ".nodeset v(a)=1\n.nodeset v(xfilt.s1ip)=1.65135\n.nodeset v(b)=0.880701\n"
    assert (tmp_path / "seed" / "seed.sp").read_text() == "seed deck\n.end\n"


def test_seed_writes_where_it_is_told(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run)
    target = tmp_path / "centre" / "nodeset.inc"
    target.parent.mkdir()
    assert spice.seed("deck\n", tmp_path / "start", target) == target
    assert target.read_text().startswith(".nodeset v(a)=1\n")
    assert not (tmp_path / "start" / "nodeset.inc").exists()


def test_seed_without_an_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck_text, folder, name, **options: "")
    (tmp_path / "seed").mkdir()
    with pytest.raises(FileNotFoundError):
        spice.seed("deck\n", tmp_path / "seed")


def test_ammeters_only_where_a_cell_draws_from_vdd(tmp_path):
    assert not circuit.uses_port("lsdn", "vdd")
    assert circuit.uses_port("lsup", "vdd")
    _, ammeters = circuit.ammeter_top(tmp_path)
    assert "xlclk" in ammeters and "xfilt" in ammeters
    assert "xloi" not in ammeters and "xloq" not in ammeters
