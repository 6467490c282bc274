#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/donq_ctrl/base
threads=${1:-2}

: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

flow_make() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$threads" "$@")
}

# STOCK FLOW
# The flow starts afresh, so that a stage that fails leaves no old results behind.
rm -rf "$work"
mkdir -p "$work"
flow_make finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow: the stock flow failed (build/flow/flow.log)" >&2; exit 1; }

# ONE CORNER AT A TIME
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(flow_make -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "flow: no Liberty file for $corner ($variable)" >&2; exit 1; }
  CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1 \
    || { echo "flow: timing at $corner failed (build/flow/timing_$corner.log)" >&2; exit 1; }
done

python3 flow/report.py "$work"

# CPU
# User and system time of every tool the flow started, printed for tools/cpu_report.py. times runs
# in this shell, not in a pipe, because a subshell would report its own zero times.
times > "$work/times.txt"
awk 'NR == 2 {split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2]}' "$work/times.txt"
