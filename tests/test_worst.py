"""Tests of meas.worst."""

import pytest

from meas import MeasError
from meas.worst import lowest, worst


@pytest.mark.parametrize("values", [{"code0": 1.2, "code31": -1.9}, {"code31": -1.9, "code0": 1.2}])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert worst(values) == ("code31", -1.9)


@pytest.mark.parametrize("values", [{"a": 0.4, "b": 0.3}, {"b": 0.3, "a": 0.4}])
def test_worst_of_positive_figures(values):
    assert worst(values) == ("a", 0.4)


@pytest.mark.parametrize("values", [{"tt": 31.5, "ss_hot": 27.0}, {"ss_hot": 27.0, "tt": 31.5}])
def test_lowest_in_either_order(values):
    assert lowest(values) == ("ss_hot", 27.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": 1.0, "b": None}, {"a": "1.0"}])
def test_empty_or_garbled_figures_fail(values):
    with pytest.raises(MeasError):
        worst(values)
    with pytest.raises(MeasError):
        lowest(values)
