#!/usr/bin/env python3
"""Writes the tap-ring GDS cases for `lacis check ring` into the folder given as argument."""

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

from lacis import kit  # noqa: E402

DBU = 0.001
WIDTH = 0.5          # ring Activ and Metal1 width
CONT = 0.16
CONT_PITCH = 0.36
PSD_OVER = 0.03      # pSD beyond the ring diffusion
NWELL_OVER = 0.31    # NWell beyond the ntap ring
GAP = kit.GRID


def steps(start, stop):
    count = int((stop - start) / CONT_PITCH + 1e-6) + 1
    return [start + i * CONT_PITCH for i in range(count)]


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


class Case:
    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layers = {name: self.layout.layer(*kit.LAYERS[name]) for name in kit.LAYERS}

    def draw(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def frame(self, layer, x1, y1, x2, y2, width, cell=None, gap_at=None, gap=GAP):
        """Four sides of a ring; gap_at splits the right side there, gap apart."""
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2)]
        if gap_at is None:
            sides.append((x2 - width, y1, x2, y2))
        else:
            sides += [(x2 - width, y1, x2, gap_at), (x2 - width, gap_at + gap, x2, y2)]
        for side in sides:
            self.draw(layer, *side, cell=cell)

    def ring(self, kind, x1, y1, x2, y2, cell=None, cut=(), gap=GAP, contacts=True):
        """A tap ring; cut names the layers split on the right side, Activ or Metal1."""
        middle = round((y1 + y2) / 2 / GAP) * GAP
        for layer in ("Activ", "Metal1"):
            self.frame(layer, x1, y1, x2, y2, WIDTH, cell, middle if layer in cut else None, gap)
        if kind == "ptap":
            self.frame("pSD", x1 - PSD_OVER, y1 - PSD_OVER, x2 + PSD_OVER, y2 + PSD_OVER,
                       WIDTH + 2 * PSD_OVER, cell)
        else:
            self.draw("NWell", x1 - NWELL_OVER, y1 - NWELL_OVER, x2 + NWELL_OVER, y2 + NWELL_OVER, cell)
        if contacts:
            self.contacts(x1, y1, x2, y2, cell, middle if cut else None, gap)

    def contacts(self, x1, y1, x2, y2, cell, gap_at, gap):
        inset = (WIDTH - CONT) / 2
        for x in steps(x1 + inset, x2 - inset - CONT):
            self.draw("Cont", x, y1 + inset, x + CONT, y1 + inset + CONT, cell)
            self.draw("Cont", x, y2 - WIDTH + inset, x + CONT, y2 - WIDTH + inset + CONT, cell)
        for y in steps(y1 + WIDTH + inset, y2 - WIDTH - inset - CONT):
            self.draw("Cont", x1 + inset, y, x1 + inset + CONT, y + CONT, cell)
            if gap_at is None or not (y - 0.1 < gap_at + gap and y + CONT + 0.1 > gap_at):
                self.draw("Cont", x2 - WIDTH + inset, y, x2 - WIDTH + inset + CONT, y + CONT, cell)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name))


def transistors(case):
    """An nmos and a pmos diffusion with contacts: Activ that is no tap."""
    case.draw("Activ", 2, 2, 4, 3)
    case.draw("Cont", 2.2, 2.4, 2.36, 2.56)
    case.draw("Metal1", 2.1, 2.3, 2.46, 2.66)
    case.draw("NWell", 5, 1.5, 8, 3.5)
    case.draw("Activ", 6, 2, 7, 3)
    case.draw("pSD", 5.9, 1.9, 7.1, 3.1)


def nested(folder, name, inner_cut=(), outer_cut=()):
    """An ntap ring in its NWell, drawn in a subcell, and a ptap ring around the NWell."""
    case = Case()
    well = case.layout.create_cell("NWELL_TIE")
    case.ring("ntap", 0, 0, 12, 12, cell=well, cut=inner_cut)
    case.top.insert(db.CellInstArray(well.cell_index(), db.Trans(round(4 / DBU), round(4 / DBU))))
    case.ring("ptap", 0, 0, 20, 20, cut=outer_cut)
    case.write(folder, name)


def main(folder):
    os.makedirs(folder, exist_ok=True)

    case = Case()
    case.ring("ptap", 0, 0, 20, 20)
    transistors(case)
    case.write(folder, "ptap_closed.gds")

    case = Case()
    case.ring("ptap", 0, 0, 20, 20, cut=("Activ", "Metal1"))
    case.write(folder, "ptap_gap.gds")

    # right side drawn in two abutting pieces
    case = Case()
    case.ring("ptap", 0, 0, 20, 20, cut=("Activ", "Metal1"), gap=0)
    case.write(folder, "ptap_abutting.gds")

    case = Case()
    case.ring("ptap", 0, 0, 20, 20, cut=("Metal1",))
    case.write(folder, "ptap_metal_cut.gds")

    case = Case()
    case.ring("ptap", 0, 0, 20, 20, contacts=False)
    case.write(folder, "ptap_no_contact.gds")

    case = Case()
    case.ring("ntap", 0, 0, 10, 10)
    case.write(folder, "ntap_closed.gds")

    # a square substrate tie is a tap piece but no loop
    case = Case()
    case.draw("Activ", 0, 0, 1, 1)
    case.draw("pSD", -0.03, -0.03, 1.03, 1.03)
    case.draw("Cont", 0.42, 0.42, 0.58, 0.58)
    case.draw("Metal1", 0.3, 0.3, 0.7, 0.7)
    case.write(folder, "ptap_square.gds")

    case = Case()
    transistors(case)
    case.write(folder, "no_ring.gds")

    nested(folder, "nested_inner_open.gds", inner_cut=("Activ", "Metal1"))
    nested(folder, "nested_outer_open.gds", outer_cut=("Activ", "Metal1"))
    nested(folder, "nested_closed.gds")

    case = Case()
    case.ring("ptap", 0, 0, 20, 20)
    other = case.layout.create_cell("OTHER")
    case.ring("ptap", 0, 0, 20, 20, cell=other, cut=("Activ", "Metal1"))
    case.write(folder, "two_tops.gds")

    empty = db.Layout()
    empty.write(os.path.join(folder, "no_cell.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_ring_cases.py FOLDER")
    main(sys.argv[1])
