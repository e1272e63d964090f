"""The settled output CM error of ota_cm: the fixed point of the last three
end-of-PHI2 values (Aitken's extrapolation), since the CMFB refresh leaves a
fixed share of the error (0.8 with C_r = C_s / 4) after every cycle.

    python3 scripts/cm_extrapolate.py [RUN_LOG]

RUN_LOG, $SIGNOFF_DIR/run.log by default, holds one line a cycle,
"cm_end_of_phi2: cycle N VALUE mV", for cycles 1 to N. Prints cm_error_mv,
with the last value and the ratio of the last two steps. A missing or
unreadable value, fewer than three cycles or steps over 0.1 mV whose ratio
is beyond +/-0.95 is an error (exit 1)."""

import os
import re
import sys

LINE = re.compile(r"^cm_end_of_phi2:(.*)$")
FIELDS = re.compile(r"^\s*cycle\s+(\d+)\s+(\S+)\s+mV\s*$")

# steps whose ratio is no geometric one count as settled under this size,
# and the last value stands: the transient's own scatter is about 0.03 mV a
# cycle (60 cycles of ota_cm at tt and 27 C), which can swing the ratio of
# such steps, and with the refresh's 0.8 a step of 0.1 mV leaves at most
# 0.4 mV to come
SETTLED_MV = 0.1

# a step ratio nearer to 1 than this is taken as no convergence
LARGEST_RATIO = 0.95


def read_values(text):
    """The end-of-PHI2 values of cycles 1 to N, in order."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        fields = FIELDS.match(match[1])
        if not fields:
            raise ValueError(f"unreadable line '{line}'")
        cycle = int(fields[1])
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"unreadable value in '{line}'") from None
        if value != value or abs(value) == float("inf"):
            raise ValueError(f"no number in '{line}'")
        if cycle in values:
            raise ValueError(f"cycle {cycle} is given twice")
        values[cycle] = value
    if sorted(values) != list(range(1, len(values) + 1)):
        raise ValueError(f"the cycles given are {sorted(values)}, not 1 to {len(values)}")
    if len(values) < 3:
        raise ValueError(f"{len(values)} cycles given, and the extrapolation takes three")
    return [values[cycle] for cycle in range(1, len(values) + 1)]


def fixed_point(values):
    """Aitken's fixed point of the last three values, and the step ratio."""
    x0, x1, x2 = values[-3:]
    d1, d2 = x1 - x0, x2 - x1
    ratio = d2 / d1 if d1 else float("inf")
    if abs(ratio) <= LARGEST_RATIO:
        return x2 + d2 * ratio / (1 - ratio), ratio
    if abs(d1) <= SETTLED_MV and abs(d2) <= SETTLED_MV:
        return x2, 0.0
    raise ValueError(f"the steps {d1:g} and {d2:g} mV do not converge")

def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            values = read_values(log.read())
        error, ratio = fixed_point(values)
    except (OSError, ValueError) as problem:
        print(f"cm_extrapolate: {path}: {problem}", file=sys.stderr)
        return 1
    print(f"cm_last_cycle: {values[-1]:.6g} mV after {len(values)} cycles, step ratio {ratio:.4f}")
    print(f"cm_error_mv = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
