"""Operating points of an AC or noise deck against a settled transient.

ngspice falls back to a transient operating point without a word, and such a point can sit on a
half-settled state, so the key nodes that a deck prints as "opcheck POINT NODE VALUE" are set as
initial conditions of the same netlist and left to settle. Values are printed in microvolts above 1 V, which keeps six digits to the microvolt.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError

SETTLE = "2u"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!", re.M)


def printed_points(log):
    """{point: {node: value}} from the deck's opcheck lines."""
    points = {}
    for point, node, value in re.findall(r"^opcheck (\S+) (\S+) (\S+)\s*$", log, re.M):
        try:
            points.setdefault(point, {})[node] = 1 + float(value) * 1e-6
        except ValueError:
            raise MeasureError(f"opcheck line for {node} at {point} holds no number: {value}") from None
    if not points:
        raise MeasureError("the deck printed no operating point to check")
    return points


def netlist(deck):
    """The deck without its control blocks and its final .end."""
    text = re.sub(r"^\.control\b.*?^\.endc\b.*?$", "", deck, flags=re.M | re.S | re.I)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M | re.I)
    return text.rstrip() + "\n"


def drift(folder, sources, trim_levels):
    """Largest move of any key node, in volts, over every printed point.

    `sources(point)` gives the control lines that set that point's stimulus; `trim_levels` the
    lines that set the trim code the run used.
    """
    folder = pathlib.Path(folder)
    deck = (folder / "run.sp").read_text()
    points = printed_points((folder / "run.log").read_text())
    worst = 0.0
    for point, nodes in points.items():
        names = sorted(nodes)
        lines = [netlist(deck)]
        lines += [f".ic v({name})={nodes[name]:.9g}" for name in names]
        lines += [".control", *trim_levels, *sources(point), f"tran 5n {SETTLE}"]
        lines += ["let last = length(time) - 1"]
        for index, name in enumerate(names):
            lines += [f"let end{index} = (v({name})[last] - 1) * 1e6", f'echo "settled {name} $&end{index}"']
        lines += [".endc", ".end"]
        path = folder / f"opcheck_{point}.sp"
        path.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=os.environ.copy())
        output = done.stdout + done.stderr
        (folder / f"opcheck_{point}.log").write_text(output)
        if done.returncode != 0 or FAILURE.search(output):
            raise MeasureError(f"the settling run for {point} failed, see {path.with_suffix('.log')}")
        settled = dict(re.findall(r"^settled (\S+) (\S+)\s*$", output, re.M))
        if sorted(settled) != names:
            raise MeasureError(f"the settling run for {point} printed {len(settled)} of {len(names)} nodes")
        for name in names:
            worst = max(worst, abs(1 + float(settled[name]) * 1e-6 - nodes[name]))
    return worst


def trim_levels(log, vddl):
    """Control lines that set the trim code the run printed, at the corner's logic supply."""
    codes = re.findall(r"^trim_code = (\d+)\s*$", log, re.M)
    if len(set(codes)) != 1:
        raise MeasureError("the run printed no single trim code")
    code = int(codes[0])
    return [f"alter vtrim{bit} dc = {vddl * ((code >> bit) & 1):g}" for bit in range(4)]


def corner_vddl():
    value = os.environ.get("SIGNOFF_VDDL")
    if value is None:
        raise MeasureError("SIGNOFF_VDDL is not set")
    return float(value)
