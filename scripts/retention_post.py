"""Retention: the hold time at which the read margin crosses six offset sigmas, interpolated in log time."""

import math

from figures import MissingFigure, main, need

PAIRS = 8
LIMIT_MV = 60.0


def retention(values):
    holds, margins = [], []
    for pair in range(PAIRS):
        holds.append(need(values, f"hold_us_{pair}"))
        margins.append(min(need(values, f"margin_zero_mv_{pair}"), need(values, f"margin_one_mv_{pair}")))
    if holds[0] <= 0 or any(later <= earlier for earlier, later in zip(holds, holds[1:])):
        raise MissingFigure(f"hold times are not positive and rising: {holds}")
    found = {"margin_first_mv": margins[0], "margin_last_mv": margins[-1]}

    # a cell that fails at the first read has no retention worth a figure
    if margins[0] < LIMIT_MV:
        return found | {"retention_us": 0.0, "retention_bound": 0}

    for pair in range(1, PAIRS):
        if margins[pair] < LIMIT_MV:
            share = (margins[pair - 1] - LIMIT_MV) / (margins[pair - 1] - margins[pair])
            low, high = math.log(holds[pair - 1]), math.log(holds[pair])
            return found | {"retention_us": math.exp(low + share * (high - low)), "retention_bound": 0}

    # every pair held, so the longest hold is only a lower bound
    return found | {"retention_us": holds[-1], "retention_bound": 1}


if __name__ == "__main__":
    main(retention)
