#!/usr/bin/env python3
import datetime
import hashlib
import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
M3_TEXT = (30, 25)

GRID = 0.005
LANE_PITCH = 0.7
CROSS_END = 0.8
SPINE_PITCH = 0.8
UNIT = 12.13
UNIT_PITCH = 14.0

# the left half is drawn with side p names and mirrored into side n
# out is the half's n replica and turn its turnaround, which sinks into the other output, so
# the two cross at the axis
SIDES = {
    "p": {"vi": "vip", "x": "xp", "xfb": "xfbp", "out": "outn", "turn": "outp", "ib": "ib_p", "pnode": "pp"},
    "n": {"vi": "vin", "x": "xn", "xfb": "xfbn", "out": "outp", "turn": "outn", "ib": "ib_n", "pnode": "pn"},
}
GLOBAL = {"vdda", "vss", "vcm", "en", "enb", "oen", "oenb", "t0", "t1", "t2", "t3", "wd", "wdb"}
SHARED = GLOBAL | {"qc", "qe"}
CROSSING = ("out", "turn")


def snap(value):
    return round(value / GRID) * GRID


def net_name(net, side):
    if net in SHARED:
        return net
    return SIDES[side].get(net, f"{net}_{side}")


# device cells from the kit's pcells, made under $PYTHON_EXE

def pcell_worker(spec_path, gds_path):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    spec = json.load(open(spec_path))
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    options = db.SaveLayoutOptions()
    options.select_all_cells = False
    for name, pcell, params in spec:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(-1, True)
        options.add_cell(cell.cell_index())
    layout.write(gds_path, options)


class Devices:
    def __init__(self):
        self.spec = {}

    def add(self, name, pcell, params):
        name = name.replace(".", "p")
        self.spec[name] = (pcell, params)
        return name

    def mos(self, kind, width, length, fingers):
        return self.add(f"{kind}hv_w{width:g}_l{length:g}_ng{fingers}", f"{kind}mosHV",
                        {"w": f"{snap(width * fingers):.3f}u", "l": f"{length:g}u", "ng": str(fingers)})

    def rppd(self, width, length):
        return self.add(f"rppd_w{width:g}_l{length:g}", "rppd", {"w": f"{width:g}u", "l": f"{length:g}u"})

    def cmim(self, size, length=None):
        length = size if length is None else length
        name = f"cmim_{size:g}" if length == size else f"cmim_{size:g}x{length:g}"
        return self.add(name, "cmim", {"w": f"{size:g}u", "l": f"{length:g}u"})

    def tap(self, kind, height):
        return self.add(f"{kind}tap_h{height:g}", f"{kind}tap1", {"w": "1u", "l": f"{height:g}u"})

    def build(self, path):
        import gdstk
        text = json.dumps([[name, *self.spec[name]] for name in sorted(self.spec)], sort_keys=True)
        digest = hashlib.sha1(text.encode()).hexdigest()
        stamp = path + ".sha1"
        if not (os.path.exists(path) and os.path.exists(stamp) and open(stamp).read() == digest):
            with open(path + ".json", "w") as handle:
                handle.write(text)
            environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
            python = os.environ.get("PYTHON_EXE", "python3")
            subprocess.run([python, os.path.abspath(__file__), "--pcells", path + ".json", path], check=True, env=environment)
            with open(stamp, "w") as handle:
                handle.write(digest)
        self.cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
        self.info = {name: self.measure(self.cells[name]) for name in self.spec}

    @staticmethod
    def measure(cell):
        def boxes(layer):
            found = []
            for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
            return sorted(found)

        def extent(layer):
            found = boxes(layer)
            if not found:
                return None
            return (min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))

        return {"m1": boxes(M1), "poly": boxes(POLY), "activ": extent(ACTIV), "tgo": extent(TGO),
                "nwell": extent(NWELL), "psd": extent(PSD), "tm1": extent(TM1)}


class Drawing:
    def __init__(self):
        self.shapes = []
        self.refs = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def ref(self, cell, x, y, flip=False):
        self.refs.append((cell, snap(x), snap(y), flip))

    def stub(self, x, y0, y1):
        self.box(M2, x - 0.14, min(y0, y1) - 0.155, x + 0.14, max(y0, y1) + 0.155)


# rows of devices
# Activ bottom sits at y = 0. Diffusion strips and lower resistor heads are reached from the
# channel below, gates and upper heads from the channel above; a flipped row swaps the two.

class Row:
    def __init__(self, devices, kind, flip=False, gap=0.5):
        self.devices = devices
        self.kind = kind
        self.flip = flip
        self.gap = gap
        self.items = []
        self.least_top = 0.0

    def segment(self, width, length, strips, gates):
        cell = self.devices.mos("p" if self.kind == "p" else "n", width, length, len(gates))
        self.items.append(("mos", cell, list(strips), list(gates)))

    def device(self, d, g, s, width, length, fingers=1, dummies=False):
        strips = [s if i % 2 == 0 else d for i in range(fingers + 1)]
        gates = [g] * fingers
        if dummies:
            gates = [strips[0]] + gates + [strips[-1]]
            strips = [strips[0]] + strips + [strips[-1]]
        self.segment(width, length, strips, gates)

    def tap(self, height=2.0):
        kind = "p" if self.kind == "n" else "n"
        self.items.append(("tap", self.devices.tap(kind, height), "vss" if kind == "p" else "vdda"))

    def resistor(self, a, b, width, length, segments=1):
        # a long resistor is drawn as straight segments in series, joined head to head
        nodes = [a] + [f"{a}~{b}~{i}" for i in range(1, segments)] + [b]
        for i in range(segments):
            low, high = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
            self.items.append(("res", self.devices.rppd(width, length / segments), low, high))

    def space(self, width):
        self.items.append(("space", width))

    def place(self):
        draw = self.drawing = Drawing()
        info = self.devices.info
        self.terminals = []
        self.boxes = {"tgo": [], "nwell": [], "psd": []}
        x = top = 0.0
        run = None
        for item in self.items:
            if item[0] == "space":
                x += item[1]
                continue
            geometry = info[item[1]]
            if item[0] == "mos":
                _, cell, strips, gates = item
                activ = geometry["activ"]
                left = x - activ[0]
                height = activ[3]
                assert len(geometry["m1"]) == len(strips) and len(geometry["poly"]) == len(gates), cell
                draw.ref(cell, left, 0)
                for (x0, _, x1, _), net in zip(geometry["m1"], strips):
                    self.strip_tap(left + (x0 + x1) / 2, 0.05, net)
                for (x0, _, x1, _), net in zip(geometry["poly"], gates):
                    centre = left + (x0 + x1) / 2
                    draw.box(POLY, left + x0, height + 0.1, left + x1, height + 0.62)
                    draw.square(CONT, centre, height + 0.41, 0.16)
                    draw.box(M1, centre - 0.15, height + 0.255, centre + 0.15, height + 0.565)
                    draw.square(V1, centre, height + 0.41, 0.19)
                    self.terminals.append((centre, height + 0.41, net, "up"))
                top = max(top, height + 0.7)
                shift = lambda b: (b[0] + left, b[1], b[2] + left, b[3])
                self.boxes["tgo"].append(shift(geometry["tgo"]))
                if self.kind == "p":
                    self.boxes["nwell"].append(shift(geometry["nwell"]))
                    span = shift(geometry["psd"])
                    run = span if run is None else (run[0], min(run[1], span[1]), span[2], max(run[3], span[3]))
                x = left + activ[2] + self.gap
            elif item[0] == "tap":
                if run:
                    self.boxes["psd"].append(run)
                    run = None
                _, cell, net = item
                left = x + 0.5
                draw.ref(cell, left, 0)
                self.strip_tap(left + 0.5, 0.3, net)
                top = max(top, geometry["activ"][3] + 0.3)
                x = left + 1.5 + self.gap
            else:
                _, cell, low, high = item
                left = x + 0.2
                width = geometry["m1"][0][2] + 0.02
                length = geometry["m1"][1][1] - 0.13
                draw.ref(cell, left, 0)
                for y, net, direction in ((-0.28, low, "down"), (length + 0.28, high, "up")):
                    draw.square(V1, left + width / 2, y, 0.19)
                    self.terminals.append((left + width / 2, y, net, direction))
                top = max(top, length + 0.7)
                x = left + width + 1.0
        if run:
            self.boxes["psd"].append(run)
        self.width, self.top, self.bottom = x, max(top, self.least_top), -0.7

    def strip_tap(self, centre, reach, net):
        self.drawing.box(M1, centre - 0.08, -0.6, centre + 0.08, reach)
        self.drawing.box(M1, centre - 0.145, -0.6, centre + 0.145, -0.31)
        self.drawing.square(V1, centre, -0.455, 0.19)
        self.terminals.append((centre, -0.455, net, "down"))

    # terminals in half coordinates as (x, y, net, channel, from_below)
    def stubs(self):
        for x, y, net, direction in self.terminals:
            if self.flip:
                direction = "up" if direction == "down" else "down"
                y = -y
            up = direction == "up"
            yield x + self.offset, y + self.y, net, self.index + (1 if up else 0), up


def build_rows(devices):
    rows = {}

    # resistors; R1 and R2 sit in the centre block
    row = Row(devices, "r")
    row.space(1.0)
    row.resistor("dr", "vss", 0.5, 108, segments=6)
    row.resistor("dc", "vss", 0.5, 108, segments=6)
    row.resistor("gn", "gnz", 2, 1.4)
    row.resistor("gp", "gpz", 2, 1.4)
    row.space(CENTRE_HALF_WIDTH)
    row.least_top = max(length for *_, length in CENTRE + QC_CHAIN) + 0.7
    rows["res"] = row

    # input pair in common centroid around its tail, and the tail source
    row = Row(devices, "n", flip=True)
    row.tap()
    strips, gates = ["tail", "tail"], ["tail"]
    for drain in ["f1", "f2", "f2", "f1", "f1", "f2", "f2", "f1", "f1", "f2", "f2", "f1"]:
        strips += [drain, "tail"]
        gates += 2 * ["xfb" if drain == "f1" else "pnode"]
    row.segment(10, 0.45, strips + ["tail"], gates + ["tail"])
    row.tap()
    # The tail source is split in two around a p tap, because one piece of 36 fingers leaves
    # its middle more than 20 um from a substrate tie (LU.b).
    for _ in range(2):
        row.device("tail", "ib", "vss", 10, 1, fingers=18, dummies=True)
        row.tap()
    rows["pair"] = row

    # bias mirrors, class ab stacks, power-down and trim switches
    # The second halves' switches and the mode switches stand at the row's far end. Placed
    # nearer the axis, they push the amplifier's devices outwards, and the spines of nl, f1, f2
    # and the bias lines with them, which loads the fold and costs the loop its margin.
    row = Row(devices, "n")
    row.tap()
    row.segment(11.2, 0.45, ["vss", "c1h"] * 4 + ["vss"], ["wdb"] * 8)
    row.segment(11.2, 0.45, ["pnode", "c2h", "pnode"], ["wdb"] * 2)
    row.segment(1, 0.45, ["c1h", "vi", "c2h"], ["wd", "wd"])
    row.tap()
    for bottom, prefix, widths in (("c1h", "c1h", (0.7, 1.4)), ("c2h", "c2h", (0.5, 1))):
        row.segment(widths[0], 0.45, [bottom, f"{prefix}0"], ["t0"])
        row.segment(widths[1], 0.45, [bottom, f"{prefix}1"], ["t1"])
        row.segment(widths[1], 0.45, [bottom, f"{prefix}2", bottom], ["t2", "t2"])
        row.segment(widths[1], 0.45, [bottom, f"{prefix}3", bottom, f"{prefix}3", bottom], ["t3"] * 4)
    row.tap()
    row.device("ib", "ib", "vss", 12, 1)
    row.device("pb", "ib", "vss", 12, 1)
    row.device("vcp", "ib", "vss", 12, 1)
    row.device("vbp", "ib", "vss", 12, 1)
    row.device("vcn", "vcn", "vss", 0.6, 2.5)
    row.tap()
    row.device("dn", "dn", "vss", 7.14, 0.5)
    row.device("vbn", "vbn", "dn", 11.44, 1)
    row.device("vbc", "vbc", "dc", 14, 0.45)
    row.device("vbr", "vbr", "dr", 14, 0.45)
    row.tap()
    row.segment(6, 0.45, ["n1", "vss", "n2"], ["nl", "nl"])
    row.segment(6, 0.45, ["n1", "nl"], ["vcn"])
    row.segment(6, 0.45, ["n2", "gn"], ["vcn"])
    row.segment(13, 1, ["gn", "gp", "gn"], ["vbn", "vbn"])
    row.tap()
    row.segment(1, 0.45, ["ib", "vss", "vcn"], ["enb", "enb"])
    row.segment(1, 0.45, ["vbn", "vss", "nl"], ["enb", "enb"])
    row.segment(1, 0.45, ["vss", "vbc"], ["enb"])
    row.segment(2, 0.45, ["vss", "gn"], ["enb"])
    row.segment(2, 0.45, ["vbr", "rc", "vss", "tq"], ["oen", "oenb", "oenb"])
    row.segment(1, 0.45, ["vss", "qe"], ["en"])
    row.tap()
    # trim switches of the halves kept in both modes
    row.segment(0.7, 0.45, ["vss", "c1s0"], ["t0"])
    row.segment(1.4, 0.45, ["vss", "c1s1"], ["t1"])
    row.segment(1.4, 0.45, ["vss", "c1s2", "vss"], ["t2", "t2"])
    row.segment(1.4, 0.45, ["vss", "c1s3", "vss", "c1s3", "vss"], ["t3"] * 4)
    row.tap()
    row.segment(0.5, 0.45, ["pnode", "c2s0"], ["t0"])
    row.segment(1, 0.45, ["pnode", "c2s1"], ["t1"])
    row.segment(1, 0.45, ["pnode", "c2s2", "pnode"], ["t2", "t2"])
    row.segment(1, 0.45, ["pnode", "c2s3", "pnode", "c2s3", "pnode"], ["t3"] * 4)
    row.tap()
    rows["bias"] = row

    # unit fingers in common centroid, dummies at the ends and taps between groups
    # n: output nmos, r: its n replica (1:2), t and u: turnaround diode and output (1:1)
    outer = ["D"] + list("tuut" * 2) + ["T"] + list("tuut") + ["T"] + list("tuut" * 2) + ["D"]
    inner = ["D"] + list("rnr" * 2) + ["T"] + list("rnr") + ["T"] + list("rnr" * 2) + ["D"]
    between = {"n": "sn", "r": "sr", "t": "tm", "u": "su"}

    # mirror devices, 10 um fingers on their own islands, mirrored about each group's centre
    row = Row(devices, "n", flip=True)
    for group, length in ((outer, 1), (inner, 0.5)):
        row.tap()
        units = [unit for unit in group if unit != "T"]
        count = 0
        for unit in group:
            if unit == "T":
                row.tap()
                continue
            if unit == "D":
                row.segment(10, length, ["vss", "vss"], ["vss"])
            else:
                drain = between[unit]
                gate = "gn" if unit in "nr" else "tq"
                row.segment(10, length, ["vss", drain] if count < len(units) / 2 else [drain, "vss"], [gate])
            count += 1
    row.tap()
    rows["mirror"] = row

    # their cascodes in the same order, two fingers a unit around the drain, and the clamp of x
    drains = {"n": "x", "r": "out", "t": "tq", "u": "turn"}
    row = Row(devices, "n", flip=True)
    for group in (outer, inner):
        row.tap()
        for unit in group:
            if unit == "T":
                row.tap()
            elif unit == "D":
                row.segment(10, 0.45, ["vss", "vss", "vss"], ["vss", "vss"])
            else:
                gate = "vbc" if unit == "n" else "rc"
                row.segment(10, 0.45, [between[unit], drains[unit], between[unit]], [gate, gate])
    row.tap()
    row.segment(1, 0.45, ["vss", "x"], ["enb"])
    row.tap()
    rows["cascode"] = row

    # p replica cascodes with half the qc diode, pmos class ab stack, floating pmos, and the
    # output pmos interleaved with its p replica (1:2) above the output nmos
    # The output pair is split in two around an n tap, because one piece of 38 fingers breaks
    # the 20 um latch-up spacing (LU.a) at its middle.
    row = Row(devices, "p")
    row.tap(4)
    row.segment(18.5, 0.4, ["vcm", "qc"], ["qc"])
    row.device("tq", "qc", "sq", 430 / 24, 0.4, fingers=24, dummies=True)
    row.tap(4)
    row.device("vbp", "vbp", "dp", 17.6, 1, fingers=4)
    row.device("dp", "dp", "vdda", 30.71 / 2, 0.5, fingers=2)
    row.tap(4)
    row.device("gn", "vbp", "gp", 20, 1, fingers=8, dummies=True)
    for _ in range(2):
        row.tap(4)
        strips = ["vdda", "vdda"]
        for unit in "qxq" * 3:
            strips += ["sq" if unit == "q" else "x", "vdda"]
        row.segment(215 / 12, 0.5, strips + ["vdda"], ["vdda"] + ["gp"] * 18 + ["vdda"])
    row.tap(4)
    rows["output"] = row

    # folding sources interleaved, folding cascodes, pmos bias, power-down and trim plate ties
    # the second halves' ties at the far end, as in the bias row
    row = Row(devices, "p")
    row.tap(4)
    for bit in range(4):
        row.segment(1, 0.4, [f"c1h{bit}", "vi", f"c2h{bit}"], [f"t{bit}", f"t{bit}"])
    row.segment(1, 0.4, ["c1h", "vi", "c2h"], ["wdb", "wdb"])
    row.tap(4)
    strips = ["vdda", "vdda"]
    for drain in ["f1", "f2", "f2", "f1", "f1", "f2", "f2", "f1"]:
        strips += [drain, "vdda"]
    row.segment(9, 1, strips + ["vdda"], ["vdda"] + ["pb"] * 16 + ["vdda"])
    row.tap(4)
    row.segment(10, 0.4, ["f1", "nl", "f1", "nl"], ["vcp"] * 3)
    row.segment(10, 0.4, ["f2", "gp", "f2", "gp"], ["vcp"] * 3)
    row.tap(4)
    row.segment(4, 1, ["pb", "vdda", "vcn"], ["pb", "pb"])
    row.segment(4, 1, ["vbn", "vdda", "vbc"], ["pb", "pb"])
    row.segment(0.8, 1, ["vdda", "vcp"], ["vcp"])
    row.tap(4)
    row.segment(1, 0.4, ["pb", "vdda"], ["en"])
    row.segment(1, 0.4, ["vcp", "vdda", "vbp"], ["en", "en"])
    row.segment(2, 0.4, ["vdda", "gp"], ["en"])
    row.segment(4, 1, ["vdda", "vbr"], ["pb"])
    row.segment(1, 0.4, ["vdda", "qc"], ["oen"])
    row.tap(4)
    # ties of the off trim steps' bottom plates to vi, one finger for C1's step and one for C2's
    for bit in range(4):
        row.segment(1, 0.4, [f"c1s{bit}", "vi", f"c2s{bit}"], [f"t{bit}", f"t{bit}"])
    row.tap(4)
    rows["fold"] = row

    return [rows[name] for name in ("res", "pair", "bias", "mirror", "cascode", "output", "fold")]


# R1 and R2 of both sides, each as two parallel halves, in one row across the axis:
# R2p R1p R2n R1n | qc chain | R1n R2n R1p R2p, so every resistor has its centroid on the axis.
# Entries are (side, lower head, upper head, width, length).
CENTRE = [("p", "vcm", "pnode", 0.5, 21.5), ("p", "vi", "xfb", 1, 6.7), ("n", "vcm", "pnode", 0.5, 21.5), ("n", "vi", "xfb", 1, 6.7)]
CENTRE_HALF_WIDTH = 12.0

# the 125 um qc resistor in six segments, both ends below and the joins head to head
QC_CHAIN = [("p", "qc", "qr1", 0.5, 20.835), ("p", "qr2", "qr1", 0.5, 20.835), ("p", "qr2", "qr3", 0.5, 20.835),
            ("p", "qr4", "qr3", 0.5, 20.835), ("p", "qr4", "qr5", 0.5, 20.835), ("p", "qe", "qr5", 0.5, 20.835)]


def centre_resistors(devices):
    placed = []
    order = CENTRE + QC_CHAIN + CENTRE[::-1]
    total = sum(width + 1.0 for _, _, _, width, _ in order) - 1.0
    x = -total / 2
    for side, low, high, width, length in order:
        placed.append((devices.rppd(width, length), x, side, low, high, width, length))
        x += width + 1.0
    assert total / 2 + 1.0 <= CENTRE_HALF_WIDTH
    return placed


# Metal3 lanes between rows, channel i below row i
# Stubs from below land in the lower zone and stubs from above in the upper one, so the Metal2
# stubs of two rows never overlap. A net's span reaches its Metal4 spine.

class Channels:
    def __init__(self, count):
        self.count = count
        self.zones = [[{}, {}] for _ in range(count)]
        self.centre = [[] for _ in range(count)]

    def add(self, channel, from_below, net, x):
        self.zones[channel][0 if from_below else 1].setdefault(net, []).append(x)

    def nets(self):
        found = {}
        for channel, zones in enumerate(self.zones):
            for zone in zones:
                for net, xs in zone.items():
                    found.setdefault(net, []).append((channel, xs))
        return found

    def pack(self, spines, shared):
        self.lanes = []
        for channel, zones in enumerate(self.zones):
            packed = []
            for side, zone in enumerate(zones):
                spans = []
                for net, xs in zone.items():
                    low, high = min(xs + [spines.get(net, xs[0])]) - 0.3, max(xs + [spines.get(net, xs[0])]) + 0.3
                    if shared.get(net) == (channel, side):
                        high = -CROSS_END if net in CROSSING else 0.0
                    spans.append((low, high, net))
                lanes = []
                for span in sorted(spans):
                    for lane in lanes:
                        if lane[-1][1] + 0.5 <= span[0]:
                            lane.append(span)
                            break
                    else:
                        lanes.append([span])
                packed.append(lanes)
            self.lanes.append(packed)

    def height(self, channel):
        lower, upper = self.lanes[channel]
        return 0.9 + (len(lower) + len(upper) + len(self.centre[channel])) * LANE_PITCH


# MIM capacitor sizes: side of one square piece in um, and pieces along each side
# MIM.g allows at most 5625 um^2 in one device, so xcf is drawn as four pieces in parallel.
CAP_SIZES = {"xcf": (75, 2), "xcn": (31, 1), "xcp": (37.2, 1), "xcsn": (18, 1), "xcsp": (18, 1),
             "xcsc": (12, 1), "xsr4": (18, 1)}
CAP_GAP = UNIT_PITCH - UNIT

# MIM capacitors over the rows: name, top plate, bottom plate, column, channel below
# xcf lies against the axis from the bias row up. The others stand in columns from the trim
# arrays' left edge over the lower rows, the bias line caps two high.
OTA_CAPS = [
    ("xcf", "gp", "gn", None, 2),
    ("xcn", "gnz", "vss", 0, 0),
    ("xcp", "gpz", "vdda", 1, 0),
    ("xcsn", "vbn", "vss", 2, 0),
    ("xcsp", "vbp", "vdda", 2, 1),
    ("xsr4", "vbr", "vss", 3, 0),
    ("xcsc", "vbc", "vss", 3, 1),
]


def cap_span(name):
    side, pieces = CAP_SIZES[name]
    return pieces * side + (pieces - 1) * CAP_GAP


def cap_places(edge):
    widths = {}
    for name, _, _, column, _ in OTA_CAPS:
        widths[column] = max(widths.get(column, 0.0), cap_span(name))
    starts = {None: None}
    for column in sorted(c for c in widths if c is not None):
        starts[column] = edge
        edge += widths[column] + 2.5
    placed = []
    for name, top_net, bottom_net, column, channel in OTA_CAPS:
        side, pieces = CAP_SIZES[name]
        size = cap_span(name)
        left = -1.8 - size if column is None else starts[column]
        placed.append((side, pieces, size, top_net, bottom_net, left, channel))
    return placed

# trim banks: groups (switched node, or the fixed part's node) and their unit counts
# Each bank is two halves, the second (h) switched out in the wide mode. C2's halves have an LSB
# of half a unit, drawn as a 12.13 um by 6.07 um strip in two opposite corners; their 1-unit
# steps and the odd unit of each fixed part share a pair of places next to the centre.
C1_GROUPS = [("c1s0", 2), ("c1h0", 2), ("c1s1", 4), ("c1h1", 4), ("c1s2", 8), ("c1h2", 8), ("c1s3", 16),
             ("c1h3", 16), ("vss", 52), ("c1h", 52)]
C2_GROUPS = [("c2s2", 2), ("c2h2", 2), ("c2s3", 4), ("c2h3", 4), ("pnode", 12), ("c2h", 12)]
C2_FIXED = {(0, 0): "c2s0", (8, 4): "c2h0", (3, 2): "c2s1", (5, 2): "c2h1", (4, 1): "pnode", (4, 3): "c2h"}
C2_STRIPS = {"c2s0", "c2h0"}
STRIP = 6.065

# The second halves' spines take columns that no amplifier spine uses, between the vi and vcm
# spines and beside qc. Next to the kept halves' spines they push xfb, f1, f2 and the bias lines
# aside, away from their stubs.
C1_HALF_SPINES = {"c1h0": -84.0, "c1h1": -83.2, "c1h2": -82.4, "c1h3": -81.6, "c1h": -80.8}
C2_HALF_SPINES = {"c2h0": -95.2, "c2h1": -94.4, "c2h2": -93.6, "c2h3": -92.8, "c2h": -92.0}
# the trim bits keep their columns, which their gates at the rows' far ends would draw onto x
TRIM_SPINES = {"t0": -12.8, "t1": -10.4, "t2": -8.8, "t3": -6.4}


# unit capacitors on a grid, each group in point-symmetric pairs from the centre outwards
# Top plates (vi) are joined by TopMetal1 bridges. A bottom plate drops through Via4 to its
# group's Metal3 bus under its own row, and the buses meet spines between the middle columns.

class UnitArray:
    def __init__(self, groups, columns, rows, empty, fixed=None, strips=(), moved=None):
        fixed = dict(fixed or {})
        self.moved = dict(moved or {})
        self.columns, self.rows, self.strips = columns, rows, set(strips)
        self.groups = groups + [(group, 0) for group in dict.fromkeys(fixed.values()) if group not in dict(groups)]
        centre = ((columns - 1) / 2, (rows - 1) / 2)
        places = [(c, r) for c in range(columns) for r in range(rows) if (c, r) not in empty and (c, r) not in fixed]
        places.sort(key=lambda p: ((p[0] - centre[0]) ** 2 + ((p[1] - centre[1]) * 0.6) ** 2, p))
        pairs, seen = [], set()
        for place in places:
            if place not in seen:
                twin = (columns - 1 - place[0], rows - 1 - place[1])
                seen |= {place, twin}
                pairs.append((place,) if place == twin else (place, twin))
        pairs.sort(key=len)
        self.plan = dict(fixed)
        for group, count in groups:
            while count > 0:
                pair = pairs.pop(0)
                assert len(pair) <= count, group
                self.plan.update({place: group for place in pair})
                count -= len(pair)
        assert not pairs

    def place(self, x0, y0):
        self.x = [x0 + c * UNIT_PITCH for c in range(self.columns)]
        self.y = [y0 + r * UNIT_PITCH for r in range(self.rows)]
        middle = self.x[self.columns // 2] + UNIT / 2
        # steps in bit order, then the fixed part
        kept = sorted((group for group, _ in self.groups if group not in self.moved),
                      key=lambda group: group[-1] if group[-1].isdigit() else "f")
        self.spines = {group: snap(middle + 1.4 + k * SPINE_PITCH) for k, group in enumerate(kept)}
        self.spines.update(self.moved)

    def draw(self, half, cell, plate, strip_cell=None, strip_plate=None):
        points = {}

        def plate_at(place):
            return strip_plate if self.plan.get(place) in self.strips else plate

        def bridge_y(first, second):
            # a strip's top plate is lower than a unit's, so a bridge meets both at their overlap
            low = max(plate_at(first)[1], plate_at(second)[1])
            high = min(plate_at(first)[3], plate_at(second)[3])
            return (low + high) / 2

        for r in range(self.rows):
            present = [g for g, _ in self.groups if g in [self.plan.get((c, r)) for c in range(self.columns)]]
            bus = {group: self.y[r] + 0.9 + k * LANE_PITCH for k, group in enumerate(present)}
            for group in present:
                xs = [self.x[c] + UNIT / 2 for c in range(self.columns) if self.plan.get((c, r)) == group]
                xs.append(self.spines[group])
                half.box(M3, min(xs) - 0.3, bus[group] - 0.15, max(xs) + 0.3, bus[group] + 0.15)
                half.square(V3, self.spines[group], bus[group], 0.19)
                points.setdefault(group, []).append(bus[group])
            for c in range(self.columns):
                group = self.plan.get((c, r))
                if group is None:
                    continue
                ux, uy = self.x[c], self.y[r]
                cx = ux + UNIT / 2
                here = plate_at((c, r))
                half.ref(strip_cell if group in self.strips else cell, ux, uy)
                half.square(V4, cx, uy - 0.3, 0.19)
                half.box(M4, cx - 0.15, uy - 0.455, cx + 0.15, bus[group] + 0.155)
                half.square(V3, cx, bus[group], 0.19)
                if self.plan.get((c + 1, r)):
                    cy = uy + bridge_y((c, r), (c + 1, r))
                    half.box(TM1, ux + here[2] - 0.1, cy - 1.0, ux + UNIT_PITCH + plate_at((c + 1, r))[0] + 0.1, cy + 1.0)
                if self.plan.get((c, r + 1)):
                    half.box(TM1, cx - 1.0, uy + here[3] - 0.1, cx + 1.0, uy + UNIT_PITCH + plate_at((c, r + 1))[1] + 0.1)
        return points

    def top_plate_tap(self, half, x, below):
        # TopMetal1 out of the array, down through TopVia1 and Via4 onto the vi spine
        edge = self.y[0] if below else self.y[-1] + UNIT
        reach = -1 if below else 1
        half.box(TM1, x - 1.0, edge - reach * 1.0, x + 1.0, edge + reach * 3.6)
        land = edge + reach * 2.8
        half.square(TV1, x, land, 0.42)
        half.box(M5, x - 0.6, land - 0.6, x + 0.6, land + 0.6)
        half.square(V4, x, land, 0.19)
        return land


def spine_slot(want, taken, reserved):
    slot = round(want / SPINE_PITCH)
    for step in range(1000):
        for candidate in (slot + step, slot - step):
            x = candidate * SPINE_PITCH
            if x < -0.8 and all(abs(x - other) >= SPINE_PITCH - 1e-6 for other in taken) \
                    and all(abs(x - other) >= 0.7 for other in reserved):
                return x
    raise RuntimeError("no free spine column")


def main():
    import gdstk
    os.makedirs(OUT, exist_ok=True)
    devices = Devices()
    rows = build_rows(devices)
    centre = centre_resistors(devices)
    cap_cells = {size: devices.cmim(size) for size in {side for side, _ in CAP_SIZES.values()} | {UNIT}}
    strip_cell = devices.cmim(UNIT, STRIP)
    devices.build(os.path.join(OUT, "devices.gds"))

    for index, row in enumerate(rows):
        row.index = index
        row.place()
        row.offset = -1.0 - row.width

    # trim arrays on one column grid, C1 above the rows and C2 below them
    c1 = UnitArray(C1_GROUPS, 11, 15, {(5, 7)}, moved=C1_HALF_SPINES)
    c2 = UnitArray(C2_GROUPS, 9, 5, {(8, 0), (0, 4), (4, 2)}, C2_FIXED, C2_STRIPS, C2_HALF_SPINES)
    grid = -1.0 - 11 * UNIT_PITCH + (UNIT_PITCH - UNIT)
    c1.place(grid, 0.0)
    c2.place(grid + 2 * UNIT_PITCH, -6.0 - UNIT - 4 * UNIT_PITCH)
    spines = dict(c1.spines)
    spines.update(c2.spines)
    spines["vi"] = snap(c1.x[4] + UNIT / 2 + 3.0)
    spines.update(TRIM_SPINES)
    taken = list(spines.values())

    # amplifier capacitors, terminals kept clear of the fixed spines
    caps, reserved = [], []
    for side, pieces, size, top_net, bottom_net, left, channel in cap_places(c1.x[0]):
        # terminals under the piece nearest the axis
        middle = left + size - side / 2
        bottom_x, top_x = middle - 1.5, middle + 1.5
        while any(abs(x - s) < 0.9 for s in taken for x in (bottom_x, top_x)):
            bottom_x += 0.2
            top_x += 0.2
        caps.append({"side": side, "pieces": pieces, "size": size, "left": left, "channel": channel,
                     "nets": {bottom_x: bottom_net, top_x: top_net}})
        reserved += [bottom_x, top_x]

    # stubs into channels
    channels = Channels(len(rows) + 1)
    for row in rows:
        row.y = 0.0
        for x, _, net, channel, from_below in row.stubs():
            channels.add(channel, from_below, net, x)
    for cap in caps:
        for x, net in cap["nets"].items():
            channels.add(cap["channel"], False, net, x)
    channels.centre[0] = [("p", "vi"), ("n", "vi"), ("p", "vcm"), ("p", "qc"), ("p", "qe")]
    channels.centre[1] = [("p", "xfb"), ("n", "xfb"), ("p", "pnode"), ("n", "pnode")]

    # spines, one Metal4 column per net near the middle of its stubs
    found = channels.nets()
    reaching = {net for block in channels.centre for _, net in block}
    for net in sorted(found, key=lambda n: -sum(len(xs) for _, xs in found[n])):
        if net not in spines and (len(found[net]) > 1 or net in reaching):
            xs = sorted(x for _, group in found[net] for x in group)
            spines[net] = spine_slot(xs[len(xs) // 2], taken, reserved)
            taken.append(spines[net])

    # each shared net joins its mirror image on one lane that runs to the axis
    shared = {}
    for net in sorted(SHARED) + list(CROSSING):
        for channel, zones in enumerate(channels.zones):
            for side, zone in enumerate(zones):
                if net in zone and net not in shared:
                    shared[net] = (channel, side)
    channels.pack(spines, shared)

    # rows stacked over their channels
    base = []
    y = 0.0
    for row in rows:
        base.append(y)
        y += channels.height(row.index)
        row.y = y + (row.top if row.flip else -row.bottom)
        y = row.y + (-row.bottom if row.flip else row.top)
    base.append(y)

    half = Drawing()
    middle = Drawing()
    for row in rows:
        sign = -1 if row.flip else 1
        for layer, x0, y0, x1, y1 in row.drawing.shapes:
            if row.flip:
                y0, y1 = -y1, -y0
            half.box(layer, x0 + row.offset, y0 + row.y, x1 + row.offset, y1 + row.y)
        for cell, x, y0, _ in row.drawing.refs:
            half.ref(cell, x + row.offset, sign * y0 + row.y, row.flip)
        if row.boxes["tgo"]:
            low = min(b[1] for b in row.boxes["tgo"])
            high = max(b[3] for b in row.boxes["tgo"]) + 0.3
            half.box(TGO, row.offset, row.y + sign * low, 0.0, row.y + sign * high)
        if row.kind == "p":
            low = min(b[1] for b in row.boxes["nwell"])
            high = max(b[3] for b in row.boxes["nwell"])
            half.box(NWELL, row.offset - 0.7, row.y + sign * low, 0.0, row.y + sign * high)
            for x0, y0, x1, y1 in row.boxes["psd"]:
                half.box(PSD, x0 + row.offset, row.y + sign * y0, x1 + row.offset, row.y + sign * y1)

    # lanes; the centre block's own lanes sit next to the resistor row
    lanes = {}
    centre_lane = {}
    for channel in range(len(rows) + 1):
        lower, upper = channels.lanes[channel]
        # a copy, because channel heights are read again when the capacitors are placed
        block = list(channels.centre[channel])
        stacked = (lower + upper + [None] * len(block)) if channel == 0 else ([None] * len(block) + lower + upper)
        slots = iter(range(len(stacked)))
        for lane in stacked:
            yl = base[channel] + 0.6 + next(slots) * LANE_PITCH
            if lane is None:
                side, net = block.pop(0)
                centre_lane[(side, net)] = yl
                continue
            for low, high, net in lane:
                half.box(M3, low, yl - 0.15, high, yl + 0.15)
                lanes.setdefault(net, []).append((yl, low, high, channel, lane in lower))

    # outputs cross at the axis: the lower lane steps up on Metal2 to the far side's upper
    # lane, and the upper lane steps down on Metal4 to the far side's lower lane
    ends = sorted((yl, net) for net in CROSSING for yl, _, high, *_ in lanes[net] if high == -CROSS_END)
    (low_y, _), (high_y, _) = ends
    step, bridge = -0.4, CROSS_END + 0.2
    middle.box(M3, -CROSS_END, low_y - 0.15, step + 0.155, low_y + 0.15)
    middle.box(M2, step - 0.145, low_y - 0.155, step + 0.145, high_y + 0.155)
    middle.square(V2, step, low_y, 0.19)
    middle.square(V2, step, high_y, 0.19)
    middle.box(M3, step - 0.155, high_y - 0.15, CROSS_END, high_y + 0.15)
    middle.square(V3, -bridge, high_y, 0.19)
    middle.box(M4, -bridge - 0.155, low_y - 0.155, -bridge + 0.155, high_y + 0.155)
    middle.box(M4, -bridge - 0.155, low_y - 0.155, bridge + 0.155, low_y + 0.155)
    middle.square(V3, bridge, low_y, 0.19)

    def lane_at(net, channel, from_below, x):
        for yl, low, high, ch, lower in lanes[net]:
            if ch == channel and lower == from_below and low <= x <= high:
                return yl
        raise KeyError((net, channel, x))

    for row in rows:
        for x, yt, net, channel, from_below in row.stubs():
            yl = lane_at(net, channel, from_below, x)
            half.stub(x, yt, yl)
            half.square(V2, x, yl, 0.19)

    # amplifier capacitors, terminals through Metal4 down to the channel below
    extent = 0.0
    for cap in caps:
        side, size, left, channel = cap["side"], cap["size"], cap["left"], cap["channel"]
        y0 = base[channel] + channels.height(channel) + 3.8
        pitch = side + CAP_GAP
        top_plate = devices.info[cap_cells[side]]["tm1"]
        for i in range(cap["pieces"]):
            for j in range(cap["pieces"]):
                half.ref(cap_cells[side], left + i * pitch, y0 + j * pitch)

        # pieces joined across the gaps, top plates on TopMetal1 and bottom plates on Metal5
        for i in range(cap["pieces"] - 1):
            near, far = i * pitch + side, (i + 1) * pitch
            for j in range(cap["pieces"]):
                across = j * pitch + side / 2
                half.box(TM1, left + i * pitch + top_plate[2] - 0.1, y0 + across - 1.0, left + far + top_plate[0] + 0.1, y0 + across + 1.0)
                half.box(M5, left + near + 0.5, y0 + across - 1.0, left + far - 0.5, y0 + across + 1.0)
                half.box(TM1, left + across - 1.0, y0 + i * pitch + top_plate[3] - 0.1, left + across + 1.0, y0 + far + top_plate[1] + 0.1)
                half.box(M5, left + across - 1.0, y0 + near + 0.5, left + across + 1.0, y0 + far - 0.5)

        (xb, bottom_net), (xt, top_net) = cap["nets"].items()
        half.box(M5, xb - 0.5, y0 - 1.5, xb + 0.5, y0 - 0.5)
        half.square(V4, xb, y0 - 1.2, 0.19)
        half.box(TM1, xt - 1.0, y0 - 3.25, xt + 1.0, y0 + 1.0)
        half.square(TV1, xt, y0 - 2.5, 0.42)
        half.box(M5, xt - 0.6, y0 - 3.1, xt + 0.6, y0 - 1.9)
        half.square(V4, xt, y0 - 2.5, 0.19)
        for x, yv, net in ((xb, y0 - 1.2, bottom_net), (xt, y0 - 2.5, top_net)):
            yl = lane_at(net, channel, False, x)
            half.box(M4, x - 0.15, yl - 0.155, x + 0.15, yv + 0.155)
            half.square(V3, x, yl, 0.19)
        extent = max(extent, y0 + size + 0.6)
        cap["box"] = (left - 1.2, y0 - 3.6, left + size + 1.2, y0 + size + 1.2)
    for first in caps:
        for second in caps:
            a, b = first["box"], second["box"]
            assert first is second or a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (a, b)

    # trim arrays
    plate = devices.info[cap_cells[UNIT]]["tm1"]
    c1.place(c1.x[0], max(extent, base[-1]) + 6.0)
    points = c1.draw(half, cap_cells[UNIT], plate)
    strip_plate = devices.info[strip_cell]["tm1"]
    for net, ys in c2.draw(half, cap_cells[UNIT], plate, strip_cell, strip_plate).items():
        points.setdefault(net, []).extend(ys)
    points["vi"] = [c1.top_plate_tap(half, spines["vi"], True), c2.top_plate_tap(half, spines["vi"], False)]

    # centre block, drawn once across the axis; its lanes reach each side's spine
    resistor_row = rows[0]
    heads = {}
    for cell, x, side, low, high, width, length in centre:
        middle.ref(cell, x, resistor_row.y)
        for y, net in ((resistor_row.y - 0.28, low), (resistor_row.y + length + 0.28, high)):
            middle.square(V1, x + width / 2, y, 0.19)
            key = ("p", net) if net in SHARED else (side, net)
            heads.setdefault(key, []).append((x + width / 2, y))
    for key, pair in heads.items():
        if key not in centre_lane:
            (x0, y0), (x1, y1) = pair
            assert y0 == y1, key
            middle.box(M2, x0 - 0.145, y0 - 0.155, x1 + 0.145, y1 + 0.155)
    for (side, net), yl in centre_lane.items():
        xs = [x for x, _ in heads[(side, net)]]
        if net in spines:
            reach = spines[net] if side == "p" else -spines[net]
            xs.append(reach)
            middle.square(V3, reach, yl, 0.19)
            points.setdefault(net, []).append(yl)
        middle.box(M3, min(xs) - 0.3, yl - 0.15, max(xs) + 0.3, yl + 0.15)
        for x, y in heads[(side, net)]:
            middle.stub(x, y, yl)
            middle.square(V2, x, yl, 0.19)
        name = net_name(net, side)
        if name in {"vip", "vin", "xfbp", "xfbn", "vcm"}:
            middle.labels.append((name, (min(xs) + max(xs)) / 2, yl))

    for net, x in spines.items():
        ys = [yl for yl, *_ in lanes.get(net, [])] + points.get(net, [])
        half.box(M4, x - 0.15, min(ys) - 0.155, x + 0.15, max(ys) + 0.155)
        for yl, *_ in lanes.get(net, []):
            half.square(V3, x, yl, 0.19)

    # port labels
    for net in ["x", "out", "ib"] + sorted(GLOBAL - {"vcm"}):
        yl, low, high, *_ = lanes[net][0]
        half.labels.append((net, (low + high) / 2, yl))

    # both halves, side n mirrored about the axis, and the centre block
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("conditioner")
    used = set()
    for side, sign in (("p", 1), ("n", -1)):
        for layer, x0, y0, x1, y1 in half.shapes:
            x0, x1 = sorted((sign * x0, sign * x1))
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        for cell, x, y, flip in half.refs:
            rotation, reflect = (math.pi, not flip) if sign < 0 else (0.0, flip)
            top.add(gdstk.Reference(devices.cells[cell], (sign * x, y), rotation=rotation, x_reflection=reflect))
            used.add(cell)
        for net, x, y in half.labels:
            if side == "p" or net not in GLOBAL:
                top.add(gdstk.Label(net_name(net, side), (sign * x, y), layer=M3_TEXT[0], texttype=M3_TEXT[1]))
    for layer, x0, y0, x1, y1 in middle.shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for cell, x, y, _ in middle.refs:
        top.add(gdstk.Reference(devices.cells[cell], (x, y)))
        used.add(cell)
    for name, x, y in middle.labels:
        top.add(gdstk.Label(name, (x, y), layer=M3_TEXT[0], texttype=M3_TEXT[1]))
    for cell in sorted(used):
        library.add(devices.cells[cell])
    # a fixed stamp keeps rebuilds byte-identical
    library.write_gds(os.path.join(OUT, "conditioner.gds"), timestamp=datetime.datetime(1970, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"build/layout/conditioner.gds: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--pcells":
        pcell_worker(sys.argv[2], sys.argv[3])
    else:
        main()
