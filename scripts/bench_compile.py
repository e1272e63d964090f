"""Median wall time of whole-process runs of `tumbl build`, a benchmark that gates nothing."""

import os
import statistics
import subprocess
import sys
import tempfile
import time

RUNS = 5


def main(argv):
    if len(argv) != 3:
        print("usage: bench_compile.py TUMBL DESCRIPTION", file=sys.stderr)
        return 2
    tumbl, description = argv[1], argv[2]
    times = []
    with tempfile.TemporaryDirectory() as out:
        for _ in range(RUNS):
            start = time.perf_counter()
            subprocess.run([tumbl, "build", description, "--out", out], check=True, stdout=subprocess.DEVNULL)
            times.append(time.perf_counter() - start)
    print(f"tumbl build {description}: median {statistics.median(times) * 1000:.1f} ms "
          f"of {RUNS} runs on {os.cpu_count()} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
