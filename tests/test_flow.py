"""Tests of meas.flow."""

import pytest

from meas import MeasError
from meas.flow import drc_violations, timing

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer Metal2
violation type: Metal1.b
\tsrcs: net7
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal1
"""


def report(slow_setup=1.5, slow_hold=0.3, fast_setup=4.0, fast_hold=0.1, antennas=0):
    return (f"[INFO ODB-0227] LEF file: sg13g2_tech.lef\n"
            f"antenna_nets {antennas}\n"
            f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


def test_drc_counts_each_violation():
    assert drc_violations(DRC) == 2


def test_clean_drc_report_is_zero():
    assert drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(MeasError):
        drc_violations(DRC + "violations: 3\n")


def test_worst_slack_over_the_corners():
    figures = timing(report())
    assert figures == {"antenna_nets": 0, "setup_slack_ns": 1.5, "hold_slack_ns": 0.1}


def test_worst_slack_in_either_order():
    figures = timing(report(slow_setup=4.0, fast_setup=1.5, slow_hold=0.1, fast_hold=0.3))
    assert figures["setup_slack_ns"] == 1.5
    assert figures["hold_slack_ns"] == 0.1


def test_negative_slack_kept_with_its_sign():
    figures = timing(report(fast_hold=-0.02, slow_setup=-0.5))
    assert figures["hold_slack_ns"] == -0.02
    assert figures["setup_slack_ns"] == -0.5


def test_antennas_counted():
    assert timing(report(antennas=3))["antenna_nets"] == 3


def test_missing_corner_fails():
    text = report().replace("slack fast hold 0.1\n", "")
    with pytest.raises(MeasError):
        timing(text)


def test_untimed_slack_fails():
    with pytest.raises(MeasError):
        timing(report(fast_setup="1e+30"))


def test_unreadable_slack_fails():
    with pytest.raises(MeasError):
        timing(report(slow_hold="n/a"))


def test_missing_antenna_line_fails():
    with pytest.raises(MeasError):
        timing(report().replace("antenna_nets 0\n", ""))


def test_repeated_slack_fails():
    with pytest.raises(MeasError):
        timing(report() + "slack slow setup 2.0\n")
