"""Tests of the model bench's decks and parameters, on ideal stand-in cells."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import spice  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


@pytest.fixture
def corner(tmp_path, monkeypatch):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed to run the model bench's decks")
    empty = tmp_path / "header.spice"
    empty.write_text("* stand-in corner\n")
    return {"name": "tt", "header": empty, "netlist": CASES / "model_standin_cells.spice",
            "dir": tmp_path, "vdd": 3.3, "vddd": 1.2, "temp": 27.0}


def run(deck_text, folder, name, monkeypatch):
    """Run a deck on the stand-ins; the kit's device models are not needed."""
    monkeypatch.setattr(spice, "spiceinit", lambda *args, **kwargs: None)
    print(f"test: running the {name} deck on stand-ins", flush=True)
    return spice.run(deck_text, folder, name)


def test_every_filter_cell_is_found_with_its_own_parameters():
    cells = blocks.filter_cells()
    assert len(cells) == 20
    nsrc, params, array, array_params, cap, kind = cells["gd_q"]
    assert (nsrc, array, array_params, cap, kind) == ("ntrk", "rdeg", "rn0=42.6k", None, "gm")
    assert "i1=6u" in params
    nsrc, params, array, array_params, cap, kind = cells["g2_2q"]
    assert (nsrc, array, array_params) == ("nbias", "rdeg_hi", "rn0=438.3k")
    assert cells["gc_2q"][4] == "w=7u l=7u"
    assert cells["gc_2q"][5] == "gm_drawn"


def test_a_missing_instance_fails():
    with pytest.raises(spice.BenchError, match="no instance"):
        blocks.find_instance(["Xa 1 2 gm"], "Xb")


def test_a_gm_without_its_array_fails():
    lines = ["Xg1i a b c d rp rn rp rn ntrk pb nc pc vdd vss gm i1=1u",
             "Xr1i rx ry ma mb c4b c3b c2b c1b c0b vss rdeg rn0=1k"]
    with pytest.raises(spice.BenchError, match="no degeneration array"):
        blocks.transconductor(lines, "Xg1i")


def test_a_cell_that_is_no_gm_fails():
    with pytest.raises(spice.BenchError, match="not a gm instance"):
        blocks.transconductor(["Xg1i a b c d rp rn rp rn ntrk pb nc pc vdd vss tgmux"], "Xg1i")


def lag_delay(tau):
    """Lag of a single pole at 62.5 MHz beyond its lag at 4.1 MHz, as a time in ns."""
    return (math.atan(2 * math.pi * 62.5e6 * tau) - math.atan(2 * math.pi * 4.1e6 * tau)) \
        / (2 * math.pi * 62.5e6) * 1e9


def test_cells_deck_reads_gain_lag_dac_path_and_noise(corner, tmp_path, monkeypatch):
    text = run(blocks.cells_deck(corner), tmp_path / "cells", "cells", monkeypatch)
    values = spice.values(text, blocks.cells_keys())

    # g1 stand-in: 17 uS behind a 0.15 ns pole
    tau = 1.5e-6 * 1e-4
    pole = 1 / complex(1, 2 * math.pi * 4.1e6 * tau)
    assert values["g1_i_re_us"] == pytest.approx(17 * pole.real, rel=1e-4)
    assert values["g1_i_im_us"] == pytest.approx(17 * pole.imag, rel=1e-4)
    assert values["gc_2q_re_us"] > values["g1_i_re_us"]

    # gd stand-in: 21 uS behind a 0.6 ns pole
    assert values["gd_q_delay_62m_ns"] == pytest.approx(lag_delay(6e-6 * 1e-4), rel=1e-3)

    # the DAC-to-Y path feeds back, so its transadmittance is negative
    assert values["dyi_re_us"] == pytest.approx(-0.5 / 59e3 * 1e6, rel=1e-6)

    # 10 kohm on each cell's input, summed over g1 and gd of both paths
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3)
    gains = [17e-6 * abs(pole), 21e-6 * abs(1 / complex(1, 2 * math.pi * 4.1e6 * 6e-10))]
    expected = density * math.sqrt(2 * sum(gain ** 2 for gain in gains)) * 1e12
    assert values["noise_pa"] == pytest.approx(expected, rel=1e-3)


def test_trim_deck_reads_every_code(corner, tmp_path, monkeypatch):
    text = run(blocks.trim_deck(corner), tmp_path / "trim", "trim", monkeypatch)
    values = spice.values(text, blocks.trim_keys())
    assert values["gc_1i_re_c00"] == pytest.approx(values["gc_1i_re_c31"], rel=1e-9)
    assert values["g2_1i_re_c16"] == pytest.approx(2.2 / (1 + (2 * math.pi * 4.1e6 * 4e-11) ** 2), rel=1e-4)


def test_node_deck_reads_each_pair_alone(corner, tmp_path, monkeypatch):
    filter_line = f".include {ROOT / 'analog' / 'filter.spice'}"
    deck = blocks.node_deck(corner)
    assert filter_line in deck
    deck = deck.replace(filter_line, f".include {CASES / 'model_standin_filter.spice'}")
    values = spice.values(run(deck, tmp_path / "nodes", "nodes", monkeypatch), blocks.node_keys())
    for node, farads, siemens in (("1i", 2.1, 4), ("1q", 2.2, 5), ("2i", 2.3, 8), ("2q", 2.4, 10)):
        # each node's 1 Mohm to ground adds 0.5 uS across the pair
        assert values[f"node_{node}_ff"] == pytest.approx(farads * 1000, rel=1e-5)
        assert values[f"node_{node}_us"] == pytest.approx(siemens + 0.5, rel=1e-5)


def figures(**changes):
    cells = {}
    for key in blocks.filter_cells():
        cells[f"{key}_re_us"] = 40.0
        cells[f"{key}_im_us"] = 0.0
    for node in ("1i", "1q", "2i", "2q"):
        cells[f"gc_{node}_re_us"] = 51.0
    cells["gc_1i_im_us"] = 0.3
    for path in "iq":
        cells[f"dy{path}_re_us"] = -8.5
        cells[f"dy{path}_im_us"] = 0.0
        cells[f"gd_{path}_delay_62m_ns"] = 0.2
    nodes = {}
    for node in ("1i", "1q", "2i", "2q"):
        nodes[f"node_{node}_ff"] = 2000.0
        nodes[f"node_{node}_us"] = 3.5
    cells.update(changes)
    return cells, nodes


def trim_figures(step=0.02):
    values = {}
    for code in blocks.CODES:
        scale = 1 / (1 + step * (code - 16))
        values[f"gc_1i_re_c{code:02d}"] = 51.0 * scale
        values[f"gc_1i_im_c{code:02d}"] = 0.3 if code >= 16 else -1.7
        values[f"g2_1i_re_c{code:02d}"] = 3.9 * scale
        values[f"g2_1i_im_c{code:02d}"] = 0.0
    return values


def test_parameters_at_the_reset_code():
    cells, nodes = figures()
    tables = model.trim_tables(trim_figures())
    params = model.parameters(cells, nodes, *tables, 16)
    assert params["gc_1i"] == pytest.approx(51e-6)
    assert params["g2_1i"] == pytest.approx(3.8e-6)
    assert params["g2_1q"] == pytest.approx(3.5e-6)
    assert params["gdy_q"] == pytest.approx(8.5e-6)
    assert params["c_2q"] == pytest.approx(2e-12)
    assert params["gd_delay_i"] == pytest.approx(model.REST_DELAY + 0.2e-9)
    assert model.centre(params) == pytest.approx(51e-6 / (2 * math.pi * 2e-12), rel=2e-3)


def test_parameters_follow_the_trim_law():
    cells, nodes = figures()
    tables = model.trim_tables(trim_figures())
    low = model.parameters(cells, nodes, *tables, 6)
    high = model.parameters(cells, nodes, *tables, 26)
    assert low["gm1_i"] == pytest.approx(40e-6 / 0.8)
    assert high["gb1_q"] == pytest.approx(40e-6 / 1.2)
    assert low["gc_2i"] == pytest.approx(51e-6 / 0.8)
    assert high["gdy_i"] == pytest.approx(8.5e-6 / 1.2)

    # gc's lead turns to a lag below code 16, which takes damping away
    assert low["g2_1i"] == pytest.approx(3.5e-6 + 0.3e-6 - 2.0e-6 + 3.9e-6 / 0.8 - 3.9e-6)
    assert model.centre(low) > model.centre(high)


def test_quantizer_deck_decides_small_y_of_both_signs_after_the_loop_delay_edges():
    decisions = blocks.quantizer_decisions()
    first = {int(figure.split("_")[-2]): (direction, level) for figure, path, direction, level in decisions
             if path == 0}
    for edge, direction in blocks.QUANTIZER_EDGES.items():
        assert first[edge] == (direction, 0.1)
    small = {}
    for _, path, direction, level in decisions:
        if level < 0.1:
            small.setdefault(level, set()).add(direction)
    print("small |Y| and their edges", small)
    assert small == {0.5e-3: {"rise", "fall"}, 2e-3: {"rise", "fall"}}


def test_quantizer_deck_measures_every_decision():
    deck = blocks.quantizer_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 3.3, "vddd": 1.2})
    assert "tran 10p 45n" in deck
    assert "meas tran tdac2_3 when dac2=0 rise=1 from=25.5n" in deck
    assert "if ldac_4*ldac_5 < 0\n  meas tran tdac_5 when dac=0 cross=1 from=41.5n" in deck
    assert deck.count("meas tran ldac2_4 find dac2 at=36.9n") == 1
    assert "Vy2p y2px 0 dc 1.65 ac 0.5 180 pwl(0n 1.6 2.95n 1.6 3.05n 1.7" in deck


def test_params_carry_the_decision_law_that_the_model_reads(tmp_path):
    cells, nodes = figures()
    tables = model.trim_tables(trim_figures())
    law = [(0.5e-3, -3.4e-12), (2e-3, -3.9e-12), (0.1, 0.0)]
    path = tmp_path / "law.params"
    model.write_params(path, model.parameters(cells, nodes, *tables, 16), 150e-9, 2e-9, law)
    text = path.read_text()
    assert "decision_y_00 = 0.0005\ndecision_delay_00 = -3.4e-12\n" in text
    assert "decision_y_02 = 0.1\ndecision_delay_02 = 0\n" in text
    if not model.MODEL.exists():
        pytest.fail(f"{model.MODEL} is missing; run 'make model' first")
    result = subprocess.run([str(model.MODEL), f"+params={path}", "+clocks=64", f"+out={tmp_path / 'bits.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_small_y_edges_take_the_way_their_dac_moved():
    values = {figure: 1.15 for figure, *_ in blocks.quantizer_decisions()}
    values.update({"dac_delay_4_ns": 1.17, "dac_level_4_v": 0.9, "dac_delay_5_ns": 0.0, "dac_level_5_v": 0.9,
                   "dac2_delay_4_ns": 1.14, "dac2_level_4_v": 0.9, "dac2_delay_5_ns": 1.16,
                   "dac2_level_5_v": -0.9})
    edges = blocks.quantizer_edges(values)
    small = [edge for edge in edges if edge[0] < 0.1]
    print("small |Y| edges", small)
    assert small == [(2e-3, (0, "rise"), pytest.approx(1.17e-9)), (2e-3, (1, "rise"), pytest.approx(1.14e-9)),
                     (0.5e-3, (1, "fall"), pytest.approx(1.16e-9))]
    assert len(edges) == 6 + 3
