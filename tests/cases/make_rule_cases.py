#!/usr/bin/env python3
"""Writes the GDS cases of `lacis check rules` into the folder given as argument."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

import klayout.db as db  # noqa: E402

from lacis import kit  # noqa: E402


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def draw(layout, cell, layer, left, bottom, right, top, datatype=None):
    number, drawing = kit.LAYERS[layer]
    index = layout.layer(number, drawing if datatype is None else datatype)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def single(folder, name, paint):
    layout = new_layout()
    cell = layout.create_cell(name)
    paint(layout, cell)
    layout.write(os.path.join(folder, name + ".gds"))


# wide-metal spacing

def beside(layer, width, space, run, neighbour):
    """A wide line and a narrow neighbour that face each other over the run."""
    def paint(layout, cell):
        draw(layout, cell, layer, 0, 0, width, run + 2)
        draw(layout, cell, layer, width + space, 1, width + space + neighbour, 1 + run)
    return paint


def wide_pair(layout, cell):
    draw(layout, cell, "Metal1", 0, 0, 0.31, 1.01)
    draw(layout, cell, "Metal1", 0.525, 0, 0.835, 1.01)


def notch(layout, cell):
    outline = [(0, 0), (0.835, 0), (0.835, 1.51), (0.525, 1.51), (0.525, 0.5),
               (0.31, 0.5), (0.31, 1.51), (0, 1.51)]
    index = layout.layer(*kit.LAYERS["Metal1"])
    cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in outline]))


def pin_only(layout, cell):
    draw(layout, cell, "Metal1", 0, 0, 0.31, 3.01)
    draw(layout, cell, "Metal1", 0, 0, 0.31, 3.01, datatype=kit.PIN_DATATYPE)
    draw(layout, cell, "Metal1", 0.525, 1, 0.725, 2.01, datatype=kit.PIN_DATATYPE)


# LU.b

def tie(layout, cell, left, bottom, right, top):
    draw(layout, cell, "Activ", left, bottom, right, top)
    draw(layout, cell, "pSD", left, bottom, right, top)


def nplus(layout, cell, left, bottom, right, top):
    draw(layout, cell, "Activ", left, bottom, right, top)


def one_area(distance):
    """A 1 um tie and a 0.5 um wide N+ area whose far side lies at the distance."""
    def paint(layout, cell):
        tie(layout, cell, 0, 0, 1, 1)
        nplus(layout, cell, 0.5 + distance, 0, 1 + distance, 1)
    return paint


def strip(distance):
    """An N+ strip butted to a tie at each end: its middle is the farthest point."""
    def paint(layout, cell):
        tie(layout, cell, 0, 0, 1, 1)
        nplus(layout, cell, 1, 0, 1 + 2 * distance, 1)
        tie(layout, cell, 1 + 2 * distance, 0, 2 + 2 * distance, 1)
    return paint


def two_areas(near, far, far_first):
    """Two N+ areas on either side of one tie, the farther one drawn first or last."""
    def paint(layout, cell):
        tie(layout, cell, 0, 0, 1, 1)
        right = (0.5 + near, 0, 1 + near, 1)
        left = (-far, 0, 0.5 - far, 1)
        if far_first:
            right = (0.5 + far, 0, 1 + far, 1)
            left = (-near, 0, 0.5 - near, 1)
            nplus(layout, cell, *right)
            nplus(layout, cell, *left)
        else:
            nplus(layout, cell, *left)
            nplus(layout, cell, *right)
    return paint


def no_tie(layout, cell):
    nplus(layout, cell, 0, 0, 1, 1)


def no_activ(layout, cell):
    draw(layout, cell, "Metal1", 0, 0, 1, 1)


def well_tap(layout, cell):
    tie(layout, cell, 0, 0, 1, 1)
    nplus(layout, cell, 10.5, 0, 11, 1)
    draw(layout, cell, "NWell", 39, -1, 42, 2)
    nplus(layout, cell, 40, 0, 41, 1)


def pfet_in_well(layout, cell):
    tie(layout, cell, 0, 0, 1, 1)
    nplus(layout, cell, 24.5, 0, 25, 1)
    draw(layout, cell, "NWell", 25.5, -1, 28, 2)
    tie(layout, cell, 26, 0, 27, 1)


# files with more than one cell, or none

def stepped(near_first):
    """A narrow neighbour in two steps beside one wide line: 0.205 um over one run, 0.215 um over the next."""
    def paint(layout, cell):
        draw(layout, cell, "Metal1", 0, 0, 0.31, 4.0)
        spaces = (0.205, 0.215) if near_first else (0.215, 0.205)
        for k, space in enumerate(spaces):
            draw(layout, cell, "Metal1", 0.31 + space, 1 + k * 1.01, 0.31 + space + 0.2, 1 + (k + 1) * 1.01)
    return paint


def other_layers(layout, cell):
    layout_index = layout.layer(200, 0)
    cell.shapes(layout_index).insert(db.DBox(0, 0, 10, 10))


def in_child(folder):
    layout = new_layout()
    top = layout.create_cell("m1e_in_child")
    child = layout.create_cell("line")
    beside("Metal1", 0.31, 0.215, 1.01, 0.2)(layout, child)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 50))))
    layout.write(os.path.join(folder, "m1e_in_child.gds"))


def two_tops(folder):
    layout = new_layout()
    clean = layout.create_cell("clean")
    draw(layout, clean, "Metal1", 0, 0, 1, 1)
    broken = layout.create_cell("broken")
    beside("Metal1", 0.31, 0.215, 1.01, 0.2)(layout, broken)
    layout.write(os.path.join(folder, "two_tops.gds"))


def no_cell(folder):
    new_layout().write(os.path.join(folder, "no_cell.gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # M1.e
    single(folder, "m1e_past", beside("Metal1", 0.31, 0.215, 1.01, 0.2))
    single(folder, "m1e_width_030", beside("Metal1", 0.30, 0.215, 1.01, 0.2))
    single(folder, "m1e_space_022", beside("Metal1", 0.31, 0.22, 1.01, 0.2))
    single(folder, "m1e_run_099", beside("Metal1", 0.31, 0.215, 0.99, 0.2))
    single(folder, "m1e_wide_pair", wide_pair)
    single(folder, "m1e_notch", notch)
    single(folder, "m1e_pin_only", pin_only)
    single(folder, "m1e_run_100", beside("Metal1", 0.31, 0.215, 1.0, 0.2))
    single(folder, "m1e_near_first", stepped(near_first=True))
    single(folder, "m1e_near_last", stepped(near_first=False))

    # M2.e to M5.e
    for n in range(2, 6):
        layer = f"Metal{n}"
        single(folder, f"m{n}e_past", beside(layer, 0.40, 0.235, 1.01, 0.2))
        single(folder, f"m{n}e_width_039", beside(layer, 0.39, 0.235, 1.01, 0.2))
        single(folder, f"m{n}e_space_024", beside(layer, 0.40, 0.24, 1.01, 0.2))
        single(folder, f"m{n}e_run_099", beside(layer, 0.40, 0.235, 0.99, 0.2))
        single(folder, f"m{n}e_run_100", beside(layer, 0.40, 0.235, 1.0, 0.2))

    # Mn.f
    for n in range(1, 6):
        layer = f"Metal{n}"
        single(folder, f"m{n}f_past", beside(layer, 10.1, 0.59, 10.1, 1.0))
        single(folder, f"m{n}f_space_060", beside(layer, 10.1, 0.6, 10.1, 1.0))
        single(folder, f"m{n}f_width_100", beside(layer, 10.0, 0.59, 10.1, 1.0))
        single(folder, f"m{n}f_run_100", beside(layer, 10.1, 0.59, 10.0, 1.0))

    # TM2.bR
    single(folder, "tm2br_past", beside("TopMetal2", 5.1, 4.95, 50.5, 2.0))
    single(folder, "tm2br_space_500", beside("TopMetal2", 5.1, 5.0, 50.5, 2.0))
    single(folder, "tm2br_run_495", beside("TopMetal2", 5.1, 4.95, 49.5, 2.0))
    single(folder, "tm2br_width_500", beside("TopMetal2", 5.0, 4.95, 50.5, 2.0))
    single(folder, "tm2br_run_500", beside("TopMetal2", 5.1, 4.95, 50.0, 2.0))

    # nothing to judge
    single(folder, "empty_cell", lambda layout, cell: None)
    single(folder, "other_layers", other_layers)

    # LU.b
    single(folder, "lub_19_9", one_area(19.9))
    single(folder, "lub_20_1", one_area(20.1))
    single(folder, "lub_strip_19_9", strip(19.9))
    single(folder, "lub_strip_20_1", strip(20.1))
    single(folder, "lub_pass_far_last", two_areas(12.4, 17.3, far_first=False))
    single(folder, "lub_pass_far_first", two_areas(12.4, 17.3, far_first=True))
    single(folder, "lub_fail_far_last", two_areas(20.5, 23.0, far_first=False))
    single(folder, "lub_fail_far_first", two_areas(20.5, 23.0, far_first=True))
    single(folder, "lub_no_tie", no_tie)
    single(folder, "lub_no_activ", no_activ)
    single(folder, "lub_well_tap", well_tap)
    single(folder, "lub_pfet_in_well", pfet_in_well)

    in_child(folder)
    two_tops(folder)
    no_cell(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    main(sys.argv[1])
