#!/usr/bin/env bash
# Usage: flow/run.sh [all|figures], from the project root.
set -euo pipefail

mode=${1:-all}
case $mode in
  all | figures) ;;
  *) echo "usage: flow/run.sh [all|figures]" >&2; exit 2 ;;
esac

root=$(pwd)
if [ ! -f "$root/rtl/segnull_sar.sv" ] || [ ! -f "$root/flow/config.mk" ]; then
  echo "ERROR: run flow/run.sh from the project root" >&2
  exit 1
fi
: "${FLOW_HOME:?FLOW_HOME must point at the flow}"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "ERROR: $tool not found" >&2; exit 1; }
done

# WORK AREA
# A signoff run keeps everything in its own folder, so parallel runs never share one.
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/segnull_sar/base
logs=$work/logs/ihp-sg13g2/segnull_sar/base
reports=$work/reports/ihp-sg13g2/segnull_sar/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "ERROR: $1" >&2
  [ -n "${2:-}" ] && [ -f "$2" ] && tail -30 "$2" >&2
  exit 1
}

# FLOW
# make runs in the work area, because some steps write into their current folder.
if [ "$mode" = all ]; then
  rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/figures"
  (
    cd "$work"
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 finish
  ) > "$work/flow.log" 2>&1 || fail "flow failed, see $work/flow.log" "$work/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "$results/$file missing"
done

# TIMING
mkdir -p "$work/figures"
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  figures=$work/figures/$corner.txt
  SEGNULL_CORNER=$corner SEGNULL_LIB=$lib SEGNULL_ODB=$results/6_final.odb \
    SEGNULL_SPEF=$results/6_final.spef SEGNULL_SDC=$root/flow/segnull_sar.sdc \
    SEGNULL_FIGURES=$figures \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" \
    > "$work/figures/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed" "$work/figures/timing_$corner.log"
  for kind in setup hold; do
    grep -Eq "^${kind}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$figures" \
      || fail "no $kind slack at the $corner corner in $figures"
  done
done

# ROUTE VIOLATIONS
# The router's count after its last iteration, checked against the markers in its report.
route_log=$logs/5_2_route.log
route_report=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "$route_log missing"
[ -f "$route_report" ] || fail "$route_report missing"
violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\.?$/\1/p' "$route_log" | tail -1)
[ -n "$violations" ] || fail "no violation count in $route_log"
markers=$(grep -c '^ *violation type' "$route_report" || true)
[ "$markers" -eq "$violations" ] \
  || fail "$route_log counts $violations violations but $route_report holds $markers"

cat "$work/figures/slow.txt" "$work/figures/fast.txt"
echo "route_violations = $violations"
