"""Two-tone IM3: benches/im3.sp at the run's trim code (tones at 3.8 and 4.2 MHz in the wide mode), its operating point started from a
power-up transient, then benches/im3_post.py on what it wrote."""

import os
import re
import subprocess
import sys

from chain import ROOT, corner_nodes, folder, plain, run, trim_code, wide, with_lines

MEASURES = ("vin_max", "vin_min", "x_max", "x_min", "out_min")
TONES = ".param itone1=0.125m ftone1=1.9meg itone2=0.125m ftone2=2.1meg"

code = trim_code()
text = plain("im3", code)
if text.count(TONES) != 1:
    sys.exit("benches/im3.sp does not set its tones in one line")
# the wide mode's tones sit at the same share of its corner
if wide():
    text = text.replace(TONES, ".param itone1=0.125m ftone1=3.8meg itone2=0.125m ftone2=4.2meg")
output = run("im3", with_lines(text, corner_nodes("im3_settle", text, code)))
print(f"trim_code = {code}")
for name in MEASURES:
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        sys.exit(f"the im3 run printed {len(found)} values of {name}")
    print(f"{name} = {float(found[0]):.5g}")
post = subprocess.run([sys.executable, str(ROOT / "benches/im3_post.py")], cwd=folder(), capture_output=True,
                      text=True, env=os.environ.copy())
sys.stdout.write(post.stdout)
if post.returncode != 0:
    sys.exit(f"im3_post.py failed: {post.stderr.strip()}")
