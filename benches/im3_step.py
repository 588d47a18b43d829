"""Two-tone IM3 of benches/im3.sp in the -18 dB gain step, with the DAC at full scale as in the
im3 testbench, so the mirror's replica group carries an eighth of the code-0 current."""

import re
import sys

from chain import (STATIC_ENABLES, converged, corner_nodes, deck, folder, netlist_only, plain, run, settled, trim_code,
                   with_lines)

from measure.data import read_wrdata
from measure.spectrum import im3, tone
from measure.swing import worst_margin

CODE = 3
START, STOP = 2e-6, 12e-6

trim = trim_code()
text = plain("im3", trim).replace("\n.end\n", f"\n.param gain={CODE}\n.end\n")
# group 0's replica is off in this step, so the saturation margins are read on group 3, which
# always conducts
lines = text.splitlines()
marked = [index for index, line in enumerate(lines) if "[vdss]" in line]
if len(marked) != 9:
    sys.exit(f"benches/im3.sp has {len(marked)} lines of saturation margins, expected 9")
for index in marked:
    for device in ("xrn", "xrnc", "xrp", "xrpc"):
        lines[index] = lines[index].replace(f".{device}.nsg13", f".{device}3.nsg13")
text = "\n".join(lines) + "\n"

title = "txfilter gain step op"
after = [f".param code={trim}", f".param gain={CODE}"]
base = deck(title, STATIC_ENABLES, ["op"], after=after)
nodes = corner_nodes("im3_step_settle", base, trim)
check = "\n".join([netlist_only(text).rstrip(), *nodes, ".control", "op", ".endc", ".end"]) + "\n"
if not converged("im3_step_check", check):
    nodes = settled("im3_step_settle", base, start=nodes)
output = run("im3_step", with_lines(text, nodes))

print(f"trim_code = {trim}")
for name in ("vin_max", "vin_min", "x_max", "x_min"):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        sys.exit(f"the im3 run printed {len(found)} values of {name}")
    print(f"{name} = {float(found[0]):.5g}")

time, (current,) = read_wrdata(folder() / "im3_out.txt", 1)
levels = [tone(time, current, frequency, START, STOP, 8192) for frequency in (1.9e6, 2.1e6)]
# an eighth of the 1 mA tones of code 0
if not all(0.08e-3 < level < 0.2e-3 for level in levels):
    sys.exit(f"output tones of {levels[0] * 1e3:.4f} and {levels[1] * 1e3:.4f} mA, expected near 0.125 mA")
print(f"tone_ma = {min(levels) * 1e3:.5f}")
print(f"im3_dbc = {im3(time, current, 1.9e6, 2.1e6, START, STOP):.3f}")

time, (mirror_current,) = read_wrdata(folder() / "im3_mirror.txt", 1)
print(f"mirror_im3_dbc = {im3(time, mirror_current, 1.9e6, 2.1e6, START, STOP):.3f}")
time, records = read_wrdata(folder() / "im3_sat.txt", 8)
print(f"mirror_sat_margin_v = {worst_margin(time, records, START, STOP):.4f}")
