#!/usr/bin/env bash
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run.sh FOLDER}")
flow=$(cd "$(dirname "$0")" && pwd)
python=${PYTHON_EXE:-python3}
results=$work/results/ihp-sg13g2/sopab_tap/base
orfs=(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

fail() {
  tail -n 20 "$1" >&2
  echo "flow: $2 failed, see $1" >&2
  exit 1
}

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results drc

# PLACE AND ROUTE
"${orfs[@]}" > flow.log 2>&1 || fail "$work/flow.log" "the stock flow"

# GDS DRC
# The kit's own deck with its antenna rules. Density is left out, because it is judged on the filled chip. The
# switch --density_thr sets the thread count of every table.
drc_report=$work/drc/6_final_sopab_tap_full.lyrdb
status=0
"$python" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" \
  --run_dir="$work/drc" --topcell=sopab_tap --no_density --antenna --density_thr=1 --mp=1 > drc.log 2>&1 || status=$?

# The deck exits with 1 on violations as well, so only a report with no markers makes that a failure.
[ -f "$drc_report" ] || fail "$work/drc.log" "the kit's DRC"
[ "$status" = 0 ] || grep -q "<item>" "$drc_report" || fail "$work/drc.log" "the kit's DRC"

# TIMING AT EACH CORNER
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "flow: no single $corner Liberty file: '$liberty'" >&2; exit 1; }
  SOPAB_LIBERTY=$liberty SOPAB_NETLIST=$results/6_final.v SOPAB_SPEF=$results/6_final.spef \
    SOPAB_SDC=$flow/constraint.sdc sta -no_init -no_splash -threads 1 -exit "$flow/timing.tcl" \
    > "timing_$corner.log" 2>&1 || fail "$work/timing_$corner.log" "OpenSTA at the $corner corner"
done

# FIGURES
"$python" "$flow/flow_report.py" "$work"
