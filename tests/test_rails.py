# Rail and strap check

import dataclasses
import random

import gdstk
import pytest

from udslice import rails
from udslice.errors import UdsliceError
from udslice.pitch import PITCH
from udslice.rails import RowSpan
from udslice.slices import SLICES

METAL1, METAL3 = (8, 0), (30, 0)

# Stubs from row_drv's signal bars and puf_bit's RWL line, reaching past a band's edge by depth
STUBS = {
    "RWL to VSS": ("udslice_row_drv", METAL1, lambda depth: (4.555, 0.24 - depth, 4.715, 0.6)),
    "RWL to VDD": ("udslice_row_drv", METAL1, lambda depth: (4.555, 3.0, 4.715, 3.6 + depth)),
    "EVAL_R to VDD": ("udslice_row_drv", METAL1, lambda depth: (2.515, 3.0, 2.675, 3.6 + depth)),
    "PRE_N_R to VSS": ("udslice_row_drv", METAL1, lambda depth: (0.475, 0.24 - depth, 0.635, 0.6)),
    "RWL to VDDQ": ("udslice_puf_bit", METAL3, lambda depth: (1.0, 2.16 - depth, 1.24, 2.8)),
}


@pytest.fixture(scope="module")
def gds(built):
    out, _ = built
    return lambda name: out / "gds" / f"{name}.gds"


def plant(source, target, shapes=(), drop=(), spare=False):
    """Copy a slice's GDS with extra rectangles, without the rectangles in drop, and with a spare top cell if asked."""
    library = gdstk.read_gds(str(source))
    (cell,) = library.top_level()
    for (layer, datatype), corners in shapes:
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
    for (layer, datatype), corners in drop:
        cell.remove(*[shape for shape in cell.polygons if (shape.layer, shape.datatype) == (layer, datatype)
                      and tuple(round(value, 4) for point in shape.bounding_box() for value in point) == corners])
    if spare:
        library.new_cell("spare").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library.write_gds(str(target))
    return target


def checked(path, rows):
    findings = rails.check(path, rows)
    print("\n".join(rails.report(path, findings)))
    return findings


def stubbed(gds, tmp_path, names, depth=0.1):
    source = {STUBS[name][0] for name in names}.pop()
    shapes = [(STUBS[name][1], STUBS[name][2](depth)) for name in names]
    path = plant(gds(source), tmp_path / "stubbed.gds", shapes)
    return checked(path, rails.slice_rows(SLICES[source]().width))


# Built slices
@pytest.mark.parametrize("name", SLICES)
def test_built_slice_is_clean(gds, name):
    assert checked(gds(name), rails.slice_rows(SLICES[name]().width)) == []


def stacked(gds, path, shapes=()):
    """Two row_drv rows in one hierarchical GDS, the upper one flipped so that they share the VDD rail."""
    library = gdstk.read_gds(str(gds("udslice_row_drv")))
    (cell,) = library.top_level()
    pair = library.new_cell("pair")
    pair.add(gdstk.Reference(cell, (0, 0)), gdstk.Reference(cell, (0, 7.68), x_reflection=True))
    for (layer, datatype), corners in shapes:
        pair.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


PAIR = [RowSpan(0, 6.72, 0), RowSpan(0, 6.72, 3.84)]


def test_two_rows_share_a_rail(gds, tmp_path):
    assert checked(stacked(gds, tmp_path / "pair.gds"), PAIR) == []

    # Report a stub in the shared VDD band once, although both rows hold that band
    (finding,) = checked(stacked(gds, tmp_path / "stub.gds", [(METAL1, (4.555, 3.0, 4.715, 3.7))]), PAIR)
    assert (finding.net, finding.band, finding.place) == ("RWL shorted to VDD", "VDD rail band at y = 3.84 um", (4.555, 3.6, 4.715, 3.7))


# Join both VSS rails on Metal2, so that a short to one of them reaches the other
def test_short_is_placed_at_its_stub(gds, tmp_path):
    joined = [((10, 0), (6.45, -0.1, 6.65, 7.78)), ((19, 0), (6.5, -0.05, 6.6, 0.05)), ((19, 0), (6.5, 7.63, 6.6, 7.73))]
    assert checked(stacked(gds, tmp_path / "joined.gds", joined), PAIR) == []
    (finding,) = checked(stacked(gds, tmp_path / "stub.gds", joined + [(METAL1, STUBS["RWL to VSS"][2](0.1))]), PAIR)
    assert (finding.net, finding.band, finding.place) == ("RWL shorted to VSS", "VSS rail band at y = 0 um", (4.555, 0.14, 4.715, 0.24))


# Planted stubs
def test_metal1_stub_in_vss_band(gds, tmp_path):
    (finding,) = stubbed(gds, tmp_path, ["RWL to VSS"])
    assert (finding.net, finding.layer, finding.band) == ("RWL shorted to VSS", "Metal1", "VSS rail band at y = 0 um")
    assert finding.place == (4.555, 0.14, 4.715, 0.24)
    assert str(finding).startswith("RWL shorted to VSS: Metal1 in the VSS rail band at y = 0 um")


def test_metal3_stub_on_strap(gds, tmp_path):
    (finding,) = stubbed(gds, tmp_path, ["RWL to VDDQ"])
    assert (finding.net, finding.layer, finding.band) == ("RWL shorted to VDDQ", "Metal3", "VDDQ strap track at y = 1.92 um")
    assert finding.place == (1.0, 2.06, 1.24, 2.16)


# Stubs that stop one grid step short of a band, meet its edge, or enter it by one grid step
@pytest.mark.parametrize("depth", [-0.005, 0.0, 0.005])
@pytest.mark.parametrize("name", ["RWL to VSS", "RWL to VDD", "RWL to VDDQ"])
def test_stub_at_band_edge(gds, tmp_path, name, depth):
    findings = stubbed(gds, tmp_path, [name], depth)
    if depth < 0:
        assert findings == []
        return

    # A stub that meets the edge touches the rail or strap, so it shorts the signal all the same
    (finding,) = findings
    inside = {"RWL to VSS": (0.24 - depth, 0.24), "RWL to VDD": (3.6, 3.6 + depth), "RWL to VDDQ": (2.16 - depth, 2.16)}[name]
    assert finding.net == f"RWL shorted to {name.split()[-1]}"
    assert finding.band.startswith(name.split()[-1])
    assert (finding.place[1], finding.place[3]) == pytest.approx(inside)


@pytest.mark.parametrize("order", [1, -1])
def test_every_stub_is_reported(gds, tmp_path, order):
    names = ["RWL to VSS", "EVAL_R to VDD", "PRE_N_R to VSS"][::order]
    found = sorted((finding.place[0], finding.net, finding.band) for finding in stubbed(gds, tmp_path, names))
    assert found == [(0.475, "PRE_N_R, RWL shorted to VSS", "VSS rail band at y = 0 um"),
                     (2.515, "EVAL_R shorted to VDD", "VDD rail band at y = 3.84 um"),
                     (4.555, "PRE_N_R, RWL shorted to VSS", "VSS rail band at y = 0 um")]


# Run the row past the slice, so that an island beyond the rail's end stays apart from it
def test_unlabelled_island(gds, tmp_path):
    path = plant(gds("udslice_puf_bit"), tmp_path / "island.gds", [(METAL1, (4.2, -0.1, 4.5, 0.1))])
    (finding,) = checked(path, [RowSpan(0, 4.8, 0)])
    assert finding.net.startswith("unlabelled net at (")
    assert (finding.band, finding.place) == ("VSS rail band at y = 0 um", (4.2, -0.1, 4.5, 0.1))


# A wider rail band, given by the pitch, reaches puf_bit's RBL Metal1 at y = 0.46
def test_pitch_sets_bands(gds):
    wide = dataclasses.replace(PITCH, rail_width=0.96)
    findings = rails.check(gds("udslice_puf_bit"), rails.slice_rows(3.84), wide)
    print("\n".join(rails.report(gds("udslice_puf_bit"), findings)))
    assert [(finding.net, finding.band, finding.place) for finding in findings] == [("RBL", "VSS rail band at y = 0 um", (2.18, 0.46, 3.38, 0.48))]


# Inputs that cannot be judged
def refused(path, rows, match):
    with pytest.raises(UdsliceError, match=match) as caught:
        rails.check(path, rows)
    print(caught.value)


def test_missing_file(tmp_path):
    refused(tmp_path / "none.gds", rails.slice_rows(3.84), "none.gds: no such GDS file")


def test_folder(tmp_path):
    refused(tmp_path, rails.slice_rows(3.84), "is a folder")


@pytest.mark.parametrize("kind", ["random", "truncated", "empty"])
def test_garbled_file(gds, tmp_path, kind):
    whole = gds("udslice_puf_bit").read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes({"random": random.Random(7).randbytes(4096), "truncated": whole[:len(whole) // 2], "empty": b""}[kind])
    refused(path, rails.slice_rows(3.84), "garbled.gds: not a readable GDS file")


def test_two_top_cells(gds, tmp_path):
    refused(plant(gds("udslice_end_cap"), tmp_path / "two.gds", spare=True), rails.slice_rows(0.96), "two.gds: holds 2 top cells")


def test_no_rows(gds):
    refused(gds("udslice_end_cap"), [], "udslice_end_cap.gds: no rows")


def test_empty_row(gds):
    refused(gds("udslice_end_cap"), [RowSpan(0.48, 0.48, 0.0)], "udslice_end_cap.gds: no Metal1 rail in the band at y = 0 um from x = 0.48 to 0.48 um")


def test_row_without_rail(gds, tmp_path):
    path = plant(gds("udslice_end_cap"), tmp_path / "bare.gds", drop=[(METAL1, (0.0, -0.24, 0.96, 0.24))])
    refused(path, rails.slice_rows(0.96), "bare.gds: no Metal1 rail in the band at y = 0 um from x = 0 to 0.96 um")
