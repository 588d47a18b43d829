"""Differential input impedance at inp and inn from 1 to 30 MHz, at the run's corner."""

import numpy as np

from chain import MACRO, STATIC_ENABLES, corner_nodes, deck, folder, run, trim_code

from measure.data import read_complex
from measure.impedance import differential_impedance, impedance_at

# zero-volt sources between the fixture and the macro carry the macro's own input current, so
# the DAC's 200 kOhm and 1 pF stay out of the figure
SENSE = ["vsense_p inp inp_macro 0", "vsense_n inn inn_macro 0"]
macro = MACRO.replace(" inp inn ", " inp_macro inn_macro ", 1)
if macro == MACRO:
    raise SystemExit("the macro's line does not name inp and inn")
POINTS = (1e6, 5e6, 10e6, 30e6)

code = trim_code()
after = [f".param code={code}"]
title = "txfilter input impedance"
nodes = corner_nodes("zin_settle", deck(title, SENSE + STATIC_ENABLES, ["op"], after=after, macro=macro), code)
control = ["ac dec 40 1meg 30meg",
           "wrdata zin_ac.txt v(inp_macro) v(inn_macro) vsense_p#branch vsense_n#branch"]
run("zin", deck(title, SENSE + STATIC_ENABLES + nodes, control, after=after, macro=macro))

frequency, (inp, inn, current_p, current_n) = read_complex(folder() / "zin_ac.txt", 4)
impedance = differential_impedance(inp, inn, current_p, current_n)
table = ["frequency_hz,magnitude_ohm,phase_deg"]
table += [f"{value:.6g},{abs(point):.6g},{np.degrees(np.angle(point)):.4f}" for value, point in zip(frequency, impedance)]
(folder() / "zin.csv").write_text("\n".join(table) + "\n")

print(f"trim_code = {code}")
for point in POINTS:
    magnitude, phase = impedance_at(frequency, impedance, point)
    print(f"zin_{point / 1e6:g}m_ohm = {magnitude:.3f}")
    print(f"zin_{point / 1e6:g}m_deg = {phase:.2f}")
