import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, extract, patched_copy, run_deck

sys.path.insert(0, os.path.join(ROOT, "tools"))
import driver_hand  # noqa: E402

DECK = os.path.join(ROOT, "benches", "driver_settling.sp")
SCRIPT = os.path.join(ROOT, "benches", "make_driver_settling.py")
DRIVER = os.path.join(ROOT, "build", "cells", "driver", "driver.spice")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
# what meas prints: the name, spaces, = and the value
MEASURED = re.compile(r"^(\w+) +=  (\S+)$", re.M)


@pytest.fixture(scope="module")
def cdac(tmp_path_factory):
    """Magic's extraction of the built cdac8, as the bench sees it in sign-off."""
    return extract(tmp_path_factory.mktemp("extracted"), "cdac8") / "cdac8.spice"


def bench(folder, driver, cdac, corner="tt", deck=DECK):
    """The bench on the schematic driver and the extracted array: its figures and its printed lines."""
    folder.mkdir(parents=True, exist_ok=True)
    both = folder / "cells.spice"
    both.write_text(open(driver).read() + "\n" + open(cdac).read())
    result = run_deck(folder, deck, both, corner, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}, result.stdout


def test_deck_is_what_its_script_writes(tmp_path):
    out = tmp_path / "deck.sp"
    subprocess.run([sys.executable, SCRIPT, str(out)], check=True, timeout=60)
    assert out.read_text() == open(DECK).read()


@pytest.fixture(scope="module")
def typical(tmp_path_factory, cdac):
    return bench(tmp_path_factory.mktemp("tt"), DRIVER, cdac)[0]


def test_every_step_is_measured(typical):
    steps = [f"settle_{side}{bit}_lsb" for side in "pn" for bit in range(7, 0, -1)]
    assert all(name in typical for name in steps)
    assert typical["settling_lsb"] == max(typical[name] for name in steps)
    assert typical["settling_lsb"] < 0.125


@pytest.mark.parametrize("bit", [7, 6, 5, 4])
def test_time_constant_against_the_hand_calculation(typical, cdac, bit):
    """R_on at full gate drive times the plate's load: own units in series with the rest, plus its wiring."""
    rows = {row["bit"]: row for row in driver_hand.table(str(cdac), "P")}
    # a load without the wiring would be about half, and R_on from the threshold region about 0.7 of it
    assert typical[f"tau_p{bit}_ns"] == pytest.approx(rows[bit]["tau_ns"], rel=0.3)


def test_energy_against_the_capacitance_matrix(typical, cdac):
    # the ideal switching of the extracted capacitances; the bench adds the drivers' own drain capacitance
    hand = driver_hand.switching_energy(str(cdac)) * 1e12
    assert typical["energy_pj"] == pytest.approx(hand, rel=0.15)
    assert typical["energy_pj"] > hand


def test_hand_load_counts_the_wiring(cdac):
    row = {row["bit"]: row for row in driver_hand.table(str(cdac), "P")}[7]
    series = row["own_ff"] * (row["top_ff"] - row["own_ff"]) / row["top_ff"]
    assert row["load_ff"] > 1.8 * series


def test_the_slower_side_gives_the_worst(tmp_path, cdac):
    """A weak MSB driver on either side: the largest error is that side's MSB step."""
    def one(case):
        folder = tmp_path / case.split(".")[0]
        folder.mkdir()
        driver = patched_copy(folder, DRIVER, case)
        return bench(folder / "run", driver, cdac)[0]

    with ThreadPoolExecutor(2) as pool:
        weak_p, weak_n = pool.map(one, ["driver_weak_msb_p.patch", "driver_weak_msb_n.patch"])
    assert weak_p["settling_lsb"] == weak_p["settle_p7_lsb"] > 1
    assert weak_n["settling_lsb"] == weak_n["settle_n7_lsb"] > 1


def test_driver_that_never_switches(tmp_path, cdac):
    driver = patched_copy(tmp_path, DRIVER, "driver_stuck_msb.patch")
    figures, text = bench(tmp_path / "run", driver, cdac)
    assert "settling_lsb" not in figures and "energy_pj" not in figures
    lines = [line for line in text.splitlines() if line.startswith("driver_settling:")]
    assert lines == ["driver_settling: BP7 did not reach its rail, so no error is measured"]


@pytest.mark.parametrize("fall, rise, refused", [(0.019, 0.981, []), (0.021, 0.979, ["BP7", "BP6"])])
def test_rail_check_just_inside_and_just_past(tmp_path, cdac, fall, rise, refused):
    """A behavioural driver (tests/cases) whose falling MSB plate stops at `fall` and rising BP6 at `rise` of VREF,
    either side of the bench's 2 % and 98 % limits."""
    text = open(os.path.join(ROOT, "tests", "cases", "driver_rails.spice")).read()
    assert text.count("fall=0.019 rise=0.981") == 1
    driver = tmp_path / "driver.spice"
    driver.write_text(text.replace("fall=0.019 rise=0.981", f"fall={fall} rise={rise}"))
    figures, printed = bench(tmp_path / "run", driver, cdac)
    lines = [line for line in printed.splitlines() if line.startswith("driver_settling:")]
    assert lines == [f"driver_settling: {plate} did not reach its rail, so no error is measured" for plate in refused]
    assert ("settling_lsb" in figures) == (not refused)


def test_figures_follow_the_run_supply(tmp_path, cdac):
    """At 3.0 V the bench must start the top plates at 1.5 V and divide by LSB_q of 3.0 V. A behavioural driver
    (tests/cases) with 2 kOhm on BP7 leaves that step about 2 LSB_q from its final value at the end of the window."""
    text = open(os.path.join(ROOT, "tests", "cases", "driver_rails.spice")).read()
    assert text.count("fall=0.019 rise=0.981") == 1 and text.count("Rp7 ip7 BP7 500") == 1
    driver = tmp_path / "driver.spice"
    slow = text.replace("fall=0.019 rise=0.981", "fall=0 rise=1").replace("Rp7 ip7 BP7 500", "Rp7 ip7 BP7 2k")
    driver.write_text(slow)

    # the deck's .param comes after the header's 3.3 V, and ngspice keeps the last
    title, body = open(DECK).read().split("\n", 1)
    probes = ["meas tran vref_run find v(vref) at=1n", "meas tran top_p find v(topp) at=1.9n",
              "meas tran top_n find v(topn) at=1.9n"]
    assert body.count(".endc") == 1
    deck = tmp_path / "deck.sp"
    deck.write_text(title + "\n.param vdd=3.0\n" + body.replace(".endc", "\n".join(probes) + "\n.endc"))

    figures, printed = bench(tmp_path / "run", driver, cdac, deck=deck)
    measured = {name: float(value) for name, value in MEASURED.findall(printed)}

    assert measured["vref_run"] == pytest.approx(3.0, abs=1e-6)
    assert measured["top_p"] == pytest.approx(1.5, abs=1e-3)
    assert measured["top_n"] == pytest.approx(1.5, abs=1e-3)
    lsb = 0.85 * 2 * 3.0 / 256
    for name in [f"{side}{bit}" for side in "pn" for bit in range(7, 0, -1)]:
        error = abs(measured[f"win_{name}"] - measured[f"fin_{name}"]) / lsb
        assert figures[f"settle_{name}_lsb"] == pytest.approx(error, rel=1e-4, abs=1e-9), name
    assert figures["settle_p7_lsb"] > 1
