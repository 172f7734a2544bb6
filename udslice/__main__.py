# udslice command line

import argparse
import pathlib
import re
import sys
import time

from . import lef, pitch
from .errors import UdsliceError
from .geometry import write_gds
from .netlist import write_cdl
from .primitives import build as primitive
from .slices import SLICES

GENERATOR = "python -m udslice"


def build(out, names):
    """GDS, CDL and LEF of each slice under out."""
    pitch.check()
    unknown = [name for name in names if name not in SLICES]
    if unknown:
        raise UdsliceError(f"unknown slice {', '.join(unknown)}; the slices are {', '.join(SLICES)}")
    lef.write_site(out / "lef" / f"{lef.SITE}.lef", GENERATOR)
    for name in names or SLICES:
        started = time.monotonic()
        piece = SLICES[name]()
        write_gds([piece.draw()], out / "gds" / f"{name}.gds")
        write_cdl([piece.netlist()], out / "cdl" / f"{name}.cdl", GENERATOR)
        lef.write_lef(piece, out / "lef" / f"{name}.lef", GENERATOR)
        print(f"built {name}: {piece.width:g} x {piece.pitch.height:g} um in {time.monotonic() - started:.2f} s")


def parameter(text):
    key, _, value = text.partition("=")
    if not key or not value:
        raise UdsliceError(f"parameter {text!r} is not of the form name=value")
    if re.fullmatch(r"[+-]?\d+", value):
        return key, int(value)
    if re.fullmatch(r"[+-]?(\d+\.\d*|\.\d+|\d+)([eE][+-]?\d+)?", value):
        return key, float(value)
    return key, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="udslice slice generator")
    commands = parser.add_subparsers(dest="command", required=True)
    slices = commands.add_parser("build", help="write GDS, CDL and LEF of the slices")
    slices.add_argument("cells", nargs="*", help="slices to build (default: all)")
    slices.add_argument("--out", default="build", type=pathlib.Path)
    one = commands.add_parser("primitive", help="write one primitive as GDS")
    one.add_argument("name")
    one.add_argument("parameters", nargs="*", help="name=value, such as width=1.0 nf=2")
    one.add_argument("--out", required=True, type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.out, arguments.cells)
        else:
            part = primitive(arguments.name, **dict(parameter(text) for text in arguments.parameters))
            write_gds([part], arguments.out)
            print(f"wrote {arguments.out}")
    except (UdsliceError, TypeError) as error:
        print(f"udslice: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
