import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from op_check import corner_vddl, drift, trim_levels

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
levels = trim_levels((folder / "run.log").read_text(), corner_vddl())
print(f"op_drift_mv = {drift(folder, lambda point: [], levels) * 1e3:.3f}")
