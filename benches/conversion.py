"""conversion: reads the conversion deck's two runs, checks the SAR register at sar8's pins, prints codes, settling
and energy."""

import argparse
import json
import math
import os
import re
import sys

BITS = range(7, -1, -1)
DRIVERS = [f"dp{bit}" for bit in BITS] + [f"dn{bit}" for bit in BITS]
LOGIC = ["smp", "clk", "valid", "store"] + DRIVERS
COLUMNS = (["time", "v(vdd)", "v(vref)", "v(smp)", "v(clk)", "v(valid)", "v(outp)", "v(outn)", "v(store)"]
           + [f"v({name})" for name in DRIVERS] + [f"v(b{bit})" for bit in BITS]
           + ["vd", "v(topp)", "v(topn)", "i(vdd)", "i(vref)"])
CONVERSIONS = 5
DECISIONS = 8
# the reference run: the deck's alterparam lines
REFERENCE_WINDOW = 60.0
REFERENCE_SAMPLING = 250e-9
REFERENCE_PERIOD = 900e-9
PERIOD = 1e-6
# the comparator's bias current is read over the end of each conversion phase, clear of the last decision
QUIET = 40e-9
QUIET_AFTER_STORE = 10e-9
# DP7 = DN7 = 0 and every other driver input at 1, CLK low
SAMPLING_STATE = {"clk": 0, "dp7": 0, "dn7": 0} | {f"d{side}{bit}": 1 for side in "pn" for bit in range(6, -1, -1)}
# a logic level is resolved within 10 % of a rail
RESOLVED = 0.1
# the waveforms hold times to 8 digits, 0.04 ps at 4 us
TIME_TOLERANCE = 1e-12
REGISTER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sar_register.spice")


class Refused(Exception):
    """The waveforms or the register model cannot be read."""


class Failed(Exception):
    """A conversion or the register did not do what is checked."""


def window_parameter(path=REGISTER):
    """The register's default window in ns, from its .subckt line."""
    try:
        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
    except OSError as error:
        raise Refused(f"cannot read the register model: {error}") from None
    found = re.search(r"(?im)^\.subckt\s+sar_register\b[^\n]*?\bwindow\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise Refused(f"{path} gives sar_register no window")
    return float(found[1])


def ideal_code(vd, alpha, vref):
    """floor(128 + Vd / LSB) within 0 to 255, LSB = 2 alpha VREF / 256."""
    code = math.floor(128 + vd / (2 * alpha * vref / 256))
    return min(max(code, 0), 255)


def read(path):
    """{column: [values]} of the deck's wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Refused(f"cannot read the waveforms: {error}") from None
    except UnicodeDecodeError:
        raise Refused(f"{path} is not text") from None
    if not lines:
        raise Refused(f"{path} is empty")
    names = lines[0].split()
    if missing := [name for name in COLUMNS if name not in names]:
        raise Refused(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise Refused(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Refused(f"{path} line {number} holds something other than numbers") from None
        if not all(map(math.isfinite, values)):
            raise Refused(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise Refused(f"{path} holds no transient")
    # XSPICE's events can put two points closer than the file's eight digits
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise Refused(f"{path} has times that go back")
    return {name: columns[name] for name in COLUMNS}


def crossings(time, values, level):
    """[(time, +1 rising or -1 falling)] where the waveform crosses the level, by linear interpolation."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] > level, values[k] > level
        if before != after:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            found.append((time[k - 1] + share * (time[k] - time[k - 1]), 1 if after else -1))
    return found


def value_at(time, values, when):
    """The waveform at a time, by linear interpolation."""
    if not time[0] <= when <= time[-1]:
        raise Refused(f"the waveforms hold no point at {when * 1e9:.3f} ns")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def level(value, vdd):
    """1 or 0 within RESOLVED of a rail, None between."""
    if value >= (1 - RESOLVED) * vdd:
        return 1
    if value <= RESOLVED * vdd:
        return 0
    return None


def measure_alpha(data):
    """The step of TOPP - TOPN over the step of VREF, between the ends of its two plateaus before the first sampling
    phase."""
    time, vref = data["time"], data["v(vref)"]
    rises = [when for when, sense in crossings(time, data["v(smp)"], data["v(vdd)"][0] / 2) if sense > 0]
    before = [k for k in range(len(time)) if not rises or time[k] < rises[0]]
    start = vref[0]
    low = min(vref[k] for k in before)
    if start - low < 0.05 * start:
        raise Refused("VREF does not step down before the first sampling phase, so alpha cannot be measured")
    upper = next(k for k in before if vref[k] < start - 1e-6) - 1
    lower = max(k for k in before if vref[k] < low + 1e-6)
    difference = [p - n for p, n in zip(data["v(topp)"], data["v(topn)"])]
    return (difference[upper] - difference[lower]) / (vref[upper] - vref[lower])


def switchback(bit, stored):
    """(driver input, +1 rising or -1 falling) after a bit's decision: after bit 7 the higher side's plate falls,
    after the others the lower side's rises."""
    if bit == 7:
        return ("dp7" if stored else "dn7"), 1
    return (f"dn{bit}" if stored else f"dp{bit}"), -1


def check_conversion(data, edges, number, start, stop, window):
    """One conversion from SMP's fall to the next rise: (code, sampled Vd, [windows], time to the eighth decision,
    {start, stop, strobes, stores, bits})."""
    time = data["time"]
    vdd = data["v(vdd)"][0]
    name = f"conversion {number}"

    def at(signal, when):
        return level(value_at(time, data[f"v({signal})"], when), vdd)

    def rises(signal):
        return [when for when, sense in edges[signal] if sense > 0 and start < when < stop]

    if {signal: at(signal, start) for signal in SAMPLING_STATE} != SAMPLING_STATE:
        raise Failed(f"{name}: the register does not hold the sampling state when SMP falls")
    valid, strobes, stores = rises("valid"), rises("clk"), rises("store")
    if len(valid) != DECISIONS:
        raise Failed(f"{name} made {len(valid)} decision{'s' * (len(valid) != 1)}, not eight, so no code is read")
    if len(strobes) != DECISIONS or len(stores) != DECISIONS:
        raise Failed(f"{name} has {len(strobes)} strobes and {len(stores)} stores for its eight decisions")
    order = [when for group in zip(strobes, valid, stores) for when in group]
    if order != sorted(order):
        raise Failed(f"{name}: strobes, VALID rises and stores do not take turns")
    bits = {bit: at(f"b{bit}", stop) for bit in BITS}
    if missing := [bit for bit in BITS if bits[bit] is None]:
        raise Failed(f"{name} has no code: the register's bit {missing[0]} is at neither level at its end")
    for decision, (strobe, store) in enumerate(zip(strobes, stores), 1):
        if at("valid", strobe) != 0:
            raise Failed(f"{name}: VALID is not low at strobe {decision}")
        outputs = at("outp", store), at("outn", store)
        if None in outputs or outputs[0] == outputs[1]:
            raise Failed(f"{name}, decision {decision}: OUTP and OUTN are not complementary and resolved at the store")
        bit = 8 - decision
        if bits[bit] != outputs[0]:
            raise Failed(f"{name}, decision {decision}: bit {bit} holds {bits[bit]}, but OUTP was {outputs[0]} at its store")

    moves = sorted((when, signal, sense) for signal in DRIVERS for when, sense in edges[signal] if start < when < stop)
    if fixed := [signal for _, signal, _ in moves if signal in ("dp0", "dn0")]:
        raise Failed(f"{name}: {fixed[0].upper()} changed")
    windows = []
    for decision, bit in enumerate(range(7, 0, -1)):
        after = [move for move in moves if valid[decision] < move[0] < strobes[decision + 1]]
        if len(after) != 1 or after[0][1] not in (f"dp{bit}", f"dn{bit}"):
            changed = " and ".join(signal.upper() for _, signal, _ in after) or "nothing"
            raise Failed(f"{name}, bit {bit}: {changed} changed after its decision, not one of DP{bit} and DN{bit}")
        when, signal, sense = after[0]
        wanted = switchback(bit, bits[bit])
        if (signal, sense) != wanted:
            raise Failed(f"{name}, bit {bit}: {signal.upper()} {'rose' if sense > 0 else 'fell'}, but the stored bit "
                         f"{bits[bit]} says {wanted[0].upper()} {'rises' if wanted[1] > 0 else 'falls'}")
        if strobes[decision + 1] - when < window * 1e-9 - TIME_TOLERANCE:
            raise Failed(f"{name}, bit {bit}: the window is {(strobes[decision + 1] - when) * 1e9:.3f} ns, shorter "
                         f"than the register's {window:g} ns")
        windows.append(strobes[decision + 1] - when)
    if stray := [move for move in moves if not any(valid[k] < move[0] < strobes[k + 1] for k in range(DECISIONS - 1))]:
        raise Failed(f"{name}: {stray[0][1].upper()} changed at {stray[0][0] * 1e9:.2f} ns, outside the switching "
                     f"after a decision")
    code = sum(bits[bit] << bit for bit in BITS)
    record = {"start": start, "stop": stop, "strobes": strobes, "stores": stores, "bits": bits}
    return code, value_at(time, data["vd"], start), windows, valid[-1] - start, record


def convert(data, window, conversions=CONVERSIONS):
    """The checked conversions: [(code, sampled Vd)], the smallest window and the longest conversion, both in ns,
    and each conversion's record."""
    time = data["time"]
    vdd = data["v(vdd)"][0]
    edges = {signal: crossings(time, data[f"v({signal})"], vdd / 2) for signal in LOGIC}
    sampling = [when for when, sense in edges["smp"] if sense > 0]
    ends = [when for when, sense in edges["smp"] if sense < 0]
    if len(ends) < conversions:
        raise Failed(f"the run holds {len(ends)} conversions, not {conversions}, so a code is missing")
    if len(ends) > conversions:
        raise Failed(f"the run holds {len(ends)} conversions, not {conversions}")
    for when, sense in edges["clk"]:
        if sense > 0 and any(rise <= when <= fall for rise, fall in zip(sampling, ends)):
            raise Failed(f"CLK rises at {when * 1e9:.2f} ns, while SMP is high")
    results, windows, lengths, records = [], [], [], []
    for number, start in enumerate(ends, 1):
        stop = next((when for when in sampling if when > start), time[-1])
        code, vd, spans, length, record = check_conversion(data, edges, number, start, stop, window)
        record["rise"] = sampling[number - 1] if number <= len(sampling) else None
        results.append((code, vd))
        windows += spans
        lengths.append(length)
        records.append(record)
    return results, min(windows) * 1e9, max(lengths) * 1e9, records


def lsb_q(vref):
    """LSB_q = 0.85 * 2 * VREF / 256 of the run's own reference."""
    return 0.85 * 2 * vref / 256


def topplate_at(data, when):
    return value_at(data["time"], data["v(topp)"], when) - value_at(data["time"], data["v(topn)"], when)


def settling(data, records, reference, held):
    """TOPP - TOPN at every strobe against the reference's at the same strobe, where each bit pattern was held
    long: [[(bit, error, held residue, previous bit)] for each conversion], in volts. The reference must have
    decided the same bits."""
    if len(held) != len(records):
        raise Failed(f"the reference holds {len(held)} conversions, not {len(records)}")
    found = []
    for number, (fast, slow) in enumerate(zip(records, held), 1):
        if differ := [bit for bit in BITS if fast["bits"][bit] != slow["bits"][bit]]:
            raise Failed(f"conversion {number}: the reference decided bit {differ[0]} as {slow['bits'][differ[0]]}, "
                         f"not {fast['bits'][differ[0]]}, so no settling error is measured")
        rows = []
        for decision, (strobe, settled) in enumerate(zip(fast["strobes"], slow["strobes"])):
            bit = 7 - decision
            residue = topplate_at(reference, settled)
            previous = fast["bits"][bit + 1] if bit < 7 else None
            rows.append((bit, topplate_at(data, strobe) - residue, residue, previous))
        found.append(rows)
    return found


def settling_terms(errors, vref, bits=8):
    """Each bit's settling offset for lacis lin, equation (14), in LSB of the ideal DAC (2 VREF / 256): the shift
    of the bit's decision level towards the previous decision. ({b<i>: offset}, [bits left out])

    Each strobe's error and held residue are oriented towards the previous decision, and the error is
    interpolated to zero residue between the nearest strobe on either side, because only the error at the
    decision level moves a decision: an error that shrinks every residue by a few percent moves none. A bit
    with no strobe on one side of its decision level has no offset that this run can tell, and is left out.
    """
    unit = 2 * vref / 2 ** bits
    terms, left_out = {}, []
    for bit in range(bits - 2, -1, -1):
        points = [((1 if previous else -1) * residue / unit, (1 if previous else -1) * error / unit)
                  for rows in errors for row_bit, error, residue, previous in rows if row_bit == bit]
        above = [point for point in points if point[0] > 0]
        below = [point for point in points if point[0] < 0]
        if not above or not below:
            left_out.append(bit)
            continue
        (x1, y1), (x2, y2) = min(below, key=lambda point: -point[0]), min(above, key=lambda point: point[0])
        terms[f"b{bit + 1}"] = y1 - x1 * (y2 - y1) / (x2 - x1)
    return {"settling_offset": terms}, left_out


def integral(time, values, start, stop):
    """Trapezoidal integral of a waveform from start to stop, with the ends interpolated."""
    inside = [k for k, when in enumerate(time) if start < when < stop]
    points = [(start, value_at(time, values, start))] + [(time[k], values[k]) for k in inside]
    points.append((stop, value_at(time, values, stop)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def energy(data, records):
    """Energy from VDD and VREF over each whole period, from SMP's rise to 1 us later: [{name: joules}] with the
    sampling and conversion phases apart and the comparator's bias, its quiet VDD current at the end of the
    conversion phase held over the phase."""
    time = data["time"]
    power = {supply: [-v * i for v, i in zip(data[f"v({supply})"], data[f"i({supply})"])] for supply in ("vdd", "vref")}
    periods = []
    for number, record in enumerate(records, 1):
        rise, fall = record["rise"], record["start"]
        if rise is None or rise + PERIOD > time[-1] + TIME_TOLERANCE:
            raise Failed(f"period {number} is not whole in the run, so its energy is not measured")
        end = min(rise + PERIOD, time[-1])
        if end - QUIET < record["stores"][-1] + QUIET_AFTER_STORE:
            raise Failed(f"period {number}: the last store comes {(end - record['stores'][-1]) * 1e9:.1f} ns before "
                         f"the period ends, too late to read the comparator's bias current after it")
        found = {}
        for supply in ("vdd", "vref"):
            found[f"{supply}_sampling"] = integral(time, power[supply], rise, fall)
            found[f"{supply}_conversion"] = integral(time, power[supply], fall, end)
        quiet = integral(time, power["vdd"], end - QUIET, end) / QUIET
        found["bias"] = quiet * (end - fall)
        found["decisions"] = found["vdd_conversion"] - found["bias"]
        found["period"] = sum(found[f"{supply}_{phase}"] for supply in ("vdd", "vref")
                              for phase in ("sampling", "conversion"))
        periods.append(found)
    return periods


def figures(alpha, vref, results, window_ns, convert_ns):
    """The printed figures: alpha, each code and its ideal code, the largest difference, the smallest window and the
    longest conversion."""
    found = {"alpha": f"{alpha:.6g}"}
    errors = []
    for number, (code, vd) in enumerate(results, 1):
        ideal = ideal_code(vd, alpha, vref)
        found[f"code_{number}"] = str(code)
        found[f"ideal_{number}"] = str(ideal)
        errors.append(abs(code - ideal))
    found["code_error"] = str(max(errors))
    found["window_ns"] = f"{window_ns:.3f}"
    found["convert_ns"] = f"{convert_ns:.1f}"
    return found


def settling_figures(errors, vref):
    """The largest settling error in LSB_q over every strobe, and each bit's largest."""
    unit = lsb_q(vref)
    found = {}
    for bit in BITS:
        found[f"settling_bit{bit}_lsb"] = max(abs(error) for rows in errors for row_bit, error, _, _ in rows
                                              if row_bit == bit) / unit
    found["settling_lsb"] = max(found.values())
    return {name: f"{value:.4g}" for name, value in found.items()}


def energy_figures(periods):
    """energy_pj, the largest period, with its parts, and each period's total."""
    found = {f"energy_{number}_pj": f"{period['period'] * 1e12:.4g}" for number, period in enumerate(periods, 1)}
    worst = max(range(len(periods)), key=lambda k: periods[k]["period"])
    found["energy_period"] = str(worst + 1)
    for part in ("vdd_sampling", "vdd_conversion", "bias", "decisions", "vref_sampling", "vref_conversion"):
        found[f"{part}_pj"] = f"{periods[worst][part] * 1e12:.4g}"
    found["energy_pj"] = f"{periods[worst]['period'] * 1e12:.4g}"
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="?", help="the deck's conversion.txt (default: the one in $SIGNOFF_DIR)")
    parser.add_argument("--reference", help="the deck's reference.txt (default: beside the waveforms)")
    parser.add_argument("--terms", help="settling terms file for lacis lin (default: settling.json beside the "
                                        "waveforms)")
    parser.add_argument("--conversions", type=int, default=CONVERSIONS, help="conversions that the deck makes")
    args = parser.parse_args()
    path = args.waveforms or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "conversion.txt")
    folder = os.path.dirname(os.path.abspath(path))
    window = window_parameter()
    data = read(path)
    try:
        results, window_ns, convert_ns, records = convert(data, window, args.conversions)
    except Failed as failure:
        print(f"conversion: {failure}")
        return 0
    # the reference only once the conversions themselves hold
    reference = read(args.reference or os.path.join(folder, "reference.txt"))
    try:
        held = convert(reference, REFERENCE_WINDOW, args.conversions)[3]
    except Failed as failure:
        print(f"conversion: the reference: {failure}")
        return 0
    try:
        vref = value_at(data["time"], data["v(vref)"], records[0]["start"])
        errors = settling(data, records, reference, held)
        terms, left_out = settling_terms(errors, vref)
        periods = energy(data, records)
    except Failed as failure:
        print(f"conversion: {failure}")
        return 0
    found = figures(measure_alpha(data), vref, results, window_ns, convert_ns)
    found.update(settling_figures(errors, vref))
    found.update(energy_figures(periods))
    terms_path = args.terms or os.path.join(folder, "settling.json")
    try:
        with open(terms_path, "w") as handle:
            json.dump(terms, handle, indent=1)
    except OSError as error:
        raise Refused(f"cannot write the settling terms: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value}")
    if left_out:
        names = ", ".join(f"b{bit + 1}" for bit in left_out)
        print(f"conversion: settling terms: {names} (bit{'s' * (len(left_out) > 1)} "
              f"{', '.join(map(str, left_out))}) saw no residue on one side of the decision level, so "
              f"{os.path.basename(terms_path)} leaves them out")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Refused as error:
        print(f"conversion: error: {error}", file=sys.stderr)
        sys.exit(2)
