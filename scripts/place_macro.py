"""Places a macro with OpenROAD and fails on any pin that its placer cannot put on a track."""

import os
import re
import subprocess
import sys
import tempfile

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "place_macro.tcl")
RUN_LIMIT_S = 120


# exit 1 for pins off the track grid, 2 for a run that did not finish
def main(argv):
    if len(argv) != 3:
        print("usage: place_macro.py LEF CELL", file=sys.stderr)
        return 2
    lef, cell = os.path.abspath(argv[1]), argv[2]
    if not os.path.isfile(lef):
        print(f"place_macro: {lef}: no such file", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as folder:
        try:
            run = subprocess.run(
                ["openroad", "-exit", "-no_init", "-no_splash", SCRIPT],
                cwd=folder, env={**os.environ, "LEF": lef, "CELL": cell},
                capture_output=True, text=True, timeout=RUN_LIMIT_S)
        except (OSError, subprocess.TimeoutExpired) as e:
            print(f"place_macro: openroad did not run to the end ({e})", file=sys.stderr)
            return 2
    log = run.stdout + run.stderr
    errors = [line for line in log.splitlines() if "[ERROR" in line]
    if run.returncode != 0 or errors or f"placed {cell}" not in log:
        print(log, file=sys.stderr)
        print(f"place_macro: openroad stopped before placing {cell}", file=sys.stderr)
        return 2
    unaligned = [line for line in log.splitlines() if "MPL-0002" in line]
    for line in unaligned:
        print(f"FAIL: {line.strip()}")
    warnings = re.findall(r"\[WARNING \w+-\d+\].*", log)
    print(f"{cell}: placed, {len(unaligned)} directions with pins off the track grid, "
          f"{len(warnings)} warnings in all")
    print("FAIL" if unaligned else "PASS")
    return 1 if unaligned else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
