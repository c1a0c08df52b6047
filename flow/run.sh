#!/bin/bash
# avemdac_ctrl through the stock ORFS flow (ihp-sg13g2) in build/flow, then the
# worst setup and hold slack over the slow and fast corners with a 5% derate,
# and the detailed router's violation count. Run from the project's root.
set -eo pipefail
root=$(pwd)
work=build/flow
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
export FLOW_DIR=$root/flow
export WORK_HOME=.

rm -rf "$work"
mkdir -p "$work"
cd "$work"
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk" > flow.log 2>&1 || status=$?
if [ "$status" != 0 ]; then
  tail -40 flow.log
  echo "flow: make failed with exit $status, see $work/flow.log" >&2
  exit 1
fi

results=results/ihp-sg13g2/avemdac_ctrl/base
logs=logs/ihp-sg13g2/avemdac_ctrl/base
export AVEMDAC_RESULTS=$results
openroad -no_init -no_splash -exit "$FLOW_DIR/report.tcl" 2>&1 | tee report.log

# violations left by the detailed router
violations=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$logs/5_2_route.log" | tail -1)
if [ -z "$violations" ]; then
  echo "flow: no violation count in $logs/5_2_route.log" >&2
  exit 1
fi
grep -q '^setup_slack_ns = ' report.log && grep -q '^hold_slack_ns = ' report.log || {
  echo "flow: the timing report printed no slack" >&2; exit 1; }
echo "route_violations = $violations"
