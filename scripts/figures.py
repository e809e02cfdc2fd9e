"""Figures that a bench deck printed, as name = number lines of its ngspice log."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MissingFigure(Exception):
    pass


def read_log(path=None):
    path = Path(path or Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    if not path.is_file():
        raise MissingFigure(f"no log at {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                values[match[1].lower()] = math.nan
    return values


def need(values, name):
    value = values.get(name.lower())
    if value is None or not math.isfinite(value):
        raise MissingFigure(f"{name} was not printed as a finite number")
    return value


def main(compute):
    try:
        for name, value in compute(read_log(sys.argv[1] if len(sys.argv) > 1 else None)).items():
            print(f"{name} = {value:.6g}")
    except MissingFigure as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
