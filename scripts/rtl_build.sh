#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${BUILD_DIR:-$root/build}/rtl
mkdir -p "$out"

# d_cosim drives the first top-level module that it finds, so name it.
build() {
    local name=$1 top=$2
    shift 2
    iverilog -g2012 -Wall -I "$root/benches" -s "$top" "$@" -o "$out/$name.vvp" \
        "$root/rtl/asaki_ctrl.sv" "$root/benches/access_engine.sv" "$root/benches/$top.sv"
}

# PATTERN=solid writes 0x0000 and 0xFFFF in place of the checkerboard.
case ${PATTERN:-checker} in
    checker) build pattern_top pattern_top ;;
    solid) build pattern_top pattern_top -P "pattern_top.SOLID=1'b1" ;;
    *) echo "PATTERN is checker or solid" >&2; exit 2 ;;
esac

# The column, retention and access decks have cells in column 0 only. The
# retention top compares column 0 by default, so its test sees the same mask.
# Its rounds are those of the deck's clock bursts.
build column_top pattern_top -P "pattern_top.MASK=16'h0001"
rounds=$(sed -n 's/^\.csparam retention_rounds=\([0-9][0-9]*\)$/\1/p' "$root/benches/retention_clock.inc")
[ -n "$rounds" ] || { echo "no retention_rounds in benches/retention_clock.inc" >&2; exit 1; }
build retention_top retention_top -P "retention_top.ROUNDS=$rounds"
build access_top access_top -P "access_top.MASK=16'h0001"
build victim_top victim_top -P "victim_top.MASK=16'h0001"

# The idle-gap victim runs on the whole macro and compares every column.
build victim_gap_top victim_gap_top

build window_top window_top

# Standby writes the checkerboard and then stays idle.
build standby_top pattern_top -P "pattern_top.ACCESSES=16"

# Disturb writes one row and then the opposite word to another row.
build disturb_top disturb_top

# The test-mode deck runs one test at WAIT = 1 with the stress hold.
build test_mode_top test_mode_top
