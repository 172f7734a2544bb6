# Device primitives

import math

import pytest

from udslice.errors import UdsliceError
from udslice.primitives import VIA_TYPES, nmos, ntap1, pmos, ptap1, via_array

COUNTS = [(nmos, "nf"), (nmos, "m"), (pmos, "nf"), (pmos, "m"), (ptap1, "rows"), (ptap1, "cols"),
          (ntap1, "rows"), (ntap1, "cols"), (via_array, "columns"), (via_array, "rows")]
LENGTHS = [(nmos, "width"), (nmos, "length"), (pmos, "width"), (pmos, "length"),
           (ptap1, "width"), (ptap1, "length"), (ntap1, "width"), (ntap1, "length")]
METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
          "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


def centres(part, layer):
    shapes = part.on(layer)
    return sorted({round(shape.cx, 4) for shape in shapes}), sorted({round(shape.cy, 4) for shape in shapes})


# Bad counts
@pytest.mark.parametrize("value", [0, -1, 1.5, True, "2"])
@pytest.mark.parametrize("function, name", COUNTS, ids=[f"{function.__name__}-{name}" for function, name in COUNTS])
def test_bad_count_fails(function, name, value):
    with pytest.raises(UdsliceError, match=f"{name} must be"):
        function(**{name: value})


# Bad lengths
@pytest.mark.parametrize("value, cause", [(0, "positive"), (-0.5, "positive"), (math.nan, "a length"),
                                          (math.inf, "a length"), ("1.0", "a length"), (1.002, "drawing grid")])
@pytest.mark.parametrize("function, name", LENGTHS, ids=[f"{function.__name__}-{name}" for function, name in LENGTHS])
def test_bad_length_fails(function, name, value, cause):
    with pytest.raises(UdsliceError, match=f"{name}.*{cause}"):
        function(**{name: value})


@pytest.mark.parametrize("function, name", [(nmos, "Gat.a1"), (pmos, "Gat.a2")])
def test_gate_length_limit(function, name):
    with pytest.raises(UdsliceError, match=f"length 0.125 um is below 0.13 um.*{name}"):
        function(length=0.125)
    assert function(length=0.13).device["l"] == 0.13


@pytest.mark.parametrize("function", [nmos, pmos])
def test_finger_width_limit(function):
    with pytest.raises(UdsliceError, match="finger width 0.295 um is below 0.3 um"):
        function(width=0.295)
    with pytest.raises(UdsliceError, match="finger width 0.295 um"):
        function(width=0.59, nf=2)
    assert function(width=0.30).device["finger"] == 0.30


def test_finger_off_grid_fails():
    with pytest.raises(UdsliceError, match="fingers, off the 0.005 um grid"):
        nmos(width=1.0, nf=3)


@pytest.mark.parametrize("function", [ptap1, ntap1])
@pytest.mark.parametrize("side", ["width", "length"])
def test_tap_size_limit(function, side):
    with pytest.raises(UdsliceError, match=f"{side} 0.295 um is below 0.3 um.*Cnt.c"):
        function(**{side: 0.295})
    assert function(**{side: 0.30}).device[side[0]] == 0.30


@pytest.mark.parametrize("function", [ptap1, ntap1])
def test_tap_contacts_do_not_fit(function):
    # Two contacts need 2 * 0.16 + 0.18 + 2 * 0.07 = 0.64 um
    with pytest.raises(UdsliceError, match="2 cols of Cont need 0.64 um, and width is 0.48 um"):
        function(width=0.48, cols=2)
    with pytest.raises(UdsliceError, match="2 rows of Cont need 0.64 um, and length is 0.48 um"):
        function(length=0.48, rows=2)


# Bad via arrays
@pytest.mark.parametrize("via_type", ["Via5", "via1", "Via 1"])
def test_unknown_via_type_fails(via_type):
    with pytest.raises(UdsliceError, match="use one of Via1, Via2, Via3, Via4, TopVia1, TopVia2"):
        via_array(via_type)


@pytest.mark.parametrize("via_type", [None, 3])
def test_via_type_not_a_name_fails(via_type):
    with pytest.raises(UdsliceError, match="via_type must be a name"):
        via_array(via_type)


@pytest.mark.parametrize("via_type, via_size, name", [("Via1", 0.2, "V1.a"), ("Via2", 0.18, "Vn.a"),
                                                      ("TopVia1", 0.19, "TV1.a"), ("TopVia2", 0.42, "TV2.a")])
def test_via_size_off_rule_fails(via_type, via_size, name):
    with pytest.raises(UdsliceError, match=f"via_size {via_size:g} um differs from {name}"):
        via_array(via_type, via_size=via_size)


def test_via_size_of_rule_passes():
    assert len(via_array("Via1", via_size=0.19).on("Via1")) == 4


# Transistors
@pytest.mark.parametrize("function", [nmos, pmos])
def test_fingers_and_copies(function):
    part = function(width=2.0, nf=2, m=3)
    gates, strips = part.on("GatPoly"), part.terminals["sd"]
    assert len(gates) == 6
    assert len(strips) == 7
    assert len(centres(part, "Cont")[0]) == 7

    # Check that each finger is width / nf and every gate crosses the Activ
    (activ,) = part.on("Activ")
    assert activ.height == pytest.approx(1.0)
    assert all(gate.y0 < activ.y0 and gate.y1 > activ.y1 for gate in gates)


@pytest.mark.parametrize("function, parameters", [(nmos, {}), (pmos, {"width": 0.64, "nf": 2}), (ptap1, {}),
                                                  (ntap1, {"rows": 2, "cols": 2})], ids=["nmos", "pmos", "ptap1", "ntap1"])
def test_contacts_are_square(function, parameters):
    contacts = function(**parameters).on("Cont")
    assert contacts
    assert {(contact.width, contact.height) for contact in contacts} == {(0.16, 0.16)}


def test_pmos_implant_and_well():
    part = pmos()
    (activ,) = part.on("Activ")
    (implant,) = part.on("pSD")
    (well,) = part.on("NWell")
    assert implant.x0 < activ.x0 and implant.x1 > activ.x1
    assert well.y0 < activ.y0 and well.y1 > activ.y1


def test_nmos_has_no_implant_or_well():
    part = nmos()
    assert part.on("pSD") == []
    assert part.on("NWell") == []


# Ties
@pytest.mark.parametrize("function, layer", [(ptap1, "pSD"), (ntap1, "NWell")])
def test_tap_contact_grid(function, layer):
    part = function(width=1.0, length=1.5, rows=3, cols=2)
    xs, ys = centres(part, "Cont")
    assert len(part.on("Cont")) == 6
    assert len(xs) == 2
    assert len(ys) == 3
    assert len(part.on(layer)) == 1


# Via arrays
@pytest.mark.parametrize("via_type", VIA_TYPES)
def test_via_array_layers(via_type):
    part = via_array(via_type, columns=3, rows=2)
    below, above = METALS[via_type]
    xs, ys = centres(part, via_type)
    assert len(part.on(via_type)) == 6
    assert (len(xs), len(ys)) == (3, 2)
    assert {layer for layer, _ in part.shapes} == {via_type, below, above}
    assert part.on(below) == part.terminals["below"]
    assert part.on(above) == part.terminals["above"]


@pytest.mark.parametrize("columns, rows, pitch", [
    (4, 5, 0.19 + 0.29),
    (5, 4, 0.19 + 0.29),
    (2, 3, 0.19 + 0.22),
    (4, 3, 0.19 + 0.22),
])
def test_via1_pitch(columns, rows, pitch):
    # V1.b1 applies only to arrays of more than 3 rows and more than 3 columns
    xs, ys = centres(via_array("Via1", columns=columns, rows=rows), "Via1")
    assert (len(xs), len(ys)) == (columns, rows)
    assert {round(b - a, 4) for a, b in zip(xs, xs[1:])} == {round(pitch, 4)}
    assert {round(b - a, 4) for a, b in zip(ys, ys[1:])} == {round(pitch, 4)}
