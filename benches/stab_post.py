import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.data import read_complex
from measure.loop import margins, worst

from op_check import corner_vddl, drift, trim_levels

POINTS = ("quiescent", "positive", "negative")
DAC = {"quiescent": ("0.25m", "0.25m"), "positive": ("0.5m", "0"), "negative": ("0", "0.5m")}
LOOPS = {"mirror": ("mir", ("dm", "cm")), "conditioner": ("con", ("dm", "cm")), "cmfb": ("cmfb", ("cm",))}

folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def loop_gain(stem):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    frequency, (driver, load) = read_complex(folder / f"{stem}.v.txt", 2)
    _, (cut,) = read_complex(folder / f"{stem}.i.txt", 1)
    voltage = -driver / load
    current = (1 + cut) / -cut
    return frequency, (voltage * current - 1) / (voltage + current + 2)


for name, (key, modes) in LOOPS.items():
    results = []
    for point in POINTS:
        for mode in modes:
            result = margins(*loop_gain(f"stab.{point}.{key}.{mode}"))
            print(f"{name}_{point}_{mode}_ugb_mhz = {result[0] / 1e6:.3f}")
            print(f"{name}_{point}_{mode}_pm_deg = {result[1]:.2f}")
            print(f"{name}_{point}_{mode}_gm_db = {result[2]:.2f}")
            results.append(result)
    phase, gain = worst(results)
    print(f"pm_{name}_deg = {phase:.2f}")
    print(f"gm_{name}_db = {gain:.2f}")


def dac(point):
    """The DAC currents of a point, in the sine offset that a transient uses."""
    positive, negative = DAC[point]
    return [f"alter @idac_p[sin] = [ {positive} 0 2meg ]", f"alter @idac_n[sin] = [ {negative} 0 2meg ]"]


levels = trim_levels((folder / "run.log").read_text(), corner_vddl())
print(f"op_drift_mv = {drift(folder, dac, levels) * 1e3:.3f}")
