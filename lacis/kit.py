"""Process kit access: layer numbers, the rules our generators draw to, and the kit's PCells."""

import os
import shutil
import sys
import tempfile

from .errors import LacisError

SUPPORTED = ("ihp-sg13g2",)
DEFAULT_KIT = "ihp-sg13g2"

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PIN_DATATYPE = 2

# rules from the kit's layout rules, in um
RULES = {
    "MIM.a": 1.14,   # min cmim side
    "MIM.b": 0.60,   # min MIM space
    "MIM.c": 0.60,   # Metal5 enclosure of MIM
    "MIM.e": 0.60,   # TopMetal1 space to MIM
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.e": 0.24,    # space beside a line wider than 0.39 um
    "Vn.a": 0.19,
    "Vn.c1": 0.05,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "TV2.a": 0.90,
    "TV2.c": 0.50,
    "TV2.d": 0.50,
    "TM2.a": 2.00,
    "TM2.b": 2.00,
}

# cmim model of the kit at cap_typ (capacitors_mod.lib): area and sidewall terms
CMIM_CAREA_F_PER_UM2 = 1.5e-15
CMIM_CSW_F_PER_UM = 40e-18
# top-plate inset of the kit's cmim PCell: TopMetal1 is drawn 0.04 um inside the MIM
CMIM_TM1_INSET = 0.04

GRID = 0.005


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise LacisError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    return root


def check_kit(name):
    """Return the kit's folder, or fail with one line when it is unknown here."""
    if name not in SUPPORTED:
        root = os.environ.get("PDK_ROOT", "")
        here = root and os.path.isdir(os.path.join(root, name))
        if not here:
            raise LacisError(f"kit '{name}' is not installed on this machine (PDK_ROOT={root or 'unset'})")
        raise LacisError(f"kit '{name}' is installed but lacis draws only for {', '.join(SUPPORTED)}")
    path = os.path.join(pdk_root(), name)
    if not os.path.isdir(path):
        raise LacisError(f"kit '{name}' is not installed on this machine (no {path})")
    return path


_LOADED = False


def load_pcells(name=DEFAULT_KIT):
    """Import the kit's SG13_dev PCell library into the standalone klayout.db."""
    global _LOADED
    path = check_kit(name)
    if _LOADED:
        return
    python = os.path.join(path, "libs.tech", "klayout", "python")
    api = os.path.join(python, "pycell4klayout-api", "source", "python")
    for folder in (python, api):
        if not os.path.isdir(folder):
            raise LacisError(f"the kit's PCell library is missing: {folder}")
        if folder not in sys.path:
            sys.path.insert(0, folder)
    # The library writes each preprocessed module to the temporary folder under a fixed name and
    # deletes it after import, so two processes loading at once break each other. Give it a folder of its own.
    private = tempfile.mkdtemp(prefix="lacis-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except Exception as err:  # the kit's import errors vary with its version
        raise LacisError(f"the kit's PCell library does not load: {err}") from None
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    _LOADED = True


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def cmim_capacitance(width, length, carea=CMIM_CAREA_F_PER_UM2, csw=CMIM_CSW_F_PER_UM):
    """Hand formula of one cmim, in F: area term plus perimeter term."""
    return carea * width * length + csw * 2.0 * (width + length)
