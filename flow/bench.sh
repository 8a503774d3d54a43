#!/usr/bin/env bash
set -euo pipefail

# times and counts what make flow routed, so the flow runs once for each build
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
export FLOW_ROOT=$root
export FLOW_RESULTS=$work/results/sky130hd/kf_tune/base
reports=$work/reports/sky130hd/kf_tune/base
metrics=$work/logs/sky130hd/kf_tune/base/5_2_route.json
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
out=${SIGNOFF_DIR:-$work/bench}
mkdir -p "$out"

for file in "$FLOW_RESULTS"/6_final.{v,spef,odb} "$reports/5_route_drc.rpt" "$metrics"; do
  if [ ! -f "$file" ]; then
    echo "missing $file, run make flow" >&2
    exit 1
  fi
done

figure() {
  local value
  value=$(sed -n "s/^$1 = \([-0-9.]*\)\$/\1/p" "$2" | tail -1)
  if [ -z "$value" ]; then
    echo "no $1 in $2" >&2
    exit 1
  fi
  echo "$value"
}

# setup at the slow corner, hold at the fast one, one corner loaded at a time
FLOW_CHECK=max FLOW_LIBERTY=$libraries/sky130_fd_sc_hd__ss_100C_1v60.lib \
  sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$out/slow.log" 2>&1
FLOW_CHECK=min FLOW_LIBERTY=$libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$out/fast.log" 2>&1
openroad -no_init -no_splash -exit "$root/flow/antennas.tcl" > "$out/antennas.log" 2>&1

setup=$(figure slack_ns "$out/slow.log")
hold=$(figure slack_ns "$out/fast.log")
slow=$(figure electrical_violations "$out/slow.log")
fast=$(figure electrical_violations "$out/fast.log")
electrical=$(( slow + fast ))
antennas=$(figure antenna_violations "$out/antennas.log")
# the router's report holds a line for each marker left, and is empty when none is, so its own count must agree
drc=$(grep -ci "violation type" "$reports/5_route_drc.rpt" || true)
routed=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$metrics")
if [ "$drc" != "$routed" ]; then
  echo "the router's report holds $drc markers and its metrics $routed" >&2
  exit 1
fi

echo "drc_violations = $drc"
echo "antenna_violations = $antennas"
echo "electrical_violations = $electrical"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc + antennas + electrical ))"
