#!/usr/bin/env bash
# Ready logic through the kit's OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

root="$PWD"
work="$root/build/flow"
results="$work/results/ihp-sg13g2/filtemp_ctrl/base"
logs="$work/logs/ihp-sg13g2/filtemp_ctrl/base"
kit_lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

case "${1:-}" in
  "") report_only=0 ;;
  --report) report_only=1 ;;
  *) echo "usage: flow/ctrl.sh [--report]" >&2; exit 2 ;;
esac

# Run the flow from a clean work folder
if [ "$report_only" = 0 ]; then
  echo "run: OpenROAD flow in build/flow, log in build/flow/flow.log"
  rm -rf "$work"
  mkdir -p "$work"
  start=$(date +%s)
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" 2>&1 \
      | tee "$work/flow.log" | grep --line-buffered -E "^Running [a-z_]+\.tcl, stage"; then
    tail -20 "$work/flow.log" >&2
    echo "ctrl.sh: the flow failed" >&2
    exit 1
  fi
  echo "flow_seconds = $(( $(date +%s) - start ))"
fi

# Check the run is complete and newer than its sources
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || { echo "ctrl.sh: no $file in $results" >&2; exit 1; }
done
for file in "$logs/5_2_route.json" "$logs/6_report.json"; do
  [ -s "$file" ] || { echo "ctrl.sh: no $file" >&2; exit 1; }
done
for source in rtl/filtemp_ctrl.sv flow/config.mk flow/constraint.sdc \
    flow/post_cts.tcl flow/tracks.tcl flow/fastroute.tcl; do
  if [ "$source" -nt "$results/6_final.odb" ]; then
    echo "ctrl.sh: $source is newer than the run" >&2
    exit 1
  fi
done

# Read routing violations, cells and area from the flow's metrics
python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'PYTHON'
import json
import sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))
print(f"violations = {route['detailedroute__route__drc_errors']}")
print(f"cells = {final['finish__design__instance__count__stdcell']}")
print(f"area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
print(f"die_area_um2 = {final['finish__design__die__area']:.1f}")
PYTHON

# Time each corner alone and keep the worst
worst_setup=""
worst_hold=""
for corner in slow fast; do
  case "$corner" in
    slow) lib="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  figures=$(CORNER_LIB="$lib" RESULTS_DIR="$results" CTRL_SDC="$root/flow/constraint.sdc" \
    sta -no_splash -exit "$root/flow/slack.tcl" 2>&1 | tee "$work/slack_$corner.log" | grep -E "_slack_ns = ") \
    || { echo "ctrl.sh: OpenSTA failed at $corner, see build/flow/slack_$corner.log" >&2; exit 1; }
  setup=$(sed -n 's/^setup_slack_ns = //p' <<< "$figures")
  hold=$(sed -n 's/^hold_slack_ns = //p' <<< "$figures")
  if [ -z "$setup" ] || [ -z "$hold" ]; then
    echo "ctrl.sh: no slack from OpenSTA at $corner, see build/flow/slack_$corner.log" >&2
    exit 1
  fi
  echo "setup_slack_${corner}_ns = $setup"
  echo "hold_slack_${corner}_ns = $hold"
  worst_setup=$(python3 -c "print(min(float(x) for x in '$worst_setup $setup'.split()))")
  worst_hold=$(python3 -c "print(min(float(x) for x in '$worst_hold $hold'.split()))")
done
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"
