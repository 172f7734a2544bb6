# Router case format

import json
import re

import pytest

from udslice import router
from udslice.errors import UdsliceError
from udslice.rules import rule


def inline(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(inline, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {inline(item)}" for key, item in value.items()) + "}"
    return repr(value)


def pin(net, edge, x):
    return {"net": net, "edge": edge, "x": x, "layer": "Metal2"}


def base():
    return {"title": "format limit",
            "channel": {"x": [0.0, 3.84], "y": [0.0, 1.44]},
            "pins": [pin("A", "top", 0.96), pin("A", "bottom", 2.40), pin("B", "top", 1.92), pin("B", "bottom", 2.88)]}


def write_case(path, *edits):
    data = base()
    for edit in edits:
        edit(data)
    path.write_text("".join(f"{key} = {inline(value)}\n" for key, value in data.items()))
    return path


# Edit the base case, where None drops a key
def drop_none(table, change):
    table.update(change)
    for key in [key for key, value in table.items() if value is None]:
        del table[key]


def top(**change):
    return lambda data: drop_none(data, change)


def channel(**change):
    return lambda data: drop_none(data["channel"], change)


def pin_of(index, **change):
    return lambda data: drop_none(data["pins"][index], change)


def pins(*rows):
    return lambda data: data.update(pins=list(rows))


def refused(path, *words):
    with pytest.raises(UdsliceError, match=re.escape(str(path))) as error:
        router.read_case(path)
    message = str(error.value).replace(str(path), "")
    for word in words:
        assert re.search(rf"\b{re.escape(word)}\b", message), f"{word!r} is not named in: {error.value}"


# Least pitch grid
LEAST = [channel(x=[0.0, 4.30], y=[0.0, 1.72], grid=0.43),
         pins(pin("A", "top", 0.86), pin("A", "bottom", 2.58), pin("B", "top", 1.72), pin("B", "bottom", 3.44))]

# Edits just past and just inside each limit, with the words that the refusal must hold
LIMITS = [
    pytest.param([pin_of(0, x=0.965)], [pin_of(0, x=0.96)], ["A", "grid"], id="pin-off-grid"),
    pytest.param([pin_of(0, x=3.84)], [pin_of(0, x=3.36)], ["A", "outside"], id="pin-on-x1"),
    pytest.param([pin_of(0, x=0.0)], [pin_of(0, x=0.48)], ["A", "outside"], id="pin-on-x0"),
    pytest.param([pin_of(2, x=0.96)], [pin_of(3, x=0.96)], ["A", "B"], id="two-nets-one-spot"),
    pytest.param([pin_of(1, edge="top", x=0.96)], [pin_of(1, x=0.96)], ["A", "twice"], id="one-net-twice"),
    pytest.param([channel(x=[0.96, 0.96])],
                 [channel(x=[0.0, 0.96]), pins(pin("A", "top", 0.48), pin("A", "bottom", 0.48))],
                 ["wide"], id="zero-width"),
    pytest.param([channel(x=[3.84, 0.0])], [], ["wide"], id="reversed-x"),
    pytest.param([channel(y=[1.44, 0.0])], [], ["high"], id="reversed-y"),
    pytest.param([channel(y=[0.0, 0.0])], [channel(y=[0.0, 0.48])], ["high"], id="zero-height"),
    pytest.param([channel(x=[0.0, 3.845])], [], ["3.845", "grid"], id="edge-off-grid"),
    pytest.param([*LEAST, channel(grid=0.425)], LEAST, ["0.425", "Mn.d"], id="grid-below-pitch"),
    pytest.param([channel(grid=0.4825)], [], ["0.4825", "drawing"], id="grid-off-drawing-grid"),
    pytest.param([pin_of(0, layer="Metal3")], [], ["A", "Metal3"], id="metal3-pin"),
    pytest.param([pin_of(0, edge="left")], [], ["A", "left"], id="left-edge"),
    pytest.param([pins(pin("A", "top", 0.96), pin("A", "bottom", 2.40), pin("B", "top", 1.92))], [],
                 ["B", "one pin"], id="one-pin-net"),
    pytest.param([pins()], [], ["pins"], id="no-pins"),
    pytest.param([top(router="left edge")], [], ["router"], id="unknown-case-key"),
    pytest.param([channel(width=3.84)], [], ["width", "channel"], id="unknown-channel-key"),
    pytest.param([top(pins=None)], [], ["pins"], id="missing-case-key"),
    pytest.param([channel(y=None)], [], ["y"], id="missing-channel-key"),
    pytest.param([channel(y=[0.0, float("inf")])], [], ["inf"], id="inf-channel-edge"),
    pytest.param([top(expect_misses="yes")], [top(expect_misses=True)], ["expect_misses"], id="expect-misses-string"),
    pytest.param([pin_of(0, side="top")], [], ["side", "A"], id="unknown-pin-key"),
    pytest.param([pin_of(0, layer=None)], [], ["layer", "A"], id="missing-pin-key"),
    pytest.param([pin_of(0, x=float("nan"))], [], ["nan", "A"], id="nan-x"),
    pytest.param([pin_of(0, x=True)], [], ["True", "A"], id="boolean-x"),
]


@pytest.mark.parametrize("past, inside, words", LIMITS)
def test_limit(tmp_path, past, inside, words):
    case = router.read_case(write_case(tmp_path / "inside.toml", *inside))
    print(f"inside: {len(case.pins)} pins, grid {case.channel.grid:g} um")
    refused(write_case(tmp_path / "past.toml", *past), *words)


def test_base_case_reads_back(tmp_path):
    case = router.read_case(write_case(tmp_path / "base.toml"))
    assert case.name == "base" and case.title == "format limit" and not case.expect_misses
    assert (case.channel.x0, case.channel.x1, case.channel.y0, case.channel.y1, case.channel.grid) == (0.0, 3.84, 0.0, 1.44, 0.48)
    assert sorted(case.nets()) == ["A", "B"]
    assert [(one.net, one.edge, one.x) for one in case.pins[:2]] == [("A", "top", 0.96), ("A", "bottom", 2.40)]


# Unreadable case files
@pytest.mark.parametrize("content", [
    pytest.param("channel = {x = [0.0, 3.84], y = [0.0, 1.44]\n", id="open-table"),
    pytest.param("pins = [\n", id="open-list"),
    pytest.param(b"\xff\xfe\x00garbled", id="not-utf8"),
])
def test_garbled_case(tmp_path, content):
    path = tmp_path / "garbled.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    refused(path, "not a readable case file")


def test_missing_case(tmp_path):
    refused(tmp_path / "absent.toml", "no such case file")


def test_command_line_refuses_garbled_case(tmp_path, udslice_cli):
    path = tmp_path / "garbled.toml"
    path.write_text("channel = {x = [0.0, 3.84]\n")
    done = udslice_cli("route", path, "--gds", tmp_path / "garbled.gds")
    print(done.stderr)
    assert done.returncode == 2
    assert str(path) in done.stderr
    assert not (tmp_path / "garbled.gds").exists()


# Routing on the least accepted grid
def routed_least(tmp_path, *edits):
    case = router.read_case(write_case(tmp_path / "least.toml", *LEAST, *edits))
    result = router.route(case)
    assert result.misses == []
    return router.draw(result)


def test_least_grid_metal3_area(tmp_path):
    part = routed_least(tmp_path, pins(pin("A", "top", 0.43), pin("A", "bottom", 0.86)))
    areas = [round(shape.width * shape.height, 4) for shape in part.on("Metal3")]
    print(f"Metal3 areas on the 0.43 um grid: {areas} um2")
    assert min(areas) >= rule("Mn.d")


@pytest.mark.parametrize("grid", [0.43, 0.48, 0.50])
def test_lengthened_stubs_keep_their_space(tmp_path, grid):
    # Put a top stub and a bottom stub of two nets in each of two columns, as close as the router allows
    places = [round(grid * step, 4) for step in (1, 3)]
    edits = [channel(x=[0.0, round(grid * 5, 4)], y=[0.0, round(grid * 4, 4)], grid=grid),
             pins(pin("A", "top", places[0]), pin("A", "top", places[1]), pin("B", "bottom", places[0]), pin("B", "bottom", places[1]))]
    case = router.read_case(write_case(tmp_path / "stubs.toml", *edits))
    result = router.route(case)
    assert result.misses == []
    wires = router.draw(result).on("Metal2")
    gaps = [round(max(low.y0 - high.y1, high.y0 - low.y1), 4) for index, low in enumerate(wires) for high in wires[index + 1:]
            if low.x0 < high.x1 and high.x0 < low.x1]
    print(f"Metal2 gaps within a column on the {grid:g} um grid: {gaps} um")
    assert gaps and min(gaps) >= rule("Mn.b") - 1e-9


# Size of the channel and its coordinates
def far_case(path, x0, x1):
    pins = "\n".join(f'    {{net = "A", edge = "{edge}", x = {x:.2f}, layer = "Metal2"}},'
                     for edge, x in (("top", x0 + 0.48), ("bottom", x0 + 0.96)))
    path.write_text(f"channel = {{x = [{x0:.2f}, {x1:.2f}], y = [0.0, 1.44]}}\npins = [\n{pins}\n]\n")
    return path


def test_widest_channel(tmp_path):
    case = router.read_case(far_case(tmp_path / "inside.toml", 0.0, 65536 * 0.48))
    print(f"inside: {case.channel.x1:g} um wide")
    refused(far_case(tmp_path / "past.toml", 0.0, 65537 * 0.48), "65536", "width")


def test_farthest_coordinate(tmp_path):
    case = router.read_case(far_case(tmp_path / "inside.toml", 208320 * 0.48, 208333 * 0.48))
    print(f"inside: right end at {case.channel.x1:g} um")
    refused(far_case(tmp_path / "past.toml", 208321 * 0.48, 208334 * 0.48), "100000.32", "beyond")
