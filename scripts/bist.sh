#!/usr/bin/env bash
set -euo pipefail

# CTRL and BENCH name other sources of the controller and of the bench, for the tests of the bench.
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/bist}
ctrl=${CTRL:-$root/rtl/asaki_ctrl.sv}
bench=${BENCH:-$root/model/bist_tb.sv}
mkdir -p "$out"

iverilog -g2012 -Wall -I "$root/model" -s bist_tb -o "$out/bist.vvp" \
    "$ctrl" "$root/model/asaki_model.sv" "$bench"
vvp -n "$out/bist.vvp" | tee "$out/bist.log"

# a run that ended before its figures is a failure
for name in failures short_hold_flagged; do
    grep -Eq "^$name = [0-9]+\$" "$out/bist.log" || { echo "bist: no $name line" >&2; exit 1; }
done
