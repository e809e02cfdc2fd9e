"""Storage-node window: the lowest written one minus the highest written zero."""

from figures import main, need

ONES = ["one_row0_col0", "one_row0_col15", "one_mixed_col1", "one_row2_col0", "one_mixed_reset", "one_row3_col0"]
ZEROS = ["zero_row0_col0", "zero_row0_col15", "zero_mixed_col0", "zero_row2_cut", "zero_mixed_reset", "zero_row1_reset"]


def window(values):
    ones = [need(values, name) for name in ONES]
    zeros = [need(values, name) for name in ZEROS]
    return {"one_min_v": min(ones), "zero_max_v": max(zeros), "window_v": min(ones) - max(zeros)}


if __name__ == "__main__":
    main(window)
