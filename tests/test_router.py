# Channel router cases

import importlib.util
import pathlib
import re
import subprocess
import xml.etree.ElementTree as ElementTree

import pytest

from udslice import connectivity, router
from udslice.errors import UdsliceError
from udslice.geometry import Part, write_gds
from udslice.kit import KIT, kit_root
from udslice.pending import read_pending

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests/cases/router").glob("*.toml"))
PENDING = ROOT / "signoff/pending"
KIT_DRC = "libs.tech/klayout/tech/drc"

# Kit DRC layout
# A marker can reach a little past the shapes of its part, so each box is grown by MARGIN, kept well under half of GAP
PLANTED = "planted_pair"
GAP = 4.8
MARGIN = 0.5

# Marker values of a .lyrdb report
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = rf"{NUMBER},{NUMBER}"
EDGE = rf"\({POINT};{POINT}\)"
CONTOUR = rf"{POINT}(?:;{POINT})*"
MARKER_FORMS = {
    "box": EDGE,
    "edge": EDGE,
    "edge-pair": rf"{EDGE}[/|]{EDGE}",
    "polygon": rf"\({CONTOUR}(?:/{CONTOUR})*\)",
}

# Load the generator of wide64.toml, which also makes the random channels
_spec = importlib.util.spec_from_file_location("generate", ROOT / "tests/cases/router/generate.py")
generate = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generate)

# Tracks that each case needs, worked out by hand from the constraints and the spacing rule
BY_HAND = {
    "two_pin": 1,
    "close_pair": 2,      # one free column leaves 0.48 - 0.29 = 0.19 um of Metal3, under Mn.b
    "chain": 7,           # A, B, C and D two tracks apart: 1 + 3 * 2
    "cycle": 5,           # A above B above A's other half after the dogleg
    "pin_doglegs": 3,     # 5 if A stayed on one track, below C and above B
    "same_column": 2,     # A is one straight Metal2 wire
    "multi_pin": 2,
    "broadcast": 3,       # SAE above each Q, two tracks down
    "narrow": 2,          # C does not fit
    "cycle_tight": 1,     # B is given up, A alone
    "blocked": 3,         # X is given up, and Y shares R's track
}


def routed(path, out):
    case = router.read_case(path)
    result = router.route(case)
    gds = write_gds([router.draw(result)], out / f"{case.name}.gds")
    return case, result, gds


# Every case re-extracts to its own netlist
@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case_rejoins_its_netlist(path, tmp_path):
    case, result, gds = routed(path, tmp_path)
    print("\n".join(router.report(result)))
    assert connectivity.compare(case, gds, result.misses) == []
    assert set(result.routed) | set(result.misses) == set(case.nets())
    if not result.misses:
        assert result.tracks_used >= router.density(case)


# Every miss is printed by name and listed, unless the case exists to make one
@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_misses_are_named_and_listed(path, tmp_path):
    case, result, _ = routed(path, tmp_path)
    lines = router.report(result)
    for net in result.misses:
        assert any(line.startswith(f"net {net}: miss, ") for line in lines)
    key = f"request:router:{case.name}"
    if case.expect_misses:
        assert result.misses, f"{case.name} exists to make a miss, and every net was routed"
        assert key not in read_pending(PENDING)
    elif result.misses:
        assert key in read_pending(PENDING), (f"{case.name} misses {', '.join(result.misses)} and has no row {key} in "
                                              "signoff/pending")
        pytest.xfail(f"listed miss: {case.name} misses {', '.join(result.misses)}")
    else:
        assert key not in read_pending(PENDING), f"{key} is listed, and every net of {case.name} is routed"


# Tracks against the hand count and the density bound
@pytest.mark.parametrize("name", sorted(BY_HAND))
def test_tracks_match_hand_count(name, tmp_path):
    case, result, _ = routed(ROOT / f"tests/cases/router/{name}.toml", tmp_path)
    assert result.tracks_used == BY_HAND[name]
    if not result.misses:
        assert result.tracks_used >= router.density(case)


def test_every_case_is_counted_by_hand_but_the_generated_one():
    assert {path.stem for path in CASES} - set(BY_HAND) == {"wide64"}


def test_spacing_rule_costs_steps():
    # Ends reach 0.145 um past their vias and stay 0.21 um apart, so two vias need 0.50 um, two steps of 0.48 um
    assert router.end_reach() == pytest.approx(0.145)
    assert router.separation(0.48) == 2
    assert router.separation(0.50) == 1
    assert router.separation(0.495) == 2

    # A stub lengthened to the least area reaches 0.72 - 0.48 = 0.24 um past its via: (0.21 + 0.48) / 0.48 rounds up to 2
    assert router.separation(0.48, lengthened=True) == 2
    assert router.separation(0.50, lengthened=True) == 2
    assert router.least_pitch() == pytest.approx(0.43)


def test_cycle_needs_a_dogleg(tmp_path):
    _, result, _ = routed(ROOT / "tests/cases/router/cycle.toml", tmp_path)
    assert result.doglegs == {"A": [4]}
    assert result.net_tracks("A") == [0, 4] and result.net_tracks("B") == [2]


def test_pin_column_dogleg(tmp_path):
    _, result, _ = routed(ROOT / "tests/cases/router/pin_doglegs.toml", tmp_path)
    assert result.net_tracks("A") == [0, 2] and not result.doglegs


def test_chain_keeps_its_order(tmp_path):
    _, result, _ = routed(ROOT / "tests/cases/router/chain.toml", tmp_path)
    assert [result.net_tracks(net) for net in "ABCD"] == [[0], [2], [4], [6]]


def test_cycle_without_room_names_its_reason(tmp_path):
    _, result, _ = routed(ROOT / "tests/cases/router/cycle_tight.toml", tmp_path)
    assert result.reasons == {"B": "a constraint cycle with no free column left for a dogleg"}


def test_gives_up_only_the_blocking_net(tmp_path):
    # Y waits for X, which fits nowhere; giving up both would lose Y for nothing
    _, result, _ = routed(ROOT / "tests/cases/router/blocked.toml", tmp_path)
    assert result.misses == ["X"]
    assert result.net_tracks("Y") == result.net_tracks("R") == [2]


def test_narrow_channel_names_its_miss(tmp_path, udslice_cli):
    done = udslice_cli("route", ROOT / "tests/cases/router/narrow.toml", "--gds", tmp_path / "narrow.gds")
    assert done.returncode == 1
    assert "net C: miss, no room on any of the 2 tracks" in done.stdout and "misses: C" in done.stdout


def test_complete_case_exits_zero(tmp_path, udslice_cli):
    done = udslice_cli("route", ROOT / "tests/cases/router/cycle.toml", "--gds", tmp_path / "cycle.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "every routed net joins exactly its pins" in done.stdout


def random_case(seed):
    """Twenty nets of two to four pins, each within 16 columns, in a channel of 64 columns and 12 tracks."""
    title, (x0, x1, y0, y1), rows = generate.random_channel(64, 20, 16, 12, seed)
    pins = [router.Pin(net, edge, x) for net, edge, x in rows]
    return router.Case(f"random{seed}", title, router.Channel(x0, x1, y0, y1), pins)


# Random channels with fixed seeds, misses allowed, each rejoined
@pytest.mark.parametrize("seed", range(20))
def test_random_channel_rejoins(seed, tmp_path):
    case = random_case(seed)
    result = router.route(case)
    gds = write_gds([router.draw(result)], tmp_path / f"random{seed}.gds")
    print(f"seed {seed}: {result.tracks_used} tracks, density {router.density(case)}, misses {result.misses}")
    assert connectivity.compare(case, gds, result.misses) == []


# Density picks the greatest count, whichever side it lies on
@pytest.mark.parametrize("order", ["left", "right"])
def test_density_takes_the_greatest(order):
    pins = [("A", 1, 3), ("B", 2, 4), ("C", 8, 10)] if order == "left" else [("A", 1, 3), ("B", 8, 10), ("C", 9, 11)]
    pins += [("D", 20, 30)]
    case = router.Case("density", "density", router.Channel(0.0, 15.36, 0.0, 1.44),
                       [router.Pin(net, edge, column * 0.48) for net, low, high in pins
                        for edge, column in (("top", low), ("bottom", high))])
    assert router.density(case) == 2


def test_density_of_straight_nets_is_zero():
    case = router.Case("straight", "straight", router.Channel(0.0, 1.92, 0.0, 1.44),
                       [router.Pin("A", "top", 0.96), router.Pin("A", "bottom", 0.96)])
    assert router.density(case) == 0


def drawn_parts():
    """Every routed case, the random channels and the planted pair, as [(name, part)]."""
    parts = []
    for case in [router.read_case(path) for path in CASES] + [random_case(seed) for seed in range(20)]:
        parts.append((case.name, router.draw(router.route(case))))

    # Plant two Metal2 wires 0.1 um apart, which the kit must flag as M2.b
    planted = Part(PLANTED)
    planted.rect("Metal2", 0, 0, 0.2, 2.0)
    planted.rect("Metal2", 0.3, 0, 0.5, 2.0)
    parts.append((PLANTED, planted))
    return parts


def side_by_side(parts, name="routed"):
    """One part holding the given parts left to right, GAP apart, and the box of each: (part, {name: box})."""
    top = Part(name)
    boxes = {}
    offset = 0.0
    for part_name, part in parts:
        if part_name in boxes:
            raise UdsliceError(f"two parts are named {part_name}")
        if not part.shapes:
            boxes[part_name] = None
            continue
        x0 = min(shape.x0 for _, shape in part.shapes)
        x1 = max(shape.x1 for _, shape in part.shapes)
        y0 = min(shape.y0 for _, shape in part.shapes)
        y1 = max(shape.y1 for _, shape in part.shapes)
        for layer, shape in part.shapes:
            top.add(layer, shape.moved(dx=offset - x0))
        boxes[part_name] = (offset, y0, offset + x1 - x0, y1)
        offset += x1 - x0 + GAP
    return top, boxes


def marker_points(text):
    """The points of one marker value of a .lyrdb report, such as 'edge-pair: (0.3,0;0.3,2)|(0.2,2;0.2,0)'."""
    kind, _, body = text.strip().partition(": ")
    form = MARKER_FORMS.get(kind)
    if form is None or not re.fullmatch(form, body):
        raise UdsliceError(f"cannot read the marker value {text!r}")
    return [(float(x), float(y)) for x, y in re.findall(rf"({NUMBER}),({NUMBER})", body)]


def read_markers(report, top):
    """(category, points) of every item in a .lyrdb report of the cell top."""
    if not report.is_file():
        raise UdsliceError(f"{report.name}: the deck wrote no report")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise UdsliceError(f"{report.name}: {error}") from None
    if root.find("items") is None:
        raise UdsliceError(f"{report.name}: the report has no items section")

    markers = []
    for item in root.find("items").iter("item"):
        category = (item.findtext("category") or "").strip("'")
        # Coordinates are those of the top cell only, so a marker in any other cell cannot be placed
        if item.findtext("cell") != top:
            raise UdsliceError(f"{report.name}: a {category} marker lies in cell {item.findtext('cell')!r}, not {top}")
        values = [value.text or "" for value in item.iter("value")]
        if not category or not values:
            raise UdsliceError(f"{report.name}: an item without a category or values")
        markers.append((category, [point for value in values for point in marker_points(value)]))
    return markers


def assign(markers, boxes, margin=MARGIN):
    """Categories of the markers by the part whose box, grown by margin, holds every point of the marker."""
    found = {name: [] for name in boxes}
    for category, points in markers:
        holders = [name for name, box in boxes.items() if box is not None
                   and all(box[0] - margin <= x <= box[2] + margin and box[1] - margin <= y <= box[3] + margin
                           for x, y in points)]
        if len(holders) != 1:
            raise UdsliceError(f"a {category} marker at {points} lies in {' and '.join(holders) or 'no part'}")
        found[holders[0]].append(category)
    return found


def run_kit_drc(part, folder):
    """(category, points) of each marker of the kit's back-end and extra decks, run as signoff's drc runs them."""
    try:
        decks = kit_root() / KIT_DRC
    except UdsliceError as error:
        raise UdsliceError(f"the kit's DRC cannot run: {error}") from None
    gds = write_gds([part], folder / f"{part.name}.gds")

    markers = []
    for name, deck, mode in (("back", decks / "ihp-sg13g2.drc", ["-rd", "no_feol=true"]),
                             ("extra", decks / "rule_decks/sg13g2_maximal.drc", [])):
        if not deck.is_file():
            raise UdsliceError(f"the kit's {name} deck is missing: {deck}")
        report = folder / f"{name}.lyrdb"
        command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                   "-rd", f"topcell={part.name}", "-rd", f"top_cell={part.name}", "-rd", "thr=1", "-rd", "threads=1",
                   "-rd", "run_mode=flat", "-rd", "log=/dev/null", "-rd", "no_recommended=false", *mode]
        print(f"kit DRC: {name} deck on {part.name}", flush=True)
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise UdsliceError(f"the kit's {name} deck did not run: {error}") from None
        if done.returncode != 0:
            raise UdsliceError(f"the kit's {name} deck stopped with code {done.returncode}: {done.stderr[-2000:]}")
        markers += read_markers(report, part.name)
    return markers


class KitDrc:
    """Markers of one kit DRC run by part name, or the reason that the run cannot be judged."""

    def __init__(self, found=None, problem=None):
        self.found, self.problem = found, problem

    def of(self, name):
        if self.problem:
            pytest.fail(self.problem)
        if name not in self.found:
            pytest.fail(f"no part named {name} was drawn for the kit DRC run")
        return self.found[name]


# Draw every part into one layout and run the kit's decks once, because loading the decks takes most of the time
@pytest.fixture(scope="module")
def kit_drc(tmp_path_factory):
    try:
        top, boxes = side_by_side(drawn_parts())
        print(f"kit DRC: {len(boxes)} parts side by side in {top.name}")
        found = assign(run_kit_drc(top, tmp_path_factory.mktemp("kit_drc")), boxes)
    except UdsliceError as error:
        return KitDrc(problem=str(error))
    return KitDrc(found)


# Each routed case and random channel, clean in the kit's DRC
@pytest.mark.parametrize("name", [path.stem for path in CASES] + [f"random{seed}" for seed in range(20)])
def test_routed_part_passes_kit_drc(name, kit_drc):
    markers = kit_drc.of(name)
    print(f"kit DRC on {name}: {', '.join(markers) or 'no marker'}")
    assert markers == []


def test_kit_drc_flags_planted_pair(kit_drc):
    markers = kit_drc.of(PLANTED)
    print(f"kit DRC on two Metal2 wires 0.1 um apart: {', '.join(markers) or 'no marker'}")
    assert "M2.b" in markers


# Markers go to the part that holds them, whichever part comes first
@pytest.mark.parametrize("order", ["AB", "BA"])
def test_marker_goes_to_its_own_part(order):
    boxes = dict(sorted({"A": (0.0, 0.0, 4.0, 2.0), "B": (8.8, 0.0, 12.8, 2.0)}.items(), reverse=order == "BA"))
    inside_a = ("M2.b", [(0.2, 0.0), (0.3, 2.0)])
    inside_b = ("M3.b", [(12.8, 0.0), (12.9, 2.1)])
    assert assign([inside_a], boxes) == {"A": ["M2.b"], "B": []}
    assert assign([inside_b], boxes) == {"A": [], "B": ["M3.b"]}
    assert assign([inside_b, inside_a], boxes) == {"A": ["M2.b"], "B": ["M3.b"]}


@pytest.mark.parametrize("points", [
    [(4.0 + MARGIN + 0.01, 1.0), (4.0 + MARGIN + 0.02, 1.2)],
    [(9.0, 2.0 + MARGIN + 0.01), (9.1, 2.0 + MARGIN + 0.02)],
    [(3.9, 1.0), (4.0 + MARGIN + 0.01, 1.0)],
    [(3.9, 1.0), (8.9, 1.0)],
], ids=["right of A", "above B", "leaving A", "across A and B"])
def test_marker_outside_every_part_fails(points):
    boxes = {"A": (0.0, 0.0, 4.0, 2.0), "B": (8.8, 0.0, 12.8, 2.0)}
    with pytest.raises(UdsliceError, match="lies in no part"):
        assign([("M2.b", points)], boxes)


# Every value form that the kit's decks and KLayout write
@pytest.mark.parametrize("text, points", [
    ("edge-pair: (0.3,0;0.3,2)|(0.2,2;0.2,0)", [(0.3, 0), (0.3, 2), (0.2, 2), (0.2, 0)]),
    ("edge-pair: (0,0;0,1)/(1,1;1,0)", [(0, 0), (0, 1), (1, 1), (1, 0)]),
    ("polygon: (20,0;20,0.19;20.19,0.19;20.19,0)", [(20, 0), (20, 0.19), (20.19, 0.19), (20.19, 0)]),
    ("polygon: (0,0;0,10;10,10;10,0/2,2;3,2;3,3)", [(0, 0), (0, 10), (10, 10), (10, 0), (2, 2), (3, 2), (3, 3)]),
    ("box: (-1.5,0;1e-05,2)", [(-1.5, 0), (1e-05, 2)]),
    ("edge: (0,0;1,1)", [(0, 0), (1, 1)]),
])
def test_marker_value_is_read(text, points):
    assert marker_points(text) == points


@pytest.mark.parametrize("text", [
    "edge-pair: (0.3,0;0.3,2)|(0.2,2;0.2",
    "polygon: (0,0;0,1;x,1)",
    "float: 1.5",
    "text: M2.b",
    "(0,0;1,1)",
    "",
])
def test_garbled_marker_value_fails(text, tmp_path):
    with pytest.raises(UdsliceError, match="cannot read the marker value"):
        marker_points(text)

    # Read the same value from a report
    report = tmp_path / "back.lyrdb"
    report.write_text(f"<report-database><items><item><category>'M2.b'</category><cell>routed</cell>"
                      f"<values><value>{text}</value></values></item></items></report-database>")
    with pytest.raises(UdsliceError, match="cannot read the marker value"):
        read_markers(report, "routed")


def test_missing_report_fails(tmp_path):
    with pytest.raises(UdsliceError, match="back.lyrdb: the deck wrote no report"):
        read_markers(tmp_path / "back.lyrdb", "routed")


def test_report_without_items_fails(tmp_path):
    report = tmp_path / "back.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(UdsliceError, match="no items section"):
        read_markers(report, "routed")


def test_kit_drc_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UdsliceError, match="PDK_ROOT is not set"):
        run_kit_drc(Part("routed"), tmp_path)


def test_kit_drc_needs_its_decks(tmp_path, monkeypatch):
    (tmp_path / "pdk" / KIT).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(UdsliceError, match="the kit's back deck is missing"):
        run_kit_drc(Part("routed"), tmp_path)


def test_unknown_case_is_refused(tmp_path):
    with pytest.raises(UdsliceError, match="nothing.toml: no such case file"):
        router.read_case(tmp_path / "nothing.toml")
