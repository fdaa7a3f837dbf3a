#!/usr/bin/env python3
"""Wall time of 'lacis tile cdac', five runs at each size, each in a fresh process and folder."""

import os
import statistics
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = 5


def main(sizes):
    env = dict(os.environ, PYTHONPATH=ROOT)
    print("bits  median_s  min_s  max_s")
    for bits in sizes:
        times = []
        for _ in range(RUNS):
            with tempfile.TemporaryDirectory() as folder:
                start = time.perf_counter()
                subprocess.run([sys.executable, "-m", "lacis", "tile", "cdac", "--bits", str(bits), "--diff",
                                "--placement", "cc", "--dummies", "1"], cwd=folder, env=env, check=True,
                               capture_output=True)
                times.append(time.perf_counter() - start)
        print(f"{bits:4d}  {statistics.median(times):8.2f}  {min(times):5.2f}  {max(times):5.2f}")


if __name__ == "__main__":
    main([int(arg) for arg in sys.argv[1:]] or [8, 10])
