"""Figure of the hold-bias sweep (make hbsweep): long-hold retention of each code at fast, typ and slow."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from figures import MissingFigure, need  # noqa: E402
from plot_canvas import COLOURS, Axis, Plot  # noqa: E402
from retention_sweep import CODES, CORNERS, runs, table  # noqa: E402


def points(found):
    """Retention of every code at each corner, in us; a bound or a run with wrong reads is refused."""
    by_corner = {}
    for corner in CORNERS:
        for code in CODES:
            if (code, corner) not in found:
                raise MissingFigure(f"no run of code {code} at {corner}")
            values = found[(code, corner)]
            if need(values, "retention_bound") or need(values, "errors"):
                raise MissingFigure(f"code {code} at {corner} gives a bound or wrong reads, not a bracketed crossing")
            by_corner.setdefault(corner, []).append((code, need(values, "retention_us")))
    return by_corner


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/hbsweep")
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/hbsweep.png"
    try:
        found = runs(folder)
        by_corner = points(found)
        _, chosen = table(found)
    except MissingFigure as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    plot = Plot(Axis(2.5, 7.5, label="hb code", ticks=list(CODES)),
                Axis(100, 1e6, log=True, label="retention (us)"), "long-hold retention against hb code")
    for colour, corner in zip(COLOURS, CORNERS):
        plot.series(by_corner[corner], colour, corner, markers=True)
    plot.mark(chosen, "chosen code")
    plot.key(4, 96)
    plot.save(target, "scripts/plot_hbsweep.py", f"{folder} (make hbsweep)")


if __name__ == "__main__":
    main()
