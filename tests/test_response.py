import numpy as np
import pytest

from measure import MeasureError
from measure.response import attenuation, corner, level_db, response_error_pct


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


def test_response_error():
    gain_db = 20 * np.log10(2.92)
    assert response_error_pct(1.46e-3, gain_db, 0.5e-3) == pytest.approx(0.0, abs=1e-9)
    assert response_error_pct(1.43e-3, gain_db, 0.5e-3) == pytest.approx(-2.0548, abs=1e-3)
    assert response_error_pct(1.49e-3, gain_db, 0.5e-3) == pytest.approx(2.0548, abs=1e-3)
    # a drive taken per side instead of differential shows as 100 %
    assert response_error_pct(1.46e-3, gain_db, 0.25e-3) == pytest.approx(100.0)


def test_response_error_fails():
    with pytest.raises(MeasureError):
        response_error_pct(0.0, 9.3, 0.5e-3)
    with pytest.raises(MeasureError):
        response_error_pct(1e-3, float("nan"), 0.5e-3)
    with pytest.raises(MeasureError):
        response_error_pct(1e-3, 9.3, -0.5e-3)
