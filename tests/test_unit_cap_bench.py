"""The unit_cap bench against a hand calculation from the cmim model's area and perimeter terms."""

import os
import re
import subprocess

import pytest

from conftest import ROOT
from lacis import kit

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
CORNER_CAP = {"tt": "cap_typ", "ss_cold": "cap_wcs", "ff_hot": "cap_bcs"}


def model_terms():
    """Area factor of each capacitor corner, and the sidewall term, read from the kit's libraries."""
    corners = open(os.path.join(MODELS, "cornerCAP.lib")).read()
    area = {}
    for name in CORNER_CAP.values():
        block = re.search(rf"^\.LIB {name}\n(.*?)^\.ENDL", corners, re.M | re.S).group(1)
        value = re.search(r"cap_carea\s*=\s*(\S+)", block).group(1)
        factor, _, base = value.rpartition("*")
        area[name] = (float(factor) if factor else 1.0) * float(base)
    model = open(os.path.join(MODELS, "capacitors_mod.lib")).read()
    sidewall = float(re.search(r"model cmim_core C \(.*CJSW=(\S+?)\)", model).group(1))
    return area, sidewall


def hand_ff(corner, side=2.6):
    area, sidewall = model_terms()
    return (area[CORNER_CAP[corner]] * side * side + sidewall * 4 * side) * 1e15


@pytest.fixture(scope="module", autouse=True)
def built():
    subprocess.run(["make", "-s", "gds"], cwd=ROOT, check=True, capture_output=True, timeout=300)


def simulate(corner, *extra):
    result = subprocess.run(["signoff", "sim", "signoff/prims.toml", "unit_cap", "--corner", corner, *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.findall(rf"^unit_cap {corner}: c_ff=(\S+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def test_our_constants_are_the_kit_model():
    area, sidewall = model_terms()
    assert area["cap_typ"] == pytest.approx(kit.CMIM_CAREA_F_PER_UM2)
    assert sidewall == pytest.approx(kit.CMIM_CSW_F_PER_UM)


def test_hand_formula_at_one_point():
    # 1.5 fF/um2 x 6.76 um2 + 0.04 fF/um x 10.4 um
    assert kit.cmim_capacitance(2.6, 2.6) * 1e15 == pytest.approx(10.556, abs=1e-3)
    assert hand_ff("ss_cold") == pytest.approx(1.1 * 10.14 + 0.416, abs=1e-3)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_schematic_matches_the_hand_calculation(corner):
    assert simulate(corner, "--schematic") == pytest.approx(hand_ff(corner), rel=0.005)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_extracted_unit_within_five_percent_of_the_hand_calculation(corner):
    # the extracted cell adds only the lead's coupling to the top plate, a few percent at most
    value = simulate(corner)
    hand = hand_ff(corner)
    assert hand <= value <= 1.05 * hand
