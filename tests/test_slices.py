# Slices, drawings and netlists

import klayout.db as db
import pytest

from udslice.slices import SLICES


def device_lines(name):
    return [line.split() for line in SLICES[name]().netlist().cdl().splitlines() if line.startswith("M")]


def region(shapes):
    merged = db.Region()
    for shape in shapes:
        merged.insert(db.Box(round(shape.x0 * 1000), round(shape.y0 * 1000), round(shape.x1 * 1000), round(shape.y1 * 1000)))
    return merged.merged()


# CDL text
@pytest.mark.parametrize("name", SLICES)
def test_cdl_subckt_line(name):
    netlist = SLICES[name]().netlist()
    lines = netlist.cdl().splitlines()
    assert lines[0] == f".SUBCKT {name} {' '.join(netlist.ports)}"
    assert lines[-1] == f".ENDS {name}"


@pytest.mark.parametrize("name", SLICES)
def test_cdl_device_models(name):
    for fields in device_lines(name):
        assert fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos")
        assert "l=0.130u" in fields[6:]


# row_drv netlist
def test_row_drv_device_count():
    assert len(device_lines("udslice_row_drv")) == 16


def test_row_drv_bulks():
    for _, drain, gate, source, bulk, model, *_ in device_lines("udslice_row_drv"):
        assert bulk == ("VDD" if model == "sg13_lv_pmos" else "VSS")


def test_row_drv_pre_n_r_pulls_up_to_vddq():
    sources = {name: source for name, drain, gate, source, bulk, model, *_ in device_lines("udslice_row_drv") if model == "sg13_lv_pmos"}
    pull_ups = {name for name, drain, *_ in device_lines("udslice_row_drv") if drain == "PRE_N_R" and name in sources}
    assert pull_ups == {"MPPS", "MPPP"}
    assert all(sources[name] == "VDDQ" for name in pull_ups)
    assert all(source == "VDD" for name, source in sources.items() if name not in pull_ups)


# Drawing
@pytest.mark.parametrize("name", SLICES)
def test_boundary_is_outline(name):
    piece = SLICES[name]()
    assert piece.draw().on("prBoundary") == [piece.outline()]
    assert piece.outline().x0 == 0 and piece.outline().y0 == 0
    for side in (piece.outline().width, piece.outline().height):
        assert side / 0.48 == pytest.approx(round(side / 0.48))


@pytest.mark.parametrize("name", SLICES)
def test_pins_drawn_and_labelled(name):
    piece = SLICES[name]()
    part = piece.draw()
    for pin in piece.pins():
        assert all(shape in part.on(f"{pin.layer}.pin") for shape in pin.shapes)
        assert all(shape in part.on(pin.layer) for shape in pin.shapes)

        # Check that the label sits on one of the pin's own shapes
        (label,) = [label for label in part.labels if label.text == pin.name]
        assert label.layer == f"{pin.layer}.text"
        assert any(shape.x0 <= label.x <= shape.x1 and shape.y0 <= label.y <= shape.y1 for shape in pin.shapes)


@pytest.mark.parametrize("name", SLICES)
def test_vddq_strap(name):
    piece = SLICES[name]()
    across = [shape for shape in piece.draw().on("Metal3") if shape.x0 == 0 and shape.x1 == piece.width]
    straps = [shape for shape in across if shape.cy == pytest.approx(1.92)]
    assert len(straps) == 1
    assert straps[0].height == pytest.approx(0.48)

    # Check that any other Metal3 across the slice is a row line on its track
    tracks = [y for _, y in piece.pitch.row_tracks]
    for shape in across:
        if shape is not straps[0]:
            assert any(shape.cy == pytest.approx(y) for y in tracks) and shape.height == pytest.approx(piece.pitch.row_width)


def test_row_drv_channels():
    part = SLICES["udslice_row_drv"]().draw()
    channels = region(part.on("GatPoly")) & region(part.on("Activ"))
    assert channels.count() == 16
    assert (channels & region(part.on("NWell"))).count() == 8
