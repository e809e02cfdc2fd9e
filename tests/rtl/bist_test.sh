#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${BUILD_DIR:-$root/build}/bist_test
rm -rf "$out"
mkdir -p "$out"
cd "$root"
failed=0

verdict() {
    if [ "$1" = pass ]; then
        printf 'pass  %s\n' "$2"
    else
        printf 'FAIL  %s\n' "$2"
        failed=1
    fi
}

# figure printed as "name = N", empty when missing
figure() {
    [ -f "$out/$1/bist.log" ] || return 0
    sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1/bist.log" | tail -n 1
}

# run the bench script on the product or on a planted copy of the controller
bist() {
    local name=$1 ctrl=$2
    shift 2
    mkdir -p "$out/$name"
    CTRL=$ctrl SIGNOFF_DIR=$out/$name "$@" bash scripts/bist.sh >"$out/$name/run.log" 2>&1
}

# A planted bug that no longer applies is a failure, never a silent pass.
planted() {
    copy=$out/$2.sv
    if ! patch -s -F 0 -o "$copy" rtl/asaki_ctrl.sv <"tests/rtl/$1" >"$out/$2.patch.log" 2>&1; then
        printf 'FAIL  %s does not apply\n' "$1"
        failed=1
        return 1
    fi
}

bist product rtl/asaki_ctrl.sv && code=0 || code=$?
failures=$(figure product failures)
flagged=$(figure product short_hold_flagged)
[ "$code" = 0 ] && [ "$failures" = 0 ] && [ "$flagged" = 2 ] && result=pass || result=fail
verdict $result "bist bench on the controller (failures = ${failures:-missing}, short_hold_flagged = ${flagged:-missing}, expected 0 and 2)"

# each planted bug must raise failures, and the first one must say what it saw
check_planted() {
    local patch=$1 name=$2 message=$3 what=$4
    planted "$patch" "$name" && bist "$name" "$copy"
    count=$(figure "$name" failures)
    [ -n "$count" ] && [ "$count" -gt 0 ] && grep -q "$message" "$out/$name/bist.log" && result=pass || result=fail
    verdict $result "planted: $what gives failures = ${count:-missing}, expected more than 0"
}

check_planted planted_bist_first_last.patch first_last "three stuck cells: reported 3 failing bits, first cf" \
    "TM_FIRST keeping the last failing row"
check_planted planted_bist_stress_data.patch stress_data "left on the drivers with hold open" \
    "data left on the drivers in the stress hold"
check_planted planted_bist_recover_short.patch recover_short "stress: first read" \
    "a 16-cycle wait after the stress hold"

# a stress-hold flag without reset leaves HOLD open under RST_N
if planted planted_reset_stress.patch reset_stress; then
    iverilog -g2012 -s reset_tb -o "$out/reset_stress.vvp" "$copy" benches/reset_tb.sv >"$out/reset_stress.build.log" 2>&1 &&
        vvp -n "$out/reset_stress.vvp" >"$out/reset_stress.log" 2>&1
fi
count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset_stress.log" 2>/dev/null)
[ "$count" = 2 ] && result=pass || result=fail
verdict $result "planted: stress-hold flag without reset gives unknown_outputs = ${count:-missing} (HOLD and WEN), expected 2"

# a bench that cannot run must fail
printf 'module broken (\n' >"$out/broken.sv"
bist broken "$out/broken.sv" && code=0 || code=$?
[ "$code" != 0 ] && result=pass || result=fail
verdict $result "controller that does not compile makes the script exit $code, expected non-zero"

bist silent rtl/asaki_ctrl.sv env BENCH=tests/rtl/bist_silent_tb.sv && code=0 || code=$?
[ "$code" != 0 ] && grep -q 'no failures line' "$out/silent/run.log" && result=pass || result=fail
verdict $result "bench that ends before its figures makes the script exit $code, expected non-zero"

exit $failed
