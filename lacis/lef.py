"""LEF abstracts written from a cell's own layout."""

import klayout.db as db

from . import kit
from .errors import LacisError

# routing layers that a LEF abstract describes
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _rects(region):
    """A region as non-overlapping rectangles."""
    return list(region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())


def collect(layout, cell_name):
    """Pins (name, layer, box) and the remaining metal of each layer, both flattened."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise LacisError(f"layout has no cell {cell_name}")
    pins = []
    obstruction = {}
    for name in METALS:
        number, datatype = kit.LAYERS[name]
        drawn = layout.find_layer(number, datatype)
        pinned = layout.find_layer(number, kit.PIN_DATATYPE)
        metal = db.Region(cell.begin_shapes_rec(drawn)) if drawn is not None else db.Region()
        pin_region = db.Region()
        if pinned is not None:
            pin_shapes = db.Region(cell.begin_shapes_rec(pinned))
            texts = db.Texts(cell.begin_shapes_rec(pinned))
            for text in texts.each():
                hits = [p for p in pin_shapes.each() if p.bbox().contains(text.position())]
                if not hits:
                    raise LacisError(f"label {text.string} on {name} has no pin shape under it")
                for polygon in hits:
                    pins.append((text.string, name, polygon.bbox()))
                    pin_region.insert(polygon)
        rest = metal.merged() - pin_region
        if not rest.is_empty():
            obstruction[name] = _rects(rest)
    if not pins:
        raise LacisError(f"cell {cell_name} has no labelled pins")
    return pins, obstruction


def write_from_layout(layout, cell_name, size, path, uses=None):
    """Write a CLASS BLOCK abstract of size (width, height) um, origin at 0 0."""
    pins, obstruction = collect(layout, cell_name)
    dbu = layout.dbu
    uses = uses or {}
    lines = [
        "# written by lacis from the cell's layout",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;",
    ]
    for name in sorted({pin[0] for pin in pins}):
        lines.append(f"  PIN {name}")
        lines.append("    DIRECTION INOUT ;")
        lines.append(f"    USE {uses.get(name, 'GROUND' if name in ('VSS', 'GND') else 'SIGNAL')} ;")
        lines.append("    PORT")
        for pin_name, layer, rect in pins:
            if pin_name != name:
                continue
            lines.append(f"      LAYER {layer} ;")
            lines.append(f"        RECT {_um(rect.left, dbu)} {_um(rect.bottom, dbu)} {_um(rect.right, dbu)} {_um(rect.top, dbu)} ;")
        lines.append("    END")
        lines.append(f"  END {name}")
    if obstruction:
        lines.append("  OBS")
        for layer in METALS:
            if layer not in obstruction:
                continue
            lines.append(f"    LAYER {layer} ;")
            for poly in obstruction[layer]:
                rect = poly.bbox()
                lines.append(f"      RECT {_um(rect.left, dbu)} {_um(rect.bottom, dbu)} {_um(rect.right, dbu)} {_um(rect.top, dbu)} ;")
        lines.append("  END")
    lines.append(f"END {cell_name}")
    lines.append("")
    lines.append("END LIBRARY")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
