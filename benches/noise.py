"""Output noise at 30 MHz (80 MHz in the wide mode), and its operating point against a settled
transient."""

import re
import sys

from chain import corner_nodes, folder, plain, run, trim_code, wide, with_lines
from op_check import drift

# the wide mode's stopband offset is twice as far out
SPOT = "lin 3 79.9meg 80.1meg" if wide() else "lin 3 29.9meg 30.1meg"

code = trim_code()
text = plain("noise", code)
if text.count("lin 3 29.9meg 30.1meg") != 1:
    sys.exit("benches/noise.sp has no single noise analysis at 30 MHz")
text = text.replace("lin 3 29.9meg 30.1meg", SPOT)
output = run("noise", with_lines(text, corner_nodes("noise_settle", text, code)))
figures = re.findall(r"^(out_noise_a2_hz|out_dbc_hz) = (\S+)\s*$", output, re.M)
if sorted(name for name, _ in figures) != ["out_dbc_hz", "out_noise_a2_hz"]:
    sys.exit("the noise run printed no noise figures")
print(f"trim_code = {code}")
for name, value in figures:
    print(f"{name} = {value}")
print(f"op_drift_mv = {drift(folder(), 'noise', lambda point: []) * 1e3:.3f}")
