import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from chain import CLOCK_PERIOD, step_cycles  # noqa: E402
from logic import FIRST_EDGE, at, plan, rise_edges, sources  # noqa: E402

from measure.sequence import expected, high_intervals  # noqa: E402

# outputs that must rise in each event of the run
RISES = {
    "reset release": [],
    "clean wake-up": ["bias_en", "amp_en", "out_en", "ready"],
    "power-down and second wake-up": ["bias_en", "amp_en", "out_en", "ready"],
    "en toggling with the clock stopped": ["bias_en"],
    "en falling in the synchroniser step": [],
    "en falling in the bias step": ["bias_en"],
    "en falling in the amplifier step": ["bias_en", "amp_en"],
    "en falling in the output step": ["bias_en", "amp_en", "out_en"],
    "en high for one clock": [],
    "rst_n low in the synchroniser step": [],
    "rst_n low in the bias step": ["bias_en"],
    "rst_n low in the amplifier step": ["bias_en", "amp_en"],
    "rst_n low in the output step": ["bias_en", "amp_en", "out_en"],
    "rst_n released with en low": [],
}


def ideal(script):
    """Clock edges and en, rst_n as (initial level, transitions), without delays."""
    edges = [at(cycle) + 0.5e-9 for cycle in range(script.now) if cycle not in script.stopped]
    signals = [(False, [(at(cycle) + 1e-9, bool(level)) for cycle, level in script.inputs[name]])
               for name in ("en", "rst_n")]
    return edges, signals


def rises_by_event(steps):
    script = plan(steps)
    edges, signals = ideal(script)
    intervals = high_intervals(*signals, stop=at(script.now))
    first = rise_edges(steps)
    starts = [at(cycle) for _, cycle in script.events] + [at(script.now)]
    found = {name: [] for name, _ in script.events}
    for output, edge in first.items():
        for when, high in expected(intervals, edges, edge, 3e-9):
            if high:
                number = max(index for index, start in enumerate(starts) if start <= when)
                found[script.events[number][0]].append(output)
    return found


def test_every_event_reaches_its_step():
    assert rises_by_event(step_cycles()) == RISES


@pytest.mark.parametrize("steps", [{"BIAS": 1, "AMP": 1, "OUT": 1}, {"BIAS": 30, "AMP": 5, "OUT": 40}])
def test_changed_step_lengths_move_the_run(steps):
    assert rises_by_event(steps) == RISES
    assert plan(steps).now != plan(step_cycles()).now


def test_ready_rises_at_the_counted_edge():
    steps = step_cycles()
    script = plan(steps)
    edges, signals = ideal(script)
    intervals = high_intervals(*signals, stop=at(script.now))
    ready = FIRST_EDGE + sum(steps.values())
    rise = expected(intervals, edges, ready, 3e-9)[0][0]
    # en rises 0.4 of a cycle after the edge of cycle `start`, so edge number n is that of cycle start + n
    start = int(script.inputs["en"][0][0])
    assert rise == pytest.approx(at(start + ready) + 0.5e-9)
    assert rise - at(script.inputs["en"][0][0]) == pytest.approx((ready - 0.4) * CLOCK_PERIOD + 0.5e-9)


def test_clock_sources_drive_every_running_cycle():
    script = plan(step_cycles())
    lines = [line for line in sources(script) if line.startswith("vclk")]
    counts = [int(re.search(r"(\d+)\)$", line).group(1)) for line in lines]
    assert sum(counts) == script.now - len(script.stopped)
    assert len(lines) == 2
    # the sources are in series from clk_src to ground
    assert lines[0].split()[1] == "clk_src" and lines[-1].split()[2] == "0"


def test_source_without_step_lengths_fails(tmp_path):
    garbled = tmp_path / "wake_seq.sv"
    garbled.write_text("module wake_seq #(parameter int BIAS_CYCLES = 14) ();\nendmodule\n")
    with pytest.raises(SystemExit):
        plan(step_cycles(garbled))


def test_rise_edges_known_answer():
    # two synchroniser edges, then the enable registers: bias_en at the third edge
    assert rise_edges({"BIAS": 14, "AMP": 32, "OUT": 22}) == {"bias_en": 3, "amp_en": 17, "out_en": 49, "ready": 71}
