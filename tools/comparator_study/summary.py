#!/usr/bin/env python3
"""Per-seed CSVs and summary rows from the offset runs."""
import csv
import json
import statistics
import sys

LSB = 21.9e-3
DRIFT_LIMIT = 3.3e-3

rows = [json.loads(line) for line in open(sys.argv[1] if len(sys.argv) > 1 else "mc.jsonl")]
groups = {}
for r in rows:
    groups.setdefault(r["name"], []).append(r)

for name, items in sorted(groups.items()):
    items.sort(key=lambda r: (["tt", "ss_cold", "ff_hot"].index(r["corner"]), r["seed"]))
    with open(f"offsets_{name}.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["seed", "corner", "offset_0p83_mV", "offset_1p24_mV", "offset_1p65_mV", "drift_mV", "end_checks", "unresolved_steps"])
        for r in items:
            offs = r["offsets"]
            out.writerow([r["seed"], r["corner"], *(f"{x*1e3:.4f}" if x is not None else "" for x in offs),
                          f"{r['drift']*1e3:.4f}" if r["drift"] is not None else "",
                          "; ".join(r["failures"]) or "pass", len(r["unresolved"])])

print("| Candidate | Corner | Seeds run | Worst drift (mV) | Median drift (mV) | Seeds within 3.3 mV | Worst abs offset at 1.24 V (mV) | Worst abs offset (LSB_q) | Failed end checks | Unresolved steps |")
print("|---|---|---|---|---|---|---|---|---|---|")
for name, items in sorted(groups.items()):
    for corner in ("tt", "ss_cold", "ff_hot"):
        sel = [r for r in items if r["corner"] == corner and r["ok"]]
        bad = [r for r in items if r["corner"] == corner and not r["ok"]]
        if not sel:
            continue
        drifts = [r["drift"] for r in sel]
        offset = max(abs(r["offsets"][1]) for r in sel)
        worst_seed = max(sel, key=lambda r: r["drift"])["seed"]
        off_seed = max(sel, key=lambda r: abs(r["offsets"][1]))["seed"]
        fails = sum(bool(r["failures"]) for r in sel)
        unres = sum(len(r["unresolved"]) for r in sel)
        print(f"| {name} | {corner} | {len(sel)}{' (+%d failed runs)' % len(bad) if bad else ''} | {max(drifts)*1e3:.2f} (seed {worst_seed}) | "
              f"{statistics.median(drifts)*1e3:.2f} | {sum(d <= DRIFT_LIMIT for d in drifts)}/{len(sel)} | "
              f"{offset*1e3:.2f} (seed {off_seed}) | {offset/LSB:.3f} | {fails} | {unres} |")
