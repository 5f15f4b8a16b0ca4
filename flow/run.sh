#!/usr/bin/env bash
# ============================================================================
# run.sh                 The sequencer through the stock ORFS flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=ihp-sg13g2/dfo_ctrl/base

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no ORFS flow at \$FLOW_HOME" >&2; exit 2; }
command -v openroad >/dev/null && command -v yosys >/dev/null || { echo "run.sh: openroad or yosys missing" >&2; exit 2; }

rm -rf "$work"
mkdir -p "$work"

# Synthesis to the final report; 'make lvs' is left out because it fails as installed
start=$(date +%s)
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 2
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

python3 "$root/flow/flow_figures.py" \
  --corners   "$work/reports/$design/6_corners.rpt" \
  --route-log "$work/logs/$design/5_2_route.log" \
  --drc       "$work/reports/$design/5_route_drc.rpt" \
  --sdc       "$work/results/$design/6_final.sdc"
