"""Tests of the arithmetic in the gm_ac and gm_match decks, run on ideal stand-in circuits."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def block(deck, first, last):
    """Lines of a bench deck from the one starting with first to the one starting with last."""
    lines = (BENCHES / deck).read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(first))
    stop = next(k for k, line in enumerate(lines) if k > start and line.startswith(last))
    return "\n".join(lines[start:stop + 1])


def run(circuit, control, tmp_path):
    """Run a deck through ngspice and return its printed figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the bench arithmetic"
    deck = tmp_path / "deck.sp"
    deck.write_text(f"arithmetic check\n{circuit}\n.control\n{control}\n.endc\n.end\n")
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    print(f"figures: {figures}")
    return {name: float(value) for name, value in figures.items()}


def gd_circuit(stage):
    """vid drives the two gd ammeters through a stage whose output follows v(x) with a set transfer."""
    return "\n".join([
        "Vid vid 0 dc 0 ac 1",
        "Rx x 0 1",
        "Gx 0 x vid 0 1",
        stage,
        "Vogdp gd_op 0 dc 0 ac 0",
        "Vogdn gd_on 0 dc 0 ac 0",
        "Gp 0 gd_op y 0 40u",
        "Gn gd_on 0 y 0 40u",
    ])


def test_gd_delay_of_a_pure_delay(tmp_path):
    control = block("gm_ac.sp", "* gd at half the clock rate", 'echo "gd_gain_62m')
    stage = "T1 x 0 y 0 z0=50 td=0.5n\nRy y 0 50"
    figures = run(gd_circuit(stage), control, tmp_path)

    # a pure delay lags 360 f T, so the excess over 4.1 MHz is T (62.5 - 4.1) / 62.5
    assert figures["gd_delay_62m_ns"] == pytest.approx(0.5 * (62.5 - 4.1) / 62.5, rel=1e-3)
    assert figures["gd_gain_62m"] == pytest.approx(1.0, abs=1e-3)


def test_gd_delay_and_gain_of_one_pole(tmp_path):
    control = block("gm_ac.sp", "* gd at half the clock rate", 'echo "gd_gain_62m')
    pole = 100e6
    stage = f"Ry x y 1k\nCy y 0 {1 / (2 * np.pi * 1e3 * pole):.6e}"
    figures = run(gd_circuit(stage), control, tmp_path)

    lag = np.degrees(np.arctan(62.5e6 / pole) - np.arctan(4.1e6 / pole))
    gain = np.hypot(1, 4.1e6 / pole) / np.hypot(1, 62.5e6 / pole)
    assert figures["gd_delay_62m_ns"] == pytest.approx(lag / 360 / 62.5e6 * 1e9, rel=1e-3)
    assert figures["gd_gain_62m"] == pytest.approx(gain, rel=1e-3)


def test_gm_match_reads_each_cell_with_its_sign_and_without_offset(tmp_path):
    control = block("gm_match.sp", "* secant gm over the step", "end")
    cells = {"g1": 36e-6, "gc": -51e-6, "gm1": 74e-6}
    lines = ["Vid vid 0 0", "Vcm vcm 0 1.65"]
    for cell, gm in cells.items():
        lines += [f"Vo{cell}p {cell}_op 0 0", f"Vo{cell}n {cell}_on 0 0",
                  f"G{cell}p 0 {cell}_op vid 0 {gm}", f"G{cell}n {cell}_on 0 vid 0 {gm}",
                  f"I{cell} 0 {cell}_op 3u"]
    figures = run("\n".join(lines), control, tmp_path)
    for cell, gm in cells.items():
        assert figures[f"{cell}_gm_us"] == pytest.approx(gm * 1e6, rel=1e-6)


def test_missing_output_fails(tmp_path):
    control = block("gm_match.sp", "* secant gm over the step", "end")
    figures = run("Vid vid 0 0\nR1 vid 0 1k", control, tmp_path)
    assert "g1_gm_us" not in figures
