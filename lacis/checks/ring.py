"""Every ptap and ntap piece of a cell must be a closed, contacted ring of diffusion and Metal1."""

import gzip
import os

import klayout.db as db

from .. import kit
from ..errors import LacisError

USED = ("Activ", "pSD", "NWell", "Cont", "Metal1")
GDS_HEADER = b"\x00\x06\x00\x02"


def _read(path):
    if os.path.isdir(path):
        raise LacisError(f"{path}: a folder, not a GDS file")
    if not os.path.isfile(path):
        raise LacisError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
    except OSError as err:
        raise LacisError(f"{path}: cannot be read: {err.strerror}") from None
    if start[:2] == b"\x1f\x8b":
        try:
            with gzip.open(path, "rb") as handle:
                start = handle.read(4)
        except (OSError, EOFError):
            start = b""
    if start != GDS_HEADER:
        raise LacisError(f"{path}: not a GDS file")

    # read only the layers the check looks at; a big array then loads quickly
    layer_map = db.LayerMap()
    for index, name in enumerate(USED):
        layer_map.map(db.LayerInfo(*kit.LAYERS[name]), index)
    options = db.LoadLayoutOptions()
    options.layer_map = layer_map
    options.create_other_layers = False
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as err:
        reason = (str(err).split(", in file:")[0].splitlines() or ["klayout refused it"])[0]
        raise LacisError(f"{path}: unreadable GDS: {reason}") from None
    return layout


def _top(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LacisError(f"{path}: no cell '{name}'")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise LacisError(f"{path}: the GDS holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LacisError(f"{path}: several top cells ({names}); choose one with --cell")
    return tops[0]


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
    layout = _read(gds_path)
    cell = _top(layout, gds_path, cell_name)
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
