#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"
log="$work/flow.log"

# FLOW
# The flow's own output goes to its log, so that only the three figures are printed.
status=0
bash flow/run.sh "$work" > "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$log" >&2
  echo "flow: the flow stopped with status $status (log in $log)" >&2
  exit 1
fi

# FIGURES
design="sky130hd/pcp_ctrl/base"
python3 benches/flow_report.py \
  "$work/logs/$design/5_2_route.log" \
  "$work/reports/$design/6_corner_slack.rpt"
