"""Reading a cell for our own checks: only the layers a check judges, and one clear line on any fault."""

import gzip
import os
import re

import klayout.db as db

from .. import kit
from ..errors import LacisError

GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, cell_name, layers):
    """Return (layout, cell) with the named kit layers only, datatype 0."""
    if os.path.isdir(path):
        raise LacisError(f"{path}: a folder, not a GDS file")
    if not os.path.isfile(path):
        raise LacisError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            start = handle.read(len(GDS_HEADER))
        if start[:2] == b"\x1f\x8b":
            with gzip.open(path, "rb") as handle:
                start = handle.read(len(GDS_HEADER))
    except OSError as err:
        raise LacisError(f"{path}: cannot be read: {err.strerror or err}") from None
    except EOFError:
        start = b""
    if start != GDS_HEADER:
        raise LacisError(f"{path}: not a GDS file")

    # a big array loads quickly when only the judged layers are read
    layer_map = db.LayerMap()
    for index, name in enumerate(layers):
        layer_map.map(db.LayerInfo(*kit.LAYERS[name]), index)
    options = db.LoadLayoutOptions()
    options.layer_map = layer_map
    options.create_other_layers = False
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as err:
        reason = " ".join(re.split(r",? in file: | in Layout\.read", str(err))[0].split())
        raise LacisError(f"{path}: unreadable GDS: {reason or 'klayout refused it'}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LacisError(f"{path}: no cell '{cell_name}'")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LacisError(f"{path}: the GDS holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LacisError(f"{path}: several top cells ({names}); choose one with --cell")
    return layout, tops[0]
