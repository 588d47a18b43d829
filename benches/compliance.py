"""Output compliance: both mixer returns swept together from 0.3 to 2.7 V with the DAC held at
each full-scale peak, against the output current at the nominal 1.2 V."""

import numpy as np

from chain import STATIC_ENABLES, corner_nodes, deck, folder, run, trim_code

from measure.compliance import narrowest, passing_range
from measure.data import read_wrdata

# The DAC is held at DC at each full-scale peak rather than driven with a 2 MHz tone, because a
# peak of the tone is the same operating point of the class A/B stages, and one operating point
# for each return voltage costs seconds where a transient for each costs minutes.
PEAKS = {"positive": (0.5e-3, 0.0), "negative": (0.0, 0.5e-3)}
RETURNS = np.round(np.arange(0.3, 2.7001, 0.05), 3)
NOMINAL_RETURN = 1.2
TOLERANCE = 0.01

code = trim_code()
print(f"trim_code = {code}")
ranges = []
ends = []
for polarity, (positive, negative) in PEAKS.items():
    after = [f".param code={code}", f".param idc_p={positive:g} idc_n={negative:g}"]
    title = f"txfilter output compliance, {polarity} peak"
    nodes = corner_nodes(f"compliance_{polarity}_settle", deck(title, STATIC_ENABLES, ["op"], after=after), code,
                         moved=False)
    name = f"compliance_{polarity}.txt"
    (folder() / name).unlink(missing_ok=True)
    # every point starts from the settled peak's node sets, not from the point before
    control = ["set appendwrite"]
    for value in RETURNS:
        control += [f"alter vmix_p dc = {value:g}", f"alter vmix_n dc = {value:g}", "op",
                    "let iout = vmix_n#branch - vmix_p#branch",
                    f"wrdata {name} v(mix_p) v(mix_n) v(outp) v(outn) iout", "destroy all"]
    run(f"compliance_{polarity}", deck(title, STATIC_ENABLES + nodes, control, after=after))

    _, (return_p, return_n, outp, outn, current) = read_wrdata(folder() / name, 5)
    if len(return_p) != len(RETURNS) or np.max(np.abs(return_p - RETURNS)) > 1e-6 or np.max(np.abs(return_n - RETURNS)) > 1e-6:
        raise SystemExit(f"{name} does not hold the sweep of the mixer returns")
    low, high = passing_range(RETURNS, current, NOMINAL_RETURN, TOLERANCE)
    pins_low = min(np.interp(low, RETURNS, outp), np.interp(low, RETURNS, outn))
    pins_high = max(np.interp(high, RETURNS, outp), np.interp(high, RETURNS, outn))
    print(f"{polarity}_iout_ma = {np.interp(NOMINAL_RETURN, RETURNS, current) * 1e3:.4f}")
    print(f"{polarity}_return_low_v = {low:.3f}")
    print(f"{polarity}_return_high_v = {high:.3f}")
    print(f"{polarity}_out_low_v = {pins_low:.3f}")
    print(f"{polarity}_out_high_v = {pins_high:.3f}")
    ranges.append((pins_low, pins_high))
    ends.append((low <= RETURNS[0], high >= RETURNS[-1]))

low, high = narrowest(ranges)
print(f"compliance_low_v = {low:.3f}")
print(f"compliance_high_v = {high:.3f}")
# 1 where the range runs to the end of the sweep, so the figure is a bound and not an edge
print(f"low_at_sweep_end = {int(any(end[0] for end in ends))}")
print(f"high_at_sweep_end = {int(any(end[1] for end in ends))}")
