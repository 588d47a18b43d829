"""Logic levels, the wake sequencer's expected enables, and their comparison with a simulation."""

import numpy as np

from . import MeasureError
from .settling import finite_record


def transitions(time, value, level):
    """(initial level, [(time, new level), ...]) of an analog record read as logic against `level`.

    Each transition is placed where the record crosses `level`, interpolated between samples.
    """
    time, value = finite_record(time, value)
    high = value > level
    changes = np.nonzero(high[1:] != high[:-1])[0]
    found = []
    for index in changes:
        share = (level - value[index]) / (value[index + 1] - value[index])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), bool(high[index + 1])))
    return bool(high[0]), found


def rising(time, value, level):
    """Times at which a record rises through `level`."""
    return [when for when, high in transitions(time, value, level)[1] if high]


def high_intervals(*signals, stop):
    """Intervals up to `stop` in which every signal, given as (initial level, transitions), is high."""
    changes = sorted({when for _, found in signals for when, _ in found if when < stop})
    states = [initial for initial, _ in signals]
    cursors = [0] * len(signals)
    intervals, start = [], 0.0 if all(states) else None
    for when in changes:
        for number, (_, found) in enumerate(signals):
            while cursors[number] < len(found) and found[cursors[number]][0] <= when:
                states[number] = found[cursors[number]][1]
                cursors[number] += 1
        if all(states) and start is None:
            start = when
        elif not all(states) and start is not None:
            intervals.append((start, when))
            start = None
    if start is not None:
        intervals.append((start, stop))
    return intervals


def expected(intervals, clock_edges, edge, guard):
    """Expected transitions of one output: [(reference time, new level), ...].

    In every interval in which en and rst_n are both high, the output rises at the `edge`-th rising
    clock edge after the interval opens, if that edge comes before it closes, and falls when the
    interval closes. A clock edge within `guard` of an interval's opening or of its closing, where
    that edge would decide the output, leaves the expectation open, so it fails.
    """
    if edge < 1 or edge != int(edge):
        raise MeasureError("the rising edge is counted from 1")
    clock_edges = np.sort(np.asarray(clock_edges, float))
    result = []
    for start, stop in intervals:
        if np.any(np.abs(clock_edges - start) < guard):
            raise MeasureError(f"a clock edge lies within {guard:g} s of the opening at {start:g} s")
        after = clock_edges[clock_edges > start]
        if after.size >= edge and abs(after[edge - 1] - stop) < guard:
            raise MeasureError(f"the deciding clock edge lies within {guard:g} s of the closing at {stop:g} s")
        if after.size >= edge and after[edge - 1] < stop:
            result += [(float(after[edge - 1]), True), (stop, False)]
    return result


def compare(observed, reference, delay):
    """Problems found between observed and expected transitions of one output, as sentences.

    Every observed transition must answer one expected transition of the same direction, in the
    same order, no earlier than its reference time and at most `delay` after it.
    """
    problems = []
    for number in range(max(len(observed), len(reference))):
        if number >= len(observed):
            when, high = reference[number]
            problems.append(f"no {'rise' if high else 'fall'} after {when * 1e9:.2f} ns")
            continue
        if number >= len(reference):
            when, high = observed[number]
            problems.append(f"unexpected {'rise' if high else 'fall'} at {when * 1e9:.2f} ns")
            continue
        (seen, seen_high), (due, due_high) = observed[number], reference[number]
        if seen_high != due_high:
            problems.append(f"{'rose' if seen_high else 'fell'} at {seen * 1e9:.2f} ns where a "
                            f"{'rise' if due_high else 'fall'} was due after {due * 1e9:.2f} ns")
        elif not due <= seen <= due + delay:
            problems.append(f"{'rose' if seen_high else 'fell'} at {seen * 1e9:.2f} ns, due from "
                            f"{due * 1e9:.2f} to {(due + delay) * 1e9:.2f} ns")
    return problems


def within(items, start, stop):
    """The transitions whose time lies in [start, stop)."""
    return [(when, high) for when, high in items if start <= when < stop]
