# col_sense tests

import klayout.db as db
import pytest

from udslice.errors import UdsliceError
from udslice.rules import rule
from udslice.slices.col_sense import SIZES, ColSense

DBU = 1000
PORTS = ["VDD", "VSS", "VDDQ", "RBL", "PCH_N", "SAE", "Q"]
TERMINALS = {
    "NI": ("nmos", "saeb", "SAE", "VSS", "VSS"),
    "PI": ("pmos", "saeb", "SAE", "VDD", "VDD"),
    "NIN": ("nmos", "xn", "RBL", "c", "VSS"),
    "NIE": ("nmos", "c", "SAE", "VSS", "VSS"),
    "PIN": ("pmos", "xn", "RBL", "a", "VDD"),
    "PIE": ("pmos", "a", "saeb", "VDD", "VDD"),
    "NFB": ("nmos", "VSS", "Q", "d", "VSS"),
    "NFE": ("nmos", "d", "saeb", "xn", "VSS"),
    "PFB": ("pmos", "VDD", "Q", "b", "VDD"),
    "PFE": ("pmos", "b", "SAE", "xn", "VDD"),
    "NO": ("nmos", "Q", "xn", "VSS", "VSS"),
    "PO": ("pmos", "Q", "xn", "VDD", "VDD"),
    "PP": ("pmos", "RBL", "PCH_N", "VDD", "VDD"),
}


def region(shapes):
    merged = db.Region()
    for shape in shapes:
        merged.insert(db.Box(round(shape.x0 * DBU), round(shape.y0 * DBU), round(shape.x1 * DBU), round(shape.y1 * DBU)))
    return merged.merged()


def channels(part):
    return region(part.on("GatPoly")) & region(part.on("Activ"))


# Check every device's terminals against the circuit of the specification
def test_netlist_terminals():
    netlist = ColSense().netlist()
    assert netlist.ports == PORTS
    found = {device.name: (device.kind, device.drain, device.gate, device.source, device.bulk) for device in netlist.devices}
    assert found == TERMINALS


# Check that the widths follow the sizing table
@pytest.mark.parametrize("entry, value", [("nmos", 0.45), ("pmos", 0.45), ("inverter_pmos", 0.35)])
def test_netlist_widths_follow_sizes(monkeypatch, entry, value):
    monkeypatch.setitem(SIZES, entry, value)
    devices = ColSense().netlist().devices
    if entry == "inverter_pmos":
        changed = [device.name for device in devices if device.width == value]
        assert changed == ["PI"]
    else:
        changed = {device.name for device in devices if device.kind == entry and device.width == value}
        assert changed == {name for name, terminals in TERMINALS.items() if terminals[0] == entry and name not in ("PI", "NO", "PO")}


# Size the output inverter apart from the rest
@pytest.mark.parametrize("entry, name", [("output_nmos", "NO"), ("output_pmos", "PO")])
def test_output_widths_follow_sizes(monkeypatch, entry, name):
    monkeypatch.setitem(SIZES, entry, 0.7)
    assert [device.name for device in ColSense().netlist().devices if device.width == 0.7] == [name]


# Draw one channel for each transistor, with the table's widths
def test_channels():
    part = ColSense().draw()
    found = channels(part)
    assert found.count() == len(TERMINALS)
    widths = sorted(round(polygon.bbox().height() / DBU, 3) for polygon in found.each())
    lengths = {round(polygon.bbox().width() / DBU, 3) for polygon in found.each()}
    special = {"PI": "inverter_pmos", "NO": "output_nmos", "PO": "output_pmos"}
    expected = sorted(SIZES[special.get(name, terminals[0])] for name, terminals in TERMINALS.items())
    assert widths == expected
    assert lengths == {SIZES["length"]}


# Check the signal pins and their place in the outline
def test_pins():
    piece = ColSense()
    pitch = piece.pitch
    pins = {pin.name: pin for pin in piece.pins()}
    assert list(pins) == ["VDD", "VSS", "VDDQ", "RBL", "PCH_N", "SAE", "Q"]

    # RBL meets the bit slice above on the column line
    column = [shape for shape in pins["RBL"].shapes if shape.y1 == pitch.height]
    assert pins["RBL"].layer == "Metal2" and len(column) == 1
    assert column[0].cx == pytest.approx(pitch.column_x) and column[0].width == pytest.approx(pitch.column_width)

    # Q leaves through the bottom side on the slice grid
    (q,) = pins["Q"].shapes
    assert pins["Q"].layer == "Metal2" and q.y0 == 0 and q.cx == pytest.approx(pitch.grid)

    # SAE and PCH_N on their Metal3 tracks, each fed by a Via2
    vias = region(piece.draw().on("Via2"))
    for name, track in (("SAE", "EVAL"), ("PCH_N", "RWL")):
        (line,) = pins[name].shapes
        assert pins[name].layer == "Metal3" and line.cy == pytest.approx(pitch.track(track))
        assert (line.x0, line.x1) == (0, piece.width)
        assert not (vias & region([line])).is_empty()


# Keep every Metal2 shape off the top side but RBL's column line, where a cell above may end its own
def test_metal2_clear_of_the_top_side():
    piece = ColSense()
    pitch = piece.pitch
    for layer, shape, net in piece._shapes():
        if layer != "Metal2" or (net == "RBL" and shape.cx == pytest.approx(pitch.column_x)):
            continue
        assert shape.y1 <= pitch.height - rule("Mn.b") + 1e-9, (net, shape)


# Refuse a slice too narrow for its columns
def test_refuses_narrow_slice():
    class Narrow(ColSense):
        units = 7

    with pytest.raises(UdsliceError, match="7 grid units are too narrow for its columns"):
        Narrow().draw()


# Refuse device rows that leave their bands
@pytest.mark.parametrize("entry, value", [("nmos", 0.65), ("pmos", 1.31)])
def test_refuses_tall_rows(monkeypatch, entry, value):
    monkeypatch.setitem(SIZES, entry, value)
    with pytest.raises(UdsliceError, match="a device row leaves its band"):
        ColSense().draw()


# Refuse an output inverter whose heads no longer fit between its reaches, and one narrower than the rest
@pytest.mark.parametrize("entry, value, cause", [("output_nmos", 0.95, "the output heads do not fit"),
                                                 ("output_pmos", 1.21, "the output heads do not fit"),
                                                 ("output_nmos", 0.35, "narrower than the other devices"),
                                                 ("output_pmos", 1.31, "the output inverter leaves its band")])
def test_refuses_output_sizes(monkeypatch, entry, value, cause):
    monkeypatch.setitem(SIZES, entry, value)
    with pytest.raises(UdsliceError, match=cause):
        ColSense().draw()


# Keep the output inverter at the widest sizes that fit, so the heads touch their spacing rules exactly
def test_output_sizes_fill_the_room():
    plan = ColSense()._plan()
    levels, (top_n, bottom_p) = plan["levels"], plan["output"]
    print(f"NMOS reach to {top_n:g} um, xn head at {levels['xn']:g}, Q head at {levels['Q']:g}, PMOS reach from {bottom_p:g} um")
    assert levels["Q"] + rule("Cnt.a") / 2 + rule("M1.c1") + rule("M1.b") == pytest.approx(bottom_p + rule("Cnt.c") - rule("M1.c1"))
