#!/usr/bin/env bash
# gc_sequencer through the stock flow to detailed routing, printing route_violations and worst_slack_ns
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=/tmp
work=$root/build/seq/flow
variant=signoff
results=$work/results/ihp-sg13g2/gc_sequencer/$variant
logs=$work/logs/ihp-sg13g2/gc_sequencer/$variant

rm -rf "$work"
mkdir -p "$work"

# flow
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/rtl/seq/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=$variant route > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s"

# route violations from the detailed router's own metrics
metrics=$logs/5_2_route.json
[ -f "$metrics" ] || { echo "run_flow: $metrics is missing" >&2; exit 1; }
violations=$(python3 - "$metrics" <<'PY'
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("detailedroute__route__drc_errors is missing from " + sys.argv[1])
print(value)
PY
)

# slack at each corner on the routed layout
[ -f "$results/5_route.odb" ] || { echo "run_flow: $results/5_route.odb is missing" >&2; exit 1; }
RESULTS="$results" SDC="$root/rtl/seq/gc_sequencer.sdc" \
    openroad -exit -no_init "$root/rtl/seq/route_slack.tcl" > "$work/slack.log" 2>&1 \
    || { cat "$work/slack.log" >&2; echo "run_flow: slack report failed" >&2; exit 1; }
grep "^slack " "$work/slack.log"

worst=$(awk '
    /^slack / { seen[$2 " " $3] = 1; if (n == 0 || $4 < worst) worst = $4; n++ }
    END {
        if (!(("slow setup" in seen) && ("slow hold" in seen) && ("fast setup" in seen) && ("fast hold" in seen))) exit 1
        printf "%.4f\n", worst
    }' "$work/slack.log") || { echo "run_flow: a corner or check is missing from $work/slack.log" >&2; exit 1; }

echo "route_violations = $violations"
echo "worst_slack_ns = $worst"
