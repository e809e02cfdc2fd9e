"""Transistor retention of one column read until its cells have crossed: two cells a round, coarse and then fine."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from figures import MissingFigure, read_log  # noqa: E402
from retention_post import LIMIT_MV, margin_mv, read_wrong, retention  # noqa: E402
from retention_schedule import MAX_ROUNDS, include_text  # noqa: E402

BENCHES = ROOT / "benches"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FIRST_US = 1.0
COARSE = 2.0
MAX_PASSES = 4
FINE_STEP = 0.001


class Failed(Exception):
    pass


def inline(path, clock_text):
    """The deck's lines with its bench includes pasted in and its circuit includes left out."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
        elif match[1].startswith("../circuits/"):
            continue
        elif match[1] == "retention_clock.inc":
            lines += clock_text.splitlines()
        else:
            lines += inline(path.parent / match[1], clock_text)
    return lines


def deck_text(header, netlist, clock_text, hb_code, vvp):
    lines = inline(BENCHES / "retention.sp", clock_text)
    title = lines.pop(0)
    body = []
    for line in lines:
        if re.match(r"^\.param\s+hb_code\s*=", line):
            line = f".param hb_code={hb_code}"
        line = line.replace('sim_args=["$ROOT/build/rtl/retention_top.vvp"]', f'sim_args=["{vvp}"]')
        body.append(line)
    if f'sim_args=["{vvp}"]' not in "\n".join(body):
        raise Failed("benches/retention.sp no longer names build/rtl/retention_top.vvp in its d_cosim model")
    return "\n".join([f"{title}, two cells a round", f".include {header}", f".include {netlist}"] + body) + "\n"


def run(command, cwd, log):
    """Run one program, its output into log; returns its CPU seconds."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise Failed(f"{' '.join(command)} failed in {cwd}, see {log}")
    return usage.ru_utime + usage.ru_stime


def simulate(folder, holds, rows, setup, step):
    """One run of the bench: its values and ngspice's CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    mask = sum(1 << row for row in rows)
    vvp = folder / "retention_top.vvp"
    run(["iverilog", "-g2012", "-Wall", "-I", str(BENCHES), "-s", "retention_top", "-P", f"retention_top.ROUNDS={len(holds)}",
         "-P", f"retention_top.READ_ROWS={mask}", "-o", str(vvp),
         str(ROOT / "rtl" / "asaki_ctrl.sv"), str(BENCHES / "access_engine.sv"), str(BENCHES / "retention_top.sv")], folder, folder / "build.log")
    clock_text = include_text(holds, mask, step)
    (folder / "run.sp").write_text(deck_text(setup.header, setup.netlist, clock_text, setup.hb_code, vvp))
    seconds = run(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
    return read_log(folder / "run.log"), seconds


def crossings(values, rows):
    """First read of each cell under the limit or read wrong, as (hold before, hold at) in us; None if none."""
    rounds = int(values["retention_rounds"])
    trip_mv, vdd = values["trip_cs"], values["vdd_level"]
    found = {}
    for row in rows:
        holds = [values[f"hold_us_{index}_{row}"] for index in range(rounds)]
        for index in range(rounds):
            if margin_mv(values, index, row, trip_mv) < LIMIT_MV or read_wrong(values, index, row, vdd):
                found[row] = (holds[index - 1] if index else 0.0, holds[index])
                break
        else:
            found[row] = None
    return found


def ladder(low, high, ratio):
    """Holds from low to at least high, each ratio times the one before."""
    count = max(1, math.ceil(math.log(high / low) / math.log(ratio) - 1e-9))
    step = (high / low) ** (1.0 / count)
    return [low * step ** index for index in range(count + 1)]


def fine_holds(low, high, ratio):
    # one read well ahead of the bracket and one read beyond each end, because the crossing moves a
    # little with the number of reads before it
    holds = [low / 4] + ladder(low / ratio, high * ratio, ratio * 0.999)
    return [round(hold, 3) for hold in holds]


def coarse_holds(limit_us):
    holds = [FIRST_US]
    while holds[-1] < limit_us * (1 - 1e-9):
        holds.append(holds[-1] * COARSE)
    if len(holds) > MAX_ROUNDS:
        raise Failed(f"a coarse pass to {limit_us} us needs {len(holds)} rounds")
    return holds


def reference(setup):
    rows = [setup.zero_row, setup.one_row]
    cpu, passes, coarse_found = 0.0, 0, None

    def attempt(holds, step):
        nonlocal cpu, passes
        values, seconds = simulate(setup.out / f"pass{passes}", holds, rows, setup, step)
        cpu += seconds
        passes += 1
        return values, retention(values, setup.ratio)

    window = None
    if setup.predict:
        window = (setup.predict / setup.spread, setup.predict * setup.spread)
    while True:
        if window is None:
            values, result = attempt(coarse_holds(setup.limit), setup.step)
            coarse_found = crossings(values, rows)
            if result["errors"] or (result["retention_bound"] and result["retention_bracket"] == 0):
                return result, coarse_found, cpu, passes
            row = result["retention_row"]
            window = coarse_found[row]
            if window[0] == 0.0:
                return result, coarse_found, cpu, passes
        # at typ a step cap of 8 % of the crossing moved it 4.6 % and one of 0.6 % still 1.1 %, so the fine
        # reads run on at most 0.1 % of the bracket
        values, result = attempt(fine_holds(*window, setup.ratio), min(setup.step, FINE_STEP * window[0] * 1e-6))
        if not result["retention_bound"] or result["errors"]:
            return result, coarse_found or crossings(values, rows), cpu, passes
        if passes >= MAX_PASSES:
            return result, coarse_found or crossings(values, rows), cpu, passes
        # the crossing fell outside the fine reads: bracket it again from the reads of this pass
        found = crossings(values, rows)
        row = result["retention_row"]
        if found[row] is None:
            window = (window[1], min(window[1] * 4, setup.limit)) if window[1] < setup.limit else None
        elif found[row][0] == 0.0:
            window = None if coarse_found is None else (window[0] / 4, window[0])
        else:
            window = found[row]


def bracketed(result, ratio):
    """1 when the figure is a crossing between two reads within the ratio, not a bound or a wrong read."""
    clean = not result["retention_bound"] and not result["errors"]
    return int(clean and 1.0 < result["retention_bracket"] <= ratio)


def environment(name, fallback=None):
    value = os.environ.get(name, fallback)
    if value is None:
        raise Failed(f"{name} is not set")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="folder for the decks and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--hb-code", type=int, help="hold-bias code (default $SIGNOFF_HB_CODE, else 6)")
    parser.add_argument("--zero-row", type=int, default=5, help="row of the stored zero read")
    parser.add_argument("--one-row", type=int, default=8, help="row of the stored one read")
    parser.add_argument("--ratio", type=float, default=1.1, help="widest hold ratio of the reads around the crossing")
    parser.add_argument("--predict", type=float, help="expected retention in us; the fine reads go there first")
    parser.add_argument("--spread", type=float, default=1.5, help="factor either side of the prediction")
    parser.add_argument("--limit", type=float, default=1e6, help="last coarse read in us")
    parser.add_argument("--step", type=float, default=1e-3,
                        help="largest time step in s; the fine reads run on at most 0.1 %% of the crossing")
    args = parser.parse_args()
    try:
        args.out = (args.out or Path(environment("SIGNOFF_DIR"))).resolve()
        args.header = environment("SIGNOFF_HEADER")
        args.netlist = environment("SIGNOFF_NETLIST")
        args.hb_code = args.hb_code if args.hb_code is not None else int(float(environment("SIGNOFF_HB_CODE", "6")))
        if not (0 <= args.zero_row < 8 and 8 <= args.one_row < 16 and 0 <= args.hb_code < 8):
            raise Failed("the zero row is 0 to 7, the one row 8 to 15 and the code 0 to 7")
        if not 1.0 < args.ratio <= 1.25:
            raise Failed("the ratio lies above 1 and at most 1.25")
        result, found, cpu, passes = reference(args)
    except (Failed, MissingFigure, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    figures = dict(result, retention_bracketed=bracketed(result, args.ratio), passes=passes, cpu_s=cpu)
    for row, label in ((args.zero_row, "zero"), (args.one_row, "one")):
        figures[f"crossed_{label}"] = int(found[row] is not None)
        figures[f"crossing_{label}_us"] = found[row][1] if found[row] else args.limit
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
