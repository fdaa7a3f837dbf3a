#!/usr/bin/env python3
"""Offset of one comparator sample at three common-mode points, by bisection in ngspice."""
import argparse
import json
import re
import sys

import kit

BENCH = """\
* comparator offset by bisection
{header}.include {netlist}
Xdut inp inn clk en outp outn valid vdd 0 comparator
Vdd vdd 0 3.3
Ven en 0 3.3
Vclk clk 0 pulse(0 3.3 1n 0.1n 0.1n 30n 60n)
Vp inp 0 1.24
Vn inn 0 1.24
Cp outp 0 10f
Cn outn 0 10f
Cv valid 0 10f
.control
let cms = vector(3)
let cms[0] = 0.83
let cms[1] = 1.24
let cms[2] = 1.65
let k = 0
while k < 3
  let cm = cms[k]

  * decisions at the ends of the range
  let s = 0
  while s < 2
    let vid = {span} * (2 * s - 1)
    let vpp = cm + vid / 2
    let vnn = cm - vid / 2
    alter vp dc = $&vpp
    alter vn dc = $&vnn
    tran {step} {stop}
    let last = length(time) - 1
    let qp = v(outp)[last]
    let qn = v(outn)[last]
    let qv = v(valid)[last]
    echo CHECK $&k $&vid $&qp $&qn $&qv
    destroy all
    let s = s + 1
  end

  * bisection
  let lo = -{span}
  let hi = {span}
  let n = 0
  while n < {steps}
    let mid = (lo + hi) / 2
    let vpp = cm + mid / 2
    let vnn = cm - mid / 2
    alter vp dc = $&vpp
    alter vn dc = $&vnn
    tran {step} {stop}
    let last = length(time) - 1
    let d = v(outp)[last] - v(outn)[last]
    let qv = v(valid)[last]
    echo STEP $&k $&mid $&d $&qv
    if d > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let n = n + 1
  end
  let off = (lo + hi) / 2
  echo OFFSET $&k $&off
  let k = k + 1
end
.endc
.end
"""

CMS = (0.83, 1.24, 1.65)
VDD = 3.3


def deck(netlist, corner, seed, step="20p", stop="13n", span=0.256, steps=14):
    return BENCH.format(header=kit.header(corner, seed), netlist=netlist, step=step, stop=stop, span=span, steps=steps)


def parse(text):
    """Offsets (V) at each common mode, failed end checks, and unresolved bisection steps."""
    offsets, failures, unresolved = [None] * 3, [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "CHECK":
            k, vid, qp, qn, qv = int(float(words[1])), *map(float, words[2:6])
            high, low = (qp, qn) if vid > 0 else (qn, qp)
            if not (high > 0.9 * VDD and low < 0.1 * VDD and qv > 0.9 * VDD):
                failures.append(f"cm={CMS[k]} vid={vid*1e3:+.0f}mV outp={qp:.3f} outn={qn:.3f} valid={qv:.3f}")
        elif words[0] == "STEP":
            k, mid, d, qv = int(float(words[1])), *map(float, words[2:5])
            if abs(d) < 0.8 * VDD or qv < 0.9 * VDD:
                unresolved.append(f"cm={CMS[k]} vid={mid*1e3:+.4f}mV d={d:.3f} valid={qv:.3f}")
        elif words[0] == "OFFSET":
            offsets[int(float(words[1]))] = float(words[2])
    return offsets, failures, unresolved


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("netlist")
    ap.add_argument("corner")
    ap.add_argument("seed", type=int, help="0 runs without mismatch")
    ap.add_argument("--step", default="20p")
    ap.add_argument("--stop", default="13n")
    ap.add_argument("--out", default="runs")
    a = ap.parse_args()
    seed = a.seed or None
    folder = f"{kit.STUDY}/{a.out}/{a.name}_{a.corner}_s{a.seed}"
    code, text, seconds = kit.run(folder, deck(f"{kit.STUDY}/{a.netlist}", a.corner, seed, a.step, a.stop))
    offsets, failures, unresolved = parse(text)
    errors = [line for line in text.splitlines() if re.search(r"(?i)error|abort|singular|too small", line)]
    ok = code == 0 and None not in offsets and not errors
    drift = max(offsets) - min(offsets) if None not in offsets else None
    print(json.dumps({"name": a.name, "corner": a.corner, "seed": a.seed, "offsets": offsets, "drift": drift,
                      "failures": failures, "unresolved": unresolved, "errors": errors[:5], "ok": ok,
                      "seconds": round(seconds, 1), "step": a.step, "stop": a.stop}))
    sys.stdout.flush()


if __name__ == "__main__":
    main()
