#!/usr/bin/env python3
"""Offset in the second of two clock cycles, after a first decision forced high or low."""
import argparse
import json

import kit

BENCH = """\
* comparator offset after a previous decision
{header}.include {netlist}
Xdut inp inn clk en outp outn valid vdd 0 comparator
Vdd vdd 0 3.3
Ven en 0 3.3
Vclk clk 0 pulse(0 3.3 1n 0.1n 0.1n 12n 25n)
Vp inp 0 pwl(0 1.24 20n 1.24 20.1n 1.24)
Vn inn 0 pwl(0 1.24 20n 1.24 20.1n 1.24)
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
  let h = 0
  while h < 2
    let p1 = cm + 0.005 * (2 * h - 1)
    let n1 = cm - 0.005 * (2 * h - 1)
    let lo = -0.016
    let hi = 0.016
    let n = 0
    while n < 10
      let mid = (lo + hi) / 2
      let p2 = cm + mid / 2
      let n2 = cm - mid / 2
      alter @vp[pwl] = [ 0 $&p1 20n $&p1 20.1n $&p2 ]
      alter @vn[pwl] = [ 0 $&n1 20n $&n1 20.1n $&n2 ]
      tran 20p 38n
      meas tran first find v(outp) at=24n
      let last = length(time) - 1
      let d = v(outp)[last] - v(outn)[last]
      echo STEP $&k $&h $&mid $&d $&first
      if d > 0
        let hi = mid
      else
        let lo = mid
      end
      destroy all
      let n = n + 1
    end
    let off = (lo + hi) / 2
    echo HIST $&k $&h $&off
    let h = h + 1
  end
  let k = k + 1
end
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("netlist")
    ap.add_argument("corner")
    ap.add_argument("--seed", type=int, default=0)
    a = ap.parse_args()
    text = BENCH.format(header=kit.header(a.corner, a.seed or None), netlist=f"{kit.STUDY}/{a.netlist}")
    code, out, seconds = kit.run(f"{kit.STUDY}/runs/history_{a.name}_{a.corner}_s{a.seed}", text)
    offsets, firsts = {}, set()
    for line in out.splitlines():
        w = line.split()
        if w and w[0] == "HIST":
            offsets[f"cm{(0.83, 1.24, 1.65)[int(float(w[1]))]}_after_{'high' if float(w[2]) > 0.5 else 'low'}"] = float(w[3])
        if w and w[0] == "STEP":
            firsts.add((int(float(w[2])), float(w[5]) > 1.65))
    print(json.dumps({"cand": a.name, "corner": a.corner, "seed": a.seed, "code": code, "offsets": offsets,
                      "first_decisions_as_forced": all(h == high for h, high in firsts), "seconds": round(seconds, 1)}))


if __name__ == "__main__":
    main()
