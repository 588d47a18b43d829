"""Decks for the command benches: the macro in its fixture, at the corner that signoff sets."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
MACRO = "xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 txfilter"
STATIC_ENABLES = ["vctl_bias ctl_bias 0 {vddl}", "vctl_amp ctl_amp 0 {vddl}", "vctl_out ctl_out 0 {vddl}"]
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!|could not be simulated",
                     re.M | re.I)


CLOCK_START = 10e-9
CLOCK_PERIOD = 38.46e-9


def step_cycles(source=ROOT / "rtl/wake_seq.sv"):
    """The sequencer's step lengths in clock cycles (BIAS, AMP, OUT), from rtl/wake_seq.sv."""
    text = pathlib.Path(source).read_text()
    steps = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)_CYCLES\s*=\s*(\d+)", text)}
    if sorted(steps) != ["AMP", "BIAS", "OUT"]:
        sys.exit(f"{source} does not give the three step lengths")
    return steps


def ready_cycles(source=ROOT / "rtl/wake_seq.sv"):
    """Clock cycles from the synchroniser to ready."""
    return sum(step_cycles(source).values())


def clock_pulses(enable, cycles=None):
    """Clock pulses that run from the start until a few cycles after the sequencer has counted
    `cycles` past the synchroniser (ready by default), for en rising at `enable`.

    The clock edges set the run's time steps, so stopping it once the sequence is through saves
    most of a long record's CPU time.
    """
    cycles = ready_cycles() if cycles is None else cycles
    return math.ceil((enable - CLOCK_START) / CLOCK_PERIOD) + 2 + cycles + 4


def folder():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def deck(title, body, control, sequencer=False):
    """A deck of the macro in its fixture. The corner's header comes last, so its parameters win."""
    lines = [title, f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f'.include "{ROOT / "cells/txfilter.spice"}"',
             f'.include "{STDCELL}"', f'.include "{ROOT / "benches/fixture.inc"}"', MACRO]
    if sequencer:
        text = (ROOT / "benches/sequencer.inc").read_text().replace("$ROOT", str(ROOT))
        lines.append(text)
    lines += body
    lines.append(f'.include "{os.environ["SIGNOFF_HEADER"]}"')
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, text):
    """Run one deck in the run folder and return its output; any failure stops the bench."""
    path = folder() / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder(), capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(output)
    if done.returncode != 0 or FAILURE.search(output):
        sys.exit(f"ngspice failed in {name}, see {folder() / (name + '.log')}")
    return output


def trim_code():
    """The code that the trim search picks for this process, in a run of its own."""
    include = f'.include "{ROOT / "benches/trim.inc"}"'
    return printed_code(run("trim", deck("txfilter trim search", STATIC_ENABLES + [include], [])))


def printed_code(output):
    """The one code that a run of trim.inc printed."""
    found = re.findall(r"^trim_code = (\d+)\s*$", output, re.M)
    if len(found) != 1:
        sys.exit("the trim search printed no code")
    return int(found[0])
