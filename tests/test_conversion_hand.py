"""The conversion bench on the extracted block at tt against hand calculations and a second simulation."""

import math
import os
import re
import sys

import pytest

from conftest import ROOT, extract, run_deck
from test_conversion import FIGURE, edges, simulate

sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import conversion  # noqa: E402
import driver_hand  # noqa: E402
import energy_hand  # noqa: E402

TOPPLATE = os.path.join(ROOT, "benches", "topplate.sp")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Magic's extraction of the built block, its array and its comparator, as the benches see them in sign-off."""
    return extract(tmp_path_factory.mktemp("extracted"), "sar8", "cdac8", "comparator", timeout=900)


@pytest.fixture(scope="module")
def totals(extracted, tmp_path_factory):
    """Each top plate's total by AC on the extracted block, in fF (the topplate bench)."""
    folder = tmp_path_factory.mktemp("topplate")
    result = run_deck(folder, TOPPLATE, extracted / "sar8.spice", "tt", timeout=300)
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert result.returncode == 0 and {"topp_ff", "topn_ff"} <= set(found), result.stdout[-2000:]
    return found


@pytest.fixture(scope="module")
def one(extracted, tmp_path_factory):
    """One conversion (code 8) and its reference on the extracted block at tt, with the deck's own KLU solver."""
    folder = tmp_path_factory.mktemp("one")
    result = simulate(folder, str(extracted / "sar8.spice"), 1, solver="klu")
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert found.get("code_1") == 8, result.stdout
    return folder, found


def array(extracted, totals):
    """The extracted array, with what the block adds to each top plate (the AC total less the array's own) to
    ground."""
    plain = energy_hand.Array(str(extracted / "cdac8.spice"))
    own = sum(plain.mutual[("TOPP", net)] for net in plain.nets if net != "TOPP") + plain.ground["TOPP"]
    return energy_hand.Array(str(extracted / "cdac8.spice"), totals["topp_ff"] - own * 1e15)


def test_vref_energy_of_a_conversion_by_hand(extracted, totals, one):
    # the conversion phase of code 8: seven plates switched back one by one against the floating top plates
    folder, found = one
    volts = energy_hand.power_up()
    data = conversion.read(folder / "conversion.txt")
    vd = conversion.convert(data, 6.0, 1)[0][0][1]
    sampling, converting = energy_hand.period(array(extracted, totals), volts, 8, vd)
    assert found["vref_conversion_pj"] == pytest.approx(converting * 1e12, rel=0.10)


def test_vref_energy_by_hand_is_not_the_plates_alone(extracted, totals):
    # the same conversion with the top plates held: every plate that rises takes C VREF^2 of its own, about half
    # again; a hand calculation that forgot the floating top plates would be caught by the 10 % above
    model = array(extracted, totals)
    vd = energy_hand.centre(8, 0.9103)
    floating = energy_hand.period(model, energy_hand.power_up(), 8, vd)[1]
    held = 0.0
    for bit in range(6, 0, -1):
        plate = f"BP{bit}"
        held += energy_hand.VREF ** 2 * (model.ground[plate] + sum(model.mutual[(plate, net)] for net in model.nets
                                                                    if net != plate))
    assert held > 1.3 * floating


def comparator_deck(data, record, clocked):
    """The extracted comparator alone on the block's own top-plate voltages and CLK over one conversion phase, EN
    rising at its start as SMPB does; with clocked false, CLK stays low and only the bias draws."""
    start, stop = record["start"], record["stop"]
    time = [when for when in data["time"] if start <= when <= stop]

    def pwl(column):
        points = " ".join(f"{when - start:.6e} {conversion.value_at(data['time'], data[column], when):.6e}"
                          for when in time)
        return f"pwl({points})"

    clock = pwl("v(clk)") if clocked else "0"
    return "\n".join([
        "* comparator alone over one conversion phase",
        "Xdut inp inn clk en outp outn valid vdd 0 comparator",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 pwl(0 0 0.1n {vdd})",
        f"Vp inp 0 {pwl('v(topp)')}",
        f"Vn inn 0 {pwl('v(topn)')}",
        f"Vclk clk 0 {clock}",
        ".option method=gear",
        ".control",
        f"tran 0.1n {stop - start:.6e} 0 0.2n",
        f"meas tran charge integ i(vdd) from=0 to={stop - start:.6e}",
        "let energy = -charge * v(vdd)[0] * 1e12",
        'echo "energy_pj = $&energy"',
        ".endc",
        ".end",
    ]) + "\n"


def comparator_energy(folder, extracted, data, record, clocked):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(comparator_deck(data, record, clocked))
    result = run_deck(folder, deck, extracted / "comparator.spice", "tt", timeout=600)
    found = re.findall(r"^energy_pj = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout[-2000:]
    return float(found[0])


def test_comparator_energy_against_the_comparator_alone(extracted, one, tmp_path):
    """The block's VDD energy in the conversion phase is the comparator's: its bias, and eight decisions."""
    folder, found = one
    data = conversion.read(folder / "conversion.txt")
    record = conversion.convert(data, 6.0, 1)[3][0]
    alone = comparator_energy(tmp_path / "clocked", extracted, data, record, True)
    bias = comparator_energy(tmp_path / "bias", extracted, data, record, False)
    decisions = (alone - bias) / 8
    # eight decisions and the bias current held over the phase, as the bench splits them; a factor of 2 or the
    # two parts swapped (about 9 and 16 pJ at tt) falls outside
    assert found["vdd_conversion_pj"] == pytest.approx(8 * decisions + bias, rel=0.2)
    assert found["bias_pj"] == pytest.approx(bias, rel=0.3)
    assert found["decisions_pj"] / 8 == pytest.approx(decisions, rel=0.3)


def test_reference_at_bit_6_against_a_single_pole(extracted, totals, one):
    """The reference's top-plate difference at bit 6's strobe: the sampled difference plus the MSB plate's step by
    the capacitances, through one pole of the driver's R_on times its load."""
    folder, _ = one
    held = conversion.read(folder / "reference.txt")
    record = conversion.convert(held, conversion.REFERENCE_WINDOW, 1)[3][0]
    assert record["bits"][7] == 0
    strobe7, strobe6 = record["strobes"][0], record["strobes"][1]
    edge = [when for when, sense in conversion.crossings(held["time"], held["v(dn7)"], 1.65) if sense > 0
            and strobe7 < when < strobe6][0]
    sampled = conversion.topplate_at(held, strobe7)

    # code 8 decides 0 first, so BN7 falls from VREF with both top plates floating
    model = array(extracted, totals)
    volts = energy_hand.sampling_state()
    volts.update({"TOPP": 1.65 + sampled / 2, "TOPN": 1.65 - sampled / 2})
    charges = {top: model.charge(top, volts) for top in energy_hand.TOPS}
    volts["BN7"] = 0.0
    after = model.float_tops(volts, charges)
    step = (after["TOPP"] - after["TOPN"]) - sampled
    tau = {row["bit"]: row["tau_ns"] for row in driver_hand.table(str(extracted / "cdac8.spice"), "N")}[7] * 1e-9
    predicted = sampled + step * (1 - math.exp(-(strobe6 - edge) / tau))
    lsb = conversion.lsb_q(3.3)
    # the step is about 64 LSB_q upwards; a factor of 2 or a wrong sense is tens of LSB_q away
    assert step / lsb == pytest.approx(64 * 0.91 / 0.85, rel=0.05)
    assert conversion.topplate_at(held, strobe6) == pytest.approx(predicted, abs=0.25 * lsb)
