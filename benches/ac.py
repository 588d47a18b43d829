"""AC bench: trim search at 27 C and nominal supplies, then the response at the corner."""

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.data import read_complex
from measure.response import attenuation, corner, level_db

STDCELL = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "ac.sp"
    deck.write_text("\n".join([
        "txfilter ac response",
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{STDCELL}"',
        f'.include "{ROOT / "benches/fixture.inc"}"',
        "xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 txfilter",
        "* the corner's header comes after the fixture, so its parameters win",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        "vctl_bias ctl_bias 0 {vddl}",
        "vctl_amp ctl_amp 0 {vddl}",
        "vctl_out ctl_out 0 {vddl}",
        f'.include "{ROOT / "benches/trim.inc"}"',
        ".control",
        "ac dec 50 100k 100meg",
        "let gain = (vmix_n#branch - vmix_p#branch) / 2",
        "wrdata ac_out.txt gain",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "ac.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        sys.exit(f"ngspice failed, see {folder / 'ac.log'}")
    code = [line for line in done.stdout.splitlines() if line.startswith("trim_code")]
    if len(code) != 1:
        sys.exit("the trim search printed no code")
    frequency, (gain,) = read_complex(folder / "ac_out.txt", 1)
    magnitude = 20 * np.log10(np.abs(gain))
    print(code[0])
    print(f"gain_db = {level_db(frequency, magnitude, 1e6):.4f}")
    print(f"f3db_mhz = {corner(frequency, magnitude, 1e6) / 1e6:.4f}")
    print(f"atten_30m_db = {attenuation(frequency, magnitude, 30e6, 1e6):.3f}")


if __name__ == "__main__":
    main()
