import json
import os
import shutil

import pytest

from conftest import CASES, extract, one_line_error

CROSS = os.path.join(CASES, "weights_cross.spice")


def weights(lacis, *args):
    result = lacis("weights", *args, "--out", "w.json")
    assert result.returncode == 0, result.stderr
    with open(lacis.folder / "w.json") as handle:
        return json.load(handle)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """cdac8 as signoff extracts it from the layout that make built."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the extracted array cannot be made")
    return str(extract(tmp_path_factory.mktemp("extracted"), "cdac8") / "cdac8.spice")


# own side minus other side

@pytest.mark.parametrize("method", [(), ("--static",)])
def test_coupling_to_the_other_top_plate_lowers_the_weight(lacis, method):
    result = weights(lacis, CROSS, *method)
    assert result["P"]["weights"] == pytest.approx([20.0, 10.0 - 5.8, 10.0], abs=1e-3)
    assert result["P"]["own"][1] == pytest.approx(10.0, abs=1e-3)
    assert result["N"]["weights"] == pytest.approx([20.0, 10.0, 10.0], abs=1e-3)


@pytest.mark.parametrize("method", [(), ("--static",)])
def test_totals_and_alpha_by_hand(lacis, method):
    result = weights(lacis, CROSS, *method)
    # TOPP: 40 fF of array and 4 fF to VSS; TOPN: 40 fF of array, 4 fF to VSS and 5.8 fF to BP1
    assert result["P"]["total"] == pytest.approx(44.0, abs=1e-3)
    assert result["N"]["total"] == pytest.approx(49.8, abs=1e-3)
    assert result["P"]["alpha"] == pytest.approx(40.0 / 44.0, abs=1e-4)
    assert result["N"]["alpha"] == pytest.approx(40.0 / 49.8, abs=1e-4)


@pytest.mark.parametrize("method", [(), ("--static",)])
def test_mutual_capacitance_and_cross_coupling_by_hand(lacis, method):
    result = weights(lacis, os.path.join(CASES, "weights_mutual.spice"), *method)
    assert result["mutual"] == pytest.approx(6.0, abs=1e-3)
    # TOPP: 41 fF of own array, 6 fF to TOPN, 3 fF from BN1, 4 fF to VSS; TOPN: 39, 6 and 15 fF
    assert result["P"]["total"] == pytest.approx(54.0, abs=1e-3)
    assert result["N"]["total"] == pytest.approx(60.0, abs=1e-3)
    assert result["N"]["own"] == pytest.approx([20.0, 9.0, 10.0], abs=1e-3)
    assert result["N"]["other"] == pytest.approx([0.0, 3.0, 0.0], abs=1e-3)
    assert result["N"]["weights"] == pytest.approx([20.0, 6.0, 10.0], abs=1e-3)


@pytest.mark.parametrize("name", ["weights_split.spice", "weights_multiplier.spice"])
def test_static_parse_matches_the_simulation(lacis, name):
    netlist = os.path.join(CASES, name)
    simulated = weights(lacis, netlist)
    static = weights(lacis, netlist, "--static")
    for side in ("P", "N"):
        assert static[side]["weights"] == pytest.approx(simulated[side]["weights"], abs=1e-3)
        assert static[side]["total"] == pytest.approx(simulated[side]["total"], abs=1e-3)


def test_weights_file_reads_back_into_lin(lacis):
    weights(lacis, CROSS)
    result = lacis("lin", "--weights", "w.json", "--bits", "3")
    assert result.returncode == 0, result.stderr
    figure = next(line for line in result.stdout.splitlines() if line.startswith("dnl_lsb = "))
    assert 0 < float(figure.split("=")[1]) < 1


def test_other_ports_are_named_as_grounded(lacis):
    result = lacis("weights", CROSS, "--out", "w.json")
    assert "held at ground: VSS" in result.stdout


# the extracted array

def test_simulation_matches_the_static_parse_on_cdac8(lacis, extracted):
    simulated = weights(lacis, extracted)
    parsed = lacis("weights", extracted, "--static", "--out", "s.json")
    assert parsed.returncode == 0, parsed.stderr
    with open(lacis.folder / "s.json") as handle:
        static = json.load(handle)
    for side in ("P", "N"):
        assert simulated[side]["weights"] == pytest.approx(static[side]["weights"], rel=0.01)
        assert simulated[side]["total"] == pytest.approx(static[side]["total"], rel=0.01)
    assert simulated["mutual"] == pytest.approx(static["mutual"], rel=0.01)


def test_cdac8_weights_are_binary_within_two_percent(lacis, extracted):
    result = weights(lacis, extracted, "--static")
    for side in ("P", "N"):
        w = result[side]["weights"]
        unit = sum(w) / 128
        assert [round(value / unit) for value in w] == [64, 32, 16, 8, 4, 2, 1, 1]
        assert all(abs(value / (unit * ideal) - 1) < 0.02 for value, ideal in zip(w, [64, 32, 16, 8, 4, 2, 1, 1]))


# bad input

@pytest.mark.parametrize("args, words", [
    (("absent.spice",), "does not exist"),
    ((os.path.join(CASES, "lin", "garbled.json"),), "holds no subcircuit"),
    ((os.path.join(CASES, "weights_bad_ports.spice"),), "has no port TOPN"),
    ((os.path.join(CASES, "weights_uneven.spice"),), "are not BP0..BP(N-1) and BN0..BN(N-1)"),
    ((CROSS, "--cell", "other"), "has no subcircuit other"),
    ((os.path.join(CASES, "weights_unknown_model.spice"),), "unknown subckt"),
    ((os.path.join(CASES, "weights_mosfet.spice"), "--static"), "reads only cap_cmim, C and R elements, not XM1"),
    ((CROSS, "--static", "--header", CROSS), "takes no --header"),
    ((CROSS, "--header", "absent.spice"), "model header absent.spice does not exist"),
    ((os.path.join(CASES, "weights_internal.spice"), "--static"), "net mid is not a port"),
    ((os.path.join(CASES, "weights_leading_zero.spice"),), "port BP01 is not a bottom-plate name"),
    ((os.path.join(CASES, "weights_open_bit.spice"),), "BN0 has no capacitance to TOPN"),
    ((CROSS, "--dir", CROSS), "cannot write the weights deck"),
    ((CASES,), "is not a file"),
])
def test_bad_input_is_one_line(lacis, args, words):
    line = one_line_error(lacis("weights", *args))
    assert words in line
    assert not os.path.exists(lacis.folder / "weights.json")
