#!/usr/bin/env python3
"""Bias currents, energy and input capacitance, without mismatch."""
import argparse
import json
import re

import kit

TOP = """\
* comparator {title}
{header}.include {netlist}
Xdut inp inn clk en outp outn valid vdd 0 comparator
Vdd vdd 0 3.3
Cp outp 0 10f
Cn outn 0 10f
Cv valid 0 10f
"""

CURRENTS = TOP + """\
Ven en 0 3.3
Vclk clk 0 pulse(0 3.3 1n 0.1n 0.1n 30n 60n)
Vp inp 0 1.24
Vn inn 0 1.24
.control
op
let iref = i(v.xdut.vmres)
echo VALUE iref $&iref
echo VALUE bias @xdut.bias
let vb = v(xdut.bias)
echo VALUE vbias $&vb
tran 10p 13n
meas tran itail2 avg i(v.xdut.vmsw) from=1.05n to=3.05n
meas tran itail05 avg i(v.xdut.vmsw) from=1.05n to=1.55n
meas tran itail12 avg i(v.xdut.vmsw) from=1.05n to=13.05n
meas tran biasmax max v(xdut.bias) from=1n to=13n
echo VALUE itail2 $&itail2
echo VALUE itail05 $&itail05
echo VALUE itail12 $&itail12
echo VALUE biasmax $&biasmax
.endc
.end
"""

ENERGY = TOP + """\
Ven en 0 3.3
Vclk clk 0 pulse(0 3.3 1n 0.1n 0.1n 12n 25n)
Vp inp 0 pwl(0 {p1} 20n {p1} 20.1n {p2} 45n {p2} 45.1n {p1})
Vn inn 0 pwl(0 {p2} 20n {p2} 20.1n {p1} 45n {p1} 45.1n {p2})
.control
tran 10p 76n
meas tran q integ i(vdd) from=26n to=51n
meas tran qv2 find v(valid) at=38n
meas tran qp2 find v(outp) at=38n
meas tran qp1 find v(outp) at=13n
echo VALUE charge $&q
echo VALUE valid2 $&qv2
echo VALUE outp1 $&qp1
echo VALUE outp2 $&qp2
.endc
.end
"""

REFERENCE = TOP + """\
Ven en 0 pwl(0 0 1n 0 1.1n {en} 201.1n {en} 201.2n 0)
Vclk clk 0 0
Vp inp 0 1.24
Vn inn 0 1.24
.control
tran 100p 260n
meas tran qref integ i(v.xdut.vmres) from=1n to=201.1n
meas tran qvdd integ i(vdd) from=1n to=201.1n
meas tran bias50 find v(xdut.bias) at=51n
meas tran bias200 find v(xdut.bias) at=201n
meas tran iref200 find i(v.xdut.vmres) at=201n
echo VALUE qref $&qref
echo VALUE qvdd $&qvdd
echo VALUE bias50 $&bias50
echo VALUE bias200 $&bias200
echo VALUE iref200 $&iref200
.endc
.end
"""

CIN = TOP + """\
Ven en 0 3.3
Vclk clk 0 {clk}
Vp inp 0 dc {vp} ac 1
Vn inn 0 {vn}
.control
op
let vop = v(xdut.op)
let von = v(xdut.on)
let vtail = v(xdut.tail)
let vdp = v(xdut.dp)
echo VALUE op $&vop
echo VALUE on $&von
echo VALUE tail $&vtail
echo VALUE dp $&vdp
ac lin 1 1meg 1meg
let cin = -imag(i(vp)) / (2 * pi * 1e6)
echo VALUE cin $&cin
.endc
.end
"""

CHARGE = TOP + """\
Ven en 0 3.3
Vclk clk 0 pulse(0 3.3 1n 0.1n 0.1n 12n 25n)
Vp inp 0 pwl(0 {vp} 11n {vp} 11.1n {vp} 22n {vp} 22.1n {vp})
Vn inn 0 {vn}
.control
let n = 0
while n < 3
  let eval = {vp} + 0.01 * (n gt 0)
  let rest = eval + 0.01 * (n gt 1)
  alter @vp[pwl] = [ 0 {vp} 11n {vp} 11.1n $&eval 22n $&eval 22.1n $&rest ]
  tran 5p 26n
  meas tran qeval integ i(vp) from=10.9n to=12n
  meas tran qrest integ i(vp) from=21.9n to=23n
  echo VALUE qeval$&n $&qeval
  echo VALUE qrest$&n $&qrest
  destroy all
  let n = n + 1
end
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["currents", "energy", "reference", "cin", "charge"])
    ap.add_argument("name")
    ap.add_argument("netlist")
    ap.add_argument("corner")
    ap.add_argument("--vid", type=float, default=0.01, help="energy input, alternating sign when --toggle")
    ap.add_argument("--toggle", action="store_true")
    ap.add_argument("--clk", type=float, default=0.0)
    ap.add_argument("--en", type=float, default=3.3)
    a = ap.parse_args()
    fill = dict(title=a.what, header=kit.header(a.corner), netlist=f"{kit.STUDY}/{a.netlist}")
    tag = a.what
    if a.what == "currents":
        text = CURRENTS.format(**fill)
    elif a.what == "energy":
        p1, p2 = 1.24 + a.vid / 2, 1.24 - a.vid / 2
        if a.toggle:
            text = ENERGY.format(**fill, p1=p1, p2=p2)
        else:
            text = ENERGY.replace("pwl(0 {p1} 20n {p1} 20.1n {p2} 45n {p2} 45.1n {p1})", "{p1}") \
                         .replace("pwl(0 {p2} 20n {p2} 20.1n {p1} 45n {p1} 45.1n {p2})", "{p2}").format(**fill, p1=p1, p2=p2)
        tag += "_toggle" if a.toggle else "_fixed"
    elif a.what == "reference":
        text = REFERENCE.format(**fill, en=a.en)
        tag += f"_en{a.en:g}"
    elif a.what == "charge":
        text = CHARGE.format(**fill, vp=1.24 + a.vid / 2, vn=1.24 - a.vid / 2)
    else:
        text = CIN.format(**fill, clk=a.clk, vp=1.24 + a.vid / 2, vn=1.24 - a.vid / 2)
        tag += f"_clk{a.clk:g}"
    code, out, seconds = kit.run(f"{kit.STUDY}/runs/{tag}_{a.name}_{a.corner}", text)
    values = {w[1]: float(w[2]) for w in (line.split() for line in out.splitlines()) if len(w) == 3 and w[0] == "VALUE"
              and re.fullmatch(r"[-+.0-9eE]+", w[2])}
    print(json.dumps({"what": tag, "cand": a.name, "corner": a.corner, "code": code, "values": values, "seconds": round(seconds, 1)}))


if __name__ == "__main__":
    main()
