"""noise: comparator input-referred noise, from .noise at the integration bias and a transient S-curve with random input."""

import math
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import noise_fit  # noqa: E402
import offset  # noqa: E402
from offset import CELL, Refused, check_ports, signoff_paths, simulate, supply  # noqa: E402

MIDDLE = 1.24
SPAN = 0.256
STEPS = 14

# The input-referred density comes from .noise at the balanced operating point with CLK high, where the tail
# current splits evenly. It includes the latch devices, which conduct there and not while DP and DN integrate, so
# it errs high. It is integrated up to B = 1/(2 T_int), the noise bandwidth of an integrator over T_int.
# T_int ends when the common mode of DP and DN reaches the latch's turn-on. The latch's PMOS takes its source from
# DP while ON is near 0 V, so that is one PMOS threshold: about 0.7 V with no body bias, about 1 V with the 2 V of
# body bias that it has then. T_int starts at the lowest point of that common mode after the CLK edge, not at the
# edge: the current-limited tail needs 1 to 3 ns to charge TAIL until the pair conducts, and the pair's channel
# charge pulls DP and DN about 0.5 V below ground meanwhile. From the edge, tran_over_ac came out at 1.6 at tt.
TURN_ON = 1.0
# Flicker noise slower than a millisecond record of conversions is left out.
LOWEST = 1e3
HIGHEST = 10e9

# S-curve: levels half a predicted sigma apart, in a fixed shuffled order, so that the decision before each one
# does not follow its level. 196 decisions give tran_over_ac to about 13 % (one sigma).
LEVELS = 7
DECISIONS = 28
# The first clock cycle from the DC point is slow (DP and DN reached the turn-on 9.8 ns after the edge at ss_cold
# on the extracted netlist), so the noiseless settling run holds CLK high until 7 ns after that single-shot turn-on.
# In the repeating clock VALID rose 3.3 to 6.6 ns after the edge at the five corners for inputs within 30 uV of the
# threshold, about 0.5 ns later for each decade nearer to it. The S-curve's CLK stays high until 3.5 ns after VALID
# rose at zero input, rounded up to the noise grid, which by that rate resolves inputs about 1 nV from the threshold.
SETTLE = 7e-9
SHORTEST = 11.2e-9
MARGIN = 3.5e-9
# The levels are centred on the threshold in the repeating clock, found on the last of three noiseless decisions.
# At tt on the extracted netlist it lay at -0.17 mV, against +0.70 mV for a single decision from the DC point; a
# second decision already read within 40 uV of a fifth at every corner.
CYCLES = 3
LOW = 3.2e-9
# The clock's and the inputs' corners sit 50 ps off the noise grid of 0.4 ns: where two breakpoints
# nearly coincide, ngspice stops on "Timestep too small" (it did at 12 ns on the extracted netlist).
EDGE = 1.05e-9
# The noise is trrandom's Gaussian steps rather than trnoise, which draws a new sequence on every run whatever
# the seed; trrandom repeats with the header's seed. Its one-sided density is 2 sigma^2 TS well below 1/TS, as for
# trnoise's 2 NA^2 NT. TS is about a tenth of T_int or less at every corner; at 0.2 ns a run took over two minutes.
# An RC of TS/4 rounds off the steps, which would otherwise reach the pair through the CLK edge's sampling; it
# takes 3 % off the density at 300 MHz. With bare steps tran_over_ac read 1.42 at tt, against 0.9 to 1.2 for trnoise.
NOISE_STEP = 0.4e-9
SMOOTHING = 0.1e-9
# With 0.4 ns steps the S-curve came out twice too wide at ss_cold, and the runs at ff_cold stopped on
# "Timestep too small" at BIAS with the trapezoidal rule, so the S-curve is integrated by Gear in 100 ps steps.
STEP = 100e-12
SEED = 1


def header_lines(header, netlist):
    return f'.include "{header}"\n.include "{netlist}"\nXdut inp inn clk en outp outn valid vdd 0 {CELL}\nVdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}'


def bias_deck(header, netlist):
    """CLK held high from DC; the symmetric start leads the operating point to the balanced, metastable point."""
    return f"""* noise bench: integration bias and .noise
{header_lines(header, netlist)}
Vclk clk 0 {{vdd}}
Vp inp 0 {MIDDLE} ac 1
Vn inn 0 {MIDDLE}
.nodeset v(xdut.dp)={{0.7*vdd}} v(xdut.dn)={{0.7*vdd}} v(xdut.op)={{0.3*vdd}} v(xdut.on)={{0.3*vdd}}
.option itl1=500
.control
op
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let op = v(xdut.op)
let on = v(xdut.on)
let tail = v(xdut.tail)
echo bench bias $&dp $&dn $&op $&on $&tail
noise v(xdut.dp, xdut.dn) vp dec 20 {LOWEST:g} {HIGHEST:g}
setplot noise1
wrdata spectrum.txt inoise_spectrum
.endc
.end
"""


def timing_deck(header, netlist, vdd):
    """T_int from a noiseless transient at zero input, and both ends of the range."""
    lines = [f"stop when v(valid) > {0.9 * vdd:g}", "tran 20p 24n", f"meas tran edge when v(clk)={vdd / 2:g} rise=1",
             "let middle = (v(xdut.dp) + v(xdut.dn)) / 2", f"meas tran turn when middle={TURN_ON} rise=1",
             "meas tran start min_at middle from=$&edge to=$&turn",
             "let integration = turn - start", "echo bench integration $&integration",
             "let latch = turn - edge", "echo bench turn $&latch", "destroy all",
             offset.ends_control((MIDDLE,), "bench end")]
    control = "\n".join(lines)
    return f"""* noise bench: integration time and both ends of the range
{header_lines(header, netlist)}
Vclk clk 0 pulse(0 {{vdd}} {EDGE:g} 100p 100p 30n 60n)
Vp inp 0 {MIDDLE}
Vn inn 0 {MIDDLE}
.option itl1=500 reltol=1e-4
.control
save v(clk) v(xdut.dp) v(xdut.dn) outp outn valid
{control}
.endc
.end
"""


def clock(high):
    return f"Vclk clk 0 pulse(0 {{vdd}} {EDGE:g} 100p 100p {high - 0.1e-9:g} {high + LOW:g})"


def repeating_deck(title, header, netlist, high, control, saved):
    return f"""* noise bench: {title}
{header_lines(header, netlist)}
{clock(high)}
Vp inp 0 {MIDDLE}
Vn inn 0 {MIDDLE}
.option itl1=500 method=gear
.control
save {saved}
{control}
.endc
.end
"""


def settle_deck(header, netlist, vdd, high):
    """The time from the second CLK edge to VALID at 90 %, at zero input."""
    second = EDGE + high + LOW
    control = "\n".join([f"tran {STEP:g} {second + high:.6g} 0 {STEP:g}",
                         f"meas tran valid when v(valid)={0.9 * vdd:g} rise=2",
                         f"let settle = valid - {second:.6g}", "echo bench settle $&settle"])
    return repeating_deck("settling in the repeating clock", header, netlist, high, control, "valid")


def centre_deck(header, netlist, high):
    """The threshold in the S-curve's repeating clock, by a noiseless bisection on the last of CYCLES decisions."""
    end = EDGE + (CYCLES - 1) * (high + LOW) + high - 0.2e-9
    lines = [f"let low = {-SPAN}", f"let high = {SPAN}", "let step = 0", f"while step < {STEPS}",
             "let middle = (low + high) / 2", f"let plus = {MIDDLE} + middle / 2", f"let minus = {MIDDLE} - middle / 2",
             "alter vp dc = $&plus", "alter vn dc = $&minus", f"tran {STEP:g} {end:.6g} 0 {STEP:g}",
             "let last = length(time) - 1",
             "if v(outp)[last] > v(outn)[last]", "let high = middle", "else", "let low = middle", "end",
             "destroy all", "let step = step + 1", "end", "let centre = (low + high) / 2", "echo bench centre $&centre"]
    return repeating_deck("threshold in the repeating clock", header, netlist, high, "\n".join(lines), "outp outn")


def order(differences):
    """The S-curve's inputs, each level DECISIONS times in a fixed shuffled order."""
    sequence = [difference for difference in differences for _ in range(DECISIONS)]
    random.Random(SEED).shuffle(sequence)
    return sequence


def scurve_deck(header, netlist, sequence, amplitude, high):
    """One transient with a repeating clock; each decision's input is set during the reset before it."""
    period = high + LOW
    points = {"p": [], "n": []}
    for k, difference in enumerate(sequence):
        for side, sign in (("p", 1), ("n", -1)):
            value = f"{MIDDLE + sign * difference / 2:.9g}"
            if k:
                start = (k - 1) * period + EDGE + high + 1e-9
                points[side] += [f"{start:.6g} {points[side][-1].split()[1]}", f"{start + 0.1e-9:.6g} {value}"]
            else:
                points[side].append(f"0 {value}")
    pwl = {side: "\n+ ".join(" ".join(values[i:i + 8]) for i in range(0, len(values), 8)) for side, values in points.items()}
    total = len(sequence) * period
    samples = []
    # the first decision starts from the DC point, where the threshold differs, so it is not recorded
    for k, difference in enumerate(sequence[1:], 1):
        index = math.floor((EDGE + high - 0.2e-9 + k * period) / NOISE_STEP)
        samples += [f"let difference = v(outp)[{index}] - v(outn)[{index}]", f"echo {difference:.9g} $&difference >> decisions.txt"]
    control = "\n".join(samples)
    return f"""* noise bench: S-curve with random noise at VINP
{header_lines(header, netlist)}
{clock(high)}
Vnoise raw 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {amplitude:.6g} 0)
Rnoise raw smooth 1k
Cnoise smooth 0 {SMOOTHING / 1e3:g}
Enoise inp inpq smooth 0 1
Vp inpq 0 pwl(
+ {pwl["p"]} )
Vn inn 0 pwl(
+ {pwl["n"]} )
.option itl1=500 method=gear
.control
save outp outn
tran {NOISE_STEP:g} {total:g} 0 {STEP:g}
linearize outp outn
{control}
.endc
.end
"""


def predicted(folder, bandwidth):
    """sqrt of the input-referred density integrated from LOWEST to the bandwidth (trapezoids in log f)."""
    rows = []
    for line in (folder / "spectrum.txt").read_text().split("\n"):
        words = line.split()
        if len(words) == 2:
            rows.append((float(words[0]), float(words[1]) ** 2))
    if len(rows) < 10 or rows[-1][0] < bandwidth:
        raise Refused(f".noise gave {len(rows)} points up to {rows[-1][0] if rows else 0:g} Hz, short of {bandwidth:g} Hz")
    total = 0.0
    for (f1, s1), (f2, s2) in zip(rows, rows[1:]):
        if f1 >= bandwidth:
            break
        if f2 > bandwidth:
            s2 = s1 + (s2 - s1) * math.log(bandwidth / f1) / math.log(f2 / f1)
            f2 = bandwidth
        total += (s1 * f1 + s2 * f2) / 2 * math.log(f2 / f1)
    return math.sqrt(total)


def main():
    folder, header, netlist = signoff_paths()
    vdd = supply(header)
    check_ports(netlist)
    for name in ("decisions.txt", "spectrum.txt", "prediction.txt"):
        (folder / name).unlink(missing_ok=True)

    # integration bias, balanced
    rows = {row[0]: [float(word) for word in row[1:]] for row in simulate(folder, "bias", bias_deck(header, netlist))}
    if "bias" not in rows:
        raise Refused("the bias run printed no operating point")
    dp, dn, op, on = rows["bias"][:4]
    if abs(dp - dn) > 1e-3 or abs(op - on) > 1e-3:
        print(f"noise: with CLK high the operating point is not the balanced one: DP {dp:.4g} V, DN {dn:.4g} V, OP {op:.4g} V, ON {on:.4g} V")
        return 0

    # T_int, both ends of the range
    timing = simulate(folder, "timing", timing_deck(header, netlist, vdd))
    failed = offset.check_ends([row[1:] for row in timing if row[0] == "end"], vdd, (MIDDLE,))
    if failed:
        print(f"noise: {failed}")
        return 0
    rows = {row[0]: float(row[1]) for row in timing if row[0] != "end"}
    if set(rows) != {"integration", "turn"}:
        raise Refused(f"the timing run printed {sorted(rows)}, not the integration time and the turn-on")
    integration = rows["integration"]
    if not 0 < integration < 10e-9:
        print(f"noise: DP and DN took {integration * 1e9:.3g} ns from their lowest point to reach {TURN_ON} V")
        return 0

    # CLK high time, then the threshold in the repeating clock
    slow = max(SHORTEST, math.ceil((rows["turn"] + SETTLE) / NOISE_STEP - 1e-6) * NOISE_STEP)
    rows = {row[0]: float(row[1]) for row in simulate(folder, "settle", settle_deck(header, netlist, vdd, slow))}
    if set(rows) != {"settle"} or not 0 < rows["settle"] < slow:
        raise Refused(f"the settling run printed {rows}, not a VALID rise within the second cycle")
    high = math.ceil((rows["settle"] + MARGIN) / NOISE_STEP - 1e-6) * NOISE_STEP
    rows = {row[0]: float(row[1]) for row in simulate(folder, "centre", centre_deck(header, netlist, high))}
    if set(rows) != {"centre"}:
        raise Refused(f"the centre run printed {sorted(rows)}, not the threshold")
    centre = rows["centre"]

    bandwidth = 1 / (2 * integration)
    sigma = predicted(folder, bandwidth)
    # white noise with the same variance over the bandwidth
    white = sigma ** 2 / bandwidth
    amplitude = math.sqrt(white / (2 * NOISE_STEP))
    (folder / "prediction.txt").write_text(
        f"vdd = {vdd}\nsigma_predicted = {sigma:.9g}\nintegration_s = {integration:.6g}\nbandwidth_hz = {bandwidth:.6g}\n"
        f"density_v2_per_hz = {white:.6g}\ncentre_v = {centre:.6g}\nclock_high_s = {high:.6g}\n")
    differences = [centre + (level - (LEVELS - 1) / 2) * sigma / 2 for level in range(LEVELS)]
    simulate(folder, "scurve", scurve_deck(header, netlist, [centre] + order(differences), amplitude, high))

    found = noise_fit.figures(folder)
    found |= {"tint_ns": integration * 1e9, "density_nv": math.sqrt(white) * 1e9}
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Refused, noise_fit.Refused) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        sys.exit(2)
