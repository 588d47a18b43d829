"""AC bench: trim search at 27 C and nominal supplies, then the response at the corner, each
analysis started from a power-up transient of its own deck."""

import numpy as np

from chain import STATIC_ENABLES, corner_nodes, deck, folder, run, trim_code

from measure.data import read_complex
from measure.response import attenuation, corner, level_db

code = trim_code()
after = [f".param code={code}"]
nodes = corner_nodes("ac_settle", deck("txfilter ac response", STATIC_ENABLES, ["op"], after=after), code)
control = ["ac dec 50 100k 100meg",
           "let gain = (vmix_n#branch - vmix_p#branch) / 2",
           "wrdata ac_out.txt gain"]
run("ac", deck("txfilter ac response", STATIC_ENABLES + nodes, control, after=after))

frequency, (gain,) = read_complex(folder() / "ac_out.txt", 1)
magnitude = 20 * np.log10(np.abs(gain))
print(f"trim_code = {code}")
print(f"gain_db = {level_db(frequency, magnitude, 1e6):.4f}")
print(f"f3db_mhz = {corner(frequency, magnitude, 1e6) / 1e6:.4f}")
print(f"atten_30m_db = {attenuation(frequency, magnitude, 30e6, 1e6):.3f}")
print(f"atten_60m_db = {attenuation(frequency, magnitude, 60e6, 1e6):.3f}")
