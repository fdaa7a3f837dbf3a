"""offset: comparator offset by bisection at three input common-mode points, and its drift over them."""

import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "comparator"
PORTS = "VINP VINN CLK EN OUTP OUTN VALID VDD VSS".split()

# the range that the switchback DAC traverses, VREF/4 to VREF/2
COMMON_MODES = (0.83, 1.24, 1.65)
MIDDLE = 1.24

# +-128 mV in 13 steps, 31 uV; the half-width fault gives up to 111 mV on the extracted cell
SPAN = 0.128
STEPS = 13

# CLK rises at 1 ns and each run stops once VALID is up. VALID rises 9 ns after the edge at ss_hot on the
# schematic for a 1 uV input, and 12.6 ns after it at ss_cold on the extracted layout for 256 mV, so a run that
# VALID never stops ends at 24 ns. A 200 ps step limit with reltol 3e-4 gave the offsets of 100 ps with 1e-4
# within one bisection step over 40 samples at tt, ss_cold and ff_hot, in two thirds of the time. Some runs
# at ff_cold, which the offset rows do not use, stopped on "Timestep too small" with 200 ps steps.
EDGE = 1e-9
LENGTH = 24e-9
STEP = 200e-12

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|Could not find include file", re.M)


class Refused(Exception):
    """The bench cannot measure this netlist."""


def lsb(vdd):
    return 0.85 * 2 * vdd / 256


def figures(offsets, vdd):
    """The printed figures from the offsets in volts at each common mode."""
    found = {"drift_lsb": (max(offsets.values()) - min(offsets.values())) / lsb(vdd),
             "abs_lsb": abs(offsets[MIDDLE]) / lsb(vdd)}
    for cm, offset in offsets.items():
        found[f"offset_{cm:.2f}".replace(".", "v") + "_mv"] = offset * 1e3
    return found


def supply(header):
    """VDD from the header's last .param vdd."""
    if not header.is_file():
        raise Refused(f"{header} does not exist")
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header.read_text())
    if not found:
        raise Refused(f"{header} sets no .param vdd")
    return float(found[-1])


def check_ports(netlist):
    if not netlist.is_file():
        raise Refused(f"{netlist} does not exist")
    text = netlist.read_text(errors="replace").replace("\n+", " ")
    found = re.findall(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", text)
    if not found:
        raise Refused(f"{netlist} has no subcircuit {CELL}")
    ports = [word.upper() for word in found[0].split() if "=" not in word]
    if ports != PORTS:
        raise Refused(f"subcircuit {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")


def deck(header, netlist, control, vdd):
    # In reset T1 and the stacked nodes hang on leakage, so the operating point needs more than ngspice's
    # 100 Newton iterations; its fallback, gmin stepping, takes about three times as long. At the default
    # reltol of 1e-3, about one sample in 30 stopped on "Timestep too small" at BIAS during regeneration;
    # at 3e-4 none of 240 did.
    return f"""* offset bench
.include "{header}"
.include "{netlist}"
Xdut inp inn clk en outp outn valid vdd 0 {CELL}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vclk clk 0 pulse(0 {{vdd}} {EDGE} 100p 100p 30n 60n)
Vp inp 0 {MIDDLE}
Vn inn 0 {MIDDLE}
.option itl1=500 reltol=3e-4
.control
save outp outn valid
stop when v(valid) > {0.9 * vdd:g}
{control}
.endc
.end
"""


def simulate(folder, name, text):
    """Run a deck in the bench's folder; its echoed lines that start with 'bench'."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in output.split("\n") if ERRORS.search(line)]
    if errors or done.returncode:
        raise Refused(f"ngspice failed in {name}.sp: {errors[0] if errors else f'exit code {done.returncode}'}")
    return [line.split()[1:] for line in output.split("\n") if line.startswith("bench ")]


def inputs(cm, difference):
    return f"alter vp dc = {cm + difference / 2:.9g}\nalter vn dc = {cm - difference / 2:.9g}"


def ends_control(common_modes=COMMON_MODES, tag="bench"):
    lines = []
    for cm in common_modes:
        for sign in (-1, 1):
            lines += [inputs(cm, sign * SPAN), f"tran {STEP:g} {LENGTH:g}",
                      "let last = length(time) - 1",
                      "let outp = v(outp)[last]", "let outn = v(outn)[last]", "let after = v(valid)[last]",
                      f"meas tran before find v(valid) at={EDGE * 0.9:g}",
                      f"echo {tag} {cm} {sign} $&outp $&outn $&before $&after",
                      "destroy all"]
    return "\n".join(lines)


def check_ends(rows, vdd, common_modes=COMMON_MODES):
    """The comparator decides both ways at both ends of the range, resolved, with VALID risen."""
    if len(rows) != 2 * len(common_modes):
        raise Refused(f"the end runs gave {len(rows)} results, not {2 * len(common_modes)}")
    for cm, sign, outp, outn, before, after in ([float(word) for word in row] for row in rows):
        at = f"at {cm:g} V with VINP-VINN at {sign * SPAN * 1e3:+.0f} mV"
        high, low = (outp, outn) if sign > 0 else (outn, outp)
        names = ("OUTP", "OUTN") if sign > 0 else ("OUTN", "OUTP")
        if high < 0.9 * vdd or low > 0.1 * vdd:
            return (f"{at} the comparator gave OUTP {outp:.3g} V and OUTN {outn:.3g} V, not {names[0]} above "
                    f"{0.9 * vdd:.3g} V and {names[1]} below {0.1 * vdd:.3g} V")
        if before > 0.1 * vdd or after < 0.9 * vdd:
            return f"{at} VALID went from {before:.3g} V before the clock edge to {after:.3g} V, not from below {0.1 * vdd:.3g} V to above {0.9 * vdd:.3g} V"
    return ""


def bisect_control():
    lines = []
    for cm in COMMON_MODES:
        lines += [f"let low = {-SPAN}", f"let high = {SPAN}", "let step = 0", f"while step < {STEPS}",
                  "let middle = (low + high) / 2",
                  f"let plus = {cm} + middle / 2", f"let minus = {cm} - middle / 2",
                  "alter vp dc = $&plus", "alter vn dc = $&minus",
                  f"tran {STEP:g} {LENGTH:g}",
                  "let last = length(time) - 1",
                  "if v(outp)[last] > v(outn)[last]", "let high = middle", "else", "let low = middle", "end",
                  "destroy all", "let step = step + 1", "end",
                  "let offset = (low + high) / 2",
                  f"echo bench {cm} $&offset"]
    return "\n".join(lines)


def signoff_paths():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise Refused(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    return (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def main():
    folder, header, netlist = signoff_paths()
    vdd = supply(header)
    check_ports(netlist)

    # ends of the range first, at each common mode
    failed = check_ends(simulate(folder, "ends", deck(header, netlist, ends_control(), vdd)), vdd)
    if failed:
        print(f"offset: {failed}")
        return 0

    rows = simulate(folder, "bisect", deck(header, netlist, bisect_control(), vdd))
    offsets = {float(cm): float(offset) for cm, offset in rows}
    if sorted(offsets) != sorted(COMMON_MODES):
        raise Refused(f"the bisection gave offsets at {sorted(offsets)} V, not at {list(COMMON_MODES)} V")
    for name, value in figures(offsets, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Refused as error:
        print(f"offset: error: {error}", file=sys.stderr)
        sys.exit(2)
