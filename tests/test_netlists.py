# Shared netlist reader tests

import pathlib
import re

import pytest

from udslice.bench import netlists
from udslice.errors import UdsliceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


# Refuse a missing netlist
def test_read_missing_netlist_fails(tmp_path):
    with pytest.raises(UdsliceError, match="absent.spice"):
        netlists.read_netlist(tmp_path / "absent.spice", "udslice_puf_bit")
    print("a missing netlist is refused")


# Refuse a netlist without the cell
def test_read_netlist_without_cell_fails(tmp_path):
    path = tmp_path / "udslice_row_drv.spice"
    path.write_text((EXTRACTED / "udslice_row_drv.spice").read_text())
    with pytest.raises(UdsliceError, match=re.escape(str(path)) + ".*no subcircuit udslice_puf_bit"):
        netlists.read_netlist(path, "udslice_puf_bit")
    print("a netlist without udslice_puf_bit is refused")
