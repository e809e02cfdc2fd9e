#!/usr/bin/env python3
"""Checks of the trip bench's choice of the worst background and of the shift from the other latches.

The choice is the control block at the end of benches/trip.sp, run here on known boundaries in a tiny deck.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(os.environ.get("PROJECT_ROOT", Path(__file__).resolve().parents[2]))
BENCH = (ROOT / "benches/trip.sp").read_text()
START = "* worst background, and the shift that the other latches cause"


def pick(ones, zeros, alternating, idle, cases=4):
    """trip_mv and others_shift_mv that the bench prints for these four boundaries.

    With three cases, the run that make trip adds is left out and others_shift_mv comes back as None.
    """
    found = re.search(re.escape(START) + r"\n(.*?)\n\.endc", BENCH, re.S)
    assert found, "the trip bench has no block that picks the worst background"
    control = "\n".join([
        ".control",
        f"let trip_ones = {ones}",
        f"let trip_zeros = {zeros}",
        f"let trip_alternating = {alternating}",
        f"let trip_idle = {idle}",
        f"let cases = {cases}",
        found.group(1),
        ".endc",
    ])
    deck = f"trip pick\nv1 a 0 1\nr1 a 0 1k\n{control}\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    values = {"others_shift_mv": None}
    for name in ("trip_mv", "others_shift_mv"):
        printed = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if name == "others_shift_mv" and cases <= 3:
            assert not printed, "others_shift_mv printed without the idle case"
            continue
        assert len(printed) == 1, f"{name} printed {len(printed)} times"
        try:
            values[name] = float(printed[0])
        except ValueError:
            raise AssertionError(f"{name} printed {printed[0]!r}, not a number") from None
    return values["trip_mv"], values["others_shift_mv"]


def check_worst_is_signed():
    assert pick(1, -3, 2, 0.5) == (-3, -3.5), "a negative worst background lost its sign"
    assert pick(-1, 3, 2, 0.5) == (3, 2.5), "a positive worst background lost its sign"


def check_both_orders():
    assert pick(-4, 1, 2, 0) == (-4, -4), "the worst background read first was missed"
    assert pick(1, 2, -4, 0) == (-4, -4), "the worst background read last was missed"


def check_shift_against_idle():
    trip, shift = pick(5, 4.5, 4.8, 4)
    assert (trip, shift) == (5, 1), f"the shift from the idle boundary reads {shift} with a trip of {trip}"


def check_without_idle_case():
    assert pick(1, -3, 2, 0.5, cases=3) == (-3, None), "without the idle case the pick changed"


def check_switch_reaches_victim_rbl():
    victim = re.search(r"(?m)^(X\w+) (?:[^\n]*\n\+)*[^\n]* column$", BENCH)
    assert victim, "the trip bench has no column instance"
    inner = f"{victim.group(1).lower()}.rbl"
    switch = re.search(r"(?m)^XSWITCH0 (\S+) ", BENCH)
    assert switch and switch.group(1).lower() == inner, f"the preset switch is not on {inner}"
    probes = re.findall(r"find v\(([^)]*)\)", BENCH)
    assert probes and all(probe.lower() == inner for probe in probes), f"the bisection reads {set(probes)}, not {inner}"
    column = (ROOT / "circuits/column.sp").read_text()
    ports = re.search(r"(?ms)^\.subckt column (.*?)\n(?!\+)", column).group(1).replace("+", " ").split()
    assert "RBL" not in ports, "rbl is a port of the column, so its flattened name no longer exists"
    assert re.search(r"(?m)^XSA SAE RBL ", column), "the column's latch is not on rbl"


def check_garbled_block_fails():
    try:
        pick("x", -3, 2, 0.5)
    except AssertionError:
        return
    raise AssertionError("a garbled boundary still gave a trip point")


CHECKS = [check_worst_is_signed, check_both_orders, check_shift_against_idle, check_without_idle_case,
          check_switch_reaches_victim_rbl, check_garbled_block_fails]

if __name__ == "__main__":
    passed = failed = 0
    for check in CHECKS:
        try:
            check()
            passed += 1
            print(f"ok {check.__name__}")
        except AssertionError as error:
            failed += 1
            print(f"FAIL {check.__name__}: {error}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
