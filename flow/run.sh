#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
cores=${FLOW_CORES:-1}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

case "$work/" in
  "$root"/build/*) ;;
  "$root"/*) echo "error: $work lies in the source tree" >&2; exit 1 ;;
esac

orfs=$work/orfs
results=$orfs/results/sky130hd/andsam_ctrl/base
reports=$orfs/reports/sky130hd/andsam_ctrl/base
final=$work/final
rm -rf "$orfs" "$final"
mkdir -p "$final"

step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "error: $1 failed, see $log" >&2
    exit 1
  fi
}

start=$(date +%s)

# stock flow, RTL to GDS
step "$final/flow.log" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  NUM_CORES="$cores" finish

# each library corner in a session of its own, on the flow's extracted parasitics
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef LIBERTY=$liberty \
    SDC=$root/flow/constraint.sdc REPORT=$final/timing_$corner.rpt \
    step "$final/timing_$corner.log" openroad -exit -no_init -threads "$cores" "$root/flow/timing.tcl"
done

# antennas and unrouted nets
FINAL_ODB=$results/6_final.odb REPORT=$final/routing.rpt \
  step "$final/routing.log" openroad -exit -no_init -threads "$cores" "$root/flow/routing.tcl"

# the kit's KLayout deck on the final GDS
step "$final/drc.log" "${PYTHON_EXE:-python3}" "$root/flow/drc.py" "$results/6_final.gds" "$final" \
  --threads "$cores"

echo "flow_seconds = $(( $(date +%s) - start ))"
python3 "$root/flow/reports.py" --route-drc "$reports/5_route_drc.rpt" \
  --timing slow="$final/timing_slow.rpt" fast="$final/timing_fast.rpt" \
  --routing "$final/routing.rpt" --klayout "$final/drc.lyrdb"
