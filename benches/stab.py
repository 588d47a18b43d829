"""Loop gains of the mirror, conditioner and common-mode loops, and their operating points."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.data import read_complex
from measure.loop import margins, mode_loop_gain, worst

from chain import attempt, corner_nodes, folder as run_folder, plain, run, trim_code, with_lines
from op_check import drift

POINTS = ("quiescent", "positive", "negative")
DAC = {"quiescent": (0.25e-3, 0.25e-3), "positive": (0.5e-3, 0.0), "negative": (0.0, 0.5e-3)}
LOOPS = {"mirror": ("mir", ("dm", "cm")), "conditioner": ("con", ("dm", "cm")), "cmfb": ("cmfb", ("cm",))}

code = trim_code()
folder = run_folder()
for point in POINTS:
    text = plain("stab", code)
    if text.count("set point = quiescent\n") != 1:
        sys.exit("benches/stab.sp does not name its point once")
    positive, negative = DAC[point]
    text = text.replace("set point = quiescent\n", f"set point = {point}\n")
    text = text.replace("\n.end\n", f"\n.param idc_p={positive:g} idc_n={negative:g}\n.end\n")
    # Every point starts from node sets of this deck's own power-up, with 2000 Newton iterations
    # and a cold start as the fallback. With the gain steps' replica groups a cold start ended in
    # ngspice's transient fallback after minutes, and so did Newton's method from the trim
    # search's node sets of the macro, or with the default 100 iterations. The drift check below
    # holds every point against a settled transient.
    # pivrel=1e-2 in place of ngspice's 1e-3: the mirror's off gain steps leave nodes between two
    # open switches (sn2, sc2, tn2) that only leakage and rshunt hold, and at slow (-40 C) Newton's
    # method from the settled power-up went to NaN with the default pivots and converged at once
    # with 1e-2 (and with KLU, which the operating points elsewhere avoid).
    text = text.replace("\n.end\n", "\n.options itl1=2000 pivrel=1e-2\n.end\n")

    def from_nodes():
        nodes = corner_nodes(f"stab_{point}_settle", text, code, moved=False)
        return attempt(f"stab_{point}", with_lines(text, nodes))

    def cold():
        output = attempt(f"stab_{point}", text)
        return None if output is None or "Transient op started" in output else output

    tries = (from_nodes, cold)
    if all(start() is None for start in tries):
        sys.exit(f"ngspice found no operating point of the stability deck at {point}, see {folder / f'stab_{point}.log'}")
print(f"trim_code = {code}")


def loop_gain(stem, mode):
    """The loop gain of one mode from both sides' records; the common-mode loop of the cmfb has
    a single cut, so its records hold side p only."""
    if stem.endswith(".cmfb.cm"):
        frequency, (driver, load) = read_complex(folder / f"{stem}.v.txt", 2)
        _, (cut,) = read_complex(folder / f"{stem}.i.txt", 1)
        return frequency, mode_loop_gain((driver, driver), (load, load), (cut, cut), 1)
    frequency, (driver_p, driver_n, load_p, load_n) = read_complex(folder / f"{stem}.v.txt", 4)
    _, (cut_p, cut_n) = read_complex(folder / f"{stem}.i.txt", 2)
    sign = 1 if mode == "cm" else -1
    return frequency, mode_loop_gain((driver_p, driver_n), (load_p, load_n), (cut_p, cut_n), sign)


for name, (key, modes) in LOOPS.items():
    results = []
    for point in POINTS:
        for mode in modes:
            result = margins(*loop_gain(f"stab.{point}.{key}.{mode}", mode))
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
    return [f"alter @idac_p[sin] = [ {positive:g} 0 2e6 ]", f"alter @idac_n[sin] = [ {negative:g} 0 2e6 ]"]


print(f"op_drift_mv = {max(drift(folder, f'stab_{point}', dac) for point in POINTS) * 1e3:.3f}")
