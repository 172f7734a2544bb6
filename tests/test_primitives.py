# Device primitives

import math

import pytest

from udslice.errors import UdsliceError
from udslice.primitives import VIA_TYPES, cmim, nmos, ntap1, pmos, ptap1, rsil, via_array

COUNTS = [(nmos, "nf"), (nmos, "m"), (pmos, "nf"), (pmos, "m"), (ptap1, "rows"), (ptap1, "cols"),
          (ntap1, "rows"), (ntap1, "cols"), (via_array, "columns"), (via_array, "rows")]
LENGTHS = [(nmos, "width"), (nmos, "length"), (pmos, "width"), (pmos, "length"),
           (ptap1, "width"), (ptap1, "length"), (ntap1, "width"), (ntap1, "length"),
           (rsil, "width"), (rsil, "length"), (cmim, "width"), (cmim, "length")]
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
    # Two contacts need 2 * 0.16 + 0.18 + 2 * 0.07 = 0.64 um; cols run along length (x) and rows along width (y)
    with pytest.raises(UdsliceError, match="2 cols of Cont need 0.64 um, and length is 0.48 um"):
        function(length=0.48, cols=2)
    with pytest.raises(UdsliceError, match="2 rows of Cont need 0.64 um, and width is 0.48 um"):
        function(width=0.48, rows=2)
    assert len(function(width=0.64, length=0.64, rows=2, cols=2).on("Cont")) == 4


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


@pytest.mark.parametrize("function", [ptap1, ntap1])
def test_tap_width_runs_along_y(function):
    (activ,) = function(width=1.2, length=0.9, rows=3, cols=2).on("Activ")
    assert (activ.width, activ.height) == (0.9, 1.2)


# Resistor
def test_rsil_body_and_heads():
    part = rsil(width=0.8, length=2.0)
    (body,) = part.on("RES")
    assert part.on("PolyRes") == [body]
    assert (body.width, body.height) == (0.8, 2.0)

    # Each head is Rsil.b + Cnt.a + Cnt.d = 0.35 um of GatPoly beyond the body, its contacts 0.12 um clear of RES
    heads = sorted(part.on("GatPoly"), key=lambda shape: shape.y0)
    assert [(head.y0, head.y1) for head in heads] == [(-0.35, 0.0), (2.0, 2.35)]
    contacts = part.on("Cont")
    assert contacts and all(contact.y1 <= -0.12 + 1e-9 or contact.y0 >= 2.12 - 1e-9 for contact in contacts)
    (block,) = part.on("EXTBlock")
    assert (block.x0, block.y0, block.x1, block.y1) == (-0.18, -0.53, 0.98, 2.53)
    assert part.device == {"kind": "rsil", "w": 0.8, "l": 2.0}


@pytest.mark.parametrize("width, count", [(0.5, 1), (0.635, 1), (0.64, 2), (2.0, 6)])
def test_rsil_contacts_per_head(width, count):
    # A head holds (width - 2 * 0.07 + 0.18) // 0.34 contacts, so two need 0.64 um
    assert len(rsil(width=width, length=1.0).on("Cont")) == 2 * count


@pytest.mark.parametrize("side, least, name", [("width", 0.5, "Rsil.a"), ("length", 0.5, "Rsil.f")])
def test_rsil_size_limit(side, least, name):
    with pytest.raises(UdsliceError, match=f"{side} 0.495 um is below {least:g} um.*{name}"):
        rsil(**{side: 0.495})
    assert rsil(**{side: least}).device[side[0]] == least


# MIM capacitor
def test_cmim_plates():
    part = cmim(width=6.0, length=8.0)
    (top,) = part.on("TopMetal1")
    (mim,) = part.on("MIM")
    (bottom,) = part.on("Metal5")
    assert (top.width, top.height) == (8.0, 6.0)
    assert (mim.x0, mim.y0, mim.x1, mim.y1) == (-0.36, -0.36, 8.36, 6.36)
    assert (bottom.x0, bottom.y0, bottom.x1, bottom.y1) == (-0.96, -0.96, 8.96, 6.96)
    assert part.device == pytest.approx({"kind": "cmim", "w": 8.72, "l": 6.72, "area": 58.5984, "perimeter": 30.88})


def test_cmim_vias_keep_their_rules():
    part = cmim(width=2.0, length=3.5)
    vias = part.on("Vmim")
    (top,) = part.on("TopMetal1")
    xs, ys = centres(part, "Vmim")

    # Fit (3.5 - 0.84 + 0.42) // 0.84 = 3 columns and (2.0 - 0.84 + 0.42) // 0.84 = 1 row at 0.84 um
    assert (len(xs), len(ys)) == (3, 1)
    assert {round(b - a, 4) for a, b in zip(xs, xs[1:])} == {0.84}
    assert {(via.width, via.height) for via in vias} == {(0.42, 0.42)}
    assert all(via.x0 - top.x0 >= 0.42 - 1e-9 and top.x1 - via.x1 >= 0.42 - 1e-9 for via in vias)
    assert all(via.y0 - top.y0 >= 0.42 - 1e-9 and top.y1 - via.y1 >= 0.42 - 1e-9 for via in vias)


@pytest.mark.parametrize("side", ["width", "length"])
def test_cmim_size_limit(side):
    with pytest.raises(UdsliceError, match=f"{side} 1.635 um is below 1.64 um.*TM1.a"):
        cmim(**{side: 1.635})
    assert cmim(**{side: 1.64}).on("TopMetal1")


def test_cmim_area_limit():
    # MIM.g allows 5625 um2: a 74.28 um plate gives a 75 um MIM, and 74.285 um one more
    assert cmim(width=74.28, length=74.28).device["area"] == pytest.approx(5625.0)
    with pytest.raises(UdsliceError, match="above MIM.g"):
        cmim(width=74.285, length=74.28)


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
