#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

threads=2
work=$root/build/flow
results=$work/results/ihp-sg13g2/crest_cal/base
reports=$work/reports/ihp-sg13g2/crest_cal/base
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts folder}"

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "engine_flow: missing tool $tool" >&2; exit 1; }
done

step() {
  local name=$1
  shift
  echo "engine_flow: $name"
  if ! "$@" > "$work/$name.log" 2>&1; then
    tail -n 30 "$work/$name.log" >&2
    echo "engine_flow: $name failed, see $work/$name.log" >&2
    exit 1
  fi
}

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# STOCK FLOW
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads)
step flow "${orfs[@]}" finish

# DRC OF THE ROUTED BLOCK
# Density is left to the fill of the converter's top level, which contains
# the engine, so the deck's density rules are switched off here.
deck=$("${orfs[@]}" -s print-KLAYOUT_DRC_FILE | sed -n "s/^KLAYOUT_DRC_FILE: //p")
[ -f "$deck" ] || { echo "engine_flow: the flow names no DRC deck" >&2; exit 1; }
step drc klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$deck"

# SIGN-OFF TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$liberty" ] || { echo "engine_flow: the flow names no $variable" >&2; exit 1; }
  step "sta_$corner" env ENGINE_CORNER=$corner ENGINE_LIBERTY="$liberty" ENGINE_ODB="$results/6_final.odb" \
    ENGINE_SPEF="$results/6_final.spef" ENGINE_SDC="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -threads $threads -exit flow/slack.tcl
done

# ANTENNAS OF THE FINAL LAYOUT
step antenna env ENGINE_ODB="$results/6_final.odb" openroad -no_init -no_splash -threads $threads -exit flow/antenna.tcl

# TIME
times > "$work/times.txt"
cpu=$(sed -n 2p "$work/times.txt" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total }')
echo "engine_flow: $(grep -c '^ *sg13g2_' "$results/6_final.v" || true) cell instances, $(( $(date +%s) - start )) s wall, $cpu s CPU on $threads threads"

# FIGURES
python3 tools/flow_figures.py "$work/sta_slow.log" "$work/sta_fast.log" "$reports/5_route_drc.rpt" \
  "$work/antenna.log" "$work/drc.lyrdb"
