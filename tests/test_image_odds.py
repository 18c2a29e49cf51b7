"""Tests of the image-row odds in scripts/image_odds.py and the image power mean in meas/spectrum.py."""

import math

import pytest

from meas import MeasError
from meas.spectrum import power_mean
from scripts.image_odds import OddsError, pass_probability


def test_pass_probability_of_a_mean_2_db_over_the_limit():
    assert pass_probability(32.0, 30.0) == pytest.approx(1 - math.exp(-10 ** 0.2), rel=1e-12)
    assert pass_probability(32.0, 30.0) == pytest.approx(0.795, abs=0.001)


def test_a_mean_on_the_limit_passes_with_1_minus_1_over_e():
    assert pass_probability(30.0, 30.0) == pytest.approx(1 - math.exp(-1))


def test_a_higher_limit_is_harder_to_pass():
    assert pass_probability(32.0, 25.0) > 0.99 > pass_probability(32.0, 30.0)
    assert pass_probability(28.0, 30.0) < 0.5


def test_power_mean_weights_the_worst_records_and_ignores_order():
    # powers 1e-3 and 1e-4 average to 5.5e-4, 32.6 dB, not the 35 dB mean of the dB figures
    assert power_mean([30.0, 40.0]) == pytest.approx(-10 * math.log10(5.5e-4))
    assert power_mean([40.0, 30.0]) == power_mean([30.0, 40.0])
    assert power_mean([33.0]) == pytest.approx(33.0)


@pytest.mark.parametrize("images", [[], [30.0, float("nan")], [[30.0], [31.0]], [float("inf")]])
def test_garbled_image_figures_fail(images):
    with pytest.raises(MeasError):
        power_mean(images)


def test_a_non_finite_mean_fails():
    with pytest.raises(OddsError):
        pass_probability(float("nan"), 30.0)
