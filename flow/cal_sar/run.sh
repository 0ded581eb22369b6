#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
design=$root/flow/cal_sar
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools and kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "the sky130A kit is not under PDK_ROOT"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
for file in "$rules.max.calibre" "$rules.min.calibre" "$deck"; do
  [ -f "$file" ] || fail "$file is missing"
done
case "$run/" in
  "$(realpath -m "$FLOW_HOME")"/*) fail "the run folder $run is inside FLOW_HOME" ;;
esac

work=$run/orfs
results=$work/results/sky130hd/cal_sar/base
reports=$work/reports/sky130hd/cal_sar/base
logs=$work/logs/sky130hd/cal_sar/base
rm -rf "$work" "$run/timing" "$run/drc"
mkdir -p "$work" "$run/drc"
start=$SECONDS

# The stock flow runs in the run folder, because yosys and openroad leave scratch files in the
# working folder, and WORK_HOME takes its results, logs, objects and reports.
orfs() {
  (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@")
}
echo "flow: stock OpenROAD flow of cal_sar, log in $run/orfs.log"
orfs finish > "$run/orfs.log" 2>&1 || {
  tail -n 20 "$run/orfs.log" >&2
  fail "the OpenROAD flow failed, see $run/orfs.log"
}
for file in "$results/6_final.odb" "$results/6_final.gds" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# timing, each corner with its own Liberty and extraction rules
for corner in slow fast; do
  lib=$(orfs "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: *//p")
  [ -f "$lib" ] || fail "config.mk names no single Liberty file for the $corner corner"
  case $corner in
    slow) extraction=$rules.max.calibre ;;
    fast) extraction=$rules.min.calibre ;;
  esac
  mkdir -p "$run/timing/$corner"
  TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb TIMING_SDC=$design/constraint.sdc TIMING_RCX=$extraction \
    TIMING_OUT=$run/timing/$corner openroad -no_init -no_splash -threads 1 -exit "$design/timing.tcl" \
    > "$run/timing/$corner/openroad.log" 2>&1 || fail "timing at the $corner corner failed, see $run/timing/$corner/openroad.log"
done

# the kit's DRC deck on the GDS, front end, back end and grid
klayout -b -r "$deck" -rd input="$results/6_final.gds" -rd top_cell=cal_sar -rd report="$run/drc/cal_sar.lyrdb" \
  -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 > "$run/drc/klayout.log" 2>&1 \
  || fail "KLayout's DRC failed, see $run/drc/klayout.log"

cd "$root"
python3 -m ctdsm.flow --route-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --timing "$run/timing" --drc "$run/drc/cal_sar.lyrdb"
echo "flow_seconds = $((SECONDS - start))"
