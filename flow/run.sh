#!/usr/bin/env bash
# weydet_ctrl through the stock ORFS flow on ihp-sg13g2, then OpenSTA at each corner
set -euo pipefail

if [ $# -ne 1 ] || [ -z "$1" ]; then
  echo "usage: flow/run.sh DESTDIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"

flow_dir="$(cd "$(dirname "$0")" && pwd)"
root="$(dirname "$flow_dir")"
dest="$(realpath -m "$1")"

# The flow writes into its working folder, so keep it out of the flow and out of the sources
case "$dest/" in
  "$(realpath -m "$FLOW_HOME")"/*) echo "flow/run.sh: $dest is inside FLOW_HOME" >&2; exit 2 ;;
  "$root"/build/?*) ;;
  "$root"/*) echo "flow/run.sh: $dest is in the repository but not under build/" >&2; exit 2 ;;
esac
mkdir -p "$dest"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$dest"
      FLOW_HOME="$FLOW_HOME" NUM_CORES=2)
results="$dest/results/ihp-sg13g2/weydet_ctrl/base"
libs="$FLOW_HOME/platforms/ihp-sg13g2/lib"

# Flow, DRC and STA, timed together
cd "$dest"
rm -rf logs objects reports results drc.lyrdb flow_time.txt times.txt sta_slow.rpt sta_fast.rpt
SECONDS=0

"${flow[@]}" > flow.log 2>&1 || { tail -n 40 flow.log >&2; echo "flow/run.sh: the flow failed" >&2; exit 1; }

# The kit's DRC deck as the flow's drc target runs it, less the global density rules. The
# chip's own fill meets those, and a block this small can't.
klayout -zz -rd threads=1 -rd in_gds="$results/6_final.gds" -rd report_file="$dest/drc.lyrdb" \
  -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > drc.log 2>&1 ||
  { tail -n 20 drc.log >&2; echo "flow/run.sh: DRC failed" >&2; exit 1; }

# One Liberty at a time, on the final netlist and its extracted parasitics
for corner in slow fast; do
  case $corner in
    slow) liberty="$libs/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$libs/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  WEYDET_CORNER=$corner WEYDET_LIBERTY="$liberty" WEYDET_SDC="$flow_dir/weydet_ctrl.sdc" WEYDET_RESULTS="$results" \
    sta -no_init -no_splash -exit "$flow_dir/sta_corner.tcl" > "sta_$corner.rpt" 2>&1 ||
    { tail -n 20 "sta_$corner.rpt" >&2; echo "flow/run.sh: STA failed at the $corner corner" >&2; exit 1; }
done

times > times.txt
cpu=$(tail -n 1 times.txt | awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] } printf "%.0f", total }')
printf 'wall_s %d\ncpu_s %d\n' "$SECONDS" "$cpu" | tee flow_time.txt >&2
