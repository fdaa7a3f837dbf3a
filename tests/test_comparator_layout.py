"""The comparator's layout: its views, its device record against the drawn fingers, and its symmetry."""

import collections
import os

import klayout.db as db
import pytest

from conftest import extract, one_line_error
from lacis import kit
from lacis.cells import comparator
from lacis.devices import MODELS
from lacis.errors import LacisError
from lacis.mos import Gate, Row, draw_row
from test_cli import listing

FF = 1e-15


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    return folder, comparator.generate(str(folder))


def drawn_fingers(gds):
    """Gates drawn in the layout, counted by model, finger width and length."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    region = lambda name: db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS[name]))).merged()
    gates = region("GatPoly") & region("Activ")
    pmos = gates.interacting(region("pSD"))
    counted = collections.Counter()
    for model, found in ((MODELS["hv_pmos"], pmos), (MODELS["hv_nmos"], gates - pmos)):
        for gate in found.each():
            box = gate.bbox()
            counted[(model, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))] += 1
    return counted


# the views and the record

def test_generator_writes_layout_lef_and_record_only(built):
    folder, rec = built
    assert sorted(os.listdir(folder)) == ["comparator.gds", "comparator.json", "comparator.lef"]
    assert rec["ports"] == ["VINP", "VINN", "CLK", "EN", "OUTP", "OUTN", "VALID", "VDD", "VSS"]
    lef = (folder / "comparator.lef").read_text()
    assert "PIN VDD\n    DIRECTION INOUT ;\n    USE POWER" in lef
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND" in lef


def test_record_devices_are_the_drawn_fingers(built):
    folder, rec = built
    listed = collections.Counter()
    for device in rec["devices"]:
        listed[(device["model"], round(device["w"] / device["ng"], 3), device["l"])] += device["ng"]
    assert drawn_fingers(folder / "comparator.gds") == listed


def test_an_option_the_cell_does_not_take_is_refused(lacis):
    assert "--fingers" in one_line_error(lacis("cell", "comparator", "--fingers", "8"))
    assert listing(lacis.folder) == []


# rails that share a track, as the reset rows draw them

class Shapes:
    def __init__(self):
        self.metal2 = []

    def rect(self, layer, x1, y1, x2, y2):
        if layer == "Metal2":
            self.metal2.append((x1, y1, x2, y2))


def reset_like(diffusions, tracks):
    return Row("hv_nmos", 1.0, 0.45, [Gate("CK", "bottom", "M")] * (len(diffusions) - 1), diffusions,
               rails=sorted(tracks), tracks=tracks)


def test_rails_on_one_track_cover_only_their_own_columns():
    row = reset_like(["A", "S", "B"], {"A": 0, "B": 0, "S": 1})
    drawn = draw_row(Shapes(), row)
    assert drawn.rails["A"][1] == drawn.rails["B"][1] != drawn.rails["S"][1]
    assert drawn.rails["A"][2] + 0.24 <= drawn.rails["B"][0]
    middle = row.column_x(1)
    assert drawn.rails["A"][2] < drawn.rails["S"][0] < middle < drawn.rails["S"][2] < drawn.rails["B"][0]


def test_rails_on_one_track_must_not_interleave():
    with pytest.raises(LacisError, match="interleave"):
        draw_row(Shapes(), reset_like(["A", "S", "B", "S", "A"], {"A": 0, "B": 0, "S": 1}))


def test_a_row_with_tracks_needs_one_for_every_rail():
    with pytest.raises(LacisError, match="track"):
        Row("hv_nmos", 1.0, 0.45, [Gate("CK", "bottom", "M")] * 2, ["A", "S", "B"], rails=["A", "B", "S"],
            tracks={"A": 0, "S": 1})


# symmetry of the extracted capacitance

def netlist(folder, values, name="x.spice"):
    """An extracted netlist with one capacitor to VSS for each net, values in fF."""
    lines = [".subckt comparator VINP VINN VSS"]
    lines += [f"C{k} {net.lower()} VSS {value}e-15" for k, (net, value) in enumerate(values.items())]
    path = folder / name
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def even(value=5.0):
    return {net: value for pair in comparator.SYMMETRIC for net in pair}


def judged(path):
    return comparator.mismatch(comparator.net_capacitance(path))


@pytest.mark.parametrize("first, second", [("DP", "DN"), ("DN", "DP")])
@pytest.mark.parametrize("value, step, fails", [
    (10.0, 0.100, False), (10.0, 0.102, True),      # 1 % of the larger total, 0.101 here
    (2.0, 0.049, False), (2.0, 0.051, True),        # the 0.05 fF floor
])
def test_symmetry_limit_in_both_orders(tmp_path, first, second, value, step, fails):
    values = even()
    values[first], values[second] = value + step, value
    worst = judged(netlist(tmp_path, values))[0]
    assert {worst[0], worst[1]} == {"DP", "DN"}
    assert worst[2] == pytest.approx(step * FF, rel=1e-6)
    assert (worst[2] > worst[3]) == fails


@pytest.mark.parametrize("order", [1, -1])
def test_symmetry_names_the_worst_pair(tmp_path, order):
    values = even()
    values["OP"], values["ON"] = 5.0 + 0.04 * order, 5.0
    values["OPB"], values["ONB"] = 5.0, 5.0 + 0.06 * order
    worst = judged(netlist(tmp_path, values))
    assert (worst[0][0], worst[1][0]) == ("OPB", "OP")


def test_symmetry_sums_every_line_on_a_net(tmp_path):
    path = netlist(tmp_path, even())
    path.write_text(path.read_text().replace(".ends", "Cx dp op 0.2fF\nCy vss dn 2e-16\n.ends"))
    totals = comparator.net_capacitance(path)
    assert totals["DP"] == pytest.approx(5.2 * FF) and totals["DN"] == pytest.approx(5.2 * FF)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("e-15", "e-15x", 1),
    lambda text: text.replace("VSS 5.0e-15", "VSS", 1),
    lambda text: text.replace("dp VSS", "dq VSS"),
    lambda text: "",
])
def test_symmetry_refuses_a_garbled_netlist(tmp_path, change):
    path = netlist(tmp_path, even())
    path.write_text(change(path.read_text()))
    with pytest.raises(LacisError):
        judged(path)


def test_symmetry_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(LacisError):
        judged(tmp_path / "none.spice")


def test_extracted_pairs_agree(tmp_path):
    """Magic's extraction of the built cell (make gds): every mirror pair within its limit."""
    rows = judged(str(extract(tmp_path, "comparator", timeout=300) / "comparator.spice"))
    assert [(a, b) for a, b, difference, limit in rows if difference > limit] == [], rows
