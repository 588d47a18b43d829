"""Output noise at 30 MHz, and its operating point against a settled transient."""

import re
import sys

from chain import corner_nodes, folder, plain, run, trim_code, with_lines
from op_check import drift

code = trim_code()
text = plain("noise", code)
output = run("noise", with_lines(text, corner_nodes("noise_settle", text, code)))
figures = re.findall(r"^(out_noise_a2_hz|out_dbc_hz) = (\S+)\s*$", output, re.M)
if sorted(name for name, _ in figures) != ["out_dbc_hz", "out_noise_a2_hz"]:
    sys.exit("the noise run printed no noise figures")
print(f"trim_code = {code}")
for name, value in figures:
    print(f"{name} = {value}")
print(f"op_drift_mv = {drift(folder(), 'noise', lambda point: []) * 1e3:.3f}")
