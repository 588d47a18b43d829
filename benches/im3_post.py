import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.data import read_wrdata
from measure.spectrum import im3, tone
from measure.swing import worst_margin

folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
wide = os.environ.get("SIGNOFF_WIDE", "0")
if wide not in ("0", "1", "0.0", "1.0"):
    sys.exit(f"wide = {wide} is neither 0 nor 1")
low, high = (3.8e6, 4.2e6) if float(wide) else (1.9e6, 2.1e6)
time, (current,) = read_wrdata(folder / "im3_out.txt", 1)
print(f"im3_dbc = {im3(time, current, low, high, 2e-6, 12e-6):.3f}")

# the mirror carries each 0.25 mA differential tone at about twice its level; a sign slip
# between the replica currents leaves only their even part
time, (mirror_current,) = read_wrdata(folder / "im3_mirror.txt", 1)
levels = [tone(time, mirror_current, frequency, 2e-6, 12e-6, 8192) for frequency in (low, high)]
if not all(0.25e-3 < level < 1e-3 for level in levels):
    sys.exit(f"mirror tones of {levels[0] * 1e3:.3f} and {levels[1] * 1e3:.3f} mA, expected near 0.5 mA")
print(f"mirror_tone_ma = {min(levels) * 1e3:.4f}")
print(f"mirror_im3_dbc = {im3(time, mirror_current, low, high, 2e-6, 12e-6):.3f}")

# mirror replicas and cascodes, side p then side n
time, margins = read_wrdata(folder / "im3_sat.txt", 8)
print(f"mirror_sat_margin_v = {worst_margin(time, margins, 2e-6, 12e-6):.4f}")
