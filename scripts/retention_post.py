"""Retention of one column: the earliest hold time at which any cell read loses its 60 mV margin."""

import math

from figures import MissingFigure, main, need

ROWS = 16
MAX_ROUNDS = 63
LIMIT_MV = 60.0
RATIO = 1.25


def stored_one(row):
    return row >= 8


def margin_mv(values, round_index, row, trip_mv):
    # the margin is taken from the latch's trip point in the array, V(VREF) + trip_mv
    rbl = need(values, f"rbl_mv_{round_index}_{row}")
    trip = need(values, f"ref_mv_{round_index}_{row}") + trip_mv
    return trip - rbl if stored_one(row) else rbl - trip


def read_wrong(values, round_index, row, vdd):
    # a latch output between the bridge thresholds is no clean read
    level = need(values, f"q_v_{round_index}_{row}")
    return level < 0.7 * vdd if stored_one(row) else level > 0.3 * vdd


def whole(values, name, low, high):
    value = need(values, name)
    if value != int(value) or not low <= value <= high:
        raise MissingFigure(f"{name} = {value:g} is not a whole number from {low} to {high}")
    return int(value)


def cell_end(holds, margins, wrong, ratio=RATIO):
    """End of one cell's retention, whether it is a lower bound, the ratio of its bracket and its wrong reads.

    The end is the 60 mV crossing, interpolated in log time between the two reads around it when they are
    within the ratio; with a wider bracket, or no crossing at all, it is the last read with the margin. A
    wrong read before the crossing ends the cell there.
    """
    crossing = next((index for index, margin in enumerate(margins) if margin < LIMIT_MV), len(margins))
    early = [index for index in range(crossing) if wrong[index]]
    if early:
        return holds[early[0]], False, 0.0, len(early)
    if crossing == len(margins):
        return holds[-1], True, 0.0, 0
    if crossing == 0:
        return 0.0, True, math.inf, 0
    low, high = holds[crossing - 1], holds[crossing]
    if high / low > ratio:
        return low, True, high / low, 0
    share = (margins[crossing - 1] - LIMIT_MV) / (margins[crossing - 1] - margins[crossing])
    return math.exp(math.log(low) + share * math.log(high / low)), False, high / low, 0


def read_rows(mask):
    return [row for row in range(ROWS) if mask >> row & 1]


def retention(values, ratio=RATIO):
    trip_mv = need(values, "trip_cs")
    vdd = need(values, "vdd_level")
    if not 0.5 < vdd < 2.0:
        raise MissingFigure(f"vdd_level = {vdd} is not a supply in volts")
    rounds = whole(values, "retention_rounds", 1, MAX_ROUNDS)
    rows = read_rows(whole(values, "retention_rows", 1, 2 ** ROWS - 1))

    ends, wrong_total, errors = [], 0, 0
    first, last = [], []
    for row in rows:
        holds = [need(values, f"hold_us_{index}_{row}") for index in range(rounds)]
        if holds[0] <= 0 or any(later <= earlier for earlier, later in zip(holds, holds[1:])):
            raise MissingFigure(f"hold times of row {row} are not positive and rising: {holds}")
        margins = [margin_mv(values, index, row, trip_mv) for index in range(rounds)]
        wrong = [read_wrong(values, index, row, vdd) for index in range(rounds)]
        end, bound, bracket, early = cell_end(holds, margins, wrong, ratio)
        ends.append((end, bound, row, bracket))
        wrong_total += sum(wrong)
        errors += early
        first.append(margins[0])
        last.append(margins[-1])

    # the latch outputs and the bench top's own compare must tell the same story
    counted = need(values, "wrong_reads")
    if counted != wrong_total:
        raise MissingFigure(f"the bench top counted {counted:g} wrong reads, the latch outputs show {wrong_total}")

    end, bound, row, bracket = min(ends)
    return {
        "retention_us": end,
        "retention_bound": int(bound),
        "retention_row": row,
        "retention_datum": int(stored_one(row)),
        "retention_bracket": bracket if math.isfinite(bracket) else 0.0,
        "errors": errors,
        "margin_first_mv": min(first),
        "margin_last_mv": min(last),
    }


if __name__ == "__main__":
    main(retention)
