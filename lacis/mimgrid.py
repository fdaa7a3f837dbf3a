"""The cmim unit site: pitch, plates and straps shared by unitcap and the arrays."""

import klayout.db as db

from . import kit
from .errors import LacisError

DBU = 0.001
# Metal4 gap between bottom plates in x; holds the bottom-plate tracks
CHANNEL_X = 2.2
# Metal5 gap between bottom plates in y
GAP_Y = 1.0
TRACK_W = 0.3
TM2_STUB_W = 2.0


def min_side():
    """Smallest unit side whose own TopMetal1 pad meets TM1.a and holds a TopVia2."""
    pad = max(kit.RULES["TM1.a"], kit.RULES["TV2.a"] + 2 * kit.RULES["TV2.c"])
    return kit.snap(pad + 2 * kit.CMIM_TM1_INSET)


def check_side(side):
    if side < kit.RULES["MIM.a"]:
        raise LacisError(f"unit side {side:g} um is below the kit's minimum cmim side of {kit.RULES['MIM.a']:g} um (MIM.a)")
    low = min_side()
    if side < low:
        raise LacisError(f"unit side {side:g} um leaves the TopMetal1 top plate under {low - 2 * kit.CMIM_TM1_INSET:.2f} um "
                         f"(TM1.a with a TopVia2 exit); use at least {low:g} um")
    if side > 30:
        raise LacisError(f"unit side {side:g} um is outside the unit range of lacis (up to 30 um)")
    if abs(kit.snap(side) - side) > 1e-9:
        raise LacisError(f"unit side {side:g} um is off the {kit.GRID:g} um grid")


class Site:
    """Geometry of one unit site on the matrix grid, in um."""

    def __init__(self, side):
        check_side(side)
        self.side = side
        self.margin = kit.RULES["MIM.c"]
        self.plate = side + 2 * self.margin
        self.pitch_x = kit.snap(self.plate + CHANNEL_X)
        self.pitch_y = kit.snap(self.plate + GAP_Y)
        self.pad = side - 2 * kit.CMIM_TM1_INSET

    def centre(self, row, col):
        return ((col + 0.5) * self.pitch_x, (row + 0.5) * self.pitch_y)

    def _box(self, row, col, half):
        x, y = self.centre(row, col)
        return (x - half, y - half, x + half, y + half)

    def mim(self, row, col):
        return self._box(row, col, self.side / 2)

    def plate_box(self, row, col):
        return self._box(row, col, self.plate / 2)

    def pad_box(self, row, col):
        return self._box(row, col, self.pad / 2)


def site_of(rec):
    """The unit site of a placement record, which must have been drawn on this lacis's grid."""
    site = Site(rec["unit"]["w"])
    if abs(site.pitch_x - rec["pitch"]["x"]) > 1e-6 or abs(site.pitch_y - rec["pitch"]["y"]) > 1e-6:
        raise LacisError("placement record pitch does not match the unit site of this lacis")
    return site


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


class Drawing:
    """A layout with the kit's technology and our layer handles."""

    def __init__(self, name, kit_name):
        kit.load_pcells(kit_name)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in kit.LAYERS.items()}
        self.pins = {key: self.layout.layer(value[0], kit.PIN_DATATYPE) for key, value in kit.LAYERS.items()}
        self._cmim = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        """A via or any square of the given size centred on (x, y)."""
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        shape = box(x1, y1, x2, y2)
        self.top.shapes(self.pins[layer]).insert(shape)
        self.top.shapes(self.layers[layer]).insert(shape)
        self.top.shapes(self.pins[layer]).insert(db.Text(name, db.Trans(shape.center())))

    def cmim(self, side):
        """The kit's cmim PCell, one variant a size."""
        if side not in self._cmim:
            value = f"{side:g}u"
            cell = self.layout.create_cell("cmim", "SG13_dev", {"w": value, "l": value})
            if cell is None:
                raise LacisError("the kit's PCell library has no cmim")
            self._cmim[side] = cell
        return self._cmim[side]

    def unit(self, site, row, col):
        """One cmim at a site, with our TopMetal1 pad over the kit's."""
        x1, y1, _, _ = site.mim(row, col)
        cell = self.cmim(site.side)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(x1 / DBU), round(y1 / DBU))))
        self.rect("TopMetal1", *site.pad_box(row, col))

    def shift(self, dx, dy):
        """Move every shape and instance of the top cell."""
        self.top.transform(db.Trans(round(dx / DBU), round(dy / DBU)))

    def write(self, path):
        self.layout.write(path)


def bridge(drawing, site, first, second):
    """Join two neighbouring units on Metal5 and TopMetal1, with TopVia1 ties in between."""
    (r1, c1), (r2, c2) = sorted([first, second])
    if (r1, c1) == (r2, c2) or abs(r1 - r2) + abs(c1 - c2) != 1:
        raise LacisError(f"sites {first} and {second} are not neighbours")
    p1, p2 = site.plate_box(r1, c1), site.plate_box(r2, c2)
    t1, t2 = site.pad_box(r1, c1), site.pad_box(r2, c2)
    if r1 == r2:
        drawing.rect("Metal5", p1[2], p1[1], p2[0], p1[3])
        drawing.rect("TopMetal1", t1[2], t1[1], t2[0], t1[3])
        x = (p1[2] + p2[0]) / 2
        y = (p1[1] + p1[3]) / 2
    else:
        drawing.rect("Metal5", p1[0], p1[3], p1[2], p2[1])
        drawing.rect("TopMetal1", t1[0], t1[3], t1[2], t2[1])
        # the Metal5 gap in y is too short for TopVia1 with enclosure, so ties go in x bridges only
        return
    via = 0.42 / 2
    for dy in (-0.5, 0.5):
        drawing.rect("TopVia1", x - via, y + dy - via, x + via, y + dy + via)


def ring_pairs(rows, cols, offset=0):
    """Neighbouring pairs around a ring of rows x cols sites whose lower-left site is (offset, offset)."""
    ring = [(0, c) for c in range(cols)] + [(r, cols - 1) for r in range(1, rows)]
    ring += [(rows - 1, c) for c in range(cols - 2, -1, -1)] + [(r, 0) for r in range(rows - 2, 0, -1)]
    ring = [(r + offset, c + offset) for r, c in ring]
    return [(ring[i], ring[(i + 1) % len(ring)]) for i in range(len(ring))]
