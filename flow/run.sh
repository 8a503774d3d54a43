#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

# from the work folder, since the stock flow drops scratch files in its current folder
# one step at a time, since the stock flow's steps race under a parent make's jobs
cd "$work"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" \
  finish

# routed netlist on the kit's transistor models, for the sleep bench
FLOW_WORK=$work FLOW_RESULTS=$work/results/sky130hd/kf_tune/base \
  openroad -no_init -no_splash -exit "$root/flow/netlist.tcl" > "$work/netlist.log" 2>&1
cd "$root"
python3 -m kanfilt.routed "$work/kf_tune.routed.v" --out "$work/kf_tune.spice"
