#!/usr/bin/env python3
"""Writes comparator.sch: the comparator's devices as an xschem schematic, one symbol a finger, nets by label."""

import os
import sys

PMOS, NMOS = "sg13g2_pr/sg13_hv_pmos.sym", "sg13g2_pr/sg13_hv_nmos.sym"
LP, LN = 0.4, 0.45                                   # logic gate lengths, PMOS and NMOS

# ports in the symbol's order: name, direction
PORTS = [("VINP", "in"), ("VINN", "in"), ("CLK", "in"), ("EN", "in"), ("OUTP", "out"), ("OUTN", "out"),
         ("VALID", "out"), ("VDD", "inout"), ("VSS", "inout")]


def fingers(name, kind, d, g, s, b, w, l, count):
    """One device a finger: the kit draws mismatch for each instance, as it does for each extracted finger."""
    if count == 1:
        return [(name, kind, d, g, s, b, w, l)]
    return [(f"{name}{k}", kind, d, g, s, b, w, l) for k in range(count)]


def inverter(name, out, inp):
    return [(f"{name}P", PMOS, out, inp, "VDD", "VDD", 1.0, LP), (f"{name}N", NMOS, out, inp, "VSS", "VSS", 0.5, LN)]


def nand(name, out, a, b):
    mid = f"{name}X"
    return [(f"{name}PA", PMOS, out, a, "VDD", "VDD", 1.0, LP), (f"{name}PB", PMOS, out, b, "VDD", "VDD", 1.0, LP),
            (f"{name}NA", NMOS, out, a, mid, "VSS", 1.0, LN), (f"{name}NB", NMOS, mid, b, "VSS", "VSS", 1.0, LN)]


def groups():
    """Device groups, each drawn as one column of the sheet."""
    bias = (fingers("MREF", PMOS, "BIAS", "BIAS", "VDD", "VDD", 4.0, 2.0, 1)
            + [("MRES", NMOS, "BIAS", "EN", "VSS", "VSS", 0.5, 15.0), ("MOFF", PMOS, "BIAS", "EN", "VDD", "VDD", 0.5, LP)]
            + fingers("MDEC", PMOS, "VDD", "BIAS", "VDD", "VDD", 4.0, 2.0, 3))
    tail = (inverter("ICK", "CLKB", "CLK")
            + fingers("MSW", PMOS, "T1", "CLKB", "VDD", "VDD", 4.0, 0.45, 1)
            + fingers("MTAIL", PMOS, "TAIL", "BIAS", "T1", "VDD", 4.0, 2.0, 10))
    pair = (fingers("MINP", PMOS, "DP", "VINP", "TAIL", "VDD", 4.0, 2.0, 4)
            + fingers("MINN", PMOS, "DN", "VINN", "TAIL", "VDD", 4.0, 2.0, 4))
    latch = [("MLPP", PMOS, "OP", "ON", "DP", "VDD", 4.0, 0.45), ("MLPN", PMOS, "ON", "OP", "DN", "VDD", 4.0, 0.45),
             ("MLNP", NMOS, "OP", "ON", "VSS", "VSS", 2.0, 0.45), ("MLNN", NMOS, "ON", "OP", "VSS", "VSS", 2.0, 0.45)]
    latch += [(f"MR{node}", NMOS, node, "CLKB", "VSS", "VSS", 1.0, 0.45) for node in ("DP", "DN", "OP", "ON")]
    sr = (inverter("IOP", "OPB", "OP") + inverter("ION", "ONB", "ON")
          + nand("NQ", "OUTP", "ONB", "OUTN") + nand("NQB", "OUTN", "OPB", "OUTP"))
    # VALID = ON.OUTN' + OP.OUTP', high only once the SR output that moves last has moved
    valid = [("OAP1", PMOS, "VA1", "ONB", "VDD", "VDD", 2.0, LP), ("OAP2", PMOS, "VX", "OUTN", "VA1", "VDD", 2.0, LP),
             ("OAP3", PMOS, "VA2", "OPB", "VDD", "VDD", 2.0, LP), ("OAP4", PMOS, "VX", "OUTP", "VA2", "VDD", 2.0, LP),
             ("OAN1", NMOS, "VX", "ONB", "VN1", "VSS", 1.0, LN), ("OAN2", NMOS, "VX", "OUTN", "VN1", "VSS", 1.0, LN),
             ("OAN3", NMOS, "VN1", "OPB", "VSS", "VSS", 1.0, LN), ("OAN4", NMOS, "VN1", "OUTP", "VSS", "VSS", 1.0, LN)]
    valid += inverter("IV1", "VXB", "VX") + inverter("IV2", "VALID", "VXB")
    return [("bias", bias), ("clock and tail", tail), ("input pair", pair), ("latch and resets", latch),
            ("SR latch", sr), ("VALID", valid)]


def um(value):
    return f"{value:g}u"


def device_rows(x, y, device):
    name, symbol, d, g, s, b, w, l = device
    rows = [f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={um(l)} w={um(w)} ng=1 m=1 "
            f"model={os.path.basename(symbol)[:-4]} spiceprefix=X}}"]
    # pin offsets of the kit's symbols: drain up for NMOS, down for PMOS
    dy = -30 if symbol == NMOS else 30
    for k, (net, px, py) in enumerate(((d, 20, dy), (g, -20, 0), (s, 20, -dy), (b, 20, 0))):
        flip = 0 if px < 0 else 1
        shift = 30 if k == 3 else 0
        if k == 3:
            rows.append(f"N {x + 20} {y} {x + 20 + shift} {y} {{lab={net}}}")
        rows.append(f"C {{lab_pin.sym}} {x + px + shift} {y + py} 0 {flip} {{name=l_{name}_{k} lab={net}}}")
    return rows


def sheet():
    rows = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            "T {comparator: PMOS-input StrongARM with a current-limited tail, SR latch and VALID.} 0 -280 0 0 0.5 0.5 {}",
            "T {Written by schematics/make_comparator.py; edit the script, not this file.} 0 -240 0 0 0.3 0.3 {}"]
    for k, (name, direction) in enumerate(PORTS):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        rows.append(f"C {{{symbol}}} {-200} {k * 40} 0 0 {{name=p{k + 1} lab={name}}}")
    x = 0
    for title, devices in groups():
        rows.append(f"T {{{title}}} {x} -120 0 0 0.4 0.4 {{}}")
        for k, device in enumerate(devices):
            rows += device_rows(x + 40, k * 100, device)
        x += 260
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "comparator.sch")
    with open(out, "w") as handle:
        handle.write(sheet())
