# Slice registry

from .col_sense import ColSense
from .end_cap import EndCap
from .guard_tap import GuardTap
from .puf_bit import PufBit
from .row_drv import RowDrv

SLICES = {piece.name: piece for piece in (GuardTap, EndCap, RowDrv, PufBit, ColSense)}
