#!/usr/bin/env bash
# ============================================================================
# run.sh   OpenROAD flow of the sequencer and its own timing
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run" ]; then
  echo "run.sh: name the run folder, or set SIGNOFF_DIR" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 2
fi
run=$(realpath -m "$run")
case "$run/" in
  "$(realpath -m "$FLOW_HOME")"/*)
    echo "run.sh: the run folder must lie outside FLOW_HOME" >&2
    exit 2 ;;
esac
mkdir -p "$run"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run")

# Say which log to read when a step fails.
fail() {
  [ -f "$2" ] && tail -n 30 "$2" >&2
  echo "run.sh: $1, see $2" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/sta"
mkdir -p "$run/sta"

(cd "$run" && "${flow[@]}" finish) >"$run/flow.log" 2>&1 || fail "the flow failed" "$run/flow.log"

# Folders and Liberty files as the flow itself resolved them
setting() {
  local value
  value=$(cd "$run" && "${flow[@]}" -s "print-$1" 2>/dev/null | sed -n "s/^$1: //p")
  [ -n "$value" ] || fail "the flow does not give $1" "$run/flow.log"
  echo "$value"
}
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
slow_libs=$(setting SLOW_LIB_FILES)
fast_libs=$(setting FAST_LIB_FILES)

# ----------------------------------------------------------------------------
# Timing, one corner in each session
# ----------------------------------------------------------------------------
# Parasitics are OpenRCX's extraction of the routed layout (6_final.spef).
for corner in slow fast; do
  libs=${corner}_libs
  report=$run/sta/$corner.rpt
  STA_LIBERTY=${!libs} STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$report" 2>&1 \
    || fail "timing at the $corner corner failed" "$report"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 "$root/flow/figures.py" \
  --slow "$run/sta/slow.rpt" --fast "$run/sta/fast.rpt" \
  --route-metrics "$logs/5_2_route.json" --route-drc "$reports/5_route_drc.rpt"
