"""Every ptap and ntap piece of a cell must be a closed, contacted ring of diffusion and Metal1."""

import klayout.db as db

from .. import kit
from . import gds

USED = ("Activ", "pSD", "NWell", "Cont", "Metal1")


def _um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _shapes(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*kit.LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _judge(piece, metal_tap, contacts_on_metal):
    """Return (diffusion closed, metal closed, contacts) for one merged tap polygon."""
    alone = db.Region(piece)
    openings = alone.holes()
    metal = (metal_tap & alone).merged(True, 0)
    contacts = contacts_on_metal.inside(alone).count()
    if openings.is_empty():
        return False, False, contacts

    # Metal1 lies on the diffusion only, so a metal polygon can cover an opening with its hull
    # only when it runs all the way round it.
    metal_closed = (openings - metal.hulls()).is_empty()
    return True, metal_closed, contacts


def _line(kind, box, diffusion, metal, contacts):
    where = f"{kind} ring at ({_um(box.left)}, {_um(box.bottom)}; {_um(box.right)}, {_um(box.top)}) um"
    count = {0: "no contacts", 1: "1 contact"}.get(contacts, f"{contacts} contacts")
    if not diffusion:
        return f"{where}: diffusion open, {count}: open", False
    if not metal:
        return f"{where}: diffusion closed, metal cut, {count}: open", False
    if contacts == 0:
        return f"{where}: diffusion closed, metal closed, no contacts: not contacted", False
    return f"{where}: diffusion closed, metal closed, {count}: closed", True


def run(gds_path, cell_name=None):
    layout, cell = gds.load(gds_path, cell_name, USED)
    activ, psd, nwell, cont, metal1 = (_shapes(layout, cell, name) for name in USED)

    # tap diffusion
    taps = {
        "ptap": (activ & psd) - nwell,
        "ntap": (activ & nwell) - psd,
    }
    if all(region.is_empty() for region in taps.values()):
        print(f"{cell.name}: no ptap or ntap diffusion, no ring to judge: fail")
        return 1

    contacts = cont.merged(True, 0)
    results = []
    for kind, region in taps.items():
        pieces = region.merged(True, 0)
        metal_tap = metal1 & pieces
        contacts_on_metal = contacts.inside(metal_tap)
        for piece in pieces.each():
            box = piece.bbox().to_dtype(layout.dbu)
            results.append((kind, box, *_judge(piece, metal_tap, contacts_on_metal)))

    results.sort(key=lambda r: (r[0] != "ptap", -r[1].area(), r[1].left, r[1].bottom))
    failed = 0
    for kind, box, diffusion, metal, count in results:
        line, good = _line(kind, box, diffusion, metal, count)
        print(line)
        failed += not good

    rings = f"{len(results)} tap ring" + ("s" if len(results) > 1 else "")
    if failed:
        print(f"{cell.name}: {rings}, {failed} not closed: fail")
        return 1
    print(f"{cell.name}: {rings}, all closed: pass")
    return 0
