#!/usr/bin/env python3
"""Standby bench: the array after a checkerboard write and the routed controller idle, each in its own run."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The column and its wire come extracted from signoff's netlist, so the decks' schematic copies are left out.
SCHEMATIC_ONLY = {"../circuits/column.sp", "../circuits/column_wire.sp"}
INCLUDE = re.compile(r"(?i)^\.include\s+(\S+)\s*$")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class Failed(Exception):
    pass


def deck_text(name, header, netlist, root, extra=()):
    """The bench deck with the corner's header and cells, its includes made absolute and $ROOT filled in."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match[1] in SCHEMATIC_ONLY:
            continue
        if match:
            line = f".include {(BENCHES / match[1]).resolve()}"
        body.append(line.replace("$ROOT", str(root)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *body]) + "\n"


def figures(text, wanted):
    """The named figures of an ngspice log, each a finite number; a measure and its print must agree."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in wanted:
            try:
                value = float(match[2])
            except ValueError:
                raise Failed(f"unreadable value of {match[1]}: '{match[2]}'") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise Failed(f"{match[1]} is not a finite number")
            if match[1] in found and found[match[1]] != value:
                raise Failed(f"{match[1]} printed twice with different values")
            found[match[1]] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise Failed(f"no {', '.join(missing)} in the log")
    return found


def failures(text):
    return [line for line in text.splitlines() if re.search(r"(?i)^\s*error\b|timestep too small|aborted|cannot open", line)]


def ngspice(folder, name, text, wanted):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    bad = failures(content)
    if done.returncode != 0 or bad:
        raise Failed(f"{name} failed: {(bad or [f'exit code {done.returncode}'])[0].strip()}; see {log}")
    return figures(content, wanted)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        kit = Path(os.environ["PDK_ROOT"]) / STANDARD_CELLS
        if not kit.is_file():
            raise Failed(f"no standard-cell netlist at {kit}")
        if not (ROOT / "build" / "netlist" / "asaki_ctrl.spice").is_file():
            raise Failed("no routed controller netlist in build/netlist; run make flow")
        array = ngspice(folder, "standby_array", deck_text("standby_array", header, netlist, ROOT),
                        ["busy_at_stop", "right_bits", "hb_drift_mv", "array_power_uw"])
        controller = ngspice(folder, "standby_controller",
                             deck_text("standby_controller", header, netlist, ROOT, [f".include {kit}"]),
                             ["idle", "ctrl_power_uw"])
    except (KeyError, ValueError, Failed, OSError) as problem:
        print(f"standby: {problem}", file=sys.stderr)
        return 1

    if array["right_bits"] != 32 or array["busy_at_stop"] > 0.5 * vdd:
        print("standby: the array run did not write the checkerboard and stop with busy low", file=sys.stderr)
        return 1
    if controller["idle"] != 1:
        print("standby: the controller run did not come out of reset idle", file=sys.stderr)
        return 1
    print(f"array_power_uw = {array['array_power_uw']:.6g}")
    print(f"ctrl_power_uw = {controller['ctrl_power_uw']:.6g}")
    print(f"hb_drift_mv = {array['hb_drift_mv']:.6g}")
    print(f"power_uw = {array['array_power_uw'] + controller['ctrl_power_uw']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
