"""Full-scale 4.5 MHz tone near the band edge, against the AC response at the same code; both
analyses start from node sets taken at the end of a transient of the same deck."""

import numpy as np

from chain import STATIC_ENABLES, corner_nodes, deck, folder, run, trim_code

from measure.data import read_complex, read_wrdata
from measure.response import level_db, response_error_pct
from measure.spectrum import harmonic_dbc, tone
from measure.swing import extremes, worst_margin

FREQUENCY = 4.5e6
DRIVE = 0.5e-3
START, STOP = 2e-6, 6e-6

# mirror replicas and their cascodes; the output replicas sit in the extracted conditioner,
# whose devices are renumbered
MIRROR = [f"xmirror_{side}.{device}" for side in "pn" for device in ("xrn", "xrnc", "xrp", "xrpc")]


def parameter(device, name):
    kind = "pmos" if device.endswith(("xrp", "xrpc")) else "nmos"
    return f"@n.xdut.{device}.nsg13_hv_{kind}[{name}]"


margins = []
for index, device in enumerate(MIRROR):
    margins.append(f"let sat{index} = abs({parameter(device, 'vds')}) - abs({parameter(device, 'vdss')})")
saved = " ".join(parameter(device, name) for device in MIRROR for name in ("vds", "vdss"))

code = trim_code()
after = [f".param code={code}"]
title = "txfilter full-scale tone at 4.5 MHz"
nodes = corner_nodes("edge_settle", deck(title, STATIC_ENABLES, ["op"], after=after), code)
body = [".param itone1=0.25m ftone1=4.5meg"] + STATIC_ENABLES + nodes
control = ["ac lin 3 4.4meg 4.6meg",
           "let gain = (vmix_n#branch - vmix_p#branch) / 2",
           "wrdata edge_ac.txt gain",
           "destroy all",
           "save vmix_p#branch vmix_n#branch xdut.vip xdut.xp",
           f"save {saved}",
           "tran 2n 6u 0 2n",
           "let iout = vmix_n#branch - vmix_p#branch",
           "wrdata edge_out.txt iout v(xdut.vip) v(xdut.xp)",
           *margins,
           "wrdata edge_sat.txt " + " ".join(f"sat{index}" for index in range(len(margins)))]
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
