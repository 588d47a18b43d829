"""Decks for the command benches: the macro in its fixture, at the corner that signoff sets."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
MACRO = "xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 txfilter"
STATIC_ENABLES = ["vctl_bias ctl_bias 0 {vddl}", "vctl_amp ctl_amp 0 {vddl}", "vctl_out ctl_out 0 {vddl}"]
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!|could not be simulated",
                     re.M | re.I)


def folder():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def deck(title, body, control, sequencer=False):
    """A deck of the macro in its fixture. The corner's header comes last, so its parameters win."""
    lines = [title, f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f'.include "{STDCELL}"',
             f'.include "{ROOT / "benches/fixture.inc"}"', MACRO]
    if sequencer:
        text = (ROOT / "benches/sequencer.inc").read_text().replace("$ROOT", str(ROOT))
        lines.append(text)
    lines += body
    lines.append(f'.include "{os.environ["SIGNOFF_HEADER"]}"')
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, text):
    """Run one deck in the run folder and return its output; any failure stops the bench."""
    path = folder() / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder(), capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(output)
    if done.returncode != 0 or FAILURE.search(output):
        sys.exit(f"ngspice failed in {name}, see {folder() / (name + '.log')}")
    return output


def trim_code():
    """The code that the trim search picks for this process, in a run of its own."""
    include = f'.include "{ROOT / "benches/trim.inc"}"'
    output = run("trim", deck("txfilter trim search", STATIC_ENABLES + [include], []))
    found = re.findall(r"^trim_code = (\d+)\s*$", output, re.M)
    if len(found) != 1:
        sys.exit("the trim search printed no code")
    return int(found[0])
