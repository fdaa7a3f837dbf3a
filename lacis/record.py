"""Placement records: the one source from which a cell's layout and schematic are both written."""

import json
import os

from .devices import MODELS
from .errors import LacisError

FORMAT = "lacis-placement-1"
ROLES = ("active", "dummy")


def write(record, path):
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1, sort_keys=True)
        handle.write("\n")


def locate(path):
    """Accept a record file or the build folder that holds placement.json."""
    if os.path.isdir(path):
        path = os.path.join(path, "placement.json")
    if not os.path.isfile(path):
        raise LacisError(f"no placement record at {path}")
    return path


def _load(path, what):
    """The JSON at path (or in the folder path), with a clear line for a file that is not JSON."""
    path = locate(path)
    try:
        with open(path) as handle:
            return path, json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise LacisError(f"{what} {path} is not readable JSON: {err}") from None


def _need(mapping, key, kind, where, what="placement record"):
    if not isinstance(mapping, dict) or key not in mapping:
        raise LacisError(f"{what} {where}: missing '{key}'")
    value = mapping[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LacisError(f"{what} {where}: '{key}' is not a number")
        return float(value)
    if not isinstance(value, kind) or isinstance(value, bool) and kind is int:
        raise LacisError(f"{what} {where}: '{key}' is not {kind.__name__}")
    return value


def read(path):
    """Read and check a placement record; any fault is one clear line."""
    path, record = _load(path, "placement record")
    where = os.path.basename(os.path.dirname(os.path.abspath(path))) or path
    if not isinstance(record, dict) or record.get("format") != FORMAT:
        raise LacisError(f"placement record {path}: format is not {FORMAT}")
    cell = _need(record, "cell", str, where)
    _need(record, "kit", str, where)
    unit = _need(record, "unit", dict, where)
    for key in ("w", "l"):
        if _need(unit, key, float, where) <= 0:
            raise LacisError(f"placement record {where}: unit {key} must be positive")
    pitch = _need(record, "pitch", dict, where)
    for key in ("x", "y"):
        if _need(pitch, key, float, where) <= 0:
            raise LacisError(f"placement record {where}: pitch {key} must be positive")
    rows = _need(record, "rows", int, where)
    cols = _need(record, "cols", int, where)
    if rows < 1 or cols < 1:
        raise LacisError(f"placement record {where}: rows and cols must be at least 1")
    ports = _need(record, "ports", list, where)
    if not ports or not all(isinstance(p, str) and p for p in ports) or len(set(ports)) != len(ports):
        raise LacisError(f"placement record {where}: ports must be distinct names")
    units = _need(record, "units", list, where)
    seen = set()
    for index, entry in enumerate(units):
        tag = f"{where} unit {index}"
        row = _need(entry, "row", int, tag)
        col = _need(entry, "col", int, tag)
        if not (0 <= row < rows and 0 <= col < cols):
            raise LacisError(f"placement record {tag}: position ({row}, {col}) is outside {rows} x {cols}")
        if (row, col) in seen:
            raise LacisError(f"placement record {tag}: position ({row}, {col}) is used twice")
        seen.add((row, col))
        role = _need(entry, "role", str, tag)
        if role not in ROLES:
            raise LacisError(f"placement record {tag}: unknown role '{role}'")
        for plate in ("top", "bot"):
            net = _need(entry, plate, str, tag)
            if not net:
                raise LacisError(f"placement record {tag}: empty {plate} net")
    if not units:
        raise LacisError(f"placement record {where}: no units")
    _rings(record, where, "placement record")
    record["cell"] = cell
    return record


def _rings(record, where, what):
    """The guard rings drawn around the cell: each one's kind and the net that it ties to a port."""
    rings = record.get("rings", [])
    if not isinstance(rings, list):
        raise LacisError(f"{what} {where}: 'rings' is not list")
    for index, ring in enumerate(rings):
        tag = f"{where} ring {index}"
        if _need(ring, "kind", str, tag, what) not in ("ptap", "ntap"):
            raise LacisError(f"{what} {tag}: unknown ring kind '{ring['kind']}'")
        if _need(ring, "net", str, tag, what) not in record["ports"]:
            raise LacisError(f"{what} {tag}: tie '{ring['net']}' is not a port")


def sites(record):
    """Units sorted by row, then column."""
    return sorted(record["units"], key=lambda u: (u["row"], u["col"]))


# transistor cells: the device list that the schematic netlist is written from
DEVICES_FORMAT = "lacis-devices-1"
DEVICE = "device record"
TERMINALS = ("d", "g", "s", "b")


def read_any(path):
    """Read a placement record or a device record."""
    path, head = _load(path, "record")
    if isinstance(head, dict) and head.get("format") == DEVICES_FORMAT:
        return read_devices(path)
    return read(path)


def read_devices(path):
    """Read and check a device record; any fault is one clear line."""
    path, record = _load(path, DEVICE)
    where = os.path.basename(os.path.dirname(os.path.abspath(path))) or path
    if not isinstance(record, dict) or record.get("format") != DEVICES_FORMAT:
        raise LacisError(f"device record {path}: format is not {DEVICES_FORMAT}")
    _need(record, "cell", str, where, DEVICE)
    _need(record, "kit", str, where, DEVICE)
    ports = _need(record, "ports", list, where, DEVICE)
    if not ports or not all(isinstance(p, str) and p for p in ports) or len(set(ports)) != len(ports):
        raise LacisError(f"device record {where}: ports must be distinct names")
    devices = _need(record, "devices", list, where, DEVICE)
    if not devices:
        raise LacisError(f"device record {where}: no devices")
    names = set()
    for index, device in enumerate(devices):
        tag = f"{where} device {index}"
        name = _need(device, "name", str, tag, DEVICE)
        if not name or name in names:
            raise LacisError(f"device record {tag}: name '{name}' is empty or used twice")
        names.add(name)
        model = _need(device, "model", str, tag, DEVICE)
        if model not in MODELS.values():
            raise LacisError(f"device record {tag}: unknown model '{model}'")
        for terminal in TERMINALS:
            if not _need(device, terminal, str, tag, DEVICE):
                raise LacisError(f"device record {tag}: empty terminal {terminal}")
        for key in ("w", "l"):
            if _need(device, key, float, tag, DEVICE) <= 0:
                raise LacisError(f"device record {tag}: {key} must be positive")
        if _need(device, "ng", int, tag, DEVICE) < 1:
            raise LacisError(f"device record {tag}: ng must be at least 1")
    _rings(record, where, DEVICE)
    return record
