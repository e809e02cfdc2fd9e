"""Stops a make target on a variable outside its range, naming the variable and the range."""

import sys


def check(kind, name, value, *bounds):
    if kind == "choice":
        if value not in bounds[0].split():
            return f"{name}={value!r} is not one of {bounds[0]}"
        return None
    try:
        number = int(value) if kind == "whole" else float(value)
    except ValueError:
        what = "a whole number" if kind == "whole" else "a number"
        return f"{name}={value!r} is not {what} from {bounds[0]} to {bounds[1]}"
    low, high = float(bounds[0]), float(bounds[1])
    if not low <= number <= high:
        return f"{name}={value} is outside {bounds[0]} to {bounds[1]}"
    return None


if __name__ == "__main__":
    if len(sys.argv) < 5 or sys.argv[1] not in ("range", "whole", "choice"):
        sys.exit("usage: check_var.py range|whole NAME VALUE LOW HIGH, or choice NAME VALUE 'A B C'")
    problem = check(*sys.argv[1:])
    if problem:
        sys.exit(problem)
