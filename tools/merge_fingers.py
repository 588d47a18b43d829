#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a flat extracted netlist into one device with copies each."""

import argparse
import collections
import pathlib
import re
import sys

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf]?)", re.I)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined(text):
    """Lines with their continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merged(text):
    """The netlist with each group of equal MOS fingers on the same nets and of the same size as
    one device with m copies and the group's mean junction areas; every other line unchanged.

    Copies scale every current, charge and noise source of the kit's model exactly as parallel
    devices do, and their one mismatch draw has the spread of the group's whole area. A merge
    into one device of the summed width and finger count instead raised the gate, bulk and well
    resistance noise of the conditioner 5 times, 6% of the output noise at 30 MHz. A finger with
    drain and source swapped joins its group with its areas swapped.
    """
    out = []
    groups = collections.OrderedDict()
    for line in joined(text):
        tokens = line.split()
        if tokens and tokens[0].lower().startswith(".ends"):
            out.extend(devices(groups))
            groups = collections.OrderedDict()
        if len(tokens) < 6 or tokens[0][0] not in "xX" or tokens[5] not in MOS:
            out.append(line)
            continue
        drain, gate, source, bulk, model = tokens[1:6]
        params = {}
        for token in tokens[6:]:
            if "=" not in token:
                raise NetlistError(f"unnamed parameter {token} in: {line}")
            name, text_value = token.split("=", 1)
            params[name.lower()] = text_value
        if "m" in params:
            raise NetlistError(f"a device with copies already: {line}")
        missing = [name for name in ("w", "l") if name not in params]
        if missing:
            raise NetlistError(f"no {' or '.join(missing)} in: {line}")
        fixed = tuple(sorted((name, text) for name, text in params.items() if name not in AREAS))
        key = (model, drain, gate, source, bulk, fixed)
        swapped = (model, source, gate, drain, bulk, fixed)
        areas = {name: value(params.get(name, "0")) for name in AREAS}
        if key not in groups and swapped in groups:
            key = swapped
            areas["ad"], areas["as"] = areas["as"], areas["ad"]
            areas["pd"], areas["ps"] = areas["ps"], areas["pd"]
        groups.setdefault(key, []).append(areas)
    if groups:
        raise NetlistError("devices after the last .ends")
    return "\n".join(out) + "\n"


def devices(groups):
    lines = []
    for index, ((model, drain, gate, source, bulk, fixed), fingers) in enumerate(groups.items()):
        mean = {name: sum(finger[name] for finger in fingers) / len(fingers) for name in AREAS}
        fields = [f"XF{index}", drain, gate, source, bulk, model]
        fields += [f"{name}={text}" for name, text in fixed]
        fields += [f"{name}={mean[name]:.6g}" for name in AREAS]
        fields.append(f"m={len(fingers)}")
        lines.append(" ".join(fields))
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    options = parser.parse_args()
    try:
        text = merged(options.source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    options.target.write_text(f"* {options.source.name} with its parallel fingers merged by tools/merge_fingers.py\n" + text)


if __name__ == "__main__":
    main()
