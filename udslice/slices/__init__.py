# Slice registry

from ..errors import UdsliceError
from .col_sense import ColSense
from .end_cap import EndCap
from .guard_tap import GuardTap
from .puf_bit import PufBit
from .row_drv import RowDrv

PREFIX = "udslice_"

SLICES = {piece.name: piece for piece in (GuardTap, EndCap, RowDrv, PufBit, ColSense)}


def cell_names(names):
    """The library's cell names of slices given by their short names (row_drv) on the command line."""
    short = [name.removeprefix(PREFIX) for name in SLICES]
    unknown = [name for name in names if name not in short]
    if unknown:
        raise UdsliceError(f"unknown slice {', '.join(unknown)}; the slices are {', '.join(short)}")
    return [PREFIX + name for name in names]
