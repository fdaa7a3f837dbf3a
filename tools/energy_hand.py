#!/usr/bin/env python3
"""Hand calculation of the VREF energy of sar8's conversions from the extracted cdac8 capacitances."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

from driver_hand import capacitors  # noqa: E402
from lacis.errors import LacisError  # noqa: E402

VREF = 3.3
BITS = range(7, -1, -1)
PLATES = [f"B{side}{bit}" for side in "PN" for bit in BITS]
TOPS = ["TOPP", "TOPN"]
# the register's power-up state: P side's 64-unit plate at VREF, every other plate at ground
POWER_UP = {net: (VREF if net == "BP7" else 0.0) for net in PLATES}


class Array:
    """The extracted array as a capacitance matrix of the plates and the top plates; other nets are ground.

    extra_ff adds capacitance from each top plate to ground: what the block puts on the top plates besides the
    array (switch, comparator input, wiring), which the array's netlist does not hold.
    """

    def __init__(self, netlist, extra_ff=0.0):
        caps = capacitors(netlist)
        nets = PLATES + TOPS
        if missing := [net for net in nets if not any(net in (a, b) for a, b, _ in caps)]:
            raise LacisError(f"{netlist}: no capacitance on {', '.join(missing)}")
        self.nets = nets
        self.mutual = {(a, b): 0.0 for a in nets for b in nets if a != b}
        self.ground = {net: 0.0 for net in nets}
        for a, b, value in caps:
            if a in nets and b in nets:
                self.mutual[(a, b)] += value
                self.mutual[(b, a)] += value
            elif a in nets:
                self.ground[a] += value
            elif b in nets:
                self.ground[b] += value
        for top in TOPS:
            self.ground[top] += extra_ff * 1e-15

    def charge(self, net, volts):
        return self.ground[net] * volts[net] + sum(self.mutual[(net, other)] * (volts[net] - volts[other])
                                                   for other in self.nets if other != net)

    def float_tops(self, volts, held):
        """Top-plate voltages that keep the charges `held`, with every plate forced: a 2 x 2 linear system."""
        a = [[self.ground[t] + sum(self.mutual[(t, o)] for o in self.nets if o != t) if t == u
              else -self.mutual[(t, u)] for u in TOPS] for t in TOPS]
        b = [held[t] + sum(self.mutual[(t, p)] * volts[p] for p in PLATES) for t in TOPS]
        det = a[0][0] * a[1][1] - a[0][1] * a[1][0]
        return {TOPS[0]: (b[0] * a[1][1] - a[0][1] * b[1]) / det, TOPS[1]: (a[0][0] * b[1] - a[1][0] * b[0]) / det}

    def move(self, volts, plates, held=None, vref=VREF):
        """Energy from VREF as the plates take new levels, the top plates floating (held charges) or forced."""
        before = {net: self.charge(net, volts) for net in PLATES}
        volts.update(plates)
        if held is not None:
            volts.update(self.float_tops(volts, held))
        return sum(vref * (self.charge(net, volts) - before[net]) for net in PLATES if volts[net] == vref)


def sampling_state():
    return {net: (VREF if net.endswith("7") else 0.0) for net in PLATES}


def final_state(code):
    """Plate levels after a conversion of the code: bit 7's higher side fell, bits 6 to 1's lower side rose."""
    levels = sampling_state()
    bit7 = code >> 7 & 1
    levels["BP7" if bit7 else "BN7"] = 0.0
    for bit in range(6, 0, -1):
        levels[("BN" if code >> bit & 1 else "BP") + str(bit)] = VREF
    return levels


def period(array, volts, code, vd, common=VREF / 2):
    """(sampling, conversion) energy from VREF in joules of one period, from the plate and top-plate levels that
    the previous period left in volts, which it updates. The plates reset while the top plates still float,
    because the drivers are faster than the switches, and then the switches force the top plates to the input.
    The conversion of code then switches the plates back one by one with the top plates floating."""
    sampling = array.move(volts, sampling_state(), {top: array.charge(top, volts) for top in TOPS})
    sampling += array.move(volts, {"TOPP": common + vd / 2, "TOPN": common - vd / 2})
    held = {top: array.charge(top, volts) for top in TOPS}
    conversion = 0.0
    for bit in range(7, 0, -1):
        step = final_state(code)
        changed = {net: step[net] for net in (f"BP{bit}", f"BN{bit}") if step[net] != volts[net]}
        conversion += array.move(volts, changed, held)
    return sampling, conversion


def power_up(common=VREF / 2):
    """Levels before the first sampling phase: the register's power-up state, top plates at mid-supply."""
    volts = dict(POWER_UP)
    volts.update({top: common for top in TOPS})
    return volts


def centre(code, alpha):
    """Differential input at the centre of a code, LSB = 2 alpha VREF / 256."""
    return (code - 127.5) * 2 * alpha * VREF / 256


def costliest(array, alpha, volts):
    """The code whose period from the levels in volts takes the most from VREF, with its energy."""
    return max(((code, sum(period(array, dict(volts), code, centre(code, alpha)))) for code in range(256)),
               key=lambda pair: pair[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="energy_hand", description=__doc__)
    parser.add_argument("netlist", help="extracted cdac8 (build/extracted/cdac8.spice after make pex)")
    parser.add_argument("--extra-ff", type=float, default=0.0,
                        help="capacitance of each top plate outside the array, to ground (fF)")
    parser.add_argument("--alpha", type=float, default=0.9103, help="alpha of the input's code centres")
    parser.add_argument("--codes", default="8,125,247,127,128", help="the conversion bench's codes in order")
    args = parser.parse_args(argv)
    try:
        array = Array(args.netlist, args.extra_ff)
        codes = [int(word) for word in args.codes.split(",")]
    except (LacisError, OSError, ValueError) as error:
        print(f"energy_hand: error: {error}", file=sys.stderr)
        return 2
    print("| Period | Previous | Code | Sampling (pJ) | Conversion (pJ) | Period (pJ) |")
    print("|---|---|---|---|---|---|")
    volts, previous = power_up(), "power-up"
    for number, code in enumerate(codes, 1):
        sampling, conversion = period(array, volts, code, centre(code, args.alpha))
        print(f"| {number} | {previous} | {code} | {sampling * 1e12:.2f} | {conversion * 1e12:.2f} | "
              f"{(sampling + conversion) * 1e12:.2f} |")
        previous = code
    code, energy = costliest(array, args.alpha, volts)
    print(f"\ncostliest code after {previous}: {code}, {energy * 1e12:.2f} pJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
