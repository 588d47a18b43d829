"""Instance paths of the conditioner's devices in the run's netlist, schematic or extracted.

The extraction renumbers every device and flattens the amplifiers, whose inner nets keep their
names behind the instance's (xota_p_sn), so a device is found there by its model and its
drain, gate and source nets.
"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.data import read_wrdata
from measure.swing import extremes, worst_margin

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b", re.I)


def subckt(text, name):
    """Lines of subcircuit `name` in `text`, continuation lines joined, or None."""
    joined = re.sub(r"\n\+", " ", text.lower())
    match = re.search(rf"^\.subckt {name}\s(.*?)^\.ends\b", joined, re.M | re.S)
    return match.group(0).splitlines() if match else None


def ports(lines):
    return lines[0].split()[2:]


def instance(lines, name):
    """(nets, cell) of instance `name` in subcircuit `lines`."""
    for line in lines:
        fields = line.split()
        if fields and fields[0] == name:
            nets = [field for field in fields[1:] if "=" not in field]
            return nets[:-1], nets[-1]
    sys.exit(f"no instance {name} in the conditioner's schematic")


def schematic_nets(path):
    """Model and (drain, gate, source) of `path` (side amplifier and device, 'xota_p.xmn'),
    named as the extraction names them inside the conditioner."""
    conditioner = subckt((ROOT / "cells/conditioner.spice").read_text(), "conditioner")
    amplifier, device = path.split(".")
    nets, cell = instance(conditioner, amplifier)
    inner = subckt((ROOT / f"cells/{cell}.spice").read_text(), cell)
    if inner is None:
        sys.exit(f"cells/{cell}.spice holds no .subckt {cell}")
    mapping = dict(zip(ports(inner), nets))
    for line in inner:
        match = DEVICE.match(line)
        if match and match.group(1) == device:
            terminals = [mapping.get(net, f"{amplifier}_{net}") for net in match.group(2, 3, 4)]
            return match.group(6), tuple(terminals)
    sys.exit(f"no device {device} in cells/{cell}.spice")


def conditioner_device(path, netlist=None):
    """(instance path from the deck's top, model) of conditioner device `path`."""
    text = pathlib.Path(netlist or os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = subckt(text, "conditioner")
    if lines is None:
        lines = subckt((ROOT / "cells/conditioner.spice").read_text(), "conditioner")
    model, (drain, gate, source) = schematic_nets(path)
    amplifier = path.split(".")[0]
    if any(line.split()[:1] == [amplifier] for line in lines):
        return f"xdut.xcond.{path}", model
    found = []
    for line in lines:
        match = DEVICE.match(line)
        if not match or match.group(6) != model or match.group(3) != gate:
            continue
        if {match.group(2), match.group(4)} == {drain, source}:
            found.append(match.group(1))
    if len(found) != 1:
        sys.exit(f"{len(found)} devices of the extracted conditioner match {path} ({model} {drain} {gate} {source})")
    return f"xdut.xcond.{found[0]}", model


def parameter(path, model, name):
    """The ngspice vector of a device parameter (ids, vds, vdss) of a kit MOS at `path`."""
    return f"@n.{path}.n{model}[{name}]"


# the conditioner amplifier's output stack, each side; the first two carry the class a/b currents
STACK = ("xmn", "xmp", "xmnc")


def output_stack():
    """(label, instance path, model) of every output stack device, side p then side n."""
    stack = []
    for side in "pn":
        for device in STACK:
            path, model = conditioner_device(f"xota_{side}.{device}")
            stack.append((f"{device[1:]}_{side}", path, model))
    return stack


def stack_saves():
    """The save line of the output stack's parameters, to go before the transient."""
    return "save " + " ".join(parameter(path, model, item) for _, path, model in output_stack()
                              for item in ("vds", "vdss", "ids"))


def stack_writes(name):
    """Control lines, after the transient, that write the output stack's saturation margins and
    currents to `name`."""
    lines = []
    for index, (_, path, model) in enumerate(output_stack()):
        lines.append(f"let stack{index} = abs({parameter(path, model, 'vds')}) - abs({parameter(path, model, 'vdss')})")
        lines.append(f"let ids{index} = abs({parameter(path, model, 'ids')})")
    lines.append(f"wrdata {name} " + " ".join(f"stack{index} ids{index}" for index in range(len(lines) // 2)))
    return lines


def stack_report(path, start, stop):
    """Print each stack device's worst saturation margin, the class a/b devices' smallest current
    and the stack's worst margin over the window, from the file of `stack_writes`."""
    stack = output_stack()
    time, records = read_wrdata(path, 2 * len(stack))
    margins = records[0::2]
    for index, (label, _, _) in enumerate(stack):
        print(f"stack_margin_{label}_v = {extremes(time, margins[index], start, stop)[0]:.4f}")
        if label.split("_")[0] in (device[1:] for device in STACK[:2]):
            low = extremes(time, records[2 * index + 1], start, stop)[0]
            print(f"min_current_{label}_ua = {low * 1e6:.3f}")
    print(f"stack_margin_v = {worst_margin(time, margins, start, stop):.4f}")
