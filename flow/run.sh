#!/usr/bin/env bash
# flow/run.sh [RUN_DIR]: trim_sar through the kit's stock OpenROAD flow ($FLOW_HOME) on ihp-sg13g2,
# synthesis to detailed route with the slow and fast corners, then the routed design timed at each
# corner alone with a 5% derate (flow/sta.tcl). RUN_DIR (default build/flow) is emptied and gets a
# copy of the configuration, the constraints and the RTL; the flow writes only there.
# Prints each corner's setup and hold slack; the router's report and log stay in RUN_DIR.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set (the stock ORFS flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
flow_home=$(realpath "$FLOW_HOME")
case "$run/" in
  "$flow_home"/*) echo "run.sh: the run folder $run is inside FLOW_HOME" >&2; exit 2 ;;
  "$root"/build/*) ;;
  "$root"/*) echo "run.sh: inside the repository, the run folder must be under build/" >&2; exit 2 ;;
esac
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "run.sh: missing tool $tool" >&2; exit 2; }
done

rm -rf "$run"
mkdir -p "$run"
cp "$root/flow/config.mk" "$root/flow/trim_sar.sdc" "$root/flow/sta.tcl" "$root/rtl/trim_sar.sv" "$run/"
cd "$run"

# Two threads for OpenROAD (the machine is shared); the tools from PATH.
orfs=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$run/config.mk"
      WORK_HOME="$run" NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)"
      YOSYS_EXE="$(command -v yosys)" PDK_ROOT="$PDK_ROOT")
t0=$(date +%s)
"${orfs[@]}" route > flow.log 2>&1 || { tail -40 flow.log; echo "run.sh: the flow failed (flow.log)" >&2; exit 1; }
echo "flow: synthesis to detailed route in $(( $(date +%s) - t0 )) s"

odb="$run/results/ihp-sg13g2/trim_sar/base/5_route.odb"
[ -s "$odb" ] || { echo "run.sh: no routed design $odb" >&2; exit 1; }
kit_lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
for corner in slow fast; do
  case $corner in
    slow) lib="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  CORNER=$corner LIB="$lib" ODB="$odb" SDC="$run/trim_sar.sdc" \
    RCX_RULES="$flow_home/platforms/ihp-sg13g2/rcx_patterns.rules" \
    openroad -exit -no_init -threads 2 sta.tcl > "timing_$corner.log" 2>&1 ||
    { tail -20 "timing_$corner.log"; echo "run.sh: timing at $corner failed" >&2; exit 1; }
  echo "$corner: $(grep -E '^(setup|hold)_slack_ns = ' "timing_$corner.log" | tr '\n' ' ')"
done
echo "run.sh: done in $(( $(date +%s) - t0 )) s, in $run"
