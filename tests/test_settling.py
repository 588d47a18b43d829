import numpy as np
import pytest

from measure import MeasureError
from measure.settling import (average, error_from, first_rise, peak, peak_share, settled_average, settling_time,
                              step_settling)


def test_exponential_settling():
    t = np.arange(1, 400) * 10e-9
    amplitude = 2.0 * (1 - 0.5 * np.exp(-t / 0.5e-6))
    # 0.5 exp(-t/tau) = 0.01 at t = tau ln 50
    expected = 0.5e-6 * np.log(50)
    assert settling_time(t, amplitude, 2.0, 0.01) == pytest.approx(expected, abs=10e-9)


def test_settling_from_above_and_below():
    t = np.arange(1, 200) * 10e-9
    over = 1 + 0.2 * np.exp(-t / 0.2e-6)
    under = 1 - 0.2 * np.exp(-t / 0.2e-6)
    assert settling_time(t, over, 1.0, 0.01) == pytest.approx(settling_time(t, under, 1.0, 0.01))


def test_settling_counts_from_start():
    t = np.arange(1, 400) * 10e-9
    amplitude = np.where(t < 2e-6, 0.0, 1.0)
    assert settling_time(t, amplitude, 1.0, 0.01, start=0.5e-6) == pytest.approx(1.49e-6, abs=1e-9)


def test_never_settles():
    t = np.arange(1, 100) * 10e-9
    with pytest.raises(MeasureError):
        settling_time(t, np.full(t.size, 0.9), 1.0, 0.01)


def test_garbled_input():
    with pytest.raises(MeasureError):
        settling_time([], [], 1.0, 0.01)
    with pytest.raises(MeasureError):
        settling_time([1, 2], [1.0], 1.0, 0.01)
    with pytest.raises(MeasureError):
        settling_time([1, 2], [1.0, 1.0], -1.0, 0.01)


def test_error_from_reads_only_later_windows():
    ends = np.array([1.0, 2.0, 3.0, 4.0])
    amplitudes = np.array([0.5, 0.97, 1.02, 1.005])
    assert error_from(ends, amplitudes, 1.0, 2.5) == pytest.approx(2.0)
    assert error_from(ends, amplitudes, 1.0, 2.0) == pytest.approx(3.0)
    # the worst is found whether it comes first or last
    assert error_from(ends, amplitudes[::-1], 1.0, 0.0) == pytest.approx(50.0)
    assert error_from(ends, amplitudes, 2.0, 4.0) == pytest.approx(49.75)


def test_error_from_fails_without_windows():
    with pytest.raises(MeasureError):
        error_from([1.0, 2.0], [1.0, 1.0], 1.0, 3.0)
    with pytest.raises(MeasureError):
        error_from([], [], 1.0, 0.0)
    with pytest.raises(MeasureError):
        error_from([1.0], [1.0], 0.0, 0.0)


def test_peak_share_of_a_jump():
    t = np.linspace(0, 4e-6, 8001)
    y = 2e-3 * np.sin(2 * np.pi * 2e6 * t)
    y[(t > 1e-6) & (t < 1.1e-6)] = -3.5e-3
    assert peak_share(t, y, 2e-3, 0.5e-6, 3e-6) == pytest.approx(1.75)
    # outside the window the jump is not seen, and the sign does not matter
    assert peak_share(t, y, 2e-3, 1.5e-6, 3e-6) == pytest.approx(1.0, abs=1e-4)
    assert peak_share(t, -y, 2e-3, 0.5e-6, 3e-6) == pytest.approx(1.75)


def test_peak_share_fails_on_bad_input():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        peak_share(t, np.ones(101), 1.0, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        peak_share(t, np.ones(101), 0.0, 0, 1e-6)
    y = np.ones(101)
    y[3] = np.nan
    with pytest.raises(MeasureError):
        peak_share(t, y, 1.0, 0, 1e-6)


def test_first_rise_is_interpolated_and_ignores_falls():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert first_rise(t, [0.0, 0.0, 1.2, 1.2, 1.2], 0.6) == pytest.approx(1.5)
    assert first_rise(t, [0.0, 0.3, 0.0, 1.2, 0.0], 0.6) == pytest.approx(2.5)


def test_first_rise_fails():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        first_rise(t, [0.0, 0.1, 0.2], 0.6)
    with pytest.raises(MeasureError):
        first_rise(t, [1.2, 0.0, 1.2], 0.6)
    with pytest.raises(MeasureError):
        first_rise(t, [0.0, 1.2], 0.6)


def test_average_with_uneven_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    y = 3.0 * t
    # a ramp averages to its midpoint on any grid
    assert average(t, y, 1.0, 9.0) == pytest.approx(15.0)
    step = np.where(t < 4.0, 1.0, 3.0)
    step[3] = 1.0
    assert average(np.append(t[:4], [4.0, 10.0]), np.append(step[:4], [3.0, 3.0]), 2.0, 6.0) == pytest.approx(2.0)


def test_settled_average_takes_the_last_window():
    t = np.linspace(0, 20e-6, 2001)
    current = -0.4e-6 - 2e-6 * np.exp(-t / 1e-6)
    found = settled_average(t, current, [(10e-6, 15e-6), (15e-6, 20e-6)], 0.1)
    assert found == pytest.approx(-0.4e-6, rel=1e-3)


def test_settled_average_fails_while_discharging():
    t = np.linspace(0, 20e-6, 2001)
    current = -0.4e-6 - 2e-6 * np.exp(-t / 8e-6)
    with pytest.raises(MeasureError):
        settled_average(t, current, [(10e-6, 15e-6), (15e-6, 20e-6)], 0.1)
    # a rise is refused as well as a fall
    with pytest.raises(MeasureError):
        settled_average(t, current[::-1], [(10e-6, 15e-6), (15e-6, 20e-6)], 0.1)


def test_settled_average_fails_on_bad_input():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        settled_average(t, np.ones(t.size), [(10e-6, 15e-6)], 0.1)
    with pytest.raises(MeasureError):
        settled_average(t, np.ones(t.size), [(10e-6, 15e-6), (15e-6, 25e-6)], 0.1)
    with pytest.raises(MeasureError):
        settled_average(t, np.zeros(t.size), [(10e-6, 15e-6), (15e-6, 20e-6)], 0.1)
    with pytest.raises(MeasureError):
        average(t[::-1], np.ones(t.size), 1e-6, 2e-6)


def test_peak_of_a_tone_with_offset():
    t = np.linspace(0, 2e-6, 4001)
    y = 1e-3 * np.sin(2 * np.pi * 2e6 * t) - 0.2e-3
    assert peak(t, y, 0, 2e-6) == pytest.approx(1.2e-3, rel=1e-4)
    assert peak(t, -y, 0, 2e-6) == pytest.approx(1.2e-3, rel=1e-4)
    assert peak(t, y, 0, 0.1e-6) == pytest.approx(1e-3 * np.sin(2 * np.pi * 0.2) - 0.2e-3, rel=1e-3)


def test_peak_fails_outside_the_record():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        peak(t, np.ones(11), 0.5e-6, 2e-6)


def test_peak_is_read_between_samples():
    # a 2 MHz tone at 5 ns steps whose crests fall between samples: the largest sample is
    # 0.05% low, the parabola's vertex within 1e-6
    t = np.arange(0, 2e-6, 5e-9) + 2e-9
    y = 2e-3 * np.sin(2 * np.pi * 2e6 * t)
    assert np.max(np.abs(y)) < 2e-3 * (1 - 3e-4)
    assert peak(t, y, t[0], 1.9e-6) == pytest.approx(2e-3, rel=1e-6)
    assert peak(t, -y, t[0], 1.9e-6) == pytest.approx(2e-3, rel=1e-6)
    assert peak_share(t, y, 1e-3, t[0], 1.9e-6) == pytest.approx(2.0, rel=1e-6)


def test_peak_picks_the_larger_crest_in_either_order():
    t = np.arange(0, 1e-6, 5e-9) + 2e-9
    first = np.where(t < 0.5e-6, 1.0, 1.01)
    y = first * np.sin(2 * np.pi * 2e6 * t)
    assert peak(t, y, t[0], 0.99e-6) == pytest.approx(1.01, rel=1e-6)
    second = np.where(t < 0.5e-6, 1.01, 1.0)
    assert peak(t, second * np.sin(2 * np.pi * 2e6 * t), t[0], 0.99e-6) == pytest.approx(1.01, rel=1e-6)


def test_peak_at_the_window_edge_is_the_sample():
    # a rising edge cut by the window: no extrapolation past the last sample inside it
    t = np.arange(0, 1e-6, 5e-9)
    y = 2e-3 * np.sin(2 * np.pi * 2e6 * t)
    inside = t <= 0.1e-6
    assert peak(t, y, 0, 0.1e-6) == pytest.approx(np.max(y[inside]), rel=1e-12)


def test_peak_of_a_kink_stays_under_its_apex():
    # a triangle whose apex falls between samples, at every sampling phase: the reading lies
    # between the largest sample and the apex, never above it
    for offset in np.linspace(0, 5e-9, 11):
        t = np.arange(0, 1e-6, 5e-9) + offset
        y = 1.0 - np.abs(t - 0.5e-6) / 0.5e-6
        reading = peak(t, y, t[0], 0.99e-6)
        assert np.max(y) - 1e-12 <= reading <= 1.0 + 1e-12


def test_step_settling_of_exponentials():
    t = np.arange(0, 3000) * 1e-9
    for tau, sign in ((50e-9, 1), (120e-9, -1)):
        value = 1.6 + sign * 0.3 * (1 - np.exp(-np.clip(t - 0.2e-6, 0, None) / tau))
        assert step_settling(t, value, 0.2e-6, 0.01) == pytest.approx(tau * np.log(100), abs=2e-9)
        assert step_settling(t, value, 0.2e-6, 0.05) == pytest.approx(tau * np.log(20), abs=2e-9)


def test_step_settling_refuses_bad_records():
    t = np.arange(0, 1000) * 1e-9
    with pytest.raises(MeasureError):
        step_settling(t, np.ones(t.size), 0.0, 0.01)
    with pytest.raises(MeasureError):
        step_settling(t, t / t[-1], 0.0, 0.01)
    broken = 1 - np.exp(-t / 50e-9)
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        step_settling(t, broken, 0.0, 0.01)
    with pytest.raises(MeasureError):
        step_settling(t[:-1], broken, 0.0, 0.01)
