"""Full-scale tone near the band edge, 4.5 MHz unless the run sets ftone (and level, a share of
full scale), against the AC response at the same code; both analyses start from node sets taken
at the end of a transient of the same deck."""

import os
import sys

import numpy as np

from chain import STATIC_ENABLES, corner_nodes, deck, folder, run, trim_code
from devices import parameter, stack_report, stack_saves, stack_writes

from measure.data import read_complex, read_wrdata
from measure.response import level_db, response_error_pct
from measure.spectrum import harmonic_dbc, tone
from measure.swing import extremes, worst_margin

FREQUENCY = float(os.environ.get("SIGNOFF_FTONE", "4.5e6"))
LEVEL = float(os.environ.get("SIGNOFF_LEVEL", "1"))
if not 0.5e6 <= FREQUENCY <= 12e6 or not 0 < LEVEL <= 1:
    sys.exit(f"ftone {FREQUENCY:g} Hz and level {LEVEL:g} lie outside 0.5 to 12 MHz and (0, 1]")
DRIVE = 0.5e-3 * LEVEL
# 4 us hold whole periods of every tone on a 0.25 MHz grid
START, STOP = 2e-6, 6e-6
# The step keeps 111 points a period above 4.5 MHz. The integration's own amplitude error grows
# with the square of the frequency, and at 9 MHz a 2 ns step took 0.74 % off a tone at 0.1 of
# full scale (tt, wide mode, schematic).
STEP = 2e-9 * min(1.0, 4.5e6 / FREQUENCY)

# mirror replicas and their cascodes
MIRROR = [f"xdut.xmirror_{side}.{device}" for side in "pn" for device in ("xrn", "xrnc", "xrp", "xrpc")]


def mirror_parameter(device, name):
    kind = "pmos" if device.endswith(("xrp", "xrpc")) else "nmos"
    return parameter(device, f"sg13_hv_{kind}", name)


margins = [f"abs({mirror_parameter(device, 'vds')}) - abs({mirror_parameter(device, 'vdss')})" for device in MIRROR]
# each mirror side sources its P replica's current and sinks its N replica's
replicas = {side: [mirror_parameter(f"xdut.xmirror_{side}.{device}", "ids") for device in ("xrpc", "xrnc")] for side in "pn"}
mirror_current = "({0} - {1}) - ({2} - {3})".format(*replicas["p"], *replicas["n"])
lets = [f"let sat{index} = {value}" for index, value in enumerate(margins)]
saved = " ".join(mirror_parameter(device, name) for device in MIRROR for name in ("vds", "vdss", "ids"))

code = trim_code()
after = [f".param code={code}"]
title = f"txfilter full-scale tone at {FREQUENCY / 1e6:g} MHz"
nodes = corner_nodes("edge_settle", deck(title, STATIC_ENABLES, ["op"], after=after), code)
body = [f".param itone1={DRIVE / 2:.6g} ftone1={FREQUENCY:.6g}"] + STATIC_ENABLES + nodes
control = [f"ac lin 3 {FREQUENCY * 0.98:.6g} {FREQUENCY * 1.02:.6g}",
           "let gain = (vmix_n#branch - vmix_p#branch) / 2",
           "wrdata edge_ac.txt gain",
           "destroy all",
           "save vmix_p#branch vmix_n#branch xdut.vip xdut.xp",
           f"save {saved}",
           stack_saves(),
           f"tran {STEP:.4g} 6u 0 {STEP:.4g}",
           "let iout = vmix_n#branch - vmix_p#branch",
           "wrdata edge_out.txt iout v(xdut.vip) v(xdut.xp)",
           f"let imirror = {mirror_current}",
           "wrdata edge_mirror.txt imirror",
           *lets,
           "wrdata edge_sat.txt " + " ".join(f"sat{index}" for index in range(len(margins))),
           *stack_writes("edge_stack.txt")]
run("edge", deck(title, body, control, after=after))

frequency, (gain,) = read_complex(folder() / "edge_ac.txt", 1)
gain_db = level_db(frequency, 20 * np.log10(np.abs(gain)), FREQUENCY)
time, (current, vin, x) = read_wrdata(folder() / "edge_out.txt", 3)
amplitude = tone(time, current, FREQUENCY, START, STOP, 8192)
time_sat, saturation = read_wrdata(folder() / "edge_sat.txt", len(margins))

print(f"trim_code = {code}")
print(f"gain_4m5_db = {gain_db:.4f}")
print(f"amp_ma = {amplitude * 1e3:.5f}")
print(f"amp_error_pct = {response_error_pct(amplitude, gain_db, DRIVE):.3f}")
print(f"hd3_dbc = {harmonic_dbc(time, current, FREQUENCY, 3, START, STOP):.3f}")
for name, record in (("vin", vin), ("x", x)):
    low, high = extremes(time, record, START, STOP)
    print(f"{name}_min = {low:.4f}")
    print(f"{name}_max = {high:.4f}")
print(f"mirror_sat_margin_v = {worst_margin(time_sat, saturation, START, STOP):.4f}")
time_mirror, (mirror,) = read_wrdata(folder() / "edge_mirror.txt", 1)
print(f"mirror_hd3_dbc = {harmonic_dbc(time_mirror, mirror, FREQUENCY, 3, START, STOP):.3f}")

stack_report(folder() / "edge_stack.txt", START, STOP)
