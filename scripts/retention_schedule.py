"""Clock bursts of a retention run: the clock_on source, the number of rounds and the rows that they read."""

import argparse
import sys

# a round starts 1 ns after a clock period ends, and the clock rises 1.65 ns later
PERIOD_PS = 5000
WRITE_END_PS = 356000
START_PS = 1000
FIRST_RISE_PS = 1650
LAST_FALL_PS = 850
RAMP_PS = 1
CALL_PS = 2000
RATE_HZ = 200e6
STOPPED_HZ = 1e-9
TAIL_PS = 14000
TAIL_SHARE = 2e-5
MAX_ROUNDS = 63
STEP_S = 10e-6

# ci bench at fast and typ: one early round, then fine reads around the crossing at fast
CI_HOLDS_US = (250.0, 1000.0, 1240.0, 1540.0, 1910.0)


def burst_ps(rows):
    return (9 + 4 * rows) * PERIOD_PS


def round_starts(holds_us, rows):
    """Start of each read round in ps, on the grid, at the hold asked for."""
    if not holds_us:
        raise ValueError("a retention run needs at least one read round")
    if len(holds_us) > MAX_ROUNDS:
        raise ValueError(f"{len(holds_us)} rounds, the bench top counts at most {MAX_ROUNDS}")
    starts, end = [], WRITE_END_PS
    for hold in holds_us:
        start = START_PS + PERIOD_PS * round(hold * 1e6 / PERIOD_PS)
        if start < end + 2 * PERIOD_PS:
            raise ValueError(f"the round at {hold} us starts before the burst ahead of it has ended")
        starts.append(start)
        end = start + burst_ps(rows)
    return starts


def hold_level(stop_ps, start_ps):
    """clock_on over vdd between two bursts: the oscillators' half period then ends on the first edge after the hold."""
    half = (start_ps + FIRST_RISE_PS - (stop_ps - LAST_FALL_PS)) * 1e-12
    frequency = 1.0 / (2.0 * half)
    return 0.5 * (frequency - STOPPED_HZ) / (RATE_HZ - STOPPED_HZ)


def ns(picoseconds):
    return f"{picoseconds / 1000:.3f}".rstrip("0").rstrip(".") + "n"


def clock_source(holds_us, rows):
    """The clock_on pwl and the control-section parameters of the reads."""
    starts = round_starts(holds_us, rows)
    ends = [start + burst_ps(rows) for start in starts]
    points = [("0", "{vdd}"), (ns(WRITE_END_PS), "{vdd}")]
    stops = [WRITE_END_PS] + ends[:-1]
    for stop, start, end in zip(stops, starts, ends):
        level = f"{{vdd*{hold_level(stop, start)!r}}}"
        points += [(ns(stop + RAMP_PS), level), (ns(start), level), (ns(start + RAMP_PS), "{vdd}")]
        # the oscillators are called here, a cycle before their first fall after the hold
        points.append((ns(start + FIRST_RISE_PS + CALL_PS), "{vdd}"))
        points.append((ns(end), "{vdd}"))
    points.append((ns(ends[-1] + RAMP_PS), "0"))
    lines = ["vclock_on clock_on 0 pwl("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time} {value}" for time, value in points[index:index + 4]))
    lines[-1] += ")"
    return lines


def include_text(holds_us, read_rows=0xFFFF, step=STEP_S):
    if not 0 < read_rows <= 0xFFFF:
        raise ValueError(f"read rows {read_rows:#x} name no row of the column")
    rows = bin(read_rows).count("1")
    # ngspice drops the last events of a run that come within about a millionth of its end, so the run
    # goes on a little after the last burst
    end = round_starts(holds_us, rows)[-1] + burst_ps(rows)
    stop = end + TAIL_PS + round(end * TAIL_SHARE)
    lines = ["* clock bursts of the retention reads, written by scripts/retention_schedule.py",
             f"* read holds (us): {' '.join(f'{hold:g}' for hold in holds_us)}"]
    lines += clock_source(holds_us, rows)
    lines += [f".csparam retention_rounds={len(holds_us)}",
              f".csparam retention_rows={read_rows}",
              f".csparam retention_stop={stop * 1e-12!r}",
              f".csparam retention_step={step!r}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--holds", help="read holds in us, comma separated (default: the ci bench's)")
    parser.add_argument("--rows", default="0xffff", help="rows read in every round, as a bit mask")
    args = parser.parse_args()
    holds = [float(value) for value in args.holds.split(",")] if args.holds else list(CI_HOLDS_US)
    try:
        sys.stdout.write(include_text(holds, int(args.rows, 0)))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
