"""The conversion bench on sar8's schematic: codes, the register at the pins, and copies with deliberate bugs."""

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, one_line, patched_copy, run_deck

BENCHES = os.path.join(ROOT, "benches")
DECK = os.path.join(BENCHES, "conversion.sp")
REGISTER = os.path.join(BENCHES, "sar_register.spice")
SCRIPT = os.path.join(BENCHES, "conversion.py")
NETLIST = os.path.join(ROOT, "build", "cells", "sar8", "sar8.spice")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NGSPICE_ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted")
sys.path.insert(0, BENCHES)

import conversion  # noqa: E402
import make_driver_settling  # noqa: E402


def post(folder, *arguments):
    """The bench's post script on a run folder's waveforms."""
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=120)


def deck_text(conversions=5, reference=True, solver="sparse"):
    """The deck with fewer conversions (the run stops 1 ns into the next sampling phase), without its reference
    analysis, or with Sparse 1.3 in place of KLU."""
    text = open(DECK).read()
    if solver == "sparse":
        # The deck's KLU solver and charge tolerance are for the extracted block (run at all five corners). On this
        # schematic netlist KLU stopped on "Timestep too small" 90 ns into the run at tt (2026-12-25), and with the
        # 1e-15 C charge tolerance as well at 0.2 to 3.9 us, each time at VINN's branch. With Sparse and 0.2 ns steps
        # both analyses stopped the same way where SMP falls for the fifth conversion, and with 0.1 ns steps they
        # ran through, so the schematic copy takes Sparse, ngspice's charge tolerance and 0.1 ns.
        assert text.count(".option method=gear klu chgtol=1e-15\n") == 1
        text = text.replace(".option method=gear klu chgtol=1e-15\n", ".option method=gear\n")
        assert len(re.findall(r"(?m)^tran 1n \$&stop 0 \S+$", text)) == 2
        text = re.sub(r"(?m)^tran 1n \$&stop 0 \S+$", "tran 1n $&stop 0 0.1n", text)
    assert text.count(" conversions=5\n") == 1
    text = text.replace(" conversions=5\n", f" conversions={conversions}\n")
    if not reference:
        start, end = text.index("* The reference:"), text.index(".endc")
        text = text[:start] + text[end:]
    return text


def simulate(folder, netlist, conversions=5, reference=True, solver="sparse", corner="tt"):
    """The deck with the register in the folder (the product's unless a test put a copy there), then the post
    script."""
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / "sar_register.spice").exists():
        shutil.copy(REGISTER, folder / "sar_register.spice")
    deck = folder / "deck.sp"
    deck.write_text(deck_text(conversions, reference, solver))
    result = run_deck(folder, deck, netlist, corner, timeout=1200)
    assert result.returncode == 0 and not NGSPICE_ERRORS.search(result.stdout), result.stdout[-3000:]
    return post(folder, "--conversions", str(conversions))


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Four conversions on the schematic, and the first conversion alone on copies with deliberate bugs."""
    if not os.path.isfile(NETLIST):
        pytest.fail(f"{NETLIST} is missing: run make gds build/cells/sar8/sar8.spice first")

    def one(case):
        folder = tmp_path_factory.mktemp(case)
        if case == "typical":
            return folder, simulate(folder, NETLIST)
        # a case that fails in its first conversion does so before the post script reads the reference; a stuck
        # comparator converts, to a wrong code, so it needs the reference too
        reference = case in ("comparator_stuck_high", "comparator_stuck_low")
        if case.startswith("sar_register"):
            patched_copy(folder, REGISTER, case + ".patch")
            return folder, simulate(folder, NETLIST, 1, reference)
        netlist = patched_copy(folder, NETLIST, case + ".patch")
        return folder / "run", simulate(folder / "run", str(netlist), 1, reference)

    cases = ["typical", "sar_register_inverse_7", "sar_register_wrong_side_7", "sar_register_wrong_side_1",
             "comparator_stuck_high", "comparator_stuck_low", "comparator_stuck"]
    with ThreadPoolExecutor(3) as pool:
        return dict(zip(cases, pool.map(one, cases)))


@pytest.fixture(scope="module")
def waveforms(runs):
    return conversion.read(runs["typical"][0] / "conversion.txt")


def write(path, data):
    names = conversion.COLUMNS
    rows = [" ".join(f"{data[name][k]:.8e}" for name in names) for k in range(len(data["time"]))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def copied(data):
    return {name: list(values) for name, values in data.items()}


def edges(data, signal, sense):
    vdd = data["v(vdd)"][0]
    return [when for when, way in conversion.crossings(data["time"], data[f"v({signal})"], vdd / 2) if way == sense]


def set_between(data, column, start, stop, value):
    for k, when in enumerate(data["time"]):
        if start <= when <= stop:
            data[column][k] = value


def moved(data, column, start, stop, delay):
    """A copy with the column's stretch from start to stop moved by delay, and the level that it left behind filling
    the gap. Points are added where the moved stretch has its corners, so its edges stay exact."""
    before = data["time"]
    time = sorted(set(before) | {when + delay for when in before if start <= when <= stop}
                  | {start, stop, start + delay, stop + delay})
    found = {name: [conversion.value_at(before, values, when) for when in time] for name, values in data.items()}
    low, high = min(start, start + delay), max(stop, stop + delay)
    found[column] = [conversion.value_at(before, data[column], min(max(when - delay, start), stop))
                     if low <= when <= high else value for when, value in zip(time, found[column])]
    found["time"] = time
    return found


def window_of(data, number, bit):
    """The window after a bit's decision in one conversion, in ns."""
    start = edges(data, "smp", -1)[number - 1]
    strobes = [when for when in edges(data, "clk", 1) if when > start][:8]
    valid = [when for when in edges(data, "valid", 1) if when > start][:8]
    decision = 7 - bit
    switched = [when for signal in conversion.DRIVERS for when, _ in
                conversion.crossings(data["time"], data[f"v({signal})"], data["v(vdd)"][0] / 2)
                if valid[decision] < when < strobes[decision + 1]]
    return (strobes[decision + 1] - switched[0]) * 1e9


# the register and the driver bench agree

def test_window_is_the_driver_bench_window():
    assert conversion.window_parameter() == make_driver_settling.WINDOW


# ideal codes by hand: alpha 0.9 and VREF 3.3 V give LSB = 2 * 0.9 * 3.3 / 256 = 23.203125 mV

LSB = 0.023203125


@pytest.mark.parametrize("vd, code", [
    (0.0, 128), (-1e-9, 127),
    (5 * LSB + 1e-9, 133), (5 * LSB - 1e-9, 132),
    (-2.8, 7),                           # 128 - 2.8 / 23.203125 mV = 7.33
    (-128 * LSB + 1e-9, 0), (-128 * LSB - 1e-9, 0), (-3.3, 0),
    (127 * LSB + 1e-9, 255), (127 * LSB - 1e-9, 254), (128 * LSB + 1e-9, 255), (3.3, 255),
])
def test_ideal_code_by_hand(vd, code):
    assert conversion.ideal_code(vd, 0.9, 3.3) == code


def centre(code):
    return (code - 127.5) * LSB


@pytest.mark.parametrize("codes, worst", [([10, 247, 126, 128], 2), ([8, 247, 128, 130], 2), ([8, 247, 127, 128], 0)])
def test_code_error_is_the_largest_difference(codes, worst):
    # ideal codes 8, 247, 127, 128; the error of 2 comes first in one case and last in the other
    found = conversion.figures(0.9, 3.3, list(zip(codes, map(centre, [8, 247, 127, 128]))), 6.0, 190.0)
    assert [int(found[f"ideal_{number}"]) for number in range(1, 5)] == [8, 247, 127, 128]
    assert int(found["code_error"]) == worst


def test_alpha_from_the_vref_step():
    # VREF steps from 3.3 to 2.97 V; by the end of the step TOPP - TOPN has fallen by 0.3003 V: alpha 0.91
    time = [0.0, 10e-9, 11e-9, 30e-9, 31e-9, 40e-9, 40.1e-9, 50e-9]
    data = {"time": time, "v(vdd)": [3.3] * 8, "v(vref)": [3.3, 3.3, 2.97, 2.97, 3.3, 3.3, 3.3, 3.3],
            "v(smp)": [0, 0, 0, 0, 0, 0, 3.3, 3.3], "v(topp)": [1.65, 1.65, 1.35, 1.3497, 1.65, 1.65, 1.65, 1.65],
            "v(topn)": [1.65, 1.65, 1.65, 1.65, 1.65, 1.65, 1.65, 1.65]}
    assert conversion.measure_alpha(data) == pytest.approx(0.91, rel=1e-9)
    data["v(vref)"] = [3.3] * 8
    with pytest.raises(conversion.Refused):
        conversion.measure_alpha(data)


# the typical run

def test_five_codes_within_one(runs):
    found = figures(runs["typical"][1])
    names = (["alpha", "code_error", "window_ns", "convert_ns", "settling_lsb", "energy_pj", "energy_period"]
             + [f"{name}_{number}" for name in ("code", "ideal") for number in range(1, 6)]
             + [f"settling_bit{bit}_lsb" for bit in range(8)] + [f"energy_{number}_pj" for number in range(1, 6)]
             + [f"{part}_pj" for part in ("vdd_sampling", "vdd_conversion", "bias", "decisions", "vref_sampling",
                                          "vref_conversion")])
    assert sorted(found) == sorted(names)
    assert found["code_error"] == max(abs(found[f"code_{n}"] - found[f"ideal_{n}"]) for n in range(1, 6)) <= 1
    # near both ends of the range, the costliest code and either side of mid-scale
    assert found["ideal_1"] < 32 and found["ideal_3"] > 223
    assert (found["ideal_2"], found["ideal_4"], found["ideal_5"]) == (125, 127, 128)
    assert 0.85 < found["alpha"] < 1
    assert found["window_ns"] == make_driver_settling.WINDOW
    assert found["convert_ns"] < 250


def test_every_window_is_the_parameter(waveforms):
    spans = [window_of(waveforms, number, bit) for number in range(1, 6) for bit in range(7, 0, -1)]
    assert min(spans) == pytest.approx(6.0, abs=1e-3) and max(spans) == pytest.approx(6.0, abs=1e-3)


def test_window_just_past_the_limit(waveforms):
    shortest = conversion.convert(waveforms, 6.0)[1]
    conversion.convert(waveforms, shortest + 0.0009)
    with pytest.raises(conversion.Failed, match=r"^conversion 1, bit 7: the window is 6.000 ns, shorter than"):
        conversion.convert(waveforms, shortest + 0.0011)


@pytest.mark.parametrize("first, second", [(0.4, 0.2), (0.2, 0.4)])
def test_smallest_window_either_order(waveforms, first, second):
    # CLK rises early after bit 5 of conversion 1 and after bit 2 of conversion 3, by 0.4 and 0.2 ns or the
    # other way round; with a 5 ns parameter the smallest window is 5.6 ns both times
    data = waveforms
    for number, bit, early in ((1, 5, first), (3, 2, second)):
        start = edges(data, "smp", -1)[number - 1]
        strobe = [when for when in edges(data, "clk", 1) if when > start][8 - bit]
        data = moved(data, "v(clk)", strobe - 0.3e-9, strobe + 0.3e-9, -early * 1e-9)
    assert window_of(data, 1, 5) == pytest.approx(6 - first, abs=1e-4)
    assert window_of(data, 3, 2) == pytest.approx(6 - second, abs=1e-4)
    assert conversion.convert(data, 5.0)[1] == pytest.approx(5.6, abs=1e-4)


@pytest.mark.parametrize("first, second", [(20.0, 10.0), (10.0, 20.0)])
def test_longest_conversion_either_order(waveforms, first, second):
    # the eighth decision of conversions 2 and 4 comes late by 20 and 10 ns or the other way round
    data = waveforms
    lengths = []
    for number, late in ((2, first), (4, second)):
        start = edges(data, "smp", -1)[number - 1]
        last = [when for when in edges(data, "valid", 1) if when > start][7]
        lengths.append((last - start) * 1e9 + late)
        for column in ("v(valid)", "v(store)"):
            data = moved(data, column, last - 0.3e-9, last + 4e-9, late * 1e-9)
    assert conversion.convert(waveforms, 6.0)[2] + 10 < max(lengths)
    assert conversion.convert(data, 6.0)[2] == pytest.approx(max(lengths), abs=1e-4)


# broken waveforms: one line and no figure

def test_missing_conversion(tmp_path, waveforms):
    data = copied(waveforms)
    end = edges(data, "smp", -1)[4] - 1e-9
    keep = [k for k, when in enumerate(data["time"]) if when < end]
    write(tmp_path / "conversion.txt", {name: [values[k] for k in keep] for name, values in data.items()})
    assert one_line(post(tmp_path)) == "conversion: the run holds 4 conversions, not 5, so a code is missing"


def test_unfinished_conversion(tmp_path, waveforms):
    data = copied(waveforms)
    start = edges(data, "smp", -1)[4]
    fifth = [when for when in edges(data, "valid", 1) if when > start][4]
    keep = [k for k, when in enumerate(data["time"]) if when < fifth + 1e-9]
    write(tmp_path / "conversion.txt", {name: [values[k] for k in keep] for name, values in data.items()})
    assert one_line(post(tmp_path)) == "conversion: conversion 5 made 5 decisions, not eight, so no code is read"


def test_code_bit_at_neither_level(tmp_path, waveforms):
    data = copied(waveforms)
    end = edges(data, "smp", 1)[2]
    set_between(data, "v(b3)", end - 2e-9, end + 1e-9, 1.65)
    write(tmp_path / "conversion.txt", data)
    line = one_line(post(tmp_path))
    assert line == "conversion: conversion 2 has no code: the register's bit 3 is at neither level at its end"


def test_valid_high_at_a_strobe(waveforms):
    data = copied(waveforms)
    start = edges(data, "smp", -1)[1]
    valid = [when for when in edges(data, "valid", 1) if when > start]
    strobe = [when for when in edges(data, "clk", 1) if when > start][2]
    set_between(data, "v(valid)", valid[1] + 0.1e-9, strobe + 0.2e-9, 3.3)
    with pytest.raises(conversion.Failed, match=r"^conversion 2: VALID is not low at strobe 3$"):
        conversion.convert(data, 6.0)


def test_outputs_not_complementary_at_a_store(waveforms):
    data = copied(waveforms)
    start = edges(data, "smp", -1)[0]
    store = [when for when in edges(data, "store", 1) if when > start][3]
    set_between(data, "v(outp)", store - 0.2e-9, store + 0.2e-9, 3.3)
    set_between(data, "v(outn)", store - 0.2e-9, store + 0.2e-9, 3.3)
    with pytest.raises(conversion.Failed, match=r"^conversion 1, decision 4: OUTP and OUTN are not complementary"):
        conversion.convert(data, 6.0)


def test_stored_bit_against_outp(waveforms):
    # OUTP and OUTN swapped around the fourth store: bit 4 keeps what the register stored
    data = copied(waveforms)
    start = edges(data, "smp", -1)[0]
    store = [when for when in edges(data, "store", 1) if when > start][3]
    outp = conversion.value_at(data["time"], data["v(outp)"], store)
    high = 3.3 if outp < 1.65 else 0.0
    set_between(data, "v(outp)", store - 0.2e-9, store + 0.2e-9, high)
    set_between(data, "v(outn)", store - 0.2e-9, store + 0.2e-9, 3.3 - high)
    with pytest.raises(conversion.Failed, match=r"^conversion 1, decision 4: bit 4 holds ([01]), but OUTP was "
                                                r"(?!\1)[01] at its store$"):
        conversion.convert(data, 6.0)


def test_lsb_plate_that_moves(waveforms):
    data = copied(waveforms)
    start = edges(data, "smp", -1)[2]
    set_between(data, "v(dp0)", start + 50e-9, start + 60e-9, 0.0)
    with pytest.raises(conversion.Failed, match=r"^conversion 3: DP0 changed$"):
        conversion.convert(data, 6.0)


def test_driver_edge_outside_the_switching(waveforms):
    data = copied(waveforms)
    start = edges(data, "smp", -1)[0]
    set_between(data, "v(dn5)", start + 20e-9, start + 30e-9, 0.0)
    with pytest.raises(conversion.Failed, match=r"^conversion 1: DN5 changed at .* outside the switching"):
        conversion.convert(data, 6.0)


def test_unreadable_waveforms(tmp_path, waveforms):
    assert one_line(post(tmp_path / "none"), 2).startswith("conversion: error: cannot read the waveforms")
    (tmp_path / "conversion.txt").write_text("")
    assert one_line(post(tmp_path), 2).endswith("is empty")
    names = [name for name in conversion.COLUMNS if name != "v(store)"]
    (tmp_path / "conversion.txt").write_text(" ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n")
    assert one_line(post(tmp_path), 2).endswith("has no column v(store)")
    text = write(tmp_path / "conversion.txt", copied(waveforms)).read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "conversion.txt").write_text("\n".join(text))
    assert one_line(post(tmp_path), 2).endswith("line 101 holds something other than numbers")
    text[100] = " ".join(text[100].split()[:-1])
    (tmp_path / "conversion.txt").write_text("\n".join(text))
    assert re.search(r"line 101 has \d+ values for \d+ columns$", one_line(post(tmp_path), 2))


# broken registers and comparators, the first conversion alone

def test_wrong_side_after_the_first_decision(runs):
    # the stored bit and the switching agree, but the bit is not what OUTP said
    line = one_line(runs["sar_register_inverse_7"][1])
    assert re.fullmatch(r"conversion: conversion 1, decision 1: bit 7 holds ([01]), but OUTP was (?!\1)[01] at its store",
                        line), line


@pytest.mark.parametrize("bit", [7, 1])
def test_switching_against_the_stored_bit(runs, bit):
    line = one_line(runs[f"sar_register_wrong_side_{bit}"][1])
    if bit == 7:
        wanted = r"DP7 rose, but the stored bit 0 says DN7 rises|DN7 rose, but the stored bit 1 says DP7 rises"
    else:
        wanted = r"DP1 fell, but the stored bit 1 says DN1 falls|DN1 fell, but the stored bit 0 says DP1 falls"
    assert re.fullmatch(rf"conversion: conversion 1, bit {bit}: ({wanted})", line), line


@pytest.mark.parametrize("case, code", [("comparator_stuck_high", 255), ("comparator_stuck_low", 0)])
def test_comparator_stuck_at_one_level(runs, case, code):
    found = figures(runs[case][1])
    assert found["code_1"] == code
    assert found["code_error"] == abs(code - found["ideal_1"]) > 1


def test_comparator_that_never_decides(runs):
    # both input devices on VINN: the schematic's latch stays balanced
    line = one_line(runs["comparator_stuck"][1])
    assert line == "conversion: conversion 1 made 0 decisions, not eight, so no code is read"


def test_nothing_loads_the_top_plates():
    text = open(DECK).read().replace("\n+", " ")
    lines = [line for line in text.splitlines() if re.search(r"\btop[pn]\b", line) and not line.startswith("*")]
    assert [line.split()[0] for line in lines] == ["Xdut", ".ic", "wrdata", "wrdata"]


# settling against the reference

@pytest.fixture(scope="module")
def reference(runs):
    return conversion.read(runs["typical"][0] / "reference.txt")


def records(data, window=6.0):
    return conversion.convert(data, window)[3]


def shifted_at(data, column, when, delta):
    """A copy with delta added to a column within 0.3 ns of a time, so that the value at that time moves by delta."""
    found = copied(data)
    for k, at in enumerate(found["time"]):
        if abs(at - when) <= 0.3e-9:
            found[column][k] += delta
    return found


def errors_lsb(data, reference):
    """Each strobe's settling error in LSB_q, by conversion and bit."""
    rows = conversion.settling(data, records(data), reference, records(reference, conversion.REFERENCE_WINDOW))
    unit = conversion.lsb_q(3.3)
    return {(number, bit): error / unit for number, row in enumerate(rows, 1) for bit, error, _, _ in row}


def test_reference_is_the_deck_alterparam():
    text = open(DECK).read()
    assert f"alterparam window={conversion.REFERENCE_WINDOW:g}\n" in text
    assert f"alterparam sampling={conversion.REFERENCE_SAMPLING * 1e9:g}n\n" in text
    assert f"alterparam period={conversion.REFERENCE_PERIOD * 1e9:g}n\n" in text


def test_typical_settling_figures(runs, waveforms, reference):
    found = figures(runs["typical"][1])
    errors = errors_lsb(waveforms, reference)
    for bit in range(8):
        assert found[f"settling_bit{bit}_lsb"] == pytest.approx(
            max(abs(value) for (_, row_bit), value in errors.items() if row_bit == bit), rel=1e-3)
    assert found["settling_lsb"] == max(found[f"settling_bit{bit}_lsb"] for bit in range(8))
    # the MSB is decided before any plate moves: only the sampled charge and the comparator's start count
    assert found["settling_bit7_lsb"] < 0.01


@pytest.mark.parametrize("first, second", [(0.030, 0.020), (0.020, 0.030)])
def test_largest_settling_error_either_order(waveforms, reference, first, second):
    # 30 mV and 20 mV added to TOPP at strobe 3 of conversion 1 and strobe 6 of conversion 4, either way round
    data = waveforms
    for number, decision, delta in ((1, 3, first), (4, 6, second)):
        start = edges(data, "smp", -1)[number - 1]
        strobe = [when for when in edges(data, "clk", 1) if when > start][decision - 1]
        data = shifted_at(data, "v(topp)", strobe, delta)
    before, after = errors_lsb(waveforms, reference), errors_lsb(data, reference)
    unit = conversion.lsb_q(3.3)
    assert after[(1, 5)] == pytest.approx(before[(1, 5)] + first / unit, abs=1e-6)
    assert after[(4, 2)] == pytest.approx(before[(4, 2)] + second / unit, abs=1e-6)
    rows = conversion.settling(data, records(data), reference, records(reference, conversion.REFERENCE_WINDOW))
    found = conversion.settling_figures(rows, 3.3)
    largest = (1, 5) if first > second else (4, 2)
    assert float(found["settling_lsb"]) == pytest.approx(abs(after[largest]), rel=1e-3)


def test_settling_lsb_follows_the_run_reference(waveforms, reference):
    # the same waveforms with VREF at 3.0 V: LSB_q is 0.85 * 2 * 3.0 / 256, so each figure grows by 3.3 / 3.0
    data = copied(waveforms)
    data["v(vref)"] = [value * 3.0 / 3.3 for value in data["v(vref)"]]
    rows = conversion.settling(data, records(data), reference, records(reference, conversion.REFERENCE_WINDOW))
    at_3v0 = conversion.settling_figures(rows, conversion.value_at(data["time"], data["v(vref)"], 1e-6))
    at_3v3 = conversion.settling_figures(rows, 3.3)
    assert float(at_3v0["settling_lsb"]) == pytest.approx(float(at_3v3["settling_lsb"]) * 3.3 / 3.0, rel=1e-3)
    assert conversion.lsb_q(3.0) == pytest.approx(0.85 * 2 * 3.0 / 256, rel=1e-12)


def test_reference_window_just_past_the_limit(reference):
    shortest = conversion.convert(reference, 60.0)[1]
    conversion.convert(reference, shortest + 0.0009)
    with pytest.raises(conversion.Failed, match=r"^conversion 1, bit 7: the window is 60.000 ns, shorter than"):
        conversion.convert(reference, shortest + 0.0011)


def test_reference_that_decided_other_bits(waveforms, reference):
    held = records(reference, conversion.REFERENCE_WINDOW)
    held[1] = dict(held[1], bits=dict(held[1]["bits"]))
    held[1]["bits"][5] ^= 1
    with pytest.raises(conversion.Failed, match=r"^conversion 2: the reference decided bit 5 as [01], not [01], so "
                                                r"no settling error is measured$"):
        conversion.settling(waveforms, records(waveforms), reference, held)


def test_post_refuses_a_reference_with_other_codes(tmp_path, waveforms, reference):
    # the reference's second and third periods swapped: each still converts, but to the other's code
    write(tmp_path / "conversion.txt", waveforms)
    rises = edges(reference, "smp", 1)
    time = reference["time"]

    def block(first, last, shift):
        return [(when + shift, k) for k, when in enumerate(time) if first <= when < last]

    # cut 100 ns into each sampling phase, where the register holds its sampling state
    cuts = [rise + 100e-9 for rise in rises]
    period = cuts[2] - cuts[1]
    order = (block(0.0, cuts[1], 0.0) + block(cuts[2], cuts[3], -period) + block(cuts[1], cuts[2], period)
             + block(cuts[3], time[-1] + 1.0, 0.0))
    swapped = {name: [values[k] for _, k in order] for name, values in reference.items()}
    swapped["time"] = [when for when, _ in order]
    write(tmp_path / "reference.txt", swapped)
    line = one_line(post(tmp_path))
    assert re.fullmatch(r"conversion: conversion 2: the reference decided bit \d as [01], not [01], so no settling "
                        r"error is measured", line), line


def test_post_refuses_a_missing_or_garbled_reference(tmp_path, waveforms, reference):
    write(tmp_path / "conversion.txt", waveforms)
    assert one_line(post(tmp_path), 2).startswith("conversion: error: cannot read the waveforms")
    text = write(tmp_path / "reference.txt", reference).read_text().split("\n")
    text[200] = text[200].replace("e", "x", 1)
    (tmp_path / "reference.txt").write_text("\n".join(text))
    assert one_line(post(tmp_path), 2).endswith("line 201 holds something other than numbers")


# settling terms for lacis lin

def strobe_rows(points, unit=2 * 3.3 / 256):
    """Settling rows of one bit from (residue, error, previous) in LSB of the ideal DAC, one conversion each."""
    return [[(4, error * unit, residue * unit, previous)] for residue, error, previous in points]


def test_terms_leave_out_an_error_that_only_shrinks_the_residue():
    # 3 % of each residue, towards zero, on both sides of the decision level and after both decisions
    points = [(residue, -0.03 * residue, previous) for residue in (-12.0, -3.0, 5.0, 9.0) for previous in (0, 1)]
    terms, left_out = conversion.settling_terms(strobe_rows(points), 3.3)
    assert left_out == [6, 5, 3, 2, 1, 0]
    assert terms["settling_offset"]["b5"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("previous", [0, 1])
def test_terms_find_a_shift_towards_the_previous_decision(previous):
    # a plate that has not settled leaves the top plates 0.4 LSB on the previous decision's side
    toward = 1 if previous else -1
    points = [(residue, toward * 0.4 - 0.02 * residue, previous) for residue in (-6.0, -2.0, 3.0, 7.0)]
    terms, _ = conversion.settling_terms(strobe_rows(points), 3.3)
    assert terms["settling_offset"]["b5"] == pytest.approx(0.4, abs=1e-9)


def test_terms_from_the_nearest_strobes_either_side():
    # after a 1: residues -1 (error +0.5) and +2 (error +0.2) interpolate to +0.4 at the decision level; the far
    # strobe at +20 does not count
    points = [(-1.0, 0.5, 1), (2.0, 0.2, 1), (20.0, -3.0, 1)]
    terms, _ = conversion.settling_terms(strobe_rows(points), 3.3)
    assert terms["settling_offset"]["b5"] == pytest.approx(0.4, abs=1e-9)


def test_typical_terms_file_reads_in_lacis_lin(runs, tmp_path):
    folder = runs["typical"][0]
    terms = json.loads((folder / "settling.json").read_text())
    assert set(terms) == {"settling_offset"}
    assert set(terms["settling_offset"]) <= {f"b{bit}" for bit in range(1, 8)}
    weights = os.path.join(ROOT, "tests", "cases", "lin", "ideal8.json")
    result = subprocess.run([sys.executable, "-m", "lacis", "lin", "--weights", weights, "--bits", "8", "--terms",
                             str(folder / "settling.json"), "--out", str(tmp_path / "dnl.csv")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "eq. (14)" in result.stdout


# energy

def flat_run(current, quiet, last_store, stop=1.0e-6 + 1e-9):
    """One period from 0 to 1 us with SMP falling at 750 ns, a VDD current of `current` (A) everywhere but the
    last 40 ns before 1 us, where it is `quiet`, and no current from VREF."""
    time = [k * 1e-9 for k in range(int(round(stop * 1e9)) + 1)]
    level = [quiet if 960 <= k <= 1000 else current for k in range(len(time))]
    data = {"time": time, "v(vdd)": [3.3] * len(time), "i(vdd)": [-value for value in level],
            "v(vref)": [3.3] * len(time), "i(vref)": [0.0] * len(time)}
    record = {"rise": 0.0, "start": 0.75e-6, "stores": [last_store]}
    return data, [record]


def test_energy_of_a_period_by_hand():
    # 10 uA from 3.3 V for 960 ns and 2 uA for the last 40 ns: 31.68 + 0.264 pJ; the bias is 2 uA held over the
    # 250 ns conversion phase, 1.65 pJ
    data, record = flat_run(10e-6, 2e-6, 0.9e-6)
    found = conversion.energy(data, record)[0]
    assert found["period"] * 1e12 == pytest.approx(31.944, rel=1e-3)
    assert found["vdd_sampling"] * 1e12 == pytest.approx(24.75, rel=1e-3)
    assert found["bias"] * 1e12 == pytest.approx(1.65, rel=1e-3)
    assert found["decisions"] * 1e12 == pytest.approx(found["vdd_conversion"] * 1e12 - 1.65, rel=1e-6)
    assert found["vref_sampling"] == found["vref_conversion"] == 0


def test_bias_window_just_past_the_last_store():
    # the quiet 40 ns must start at least 10 ns after the last store
    conversion.energy(*flat_run(10e-6, 2e-6, 0.95e-6 - 0.1e-9))
    with pytest.raises(conversion.Failed, match=r"^period 1: the last store comes 49.9 ns before the period ends"):
        conversion.energy(*flat_run(10e-6, 2e-6, 0.95e-6 + 0.1e-9))


def test_period_that_is_not_whole():
    conversion.energy(*flat_run(10e-6, 2e-6, 0.9e-6, stop=1.0e-6))
    with pytest.raises(conversion.Failed, match=r"^period 1 is not whole in the run"):
        conversion.energy(*flat_run(10e-6, 2e-6, 0.9e-6, stop=0.999e-6))


@pytest.mark.parametrize("first, second", [(1.10, 1.05), (1.05, 1.10)])
def test_largest_period_either_order(waveforms, first, second):
    # VREF's current scaled by 1.10 and 1.05 in periods 2 and 4, either way round
    data = copied(waveforms)
    rises = edges(data, "smp", 1)
    for number, scale in ((2, first), (4, second)):
        for k, when in enumerate(data["time"]):
            if rises[number - 1] <= when < rises[number]:
                data["i(vref)"][k] *= scale
    periods = conversion.energy(data, records(data))
    found = conversion.energy_figures(periods)
    assert found["energy_period"] == ("2" if first > second else "4")
    assert float(found["energy_pj"]) == pytest.approx(max(period["period"] for period in periods) * 1e12, rel=1e-3)


def test_typical_energy_figures(runs):
    found = figures(runs["typical"][1])
    assert found["energy_pj"] == max(found[f"energy_{number}_pj"] for number in range(1, 6))
    parts = sum(found[f"{part}_pj"] for part in ("vdd_sampling", "vdd_conversion", "vref_sampling", "vref_conversion"))
    assert found["energy_pj"] == pytest.approx(parts, rel=1e-3)
    assert found["bias_pj"] + found["decisions_pj"] == pytest.approx(found["vdd_conversion_pj"], rel=1e-3)
    assert 0 < found["bias_pj"] < found["vdd_conversion_pj"]
