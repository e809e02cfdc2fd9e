#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${BUILD_DIR:-$root/build}/rtl
mkdir -p "$out"

# d_cosim drives the first top-level module that it finds, so name it.
build() {
    local name=$1 top=$2 driver=$3
    shift 3
    iverilog -g2012 -Wall -s "$top" "$@" -o "$out/$name.vvp" \
        "$root/rtl/asaki_ctrl.sv" "$root/benches/$driver"
}

# Clock tables for d_source, so that no clock edge reaches the analog solver (the pulse source that
# they replace cost 40 % of the time steps). A burst START:PULSES gives its rising edges at START,
# START + 5 ns and so on, each 150 ps late, where the pulse source's 100 ps ramp and the adc
# bridge's 100 ps delay put them. The guard column leads the clock by 30 ps.
clock() {
    local name=$1
    shift
    awk -v bursts="$*" 'BEGIN {
        print "* time clk guard"
        print "0 0s 0s"
        count = split(bursts, list, " ")
        for (b = 1; b <= count; b++) {
            split(list[b], part, ":")
            for (n = 0; n < part[2]; n++) {
                rise = part[1] + 0.15 + 5 * n
                printf "%.3fe-9 0s 1s\n%.3fe-9 1s 1s\n", rise - 0.03, rise
                printf "%.3fe-9 1s 0s\n%.3fe-9 0s 0s\n", rise + 2.47, rise + 2.5
            }
        }
    }' >"$out/$name.clock"
}

# free-running for the longest deck (disturb, 32 us), bursts for standby and retention
clock free 2.5:6400
clock standby 2.5:71
clock retention 2.5:71 4000:73 100000:73 1000000:73 3000000:73

# PATTERN=solid writes 0x0000 and 0xFFFF in place of the checkerboard.
case ${PATTERN:-checker} in
    checker) build pattern_top pattern_top pattern_driver.sv ;;
    solid) build pattern_top pattern_top pattern_driver.sv -P "pattern_top.SOLID=1'b1" ;;
    *) echo "PATTERN is checker or solid" >&2; exit 2 ;;
esac

# The column, retention and access decks have cells in column 0 only. The
# retention top compares column 0 by default, so its test sees the same mask.
build column_top pattern_top pattern_driver.sv -P "pattern_top.MASK=16'h0001"
build retention_top retention_top retention_driver.sv
build access_top access_top access_driver.sv -P "access_top.MASK=16'h0001"

build window_top window_top window_driver.sv

# Standby writes the checkerboard and then stays idle.
build standby_top pattern_top pattern_driver.sv -P "pattern_top.ACCESSES=16"

# Disturb writes one row and then the opposite word to another row.
build disturb_top disturb_top disturb_driver.sv
