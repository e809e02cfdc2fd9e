"""Table of the hold-bias sweep (make hbsweep): retention for each code and corner, and the code to choose."""

import re
import sys
from pathlib import Path

from figures import MissingFigure, need, read_log

CORNERS = ("fast", "typ", "slow")
CODES = (3, 4, 5, 6, 7)
FOLDER = re.compile(r"^(\w+?)_hb_code_(\d+)(\.0)?$")


def runs(folder):
    """Figures of every run under folder, by (code, corner)."""
    found = {}
    for path in sorted((folder / "spec" / "retention_long").glob("*/command.log")):
        match = FOLDER.match(path.parent.name)
        if match:
            found[(int(match[2]), match[1])] = read_log(path)
    return found


def microseconds(value):
    return f"{value:.0f} us" if value >= 1000 else f"{value:.4g} us"


def entry(values):
    retention = need(values, "retention_us")
    datum = "one" if need(values, "retention_datum") else "zero"
    cell = f"({datum}, row {need(values, 'retention_row'):.0f})"
    if need(values, "retention_bound"):
        if retention == 0:
            return retention, f"lost by the first read {cell}"
        return retention, f"at least {microseconds(retention)} {cell}"
    return retention, f"{microseconds(retention)}, bracket {need(values, 'retention_bracket'):.3f} {cell}"


def table(found, corners=CORNERS, codes=CODES):
    lines = ["| code | " + " | ".join(corners) + " | worst |", "|---" * (len(corners) + 2) + "|"]
    worst = {}
    for code in codes:
        cells = []
        for corner in corners:
            if (code, corner) not in found:
                raise MissingFigure(f"no run of code {code} at {corner}")
            retention, text = entry(found[(code, corner)])
            if need(found[(code, corner)], "errors"):
                text += ", wrong reads before the crossing"
            cells.append(text)
            worst[code] = min(worst.get(code, retention), retention)
        lines.append(f"| {code} | " + " | ".join(cells) + f" | {microseconds(worst[code])} |")
    chosen = max(codes, key=lambda code: worst[code])
    return "\n".join(lines), chosen


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/hbsweep")
    try:
        text, chosen = table(runs(folder))
    except MissingFigure as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(text)
    print(f"chosen_code = {chosen}")


if __name__ == "__main__":
    main()
