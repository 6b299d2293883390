#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$root/build/flow
platform=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}/platforms/ihp-sg13g2
results=$run/results/ihp-sg13g2/lp60_selftest/base
reports=$run/reports/ihp-sg13g2/lp60_selftest/base
export LP60_SDC_FILE=$root/flow/lp60_selftest.sdc

status=0
missing() {
  echo "run_flow: $*" >&2
  status=1
}

# RUN FOLDER
rm -rf "$run"
mkdir -p "$run/drc" "$run/timing"
start=$(date +%s)

# SYNTHESIS TO GDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=1 finish \
    > "$run/flow.log" 2>&1; then
  echo "run_flow: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# KLAYOUT DRC
# The maximal deck takes under a minute on this block. Its density rules are left out
# because they are judged on the filled die, not on a block.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$run/drc/6_drc.lyrdb" \
  -rd threads=1 -rd densityRules=false -r "$platform/drc/sg13g2_maximal.lydrc" \
  > "$run/drc/6_drc.log" 2>&1
drc_status=$?

# TIMING
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_ODB=$results/6_final.odb \
    TIMING_SPEF=$results/6_final.spef TIMING_OUT=$run/timing/$corner.txt \
    openroad -exit -no_init -threads 1 "$root/flow/final_timing.tcl" > "$run/timing/$corner.log" 2>&1 \
    || missing "timing at the $corner corner failed, see build/flow/timing/$corner.log"
done

# FIGURES
# Violations are the detailed router's DRC markers, the nets that break the antenna rule
# in the final database, and the markers of the platform's KLayout deck.
figure() {
  awk -v name="$1" '$1 == name { print $2 }' "$run/timing/$2.txt" 2>/dev/null
}

violations=
antennas=$(figure antenna_violations slow)
if [[ ! -f $reports/5_route_drc.rpt ]]; then
  missing "the detailed router wrote no DRC report"
elif [[ $drc_status -ne 0 || ! -f $run/drc/6_drc.lyrdb ]]; then
  missing "the KLayout DRC deck failed, see build/flow/drc/6_drc.log"
elif [[ -z $antennas ]]; then
  missing "the antenna check was not read"
else
  routed=$(grep -c "violation type" "$reports/5_route_drc.rpt")
  drawn=$(grep -c "<item>" "$run/drc/6_drc.lyrdb")
  violations=$((routed + antennas + drawn))
fi

setup=
hold=
for name in setup_slack_ns hold_slack_ns; do
  slow=$(figure $name slow)
  fast=$(figure $name fast)
  if [[ -z $slow || -z $fast ]]; then
    missing "$name was not read at both corners"
    continue
  fi
  worst=$(awk -v a="$slow" -v b="$fast" 'BEGIN { print (a < b ? a : b) }')
  case $name in
    setup_slack_ns) setup=$worst ;;
    hold_slack_ns) hold=$worst ;;
  esac
done

echo "run_flow: $(($(date +%s) - start)) s wall time" | tee "$run/wall_time.txt" >&2
[[ -n $violations ]] && echo "violations = $violations"
[[ -n $setup ]] && echo "setup_slack_ns = $setup"
[[ -n $hold ]] && echo "hold_slack_ns = $hold"
exit $status
