#!/usr/bin/env python3
"""Checks of the error count that the pattern and column decks decode from the bench top's result bits.

The array is replaced by ideal Q sources that play the checkerboard reads back, so the known answers are
0 errors, 16 errors with one column stuck at one, and a large count when the run ends before the reads do.
The counts 1, 22 and 511 give every bit of the error counter a weight that a slip in decode.inc would change.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
VVP = ROOT / "build/rtl/pattern_top.vvp"


def q_levels(odd, wrong=0):
    """Q of one column over the 32 reads, its first `wrong` reads inverted."""
    points = [(0.0, 0)]
    for read, access in enumerate(list(range(16, 32)) + list(range(48, 64))):
        row, inverse = access % 16, access // 32
        word_aaaa = (row % 2) ^ inverse == 0
        level = int(word_aaaa) if odd else int(not word_aaaa)
        if read < wrong:
            level = 1 - level
        start = 32.5 + 20 * access + 2.5
        points += [(start, points[-1][1]), (start + 0.1, level)]
    return " ".join(f"{time:.1f}n {'{vdd}' if level else 0}" for time, level in points)


def deck(folder, stuck=None, wrong=None, stop="1340n"):
    """wrong maps a column to the number of its first reads that come back inverted."""
    wrong = wrong or {}
    sources = ["vstuck q_stuck 0 {vdd}"]
    for column in range(16):
        if column == stuck:
            source = "q_stuck"
        else:
            source = f"q_source{column}"
            sources.append(f"vq{column} {source} 0 pwl({q_levels(column % 2 == 1, wrong.get(column, 0))})")
        sources += [f"rq{column} {source} q{column} 1k", f"cq{column} q{column} 0 5f"]
    (folder / "pattern_top.vvp").symlink_to(VVP)
    text = f"""decode test: bit errors of the pattern top with ideal q sources
.param vdd=1.2
.csparam vdd_level={{vdd}}
.include {BENCHES}/ctrl_bridges.inc
vclock_on clock_on 0 {{vdd}}
vrst rst_s 0 pwl(0 0 10n 0 10.1n {{vdd}})
rrst rst_s rst_n 1k
crst rst_n 0 5f
{chr(10).join(sources)}
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["./pattern_top.vvp"] delay=1n
.control
set num_threads=1
tran 500p {stop}
.include {BENCHES}/decode.inc
let errors = counted + 16*(32 - reads) + 512*(1 - done)
print errors
.endc
.end
"""
    (folder / "decode.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "decode.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^errors = (\S+)", done.stdout)
    if len(found) != 1:
        raise AssertionError(f"no single errors line was printed:\n{done.stdout[-2000:]}")
    return float(found[0])


def run(name, expected, **settings):
    with tempfile.TemporaryDirectory() as folder:
        value = deck(Path(folder), **settings)
    ok = expected(value)
    print(f"{'ok' if ok else 'FAIL'} {name}: errors = {value:g}")
    return ok


if __name__ == "__main__":
    if not VVP.is_file():
        print(f"FAIL the bench top is not built ({VVP}); run make rtl")
        print("0 passed, 1 failed")
        sys.exit(1)
    results = [
        run("perfect read-back", lambda value: value == 0),
        run("column 3 stuck at one", lambda value: value == 16, stuck=3),
        run("run cut before the reads end", lambda value: value >= 512, stop="700n"),
        run("one wrong read in column 9", lambda value: value == 1, wrong={9: 1}),
        run("22 wrong reads in column 2", lambda value: value == 22, wrong={2: 22}),
        run("511 wrong bits", lambda value: value == 511, wrong={column: 32 for column in range(15)} | {15: 31}),
    ]
    print(f"{sum(results)} passed, {len(results) - sum(results)} failed")
    sys.exit(0 if all(results) else 1)
