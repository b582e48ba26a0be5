#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh    Stock ORFS flow of lulvox_seq under build/flow
# ----------------------------------------------------------------------------
# Usage: scripts/flow.sh [WORK_DIR] [TARGET]   (default build/flow, finish)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
target="${2:-finish}"

: "${FLOW_HOME:=/opt/orfs/flow}"
export FLOW_HOME
platform_lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"

# ---------------------------------------------------------------- run copy
# The flow writes next to its inputs, so it gets copies of them.
rm -rf "$work/design" "$work/results" "$work/reports" "$work/logs" "$work/objects"
mkdir -p "$work/design"
cp "$root/rtl/lulvox_seq.sv" "$root"/flow/*.mk "$root"/flow/*.sdc "$root"/flow/*.tcl "$work/design/"

# ---------------------------------------------------------------- flow
start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$work/design/config.mk" \
  FLOW_DIR="$work/design" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$target" > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "error: flow target $target failed, log in $work/flow.log"; exit 1; }
echo "flow $target took $(( $(date +%s) - start )) s"

# ---------------------------------------------------------------- sign-off report
# Slack at each corner on the routed, extracted block, pin loads and antennas
if [ "$target" = finish ]; then
  RESULTS_DIR="$work/results/ihp-sg13g2/lulvox_seq/base" \
  REPORTS_DIR="$work/reports/ihp-sg13g2/lulvox_seq/base" \
  SLOW_LIB="$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  FAST_LIB="$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  SDC_FILE="$work/design/constraint.sdc" \
  openroad -exit -no_init "$work/design/report.tcl" > "$work/report.log" 2>&1 \
    || { tail -20 "$work/report.log"; echo "error: timing report failed, log in $work/report.log"; exit 1; }
fi
