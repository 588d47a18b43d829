import numpy as np
import pytest

from measure import MeasureError
from measure.response import attenuation, corner, level_db


def butterworth3_db(f, fc=5e6, gain=4.0):
    return 20 * np.log10(gain / np.sqrt(1 + (f / fc) ** 6))


def test_corner_of_butterworth():
    f = np.logspace(5, 8, 601)
    assert corner(f, butterworth3_db(f), 1e6) == pytest.approx(5e6, rel=2e-3)
    assert corner(f, butterworth3_db(f, fc=4.6e6), 1e6) == pytest.approx(4.6e6, rel=2e-3)


def test_attenuation_at_30_mhz():
    f = np.logspace(5, 8, 601)
    expected = 10 * np.log10(1 + 6 ** 6) - 10 * np.log10(1 + 0.2 ** 6)
    assert attenuation(f, butterworth3_db(f), 30e6, 1e6) == pytest.approx(expected, abs=0.02)
    assert level_db(f, butterworth3_db(f), 1e6) == pytest.approx(12.04, abs=0.01)


def test_no_corner():
    f = np.logspace(5, 8, 101)
    with pytest.raises(MeasureError):
        corner(f, np.zeros(f.size), 1e6)


def test_garbled_input():
    f = np.logspace(5, 8, 101)
    with pytest.raises(MeasureError):
        corner(f[::-1], butterworth3_db(f), 1e6)
    with pytest.raises(MeasureError):
        level_db(f, butterworth3_db(f), 1e9)
