"""wake_seq in d_cosim around the chain model, and its Icarus reset test."""

import re
import subprocess
import sys

from chain import CLOCK_PERIOD, CLOCK_START, ROOT, STATIC_ENABLES, deck, folder, run, step_cycles

from measure import MeasureError
from measure.data import read_wrdata
from measure.sequence import compare, expected, high_intervals, rising, transitions, within
from measure.settling import error_from
from measure.spectrum import envelope, tone

MODEL = ROOT / "model/txfilter_model.spice"
OSDI = ROOT / "build/txfilter.osdi"
MODEL_MACRO = "xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter_model"
TONE_PARAMS = ".param itone1=0.25m ftone1=2meg"
TONE = 2e6

LEVEL = 0.6
# en is seen after two synchroniser edges, and every output is a register, so bias_en follows
# at the third rising edge after en and rst_n are both high
FIRST_EDGE = 3
# the bridges and d_cosim are given 0.1 ns each, so an output follows its clock edge or its
# clear by about 0.45 ns; 1 ns is far below the 38 ns that a clear waiting for a clock would take
DELAY = 1e-9
GUARD = 3e-9
# cycles that en stays high after ready's edge
HOLD = 4
# percent of the settled amplitude
AMPLITUDE_LIMIT = 1.0
OUTPUTS = ["bias_en", "amp_en", "out_en", "ready"]


class Script:
    """en, rst_n and the clock in clock cycles: inputs change 0.4 of a cycle after a rising edge,
    and an event's span opens 0.2 of a cycle after it."""

    def __init__(self):
        self.now = 0
        self.inputs = {"en": [], "rst_n": []}
        self.stopped = set()
        self.events = []

    def begin(self, name):
        self.events.append((name, self.now + 0.2))

    def set(self, signal, level):
        self.inputs[signal].append((self.now + 0.4, level))

    def wait(self, cycles):
        self.now += cycles


def rise_edges(steps):
    """The rising clock edge, counted from en and rst_n both high, at which each output rises."""
    edges = {"bias_en": FIRST_EDGE}
    edges["amp_en"] = edges["bias_en"] + steps["BIAS"]
    edges["out_en"] = edges["amp_en"] + steps["AMP"]
    edges["ready"] = edges["out_en"] + steps["OUT"]
    return edges


def plan(steps):
    """The scripted run for step lengths `steps` (BIAS, AMP, OUT in cycles)."""
    edges = rise_edges(steps)
    ready_edge = edges["ready"]
    inside = [("synchroniser", FIRST_EDGE - 1), ("bias", edges["bias_en"] + steps["BIAS"] // 2),
              ("amplifier", edges["amp_en"] + steps["AMP"] // 2), ("output", edges["out_en"] + steps["OUT"] // 2)]
    script = Script()

    script.wait(1)
    script.begin("reset release")
    script.wait(1)
    script.set("rst_n", 1)
    script.wait(2)

    script.begin("clean wake-up")
    script.set("en", 1)
    script.wait(ready_edge + HOLD)

    script.begin("power-down and second wake-up")
    script.set("en", 0)
    script.wait(2)
    script.set("en", 1)
    script.wait(ready_edge + HOLD)

    # ten clock edges are left out, so en falls from the woken state with no clock, and the
    # sequence that en starts with the clock stopped must count from the edges after it
    script.begin("en toggling with the clock stopped")
    script.stopped.update(range(script.now + 1, script.now + 11))
    for cycles, signal, level in [(1, "en", 0), (2, "en", 1), (2, "en", 0), (1, "en", 1), (1, "rst_n", 0),
                                  (1, "rst_n", 1), (5, "en", 0)]:
        script.wait(cycles)
        script.set(signal, level)
    script.wait(3)

    for step, edges in inside:
        script.begin(f"en falling in the {step} step")
        script.set("en", 1)
        script.wait(edges)
        script.set("en", 0)
        script.wait(3)

    script.begin("en high for one clock")
    script.set("en", 1)
    script.wait(1)
    script.set("en", 0)
    script.wait(6)

    for number, (step, edges) in enumerate(inside):
        script.begin(f"rst_n low in the {step} step")
        script.set("en" if number == 0 else "rst_n", 1)
        script.wait(edges)
        script.set("rst_n", 0)
        script.wait(2)

    script.begin("rst_n released with en low")
    script.set("en", 0)
    script.wait(1)
    script.set("rst_n", 1)
    script.wait(4)
    return script


def at(cycle):
    return CLOCK_START + cycle * CLOCK_PERIOD


def pwl(points):
    pairs = [f"{when * 1e9:.4f}n {value}" for when, value in points]
    lines = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def sources(script):
    """Voltage sources of the clock and the scripted inputs, with the fixture's edges."""
    # one pulse source in series for every stretch of running clock, since a long pwl source
    # costs a quarter more CPU time than the pulses
    runs = []
    for cycle in range(script.now):
        if cycle in script.stopped:
            continue
        if runs and sum(runs[-1]) == cycle:
            runs[-1] = (runs[-1][0], runs[-1][1] + 1)
        else:
            runs.append((cycle, 1))
    lines = []
    for number, (cycle, count) in enumerate(runs):
        low = "0" if number == len(runs) - 1 else f"clk_run{number + 1}"
        high = "clk_src" if number == 0 else f"clk_run{number}"
        lines.append(f"vclk{number} {high} {low} pulse(0 {{vddl}} {at(cycle) * 1e9:.4f}n 1n 1n 18.23n "
                     f"{CLOCK_PERIOD * 1e9:.2f}n {count})")
    for signal, changes in script.inputs.items():
        points, level = [(0, 0)], 0
        for cycle, new in changes:
            points += [(at(cycle), "{vddl}" if level else 0), (at(cycle) + 2e-9, "{vddl}" if new else 0)]
            level = new
        lines.append(f"v{signal} {signal}_src 0 {pwl(points)}")
    return lines


def sequencer_lines():
    # same wiring as benches/sequencer.inc, with the bridges' and d_cosim's delays set to 0.1 ns
    return [
        "xbuf_clk clk clk_src vddl 0 sg13g2_buf_1",
        "xbuf_rst rst_n rst_n_src vddl 0 sg13g2_buf_1",
        "xbuf_en en en_src vddl 0 sg13g2_buf_1",
        "aseq_in [en rst_n clk] [seq_en seq_rst_n seq_clk] logic_adc",
        ".model logic_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n",
        "aseq [seq_en seq_rst_n seq_clk] [seq_ready seq_out seq_amp seq_bias] logic_seq",
        f'.model logic_seq d_cosim simulation="ivlng" sim_args=["{ROOT / "build/wake_seq"}"] delay=0.1n',
        "aseq_out [seq_bias seq_amp seq_out seq_ready] [ctl_bias ctl_amp ctl_out ready] logic_dac",
        ".model logic_dac dac_bridge out_low=0 out_high=1.2 t_rise=0.3n t_fall=0.3n",
        "rready ready 0 1meg",
        # ngspice cuts the truncation tolerance to 1 once XSPICE devices are present, so its
        # default of 7 is set again; reltol 1e-3 on top halved the steps but moved the outputs'
        # delays from 0.45 to 0.7 ns, so the project's reltol stays
        ".options xtrtol=7",
    ]


def reset_unknowns(stretch):
    """reset_unknowns from the Icarus reset test, run for `stretch` cycles between its steps."""
    binary = folder() / "wake_seq_reset"
    subprocess.run(["iverilog", "-g2012", f"-Pwake_seq_reset.STRETCH={stretch}", "-o", str(binary),
                    str(ROOT / "benches/wake_seq_reset.sv"), str(ROOT / "rtl/wake_seq.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder() / "wake_seq_reset.log").write_text(output)
    counts = re.findall(r"^reset_unknowns = (\d+)$", done.stdout, re.M)
    checked = re.findall(r"^checked (\d+) cycles", done.stdout, re.M)
    if done.returncode != 0 or "FATAL" in output or len(counts) != 1 or len(checked) != 1 or int(checked[0]) == 0:
        sys.exit(f"the Icarus reset test did not run through, see {folder() / 'wake_seq_reset.log'}")
    return int(counts[0])


def main():
    for path in (MODEL, OSDI):
        if not path.is_file():
            sys.exit(f"{path} is missing: the testbench runs the sequencer around the chain model "
                     "(model/txfilter_model.spice, and build/txfilter.osdi from make model)")
    steps = step_cycles()
    first = rise_edges(steps)
    unknowns = reset_unknowns(first["ready"] + 30)

    script = plan(steps)
    stop = at(script.now)
    model = [f'.include "{MODEL}"', TONE_PARAMS]

    settled = deck("txfilter model settled tone", model + STATIC_ENABLES,
                   ["save vmix_p#branch vmix_n#branch", "tran 5n 4u 0 5n", "let iout = vmix_n#branch - vmix_p#branch",
                    "wrdata logic_settled.txt iout"], macro=MODEL_MACRO)
    run("settled", settled)
    time, (current,) = read_wrdata(folder() / "logic_settled.txt", 1)
    final = tone(time, current, TONE, 2.5e-6, 4e-6)

    nodes = "v(clk) v(en) v(rst_n) v(bias_en) v(amp_en) v(out_en) v(ready)"
    sequence = deck("txfilter sequencer around the model", model + sources(script) + sequencer_lines(),
                    ["save clk en rst_n bias_en amp_en out_en ready vmix_p#branch vmix_n#branch",
                     f"tran 5n {stop * 1e9:.1f}n 0 5n", "let iout = vmix_n#branch - vmix_p#branch",
                     f"wrdata logic_sequence.txt {nodes} iout"], macro=MODEL_MACRO)
    run("sequence", sequence)
    time, records = read_wrdata(folder() / "logic_sequence.txt", 8)

    results = judge(script, first, time, records, final)
    failures = 0
    for name, _, _ in bounds_of(script, time):
        for event, item, problems in results:
            if event == name:
                failures += bool(problems)
                print(f"{'FAIL' if problems else 'pass'}  {event}: {item}" + (f": {'; '.join(problems)}" if problems else ""))
    print(f"{len(results)} checks, {failures} failed; settled amplitude {final * 1e3:.5f} mA")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


def bounds_of(script, time):
    """(event, start, end) of every span of the run."""
    spans = [(name, at(cycle)) for name, cycle in script.events]
    return [(name, start, spans[number + 1][1] if number + 1 < len(spans) else time[-1])
            for number, (name, start) in enumerate(spans)]


def judge(script, first, time, records, final):
    """[(event, item, problems), ...] for every check of the run; an empty list of problems passes."""
    clock, enable, reset, *levels, current = records
    bounds = bounds_of(script, time)
    results = []

    # stimulus as seen at the sequencer's inputs
    edges = rising(time, clock, LEVEL)
    inputs = [transitions(time, enable, LEVEL), transitions(time, reset, LEVEL)]
    pulses = script.now - len(script.stopped)
    problems = [] if len(edges) == pulses else [f"{len(edges)} clock edges where {pulses} were driven"]
    for signal, (_, found) in zip(script.inputs, inputs):
        if len(found) != len(script.inputs[signal]):
            problems.append(f"{signal} changed {len(found)} times where {len(script.inputs[signal])} were driven")
    results.append((bounds[0][0], "inputs at the sequencer", problems))
    intervals = high_intervals(*inputs, stop=time[-1])
    changes = sorted(when for _, found in inputs for when, _ in found)

    # every output against its expected transitions
    rises = {}
    for output, record in zip(OUTPUTS, levels):
        initial, observed = transitions(time, record, LEVEL)
        reference, open_spans = [], {}
        for interval in intervals:
            try:
                reference += expected([interval], edges, first[output], GUARD)
            except MeasureError as error:
                owner = next((name for name, start, end in bounds if start <= interval[0] < end), bounds[0][0])
                open_spans[owner] = str(error)
        rises[output] = (observed, reference)
        for number, (name, start, end) in enumerate(bounds):
            problems = [open_spans[name]] if name in open_spans else []
            if number == 0:
                level = initial
                for when, high in observed:
                    if when < start:
                        level = high
                if level:
                    problems.append(f"high at {start * 1e9:.2f} ns, under reset")
            problems += compare(within(observed, start, end), within(reference, start, end), DELAY)
            results.append((name, output, problems))

    # model output amplitude from ready's rise until the next input change
    observed, reference = rises["ready"]
    for name, start, end in bounds:
        for due, high in within(reference, start, end):
            if not high:
                continue
            seen = [when for when, level in observed if level and due <= when <= due + DELAY]
            try:
                if not seen:
                    raise MeasureError("ready did not rise in its cycle")
                last = min([end] + [when for when in changes if when > seen[0]])
                ends, amplitudes = envelope(time, current, TONE, seen[0] - 1 / TONE, last, step=20e-9)
                error = error_from(ends, amplitudes, final, seen[0])
                problems = [] if error <= AMPLITUDE_LIMIT else [f"{error:.3f}% off the settled amplitude"]
                print(f"      {name}: output amplitude {error:.3f}% off over the windows from ready's rise "
                      f"({seen[0] * 1e6:.4f} us) to {last * 1e6:.4f} us")
            except MeasureError as error:
                problems = [f"amplitude not measured: {error}"]
            results.append((name, "output amplitude at ready", problems))
    return results


if __name__ == "__main__":
    main()
