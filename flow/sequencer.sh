#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sequencer.sh    stock OpenROAD flow on the wake-up sequencer
# ----------------------------------------------------------------------------

set -euo pipefail
: "${FLOW_HOME:?must name the OpenROAD flow scripts (their flow folder)}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
design=isoclocksigma_seq

# Flow
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-1}" finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log"
    echo "sequencer flow: ORFS stopped, see $work/flow.log" >&2
    exit 1
fi

# Figures
logs=$work/logs/$platform/$design/base
for report in "$logs/5_2_route.json" "$logs/6_report.json"; do
    [ -s "$report" ] || { echo "sequencer flow: no report $report" >&2; exit 1; }
done
python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'PYTHON'
import json, sys

route, final = (json.load(open(path)) for path in sys.argv[1:])
figures = {"route_violations": (route, "detailedroute__route__drc_errors"),
           "setup_slack_ns":   (final, "finish__timing__setup__ws"),
           "hold_slack_ns":    (final, "finish__timing__hold__ws")}
for name, (metrics, key) in figures.items():
    value = metrics.get(key)
    if not isinstance(value, (int, float)):
        sys.exit(f"sequencer flow: no number for {key}")
    print(f"{name} = {value:g}")
PYTHON
