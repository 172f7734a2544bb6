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
    "NT": ("nmos", "xn", "saeb", "q2", "VSS"),
    "PT": ("pmos", "xn", "SAE", "q2", "VDD"),
    "NL": ("nmos", "qi", "xn", "VSS", "VSS"),
    "PL": ("pmos", "qi", "xn", "VDD", "VDD"),
    "NB": ("nmos", "q2", "qi", "VSS", "VSS"),
    "PB": ("pmos", "q2", "qi", "VDD", "VDD"),
    "NO": ("nmos", "Q", "q2", "VSS", "VSS"),
    "PO": ("pmos", "Q", "q2", "VDD", "VDD"),
    "PP": ("pmos", "RBL", "PCH_N", "VDD", "VDD"),
}

# Devices sized apart from the nmos and pmos entries
ENTRIES = {"PI": "inverter_pmos", "PT": "pass_pmos", "NL": "loop_nmos", "PL": "loop_pmos", "NO": "output_nmos",
           "PO": "output_pmos"}


def size_of(name):
    return ENTRIES.get(name, TERMINALS[name][0])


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
@pytest.mark.parametrize("name, value", [("nmos", 0.45), ("pmos", 0.45), ("inverter_pmos", 0.35), ("pass_pmos", 0.35),
                                         ("loop_nmos", 0.35), ("loop_pmos", 0.2)])
def test_netlist_widths_follow_sizes(monkeypatch, name, value):
    monkeypatch.setitem(SIZES, name, value)
    changed = {device.name for device in ColSense().netlist().devices if device.width == value}
    print(f"{name} at {value:g} um: {sorted(changed)}")
    assert changed == {device for device in TERMINALS if size_of(device) == name}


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
    expected = sorted(SIZES[size_of(name)] for name in TERMINALS)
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


# Refuse an output inverter whose heads no longer fit below PI's strip or that is narrower than the rest, a strip
# too narrow for its contacts, a loop PMOS that crowds the precharge head and too wide a PT
@pytest.mark.parametrize("name, value, cause", [("output_nmos", 0.95, "the output heads do not fit"),
                                                ("output_nmos", 0.35, "narrower than the other devices"),
                                                ("output_pmos", 1.31, "the output inverter leaves its band"),
                                                ("inverter_pmos", 0.25, "a strip is too narrow for its contacts"),
                                                ("loop_nmos", 0.25, "a strip is too narrow for its contacts"),
                                                ("loop_pmos", 0.30, "leaves no room for the precharge head"),
                                                ("pass_pmos", 0.55, "PT is wider than the PMOS island")])
def test_refuses_sizes(monkeypatch, name, value, cause):
    monkeypatch.setitem(SIZES, name, value)
    with pytest.raises(UdsliceError, match=cause):
        ColSense().draw()


# Keep the output NMOS and the loop PMOS within one grid step of the widest sizes that fit
@pytest.mark.parametrize("name, step, cause", [("output_nmos", 0.01, "the output heads do not fit"),
                                               ("loop_pmos", 0.005, "leaves no room for the precharge head")])
def test_sizes_fill_the_room(monkeypatch, name, step, cause):
    plan = ColSense()._plan()
    levels = plan["levels"]
    print(f"NMOS reach to {plan['output'][0]:g} um, q2 head at {levels['q2']:g}, PT's head at {levels['sae']:g}, "
          f"PL to {plan['loop_p'][1]:g}, PP's strap from {plan['straps'][1]:g}")
    monkeypatch.setitem(SIZES, name, round(SIZES[name] + step, 3))
    with pytest.raises(UdsliceError, match=cause):
        ColSense().draw()
