"""Tests of the datasheet's spectrum in scripts/datasheet_curves.py."""

import numpy as np
import pytest

from scripts.datasheet_curves import FS, CurveError, spectrum_dbfs

RECORD = 4096
BIN = 137


def tone(sign=1, amplitude=1.0, clocks=RECORD):
    n = np.arange(clocks)
    phase = 2 * np.pi * BIN * n / RECORD
    return amplitude * np.cos(phase), sign * amplitude * np.sin(phase)


def level_at(frequency, power, hz):
    return power[np.argmin(np.abs(frequency - hz))]


def test_full_scale_tone_reads_0_dbfs_at_positive_frequency():
    frequency, power = spectrum_dbfs(*tone(), record=RECORD)
    assert level_at(frequency, power, BIN * FS / RECORD) == pytest.approx(0.0, abs=0.01)
    assert level_at(frequency, power, -BIN * FS / RECORD) < -100


def test_reversed_rotation_lands_on_the_image():
    frequency, power = spectrum_dbfs(*tone(sign=-1), record=RECORD)
    assert level_at(frequency, power, -BIN * FS / RECORD) == pytest.approx(0.0, abs=0.01)
    assert level_at(frequency, power, BIN * FS / RECORD) < -100


def test_half_amplitude_reads_6_db_lower():
    frequency, power = spectrum_dbfs(*tone(amplitude=0.5), record=RECORD)
    assert level_at(frequency, power, BIN * FS / RECORD) == pytest.approx(-6.02, abs=0.01)


def test_only_the_last_record_is_taken():
    i, q = tone(clocks=2 * RECORD)
    i[:RECORD], q[:RECORD] = 0.0, 0.0
    frequency, power = spectrum_dbfs(i, q, record=RECORD)
    assert level_at(frequency, power, BIN * FS / RECORD) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("i, q", [(np.ones(RECORD), np.ones(RECORD - 1)), (np.ones(100), np.ones(100)),
                                  (np.ones((2, RECORD)), np.ones((2, RECORD)))])
def test_short_or_unequal_records_fail(i, q):
    with pytest.raises(CurveError):
        spectrum_dbfs(i, q, record=RECORD)
