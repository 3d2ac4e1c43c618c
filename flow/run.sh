#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_dir=$(realpath -m "${1:-build/flow}")
platform=ihp-sg13g2
design=band_select
results=$flow_dir/results/$platform/$design/base
reports=$flow_dir/reports/$platform/$design/base
logs=$flow_dir/logs/$platform/$design/base
flow_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$flow_dir" NUM_CORES=2)

mkdir -p "$flow_dir"
start=$(date +%s)

# stock flow
if ! make "${flow_args[@]}" finish > "$flow_dir/flow.log" 2>&1; then
  tail -n 30 "$flow_dir/flow.log" >&2
  echo "flow failed: see $flow_dir/flow.log" >&2
  exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s"

# route and antenna violations
route_log=$logs/5_2_route.log
drc=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' "$route_log" | tail -n 1)
antennas=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations\..*/\1/p' "$route_log" | tail -n 1)
if [ ! -f "$reports/5_route_drc.rpt" ] || [ -z "$drc" ] || [ -z "$antennas" ]; then
  echo "cannot read the route's violations or its antenna check in $route_log" >&2
  exit 1
fi
echo "route drc $drc, antenna nets $antennas"

# timing, one library corner a session
setup=""
hold=""
for corner in slow fast; do
  log=$flow_dir/timing_$corner.log
  if ! env HYALO_CORNER=$corner HYALO_RESULTS="$results" HYALO_SDC="$root/flow/constraint.sdc" \
      SLOW_LIB_FILES="$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
      FAST_LIB_FILES="$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
      openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
    echo "timing at the $corner corner failed: see $log" >&2
    exit 1
  fi
  if grep -E '^\[ERROR' "$log" >&2; then
    exit 1
  fi
  corner_setup=$(sed -nE "s/^slack $corner setup (-?[0-9.]+)$/\1/p" "$log")
  corner_hold=$(sed -nE "s/^slack $corner hold (-?[0-9.]+)$/\1/p" "$log")
  if [ -z "$corner_setup" ] || [ -z "$corner_hold" ]; then
    echo "no finite slack in $log" >&2
    exit 1
  fi
  echo "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup=$(echo $setup $corner_setup | awk '{ print ($2 == "" || $1 < $2) ? $1 : $2 }')
  hold=$(echo $hold $corner_hold | awk '{ print ($2 == "" || $1 < $2) ? $1 : $2 }')
done

echo "violations = $(( drc + antennas ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "run time $(( $(date +%s) - start )) s on 2 cores"
