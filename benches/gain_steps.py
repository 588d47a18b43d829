"""Gain steps: the in-band gain at 1 MHz, the output noise at 30 MHz and the supply power at each
gain code, at the trim code of the run. Every step runs on the same sample, so its mismatch is
the same in each deck, and the steps are taken against code 0."""

import math
import re
import sys

from chain import (STATIC_ENABLES, corner_nodes, converged, deck, folder, run, settled, trim_code)

from measure.data import read_complex
from measure.gain_steps import nominal_db, relative_noise_dbc, step_db

CODES = (0, 1, 2, 3)
NODESET = re.compile(r"^\.nodeset v\((\S+)\)=(\S+)$")
# the gain groups' gate lines, on or off at each code: group 0 at code 0 alone, group 1 up to
# code 1, group 2 up to code 2
GROUPS = {0: (0,), 1: (0, 1), 2: (0, 1, 2)}
LINES = {"gn": ("gn", "vss"), "cn": ("vbnc", "vss"), "gp": ("gp", "vdda"), "cp": ("vbpc", "vdda")}


def regained(lines, code, trim):
    """Node sets of code 0 moved to gain code `code`, or None when no trim bit of the run's trim
    code shows a state that a gain bit needs.

    A gain bit's buffer and level shifter take the values of a trim bit in the same state, the
    groups' gate lines the values of their source or rail, and every other node keeps its value.
    """
    nodes = {}
    for line in lines:
        match = NODESET.match(line)
        if not match:
            sys.exit(f"not a node set: {line}")
        nodes[match.group(1)] = float(match.group(2))
    moved = dict(nodes)
    for bit in range(2):
        state = (code >> bit) & 1
        if not state:
            continue
        like = [other for other in range(4) if (trim >> other) & 1]
        if not like:
            return None
        names = {f"gain{bit}_in": f"trim{like[0]}_in", f"gain{bit}": f"trim{like[0]}",
                 f"xdut.g{bit}": f"xdut.t{like[0]}", f"xdut.g{bit}b": f"xdut.t{like[0]}b"}
        for node in nodes:
            if node.startswith((f"xbuf_g{bit}.", f"xdut.xls_g{bit}.")):
                names[node] = node.replace(f"_g{bit}.", f"_t{like[0]}.", 1)
        for node, source in names.items():
            if node in nodes and source in nodes:
                moved[node] = nodes[source]
    vdda = nodes.get("vdda")
    for side in "pn":
        prefix = f"xdut.xmirror_{side}."
        for group, codes in GROUPS.items():
            for line, (source, rail) in LINES.items():
                node = f"{prefix}{line}{group}"
                if node not in nodes:
                    continue
                if code in codes:
                    moved[node] = nodes[prefix + source] if prefix + source in nodes else moved[node]
                else:
                    moved[node] = vdda if rail == "vdda" else 0.0
            if code not in codes:
                for inner in (f"repn{group}" if group else "repn", f"repp{group}" if group else "repp"):
                    moved.pop(prefix + inner, None)
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(moved.items())]


def control(code):
    return ["op",
            "let supply_mw = -(vdda#branch * v(vdda) + vddl#branch * v(vddl)) * 1e3",
            f"echo supply_mw_{code} = $&supply_mw",
            "ac lin 5 0.98meg 1.02meg",
            "let gain = (vmix_n#branch - vmix_p#branch) / 2",
            f"wrdata steps{code}_ac.txt gain",
            "destroy all",
            "ac dec 20 100k 100meg",
            "let response = (vmix_n#branch - vmix_p#branch) / 2",
            f"wrdata steps{code}_response.txt response",
            "destroy all",
            "noise v(outp,outn) idac_p lin 3 29.9meg 30.1meg",
            "setplot noise1",
            # the mixer port is 25 Ohm in parallel with 2 pF, so i = v / |z|
            "let zmix = 25 / sqrt(1 + (2 * pi * frequency * 25 * 2p) ^ 2)",
            "let idiff = onoise_spectrum / zmix",
            "let density = idiff[1] ^ 2",
            f"echo noise_a2_hz_{code} = $&density"]


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        sys.exit(f"the step run printed {len(found)} values of {name}")
    return float(found[0])


trim = trim_code()
title = "txfilter gain steps"
base_after = [f".param code={trim}"]
start = corner_nodes("steps_settle", deck(title, STATIC_ENABLES, ["op"], after=base_after), trim)

gains, noise, power = {}, {}, {}
for code in CODES:
    after = base_after + [f".param gain={code}"]
    nodes = start if code == 0 else regained(start, code, trim)
    if code and (nodes is None or not converged(f"steps{code}_check",
                                                 deck(title, STATIC_ENABLES + nodes, ["op"], after=after))):
        nodes = settled(f"steps{code}_settle", deck(title, STATIC_ENABLES, ["op"], after=after), start=start)
    output = run(f"steps{code}", deck(title, STATIC_ENABLES + nodes, control(code), after=after))
    frequency, (gain,) = read_complex(folder() / f"steps{code}_ac.txt", 1)
    if not 0.98e6 <= frequency[2] <= 1.02e6 or abs(frequency[2] - 1e6) > 1:
        sys.exit(f"the step run's middle point lies at {frequency[2]:g} Hz, not 1 MHz")
    gains[code] = gain[2]
    noise[code] = printed(output, f"noise_a2_hz_{code}")
    power[code] = printed(output, f"supply_mw_{code}")

print(f"trim_code = {trim}")
for code in CODES:
    step = step_db(gains[0], gains[code])
    print(f"gain_{code}_db = {20 * math.log10(abs(gains[code])):.4f}")
    if code:
        nominal = round(nominal_db(code))
        print(f"step_{nominal}_db = {step:.4f}")
        print(f"step_{nominal}_error_db = {step - nominal_db(code):.4f}")
    full_scale = 2e-3 * abs(gains[code]) / abs(gains[0])
    print(f"noise_{code}_dbc_hz = {relative_noise_dbc(noise[code], full_scale):.3f}")
    print(f"power_{code}_mw = {power[code]:.4f}")
