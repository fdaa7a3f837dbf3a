"""Step-control study of the conversion bench's reference: which options let a decision stop on "Timestep too small"."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STOPPED = re.compile(r"Timestep too small; time = (\S+),")
LAST_TIME = re.compile(r"^last_time = (\S+)$", re.M)


class Refused(Exception):
    """The study cannot run on this input."""


def reference_deck(run_deck, options, step_limit, conversions, vdd_offset):
    """The reference analysis alone, from a signoff run's deck, with the given options and supply offset."""
    text = Path(run_deck).read_text()
    if ".control" not in text or ".endc" not in text:
        raise Refused(f"{run_deck} has no control block")
    head, rest = text.split(".control", 1)
    tail = rest.split(".endc", 1)[1]

    # reference timing and the conversions that the run needs
    head, count = re.subn(r"(?m)^\.param window=\S+ sampling=\S+ period=\S+ conversions=\S+$",
                          f".param window=60 sampling=250n period=900n conversions={conversions}", head)
    if count != 1:
        raise Refused(f"{run_deck} has no .param line of the conversion deck")
    head, count = re.subn(r"(?m)^\.option method=gear klu.*$", f".option method=gear klu {options}".rstrip(), head)
    if count != 1:
        raise Refused(f"{run_deck} has no .option line of the conversion deck")
    tail, count = re.subn(r"(?m)^\.param vdd=(\S+)$", rf".param vdd={{\1 + {vdd_offset}}}", tail)
    if count != 1:
        raise Refused(f"{run_deck} sets no .param vdd after its control block")

    control = "\n".join([".control", f"tran 1n $&stop 0 {step_limit}", "let last_time = time[length(time) - 1]",
                         'echo "last_time = $&last_time"', ".endc"])
    return head + control + tail


def run(folder, cells, text):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "cells.spice"
    if not link.exists():
        link.symlink_to(cells)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return outcome((folder / "run.log").read_text(errors="replace"), folder / "run.log")


def outcome(output, name):
    """Where a run stopped on "Timestep too small", or how far it ran."""
    stopped = STOPPED.search(output)
    if stopped:
        return f"stopped at {float(stopped.group(1)) * 1e6:.4f} us"
    finished = LAST_TIME.search(output)
    if not finished:
        raise Refused(f"{name} shows neither a stop nor the run's last time point")
    return f"ran to {float(finished.group(1)) * 1e6:.3f} us"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="a signoff spec folder of the conversion bench, holding CORNER/run.sp")
    parser.add_argument("--corners", default="ff_cold", help="comma-separated corners")
    parser.add_argument("--options", default="", help="ngspice options added to 'method=gear klu'")
    parser.add_argument("--step-limit", default="1n")
    parser.add_argument("--conversions", type=int, default=5)
    parser.add_argument("--offsets", default="0", help="comma-separated VDD offsets in volts")
    parser.add_argument("--out", default=str(ROOT / "build" / "conversion_steps"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    jobs = []
    for corner in args.corners.split(","):
        source = Path(args.runs) / corner
        for offset in args.offsets.split(","):
            text = reference_deck(source / "run.sp", args.options, args.step_limit, args.conversions, offset)
            name = re.sub(r"[^\w.+-]", "_", f"{corner}_{args.options}_{args.step_limit}_{offset}")
            jobs.append((f"{corner} {offset} V", Path(args.out) / name, (source / "cells.spice").resolve(), text))

    # one ngspice thread a run
    init = Path(args.out).resolve() / "init"
    init.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (init / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    os.environ.update(SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")

    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: run(job[1], job[2], job[3]), jobs))
    stops = sum(result.startswith("stopped") for result in results)
    print(f"options '{args.options}', step limit {args.step_limit}, {args.conversions} conversions")
    for (label, *_), result in zip(jobs, results):
        print(f"  {label}: {result}")
    print(f"stopped = {stops} of {len(results)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Refused as error:
        print(f"conversion_steps: {error}", file=sys.stderr)
        sys.exit(2)
