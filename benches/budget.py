"""Quiescent supply current of each block, from a transient like the power testbench's, with the
top's blocks fed from vdda through their own zero-volt sources."""

import sys

import chain
from chain import ROOT, STATIC_ENABLES, deck, folder, run

from measure.data import read_wrdata

top = (ROOT / "cells/txfilter.spice").read_text()
blocks = []
lines = []
for line in top.splitlines():
    fields = line.split()
    if fields and fields[0].startswith("x") and "vdda" in fields[1:]:
        blocks.append(fields[0])
        fields = [f"vdda_{fields[0]}" if field == "vdda" else field for field in fields]
        lines += [" ".join(fields), f"vsense_{fields[0]} vdda vdda_{fields[0]} 0"]
    else:
        lines.append(line)
if not blocks:
    sys.exit("cells/txfilter.spice places no block on vdda")
(folder() / "txfilter_split.spice").write_text("\n".join(lines) + "\n")

base = chain.netlist


def split_netlist():
    return [f'.include "{folder() / "txfilter_split.spice"}"' if "cells/txfilter.spice" in line else line
            for line in base()]


chain.netlist = split_netlist
control = [f"save vdda#branch vddl#branch {' '.join(f'v.xdut.vsense_{block}#branch' for block in blocks)}",
           "tran 10n 2u 0 20n",
           "let idda = -vdda#branch",
           "let iddl = -vddl#branch",
           "wrdata budget.txt idda iddl "
           + " ".join(f"v.xdut.vsense_{block}#branch" for block in blocks)]
run("budget", deck("txfilter supply current by block", STATIC_ENABLES, control, after=[".param code=6"]))

time, records = read_wrdata(folder() / "budget.txt", 2 + len(blocks))
window = (time >= 1.5e-6) & (time <= 2e-6)
if window.sum() < 2:
    sys.exit("the budget run holds no samples from 1.5 to 2 us")
average = [float(record[window].mean()) for record in records]
print(f"idda_ua = {average[0] * 1e6:.2f}")
print(f"iddl_ua = {average[1] * 1e6:.3f}")
for block, current in zip(blocks, average[2:]):
    print(f"idd_{block[1:]}_ua = {current * 1e6:.2f}")
unassigned = average[0] - sum(average[2:])
print(f"idd_rest_ua = {unassigned * 1e6:.2f}")
