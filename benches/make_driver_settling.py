#!/usr/bin/env python3
"""Writes driver_settling.sp: the drivers step the array plate by plate, as switchback does, P side then N side."""

import os
import sys

WINDOW = 6.0        # ns from a driver's input edge to the next strobe; the SAR register model's window
SLOT = 25.0         # ns between steps, long enough for the final value
START = 2.0         # ns, first step
EDGE = 0.1          # ns, the register's output edges
# A 50 ps step limit gave the figures of a 10 ps one within 5e-5 LSB_q and the time constants within 0.6 %
# at the five corners, in a fifth of the time. 200 ps moved the time constants by 2.5 % at tt.
STEP_LIMIT = 50     # ps
TAU_LEVELS = (2.0, 0.25)   # LSB_q from the final value: the tail between them gives the time constant
TAU_BITS = (7, 6, 5, 4)    # steps of more than 2 LSB_q
BITS = range(7, -1, -1)
SIDES = ("P", "N")


def steps():
    """(time of the input edge in ns, side, bit) in the order of the transient."""
    order = []
    for k, (side, bit) in enumerate((side, bit) for side in SIDES for bit in range(7, 0, -1)):
        order.append((START + k * SLOT, side, bit))
    return order


def source(side, bit, edge_at):
    """Input of one driver: bit 7 starts low (plate at VREF) and rises, the others start high and fall."""
    net = f"D{side}{bit}"
    first = "0" if bit == 7 else "{vdd}"
    second = "{vdd}" if bit == 7 else "0"
    if edge_at is None:
        return f"V{net} {net} 0 {first}"
    return f"V{net} {net} 0 pwl(0 {first} {edge_at:g}n {first} {edge_at + EDGE:g}n {second})"


def direction(side, bit):
    """Sign of the step of v(topp) - v(topn): bit 7 falls and the rest rise, on the P side or the N side."""
    plate = -1 if bit == 7 else 1
    return plate if side == "P" else -plate


def deck():
    order = steps()
    times = {(side, bit): t for t, side, bit in order}
    stop = START + len(order) * SLOT
    rows = [
        "* driver_settling: each driver steps the extracted array in its conversion direction",
        "",
        "* Written by benches/make_driver_settling.py; edit the script, not this file.",
        "* The top plates float at their sampled VREF/2. The P side steps first as in a conversion of",
        "* code 128 (BP7 falls, then BP6 to BP1 rise), then the N side does the same. Each step's error is",
        "* the differential top-plate voltage at the end of the window against its value at the end of the",
        f"* slot, in LSB_q = 0.85 * 2 * VREF / 256. Window {WINDOW:g} ns, slot {SLOT:g} ns.",
        "Xdrv " + " ".join(f"D{s}{b}" for s in SIDES for b in BITS) + " "
        + " ".join(f"B{s}{b}" for s in SIDES for b in BITS) + " vref 0 driver",
        "Xdac topp topn " + " ".join(f"B{s}{b}" for s in SIDES for b in BITS) + " 0 cdac8",
        "Vref vref 0 {vdd}",
        "* sampled top plates: held only by 10 TOhm, so that they float over the run",
        "Vcm cm 0 {vdd/2}",
        "Rtp topp cm 1e13",
        "Rtn topn cm 1e13",
        ".ic v(topp)={vdd/2} v(topn)={vdd/2}",
    ]
    for side in SIDES:
        for bit in BITS:
            rows.append(source(side, bit, times.get((side, bit))))
    rows += ["", ".control", f"tran 10p {stop:g}n 0 {STEP_LIMIT:g}p", "let vd = v(topp) - v(topn)",
             "let vrail = v(vref)[0]", "let lsb = 0.85 * 2 * vrail / 256", "let ok = 1", "",
             "* every driven plate must have reached its rail"]
    for t, side, bit in order:
        end = t + SLOT - 0.05
        rows.append(f"meas tran rail_{side.lower()}{bit} find v(B{side}{bit}) at={end:g}n")
        if bit == 7:
            rows.append(f"if rail_{side.lower()}{bit} > 0.02 * vrail")
        else:
            rows.append(f"if rail_{side.lower()}{bit} < 0.98 * vrail")
        rows += [f'  echo "driver_settling: B{side}{bit} did not reach its rail, so no error is measured"',
                 "  let ok = 0", "end"]
    rows += ["", "if ok > 0", "  let worst = 0"]
    for t, side, bit in order:
        name = f"{side.lower()}{bit}"
        at = t + EDGE / 2 + WINDOW
        end = t + SLOT - 0.05
        rows += [f"  meas tran win_{name} find vd at={at:g}n", f"  meas tran fin_{name} find vd at={end:g}n",
                 f"  let err_{name} = abs(win_{name} - fin_{name}) / lsb",
                 f"  if err_{name} > worst", f"    let worst = err_{name}", "  end",
                 f'  echo "settle_{name}_lsb = $&err_{name}"']
        if bit in TAU_BITS:
            # the tail's time constant, from the two times at which the error falls through the levels
            sign = direction(side, bit)
            edge = "fall" if sign < 0 else "rise"
            far, near = TAU_LEVELS
            before = "+" if sign < 0 else "-"
            rows += [f"  let far_{name} = fin_{name} {before} {far:g} * lsb",
                     f"  let near_{name} = fin_{name} {before} {near:g} * lsb",
                     f"  meas tran t1_{name} when vd=$&far_{name} {edge}=1 from={t:g}n to={end:g}n",
                     f"  meas tran t2_{name} when vd=$&near_{name} {edge}=1 from={t:g}n to={end:g}n",
                     f"  let tau_{name} = (t2_{name} - t1_{name}) / ln({far / near:g}) * 1e9",
                     f'  echo "tau_{name}_ns = $&tau_{name}"']
    # energy from VREF over the P side's switching, one conversion of code 128
    p_end = START + 7 * SLOT
    rows += [f"  meas tran charge integ i(vref) from={START - 0.5:g}n to={p_end - 0.05:g}n",
             "  let energy = -charge * vrail * 1e12",
             '  echo "settling_lsb = $&worst"',
             '  echo "energy_pj = $&energy"',
             "end", ".endc", ".end"]
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                             "driver_settling.sp")
    with open(out, "w") as handle:
        handle.write(deck())
