import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.data import read_wrdata
from measure.settling import average, settled_average

EN_FALLS = 3e-6
WINDOWS = [(EN_FALLS + 10e-6, EN_FALLS + 12e-6), (EN_FALLS + 12e-6, EN_FALLS + 14e-6)]

folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
time, (supply,) = read_wrdata(folder / "pd_supply.txt", 1)
try:
    settled = settled_average(time, supply, WINDOWS, 0.1)
except MeasureError as error:
    sys.exit(f"power-down current: {error}")

# the early window is where the figure used to be taken, for comparison
print(f"idd_early_ua = {-average(time, supply, EN_FALLS + 1e-6, EN_FALLS + 1.5e-6) * 1e6:.4f}")
print(f"idd_first_ua = {-average(time, supply, *WINDOWS[0]) * 1e6:.4f}")
print(f"idd_ua = {-settled * 1e6:.4f}")
