"""Operating points of an AC or noise deck against a settled transient.

ngspice falls back to a transient operating point without a word, and such a point can sit on a
half-settled state, so the key nodes that a deck prints as "opcheck POINT NODE VALUE" start the
same netlist as node sets and are left to settle. Values are printed in microvolts above 1 V, which keeps six digits to the microvolt.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError

from chain import netlist_only as netlist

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


def drift(folder, name, sources):
    """Largest move of any key node, in volts, over every point that run `name` printed.

    `sources(point)` gives the control lines that set that point's stimulus.
    """
    folder = pathlib.Path(folder)
    deck = (folder / f"{name}.sp").read_text()
    points = printed_points((folder / f"{name}.log").read_text())
    worst = 0.0
    for point, nodes in points.items():
        names = sorted(nodes)
        lines = [netlist(deck)]
        if ".nodeset" not in deck:
            # a deck that already starts from a settled power-up reaches the same point again
            lines += [f".nodeset v({name})={nodes[name]:.9g}" for name in names]
        lines += [".control", *sources(point), f"tran 5n {SETTLE}"]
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

