"""Holds one figure of an ngspice log to a largest value.

    python3 scripts/figure_limit.py LOG NAME LARGEST

Prints the figure and exits 0 when it is at most LARGEST, and exits 1 with
"NAME = X exceeds LARGEST" when it is over. A log with an Error: line or
without exactly one readable "NAME = X" line exits 2."""

import math
import re
import sys


def figure(text, name):
    """The value printed as 'name = value', the log's only one."""
    errors = [line for line in text.splitlines() if line.startswith("Error:")]
    if errors:
        raise ValueError(f"the run failed: {errors[0]}")
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines give {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"unreadable {name}: '{found[0]}'") from None
    if not math.isfinite(value):
        raise ValueError(f"no number for {name}: '{found[0]}'")
    return value


def main(argv):
    if len(argv) != 4:
        print("usage: figure_limit.py LOG NAME LARGEST", file=sys.stderr)
        return 2
    path, name, largest = argv[1], argv[2], float(argv[3])
    try:
        with open(path) as log:
            value = figure(log.read(), name)
    except (OSError, ValueError) as problem:
        print(f"figure_limit: {path}: {problem}", file=sys.stderr)
        return 2
    if value > largest:
        print(f"{name} = {value:g} exceeds {largest:g}")
        return 1
    print(f"{name} = {value:g}, at most {largest:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
