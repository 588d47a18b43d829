"""Decks for the command benches: the macro in its fixture, at the corner that signoff sets."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from measure.data import read_complex, read_raw_last
from measure.response import corner

STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
MACRO = "xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter"
STATIC_ENABLES = ["vctl_bias ctl_bias 0 {vddl}", "vctl_amp ctl_amp 0 {vddl}", "vctl_out ctl_out 0 {vddl}"]
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!|could not be simulated",
                     re.M | re.I)
# ngspice's notes when Newton's method alone found no operating point
STEPPED = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping|Transient op started")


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


# the macro's blocks in the order that their subcircuits use one another
BLOCKS = ("cap_bank", "mode_bank", "level_shift", "bias", "mirror_ota", "mirror", "conditioner_ota", "conditioner", "cmfb")


def netlist():
    """Include lines of the corner's netlist, of the schematics of the blocks that it does not hold
    (a configuration that lists the drawn conditioner alone), and of the top and the kit's cells."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    lines = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT / "cells" / (block + ".spice")}"' for block in BLOCKS
              if not re.search(rf"^\.subckt {block}\s", text, re.M)]
    return lines + [f'.include "{ROOT / "cells/txfilter.spice"}"', f'.include "{STDCELL}"']


def added_at_x():
    """Lines of the capacitance that a run adds at each X (parameter x_added, in farads), for
    the record of the stopband floor's sensitivity; none unless the run sets it."""
    value = os.environ.get("SIGNOFF_X_ADDED", "0")
    try:
        farads = float(value)
    except ValueError:
        sys.exit(f"x_added = {value} is not a capacitance")
    if not 0 <= farads < 10e-12:
        sys.exit(f"x_added = {value} lies outside 0 to 10 pF")
    return [f"cadded_p xdut.xp 0 {farads:g}", f"cadded_n xdut.xn 0 {farads:g}"] if farads else []


def deck(title, body, control, sequencer=False, after=(), macro=MACRO):
    """A deck of the macro in its fixture. The corner's header comes after the body, so its
    parameters win over the fixture's; `after` follows the header and wins over both."""
    lines = [title, *netlist(), f'.include "{ROOT / "benches/fixture.inc"}"', macro, *added_at_x()]
    if sequencer:
        text = (ROOT / "benches/sequencer.inc").read_text().replace("$ROOT", str(ROOT))
        lines.append(text)
    lines += body
    lines.append(f'.include "{os.environ["SIGNOFF_HEADER"]}"')
    lines += list(after)
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def attempt(name, text):
    """Run one deck in the run folder; return its output, or None when ngspice failed."""
    path = folder() / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder(), capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(output)
    if done.returncode != 0 or FAILURE.search(output):
        return None
    return output


def run(name, text):
    """Run one deck in the run folder and return its output; any failure stops the bench."""
    output = attempt(name, text)
    if output is None:
        sys.exit(f"ngspice failed in {name}, see {folder() / (name + '.log')}")
    return output


def plain(name, code):
    """A plain deck of benches/ in the corner's netlist, with `code` in place of its own trim search.

    A search in the same run flips the trim level shifters' latches before the corner's analyses,
    and the operating point that follows is then found only by ngspice's slow transient fallback.
    """
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    swaps = {".include cells.inc": netlist(), ".include fixture.inc": [f'.include "{ROOT / "benches/fixture.inc"}"'],
             ".include trim.inc": []}
    body = [lines[0]]
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        body += swaps.get(line.strip(), [line])
    if sum(line.strip() in swaps for line in lines) != 3:
        sys.exit(f"benches/{name}.sp does not include cells.inc, fixture.inc and trim.inc once each")
    body += [f".param code={code}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', ".end"]
    return "\n".join(body) + "\n"


NOMINAL = [".param vdd=3.3 vddl=1.2"]
SEARCH_TEMP = "option temp=27"


def wide():
    """The run's mode pin wide, 0 (5 MHz corner) unless the run sets it."""
    value = os.environ.get("SIGNOFF_WIDE", "0")
    if value not in ("0", "1", "0.0", "1.0"):
        sys.exit(f"wide = {value} is neither 0 nor 1")
    return int(float(value))


def target():
    """The corner that the trim search aims at: 5 MHz, or 10 MHz in the wide mode."""
    return 10e6 if wide() else 5e6


def netlist_only(text):
    """A deck without its control blocks and its final .end."""
    text = re.sub(r"^\.control\b.*?^\.endc\b.*?$", "", text, flags=re.M | re.S | re.I)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M | re.I)
    return text.rstrip() + "\n"


def settled(name, text, nominal=False, start=None):
    """.nodeset lines for every node at the end of a transient of deck `text` that settles it.

    With no `start`, the transient is a power-up: the supplies ramp from zero with every capacitor
    empty, as when the chip powers up, and the DAC follows once they are up. With `start`, node
    sets of the same macro at another trim code or corner, the nodes begin at those values and
    the transient only has to follow the change. An analysis in a deck with the returned lines
    starts its operating point from the settled circuit: Newton's method then converges in a few
    steps, where a cold start needs ngspice's gmin stepping or its transient fallback, and some
    mismatch samples find no point at all.
    """
    base = [netlist_only(text).rstrip(), *(NOMINAL if nominal else [])]
    chained = base + [line.replace(".nodeset ", ".ic ", 1) for line in start or []]
    power_up = base + [".param supply_start=0 dac_start=0"]
    # ngspice's time step can collapse on one time grid and not on another (a power-up at fs
    # failed with a 5 ns step limit and passed with 50 ns; one of tt's mismatch samples failed
    # at 50, 20 and 7 ns and passed at 3 ns; the wide mode's power-up on the extracted core at
    # tt failed down to 3 ns and passed at 1 ns), and a start from another code's state can stall
    # where the latches flip, so step limits and then a power-up are tried
    tries = [(chained, "2u 1.9u", limit) for limit in ("50n", "20n")] if start else []
    tries += [(power_up, "4u 3.9u", limit) for limit in ("50n", "20n", "7n", "3n", "1n")]
    for lines, span, limit in tries:
        control = ["set filetype=ascii", *([SEARCH_TEMP] if nominal else []), f"tran 5n {span} {limit} uic",
                   f"write {name}.raw"]
        if attempt(name, "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n") is not None:
            break
    else:
        sys.exit(f"ngspice failed in {name} on every try, see {folder() / (name + '.log')}")
    nodes = read_raw_last(folder() / f"{name}.raw")
    (folder() / f"{name}.raw").unlink()
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(nodes.items())]


def with_lines(text, lines):
    """Deck `text` with `lines` placed before its control block."""
    if text.count("\n.control\n") != 1:
        sys.exit("a deck to take node sets must hold one control block")
    return text.replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n")


def at_nominal():
    """True when the run's corner is the trim search's condition: 27 C, 3.3 V and 1.2 V."""
    try:
        return (float(os.environ["SIGNOFF_TEMP"]) == 27 and float(os.environ["SIGNOFF_VDD"]) == 3.3
                and float(os.environ["SIGNOFF_VDDL"]) == 1.2)
    except (KeyError, ValueError):
        return False


SEARCHED = {}
# the trim banks' switched plates, in the mirror's and conditioner's schematics and the conditioner's
# extraction, whose nets join the hierarchy with underscores
BANK_PLATE = re.compile(r"^(xdut\.xmirror_[pn]\.xcm\.x(?:stay|half)\.s|xdut\.xcond\.xc[12]_[pn]\.x(?:stay|half)\.s"
                        r"|xdut\.xcond\.xc[12]_[pn]_x(?:stay|half)_s)(\d)$")
NODESET = re.compile(r"^\.nodeset v\((\S+)\)=(\S+)$")


def recoded(lines, old, new):
    """Node sets of trim code `old` moved to code `new`, or None when a bit of `new` has a state
    that no bit of `old` shows.

    A flipped bit's buffer, level shifter and bank plates take the values of a bit that already
    holds the new state; every other node keeps its value. Newton's method then converges from
    them in about 20 iterations, where a settling transient from the old code takes a minute.
    """
    nodes = {}
    for line in lines:
        match = NODESET.match(line)
        if not match:
            sys.exit(f"not a node set: {line}")
        nodes[match.group(1)] = float(match.group(2))
    moved = dict(nodes)
    for bit in range(4):
        state = (new >> bit) & 1
        if (old >> bit) & 1 == state:
            continue
        like = [other for other in range(4) if (old >> other) & 1 == state]
        if not like:
            return None
        names = {f"trim{bit}_in": f"trim{like[0]}_in", f"trim{bit}": f"trim{like[0]}",
                 f"xdut.t{bit}": f"xdut.t{like[0]}", f"xdut.t{bit}b": f"xdut.t{like[0]}b"}
        for node in nodes:
            if node.startswith((f"xbuf_t{bit}.", f"xdut.xls_t{bit}.")):
                names[node] = node.replace(f"_t{bit}.", f"_t{like[0]}.", 1)
            plate = BANK_PLATE.match(node)
            if plate and int(plate.group(2)) == bit:
                names[node] = plate.group(1) + str(like[0])
        for node, source in names.items():
            if node in nodes and source in nodes:
                moved[node] = nodes[source]
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(moved.items())]


def converged(name, text):
    """True when deck `text` ran and found its operating point by Newton's method alone."""
    output = attempt(name, text)
    return output is not None and not STEPPED.search(output)


def search_f3(code):
    """The corner frequency at trim code `code`, at 27 C and nominal supplies."""
    if code not in SEARCHED:
        after = [f".param code={code}", *NOMINAL]
        control = [SEARCH_TEMP, f"ac dec 40 1meg {2.4 * target():g}", "let gain = (vmix_n#branch - vmix_p#branch) / 2",
                   f"wrdata trim{code}_ac.txt gain"]
        nodes = None
        if SEARCHED:
            first, (_, first_nodes) = next(iter(SEARCHED.items()))
            nodes = recoded(first_nodes, first, code)
        trial = deck(f"txfilter trim trial {code}", STATIC_ENABLES + (nodes or []), control, after=after)
        if nodes is None or not converged(f"trim{code}", trial):
            base = deck(f"txfilter trim trial {code}", STATIC_ENABLES, ["op"], after=after)
            first = next(iter(SEARCHED.values()))[1] if SEARCHED else None
            nodes = settled(f"trim{code}_settle", base, nominal=True, start=first)
            run(f"trim{code}", deck(f"txfilter trim trial {code}", STATIC_ENABLES + nodes, control, after=after))
        frequency, (gain,) = read_complex(folder() / f"trim{code}_ac.txt", 1)
        SEARCHED[code] = (corner(frequency, 20 * np.log10(np.abs(gain)), 1e6), nodes)
    return SEARCHED[code][0]


def trim_code():
    """The code whose corner lies nearest the mode's target (5 or 10 MHz) at 27 C and nominal
    supplies, by the search of benches/trim.inc: the corner scales as 1/C, so one trial at code 6
    predicts the code, and the predicted code and its neighbour across the target are tried; the
    nearest of the three wins."""
    goal = target()
    trial, best, best_error = 6, None, None
    for search_round in (1, 2, 3):
        f3 = search_f3(trial)
        if best is None or abs(f3 - goal) < best_error:
            best, best_error = trial, abs(f3 - goal)
        if search_round == 1:
            scale = (0.80 + 0.03135 * trial) * f3 / goal
            following = math.floor((scale - 0.80) / 0.03135 + 0.5)
        else:
            following = trial + 1 if f3 > goal else trial - 1
        trial = min(15, max(0, following))
    return best


def corner_nodes(name, text, code, moved=True):
    """Node sets for deck `text` at the run's corner, from the trim trial's own settled state.

    They serve when the deck's operating point converges from them by Newton's method alone,
    which a quick operating point run checks; otherwise the plain macro settles from the trial's
    state at the corner, and any other deck powers up on its own. A deck far from the trial's
    state (a DAC at a full-scale peak) passes moved=False and powers up at once, because a
    failed check spends minutes in ngspice's fallbacks before it gives up.
    """
    plain_macro = "\nxdut " in text and "idc_p=" not in text
    if code not in SEARCHED:
        return settled(name, text)
    nodes = SEARCHED[code][1]
    if at_nominal() and plain_macro:
        return nodes
    if "\nxdut " not in text:
        # a deck that wires the blocks itself names the macro's nets without the instance; its
        # cuts are joined by zero-volt sources, so their far ends need no node set of their own
        nodes = [line.replace(".nodeset v(xdut.", ".nodeset v(", 1) for line in nodes]
    # Below 27 C no testbench's point converged from the search's node sets, and ngspice's gmin
    # and source stepping and its transient fallback spent 25 s to 5 min before giving up, so a
    # colder corner settles at once.
    colder = float(os.environ.get("SIGNOFF_TEMP", "27")) < 27
    check = "\n".join([netlist_only(text).rstrip(), *nodes, ".control", "op", ".endc", ".end"]) + "\n"
    if moved and not colder and converged(f"{name}_direct", check):
        return nodes
    return settled(name, text, start=nodes if plain_macro else None)
