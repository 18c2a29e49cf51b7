"""Tests of scripts/readme_tables.py."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scripts.readme_tables import (BEGIN, CONFIG, END, LABELS, SECTIONS, SUMMARY, TableError, read_specs,
                                   read_values, replace_block, row_cells, summary_cells, summary_tables, table_line,
                                   update, worst_figure)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SMALL_CONFIG = CASES / "readme_config.toml"
SMALL_SECTIONS = [("Amplifier", ["gain", "current", "settle", "offset", "phase", "capture"])]


def small_cells(name):
    specs = read_specs(SMALL_CONFIG, ROOT)
    values = read_values(CASES / "values_small.csv", specs)
    return row_cells(specs[name], values.get(name, []))


def small_update(readme, values="values_small.csv", label="local run of 1234567"):
    update(CASES / values, label, readme, config=SMALL_CONFIG, root=ROOT, sections=SMALL_SECTIONS)


def copy_case(name, tmp_path):
    return Path(shutil.copy(CASES / name, tmp_path / name))


def run_cli(*args):
    return subprocess.run([sys.executable, "scripts/readme_tables.py", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# cells of a known values.csv

def test_min_limit_and_blank_corner():
    assert small_cells("gain") == ["open-loop gain at 1 kHz", "52.35 dB", "48.10 dB", "", "55 dB",
                                   "min 40 dB", "schematic"]


def test_max_limit_from_the_included_file_and_four_significant_figures():
    assert small_cells("current") == ["supply current | quiescent", "201.2 uA", "188 uA", "0.0008079 uA",
                                      "252.0 uA", "max 250 uA", "extracted"]


def test_stretch_row_without_a_limit_is_reported_and_repeats_are_dropped():
    assert small_cells("settle") == ["settling to 0.1% after a 1 V step", "12.35 ns", "", "", "",
                                     "reported", "schematic"]


def test_sample_row_shows_its_where_text_beside_its_values():
    assert small_cells("offset") == ["input offset over 30 mismatch samples",
                                     "-7.890, 9.233 mV (3sigma of 30 samples)", "", "", "",
                                     "max 10 mV at tt (stretch)", "schematic"]


def test_mismatch_samples_show_their_range_whichever_comes_first():
    assert small_cells("drift") == ["output drift over mismatch samples",
                                    "1.500 mV; -0.7500 to 2.250 mV (3 samples)", "-3.500 to 4.125 mV (2 samples)",
                                    "", "", "max 5 mV", "schematic"]


def test_spec_row_missing_from_values_is_blank():
    assert small_cells("phase") == ["phase margin with 1 pF load", "", "", "", "", "min 45 deg", ""]


def test_about_text_loses_its_source_word_and_a_count_its_unit():
    assert small_cells("capture") == ["bits captured by the output flip-flop", "4", "", "", "",
                                      "min 4 (stretch)", "schematic"]


def test_table_line_escapes_the_column_bar():
    assert table_line(["|Y| = 1 mV", "2"]) == "| \\|Y\\| = 1 mV | 2 |"


# README between its markers

def test_text_outside_the_markers_is_kept_byte_for_byte(tmp_path):
    readme = copy_case("readme_small.md", tmp_path)
    before = readme.read_bytes()
    small_update(readme)
    after = readme.read_bytes()

    head = before[:before.index(BEGIN.encode())]
    tail = before[before.index(END.encode()):]
    assert after.startswith(head)
    assert after.endswith(tail)
    assert b"| old | table |" not in after

    block = after[len(head):len(after) - len(tail)].decode()
    assert block.startswith(BEGIN + "local run of 1234567")
    assert block.count("the local run of 1234567") == 2
    assert "| open-loop gain at 1 kHz | 52.35 dB | 48.10 dB |  | 55 dB | min 40 dB | schematic |" in block
    assert "| supply current \\| quiescent |" in block


def test_second_update_changes_nothing(tmp_path):
    readme = copy_case("readme_small.md", tmp_path)
    small_update(readme)
    first = readme.read_bytes()
    small_update(readme)
    assert readme.read_bytes() == first


def test_windows_line_ends_are_kept(tmp_path):
    readme = tmp_path / "readme.md"
    readme.write_bytes((CASES / "readme_small.md").read_bytes().replace(b"\n", b"\r\n"))
    small_update(readme)
    text = readme.read_bytes()
    assert b"\n" not in text.replace(b"\r\n", b"")
    assert text.endswith(b"## After\r\n\r\nProse after the tables, and no newline at the end.")


# failures

@pytest.mark.parametrize("values, message", [
    ("absent.csv", "cannot read"),
    (".", "cannot read"),
    ("values_bad_header.csv", "starts with"),
    ("values_not_number.csv", "'n/a' of row gain is not a number"),
    ("values_unknown_row.csv", "row 'slew' is in no [[spec]]"),
    ("values_bad_sample.csv", "'tt sample two' is no corner and sample"),
])
def test_bad_values_fail(tmp_path, values, message):
    readme = copy_case("readme_small.md", tmp_path)
    before = readme.read_bytes()
    with pytest.raises(TableError, match=message.replace("[", r"\[").replace("]", r"\]")):
        small_update(readme, values)
    assert readme.read_bytes() == before


@pytest.mark.parametrize("case", ["readme_no_markers.md", "readme_two_markers.md", "readme_end_first.md"])
def test_readme_without_one_pair_of_markers_fails(tmp_path, case):
    readme = copy_case(case, tmp_path)
    before = readme.read_bytes()
    with pytest.raises(TableError, match="exactly one begin marker"):
        small_update(readme)
    assert readme.read_bytes() == before


def test_replace_block_needs_the_begin_marker_before_the_end():
    with pytest.raises(TableError):
        replace_block(f"{END}\n{BEGIN}x. -->\n", [BEGIN + "y", END])


@pytest.mark.parametrize("label", ["", "   ", "two\nlines", "ends the comment -->"])
def test_bad_run_label_fails(tmp_path, label):
    readme = copy_case("readme_small.md", tmp_path)
    with pytest.raises(TableError, match="run label"):
        small_update(readme, label=label)


@pytest.mark.parametrize("values", ["absent.csv", "values_bad_header.csv"])
def test_command_fails_with_one_line(tmp_path, values):
    readme = copy_case("readme_small.md", tmp_path)
    result = run_cli(CASES / values, "local run of 1234567", readme)
    assert result.returncode != 0
    assert result.stderr.startswith("readme_tables: ")
    assert len(result.stderr.strip().splitlines()) == 1


def test_command_updates_the_readme(tmp_path):
    readme = copy_case("readme_small.md", tmp_path)
    result = run_cli(CASES / "values_power.csv", "local run of 1234567", readme)
    assert result.returncode == 0, result.stderr
    assert "wrote" in result.stdout
    assert "| 7.154 mW |" in readme.read_text()


# the script's own layout against the project's sign-off

def test_every_section_row_is_a_spec_row():
    specs = read_specs(CONFIG)
    names = [name for _, rows in SECTIONS for name in rows]
    assert [name for name in names if name not in specs] == []
    assert len(names) == len(set(names))


def test_every_label_belongs_to_a_section_row():
    names = {name for _, rows in SECTIONS for name in rows}
    assert sorted(set(LABELS) - names) == []


# datasheet summary: worst figure over the judged corners and samples

def small_summary(name):
    specs = read_specs(SMALL_CONFIG, ROOT)
    values = read_values(CASES / "values_small.csv", specs)
    return summary_cells(specs[name], values.get(name, []))


def test_summary_takes_the_least_figure_against_a_min():
    assert small_summary("gain") == ["open-loop gain at 1 kHz", "48.10 dB (ss_hot)", "min 40 dB", "met",
                                     "schematic"]


def test_summary_takes_the_largest_figure_against_a_max_and_calls_it_missed():
    assert small_summary("current") == ["supply current | quiescent", "252.0 uA (ff_hot)", "max 250 uA",
                                        "missed", "extracted"]


def test_summary_reads_mismatch_samples_and_names_the_sample():
    assert small_summary("drift")[1:4] == ["4.125 mV (ss_hot sample 2)", "max 5 mV", "met"]


def test_summary_of_a_row_without_a_limit_gives_its_range_or_one_value():
    assert small_summary("settle")[1:4] == ["12.35 ns", "reported", "reported"]
    spec = {"name": "level", "unit": "dB", "about": "level"}
    figures = [("tt", "", 3.0, "dB", "schematic"), ("ss_hot", "", -1.5, "dB", "schematic")]
    assert summary_cells(spec, figures)[1] == "-1.500 to 3 dB"


def test_summary_of_a_row_without_figures():
    assert small_summary("phase")[1:4] == ["", "min 45 deg", "no figure"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_same_in_both_orders(order):
    spec = {"name": "window", "min": 0.0, "max": 10.0}
    figures = [("tt", "", 1.0, "V", "schematic"), ("ss_hot", "", 9.5, "V", "schematic"),
               ("ff_hot", "", 5.0, "V", "schematic")][::order]
    assert worst_figure(spec, figures)[2] == 9.5
    spec_min = {"name": "gain", "min": 40.0}
    low = [("tt", "", 52.0, "dB", "schematic"), ("ss_cold", "", 41.0, "dB", "schematic")][::order]
    assert worst_figure(spec_min, low)[0] == "ss_cold"
    spec_max = {"name": "current", "max": 250.0}
    assert worst_figure(spec_max, low)[0] == "tt"


def test_summary_judges_only_the_corners_of_the_limit():
    spec = {"name": "typical", "min": 30.0, "corners": ["tt"], "unit": "dB", "about": "typical"}
    figures = [("tt", "", 31.0, "dB", "schematic"), ("ss_hot", "", 20.0, "dB", "schematic")]
    assert summary_cells(spec, figures)[1:4] == ["31 dB (tt)", "min 30 dB at tt", "met"]
    only_elsewhere = summary_cells(spec, figures[1:])
    assert only_elsewhere[1:4] == ["", "min 30 dB at tt", "no figure at a judged corner"]


def test_summary_block_has_its_markers_and_one_table_a_section():
    specs = read_specs(SMALL_CONFIG, ROOT)
    values = read_values(CASES / "values_small.csv", specs)
    lines = summary_tables(specs, values, "local run of 1234567", SMALL_SECTIONS, report=lambda text: None)
    assert lines[0].startswith(BEGIN) and lines[-1] == END
    assert lines.count("| figure | worst figure | limit | state | netlist |") == 1


def test_every_summary_row_is_a_spec_row():
    specs = read_specs(CONFIG, ROOT)
    missing = [name for _, names in SUMMARY for name in names if name not in specs]
    assert not missing


def test_command_writes_the_summary(tmp_path):
    readme = copy_case("readme_small.md", tmp_path)
    result = run_cli("--summary", "--config", SMALL_CONFIG, CASES / "values_small.csv", "local run of 1234567",
                     readme)
    assert result.returncode != 0 and "is in no [[spec]]" in result.stderr
