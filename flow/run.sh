#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:?SIGNOFF_DIR names the run folder}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$flow_home/platforms/ihp-sg13g2

# FLOW
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES="${NUM_CORES:-1}")
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: a step of the OpenROAD flow failed" >&2; exit 1; }

results=$work/orfs/results/ihp-sg13g2/escflash_test/base
reports=$work/orfs/reports/ihp-sg13g2/escflash_test/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  test -f "$file" || { echo "flow: $file is missing" >&2; exit 1; }
done

# ROUTED DESIGN
FLOW_RESULTS=$results FLOW_REPORTS=$reports \
SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -exit -no_init -no_splash "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -40 "$work/report.log"; echo "flow: the timing and antenna report failed" >&2; exit 1; }

figure() {
  local value
  value=$(awk -v name="$1" '$1 == "figure" && $2 == name { print $3 }' "$work/report.log")
  [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || { echo "flow: no $1 in $work/report.log" >&2; exit 1; }
  echo "$value"
}

drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
antennas=$(figure antenna_nets)
slow_setup=$(figure slow_setup_ns)
slow_hold=$(figure slow_hold_ns)
fast_setup=$(figure fast_setup_ns)
fast_hold=$(figure fast_hold_ns)
slow=$(awk -v a="$slow_setup" -v b="$slow_hold" 'BEGIN { print (a < b) ? a : b }')
fast=$(awk -v a="$fast_setup" -v b="$fast_hold" 'BEGIN { print (a < b) ? a : b }')

echo "violations = $((drc + antennas))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
