# LEF writer and pin checks

import dataclasses
import pathlib
import re

import pytest

from udslice import lef
from udslice.errors import UdsliceError
from udslice.geometry import box
from udslice.netlist import Subckt
from udslice.slices import SLICES
from udslice.slices.base import Pin
from udslice.slices.end_cap import EndCap
from udslice.slices.row_drv import RowDrv

COMMITTED = pathlib.Path(__file__).resolve().parents[1] / "lef"


def replaced(pins, name, **change):
    return [dataclasses.replace(pin, **change) if pin.name == name else pin for pin in pins]


def shifted(pins, name, dx=0.0, dy=0.0):
    (pin,) = [pin for pin in pins if pin.name == name]
    return replaced(pins, name, shapes=[shape.moved(dx, dy) for shape in pin.shapes])


# Slices with one broken pin each
class VddOnMetal2(EndCap):
    def pins(self):
        return replaced(super().pins(), "VDD", layer="Metal2")


class SelOnMetal4(RowDrv):
    def pins(self):
        return replaced(super().pins(), "SEL", layer="Metal4")


class SelOnGatPoly(RowDrv):
    def pins(self):
        return replaced(super().pins(), "SEL", layer="GatPoly")


class PortWithoutPin(EndCap):
    def netlist(self):
        return Subckt(self.name, ["VDD", "VSS", "VDDQ", "SEL"])


class PinWithoutPort(EndCap):
    def pins(self):
        return super().pins() + [Pin("SEL", "INPUT", "SIGNAL", "Metal2", [box(0.38, 1.0, 0.58, 1.5)])]


class PinTwice(EndCap):
    def pins(self):
        pins = super().pins()
        return pins + pins[:1]


class RwlOffTrack(RowDrv):
    def pins(self):
        return shifted(super().pins(), "RWL", dy=0.05)


class SelOutside(RowDrv):
    def pins(self):
        return shifted(super().pins(), "SEL", dx=self.width)


class VddAboveRail(EndCap):
    def pins(self):
        return shifted(super().pins(), "VDD", dy=0.05)


class VddqOffStrap(EndCap):
    def pins(self):
        return shifted(super().pins(), "VDDQ", dy=0.48)


class SelSideways(RowDrv):
    def pins(self):
        return replaced(super().pins(), "SEL", direction="SIDEWAYS")


class VddAsSignal(EndCap):
    def pins(self):
        return replaced(super().pins(), "VDD", use="SIGNAL")


BROKEN = [
    (VddOnMetal2, "pin VDD is on Metal2, and the pitch puts it on Metal1"),
    (SelOnMetal4, "pin SEL is on Metal4, which slices leave to the mesh"),
    (SelOnGatPoly, "pin SEL is on GatPoly, which is no routing metal"),
    (PortWithoutPin, "port SEL of the netlist has no LEF pin"),
    (PinWithoutPort, "LEF pin SEL is no port of the netlist"),
    (PinTwice, "a pin is declared twice"),
    (RwlOffTrack, "Metal3 pin RWL at y = 2.93 lies on no row track"),
    (SelOutside, "pin SEL has a shape outside the cell"),
    (VddAboveRail, "pin VDD must start with the pitch's rail"),
]


# Macro text
@pytest.mark.parametrize("name", SLICES)
def test_macro_header(name):
    piece = SLICES[name]()
    text = lef.macro_lef(piece)
    assert text.startswith(f"MACRO {name}\n")
    assert f"  SIZE {piece.width:g} BY 3.84 ;\n" in text
    assert "  SITE udslice_site ;\n" in text
    assert text.endswith(f"END {name}\n")


@pytest.mark.parametrize("name", SLICES)
def test_one_pin_per_port(name):
    piece = SLICES[name]()
    declared = re.findall(r"^  PIN (\S+)$", lef.macro_lef(piece), re.MULTILINE)
    assert declared == piece.netlist().ports


def test_site_size():
    assert "  SIZE 0.48 BY 3.84 ;\n" in lef.site_lef()


@pytest.mark.parametrize("name", [*SLICES, lef.SITE])
def test_committed_lef_is_current(built, name):
    out, _ = built
    assert (COMMITTED / f"{name}.lef").read_text() == (out / "lef" / f"{name}.lef").read_text()


# Pin checks
@pytest.mark.parametrize("name", SLICES)
def test_slice_pins_pass(name):
    lef.check_pins(SLICES[name]())


@pytest.mark.parametrize("piece, cause", BROKEN, ids=[piece.__name__ for piece, _ in BROKEN])
def test_broken_pin_fails(piece, cause):
    with pytest.raises(UdsliceError, match=re.escape(cause)):
        lef.check_pins(piece())


def test_macro_lef_checks_pins():
    with pytest.raises(UdsliceError, match="no LEF pin"):
        lef.macro_lef(PortWithoutPin())


def test_vddq_off_strap_fails():
    with pytest.raises(UdsliceError, match="VDDQ"):
        lef.check_pins(VddqOffStrap())


@pytest.mark.parametrize("piece", [SelSideways, VddAsSignal], ids=lambda value: value.__name__)
def test_bad_direction_or_use_fails(piece):
    with pytest.raises(UdsliceError):
        lef.check_pins(piece())
