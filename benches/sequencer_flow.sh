#!/usr/bin/env bash
set -euo pipefail

fail() { echo "sequencer_flow.sh: $*" >&2; exit 1; }

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work="$SIGNOFF_DIR/orfs"
else
  work="build/sequencer_flow"
fi
mkdir -p "$work"

# FLOW
# The flow's own output stays in its log, so that stdout carries only the figures.
if ! bash flow/sequencer.sh "$work" >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed (log in $work/flow.log)"
fi

results="$work/results/sky130hd/glotch_seq/base"
logs="$work/logs/sky130hd/glotch_seq/base"
sdc="$results/6_final.sdc"
metrics="$logs/6_report.json"
route_log="$logs/5_2_route.log"
for file in "$results/6_final.odb" "$sdc" "$metrics" "$logs/6_report.log" "$route_log"; do
  [[ -s "$file" ]] || fail "$file is missing or empty"
done

# CLOCK AND DERATE AS WRITTEN BY THE FLOW
period="$(sed -n 's/^create_clock -name clk -period \([0-9.]*\) .*/\1/p' "$sdc")"
[[ -n "$period" && "$(wc -l <<<"$period")" -eq 1 ]] || fail "no single clock clk in $sdc"

# Any other form of derate (by cell, net or edge) would be left unread, so only these two lines are accepted.
[[ "$(grep -c '^set_timing_derate' "$sdc")" -eq 2 ]] || fail "expected exactly an early and a late derate in $sdc"
early="$(sed -n 's/^set_timing_derate -early \([0-9.]*\)$/\1/p' "$sdc")"
late="$(sed -n 's/^set_timing_derate -late \([0-9.]*\)$/\1/p' "$sdc")"
[[ -n "$early" && -n "$late" ]] || fail "unreadable derate lines in $sdc"
derate="$(awk -v early="$early" -v late="$late" \
  'BEGIN { low = 1 - early; high = late - 1; printf "%.3f", 100 * (low < high ? low : high) }')"

# SLACK AFTER ROUTING
# The final report loads both corners at once, so its worst slack is the worst over slow and fast.
for corner in slow fast; do
  grep -q "^read_liberty -corner $corner " "$logs/6_report.log" || fail "the final report did not load corner $corner"
done
slacks="$(python3 - "$metrics" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"])
PYTHON
)" || fail "no worst setup and hold slack in $metrics"
read -r setup hold <<<"$slacks"

# ROUTING
drc="$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)"
antenna="$(sed -n 's/^\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p' "$route_log" | tail -n 1)"
[[ -n "$drc" && -n "$antenna" ]] || fail "no final DRC or antenna count in $route_log"

echo "period_ns = $period"
echo "derate_pct = $derate"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
