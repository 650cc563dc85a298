#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
stage_dir=sky130hd/cadquadclock_logic/base
results=$work/results/$stage_dir
reports=$work/reports/$stage_dir
logs=$work/logs/$stage_dir
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
threads=${NUM_CORES:-2}

# fresh run
rm -rf "$work/results/$stage_dir" "$work/reports/$stage_dir" "$work/logs/$stage_dir" "$work/objects/$stage_dir"
mkdir -p "$work"

# The flow's lvs target fails as installed, so the run stops at finish.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: make finish failed, see $work/flow.log" >&2
  exit 1
fi

# one timing session per corner
declare -A liberty=(
  [slow]=$liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
  TIMING_CORNER=$corner TIMING_LIBERTY=${liberty[$corner]} TIMING_ODB=$results/6_final.odb \
  TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -no_splash -threads "$threads" "$root/flow/final_timing.tcl" \
    >"$reports/final_timing_$corner.rpt" 2>&1 || {
      tail -n 20 "$reports/final_timing_$corner.rpt" >&2
      echo "flow: timing at $corner failed" >&2
      exit 1
    }
done

python3 "$root/scripts/flow_report.py" \
  --route-log "$logs/5_2_route.log" \
  --timing "$reports/final_timing_slow.rpt" "$reports/final_timing_fast.rpt"
