#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/wake_seq/base
logs=$work/logs/ihp-sg13g2/wake_seq/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

rm -rf "$work"
mkdir -p "$work"

# stock flow, two threads
start=$(date +%s)
if ! timeout 1200 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow: stock flow took $(( $(date +%s) - start )) s" >&2

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
  if [ ! -s "$file" ]; then
    echo "flow: $file is missing" >&2
    exit 1
  fi
done

violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json
import sys
metrics = json.load(open(sys.argv[1]))
value = metrics["detailedroute__route__drc_errors"]
if not isinstance(value, int) or value < 0:
    sys.exit(f"unreadable violation count {value!r}")
print(value)
PYTHON
)

# slack at each corner, read afresh from the routed database and its extraction
FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
  SLOW_LIB=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  FAST_LIB=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  timeout 300 openroad -no_init -threads 1 -exit flow/report.tcl >"$work/report.log" 2>&1 || {
    tail -n 20 "$work/report.log" >&2
    echo "flow: the timing report failed" >&2
    exit 1
  }

python3 - "$work/report.log" "$violations" <<'PYTHON'
import re
import sys
figures = {}
for line in open(sys.argv[1]):
    match = re.match(r"flow (\w+) (\S+)$", line.strip())
    if match:
        figures[match.group(1)] = float(match.group(2))
names = ["cells", "area_um2", "setup_slow", "setup_fast", "hold_slow", "hold_fast"]
missing = [name for name in names if name not in figures]
if missing:
    sys.exit("flow: report lacks " + ", ".join(missing))
print(f"cells: {figures['cells']:.0f}, area: {figures['area_um2']:.1f} um2")
for corner in ("slow", "fast"):
    print(f"{corner}: setup {figures['setup_' + corner]:.3f} ns, hold {figures['hold_' + corner]:.3f} ns")
print(f"route_violations = {int(sys.argv[2])}")
print(f"setup_slack_ns = {min(figures['setup_slow'], figures['setup_fast']):.3f}")
print(f"hold_slack_ns = {min(figures['hold_slow'], figures['hold_fast']):.3f}")
PYTHON
