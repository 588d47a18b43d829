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


def cut_records(gain, ratio):
    """Driver, load and cut records of a loop whose amplifier has gain `gain` and whose driver and
    load impedances stand in `ratio` (Zd / Zl), with the signs of the stability deck; the return
    ratio is gain / (1 + ratio)."""
    load = 1 / (1 + gain + ratio)
    driver = load - 1
    cut = -1 / ((gain + 1) / ratio + 1)
    return driver, load, cut


def test_mode_loop_gain_known_loop():
    from measure.loop import mode_loop_gain
    gain = np.array([1000.0, 20.0 - 15j, 0.3j])
    ratio = np.array([0.25, 0.5 + 0.1j, 2.0])
    expected = gain / (1 + ratio)
    driver, load, cut = cut_records(gain, ratio)
    # common mode with equal sides, and differential with the n side inverted, give T back
    assert np.allclose(mode_loop_gain((driver, driver), (load, load), (cut, cut), 1), expected)
    assert np.allclose(mode_loop_gain((driver, -driver), (load, -load), (cut, -cut), -1), expected)
    # a swapped amplifier sign turns the low-frequency phase by half a turn
    flipped = mode_loop_gain(*((pair, pair) for pair in cut_records(-gain, ratio)), 1)
    assert abs(np.angle(flipped[0], deg=True)) > 170
    # the wrong mode sign cancels the mode and must fail rather than give a figure
    with pytest.raises(MeasureError):
        mode_loop_gain((driver, driver), (load, load), (cut, cut), -1)


def test_mode_loop_gain_unequal_sides_in_both_orders():
    from measure.loop import mode_loop_gain
    gain, ratio = np.array([50.0, 2.0 + 1j]), np.array([0.5, 0.5])
    expected = gain / (1 + ratio)
    driver, load, cut = cut_records(gain, ratio)
    # the sides carry the mode unequally (0.5 and 1.5 of it); the mode average is the loop's
    for first, second in ((0.5, 1.5), (1.5, 0.5)):
        got = mode_loop_gain((first * driver, second * driver), (first * load, second * load),
                             (first * cut, second * cut), 1)
        assert np.allclose(got, expected)
    # one side alone, as a single-side reading takes it, is off by its share
    single = mode_loop_gain((0.5 * driver, 0.5 * driver), (0.5 * load, 0.5 * load), (0.5 * cut, 0.5 * cut), 1)
    assert not np.allclose(single, expected)


def test_mode_loop_gain_garbled():
    from measure.loop import mode_loop_gain
    one = np.ones(3, complex)
    with pytest.raises(MeasureError):
        mode_loop_gain((one,), (one, one), (one, one), 1)
    with pytest.raises(MeasureError):
        mode_loop_gain((one, one[:2]), (one, one), (one, one), 1)
    with pytest.raises(MeasureError):
        mode_loop_gain((one, one), (one, one), (one, one), 0)
