# Routed channel against its case

import pathlib
import random

import gdstk
import pytest

from udslice import connectivity, router
from udslice.errors import UdsliceError
from udslice.geometry import write_gds

ROOT = pathlib.Path(__file__).resolve().parents[1]
METAL2, VIA2, METAL3 = (10, 0), (29, 0), (30, 0)
HALF, CUT, REACH = 0.1, 0.095, 0.145
BOTTOM, TOP = 0.0, 1.92

CASE = """title = "hand-drawn pair"
channel = {x = [0.0, 3.84], y = [0.0, 1.92]}
pins = [
    {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
    {net = "A", edge = "bottom", x = 1.92, layer = "Metal2"},
    {net = "B", edge = "top", x = 2.88, layer = "Metal2"},
    {net = "B", edge = "bottom", x = 3.36, layer = "Metal2"},
]
"""


# Draw one net as two Metal2 stubs, two Via2 cuts and a Metal3 track
def net_shapes(net, x_top, x_bottom, y):
    return {
        (net, "top"): (METAL2, (x_top - HALF, y - REACH, x_top + HALF, TOP)),
        (net, "top via"): (VIA2, (x_top - CUT, y - CUT, x_top + CUT, y + CUT)),
        (net, "track"): (METAL3, (x_top - REACH, y - HALF, x_bottom + REACH, y + HALF)),
        (net, "bottom via"): (VIA2, (x_bottom - CUT, y - CUT, x_bottom + CUT, y + CUT)),
        (net, "bottom"): (METAL2, (x_bottom - HALF, BOTTOM, x_bottom + HALF, y + REACH)),
    }


def drawing():
    shapes = net_shapes("A", 0.96, 1.92, 1.44) | net_shapes("B", 2.88, 3.36, 0.96)
    labels = {("A", "top"): ("A", 0.96, TOP - HALF), ("A", "bottom"): ("A", 1.92, BOTTOM + HALF),
              ("B", "top"): ("B", 2.88, TOP - HALF), ("B", "bottom"): ("B", 3.36, BOTTOM + HALF)}
    return shapes, labels


def write(path, shapes, labels, extra_top=False):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("channel")
    for (layer, datatype), (x0, y0, x1, y1) in shapes.values():
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for text, x, y in labels.values():
        cell.add(gdstk.Label(text, (x, y), layer=10, texttype=25))
    if extra_top:
        library.new_cell("spare").add(gdstk.rectangle((0, 0), (1, 1), layer=10))
    library.write_gds(str(path))
    return path


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "pair.toml"
    path.write_text(CASE)
    return router.read_case(path)


def problems_of(case, path):
    found = connectivity.compare(case, path)
    print("\n".join(found) or "no problems")
    return found


# Check the clean drawing first, so that each failure below comes from its own damage
def test_clean_drawing_matches(case, tmp_path):
    shapes, labels = drawing()
    assert problems_of(case, write(tmp_path / "clean.gds", shapes, labels)) == []


# Damaged drawings
def test_short(case, tmp_path):
    shapes, labels = drawing()
    shapes["bar"] = (METAL3, (2.0, 0.9, 2.8, 1.5))
    assert "nets A and B touch" in problems_of(case, write(tmp_path / "short.gds", shapes, labels))


@pytest.mark.parametrize("damage", ["missing via", "gap in track"])
def test_open(case, tmp_path, damage):
    shapes, labels = drawing()
    if damage == "missing via":
        del shapes[("A", "bottom via")]
    else:
        shapes[("A", "track")] = (METAL3, (0.815, 1.34, 1.40, 1.54))
        shapes["far end"] = (METAL3, (1.70, 1.34, 2.065, 1.54))
    found = problems_of(case, write(tmp_path / "open.gds", shapes, labels))
    assert any(problem.startswith("net A is open") for problem in found)
    assert not any("net B" in problem for problem in found)


def test_label_on_wrong_net(case, tmp_path):
    shapes, labels = drawing()
    labels[("A", "top")] = ("B", 0.96, TOP - HALF)
    found = problems_of(case, write(tmp_path / "swapped.gds", shapes, labels))
    assert found == ["label B at x = 0.96, y = 1.82 um lies on net A"]


# Remove both labels of B, because one label anywhere on a net's metal is enough
def test_missing_label(case, tmp_path):
    shapes, labels = drawing()
    del labels[("B", "top")], labels[("B", "bottom")]
    found = problems_of(case, write(tmp_path / "unlabelled.gds", shapes, labels))
    assert found == ["net B: no label B on the metal of its pin on the bottom edge at x = 3.36 um",
                     "net B: no label B on the metal of its pin on the top edge at x = 2.88 um"]


def test_pin_without_metal(case, tmp_path):
    shapes, labels = drawing()
    del shapes[("B", "top")]
    found = problems_of(case, write(tmp_path / "bare.gds", shapes, labels))
    assert "net B: no Metal2 at its pin on the top edge at x = 2.88 um" in found


# Tear the stub so that the probe, half a wire width inside the edge, lands in the gap
def test_pin_with_torn_stub(case, tmp_path):
    shapes, labels = drawing()
    x0, y0, x1, y1 = shapes[("B", "top")][1]

    # Split the stub into a sliver at the edge and the rest below a gap
    sliver, gap = 0.08, 0.04
    shapes[("B", "top")] = (METAL2, (x0, y1 - sliver, x1, y1))
    shapes[("B", "rest")] = (METAL2, (x0, y0, x1, y1 - sliver - gap))

    found = problems_of(case, write(tmp_path / "torn.gds", shapes, labels))
    assert "net B: no Metal2 at its pin on the top edge at x = 2.88 um" in found


def test_net_in_child_cell(case, tmp_path):
    shapes, labels = drawing()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top, child = library.new_cell("channel"), library.new_cell("net_b")
    for (net, _), ((layer, datatype), corners) in shapes.items():
        owner = child if net == "B" else top
        owner.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
    for text, x, y in labels.values():
        top.add(gdstk.Label(text, (x, y), layer=10, texttype=25))
    top.add(gdstk.Reference(child))
    library.write_gds(str(tmp_path / "nested.gds"))
    assert problems_of(case, tmp_path / "nested.gds") == []


# Unreadable files
def test_missing_gds(case, tmp_path):
    with pytest.raises(UdsliceError, match="absent.gds: no such GDS file"):
        connectivity.compare(case, tmp_path / "absent.gds")


def test_garbled_gds(case, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(600))
    with pytest.raises(UdsliceError, match="garbled.gds: not a readable GDS file"):
        connectivity.compare(case, path)


def test_truncated_gds(case, tmp_path):
    shapes, labels = drawing()
    whole = write(tmp_path / "whole.gds", shapes, labels).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(UdsliceError, match="truncated.gds: not a readable GDS file"):
        connectivity.compare(case, path)


def test_two_top_cells(case, tmp_path):
    shapes, labels = drawing()
    path = write(tmp_path / "two_tops.gds", shapes, labels, extra_top=True)
    with pytest.raises(UdsliceError, match="two_tops.gds: holds 2 top cells"):
        connectivity.compare(case, path)


def test_missing_case(tmp_path):
    with pytest.raises(UdsliceError, match="absent.toml: no such case file"):
        router.read_case(tmp_path / "absent.toml")


# Routed cases
def routed(name, tmp_path):
    case = router.read_case(ROOT / f"tests/cases/router/{name}.toml")
    result = router.route(case)
    print("\n".join(router.report(result)))
    return case, result, router.draw(result)


def via_spots(result, net):
    channel = result.case.channel
    return {(channel.x_of(column), channel.y_of(result.placed[index]))
            for index, subnet in enumerate(result.subnets) if subnet.net == net for column in (subnet.left, subnet.right)}


@pytest.mark.parametrize("name", ["two_pin", "cycle"])
def test_routed_case_matches(name, tmp_path):
    case, result, part = routed(name, tmp_path)
    assert result.misses == []
    assert problems_of(case, write_gds([part], tmp_path / f"{name}.gds")) == []


@pytest.mark.parametrize("name, net", [("two_pin", "A"), ("cycle", "A"), ("cycle", "B")])
def test_routed_case_without_vias_is_open(name, net, tmp_path):
    case, result, part = routed(name, tmp_path)
    spots = via_spots(result, net)
    kept = [(layer, shape) for layer, shape in part.shapes
            if not (layer == "Via2" and (round(shape.cx, 4), round(shape.cy, 4)) in spots)]
    assert len(part.shapes) - len(kept) == len(spots)
    part.shapes = kept
    found = problems_of(case, write_gds([part], tmp_path / f"{name}_open.gds"))
    assert [problem for problem in found if " is open" in problem] == [
        f"net {net} is open: its {len(case.nets()[net])} pins lie on {len(case.nets()[net])} separate pieces of metal"]


# Metal that reaches no pin
def test_floating_metal(case, tmp_path):
    shapes, labels = drawing()
    shapes["stray"] = (METAL2, (0.2, 0.5, 0.4, 1.3))
    found = problems_of(case, write(tmp_path / "stray.gds", shapes, labels))
    assert found == ["Metal2 at x = 0.3, y = 0.9 um reaches no pin"]


def test_label_on_floating_metal(case, tmp_path):
    shapes, labels = drawing()
    shapes["stray"] = (METAL2, (0.2, 0.5, 0.4, 1.3))
    labels["stray"] = ("B", 0.3, 0.9)
    found = problems_of(case, write(tmp_path / "stray.gds", shapes, labels))
    assert "label B at x = 0.3, y = 0.9 um lies on metal that reaches no pin" in found


def test_folder_is_no_gds(case, tmp_path):
    with pytest.raises(UdsliceError, match="is a folder, not a GDS file"):
        connectivity.compare(case, tmp_path)


# A missed net leaves no metal, and its pins are not counted as opens
def test_missed_net_is_not_drawn(tmp_path):
    case = router.read_case(ROOT / "tests/cases/router/narrow.toml")
    result = router.route(case)
    assert result.misses == ["C"]
    part = router.draw(result)
    spots = [pin.x for pin in case.pins if pin.net == "C"]
    assert not [shape for layer, shape in part.shapes if layer.startswith("Metal2") and any(shape.x0 < x < shape.x1 for x in spots)]
    assert "C" not in [label.text for label in part.labels]
    gds = write_gds([part], tmp_path / "narrow.gds")
    assert connectivity.compare(case, gds, result.misses) == []
    assert connectivity.compare(case, gds) == ["net C: no Metal2 at its pin on the top edge at x = 1.44 um",
                                               "net C: no Metal2 at its pin on the bottom edge at x = 4.32 um"]
