#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${BUILD_DIR:-$root/build}/rtl_test
rm -rf "$out"
mkdir -p "$out"
cd "$root"

ctrl=rtl/asaki_ctrl.sv
engine=benches/access_engine.sv
driver=benches/pattern_top.sv
model=tests/rtl/array_model.sv
bench_case=tests/rtl/bench_case.sv
failed=0

# compile and run one bench, keeping its log
simulate() {
    local name=$1 top=$2
    shift 2
    if ! iverilog -g2012 -Wall -I benches -s "$top" -o "$out/$name.vvp" "$@" >"$out/$name.build.log" 2>&1; then
        cat "$out/$name.build.log"
        return 1
    fi
    vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 || true
}

# figure printed as "name = N", empty when missing
figure() {
    [ -f "$out/$1.log" ] || return 0
    sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log" | tail -n 1
}

# A planted bug that no longer applies is a failure, never a silent pass.
planted() {
    copy=$out/$3
    if ! patch -s -F 0 -o "$copy" "$2" <"tests/rtl/$1" >"$out/$1.log" 2>&1; then
        printf 'FAIL  %s does not apply\n' "$1"
        failed=1
        return 1
    fi
}

verdict() {
    if [ "$1" = pass ]; then
        printf 'pass  %s\n' "$2"
    else
        printf 'FAIL  %s\n' "$2"
        failed=1
    fi
}

# bench top log that must end with failures = 0, with its case lines
outcome() {
    local count
    count=$(figure "$1" failures)
    [ "$count" = 0 ] && result=pass || result=fail
    verdict $result "$2 (failures = ${count:-missing})"
    [ -f "$out/$1.log" ] && grep -E '^FAIL|errors = ' "$out/$1.log" | sed 's/^/      /' || true
}

# top-level module of a compiled bench
root_scope() {
    sed -n 's/^S_[0-9a-fx]* \.scope module, "\([a-z_]*\)" "[a-z_]*" [0-9]* [0-9]*;$/\1/p' "$1"
}

# controller sequence
simulate ctrl ctrl_tb "$ctrl" "$model" tests/rtl/ctrl_tb.sv || true
count=$(figure ctrl failures)
[ "$count" = 0 ] && ! grep -q '^FAIL' "$out/ctrl.log" && result=pass || result=fail
verdict $result "controller sequence (failures = ${count:-missing})"

# pattern checker, checkerboard and then solid
simulate pattern pattern_tb "$ctrl" "$engine" "$driver" "$model" tests/rtl/pattern_tb.sv || true
count=$(figure pattern failures)
[ "$count" = 0 ] && grep -q '^pattern: checkerboard' "$out/pattern.log" && result=pass || result=fail
verdict $result "pattern checker, checkerboard (failures = ${count:-missing})"
grep -E 'errors = ' "$out/pattern.log" | sed 's/^/      /' || true

vvp -n "$out/pattern.vvp" +solid >"$out/pattern_solid.log" 2>&1 || true
count=$(figure pattern_solid failures)
[ "$count" = 0 ] && grep -q '^pattern: solid' "$out/pattern_solid.log" && result=pass || result=fail
verdict $result "pattern checker, solid (failures = ${count:-missing})"
grep -E 'errors = ' "$out/pattern_solid.log" | sed 's/^/      /' || true

# reset bench on the product
simulate reset reset_tb "$ctrl" benches/reset_tb.sv || true
count=$(figure reset unknown_outputs)
[ "$count" = 0 ] && result=pass || result=fail
verdict $result "reset (unknown_outputs = ${count:-missing})"

# Each planted bug must be caught. The exact counts show that the check
# counts bits, not just notices them.
planted planted_dout_reset.patch "$ctrl" dout_reset.sv &&
simulate reset_dout reset_tb "$copy" benches/reset_tb.sv || true
count=$(figure reset_dout unknown_outputs)
[ "$count" = 16 ] && result=pass || result=fail
verdict $result "planted: DOUT without reset gives unknown_outputs = ${count:-missing}, expected 16"

planted planted_wen_reset.patch "$ctrl" wen_reset.sv &&
simulate reset_wen reset_tb "$copy" benches/reset_tb.sv || true
count=$(figure reset_wen unknown_outputs)
[ "$count" = 2 ] && result=pass || result=fail
verdict $result "planted: WEN without reset gives unknown_outputs = ${count:-missing}, expected 2"

planted planted_hold_early.patch "$ctrl" hold_early.sv &&
simulate ctrl_hold ctrl_tb "$copy" "$model" tests/rtl/ctrl_tb.sv || true
count=$(figure ctrl_hold failures)
[ -n "$count" ] && [ "$count" -gt 0 ] && grep -q 'wen or hold moved while a write word line was selected' "$out/ctrl_hold.log" \
    && result=pass || result=fail
verdict $result "planted: HOLD closing under the word line gives failures = ${count:-missing}, expected more than 0"

planted planted_compare_x.patch "$engine" compare_x.sv &&
simulate pattern_x pattern_tb "$ctrl" "$copy" "$driver" "$model" tests/rtl/pattern_tb.sv || true
count=$(figure pattern_x failures)
[ -n "$count" ] && [ "$count" -gt 0 ] && result=pass || result=fail
verdict $result "planted: x and z compared as equal gives failures = ${count:-missing}, expected more than 0"

# bench tops as the decks load them
result=pass
BUILD_DIR=$out/build bash scripts/rtl_build.sh >"$out/build.log" 2>&1 || result=fail
for top in pattern_top:pattern_top column_top:pattern_top window_top:window_top \
    retention_top:retention_top access_top:access_top victim_top:victim_top victim_gap_top:victim_gap_top \
    disturb_top:disturb_top test_mode_top:test_mode_top; do
    vvp_file=$out/build/rtl/${top%%:*}.vvp
    [ -f "$vvp_file" ] && [ "$(root_scope "$vvp_file")" = "${top##*:}" ] || result=fail
done
for top in column_top retention_top access_top victim_top; do
    grep -q '"MASK" .*C4<0000000000000001>;$' "$out/build/rtl/$top.vvp" 2>/dev/null || result=fail
done
rounds=$(sed -n 's/^\.csparam retention_rounds=\([0-9][0-9]*\)$/\1/p' benches/retention_clock.inc)
built=$(sed -n 's/^.*"ROUNDS" .*C4<\([01]*\)>;$/\1/p' "$out/build/rtl/retention_top.vvp" 2>/dev/null)
[ -n "$rounds" ] && [ -n "$built" ] && [ "$((2#$built))" = "$rounds" ] || result=fail
verdict $result "build of the nine bench tops, the column, retention, access and victim tops with MASK = 16'h0001, retention rounds as its deck's clock"

# column top, column 0 compared
simulate column column_tb "$ctrl" "$engine" "$driver" "$model" "$bench_case" tests/rtl/column_tb.sv || true
outcome column "column top"

# window top, reset in cycle 2 of the write of 0x0000 to row 2
simulate window window_tb "$ctrl" "$engine" benches/window_top.sv "$model" "$bench_case" tests/rtl/window_tb.sv || true
outcome window "window top, rst_n low for three cycles"
vvp -n "$out/window.vvp" +short >"$out/window_short.log" 2>&1 || true
outcome window_short "window top, rst_n low inside one cycle"

# retention top on a gated clock
simulate retention retention_tb "$ctrl" "$engine" benches/retention_top.sv "$model" "$bench_case" tests/rtl/retention_tb.sv || true
outcome retention "retention top, exact bursts"
vvp -n "$out/retention.vvp" +extra >"$out/retention_extra.log" 2>&1 || true
outcome retention_extra "retention top, 8 extra edges over the run"
vvp -n "$out/retention.vvp" +reset_hold >"$out/retention_reset.log" 2>&1 || true
outcome retention_reset "retention top, rst_n low over every stop, 8 extra edges in every burst"
simulate retention_pair retention_pair_tb "$ctrl" "$engine" benches/retention_top.sv "$model" tests/rtl/retention_tb.sv || true
outcome retention_pair "retention top, two rows a round"

# access top
simulate access access_tb "$ctrl" "$engine" benches/access_top.sv "$model" "$bench_case" tests/rtl/access_tb.sv || true
outcome access "access top"

# victim top
simulate victim victim_tb "$ctrl" "$engine" benches/victim_top.sv "$model" "$bench_case" tests/rtl/victim_tb.sv || true
outcome victim "victim top"

# victim top with the idle gap, every column compared
simulate victim_gap victim_gap_tb "$ctrl" "$engine" benches/victim_gap_top.sv "$model" "$bench_case" tests/rtl/victim_gap_tb.sv || true
outcome victim_gap "victim gap top"

# disturb top, bit 0 of row 0 flipping after a set number of opposite writes
simulate disturb disturb_tb "$ctrl" "$engine" benches/disturb_top.sv "$model" tests/rtl/disturb_tb.sv || true
outcome disturb "disturb top"

# planted bugs in the bench tops
planted planted_column_unmasked.patch "$driver" column_unmasked.sv &&
simulate column_unmasked column_tb "$ctrl" "$engine" "$copy" "$model" "$bench_case" tests/rtl/column_tb.sv || true
count=$(figure column_unmasked failures)
[ "$count" = 4 ] && result=pass || result=fail
verdict $result "planted: compare without the mask gives failures = ${count:-missing}, expected 4"

planted planted_window_rewind.patch "$engine" window_rewind.sv &&
simulate window_rewind window_tb "$ctrl" "$copy" benches/window_top.sv "$model" "$bench_case" tests/rtl/window_tb.sv || true
count=$(figure window_rewind failures)
[ -n "$count" ] && [ "$count" -gt 0 ] && result=pass || result=fail
verdict $result "planted: window sequence rewound by rst_n gives failures = ${count:-missing}, expected more than 0"

planted planted_retention_no_wait.patch benches/retention_top.sv retention_no_wait.sv &&
simulate retention_no_wait retention_tb "$ctrl" "$engine" "$copy" "$model" "$bench_case" tests/rtl/retention_tb.sv || true
count=$(figure retention_no_wait failures)
[ -n "$count" ] && [ "$count" -gt 0 ] && result=pass || result=fail
verdict $result "planted: pairs without the idle wait give failures = ${count:-missing}, expected more than 0"

planted planted_victim_gap_none.patch benches/victim_gap_top.sv victim_gap_none.sv &&
simulate victim_gap_none victim_gap_tb "$ctrl" "$engine" "$copy" "$model" "$bench_case" tests/rtl/victim_gap_tb.sv || true
count=$(figure victim_gap_none failures)
[ -n "$count" ] && [ "$count" -gt 0 ] && result=pass || result=fail
verdict $result "planted: victim written without the idle gap gives failures = ${count:-missing}, expected more than 0"

exit $failed
