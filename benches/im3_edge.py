"""Two-tone IM3 at the band edge, 4.0 and 4.4 MHz at half full scale each; the transient starts
from node sets taken at the end of a transient of the same deck."""

from chain import STATIC_ENABLES, corner_nodes, deck, folder, run, trim_code
from devices import stack_report, stack_saves, stack_writes

from measure.data import read_wrdata
from measure.spectrum import im3
from measure.swing import extremes

LOW, HIGH = 4.0e6, 4.4e6
# 10 us hold 40 and 44 periods of the tones and 36 and 48 of the products
START, STOP = 2e-6, 12e-6

code = trim_code()
after = [f".param code={code}"]
title = "txfilter two-tone IM3 at 4.0 and 4.4 MHz"
nodes = corner_nodes("edge_im3_settle", deck(title, STATIC_ENABLES, ["op"], after=after), code)
body = [f".param itone1=0.125m ftone1={LOW:.6g} itone2=0.125m ftone2={HIGH:.6g}"] + STATIC_ENABLES + nodes
# each mirror side sources its P replica's current and sinks its N replica's
MIRROR = {side: [f"@n.xdut.xmirror_{side}.{device}.nsg13_hv_{kind}[ids]" for device, kind in (("xrpc", "pmos"), ("xrnc", "nmos"))]
          for side in "pn"}
mirror = "({0} - {1}) - ({2} - {3})".format(*MIRROR["p"], *MIRROR["n"])
control = ["save vmix_p#branch vmix_n#branch xdut.vip xdut.vin xdut.xp xdut.xn " + " ".join(MIRROR["p"] + MIRROR["n"]),
           stack_saves(),
           "tran 2n 12u 0 2n",
           "let iout = vmix_n#branch - vmix_p#branch",
           "wrdata edge_im3_out.txt iout v(xdut.vip) v(xdut.xp)",
           f"let imirror = {mirror}",
           "let xdiff = v(xdut.xp) - v(xdut.xn)",
           "wrdata edge_im3_parts.txt imirror xdiff",
           *stack_writes("edge_im3_stack.txt")]
run("edge_im3", deck(title, body, control, after=after))

time, (current, vin, x) = read_wrdata(folder() / "edge_im3_out.txt", 3)
print(f"trim_code = {code}")
print(f"im3_dbc = {im3(time, current, LOW, HIGH, START, STOP):.3f}")
time_parts, (mirror_current, x_difference) = read_wrdata(folder() / "edge_im3_parts.txt", 2)
print(f"mirror_im3_dbc = {im3(time_parts, mirror_current, LOW, HIGH, START, STOP):.3f}")
print(f"x_im3_dbc = {im3(time_parts, x_difference, LOW, HIGH, START, STOP):.3f}")
for name, record in (("vin", vin), ("x", x)):
    low, high = extremes(time, record, START, STOP)
    print(f"{name}_min = {low:.4f}")
    print(f"{name}_max = {high:.4f}")
stack_report(folder() / "edge_im3_stack.txt", START, STOP)
