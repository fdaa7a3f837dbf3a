#!/usr/bin/env python3
"""Hand calculation of each driver group's on-resistance and time constant against the extracted cdac8."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lacis import kit, weights  # noqa: E402
from lacis.devices import DRIVER, DRIVER_GROUP  # noqa: E402
from lacis.errors import LacisError  # noqa: E402

VDD = 3.3
MERGE_OHMS = 1e6
MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
# the device that moves each plate in a conversion: bit 7 falls, bits 6 to 1 rise
MOVER = {7: "n", 6: "p", 5: "p", 4: "p", 3: "p", 2: "p", 1: "p"}

FIT = """* triode fit of one driver device: drain current at 1 mV and two gate voltages
.lib cornerMOShv.lib mos_tt
XM d g 0 0 {model} w={w}u l={l}u ng={ng}
Vd d 0 {vd}
Vg g 0 {vg1}
.control
op
echo "i1 = $&i(vd)"
alter vg dc={vg2}
op
echo "i2 = $&i(vd)"
.endc
.end
"""


def triode(model, width, length, fingers, sign, vg1=2.9, vg2=3.3):
    """beta and Vt of the square law at full gate drive, from the drain current at 1 mV and two gate voltages, at tt."""
    folder = tempfile.mkdtemp(prefix="driver-hand-")
    try:
        with open(os.path.join(folder, "fit.sp"), "w") as handle:
            handle.write(FIT.format(model=model, w=width * fingers, l=length, ng=fingers, vd=sign * 0.001,
                                    vg1=sign * vg1, vg2=sign * vg2))
        pdk = kit.check_kit(kit.DEFAULT_KIT)
        shutil.copy(os.path.join(pdk, "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
        env = dict(os.environ, PDK=kit.DEFAULT_KIT, PDK_ROOT=kit.pdk_root(), OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=120)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    currents = dict(re.findall(r"^(i[12]) = (\S+)$", done.stdout, re.M))
    if set(currents) != {"i1", "i2"}:
        raise LacisError(f"the triode fit of {model} printed no currents: {done.stderr.strip()[-200:]}")
    g1, g2 = (abs(float(currents[key])) / 0.001 for key in ("i1", "i2"))
    beta = (g2 - g1) / (vg2 - vg1)
    return beta, vg1 - g1 / beta


def capacitors(netlist):
    """(net, net, F) of every cmim (by the kit's formula at cap_typ) and C element; low resistors join nets."""
    _, _, elements = weights.read_subckt(netlist, "cdac8")
    joined = {}

    def find(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    found = []
    for words in elements:
        kind = words[0][0].lower()
        if kind == "r" and weights.spice_value(words[3]) < MERGE_OHMS:
            joined[find(words[1])] = find(words[2])
        elif kind == "c":
            found.append((words[1], words[2], weights.spice_value(words[3])))
        elif kind == "x" and words[3].lower() == "cap_cmim":
            size = dict(word.lower().split("=") for word in words[4:])
            found.append((words[1], words[2], kit.cmim_capacitance(weights.spice_value(size["w"]) * 1e6,
                                                                   weights.spice_value(size["l"]) * 1e6)))
        elif kind != "r":
            raise LacisError(f"{netlist}: {words[0]} is neither a capacitor nor a resistor")
    return [(find(a), find(b), value) for a, b, value in found if find(a) != find(b)]


def load(caps, plate, top):
    """The plate's own units in series with the rest of its top plate, plus everything else on the plate."""
    own = sum(value for a, b, value in caps if {a, b} == {plate, top})
    total_top = sum(value for a, b, value in caps if top in (a, b))
    other = sum(value for a, b, value in caps if plate in (a, b)) - own
    return own, total_top, other, own * (total_top - own) / total_top + other


def table(netlist, side="P"):
    """Rows of the hand calculation for the plates of one side that move in a conversion."""
    caps = capacitors(netlist)
    top = "TOPP" if side == "P" else "TOPN"
    fits = {}
    rows = []
    for bit in range(7, 0, -1):
        kind = MOVER[bit]
        size = DRIVER[DRIVER_GROUP[bit]][kind]
        key = (kind, size["w"], size["l"], size["fingers"])
        if key not in fits:
            fits[key] = triode(MODELS[kind], size["w"], size["l"], size["fingers"], 1 if kind == "n" else -1)
        beta, vt = fits[key]
        ohms = 1 / (beta * (VDD - vt))
        own, total_top, other, farads = load(caps, f"B{side}{bit}", top)
        rows.append({"bit": bit, "group": DRIVER_GROUP[bit], "device": f"{MODELS[kind]} {size['fingers']} x "
                     f"{size['w']:g}/{size['l']:g}", "ohms": ohms, "own_ff": own * 1e15, "top_ff": total_top * 1e15,
                     "other_ff": other * 1e15, "load_ff": farads * 1e15, "tau_ns": ohms * farads * 1e9})
    return rows


def switching_energy(netlist, vref=VDD, sampled=1.65):
    """Energy from VREF for the P side's switching of a code-128 conversion, ideal drivers on the extracted array.

    The plates are forced, the top plates keep their sampled charge, and every plate that sits on VREF after
    a step takes from VREF the change of its charge (energy_hand's capacitance matrix).
    """
    from energy_hand import PLATES, TOPS, Array

    array = Array(netlist)
    volts = {net: (vref if net.endswith("7") else 0.0) for net in PLATES}
    volts.update({top: sampled for top in TOPS})
    held = {top: array.charge(top, volts) for top in TOPS}
    return sum(array.move(volts, {f"BP{bit}": 0.0 if bit == 7 else vref}, held, vref) for bit in range(7, 0, -1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="driver_hand", description=__doc__)
    parser.add_argument("netlist", help="extracted cdac8 (build/extracted/cdac8.spice after make pex)")
    parser.add_argument("--side", default="P", choices=("P", "N"))
    args = parser.parse_args(argv)
    try:
        rows = table(args.netlist, args.side)
    except (LacisError, OSError) as err:
        print(f"driver_hand: error: {err}", file=sys.stderr)
        return 2
    print("| Bit | Group | Device | R_on (Ohm) | Own (fF) | Top plate (fF) | Rest of plate (fF) | Load (fF) | tau (ns) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['bit']} | {row['group']} | {row['device']} | {row['ohms']:.0f} | {row['own_ff']:.1f} | "
              f"{row['top_ff']:.1f} | {row['other_ff']:.1f} | {row['load_ff']:.1f} | {row['tau_ns']:.3f} |")
    print(f"\nswitching energy from VREF, code 128, ideal drivers: {switching_energy(args.netlist) * 1e12:.2f} pJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
