#!/usr/bin/env bash
# Codmon controller through the ORFS flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=ihp-sg13g2/codmon_ctrl/base
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Synthesis to the final report, one thread
rm -rf "$work"
mkdir -p "$work"
echo "flow: ORFS from synthesis to the final report in build/flow" >&2
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    finish > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow: the ORFS run failed (build/flow/flow.log)" >&2
  exit 1
fi

# Power at typical
echo "flow: power at typical" >&2
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 RESULTS_DIR=$work/results/$design \
  REPORTS_DIR=$work/reports/$design openroad -no_init -threads 1 -exit "$root/flow/power.tcl" \
  > "$work/power.log" 2>&1 || { tail -20 "$work/power.log" >&2; exit 1; }

# Figures
python3 "$root/flow/flow_report.py" "$work"
