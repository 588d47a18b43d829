import numpy as np
import pytest

from measure import MeasureError
from measure.loop import margins, worst


def two_pole(f, dc=1000.0, p1=1e3, p2=10e6):
    s = 2j * np.pi * f
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_two_pole_margins():
    f = np.logspace(1, 10, 2000)
    unity, pm, gm = margins(f, two_pole(f))
    # solve |T| = 1 on a fine grid
    w = np.linspace(1e5, 1e8, 2000001)
    exact = w[np.argmin(np.abs(np.abs(two_pole(w)) - 1))]
    assert unity == pytest.approx(exact, rel=2e-3)
    phase = np.degrees(np.angle(two_pole(np.array([exact]))))[0]
    assert pm == pytest.approx(180 + phase, abs=0.2)
    # the phase never reaches -180 deg, so the margin is read at the sweep's end
    assert gm == pytest.approx(-20 * np.log10(abs(two_pole(np.array([1e10]))[0])), abs=0.01)


def test_three_pole_gain_margin():
    f = np.logspace(1, 10, 4000)
    s = 2j * np.pi * f
    t = 100 / (1 + s / (2 * np.pi * 1e6)) ** 3
    unity, pm, gm = margins(f, t)
    # phase reaches -180 at sqrt(3) p, where |T| = 100 / 8
    assert gm == pytest.approx(20 * np.log10(8 / 100), abs=0.05)
    assert pm < 0


def test_swapped_sign_fails():
    f = np.logspace(1, 10, 500)
    with pytest.raises(MeasureError):
        margins(f, -two_pole(f))


def test_worst_in_both_orders():
    a, b = (1e6, 70.0, 12.0), (2e6, 50.0, 20.0)
    assert worst([a, b]) == (50.0, 12.0)
    assert worst([b, a]) == (50.0, 12.0)


def test_garbled_input():
    with pytest.raises(MeasureError):
        margins([1, 2], [1, 2])
    f = np.logspace(1, 10, 500)
    t = two_pole(f)
    t[10] = np.nan
    with pytest.raises(MeasureError):
        margins(f, t)
    with pytest.raises(MeasureError):
        worst([])


def test_phase_that_turns_once_below_crossover():
    # a full turn of phase at low frequency must not change either margin
    f = np.logspace(1, 10, 4000)
    plain = two_pole(f) / (1 + 2j * np.pi * f / (2 * np.pi * 30e6))
    share = np.clip((np.log10(f) - 3) / 2, 0, 1)
    turned = plain * np.exp(2j * np.pi * share)
    expected = margins(f, plain)
    found = margins(f, turned)
    assert found[1] == pytest.approx(expected[1], abs=0.01)
    assert found[2] == pytest.approx(expected[2], abs=0.01)
    assert 0 < expected[1] < 90
