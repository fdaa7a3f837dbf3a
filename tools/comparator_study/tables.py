#!/usr/bin/env python3
"""Markdown tables from the decision-time, bias, energy and fault runs."""
import json

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VDD, LSB = 3.3, 21.9e-3


def load(path):
    return [json.loads(line) for line in open(path)]


def timing():
    runs = {(r["cand"], r["corner"]): r for r in load("timing.jsonl")}
    print("| Candidate | Corner | CM (V) | VALID, 1 mV (ns) | VALID, 10 mV (ns) | VALID, 0.03 mV (ns) | OP/ON 90 %, 1 mV (ns) | OP/ON 90 %, 10 mV (ns) | OP/ON 90 %, 0.03 mV (ns) | OUTP after cycle 1 / cycle 2 (1, 10, 0.03 mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for cand in "AB":
        for corner in CORNERS:
            rows = runs[cand, corner]["rows"]
            for cm in (0.83, 1.24, 1.65):
                sel = {x["vid"]: x for x in rows if x["cm"] == cm}
                f = lambda v: f"{v/1000:.2f}" if v is not None else "> 12 (not reached)"
                level = lambda v: "H" if v > 2.97 else "L" if v < 0.33 else "?"
                right = ", ".join(f"{level(sel[vid]['first_outp'])}/{level(sel[vid]['outp'])}" for vid in (0.001, 0.01, 3e-05))
                print(f"| {cand} | {corner} | {cm} | {f(sel[0.001]['t_valid_ps'])} | {f(sel[0.01]['t_valid_ps'])} | {f(sel[3e-05]['t_valid_ps'])} | "
                      f"{f(sel[0.001]['t_sep_ps'])} | {f(sel[0.01]['t_sep_ps'])} | {f(sel[3e-05]['t_sep_ps'])} | {right} |")


def currents():
    runs = {(r["cand"], r["corner"]): r["values"] for r in load("side.jsonl") if r["what"] == "currents"}
    print("| Candidate | Corner | Reference, DC (uA) | VBIAS, DC (V) | Tail, first 2 ns (uA) | Tail, first 0.5 ns (uA) | Tail, whole 12 ns (uA) | Peak VBIAS in evaluation (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for cand in "AB":
        for corner in CORNERS:
            v = runs[cand, corner]
            g = lambda key, scale=1e6, fmt=".1f": format(v[key] * scale, fmt) if key in v else "n/a"
            print(f"| {cand} | {corner} | {g('iref')} | {g('vbias', 1, '.3f')} | {g('itail2')} | {g('itail05')} | {g('itail12')} | {g('biasmax', 1, '.3f')} |")
    print()
    print("| Candidate | Quantity | Min (corner) | Max (corner) | tt | Min / tt | Max / tt |")
    print("|---|---|---|---|---|---|---|")
    for cand, key, label in (("A", "iref", "Reference, DC"), ("A", "itail2", "Tail, first 2 ns"), ("B", "itail2", "Tail, first 2 ns")):
        vals = {c: runs[cand, c][key] for c in CORNERS}
        lo, hi = min(vals, key=vals.get), max(vals, key=vals.get)
        t = vals["tt"]
        print(f"| {cand} | {label} | {vals[lo]*1e6:.1f} uA ({lo}) | {vals[hi]*1e6:.1f} uA ({hi}) | {t*1e6:.1f} uA | {vals[lo]/t:.2f} | {vals[hi]/t:.2f} |")


def energy():
    print("| Candidate | Input | Charge from VDD per 25 ns cycle (pC) | Energy (pJ) | Decision in the measured cycle |")
    print("|---|---|---|---|---|")
    for r in load("side.jsonl"):
        if r["what"].startswith("energy"):
            v = r["values"]
            mode = "+10 mV every cycle" if r["what"].endswith("fixed") else "10 mV, sign reversed every cycle"
            ok = "OUTP " + ("high" if v["outp2"] > 2.97 else "low") + f", VALID {v['valid2']:.2f} V"
            print(f"| {r['cand']} | {mode} | {-v['charge']*1e12:.3f} | {-v['charge']*VDD*1e12:.2f} | {ok} |")
    for r in load("side.jsonl"):
        if r["what"].startswith("reference"):
            v = r["values"]
            print(f"\nReference run EN={r['what'][-3:]}: reference branch {v['qref']*1e12:.3f} pC ({v['qref']*VDD*1e12:.2f} pJ), "
                  f"all of VDD {-v['qvdd']*1e12:.3f} pC ({-v['qvdd']*VDD*1e12:.2f} pJ), VBIAS {v['bias50']:.3f} V at 50 ns and {v['bias200']:.3f} V at 200 ns")


def faults():
    print("| Netlist | Corner | Offset 0.83 V (mV) | Offset 1.24 V (mV) | Offset 1.65 V (mV) | Drift (mV) | Offset at 1.24 V (LSB_q) | End checks |")
    print("|---|---|---|---|---|---|---|---|")
    for r in load("half.jsonl"):
        o = r["offsets"]
        print(f"| {r['name']} | {r['corner']} | {o[0]*1e3:.2f} | {o[1]*1e3:.2f} | {o[2]*1e3:.2f} | {r['drift']*1e3:.2f} | {o[1]/LSB:.2f} | {'pass' if not r['failures'] else r['failures']} |")


if __name__ == "__main__":
    for part in (timing, currents, energy, faults):
        print(f"\n## {part.__name__}\n")
        part()
