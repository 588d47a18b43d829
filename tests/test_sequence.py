import numpy as np
import pytest

from measure import MeasureError
from measure.sequence import compare, expected, high_intervals, rising, transitions, within

PERIOD = 38.46e-9


def ramp_record(changes, stop, edge=1e-9, level=1.2, step=0.1e-9):
    """A record that ramps linearly between 0 and `level` at each (time, new level) change."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    state = 0
    for when, high in changes:
        target = level if high else 0.0
        share = np.clip((time - when) / edge, 0, 1)
        value = np.where(time >= when, state * level + (target - state * level) * share, value)
        state = high
    return time, value


def test_transitions_at_half_level():
    time, value = ramp_record([(10e-9, 1), (30e-9, 0)], 50e-9)
    initial, found = transitions(time, value, 0.6)
    assert initial is False
    assert [high for _, high in found] == [True, False]
    assert found[0][0] == pytest.approx(10.5e-9, abs=1e-12)
    assert found[1][0] == pytest.approx(30.5e-9, abs=1e-12)
    assert rising(time, value, 0.6) == pytest.approx([10.5e-9], abs=1e-12)


def test_transitions_of_a_record_starting_high():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    initial, found = transitions(time, np.array([1.2, 1.2, 0.0, 0.0]), 0.6)
    assert initial is True
    assert found == [(pytest.approx(1.5), False)]


def test_transitions_refuse_garbled_records():
    with pytest.raises(MeasureError):
        transitions([0.0, 1.0], [0.0], 0.6)
    with pytest.raises(MeasureError):
        transitions([0.0], [0.0], 0.6)
    with pytest.raises(MeasureError):
        transitions([0.0, 2.0, 1.0], [0.0, 1.2, 0.0], 0.6)
    with pytest.raises(MeasureError):
        transitions([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.6)


def test_intervals_need_both_inputs_high():
    en = (False, [(1.0, True), (5.0, False), (7.0, True)])
    rst_n = (False, [(2.0, True), (3.0, False), (4.0, True)])
    assert high_intervals(en, rst_n, stop=10.0) == [(2.0, 3.0), (4.0, 5.0), (7.0, 10.0)]
    # the same in the other order of arguments
    assert high_intervals(rst_n, en, stop=10.0) == [(2.0, 3.0), (4.0, 5.0), (7.0, 10.0)]
    assert high_intervals((True, []), (True, [(6.0, False)]), stop=10.0) == [(0.0, 6.0)]
    assert high_intervals((False, []), (True, []), stop=10.0) == []


def test_expected_rise_at_the_counted_edge():
    edges = (np.arange(1, 20) + 0.0) * PERIOD
    start = 2.4 * PERIOD
    result = expected([(start, 15.4 * PERIOD)], edges, 3, 3e-9)
    # edges after 2.4 periods are 3, 4, 5: the third is at 5 periods
    assert result == [(pytest.approx(5 * PERIOD), True), (pytest.approx(15.4 * PERIOD), False)]
    assert expected([(start, 15.4 * PERIOD)], edges, 4, 3e-9)[0][0] == pytest.approx(6 * PERIOD)


def test_expected_nothing_when_closed_before_the_edge():
    edges = np.arange(1, 20) * PERIOD
    assert expected([(2.4 * PERIOD, 4.4 * PERIOD)], edges, 3, 3e-9) == []
    assert expected([(2.4 * PERIOD, 5.4 * PERIOD)], edges, 3, 3e-9)[0][0] == pytest.approx(5 * PERIOD)


def test_expected_with_a_stopped_clock():
    # no edges from 4 to 9 periods: the count goes on after the clock resumes
    edges = np.array([1, 2, 3, 4, 10, 11, 12, 13]) * PERIOD
    result = expected([(3.4 * PERIOD, 20 * PERIOD)], edges, 3, 3e-9)
    assert result[0][0] == pytest.approx(11 * PERIOD)


def test_expected_refuses_an_edge_at_the_opening():
    edges = np.arange(1, 20) * PERIOD
    with pytest.raises(MeasureError):
        expected([(3 * PERIOD + 1e-9, 10 * PERIOD)], edges, 3, 3e-9)
    with pytest.raises(MeasureError):
        expected([(2.4 * PERIOD, 5 * PERIOD + 1e-9)], edges, 3, 3e-9)
    with pytest.raises(MeasureError):
        expected([(2.4 * PERIOD, 10 * PERIOD)], edges, 0, 3e-9)


def test_compare_accepts_transitions_inside_the_delay():
    reference = [(100e-9, True), (500e-9, False)]
    assert compare([(100.4e-9, True), (500.5e-9, False)], reference, 1e-9) == []


def test_compare_catches_a_cycle_early_or_late():
    reference = [(100e-9, True), (500e-9, False)]
    assert compare([(100e-9 - PERIOD + 0.4e-9, True), (500.4e-9, False)], reference, 1e-9)
    assert compare([(100e-9 + PERIOD + 0.4e-9, True), (500.4e-9, False)], reference, 1e-9)
    # a clear that waits for the next clock edge
    assert compare([(100.4e-9, True), (520e-9, False)], reference, 1e-9)
    assert compare([(100.4e-9, True), (501.2e-9, False)], reference, 1e-9)


def test_compare_catches_swapped_missing_and_extra_edges():
    reference = [(100e-9, True), (500e-9, False)]
    swapped = compare([(100.4e-9, False), (500.4e-9, True)], reference, 1e-9)
    assert len(swapped) == 2 and "fell" in swapped[0] and "rose" in swapped[1]
    assert compare([(100.4e-9, True)], reference, 1e-9) == ["no fall after 500.00 ns"]
    assert compare([], reference, 1e-9) == ["no rise after 100.00 ns", "no fall after 500.00 ns"]
    extra = compare([(100.4e-9, True), (500.4e-9, False), (700e-9, True)], reference, 1e-9)
    assert extra == ["unexpected rise at 700.00 ns"]
    assert compare([(300e-9, True)], [], 1e-9) == ["unexpected rise at 300.00 ns"]


def test_within_is_half_open():
    items = [(1.0, True), (2.0, False), (3.0, True)]
    assert within(items, 1.0, 3.0) == [(1.0, True), (2.0, False)]
    assert within(items, 3.5, 4.0) == []


def test_whole_chain_on_a_synthetic_record():
    # a clock and en as analog records, an output one edge late and one right
    stop = 30 * PERIOD
    clock_changes = []
    for cycle in range(1, 29):
        clock_changes += [(cycle * PERIOD, 1), (cycle * PERIOD + 19e-9, 0)]
    time, clock = ramp_record(clock_changes, stop)
    _, enable = ramp_record([(2.4 * PERIOD, 1), (20.4 * PERIOD, 0)], stop)
    edges = rising(time, clock, 0.6)
    intervals = high_intervals(transitions(time, enable, 0.6), (True, []), stop=stop)
    reference = expected(intervals, edges, 3, 3e-9)
    assert reference[0][0] == pytest.approx(5 * PERIOD + 0.5e-9, abs=1e-12)
    _, right = ramp_record([(5 * PERIOD + 0.7e-9, 1), (20.4 * PERIOD + 1.2e-9, 0)], stop, edge=0.2e-9)
    _, late = ramp_record([(6 * PERIOD + 0.7e-9, 1), (20.4 * PERIOD + 1.2e-9, 0)], stop, edge=0.2e-9)
    assert compare(transitions(time, right, 0.6)[1], reference, 1e-9) == []
    assert len(compare(transitions(time, late, 0.6)[1], reference, 1e-9)) == 1
