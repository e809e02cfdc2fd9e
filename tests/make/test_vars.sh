#!/usr/bin/env bash
# Every bad make variable must stop its target with its name, before anything is built or simulated.
set -uo pipefail
cd "$(dirname "$0")/../.."

passed=0
failed=0

refused() {
    local expect=$1
    shift
    local output
    if output=$(make --no-print-directory "$@" 2>&1); then
        echo "FAIL make $* ran"
        failed=$((failed + 1))
    elif ! grep -q "$expect" <<<"$output" || grep -Eq "signoff|klayout|rtl_build|iverilog" <<<"$output"; then
        echo "FAIL make $* stopped without naming $expect, or after a build or simulation started"
        echo "$output" | tail -n 3 | sed 's/^/      /'
        failed=$((failed + 1))
    else
        echo "ok make $*"
        passed=$((passed + 1))
    fi
}

accepted() {
    if python3 scripts/check_var.py "$@"; then
        echo "ok $* accepted"
        passed=$((passed + 1))
    else
        echo "FAIL $* refused"
        failed=$((failed + 1))
    fi
}

accepted whole HB 0 0 7
accepted whole HB 7 0 7
accepted range VDD 1.08 1.08 1.32
accepted range T -40 -40 85
accepted choice CORNER sf "tt ss ff sf fs typ slow fast"

refused "HB=9" retention HB=9
refused "HB=-1" retention HB=-1
refused "HB='6.5'" retention HB=6.5
refused "VDD=2.4" retention VDD=2.4
refused "VDD=1.0" retention VDD=1.0
refused "VDD='1,2'" retention VDD=1,2
refused "T=125" retention T=125
refused "T=-55" retention T=-55
refused "CORNER='xx'" retention CORNER=xx
refused "PATTERN='stripes'" typ PATTERN=stripes
refused "SEEDS=0" corners SEEDS=0
refused "SEEDS='ten'" corners SEEDS=ten
refused "JOBS=0" retention JOBS=0

refused "JOBS=0" ioff JOBS=0
refused "JOBS=0" pex JOBS=0
refused "JOBS='two'" model JOBS=two

# a corner given alone runs at its own supply and temperature
runs() {
    local expect=$1
    shift
    local output
    if output=$(make --no-print-directory -n "$@" 2>&1) && grep -q -- "$expect" <<<"$output"; then
        echo "ok make $* runs $expect"
        passed=$((passed + 1))
    else
        echo "FAIL make $* does not run $expect"
        echo "$output" | tail -n 3 | sed 's/^/      /'
        failed=$((failed + 1))
    fi
}

runs "--corner slow --samples 0 --at vdd=1.08 --at temp=-40 *$" retention CORNER=ss
runs "--corner typ --samples 0 --at vdd=1.2 --at temp=27 *$" retention CORNER=tt
runs "--corner fast --samples 0 --at vdd=1.32 --at temp=85 *$" retention
runs "--corner fs --samples 0 --at vdd=1.32 --at temp=-40 --at hb_code=5" retention CORNER=fs VDD=1.32 HB=5

# a bench target on a tree with no drawn column draws it first
runs "make --no-print-directory column" typ DRAWN=build/make_test/none.spice

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
