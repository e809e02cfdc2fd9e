"""Retention of one column: the earliest hold time at which any of its 16 cells loses its read.

A cell's retention ends where its margin crosses six offset sigmas, interpolated in log time between
the two reads that bracket it, or at a wrong read that comes before that crossing. The margin is taken
from the latch's trip point in the array, V(VREF) + trip_mv.
"""

import math

from figures import MissingFigure, main, need

ROUNDS = 4
ROWS = 16
LIMIT_MV = 60.0


def stored_one(row):
    return row >= 8


def margin_mv(values, round_index, row, trip_mv):
    rbl = need(values, f"rbl_mv_{round_index}_{row}")
    trip = need(values, f"ref_mv_{round_index}_{row}") + trip_mv
    return trip - rbl if stored_one(row) else rbl - trip


def read_wrong(values, round_index, row, vdd):
    # a latch output between the bridge thresholds is no clean read
    level = need(values, f"q_v_{round_index}_{row}")
    return level < 0.7 * vdd if stored_one(row) else level > 0.3 * vdd


def cell_end(holds, margins, wrong):
    """End of one cell's retention, whether it is only a lower bound, and its wrong reads before it."""
    crossing = None
    if margins[0] < LIMIT_MV:
        crossing = 0.0
    for index in range(1, len(holds)):
        if crossing is None and margins[index] < LIMIT_MV:
            share = (margins[index - 1] - LIMIT_MV) / (margins[index - 1] - margins[index])
            low, high = math.log(holds[index - 1]), math.log(holds[index])
            crossing = math.exp(low + share * (high - low))
    errors = [hold for hold, bad in zip(holds, wrong) if bad and (crossing is None or hold < crossing)]
    if errors:
        return errors[0], False, len(errors)
    if crossing is None:
        return holds[-1], True, 0
    return crossing, False, 0


def retention(values):
    trip_mv = need(values, "trip_cs")
    vdd = need(values, "vdd_level")
    if not 0.5 < vdd < 2.0:
        raise MissingFigure(f"vdd_level = {vdd} is not a supply in volts")

    ends, wrong_total, errors = [], 0, 0
    first, last = [], []
    for row in range(ROWS):
        holds = [need(values, f"hold_us_{index}_{row}") for index in range(ROUNDS)]
        if holds[0] <= 0 or any(later <= earlier for earlier, later in zip(holds, holds[1:])):
            raise MissingFigure(f"hold times of row {row} are not positive and rising: {holds}")
        margins = [margin_mv(values, index, row, trip_mv) for index in range(ROUNDS)]
        wrong = [read_wrong(values, index, row, vdd) for index in range(ROUNDS)]
        end, bound, early = cell_end(holds, margins, wrong)
        ends.append((end, bound, row))
        wrong_total += sum(wrong)
        errors += early
        first.append(margins[0])
        last.append(margins[-1])

    # the latch outputs and the bench top's own compare must tell the same story
    counted = need(values, "wrong_reads")
    if counted != wrong_total:
        raise MissingFigure(f"the bench top counted {counted:g} wrong reads, the latch outputs show {wrong_total}")

    end, bound, row = min(ends)
    return {
        "retention_us": end,
        "retention_bound": int(bound),
        "retention_row": row,
        "errors": errors,
        "margin_first_mv": min(first),
        "margin_last_mv": min(last),
    }


if __name__ == "__main__":
    main(retention)
