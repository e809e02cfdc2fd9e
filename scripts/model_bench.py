"""Model bench: block runs at the corner, the model's retention in Icarus, and the transistors' for reference."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_tables import (BlockError, capacitance, include, interpolate, merged, probe_netlist,  # noqa: E402
                          probe_slice, read_figures, read_table, refined_levels)

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
ROWS = 16
ZERO_ROW = 5
ONE_ROW = 8
OFFSET_SIGMA = 0.010
END_MARGIN = 6 * OFFSET_SIGMA


def say(text):
    print(text, file=sys.stderr, flush=True)


def deck(folder, name, parameters=""):
    """The block deck of that name with the corner's header, the cells and the probed slice, written into the run folder."""
    template = DECKS / f"{name}.sp"
    lines = template.read_text().split("\n")

    def absolute(match):
        return f"{match[1]}{(template.parent / match[2]).resolve()}"

    body = [re.sub(r"(?i)^(\.include\s+)(\S+)$", absolute, line) for line in lines[1:]]
    # the last .param wins, so the run's own values go after the deck's defaults
    control = next(index for index, line in enumerate(body) if line.strip().lower() == ".control")
    body.insert(control, parameters)
    text = "\n".join([lines[0], f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}",
                      f".include {folder / 'column_probe.spice'}", f".include {folder / 'slice.spice'}", *body])
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def failures(text):
    """Lines of an ngspice log that void its figures; a failed measure is one of them."""
    return [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted|cannot open|failed!?\s*$", line)]


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def ngspice(folder, name, parameters=""):
    path = deck(folder, name, parameters)
    log = folder / f"{name}.log"
    started = cpu_seconds()
    # stderr apart, because a note written there can land in the middle of a printed number
    with open(log, "w") as out, open(log.with_suffix(".err"), "w") as notes:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=notes)
    bad = failures(log.read_text(errors="replace") + "\n" + log.with_suffix(".err").read_text(errors="replace"))
    if done.returncode != 0 or bad:
        raise BlockError(f"{name} block run failed: {(bad or [f'exit code {done.returncode}'])[0].strip()}; see {log}")
    say(f"{name}: {cpu_seconds() - started:.1f} CPU-s")
    return log


def prepare(folder):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for name, given in (("cells.spice", netlist), ("header.spice", Path(os.environ["SIGNOFF_HEADER"]).read_text())):
        if not (folder / name).is_file() or (folder / name).read_text() != given:
            (folder / name).write_text(given)
    probe, ports, extra = probe_netlist(netlist)
    (folder / "column_probe.spice").write_text(probe)
    (folder / "slice.spice").write_text(probe_slice((ROOT / "benches" / "column_slice.inc").read_text(), ports, extra))


def capacitances(lines, grid):
    """Storage-node capacitance of the end rows and an inner row with their neighbours moving along, on the grid,
    and the coupling to one neighbour, from the csn_point lines: row, level, currents of the row and of the rows below and above."""
    found = {}
    for line in lines:
        words = line.split()
        try:
            row, level, *currents = (float(word) for word in words[1:])
        except ValueError:
            raise BlockError(f"leakage.log: unreadable line '{line}'") from None
        if len(currents) != 3 or row not in (0, 4, ROWS - 1) or not all(map(math.isfinite, currents)):
            raise BlockError(f"leakage.log: unreadable line '{line}'")
        found.setdefault(int(row), []).append((level, capacitance(1e6, [currents[0]])[0], *[abs(current) / (2 * math.pi * 1e6) for current in currents[1:]]))
    if sorted(found) != [0, 4, ROWS - 1] or len({len(points) for points in found.values()}) != 1 or len(found[0]) < 2:
        raise BlockError("leakage.log: capacitance points missing for rows 0, 4 and 15")
    couplings = [point[3] for point in found[0]] + [point[2] for point in found[ROWS - 1]]
    couplings += [value for point in found[4] for value in point[2:]]
    if min(couplings) <= 0:
        raise BlockError("leakage.log: no coupling between neighbouring storage nodes")
    tables = {}
    for name, row in (("first", 0), ("inner", 4), ("last", ROWS - 1)):
        levels = [point[0] for point in found[row]]
        own = [point[1] - point[2] - point[3] for point in found[row]]
        tables[f"c_{name}"] = [interpolate(levels, own, level) for level in grid]
    tables["coupling"] = sum(couplings) / len(couplings)
    return tables


def leakage(folder):
    log = ngspice(folder, "leakage")
    tables = {name: read_table(folder / f"leak_{name}.txt", 2) for name in ("hb", "ground", "vdd")}
    grid = [row[0] for row in tables["hb"]]
    for name, rows in tables.items():
        if [row[0] for row in rows] != grid:
            raise BlockError(f"leak_{name}.txt is not on the grid of leak_hb.txt")
    lines = [line for line in log.read_text().split("\n") if line.startswith("csn_point")]
    return {"v": grid, **capacitances(lines, grid), **read_figures(log, ["hb_v"]),
            **{name: [row[1] for row in rows] for name, rows in tables.items()}}


def reads(folder, levels, writes=True):
    if len(levels) != ROWS:
        raise BlockError(f"a read run takes {ROWS} levels, not {len(levels)}")
    log = ngspice(folder, "read", ".param " + " ".join(f"level{row}={level:.6f}" for row, level in enumerate(levels))
                  + f" writes={int(writes)}")
    found = {}
    for line in log.read_text().split("\n"):
        if line.startswith("read_point"):
            try:
                row, rbl, q, rwl_ns, sae_ns = (float(word) for word in line.split()[1:])
            except ValueError:
                raise BlockError(f"read.log: unreadable line '{line}'") from None
            if row not in range(ROWS) or not all(map(math.isfinite, (rbl, q, rwl_ns, sae_ns))):
                raise BlockError(f"read.log: unreadable line '{line}'")
            found[int(row)] = (levels[int(row)], rbl, q, rwl_ns, sae_ns)
    if sorted(found) != list(range(ROWS)):
        raise BlockError(f"read.log: reads of rows {sorted(set(range(ROWS)) - set(found))} are missing")
    log = log.rename(folder / f"read_{len(list(folder.glob('read_*.log')))}.log")
    if not writes:
        return [found[row] for row in range(ROWS)], {}
    names = [f"{datum}_{kind}_{place}" for datum in ("zero", "one") for kind in ("old", "from") for place in ("low", "middle", "high")]
    found_writes = read_figures(log, names + ["wbl_data_ns", "wbl_coupling"])
    figures = {"wbl_data_ns": found_writes["wbl_data_ns"], "wbl_coupling": found_writes["wbl_coupling"]}
    for datum in ("zero", "one"):
        pairs = sorted((found_writes[f"{datum}_old_{place}"], found_writes[f"{datum}_from_{place}"]) for place in ("low", "middle", "high"))
        figures[f"{datum}_writes"] = ([old for old, _ in pairs], [new for _, new in pairs])
    return [found[row] for row in range(ROWS)], figures


def against_trip(points, threshold, vdd):
    """The largest rbl offset from the trip point of a read that the latch decided the other way, in V.
    The latch integrates an rbl that still rises after sae, so in a read it can decide against the static trip point
    by some tens of mV; the model decides on the trip point, and a read further off than half the end margin fails."""
    against = [(value - threshold, level, q) for level, value, q, _, _ in points if (q > 0.5 * vdd) != (value < threshold)]
    for offset, level, q in against:
        if abs(offset) > END_MARGIN / 2:
            raise BlockError(f"the latch read {q:.3f} V with rbl {1e3 * offset:.1f} mV from its trip point at sn = {level:.3f} V")
    return max((offset for offset, _, _ in against), key=abs, default=0.0)


def model_retention(folder, parameters):
    (folder / "model_params.svh").write_text(include(parameters))
    binary = folder / "model_retention.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "model_retention_tb", "-o", str(binary),
                    f"-Pmodel_retention_tb.ZERO_ROW={ZERO_ROW}", f"-Pmodel_retention_tb.ONE_ROW={ONE_ROW}",
                    str(ROOT / "model" / "asaki_model.sv"), str(ROOT / "model" / "retention_tb.sv")], check=True,
                   stdout=sys.stderr)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    (folder / "model_retention.log").write_text(done.stdout)
    return read_figures(folder / "model_retention.log",
                        ["model_zero_us", "model_one_us", "model_zero_bound", "model_one_bound", "model_retention_us"])


def reference(folder, predict_us):
    """Retention of the transistors at the same corner, read until a cell has crossed, with its CPU seconds."""
    out = folder / "reference"
    out.mkdir(exist_ok=True)
    command = [sys.executable, str(ROOT / "scripts" / "retention_reference.py"), "--out", str(out), "--predict", f"{predict_us:.6g}",
               "--zero-row", str(ZERO_ROW), "--one-row", str(ONE_ROW)]
    with open(out / "reference.log", "w") as log:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=log, text=True)
    (out / "figures.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BlockError(f"the transistor reference failed; see {out / 'reference.log'}")
    figures = read_figures(out / "figures.log", ["retention_us", "retention_bracketed", "retention_row", "retention_datum", "cpu_s"])
    if figures["retention_bracketed"] != 1:
        raise BlockError(f"the transistor reference printed a bound, not a bracketed crossing; see {out}")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    prepare(folder)

    leak = leakage(folder)
    trip_figures = read_figures(ngspice(folder, "trip"), ["trip_mv", "vref_v", "decision_ns"])
    threshold = trip_figures["vref_v"] + 1e-3 * trip_figures["trip_mv"]

    # a coarse sweep of the read, then one around the margin crossings and the decision boundary
    coarse = [-0.05 + (vdd + 0.2) * row / (ROWS - 1) for row in range(ROWS)]
    first, written = reads(folder, coarse)
    xs, rbl = merged((level, point[1]) for level, point in zip(coarse, first))
    targets = [threshold + END_MARGIN, threshold, threshold - END_MARGIN]
    fine = refined_levels(xs, rbl, targets[:1], 6) + refined_levels(xs, rbl, targets[1:2], 4) + refined_levels(xs, rbl, targets[2:], 6)
    fine += [level + (xs[1] - xs[0]) / 2 for level in xs][:ROWS - len(fine)]
    second, _ = reads(folder, fine, writes=False)
    # the coarse reads see rows at low levels that clamp rbl through their read devices, so the fine reads,
    # whose rows all sit near the crossings as in a hold, replace them over their span
    span = (min(fine), max(fine))
    points = second + [point for point in first if not span[0] <= point[0] <= span[1]]
    decision_shift = against_trip(points, threshold, vdd)
    xs, rbl = merged((point[0], point[1]) for point in points)

    parameters = {
        "source": f"block runs of the model bench at {os.environ['SIGNOFF_CORNER']}, {vdd} V, {os.environ['SIGNOFF_TEMP']} C",
        "vdd": vdd, "vref": trip_figures["vref_v"], "trip": 1e-3 * trip_figures["trip_mv"],
        "rwl_ns": sum(point[3] for point in points) / len(points), "sae_ns": sum(point[4] for point in points) / len(points),
        "decision_ns": trip_figures["decision_ns"], "end_margin": END_MARGIN, "c_coupling": leak["coupling"], "hb_v": leak["hb_v"],
        "leak": leak, "read": {"v": xs, "rbl": rbl}, **written,
    }
    model = model_retention(folder, parameters)
    figures = {
        "model_retention_us": model["model_retention_us"], "model_zero_us": model["model_zero_us"],
        "model_one_us": model["model_one_us"], "model_datum": int(model["model_one_us"] < model["model_zero_us"]),
        "trip_mv": trip_figures["trip_mv"], "decision_ns": trip_figures["decision_ns"],
        "read_against_trip_mv": 1e3 * decision_shift,
        "read_delay_ns": parameters["rwl_ns"] + parameters["sae_ns"] + parameters["decision_ns"],
        "zero_from_one_v": written["zero_writes"][1][2], "zero_from_zero_v": written["zero_writes"][1][0],
        "one_from_one_v": written["one_writes"][1][2], "one_from_zero_v": written["one_writes"][1][0],
        "c_sn_ff": 1e15 * interpolate(leak["v"], leak["c_inner"], 0.5 * vdd), "c_neighbour_ff": 1e15 * leak["coupling"],
        "wbl_coupling_mv_per_v": 1e3 * written["wbl_coupling"], "hb_v": leak["hb_v"],
    }
    for level in (0.3, 0.6, 0.9, 1.2):
        for name in ("hb", "ground", "vdd"):
            figures[f"leak_{name}_pa_{round(1000 * level)}mv"] = 1e12 * interpolate(leak["v"], leak[name], level)
    for name, level in (("zero", written["zero_writes"][1][2]), ("one", written["one_writes"][1][0])):
        figures[f"rbl_{name}_mv"] = 1e3 * interpolate(xs, rbl, level)

    figures["model_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if model["model_zero_bound"] and model["model_one_bound"]:
        raise BlockError("no cell of the model crossed within its last read, so its retention is only a bound")

    transistors = reference(folder, model["model_retention_us"])
    print(f"reference_retention_us = {transistors['retention_us']:.6g}")
    print(f"reference_row = {transistors['retention_row']:.6g}")
    print(f"reference_datum = {transistors['retention_datum']:.6g}")
    print(f"reference_cpu_s = {transistors['cpu_s']:.6g}")
    error = 100 * abs(model["model_retention_us"] - transistors["retention_us"]) / transistors["retention_us"]
    print(f"bench_cpu_s = {cpu_seconds():.6g}")
    print(f"retention_error_pct = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, OSError, subprocess.CalledProcessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
