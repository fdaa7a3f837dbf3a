"""The lacis command."""

import argparse
import os
import shutil
import sys
import tempfile

from . import kit, netlist
from .errors import LacisError

PRIMITIVES = ("unitcap",)


def _stage(out_dir, write):
    """Write into a temporary folder and move the files into out_dir only when all succeeded."""
    staging = tempfile.mkdtemp(prefix="lacis-")
    try:
        result = write(staging)
        os.makedirs(out_dir, exist_ok=True)
        for name in sorted(os.listdir(staging)):
            shutil.move(os.path.join(staging, name), os.path.join(out_dir, name))
        return result
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def _prim(args):
    if args.cell not in PRIMITIVES:
        raise LacisError(f"unknown cell '{args.cell}'; lacis draws {', '.join(PRIMITIVES)}")
    from .cells import unitcap

    out = args.out or os.path.join("build", args.cell)
    _stage(out, lambda folder: unitcap.generate(folder, args.side, args.kit))
    print(f"{args.cell}: {os.path.join(out, args.cell)}.gds, .lef and placement.json written")
    return 0


def _tile(args):
    from .cells import cdac

    cdac.check_options(args.bits, args.diff, args.placement, args.dummies)
    out = args.out or os.path.join("build", f"cdac{args.bits}")
    rec = _stage(out, lambda folder: cdac.generate(folder, args.bits, args.diff, args.placement,
                                                   args.dummies, args.side, args.kit))
    print(f"{rec['cell']}: placement.json, {rec['cell']}.spice, .gds, .lef, weightmap.json and map.txt written to {out}")
    return 0


def _net(args):
    path = netlist.write(args.record, args.out)
    print(f"netlist written to {path}")
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"lacis: error: {message}", file=sys.stderr)
        raise SystemExit(2)


def parser():
    top = Parser(prog="lacis", description="layout primitives and array compiler for IHP SG13G2")
    verbs = top.add_subparsers(dest="verb", required=True)

    prim = verbs.add_parser("prim", help="draw a primitive cell")
    prim.add_argument("cell", help="cell to draw: " + ", ".join(PRIMITIVES))
    prim.add_argument("--side", type=float, default=2.6, help="unit capacitor side in um (default 2.6)")
    prim.add_argument("--kit", default=kit.DEFAULT_KIT, help="process kit (default ihp-sg13g2)")
    prim.add_argument("--out", help="output folder (default build/CELL)")
    prim.set_defaults(run=_prim)

    tile = verbs.add_parser("tile", help="compile a capacitor array")
    tile.add_argument("array", choices=["cdac"], help="array to compile: cdac")
    tile.add_argument("--bits", type=int, default=8, help="resolution, 2 to 12 (default 8)")
    tile.add_argument("--diff", action="store_true", help="both sides of a differential DAC in one matrix")
    tile.add_argument("--placement", default="cc", help="unit placement: cc, common centroid (default)")
    tile.add_argument("--dummies", type=int, default=1, help="rings of dummy units (default 1)")
    tile.add_argument("--side", type=float, default=2.6, help="unit capacitor side in um (default 2.6)")
    tile.add_argument("--kit", default=kit.DEFAULT_KIT, help="process kit (default ihp-sg13g2)")
    tile.add_argument("--out", help="output folder (default build/cdacBITS)")
    tile.set_defaults(run=_tile)

    net = verbs.add_parser("net", help="write a schematic netlist from a placement record")
    net.add_argument("record", help="placement.json, or the build folder that holds it")
    net.add_argument("--out", help="netlist path (default CELL.spice beside the record)")
    net.set_defaults(run=_net)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except LacisError as err:
        print(f"lacis: error: {err}", file=sys.stderr)
        return 2
