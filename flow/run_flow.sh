#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2"
base=ihp-sg13g2/fossa_ctrl/base

fail() {
  echo "flow: $1, see $2" >&2
  exit 1
}

# A stale result must never be timed, so every run starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
mkdir -p "$work/timing"
cd "$work"

# ROUTE
$orfs route >"$work/flow.log" 2>&1 || fail "the flow stopped" "$work/flow.log"

# TIMING
# Wire capacitance goes 12 % up at slow and down at fast, as in signoff's own timing on this kit.
for corner in slow fast; do
  case $corner in
    slow) scale=1.12 ;;
    fast) scale=0.88 ;;
  esac
  liberty=$($orfs print-$(echo $corner | tr a-z A-Z)_LIB_FILES | sed -n 's/^[A-Z_]*: //p')
  rules=$($orfs print-RCX_RULES | sed -n 's/^RCX_RULES: //p')
  [ -n "$liberty" ] && [ -n "$rules" ] || fail "no Liberty or extraction rules for $corner" "$work/flow.log"
  FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_ODB=$work/results/$base/5_route.odb \
  FLOW_RULES=$rules FLOW_RC_SCALE=$scale FLOW_SDC=$root/flow/constraint.sdc \
  FLOW_SPEF=$work/timing/$corner.spef \
    openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" >"$work/timing/$corner.log" 2>&1 \
    || fail "timing at $corner stopped" "$work/timing/$corner.log"
done

# FIGURES
python3 "$root/flow/flow_figures.py" \
  --metrics "$work/logs/$base/5_2_route.json" \
  --drc "$work/reports/$base/5_route_drc.rpt" \
  --slow "$work/timing/slow.log" \
  --fast "$work/timing/fast.log"
