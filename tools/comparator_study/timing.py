#!/usr/bin/env python3
"""Decision time of one candidate at one corner, without mismatch, on a cycle that reverses the previous decision."""
import argparse
import json

import kit

BENCH = """\
* comparator decision time
{header}.include {netlist}
Xdut inp inn clk en outp outn valid vdd 0 comparator
Vdd vdd 0 3.3
Ven en 0 3.3
Vclk clk 0 pulse(0 3.3 1n 0.1n 0.1n 12n 25n)
Vp inp 0 pwl(0 0.83 20n 0.83 20.1n 0.83)
Vn inn 0 pwl(0 0.83 20n 0.83 20.1n 0.83)
Cp outp 0 10f
Cn outn 0 10f
Cv valid 0 10f
.control
let cms = vector(3)
let cms[0] = 0.83
let cms[1] = 1.24
let cms[2] = 1.65
let vids = vector({count})
{vids}
let k = 0
while k < 3
  let cm = cms[k]
  let j = 0
  while j < {count}
    let vid = vids[j]
    let vp1 = cm - vid / 2
    let vp2 = cm + vid / 2
    alter @vp[pwl] = [ 0 $&vp1 20n $&vp1 20.1n $&vp2 ]
    alter @vn[pwl] = [ 0 $&vp2 20n $&vp2 20.1n $&vp1 ]
    tran 10p {stop}
    let sep = abs(v(xdut.op) - v(xdut.on))
    meas tran first find v(outp) at=24n
    meas tran tclk when v(clk)=1.65 rise=2
    meas tran tvalid when v(valid)=1.65 rise=1 from=26n
    meas tran tsep when sep=2.97 rise=1 from=26n
    meas tran qp find v(outp) at=38n
    meas tran qn find v(outn) at=38n
    meas tran qv find v(valid) at=38n
    echo TIME $&k $&j first $&first
    echo TIME $&k $&j tclk $&tclk
    echo TIME $&k $&j tvalid $&tvalid
    echo TIME $&k $&j tsep $&tsep
    echo TIME $&k $&j qp $&qp
    echo TIME $&k $&j qn $&qn
    echo TIME $&k $&j qv $&qv
    destroy all
    let j = j + 1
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
    ap.add_argument("--vids", default="0.001,0.01,0.00003")
    ap.add_argument("--stop", default="40n")
    a = ap.parse_args()
    vids = [float(v) for v in a.vids.split(",")]
    lines = "\n".join(f"let vids[{i}] = {v}" for i, v in enumerate(vids))
    text = BENCH.format(header=kit.header(a.corner), netlist=f"{kit.STUDY}/{a.netlist}", count=len(vids), vids=lines, stop=a.stop)
    code, out, seconds = kit.run(f"{kit.STUDY}/runs/time_{a.name}_{a.corner}", text)
    found = {}
    for line in out.splitlines():
        w = line.split()
        if len(w) == 5 and w[0] == "TIME":
            found[int(float(w[1])), int(float(w[2])), w[3]] = float(w[4])
    rows = []
    for k, cm in enumerate((0.83, 1.24, 1.65)):
        for j, vid in enumerate(vids):
            get = lambda key: found.get((k, j, key))
            tclk, tvalid, tsep = get("tclk"), get("tvalid"), get("tsep")
            rows.append({"cand": a.name, "corner": a.corner, "cm": cm, "vid": vid,
                         "t_valid_ps": round((tvalid - tclk) * 1e12, 1) if tvalid and tclk else None,
                         "t_sep_ps": round((tsep - tclk) * 1e12, 1) if tsep and tclk else None,
                         "first_outp": get("first"), "outp": get("qp"), "outn": get("qn"), "valid": get("qv")})
    print(json.dumps({"cand": a.name, "corner": a.corner, "code": code, "rows": rows, "seconds": round(seconds, 1)}))


if __name__ == "__main__":
    main()
