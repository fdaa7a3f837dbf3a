"""Rows of thick-oxide transistor fingers on one diffusion strip, and guard rings, drawn with klayout.db."""

from dataclasses import dataclass, field

from . import kit
from .errors import LacisError

# finger geometry, from the kit's rules (Cnt.a to Cnt.e, Gat.b, V1.a to V1.c1, M1.b, M2.b)
CONT = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07        # Activ and GatPoly around a contact
CONT_TO_GATE = 0.11
CONT_ON_POLY_TO_ACTIV = 0.14
DIFFUSION = CONT_TO_GATE * 2 + CONT           # source or drain between two gates
END_DIFFUSION = CONT_ENCLOSURE + CONT + CONT_TO_GATE
COLUMN_W = 0.21                               # Metal1 over a contact column, wide enough for Via1
VIA1 = 0.19
M1_SPACE = 0.18
M1_END = 0.05                                 # Metal1 end cover of a contact or via
PAD_W = CONT + 2 * M1_END                     # gate pad and bus width
RAIL_W = 0.30                                 # Metal2 rails stay under 0.39 um, below the wide-metal rules
RAIL_SPACE = 0.24
RAIL_LEAST = 0.50                             # a rail piece's length for the 0.144 um2 minimum area (M2.d)
RAIL_MARGIN = 0.165                           # rail centre to the end of a contact column
VIA2 = 0.19
M3_W = 0.30

# implants and wells around a transistor's diffusion
PSD_OVER_ACTIV = (0.18, 0.40)
NWELL_OVER_ACTIV = 0.62
TGO_OVER_ACTIV = 0.62

# guard rings
RING_W = 0.36                                 # tie diffusion and its Metal1
RING_CONT_PITCH = 0.36
RING_IMPLANT = 0.10                           # pSD beyond a ptap
RING_NWELL = 0.62                             # NWell beyond an ntap


def grid(value):
    return kit.snap(value)


@dataclass
class Gate:
    net: str
    side: str                                 # "top" or "bottom": where its contact is
    device: str                               # instance name in the schematic


@dataclass
class Row:
    """One diffusion strip: gates[i] lies between diffusions[i] and diffusions[i + 1]."""
    kind: str                                 # "hv_nmos" or "hv_pmos"
    width: float                              # finger width, um
    length: float
    gates: list
    diffusions: list
    rails: list = field(default_factory=list)  # diffusion nets, bottom to top
    bare: tuple = ()                          # diffusion nets left without a rail, wired by the cell
    tracks: dict = None                       # net -> rail track; nets on one track share it side by side

    def __post_init__(self):
        if len(self.diffusions) != len(self.gates) + 1:
            raise LacisError("a row needs one diffusion more than it has gates")
        if not self.rails:
            self.rails = sorted(set(self.diffusions) - set(self.bare))
        if self.tracks is not None and set(self.tracks) != set(self.rails):
            raise LacisError("every rail of a row with tracks needs exactly one track")
        missing = set(self.diffusions) - set(self.rails) - set(self.bare)
        if missing:
            raise LacisError(f"row has diffusion nets without a rail: {', '.join(sorted(missing))}")

    @property
    def pitch(self):
        return grid(self.length + DIFFUSION)

    def gate_x(self, i):
        return grid(END_DIFFUSION + self.length / 2 + i * self.pitch)

    def column_x(self, i):
        if i == 0:
            return grid(CONT_ENCLOSURE + CONT / 2)
        if i == len(self.gates):
            return grid(self.activ_length - CONT_ENCLOSURE - CONT / 2)
        return grid(self.gate_x(i - 1) + self.length / 2 + DIFFUSION / 2)

    @property
    def activ_length(self):
        return grid(2 * END_DIFFUSION + len(self.gates) * self.length + (len(self.gates) - 1) * DIFFUSION)

    def contacts_y(self):
        """Contact centres along a column."""
        span = self.width - 2 * CONT_ENCLOSURE
        count = int((span - CONT) / (CONT + CONT_SPACE) + 1e-9) + 1
        used = CONT + (count - 1) * (CONT + CONT_SPACE)
        start = CONT_ENCLOSURE + (span - used) / 2 + CONT / 2
        return [grid(start + k * (CONT + CONT_SPACE)) for k in range(count)]

    def column_y(self):
        ys = self.contacts_y()
        return grid(ys[0] - CONT / 2 - M1_END), grid(ys[-1] + CONT / 2 + M1_END)

    def _positions(self):
        """Rail heights in use: one a rail, or one a track."""
        if self.tracks is None:
            return len(self.rails)
        return max(self.tracks.values()) + 1

    def _rail_span(self):
        """Lowest rail centre and the step between rails."""
        low, high = self.column_y()
        low, high = low + RAIL_MARGIN, high - RAIL_MARGIN
        count = self._positions()
        return low, high, (high - low) / (count - 1) if count > 1 else 0.0

    def _holds_rails(self):
        return self._positions() <= 1 or self._rail_span()[2] >= RAIL_W + RAIL_SPACE - 1e-9

    def rail_y(self):
        """Rail centres, spread over the contact columns."""
        low, high, step = self._rail_span()
        count = self._positions()
        if count == 1:
            return {net: grid((low + high) / 2) for net in self.rails}
        if not self._holds_rails():
            raise LacisError(f"finger width {self.width:g} um holds no {count} rails; "
                             f"use at least {self._least_width():g} um")
        if self.tracks is not None:
            return {net: grid(low + self.tracks[net] * step) for net in self.rails}
        return {net: grid(low + k * step) for k, net in enumerate(self.rails)}

    def _least_width(self):
        """The narrowest finger on the grid that holds every rail; contact counts make it a step function."""
        width = self.width
        while True:
            width = grid(width + kit.GRID)
            if Row(self.kind, width, self.length, self.gates, self.diffusions, list(self.rails), self.bare,
                   self.tracks)._holds_rails():
                return width

    def pad_y(self, side):
        """Centre of the gate contacts on one side: clear of the column straps and of the diffusion."""
        low, top = self.column_y()
        strap = M1_SPACE + M1_END + CONT / 2
        activ = CONT_ON_POLY_TO_ACTIV + CONT / 2
        if side == "top":
            return grid(max(top + strap, self.width + activ))
        return grid(min(low - strap, -activ))

    def poly_y(self):
        reach = CONT / 2 + CONT_ENCLOSURE
        return grid(self.pad_y("bottom") - reach), grid(self.pad_y("top") + reach)

    def check(self):
        if self.kind not in kit_devices():
            raise LacisError(f"unknown device '{self.kind}'")
        if self.width < 0.30 - 1e-9:
            raise LacisError(f"finger width {self.width:g} um is under the kit's 0.30 um")
        for gate in self.gates:
            if gate.side not in ("top", "bottom"):
                raise LacisError(f"gate side '{gate.side}' is neither top nor bottom")
        top_gap = self.pad_y("top") - CONT / 2 - self.width
        if top_gap < CONT_ON_POLY_TO_ACTIV - 1e-9:
            raise LacisError("gate contact too close to the diffusion")
        self.rail_y()


def kit_devices():
    from .devices import MODELS
    return MODELS


@dataclass
class Drawn:
    """What a drawn row offers for wiring, in cell coordinates."""
    rails: dict          # net -> (x1, y1, x2, y2) of its Metal2 rail
    buses: list          # (net, side, x1, y1, x2, y2) of Metal1 gate buses that are not tied to a diffusion
    box: tuple           # extent of everything drawn
    activ: tuple


def _bus_groups(row, side):
    """Runs of consecutive pads of one net on one side: (net, first gate, last gate)."""
    groups = []
    for i, gate in enumerate(row.gates):
        if gate.side != side:
            continue
        if groups and groups[-1][0] == gate.net and all(
                row.gates[k].side != side or row.gates[k].net == gate.net for k in range(groups[-1][2], i)):
            groups[-1][2] = i
        else:
            groups.append([gate.net, i, i])
    return groups


def draw_row(drawing, row, x0=0.0, y0=0.0, rail_reach=(0.6, 0.6)):
    """Draw a row with its lower-left diffusion corner at (x0, y0); return its rails and free buses."""
    row.check()
    rect = lambda layer, x1, y1, x2, y2: drawing.rect(layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
    length = row.activ_length
    rect("Activ", 0, 0, length, row.width)

    # gates and their contacts
    poly_low, poly_high = row.poly_y()
    for i, gate in enumerate(row.gates):
        x = row.gate_x(i)
        rect("GatPoly", x - row.length / 2, poly_low, x + row.length / 2, poly_high)
        y = row.pad_y(gate.side)
        rect("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    # source and drain columns
    ys = row.contacts_y()
    col_low, col_high = row.column_y()
    for i in range(len(row.diffusions)):
        x = row.column_x(i)
        for y in ys:
            rect("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        rect("Metal1", x - COLUMN_W / 2, col_low, x + COLUMN_W / 2, col_high)

    # Metal2 rails, one via per column
    rail_y = row.rail_y()
    rails = {}
    left = row.column_x(0) - rail_reach[0]
    right = row.column_x(len(row.diffusions) - 1) + rail_reach[1]
    for net, y in rail_y.items():
        x1, x2 = _rail_ends(row, net, left, right)
        rect("Metal2", x1, y - RAIL_W / 2, x2, y + RAIL_W / 2)
        rails[net] = (x0 + x1, y0 + y - RAIL_W / 2, x0 + x2, y0 + y + RAIL_W / 2)
    for i, net in enumerate(row.diffusions):
        if net not in rail_y:
            continue
        x, y = row.column_x(i), rail_y[net]
        rect("Via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)

    # gate buses; a gate net that is also a diffusion net is tied to its nearest free column
    buses = []
    spans = {"top": [], "bottom": []}
    for side in ("top", "bottom"):
        y = row.pad_y(side)
        for net, first, last in _bus_groups(row, side):
            x1 = row.gate_x(first) - PAD_W / 2
            x2 = row.gate_x(last) + PAD_W / 2
            if net in row.diffusions:
                column = _tie_column(row, net, first, last, side)
                cx = row.column_x(column)
                x1, x2 = min(x1, cx - COLUMN_W / 2), max(x2, cx + COLUMN_W / 2)
                if side == "top":
                    rect("Metal1", cx - COLUMN_W / 2, col_high - 0.01, cx + COLUMN_W / 2, y)
                else:
                    rect("Metal1", cx - COLUMN_W / 2, y, cx + COLUMN_W / 2, col_low + 0.01)
            else:
                buses.append((net, side, x0 + x1, y0 + y - PAD_W / 2, x0 + x2, y0 + y + PAD_W / 2))
            for other in spans[side]:
                if x1 < other[1] + M1_SPACE and other[0] < x2 + M1_SPACE:
                    raise LacisError(f"gate buses on the {side} side overlap; move a net to the other side")
            spans[side].append((x1, x2))
            rect("Metal1", x1, y - PAD_W / 2, x2, y + PAD_W / 2)

    # implants and wells
    if row.kind == "hv_pmos":
        dx, dy = PSD_OVER_ACTIV
        rect("pSD", -dx, -dy, length + dx, row.width + dy)

    x1 = min(left, -CONT_ENCLOSURE)
    x2 = max(right, length)
    box = (x0 + x1, y0 + poly_low, x0 + x2, y0 + poly_high)
    return Drawn(rails, buses, box, (x0, y0, x0 + length, y0 + row.width))


def _rail_ends(row, net, left, right):
    """A rail spans the row; in a row with tracks it covers only its own columns (out to the row's end where
    it holds the end column), so that nets with columns apart can share a track."""
    if row.tracks is None:
        return left, right
    own = [i for i, diffusion in enumerate(row.diffusions) if diffusion == net]
    last = len(row.diffusions) - 1
    x1 = left if own[0] == 0 else row.column_x(own[0]) - COLUMN_W / 2
    x2 = right if own[-1] == last else row.column_x(own[-1]) + COLUMN_W / 2
    short = RAIL_LEAST - (x2 - x1)
    if short > 0:
        x1, x2 = x1 - short / 2, x2 + short / 2
    for other, track in row.tracks.items():
        if other == net or track != row.tracks[net]:
            continue
        columns = [row.column_x(i) for i, diffusion in enumerate(row.diffusions) if diffusion == other]
        if any(x1 - RAIL_SPACE < x < x2 + RAIL_SPACE for x in columns):
            raise LacisError(f"rails {net} and {other} share a track but their columns interleave")
    return grid(x1), grid(x2)


def _tie_column(row, net, first, last, side):
    """The column of net nearest to gates first..last whose Metal1 can reach the bus without crossing another."""
    blocked = [i for i, gate in enumerate(row.gates) if gate.side == side and gate.net != net]
    best = None
    for i, diffusion in enumerate(row.diffusions):
        if diffusion != net:
            continue
        # column i lies between gates i - 1 and i
        low, high = min(i - 1, first), max(i, last)
        if any(low <= k <= high for k in blocked):
            continue
        distance = 0 if first <= i - 1 and i <= last else min(abs(i - first), abs(i - 1 - last))
        if best is None or distance < best[0]:
            best = (distance, i)
    if best is None:
        raise LacisError(f"gate net {net} on the {side} side has no column of its own within reach")
    return best[1]


def ring(drawing, inner, kind, net=None, pin=True):
    """A closed tie ring whose inner edge is the box inner (x1, y1, x2, y2); return its outer box."""
    if kind not in ("ptap", "ntap"):
        raise LacisError(f"unknown ring kind '{kind}'; use ptap or ntap")
    x1, y1, x2, y2 = (grid(v) for v in inner)
    o1, p1, o2, p2 = x1 - RING_W, y1 - RING_W, x2 + RING_W, y2 + RING_W
    for layer in ("Activ", "Metal1"):
        drawing.rect(layer, o1, p1, o2, y1)
        drawing.rect(layer, o1, y2, o2, p2)
        drawing.rect(layer, o1, y1, x1, y2)
        drawing.rect(layer, x2, y1, o2, y2)

    # contacts on the centre line, corners first so that the sides keep the contact space
    half = RING_W / 2
    for cx, cy in ((o1 + half, p1 + half), (o2 - half, p1 + half), (o1 + half, p2 - half), (o2 - half, p2 - half)):
        drawing.square("Cont", cx, cy, CONT)
    for start, end, fixed, horizontal in ((o1 + half, o2 - half, p1 + half, True), (o1 + half, o2 - half, p2 - half, True),
                                          (p1 + half, p2 - half, o1 + half, False), (p1 + half, p2 - half, o2 - half, False)):
        count = int((end - start) / RING_CONT_PITCH + 1e-9)
        step = (end - start) / count if count else 0
        for k in range(1, count):
            along = grid(start + k * step)
            if horizontal:
                drawing.square("Cont", along, fixed, CONT)
            else:
                drawing.square("Cont", fixed, along, CONT)

    if kind == "ptap":
        e = RING_IMPLANT
        drawing.rect("pSD", o1 - e, p1 - e, o2 + e, y1 + e)
        drawing.rect("pSD", o1 - e, y2 - e, o2 + e, p2 + e)
        drawing.rect("pSD", o1 - e, y1 + e, x1 + e, y2 - e)
        drawing.rect("pSD", x2 - e, y1 + e, o2 + e, y2 - e)
    if pin and net:
        drawing.pin("Metal1", net, o1, grid((y1 + y2) / 2 - 0.5), x1, grid((y1 + y2) / 2 + 0.5))
    return (o1, p1, o2, p2)


def grow(box, by):
    x1, y1, x2, y2 = box
    return (grid(x1 - by), grid(y1 - by), grid(x2 + by), grid(y2 + by))
