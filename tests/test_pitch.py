# Slice pitch limits

import dataclasses

import pytest

from udslice.errors import UdsliceError
from udslice.pitch import PITCH, check


def faults(**change):
    """The message of check() on PITCH with some fields changed, or None when that pitch passes."""
    try:
        check(dataclasses.replace(PITCH, **change))
    except UdsliceError as error:
        return str(error)
    return None


def tracks(**moved):
    return tuple((name, moved.get(name, y)) for name, y in PITCH.row_tracks)


# Default pitch
def test_default_pitch_passes():
    assert check() is PITCH


def test_device_bands():
    # nmos_top = min(1.92 - NW.d 0.31, 1.92 - pSD.j 0.30) = 1.61
    assert PITCH.nmos_top == pytest.approx(1.61)

    # pmos_bottom = max(1.92 + NW.c 0.31, 1.92 + pSD.i 0.30) = 2.23
    assert PITCH.pmos_bottom == pytest.approx(2.23)


def test_every_fault_is_listed():
    message = faults(rail_width=0.155, row_width=0.195)
    assert "M1.a" in message
    assert "row line width 0.195 um: Mn.a" in message


def test_message_cites_document():
    assert "rail width 0.155 um: M1.a (SG13G2 Layout Rules, section 5.16: Min. Metal1 width, 0.16)" in faults(rail_width=0.155)


# Slice grid and drawing grid
@pytest.mark.parametrize("field, value", [("height", 3.85), ("bit_width", 3.85), ("tap_width", 3.85), ("tap_width", 0.97)])
def test_edge_off_slice_grid_fails(field, value):
    assert f"{field} {value:g} um is not a whole number of 0.48 um grid units" in faults(**{field: value})


def test_slice_grid_off_drawing_grid_fails():
    assert "grid 0.4825 um is off the drawing grid: grid (SG13G2 Layout Rules, section 3.1" in faults(grid=0.4825)


@pytest.mark.parametrize("change", [
    {"row_tracks": tracks(PRE_N=0.4825)},
    {"mesh_x": (0.9625, 2.88)},
    {"mesh_y": (0.96, 2.8825)},
], ids=["row_track", "mesh_x", "mesh_y"])
def test_line_off_drawing_grid_fails(change):
    assert faults(**change) is not None


# Line widths
@pytest.mark.parametrize("field, narrow, least, name", [
    ("rail_width", 0.155, 0.16, "M1.a"),
    ("strap_width", 0.195, 0.20, "Mn.a"),
    ("row_width", 0.195, 0.20, "Mn.a"),
    ("column_width", 0.195, 0.20, "Mn.a"),
    ("mesh_width", 0.195, 0.20, "Mn.a"),
])
def test_line_width(field, narrow, least, name):
    assert f"{narrow:g} um: {name}" in faults(**{field: narrow})
    assert faults(**{field: least}) is None


# Row tracks and strap
def test_row_tracks_too_close():
    # PRE_N spans 0.36 to 0.60, so EVAL at 0.925 leaves 0.205 um
    assert "are 0.205 um apart: Mn.b" in faults(row_tracks=tracks(EVAL=0.925))
    assert faults(row_tracks=tracks(EVAL=0.93)) is None


def test_row_track_near_wide_strap():
    # The 0.48 um strap is wider than 0.39 um, so Mn.e 0.24 applies above its top at 2.16
    assert "are 0.235 um apart: Mn.e" in faults(row_tracks=tracks(RWL=2.515))
    assert faults(row_tracks=tracks(RWL=2.52)) is None


def test_row_track_near_narrow_strap():
    # A strap of exactly 0.39 um is not wider than 0.39 um, so Mn.b 0.21 applies above its top at 2.115
    assert "are 0.205 um apart: Mn.b" in faults(strap_width=0.39, row_tracks=tracks(RWL=2.44))
    assert faults(strap_width=0.39, row_tracks=tracks(RWL=2.445)) is None


@pytest.mark.parametrize("track, near, clear", [("PRE_N", 0.22, 0.225), ("RWL", 3.62, 3.615)])
def test_row_track_meets_its_mirror(track, near, clear):
    # A 0.24 um line 0.10 um from the edge is 0.20 um from its mirror in the next row
    assert "0.2 um from its mirror in the next row: Mn.b" in faults(row_tracks=tracks(**{track: near}))
    assert faults(row_tracks=tracks(**{track: clear})) is None


# Column line and mesh
@pytest.mark.parametrize("near, clear", [(0.22, 0.225), (3.62, 3.615)])
def test_column_line_near_side(near, clear):
    # Half of Mn.b is 0.105 um, and a 0.24 um line at 0.22 um is 0.10 um from the side
    assert "0.1 um from the slice's side: Mn.b" in faults(column_x=near)
    assert faults(column_x=clear) is None


@pytest.mark.parametrize("field, name", [("mesh_x", "Metal4"), ("mesh_y", "Metal5")])
def test_mesh_tracks_too_close(field, name):
    assert f"{name} mesh tracks are 0.2 um apart" in faults(**{field: (0.96, 1.40)})
    assert faults(**{field: (0.96, 1.41)}) is None


def test_metal5_mesh_meets_its_mirror():
    assert "Mn.b" in (faults(mesh_y=(0.2, 2.0)) or "")


# Wells and implants
def test_nwell_band_too_narrow():
    # From 3.225 the band is 0.615 um, below NW.a 0.62
    assert "NW.a" in faults(nwell_y=3.225)
    assert "NW.a" not in faults(nwell_y=3.22)


def test_psd_band_below_nwell():
    assert "starts below the NWell" in faults(psd_y=1.915)
    assert faults(psd_y=1.925) is None


# Tie spacing
@pytest.mark.parametrize("value", [0, -1, 1.5, "8", None])
def test_tap_every_not_whole(value):
    assert f"tap_every {value!r} is not a whole number of at least 1" in faults(tap_every=value)


def test_tap_every_bool_fails():
    assert faults(tap_every=True) is not None


def test_tie_distance():
    # 8 * 3.84 / 2 + 0.96 / 2 = 15.36 + 0.48 = 15.84 um
    assert PITCH.tie_distance() == pytest.approx(15.84)


def test_tie_distance_limit():
    # n * 1.92 + 0.48 <= 20 needs n <= 10.17, so 10 leaves 19.68 um and 11 leaves 21.6 um
    assert faults(tap_every=10) is None
    message = faults(tap_every=11)
    assert "leaves 21.6 um to the nearest NWell tie: LU.a" in message
    assert "leaves 21.6 um to the nearest substrate tie: LU.b" in message
