import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.data import read_wrdata
from measure.spectrum import im3

folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
time, (current,) = read_wrdata(folder / "im3_out.txt", 1)
print(f"im3_dbc = {im3(time, current, 1.9e6, 2.1e6, 2e-6, 12e-6):.3f}")

# the first eight are the mirror replicas and cascodes, the last four the output replicas
time, margins = read_wrdata(folder / "im3_sat.txt", 12)
window = time >= 2e-6
mirror = min(margin[window].min() for margin in margins[0:4] + margins[6:10])
output = min(margin[window].min() for margin in margins[4:6] + margins[10:12])
print(f"mirror_sat_margin_v = {mirror:.4f}")
print(f"output_sat_margin_v = {output:.4f}")
