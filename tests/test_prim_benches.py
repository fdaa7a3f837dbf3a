"""The switch_ron and mirror_ratio benches against hand calculations."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from lacis.devices import MIRROR, SWITCH

VDD = 3.3
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


@pytest.fixture(scope="module", autouse=True)
def built():
    subprocess.run(["make", "-s", "gds"], cwd=ROOT, check=True, capture_output=True, timeout=300)


def simulate(bench, corner="tt"):
    result = subprocess.run(["signoff", "sim", "signoff/prims.toml", bench, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.findall(rf"^{bench} {corner}: (.*)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", found[0])}


def triode_fit(tmp_path, model, width, length, fingers, sign, vg1, vg2):
    """beta and Vt of the square law, from the drain current at 1 mV and two gate voltages."""
    deck = open(os.path.join(CASES, "triode_fit.sp")).read().format(
        model=model, w=width * fingers, l=length, ng=fingers, vd=sign * 0.001, vg1=sign * vg1, vg2=sign * vg2)
    (tmp_path / "fit.sp").write_text(deck)
    shutil.copy(os.path.join(PDK, "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(PDK))
    result = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                            timeout=120)
    currents = dict(re.findall(r"^(i[12]) = (\S+)$", result.stdout, re.M))
    assert set(currents) == {"i1", "i2"}, result.stdout + result.stderr
    g1, g2 = (abs(float(currents[key])) / 0.001 for key in ("i1", "i2"))
    beta = (g2 - g1) / (vg2 - vg1)
    return beta, vg1 - g1 / beta


def test_nmos_on_resistance_at_zero_input(tmp_path):
    # at IN = 0 the PMOS has no gate drive, so the NMOS alone conducts with VGS = VDD
    beta, vt = triode_fit(tmp_path, "sg13_hv_nmos", SWITCH["wn"], SWITCH["ln"], SWITCH["fingers"], 1, 1.2, 1.6)
    hand = 1 / (beta * (VDD - vt)) / 1e3
    bench = simulate("switch_ron")["ron0_kohm"]
    # the fit is taken near threshold; mobility falls at full gate drive, so the bench reads higher
    assert 0.3 < vt < 1.0
    assert hand == pytest.approx(bench, rel=0.35)


def test_pmos_on_resistance_at_full_input(tmp_path):
    beta, vt = triode_fit(tmp_path, "sg13_hv_pmos", SWITCH["wp"], SWITCH["lp"], SWITCH["fingers"], -1, 1.2, 1.6)
    hand = 1 / (beta * (VDD - vt)) / 1e3
    bench = simulate("switch_ron")["ronvdd_kohm"]
    assert 0.3 < vt < 1.2
    assert hand == pytest.approx(bench, rel=0.35)


def test_worst_resistance_is_inside_the_range():
    figures = simulate("switch_ron")
    assert figures["ron_kohm"] > max(figures["ron0_kohm"], figures["ronvdd_kohm"])


def test_worst_resistance_against_the_two_devices_alone(tmp_path):
    # a second simulation: each kit device of the switch swept on its own, the parallel resistance taken here
    fingers = SWITCH["fingers"]
    deck = open(os.path.join(CASES, "switch_sweep.sp")).read().format(
        wn=SWITCH["wn"] * fingers, ln=SWITCH["ln"], wp=SWITCH["wp"] * fingers, lp=SWITCH["lp"], ng=fingers,
        vdd=VDD, out="sweep.txt")
    (tmp_path / "sweep.sp").write_text(deck)
    shutil.copy(os.path.join(PDK, "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(PDK))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in (tmp_path / "sweep.txt").read_text().splitlines() if line.strip()]
    assert len(rows) == 101
    # wrdata writes each vector beside its own copy of the sweep: vin iN vin iP
    inputs = [float(row[0]) for row in rows]
    ohms = [1e-3 / (abs(float(row[1])) + abs(float(row[3]))) for row in rows]
    worst = max(ohms)
    at = inputs[ohms.index(worst)]
    assert 0.5 < at < 2.8
    bench = simulate("switch_ron")["ron_kohm"]
    # the bench reads the extracted cell, so its wiring may add a little to the bare devices
    assert worst / 1e3 == pytest.approx(bench, rel=0.10)


def test_mirror_bench_uses_the_default_ratio():
    text = open(os.path.join(ROOT, "benches", "mirror_ratio.sp")).read()
    (ratio,) = re.findall(r"^let ratio = (\S+)$", text, re.M)
    assert float(ratio) == MIRROR["out_fingers"] / MIRROR["fingers"]


def test_mirror_ratio_is_the_finger_ratio():
    figures = simulate("mirror_ratio")
    ratio = MIRROR["out_fingers"] / MIRROR["fingers"]
    # 20 uA into the diode
    assert figures["iout_ua"] == pytest.approx(20.0 * ratio, rel=0.02)
    assert figures["ratio_out"] == pytest.approx(ratio, rel=0.02)
    assert figures["error_pct"] == pytest.approx(abs(figures["ratio_out"] / ratio - 1) * 100, abs=1e-6)
