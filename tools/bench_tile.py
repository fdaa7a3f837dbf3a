#!/usr/bin/env python3
"""Wall time of 'lacis tile cdac' at each size: the command in a fresh process, and the compiler alone in this one."""

import os
import statistics
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lacis.cells import cdac  # noqa: E402

RUNS = 9


def command(bits):
    env = dict(os.environ, PYTHONPATH=ROOT)
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        subprocess.run([sys.executable, "-m", "lacis", "tile", "cdac", "--bits", str(bits), "--diff",
                        "--placement", "cc", "--dummies", "1"], cwd=folder, env=env, check=True, capture_output=True)
        return time.perf_counter() - start


def compiler(bits):
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        cdac.generate(folder, bits=bits)
        return time.perf_counter() - start


def summary(times):
    return f"{statistics.median(times):8.2f}  {min(times):5.2f} to {max(times):5.2f}"


def main(sizes):
    print(f"{RUNS} runs after one warm-up run; seconds")
    print("bits  command median   range         compiler median   range")
    for bits in sizes:
        command(bits)
        compiler(bits)
        runs = [command(bits) for _ in range(RUNS)]
        alone = [compiler(bits) for _ in range(RUNS)]
        print(f"{bits:4d}  {summary(runs)}      {summary(alone)}")


if __name__ == "__main__":
    main([int(arg) for arg in sys.argv[1:]] or [8, 10])
