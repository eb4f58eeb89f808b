#!/usr/bin/env bash
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -s logic_reset -o "$out/logic_reset.vvp" rtl/mpd_trim_sar.sv benches/logic_reset.sv
vvp -n "$out/logic_reset.vvp" > "$out/logic_reset.log"
grep -q '^unknowns_before_reset = 8$' "$out/logic_reset.log"
grep -E '^(reset|idle)_unknowns = [0-9]+$' "$out/logic_reset.log"
test "$(grep -cE '^(reset|idle)_unknowns = ' "$out/logic_reset.log")" -eq 2
