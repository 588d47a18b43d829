import math

import pytest

from measure import MeasureError
from measure.gain_steps import nominal_db, relative_noise_dbc, step_db, step_error_db


def test_nominal_steps():
    assert nominal_db(0) == 0
    assert nominal_db(1) == pytest.approx(6.0206, abs=1e-4)
    assert nominal_db(3) == pytest.approx(18.0618, abs=1e-4)


def test_step_of_known_gains():
    assert step_db(4.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    assert step_db(4.0, 0.5) == pytest.approx(18.0618, abs=1e-4)
    # the sign says which gain is lower, so swapped gains give the opposite step
    assert step_db(2.0, 4.0) == pytest.approx(-6.0206, abs=1e-4)
    assert step_db(4j, -1.0) == pytest.approx(12.0412, abs=1e-4)


def test_step_error():
    assert step_error_db(4.0, 0.5 * 0.99, 3) == pytest.approx(-20 * math.log10(0.99), abs=1e-6)
    assert step_error_db(4.0, 1.0 * 1.01, 2) == pytest.approx(-20 * math.log10(1.01), abs=1e-6)
    assert step_error_db(4.0, 4.0, 0) == 0


def test_relative_noise():
    # -150 dBc/Hz of a 2 mA peak tone is 2e-21 A^2/Hz
    assert relative_noise_dbc(2e-21, 2e-3) == pytest.approx(-150, abs=1e-6)
    # the same density against an eighth of full scale is 18.06 dB worse
    assert relative_noise_dbc(2e-21, 0.25e-3) == pytest.approx(-131.94, abs=0.01)


def test_bad_input():
    with pytest.raises(MeasureError):
        nominal_db(4)
    with pytest.raises(MeasureError):
        step_db(4.0, 0.0)
    with pytest.raises(MeasureError):
        step_db(float("nan"), 1.0)
    with pytest.raises(MeasureError):
        relative_noise_dbc(-1e-21, 2e-3)
    with pytest.raises(MeasureError):
        relative_noise_dbc(1e-21, 0)
