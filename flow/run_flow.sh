#!/bin/sh
# ==========================================================================
# run_flow.sh   pt_ctrl through ORFS, timed at slow and fast
# ==========================================================================

# The flow's 'make lvs' fails as installed, so it is not run here.

set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/pt_ctrl/base
reports=$work/reports/ihp-sg13g2/pt_ctrl/base
logs=$work/logs/ihp-sg13g2/pt_ctrl/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Prints the value of NAME from a log, and fails unless it is one number.
figure() {
  value=$(sed -n "s/^$2 = //p" "$1")
  case $value in
    ''|*[!0-9.eE+-]*) fail "no number for $2 in $1" ;;
  esac
  echo "$value"
}

# Prints the smaller of two slacks. An unconstrained design reports about 1e30.
worst() {
  awk -v a="$1" -v b="$2" 'BEGIN {
    w = (a + 0 < b + 0) ? a : b
    if (w + 0 > 1e6) exit 1
    printf "%.3f\n", w
  }' || fail "no constrained path"
}

# ---- Flow -----------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"
export XDG_RUNTIME_DIR="$work/runtime"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish >"$work/make.log" 2>&1 \
  || { tail -n 30 "$work/make.log" >&2; fail "ORFS flow failed, see $work/make.log"; }

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "missing $results/$file"
done

# ---- Timing, one corner at a time -----------------------------------------
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$work/sta_$corner.log
  STA_LIB=$kit_lib/sg13g2_stdcell_$corner.lib STA_RESULTS=$results \
    STA_SDC=$root/flow/pt_ctrl.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" \
    >"$log" 2>&1 || fail "timing at $corner failed, see $log"
  if grep -q '^\[ERROR\|^Error' "$log"; then
    fail "errors in $log"
  fi
done

slow=$work/sta_slow_1p08V_125C.log
fast=$work/sta_fast_1p32V_m40C.log

setup_slow=$(figure "$slow" setup_slack_ns)
setup_fast=$(figure "$fast" setup_slack_ns)
hold_slow=$(figure "$slow" hold_slack_ns)
hold_fast=$(figure "$fast" hold_slack_ns)
setup=$(worst "$setup_slow" "$setup_fast")
hold=$(worst "$hold_slow" "$hold_fast")

# ---- Violations -----------------------------------------------------------
# Counted: the detailed router's final DRC count (the larger of its metric
# and its report), nets that break the antenna rule, and max slew,
# capacitance and fanout violations at both corners.
drc_report=$reports/5_route_drc.rpt
drc_metrics=$logs/5_2_route.json
for file in "$drc_report" "$drc_metrics"; do
  [ -f "$file" ] || fail "missing $file"
done
drc_listed=$(grep -c 'violation type' "$drc_report" || true)
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\),*$/\1/p' "$drc_metrics")
case $drc in
  ''|*[!0-9]*) fail "no DRC count in $drc_metrics" ;;
esac
if [ "$drc_listed" -gt "$drc" ]; then
  drc=$drc_listed
fi

antenna=$(figure "$slow" antenna_nets)
violations=$((drc + antenna))
for log in "$slow" "$fast"; do
  for name in max_slew_violations max_cap_violations max_fanout_violations; do
    count=$(figure "$log" $name)
    violations=$((violations + count))
  done
done

# ---- Size -----------------------------------------------------------------
# area_um2 is the die, power ring included; cells leaves out the fillers.
area=$(figure "$slow" die_area_um2)
cells=$(figure "$slow" cells)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
echo "area_um2 = $area"
echo "cells = $cells"
