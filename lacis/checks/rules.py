"""Our own measurement of LU.b and of the wide-metal spacing rules on a drawn cell."""

import math

import klayout.db as db

from .. import kit
from ..errors import LacisError
from . import gds

LATCHUP_LIMIT = 20.0

# rule, layer, space, line wider than, parallel run above, all in um
SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

USED = ["Activ", "pSD", "NWell"] + sorted({layer for _, layer, _, _, _ in SPACING})

# growing the ties for LU.b: sides of the polygon that stands for a circle, and the finer grid
CIRCLE_SIDES = 1024
CIRCLE_SCALE = 1000000
ZOOM = 100


# reading

def load(path, cell_name):
    return gds.load(path, cell_name, USED)


def drawn(layout, cell, name):
    """Merged drawing of one kit layer, datatype 0 only, flattened from the cell."""
    index = layout.find_layer(db.LayerInfo(*kit.LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def place(layout, x, y):
    return f"({um(layout, x):.3f}, {um(layout, y):.3f}) um"


# LU.b

def corners(polygon):
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points.extend(polygon.each_point_hole(hole))
    return points


def segment_distance(px, py, x1, y1, x2, y2):
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / length))
    return math.hypot(px - (x1 + t * dx), py - (y1 + t * dy))


def box_distance(point, box):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return math.hypot(dx, dy)


class Ties:
    """Substrate ties, and the exact Euclidean distance from a point to the nearest one."""

    def __init__(self, region):
        self.region = region
        self.shapes = []
        for polygon in region.each():
            edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in polygon.each_edge()]
            self.shapes.append((polygon, polygon.bbox(), edges))

    def distance(self, point):
        best = math.inf
        for gap, polygon, edges in sorted(((box_distance(point, box), polygon, edges)
                                           for polygon, box, edges in self.shapes), key=lambda item: item[0]):
            if gap >= best:
                break
            if polygon.inside(point):
                return 0.0
            for edge in edges:
                best = min(best, segment_distance(point.x, point.y, *edge))
        return best


def circle_template():
    """A circle of radius CIRCLE_SCALE, drawn as a polygon around it."""
    outer = CIRCLE_SCALE / math.cos(math.pi / CIRCLE_SIDES)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                round(outer * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                       for k in range(CIRCLE_SIDES)])


CIRCLE = circle_template()


def boxes_apart(first, second):
    dx = max(first.left - second.right, 0, second.left - first.right)
    dy = max(first.bottom - second.top, 0, second.bottom - first.top)
    return math.hypot(dx, dy)


def band(x1, y1, x2, y2, half):
    """Rectangle along an edge, half wide on either side."""
    length = math.hypot(x2 - x1, y2 - y1)
    nx, ny = (y1 - y2) / length * half, (x2 - x1) / length * half
    outline = [(x1 + nx, y1 + ny), (x2 + nx, y2 + ny), (x2 - nx, y2 - ny), (x1 - nx, y1 - ny)]
    return db.Polygon([db.Point(round(x), round(y)) for x, y in outline])


def reach(ties, radius, target):
    """Everything within radius of a tie, and a little more, as far as it can touch the target box.

    The ties are grown by a band along each edge and a circle on each corner; the
    circle is drawn around the true one and one unit wider, so that rounding to the
    grid never leaves out a point that lies within radius.
    """
    grown = db.Region()
    half = radius + 1.0
    circle = CIRCLE.transformed(db.ICplxTrans(half / CIRCLE_SCALE))
    for polygon, box, edges in ties.shapes:
        if boxes_apart(box, target) > half:
            continue
        grown.insert(polygon)
        for x1, y1, x2, y2 in edges:
            if (x1, y1) != (x2, y2):
                grown.insert(band(x1, y1, x2, y2, half))
            grown.insert(circle.moved(x1, y1))
    return grown


def farthest(area, ties):
    """Point of an N+ area farthest from every tie, and its distance, in database units.

    The distance is Euclidean, from a point of the area to the nearest point of a tie.
    The maximum lies at a corner of the area or where the nearest tie changes, so the
    corners are measured exactly and the rest is bisected on grown copies of the ties.
    """
    values = [ties.distance(point) for point in corners(area)]
    box = area.bbox()
    upper = min(values) + math.hypot(box.width(), box.height())

    # Bisect on a grid up to ZOOM times finer, centred on the area, so that the grown
    # circles and the corners of what is left are placed to a hundredth of a unit.
    # The factor is smaller for a window so large that it would overflow 32-bit coordinates.
    centre = box.center()
    window = box.enlarged(math.ceil(upper) + 2)
    scale = max(1, min(ZOOM, int(1e9 // max(window.width(), window.height()))))
    zoom = db.ICplxTrans(scale)
    near = Ties((ties.region & db.Region(window)).moved(-centre.x, -centre.y).transformed(zoom))
    fine = area.moved(-centre.x, -centre.y).transformed(zoom)
    piece = db.Region(fine)

    best_value, best_point = max(((near.distance(point), point) for point in corners(fine)),
                                 key=lambda item: item[0])
    low, high, radius = best_value, upper * scale, best_value
    while True:
        rest = piece - reach(near, radius, fine.bbox())
        if rest.is_empty():
            high = radius
        else:
            low = radius
            for polygon in rest.each():
                for point in corners(polygon):
                    value = near.distance(point)
                    if value > best_value:
                        best_value, best_point = value, point
        if high - low <= 1.0:
            break
        radius = (low + high) / 2
    return best_value / scale, db.DPoint(best_point.x / scale + centre.x, best_point.y / scale + centre.y)


def latchup(layout, cell):
    """LU.b: violation lines and the summary line."""
    activ = drawn(layout, cell, "Activ")
    psd = drawn(layout, cell, "pSD")
    nwell = drawn(layout, cell, "NWell")
    nplus = (activ - psd - nwell).merged()
    ties = Ties(((activ & psd) - nwell).merged())
    limit = LATCHUP_LIMIT / layout.dbu

    areas = list(nplus.each())
    if not areas:
        return [], "LU.b: pass, no N+ area"

    lines = []
    if not ties.shapes:
        for area in areas:
            box = area.bbox()
            lines.append(f"LU.b Activ at {place(layout, (box.left + box.right) / 2, (box.bottom + box.top) / 2)}: "
                         f"N+ area with no substrate tie in the cell, limit {LATCHUP_LIMIT:g} um")
        count = f"{len(areas)} N+ area" + ("s" if len(areas) > 1 else "")
        return lines, f"LU.b: FAIL, {count} and no substrate tie in the cell"

    worst = 0.0
    beyond = []
    for area in areas:
        value, point = farthest(area, ties)
        worst = max(worst, value)
        if value > limit:
            beyond.append((point.x, point.y, value))
    for x, y, value in sorted(beyond):
        lines.append(f"LU.b Activ at {place(layout, x, y)}: "
                     f"N+ {um(layout, value):.3f} um from the nearest substrate tie, limit {LATCHUP_LIMIT:g} um")
    worst_text = f"worst distance {um(layout, worst):.3f} um of {LATCHUP_LIMIT:g} um"
    if lines:
        count = f"{len(lines)} N+ area" + ("s" if len(lines) > 1 else "")
        return lines, f"LU.b: FAIL, {count} beyond {LATCHUP_LIMIT:g} um, {worst_text}"
    return lines, f"LU.b: pass, {worst_text}"


# wide-metal spacing

def run_length(pair):
    """Length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    dx, dy = second.dx(), second.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((p.x - second.p1.x) * dx + (p.y - second.p1.y) * dy) / length for p in (first.p1, first.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def clusters(pairs):
    """Group edge pairs whose boxes touch: one group is one place in the layout."""
    boxes = [pair.bbox() for pair in pairs]
    parent = list(range(len(pairs)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    order = sorted(range(len(pairs)), key=lambda k: boxes[k].left)
    active = []
    for k in order:
        active = [j for j in active if boxes[j].right >= boxes[k].left]
        for j in active:
            if boxes[j].touches(boxes[k]):
                parent[root(j)] = root(k)
        active.append(k)

    groups = {}
    for k in range(len(pairs)):
        groups.setdefault(root(k), []).append(pairs[k])
    return list(groups.values())


def spacing(layout, cell, rule):
    """One wide-metal spacing rule: violation lines and the summary line."""
    name, layer, space, width, run = rule
    dbu = layout.dbu
    metal = drawn(layout, cell, layer)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off: the wide region lies on the metal's own edges, and a shielded
    # check lets those edges hide the space between two wide lines or inside a notch.
    found = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)

    violations = []
    for group in clusters(list(found.each())):
        closest = min(group, key=lambda pair: pair.distance())
        box = closest.bbox()
        longest = max(run_length(pair) for pair in group)
        violations.append(((box.left + box.right) / 2, (box.bottom + box.top) / 2, closest.distance(), longest))

    lines = []
    for x, y, distance, longest in sorted(violations):
        lines.append(f"{name} {layer} at {place(layout, x, y)}: space {um(layout, distance):.3f} um, "
                     f"limit {space:g} um (run {um(layout, longest):.3f} um beside a line wider than {width:g} um)")
    count = f"{len(lines)} violation" + ("" if len(lines) == 1 else "s")
    return lines, f"{name}: {'FAIL' if lines else 'pass'}, {count}"


def run(gds_path, cell_name=None):
    layout, cell = load(gds_path, cell_name)
    # an empty cell, or one on another kit's layer numbers, gives the rules nothing to judge
    if all(drawn(layout, cell, name).is_empty() for name in USED):
        raise LacisError(f"{gds_path}: {cell.name} has no shapes on any layer that the rules judge "
                         f"({', '.join(USED)})")
    results = [latchup(layout, cell)] + [spacing(layout, cell, rule) for rule in SPACING]
    for lines, _ in results:
        for line in lines:
            print(line)
    for _, summary in results:
        print(summary)
    failed = sum(1 for lines, _ in results if lines)
    if failed:
        print(f"{cell.name}: {failed} of {len(results)} rules fail")
        return 1
    print(f"{cell.name}: all {len(results)} rules pass")
    return 0
