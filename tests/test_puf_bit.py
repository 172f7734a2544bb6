# puf_bit tests

import dataclasses
import re

import klayout.db as db
import pytest

from udslice.errors import UdsliceError
from udslice.geometry import box
from udslice.pitch import PITCH
from udslice.rules import rule
from udslice.slices.puf_bit import MIRRORED, SIZES, PufBit

DBU = 1000
PORTS = ["VDD", "VSS", "VDDQ", "PRE_N", "EVAL", "RWL", "RBL"]
TERMINALS = {
    "P1": ("pmos", "q", "qb", "VDDQ", "VDD"),
    "N1": ("nmos", "q", "qb", "f", "VSS"),
    "P2": ("pmos", "qb", "q", "VDDQ", "VDD"),
    "N2": ("nmos", "qb", "q", "f", "VSS"),
    "PQ": ("pmos", "q", "PRE_N", "VDDQ", "VDD"),
    "PQB": ("pmos", "qb", "PRE_N", "VDDQ", "VDD"),
    "F": ("nmos", "f", "EVAL", "VSS", "VSS"),
    "R1": ("nmos", "RBL", "RWL", "r1", "VSS"),
    "R2": ("nmos", "r1", "q", "VSS", "VSS"),
    "D1": ("nmos", "VSS", "RWL", "d1", "VSS"),
    "D2": ("nmos", "d1", "qb", "VSS", "VSS"),
}
DRAWN = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2"]


def region(shapes):
    merged = db.Region()
    for shape in shapes:
        merged.insert(db.Box(round(shape.x0 * DBU), round(shape.y0 * DBU), round(shape.x1 * DBU), round(shape.y1 * DBU)))
    return merged.merged()


def devices():
    return {device.name: device for device in PufBit().netlist().devices}


def channels(part):
    return region(part.on("GatPoly")) & region(part.on("Activ"))


def channel_at(part, x, y):
    spot = db.Point(round(x * DBU), round(y * DBU))
    (found,) = [polygon.bbox() for polygon in channels(part).each() if polygon.bbox().contains(spot)]
    return found.width() / DBU, found.height() / DBU


def mirrored(shape, width):
    return box(width - shape.x1, shape.y0, width - shape.x0, shape.y1)


def exceptions(piece):
    """Places per layer where the halves may differ, each with its mirror image."""
    plan = piece._plan()
    axis, twist, half_contact = plan.axis, plan.twist, rule("Cnt.a") / 2
    cap = rule("V1.a") / 2 + rule("Mn.c1")
    crossing = box(axis - twist - plan.head / 2, plan.bar_low - rule("M1.a") / 2,
                   axis + twist + plan.head / 2, plan.bar_high + plan.head / 2)
    x, y = plan.rbl_via
    rbl = box(axis, y - cap, x + rule("V1.a") / 2 + rule("V1.c1"), y + cap)
    tie = box(plan.x_column - half_contact, piece.pitch.rail_width / 2,
              plan.x_column + half_contact, plan.read_contact - half_contact)

    # EVAL's jumper reaches down from its Via1 only as far as Mn.d needs, with the generator's 10 nm margin
    jumper, top = plan.jumpers["EVAL"], plan.eval_via + cap
    stack = box(jumper - rule("Mn.a") / 2, top - rule("Mn.d") / rule("Mn.a") - 0.01, jumper + rule("Mn.a") / 2, top)
    places = {"GatPoly": [crossing], "Cont": [crossing], "Metal1": [crossing, rbl, tie],
              "Via1": [rbl, stack], "Metal2": [rbl, stack], "Via2": [stack]}
    return {layer: shapes + [mirrored(shape, piece.width) for shape in shapes] for layer, shapes in places.items()}


def asymmetry(piece, part):
    """Per layer, the XOR with the mirror image outside the listed places, and the whole XOR area."""
    flip = db.Trans(db.Trans.M90, round(piece.width * DBU), 0)
    allowed = exceptions(piece)
    leftover, areas = {}, {}
    for layer in DRAWN:
        drawn = region(part.on(layer))
        difference = drawn ^ drawn.transformed(flip)
        areas[layer] = difference.area() / DBU**2
        leftover[layer] = difference - region(allowed.get(layer, []))
    return leftover, areas


def net_area(piece, layer, net):
    crossing = exceptions(piece)["GatPoly"][0]
    shapes = [shape for name, shape, owner in piece._shapes() if name == layer and owner == net]
    return (region(shapes) - region([crossing])).area() / DBU**2


# Check the ports and every terminal
def test_netlist_terminals():
    netlist = PufBit().netlist()
    assert netlist.ports == PORTS
    found = {device.name: (device.kind, device.drain, device.gate, device.source, device.bulk) for device in netlist.devices}
    assert found == TERMINALS
    print(f"puf_bit: {len(found)} devices on {' '.join(netlist.ports)}")


# Check that one foot serves both latch NMOS
def test_netlist_shared_foot():
    found = devices()
    assert found["N1"].source == found["N2"].source == found["F"].drain == "f"
    assert [name for name, device in found.items() if "f" in device.nets()] == ["N1", "N2", "F"]


# Check that the dummy drain is tied off
def test_netlist_dummy_drain_on_vss():
    found = devices()
    assert found["D1"].drain == "VSS"
    assert [name for name, device in found.items() if "RBL" in device.nets()] == ["R1"]


# Change each sizing entry and check that only its own devices follow
@pytest.mark.parametrize("entry, value, changed", [
    ("inverter_q", {"nmos": 0.45, "pmos": 0.45}, {"N1": 0.45, "P1": 0.45}),
    ("inverter_qb", {"nmos": 0.40, "pmos": 0.50}, {"N2": 0.40, "P2": 0.50}),
    ("precharge", 0.40, {"PQ": 0.40, "PQB": 0.40}),
    ("foot", 0.40, {"F": 0.40}),
    ("read", 0.40, dict.fromkeys(["R1", "R2", "D1", "D2"], 0.40)),
    ("length", 0.15, {}),
])
def test_netlist_widths_follow_sizes(monkeypatch, entry, value, changed):
    monkeypatch.setitem(SIZES, entry, value)
    for name, device in devices().items():
        assert device.width == pytest.approx(changed.get(name, 0.30)), name
        assert device.length == pytest.approx(0.15 if entry == "length" else 0.13), name
    print(f"puf_bit: SIZES[{entry!r}] reaches {' '.join(changed) or 'every device'}")


# Count the channels, and those in the well
def test_channels():
    part = PufBit().draw()
    found = channels(part)
    print(f"puf_bit: {found.count()} channels, {(found & region(part.on('NWell'))).count()} in NWell")
    assert found.count() == 11
    assert (found & region(part.on("NWell"))).count() == 4


# Widen N1 and check its channel against N2's
@pytest.mark.parametrize("left", [0.30, 0.45])
def test_latch_channel_widths(monkeypatch, left):
    monkeypatch.setitem(SIZES, "inverter_q", {"nmos": left, "pmos": 0.30})
    piece = PufBit()
    part, plan = piece.draw(), piece._plan()
    x, y = plan.latch + plan.length / 2, plan.latch_y + 0.01
    (first_length, first), (second_length, second) = channel_at(part, x, y), channel_at(part, piece.width - x, y)
    print(f"puf_bit: N1 channel {first:g} um, N2 channel {second:g} um")
    assert first == pytest.approx(left)
    assert second == pytest.approx(0.30)
    assert first_length == pytest.approx(0.13) and second_length == pytest.approx(0.13)


# Mirror each layer and check that the halves differ only at the known places
def test_mirror_symmetry():
    piece = PufBit()
    leftover, areas = asymmetry(piece, piece.draw())
    for layer in DRAWN:
        print(f"puf_bit mirror XOR {layer}: {areas[layer]:.4f} um2, {leftover[layer].area() / DBU**2:.4f} um2 unexplained")
    assert {layer: str(rest) for layer, rest in leftover.items() if not rest.is_empty()} == {}


# Compare the twin nets away from the crossing
@pytest.mark.parametrize("layer", ["Metal1", "GatPoly"])
def test_twin_nets_match(layer):
    piece = PufBit()
    q, qb = net_area(piece, layer, "q"), net_area(piece, layer, MIRRORED["q"])
    print(f"puf_bit {layer}: q {q:.4f} um2, qb {qb:.4f} um2 outside the crossing")
    assert q > 0
    assert q == pytest.approx(qb, abs=1e-6)


# Shift the Q drain line of the left half and check that both checks notice
def test_symmetry_check_catches_a_shift(monkeypatch):
    original = PufBit._half

    def shifted(self, sizes, with_eval_stack):
        shapes = original(self, sizes, with_eval_stack)
        if with_eval_stack:
            index = next(index for index, (layer, _, net) in enumerate(shapes) if layer == "Metal1" and net == "q")
            layer, shape, net = shapes[index]
            shapes[index] = (layer, shape.moved(dx=-0.05), net)
        return shapes

    monkeypatch.setattr(PufBit, "_half", shifted)
    piece = PufBit()
    leftover, areas = asymmetry(piece, piece.draw())
    print(f"puf_bit shifted: Metal1 XOR {areas['Metal1']:.4f} um2, {leftover['Metal1'].area() / DBU**2:.4f} um2 unexplained")
    assert not leftover["Metal1"].is_empty()
    assert net_area(piece, "Metal1", "q") != pytest.approx(net_area(piece, "Metal1", "qb"), abs=1e-6)


# Refuse a slice too narrow for its columns, with the column line on its centre
def test_refuses_narrow_slice():
    class Narrow(PufBit):
        units = 6

    pitch = dataclasses.replace(PITCH, column_x=1.44)
    with pytest.raises(UdsliceError, match="6 grid units are too narrow for its columns"):
        Narrow(pitch).draw()


# Refuse a column line off the slice's centre line
def test_refuses_column_off_centre():
    class Wide(PufBit):
        units = 10

    with pytest.raises(UdsliceError, match=r"column line at x = 1\.92 um is off the centre line at x = 2\.4 um"):
        Wide().draw()


# Refuse a latch row above the NMOS band
def test_refuses_tall_latch(monkeypatch):
    monkeypatch.setitem(SIZES, "inverter_q", {"nmos": 0.50, "pmos": 0.30})
    top = PufBit().pitch.nmos_top
    with pytest.raises(UdsliceError, match=re.escape(f"latch row reaches above y = {top:g} um")):
        PufBit().draw()


# Refuse a PMOS row above the well's top
def test_refuses_tall_pmos_row(monkeypatch):
    monkeypatch.setitem(SIZES, "inverter_q", {"nmos": 0.30, "pmos": 1.20})
    with pytest.raises(UdsliceError, match="(?i)pmos"):
        PufBit().draw()


# Draw the 1.5 times fault size of N1
def test_fault_size_fits(monkeypatch):
    monkeypatch.setitem(SIZES, "inverter_q", {"nmos": 0.45, "pmos": 0.30})
    piece = PufBit()
    part = piece.draw()
    assert piece._plan().latch_y + 0.45 <= piece.pitch.nmos_top + 1e-9
    assert channels(part).count() == 11


# Check the signal pins and their place in the outline
def test_pins():
    piece = PufBit()
    pitch, outline = piece.pitch, piece.outline()
    pins = {pin.name: pin for pin in piece.pins()}
    vias = region(piece.draw().on("Via2"))

    # RBL column line and its tab over the Via1
    column, tab = pins["RBL"].shapes
    assert pins["RBL"].layer == "Metal2"
    assert column.cx == pytest.approx(1.92) and column.width == pytest.approx(0.24)
    assert (column.y0, column.y1) == (0, pitch.height)
    x, y = piece._plan().rbl_via
    assert tab.x0 <= column.cx and tab.x0 < x - rule("V1.a") / 2 and x + rule("V1.a") / 2 < tab.x1
    assert tab.y0 < y < tab.y1

    # Row inputs on their tracks, each fed by a Via2
    for name in ("PRE_N", "EVAL", "RWL"):
        (line,) = pins[name].shapes
        assert pins[name].layer == "Metal3"
        assert (line.x0, line.x1) == (0, piece.width)
        assert line.cy == pytest.approx(pitch.track(name)) and line.height == pytest.approx(pitch.row_width)
        assert not (vias & region([line])).is_empty(), name

    # Signal pins inside, rails centred on the edges that neighbouring rows share
    for name in ("PRE_N", "EVAL", "RWL", "RBL", "VDDQ"):
        for shape in pins[name].shapes:
            assert outline.x0 <= shape.x0 and shape.x1 <= outline.x1 and outline.y0 <= shape.y0 and shape.y1 <= outline.y1
    assert pins["VSS"].shapes[0].cy == pytest.approx(0) and pins["VDD"].shapes[0].cy == pytest.approx(pitch.height)
    print(f"puf_bit: pins {' '.join(pins)} placed")


# Refuse a misspelt or changed field of the plan
def test_plan_refuses_unknown_and_changed_fields():
    plan = PufBit()._plan()
    with pytest.raises(AttributeError):
        plan.latchy
    with pytest.raises(dataclasses.FrozenInstanceError):
        plan.latch = 0.0
