#!/bin/bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
rtl=${1:-$here}
table=${2:-$here/../tests/cases/replica_frequency.txt}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# the bench goes first so that its timescale also covers the design files
iverilog -g2012 -o "$work/tb_kf_tune.vvp" \
  "$rtl/tb_kf_tune.sv" "$rtl/kf_replica_model.sv" "$rtl/kf_clock_gate.sv" "$rtl/kf_tune.sv" || exit 2

vvp -n "$work/tb_kf_tune.vvp" "+table=$table" | tee "$work/bench.log"
[ "${PIPESTATUS[0]}" -eq 0 ] || exit 3

grep -Eq '^failures = [0-9]+$' "$work/bench.log" || exit 4
