# Peer comparison

import copy
import dataclasses
import json
import math
import pathlib

import klayout.db as db
import pytest

from udslice import peer, primitives
from udslice.errors import UdsliceError
from udslice.layers import LAYERS
from udslice.peer import Case, Device, Grid, Side
from udslice.rules import rule

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "peer" / "cases.toml"
DROP = object()

NETLIST = r"""* Extracted by KLayout with SG13G2 LVS runset on : 20/12/2026 18:47

.SUBCKT peer_top
X$1 cmim_a
X$2 \$1 nmos_a
.ENDS peer_top

.SUBCKT rsil_a \$3
R$1 \$2 \$1 \$3 rsil w=0.8u l=2u ps=0u b=0 m=1
.ENDS rsil_a

.SUBCKT ptap1_a \$2
R$1 \$1 \$2 ptap1 A=1.08p P=4.2u
.ENDS ptap1_a

.SUBCKT nmos_a \$4
M$1 \$1 \$5 \$2 \$4 sg13_lv_nmos L=0.13u W=1u AS=0.34p AD=0.19p PS=2.68u
+ PD=1.38u rfmode=0
M$2 \$2 \$6 \$3 \$4 sg13_lv_nmos L=0.13u W=1u AS=0.19p AD=0.34p PS=1.38u
+ PD=2.68u rfmode=0
.ENDS nmos_a

.SUBCKT cmim_a
C$1 \$2 \$1 cap_cmim w=8.72u l=6.72u A=58.5984p P=30.88u m=1
.ENDS cmim_a
"""

# Two parameter sets of every primitive, with nf and m above 1 for nmos and pmos
ENTRIES = [
    {"name": "nmos_a", "primitive": "nmos", "parameters": {"width": 2.0, "length": 0.13, "nf": 2, "m": 1}},
    {"name": "nmos_b", "primitive": "nmos", "parameters": {"width": 0.8, "length": 0.13, "nf": 1, "m": 2}},
    {"name": "pmos_a", "primitive": "pmos", "parameters": {"width": 1.2, "length": 0.15, "nf": 2, "m": 1}},
    {"name": "pmos_b", "primitive": "pmos", "parameters": {"width": 0.9, "length": 0.13, "nf": 1, "m": 3}},
    {"name": "ptap1_a", "primitive": "ptap1", "parameters": {"width": 1.2, "length": 0.9, "rows": 3, "cols": 2}},
    {"name": "ptap1_b", "primitive": "ptap1", "parameters": {"width": 0.8, "length": 1.6, "rows": 2, "cols": 4}},
    {"name": "ntap1_a", "primitive": "ntap1", "parameters": {"width": 1.2, "length": 1.0, "rows": 3, "cols": 2}},
    {"name": "ntap1_b", "primitive": "ntap1", "parameters": {"width": 1.0, "length": 1.6, "rows": 2, "cols": 4}},
    {"name": "rsil_a", "primitive": "rsil", "parameters": {"width": 0.8, "length": 2.0}},
    {"name": "rsil_b", "primitive": "rsil", "parameters": {"width": 0.5, "length": 0.6}},
    {"name": "cmim_a", "primitive": "cmim", "parameters": {"width": 6.0, "length": 8.0}},
    {"name": "cmim_b", "primitive": "cmim", "parameters": {"width": 2.0, "length": 3.5}},
    {"name": "via_a", "primitive": "via_array", "parameters": {"via_type": "Via1", "columns": 3, "rows": 2}},
    {"name": "via_b", "primitive": "via_array", "parameters": {"via_type": "Via3", "columns": 1, "rows": 4}},
]

SWAPPED = {"name": "ptap1_swapped", "primitive": "ptap1", "parameters": {"width": 1.2, "length": 1.1, "rows": 3, "cols": 2},
           "own": {"rows": 2, "cols": 3}, "expect": "differ", "catch": "contact grid", "why": "rows and cols swapped"}


def toml(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml(item) for item in value) + "]"
    return repr(value)


def write_cases(tmp_path, entries):
    text = "".join("[[case]]\n" + "".join(f"{key} = {toml(value)}\n" for key, value in entry.items()) + "\n"
                   for entry in entries)
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def changed(name, changes, entries=ENTRIES):
    """The entries with one of them changed; a key set to DROP is removed."""
    entries = copy.deepcopy(entries)
    entry = next(entry for entry in entries if entry["name"] == name)
    for key, value in changes.items():
        if value is DROP:
            entry.pop(key)
        else:
            entry[key] = value
    return entries


def mos(count=2, kind="sg13_lv_nmos", width=1.0, length=0.13):
    return [Device(kind, {"W": width, "L": length}) for _ in range(count)]


# Alike sides of one case
def sides(primitive):
    if primitive in ("nmos", "pmos"):
        devices = mos(kind=f"sg13_lv_{primitive}")
        return Side(devices, {"Cont": Grid(6, 3, 2, 0.54, 0.34)}), Side(list(devices), {"Cont": Grid(6, 3, 2, 0.54, 0.34)})
    if primitive == "rsil":
        devices = [Device("rsil", {"w": 0.8, "l": 2.0})]
    elif primitive == "cmim":
        devices = [Device("cap_cmim", {"w": 8.72, "l": 6.72, "A": 58.5984, "P": 30.88})]
    elif primitive in ("ptap1", "ntap1"):
        devices = [Device(primitive, {"A": 1.08, "P": 4.2})]
        return (Side(devices, {"Cont": Grid(6, 2, 3, 0.34, 0.34)}, (0.9, 1.2)),
                Side(list(devices), {"Cont": Grid(6, 2, 3, 0.34, 0.34)}, (0.9, 1.2)))
    else:
        return Side([], {"Via2": Grid(6, 3, 2, 0.41, 0.41)}), Side([], {"Via2": Grid(6, 3, 2, 0.41, 0.41)})
    return Side(devices, {}), Side(list(devices), {})


def nudged(side, key, step):
    """The side with one compared figure raised by step."""
    if key == "activ":
        return dataclasses.replace(side, activ=(side.activ[0] + step, side.activ[1]))
    if key.startswith("pitch"):
        cuts = {layer: dataclasses.replace(grid, **{key: getattr(grid, key) + step}) for layer, grid in side.cuts.items()}
        return dataclasses.replace(side, cuts=cuts)
    devices = [Device(device.kind, dict(device.parameters, **{key: device.parameters[key] + step})) for device in side.devices]
    return dataclasses.replace(side, devices=devices)


def drawn(name, metal_height, shift=(0.0, 0.0), extra=()):
    """One cell with an Activ body of 3 by 2 um and a Metal1 box of 1 um by metal_height at the body's corner."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    dx, dy = shift
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(dx, dy, dx + 3, dy + 2))
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(dx, dy, dx + 1, dy + metal_height))
    for layer, (x0, y0, x1, y1) in extra:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(dx + x0, dy + y0, dx + x1, dy + y1))
    return layout


def report_database(rules, items=True):
    body = "".join(f"  <item>\n   <category>'{name}'</category>\n   <cell>peer_drc</cell>\n  </item>\n" for name in rules)
    listing = f" <items>\n{body} </items>\n" if items else ""
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <description>DRC</description>\n"
            f" <categories/>\n <cells/>\n{listing}</report-database>\n")


@pytest.fixture(scope="module")
def own_layout(tmp_path_factory):
    """Own cells of two ties, a transistor and a via array, assembled as the check does."""
    folder = tmp_path_factory.mktemp("peer")
    cases = [Case("ptap1_r3c2", "ptap1", {"width": 1.2, "length": 0.9, "rows": 3, "cols": 2}, {}),
             Case("ntap1_r3c2", "ntap1", {"width": 1.2, "length": 1.0, "rows": 3, "cols": 2}, {}),
             Case("nmos_nf2", "nmos", {"width": 2.0, "length": 0.13, "nf": 2, "m": 1}, {}),
             Case("via2_c3r2", "via_array", {"via_type": "Via2", "columns": 3, "rows": 2}, {})]
    peer.write_own(cases, folder / "own")
    path = peer.assemble(cases, folder / "own", folder / "own.gds", "peer_own")
    return peer.load(path), {case.name: case for case in cases}


# Cases file
def test_cases_are_read(tmp_path):
    cases = peer.read_cases(write_cases(tmp_path, ENTRIES + [SWAPPED]))
    assert [case.name for case in cases] == [entry["name"] for entry in ENTRIES] + ["ptap1_swapped"]
    assert all(case.expect == "match" and case.own == {} for case in cases[:-1])

    # Draw the own cell of a must-differ case with its own table over the shared parameters
    swapped = cases[-1]
    assert (swapped.expect, swapped.catch, swapped.why) == ("differ", "contact grid", "rows and cols swapped")
    assert swapped.own_parameters() == {"width": 1.2, "length": 1.1, "rows": 2, "cols": 3}
    assert swapped.peer_parameters() == {"width": 1.2, "length": 1.1, "rows": 3, "cols": 2}


def test_rsil_peer_takes_dx_and_dy(tmp_path):
    rsil = next(case for case in peer.read_cases(write_cases(tmp_path, ENTRIES)) if case.name == "rsil_a")
    assert rsil.peer_parameters() == {"dx": 0.8, "dy": 2.0}
    assert rsil.own_parameters() == {"width": 0.8, "length": 2.0}


def test_real_cases_file():
    cases = peer.read_cases(CASES)
    assert {case.primitive for case in cases} == set(primitives.PRIMITIVES)
    differ = [case for case in cases if case.expect == "differ"]
    assert differ
    for case in differ:
        assert case.own and case.catch and case.why
        assert case.catch in peer.CATCHES, case.catch


def test_real_pending_file_reads():
    assert isinstance(peer.listed_misses(ROOT / "signoff" / "pending", peer.read_cases(CASES)), dict)


@pytest.mark.parametrize("name, changes, match", [
    ("nmos_a", {"colour": "red"}, "case nmos_a: unknown keys colour"),
    ("nmos_a", {"name": "Nmos_a"}, "'Nmos_a' is not a lower-case word"),
    ("nmos_a", {"name": "nmos-a"}, "is not a lower-case word"),
    ("nmos_a", {"name": 3}, "case name 3 is not"),
    ("nmos_a", {"name": DROP}, "case name None is not"),
    ("nmos_a", {"primitive": "nfet"}, "unknown primitive 'nfet'"),
    ("nmos_a", {"primitive": DROP}, "unknown primitive None"),
    ("rsil_a", {"parameters": 3}, "parameters and own must be tables"),
    ("rsil_a", {"parameters": {}}, "parameters and own must be tables"),
    ("rsil_a", {"parameters": DROP}, "parameters and own must be tables"),
    ("rsil_a", {"own": "wide"}, "parameters and own must be tables"),
    ("rsil_a", {"expect": "maybe"}, "expect must be match or differ, not 'maybe'"),
    ("rsil_a", {"expect": "differ", "catch": "w", "why": "wider"}, "needs own parameters, catch and why"),
    ("rsil_a", {"expect": "differ", "own": {"width": 1.0}, "why": "wider"}, "needs own parameters, catch and why"),
    ("rsil_a", {"expect": "differ", "own": {"width": 1.0}, "catch": "w"}, "needs own parameters, catch and why"),
    ("rsil_a", {"expect": "differ", "own": {}, "catch": "w", "why": "wider"}, "needs own parameters, catch and why"),
    ("rsil_a", {"own": {"width": 1.0}}, "own parameters and catch belong only to a case that must differ"),
    ("ptap1_a", {"parameters": {"width": 1.2, "length": 0.9, "rows": 2, "cols": 2}}, "rows equals cols"),
    ("via_a", {"parameters": {"via_type": "Via1", "columns": 2, "rows": 2}}, "columns equals rows"),
    ("cmim_a", {"parameters": {"width": 5.0, "length": 5.0}}, "width equals length"),
    ("rsil_b", {"name": "rsil_a"}, "case names used twice: rsil_a"),
])
def test_garbled_case_fails(tmp_path, name, changes, match):
    with pytest.raises(UdsliceError, match=match):
        peer.read_cases(write_cases(tmp_path, changed(name, changes)))


@pytest.mark.parametrize("name, changes, match", [
    ("rsil_b", {"primitive": "cmim"}, "rsil has 1 compared cases"),
    ("rsil_b", {"expect": "differ", "own": {"width": 0.6}, "catch": "w", "why": "wider"}, "rsil has 1 compared cases"),
    ("nmos_a", {"parameters": {"width": 2.0, "length": 0.13, "nf": 1, "m": 1}}, "no nmos case has nf above 1"),
    ("nmos_b", {"parameters": {"width": 0.8, "length": 0.13}}, "no nmos case has m above 1"),
    ("pmos_a", {"parameters": {"width": 1.2, "length": 0.15, "m": 1}}, "no pmos case has nf above 1"),
    ("pmos_b", {"parameters": {"width": 0.9, "length": 0.13, "nf": 1, "m": 1}}, "no pmos case has m above 1"),
])
def test_thin_coverage_fails(tmp_path, name, changes, match):
    with pytest.raises(UdsliceError, match=match):
        peer.read_cases(write_cases(tmp_path, changed(name, changes)))


def test_primitive_without_cases_fails(tmp_path):
    entries = [entry for entry in ENTRIES if entry["primitive"] != "via_array"]
    with pytest.raises(UdsliceError, match="via_array has 0 compared cases"):
        peer.read_cases(write_cases(tmp_path, entries))


@pytest.mark.parametrize("text, match", [
    ("[[case]]\nname = \"nmos_a\n", "cases.toml: "),
    ("[[case]\n", "cases.toml: "),
    ("", "expected \\[\\[case\\]\\] entries and nothing else"),
    ("title = \"peer\"\n", "expected \\[\\[case\\]\\] entries"),
    ("case = 3\n", "expected \\[\\[case\\]\\] entries"),
    ("case = []\n", "expected \\[\\[case\\]\\] entries"),
    ("[case]\nname = \"nmos_a\"\n", "expected \\[\\[case\\]\\] entries"),
    ("case = [1, 2]\n", "a case is not a table"),
])
def test_garbled_cases_file_fails(tmp_path, text, match):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(UdsliceError, match=match):
        peer.read_cases(path)


def test_extra_table_beside_cases_fails(tmp_path):
    path = write_cases(tmp_path, ENTRIES)
    path.write_text("[kit]\nname = \"nokit\"\n\n" + path.read_text())
    with pytest.raises(UdsliceError, match="nothing else"):
        peer.read_cases(path)


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(UdsliceError, match="No such file"):
        peer.read_cases(tmp_path / "absent.toml")


@pytest.mark.parametrize("name, changes", [
    ("nmos_a", {"primitive": ["nmos"]}),
    ("nmos_a", {"parameters": {"width": 2.0, "length": 0.13, "nf": "2", "m": 1}}),
    ("ptap1_swapped", {"catch": 3}),
])
def test_value_of_wrong_type_fails(tmp_path, name, changes):
    with pytest.raises(UdsliceError):
        peer.read_cases(write_cases(tmp_path, changed(name, changes, ENTRIES + [SWAPPED])))


@pytest.mark.parametrize("changes, match", [
    ({"name": "peer_own"}, "'peer_own' is not a lower-case word apart from"),
    ({"catch": "cut"}, "catch 'cut' is none of"),
    ({"catch": "contact grid "}, "is none of"),
])
def test_name_of_top_cell_or_loose_catch_fails(tmp_path, changes, match):
    with pytest.raises(UdsliceError, match=match):
        peer.read_cases(write_cases(tmp_path, changed("ptap1_swapped", changes, ENTRIES + [SWAPPED])))


def test_unknown_parameter_name_fails(tmp_path):
    entries = changed("nmos_a", {"parameters": {"widht": 2.0, "length": 0.13, "nf": 2, "m": 1}})
    with pytest.raises(UdsliceError, match="widht"):
        peer.write_own(peer.read_cases(write_cases(tmp_path, entries)), tmp_path / "own")


# Listed misses
def test_listed_misses(tmp_path):
    cases = peer.read_cases(write_cases(tmp_path, ENTRIES))
    pending = tmp_path / "pending"
    pending.write_text("# Open items\nrequest:cell:trng_bit     not drawn yet\n"
                       "request:peer:rsil_a       the peer draws no heads   \n"
                       "request:peer:cmim_b the peer's MIM is smaller\n  # an indented comment\n"
                       "request:peer:via_a\tafter a tab\n")
    assert peer.listed_misses(pending, cases) == {"rsil_a": "the peer draws no heads", "cmim_b": "the peer's MIM is smaller",
                                                  "via_a": "after a tab"}


@pytest.mark.parametrize("row, match", [
    ("request:peer:rsil_c  no such case", "request:peer:rsil_c names no case"),
    ("request:peer:  no case named", "names no case"),
    ("request:peer:rsil_a", "request:peer:rsil_a gives no reason"),
    ("request:peer:rsil_a    ", "gives no reason"),
    ("  request:peer:rsil_a indented", "line 2 is indented"),
])
def test_garbled_pending_row_fails(tmp_path, row, match):
    pending = tmp_path / "pending"
    pending.write_text(f"# Open items\n{row}\n")
    with pytest.raises(UdsliceError, match=match):
        peer.listed_misses(pending, peer.read_cases(write_cases(tmp_path, ENTRIES)))


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(UdsliceError, match="No such file"):
        peer.listed_misses(tmp_path / "pending", [])


def test_pending_row_for_differ_case_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("request:peer:ptap1_swapped the peer swaps its contacts\n")
    with pytest.raises(UdsliceError, match="ptap1_swapped"):
        peer.listed_misses(pending, peer.read_cases(write_cases(tmp_path, ENTRIES + [SWAPPED])))


# Deck netlists
def test_netlist_devices_by_case():
    names = ["nmos_a", "rsil_a", "ptap1_a", "cmim_a", "via_a"]
    devices = peer.read_netlist(NETLIST, [Case(name, "nmos", {}, {}) for name in names])
    assert list(devices) == names
    assert devices["via_a"] == []

    # Join continuation lines to their card
    first, second = devices["nmos_a"]
    assert (first.kind, second.kind) == ("sg13_lv_nmos", "sg13_lv_nmos")
    assert first.parameters == pytest.approx({"L": 0.13, "W": 1.0, "AS": 0.34, "AD": 0.19, "PS": 2.68, "PD": 1.38, "rfmode": 0})
    assert second.parameters["PD"] == pytest.approx(2.68)

    (resistor,) = devices["rsil_a"]
    assert resistor.kind == "rsil"
    assert (resistor.parameters["w"], resistor.parameters["l"]) == pytest.approx((0.8, 2.0))
    (tie,) = devices["ptap1_a"]
    assert (tie.kind, tie.parameters) == ("ptap1", pytest.approx({"A": 1.08, "P": 4.2}))
    (capacitor,) = devices["cmim_a"]
    assert capacitor.kind == "cap_cmim"
    assert capacitor.parameters == pytest.approx({"w": 8.72, "l": 6.72, "A": 58.5984, "P": 30.88, "m": 1})


@pytest.mark.parametrize("key, text, value", [
    ("A", "58.5984p", 58.5984),
    ("L", "0.13u", 0.13),
    ("P", "4.2u", 4.2),
    ("W", "1e-6", 1.0),
    ("w", "800n", 0.8),
    ("AS", ".34p", 0.34),
    ("A", "1500f", 1.5),
    ("m", "2", 2.0),
])
def test_value_scaling(key, text, value):
    assert peer._value(key, text, "card") == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("text, match", [
    ("R$1 a b rsil w=1u\n", "stands outside a subcircuit"),
    (".SUBCKT a\n.ENDS a\nR$1 a b rsil w=1u\n", "stands outside a subcircuit"),
    (".ENDS a\n", "'.ENDS a' closes no subcircuit"),
    (".SUBCKT a\nR$1 a b rsil w=1u\n", "subcircuit a has no .ENDS"),
    (".SUBCKT a\n.SUBCKT b\n.ENDS b\n.ENDS a\n", "unexpected line '.SUBCKT b'"),
    (".SUBCKT\n.ENDS\n", "unexpected line"),
    ("+ PD=1.38u\n.SUBCKT a\n.ENDS a\n", "a continuation line opens the file"),
    ("* title\n+ PD=1.38u\n", "a continuation line opens the file"),
    (".SUBCKT a\nZ$1 a b zz\n.ENDS a\n", "cannot read 'Z\\$1 a b zz'"),
    (".SUBCKT a\nM$1 a b c d sg13_lv_nmos W=abc L=0.13u\n.ENDS a\n", "W=abc is no number"),
    (".SUBCKT a\nM$1 a b c d sg13_lv_nmos W=1q L=0.13u\n.ENDS a\n", "W=1q is no number"),
    (".SUBCKT a\nM$1 a b c d sg13_lv_nmos W= L=0.13u\n.ENDS a\n", "W= is no number"),
    (".SUBCKT a\nM$1 sg13_lv_nmos W=1u L=0.13u\n.ENDS a\n", "a device card without nets or model"),
    (".SUBCKT a\nC$1 A=1p\n.ENDS a\n", "a device card without nets or model"),
])
def test_garbled_netlist_fails(text, match):
    with pytest.raises(UdsliceError, match=match):
        peer.read_netlist(text, [Case("a", "nmos", {}, {})])


# DRC reports
def test_drc_counts_by_rule(tmp_path):
    (tmp_path / "peer_drc_main.lyrdb").write_text(report_database(["MIM.c", "MIM.c", "Rsil.b"]))
    (tmp_path / "peer_drc_more.lyrdb").write_text(report_database(["MIM.c"]))
    assert peer.read_drc(tmp_path) == {"MIM.c": 3, "Rsil.b": 1}


def test_drc_without_errors(tmp_path):
    (tmp_path / "peer_drc.lyrdb").write_text(report_database([]))
    assert peer.read_drc(tmp_path) == {}


@pytest.mark.parametrize("text, match", [
    (report_database(["MIM.c"], items=False), "no report-database with items"),
    (report_database(["MIM.c"]).replace("report-database", "rdb"), "no report-database with items"),
    (report_database(["MIM.c"])[:120], "peer_drc.lyrdb: "),
    ("not a report", "peer_drc.lyrdb: "),
    (report_database([""]), "an item names no rule"),
])
def test_garbled_drc_report_fails(tmp_path, text, match):
    (tmp_path / "peer_drc.lyrdb").write_text(text)
    with pytest.raises(UdsliceError, match=match):
        peer.read_drc(tmp_path)


@pytest.mark.parametrize("folder", ["empty", "absent"])
def test_missing_drc_report_fails(tmp_path, folder):
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / "drc.out").write_text("done\n")
    with pytest.raises(UdsliceError, match="wrote no report"):
        peer.read_drc(tmp_path / folder)


# Cut grids
def test_grid_of_even_array():
    centres = [(x, y) for x in (-0.41, 0.0, 0.41) for y in (-0.205, 0.205)]
    assert peer.grid(centres) == Grid(6, 3, 2, 0.41, 0.41)


def test_grid_of_uneven_array():
    found = peer.grid([(x, y) for x in (0.0, 0.41, 0.9) for y in (0.0, 0.34)])
    assert (found.count, found.columns, found.rows, found.pitch_y) == (6, 3, 2, 0.34)
    assert math.isnan(found.pitch_x)


def test_grid_of_one_column():
    assert peer.grid([(0.2, 0.0), (0.2, 0.5), (0.2, 1.0)]) == Grid(3, 1, 3, None, 0.5)
    assert peer.grid([(0.2, 0.3)]) == Grid(1, 1, 1, None, None)


# Drawn features
def test_features_of_via_array(own_layout):
    layout, cases = own_layout
    cuts, activ = peer.features(layout, cases["via2_c3r2"])
    pitch = rule("Vn.a") + rule("Vn.b")
    assert pitch == pytest.approx(0.41)
    assert cuts == {"Via2": Grid(6, 3, 2, 0.41, 0.41)}
    assert activ is None


def test_features_of_tie(own_layout):
    layout, cases = own_layout
    cuts, activ = peer.features(layout, cases["ptap1_r3c2"])
    assert activ == (0.9, 1.2)
    contacts = cuts["Cont"]
    assert (contacts.count, contacts.columns, contacts.rows) == (6, 2, 3)
    assert (contacts.pitch_x, contacts.pitch_y) == pytest.approx((rule("Cnt.a") + rule("Cnt.b"),) * 2)
    assert set(cuts) == {"Cont"}


def test_missing_cell_fails(own_layout):
    layout, _ = own_layout
    case = Case("absent", "nmos", {}, {})
    with pytest.raises(UdsliceError, match="the layout has no cell absent"):
        peer.features(layout, case)
    with pytest.raises(UdsliceError, match="the layout has no cell absent"):
        peer.xor_area(layout, layout, case)


@pytest.mark.parametrize("text", [None, "not a stream", "HEADER 600\n"])
def test_unreadable_gds_fails(tmp_path, text):
    path = tmp_path / "peer.gds"
    if text is not None:
        path.write_text(text)
    with pytest.raises(UdsliceError, match="peer.gds: "):
        peer.load(path)


# Tie text and marker
def test_ptap1_has_text_and_marker(own_layout):
    layout, _ = own_layout
    cell = layout.cell("ptap1_r3c2")
    activ = cell.bbox_per_layer(layout.find_layer(*LAYERS["Activ"]))
    (text,) = [shape.text for shape in cell.each_shape(layout.find_layer(*LAYERS["TEXT"])) if shape.is_text()]
    assert text.string == "sub!"
    assert activ.contains(db.Point(text.x, text.y))
    marker = cell.bbox_per_layer(layout.find_layer(*LAYERS["Substrate"]))
    assert not marker.empty() and marker & activ == activ


def test_ntap1_has_text_only(own_layout):
    layout, _ = own_layout
    cell = layout.cell("ntap1_r3c2")
    well = cell.bbox_per_layer(layout.find_layer(*LAYERS["NWell"]))
    (text,) = [shape.text for shape in cell.each_shape(layout.find_layer(*LAYERS["TEXT"])) if shape.is_text()]
    assert text.string == "well"
    assert well.contains(db.Point(text.x, text.y))
    assert cell.shapes(layout.find_layer(*LAYERS["Substrate"])).is_empty()


def test_transistor_has_no_tie(own_layout):
    layout, _ = own_layout
    cell = layout.cell("nmos_nf2")
    for name in ("TEXT", "Substrate"):
        assert cell.shapes(layout.find_layer(*LAYERS[name])).is_empty()


def test_cases_are_placed_apart(own_layout):
    layout, cases = own_layout
    placed = sorted((instance.dbbox().left, instance.dbbox(), layout.cell(instance.cell_index).name)
                    for instance in layout.cell("peer_own").each_inst())
    assert [name for _, _, name in placed] == list(cases)
    boxes = [box for _, box, _ in placed]
    assert all(right.left - left.right == pytest.approx(10.0) for left, right in zip(boxes, boxes[1:]))


def test_assemble_needs_one_top_cell(tmp_path):
    library = db.Layout()
    for name in ("first", "second"):
        library.create_cell(name).shapes(library.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    library.write(str(tmp_path / "twice.gds"))
    with pytest.raises(UdsliceError, match="holds 2 top cells; the cell of twice is one"):
        peer.assemble([Case("twice", "nmos", {}, {})], tmp_path, tmp_path / "out.gds", "peer_own")
    with pytest.raises(UdsliceError, match="absent.gds: no such GDS file"):
        peer.assemble([Case("absent", "nmos", {}, {})], tmp_path, tmp_path / "out.gds", "peer_own")


def test_assemble_keeps_size_of_finer_gds(tmp_path):
    source = db.Layout()
    source.dbu = 0.0005
    source.create_cell("fine").shapes(source.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 2))
    source.write(str(tmp_path / "fine.gds"))
    peer.assemble([Case("fine", "nmos", {}, {})], tmp_path, tmp_path / "out.gds", "peer_own")
    layout = peer.load(tmp_path / "out.gds")
    box = layout.cell("fine").dbbox()
    assert (box.width(), box.height()) == pytest.approx((1.0, 2.0))


# XOR of the drawing layers
def test_xor_area_by_hand(tmp_path):
    case = Case("nmos_a", "nmos", {}, {})
    drawn("nmos_a", 2.0).write(str(tmp_path / "own.gds"))
    own = peer.load(tmp_path / "own.gds")
    assert peer.xor_area(own, drawn("nmos_a", 1.0), case) == pytest.approx(1.0, abs=1e-6)
    assert peer.xor_area(drawn("nmos_a", 1.0), own, case) == pytest.approx(1.0, abs=1e-6)
    assert peer.xor_area(own, drawn("nmos_a", 2.0), case) == 0.0


def test_xor_area_aligns_body_corner():
    case = Case("nmos_a", "nmos", {}, {})
    shifted = drawn("nmos_a", 1.0, shift=(5.3, -2.15))
    assert peer.xor_area(drawn("nmos_a", 2.0), shifted, case) == pytest.approx(1.0, abs=1e-6)
    assert peer.xor_area(drawn("nmos_a", 1.0), shifted, case) == pytest.approx(0.0, abs=1e-6)


def test_xor_area_leaves_out_markers_and_pins():
    case = Case("ptap1_a", "ptap1", {}, {})
    marked = [(LAYERS["TEXT"], (0, 0, 3, 2)), (LAYERS["Substrate"], (-1, -1, 4, 3)), (LAYERS["Metal1.pin"], (0, 0, 1, 1))]
    assert peer.xor_area(drawn("ptap1_a", 2.0, extra=marked), drawn("ptap1_a", 1.0), case) == pytest.approx(1.0, abs=1e-6)

    # Count a layer that only one copy draws in full
    metal2 = [(LAYERS["Metal2"], (0, 0, 0.5, 0.5))]
    assert peer.xor_area(drawn("ptap1_a", 1.0), drawn("ptap1_a", 1.0, extra=metal2), case) == pytest.approx(0.25, abs=1e-6)


# Device figures by hand
def test_cmim_device_by_hand():
    device = primitives.cmim(width=6.0, length=8.0).device
    rim = 2 * 0.36
    assert rule("MIM.d") == 0.36
    assert (device["w"], device["l"]) == pytest.approx((8.0 + rim, 6.0 + rim))
    assert (device["w"], device["l"], device["area"], device["perimeter"]) == pytest.approx((8.72, 6.72, 58.5984, 30.88), abs=1e-9)

    # Swap width and length, so that w and l trade places while A and P stay
    swapped = primitives.cmim(width=8.0, length=6.0).device
    assert (swapped["w"], swapped["l"], swapped["area"], swapped["perimeter"]) == pytest.approx((6.72, 8.72, 58.5984, 30.88), abs=1e-9)


def test_cmim_card_matches_own_device():
    device = primitives.cmim(width=6.0, length=8.0).device
    own = Side([Device("cap_cmim", {"w": device["w"], "l": device["l"], "A": device["area"], "P": device["perimeter"]})], {})
    (card,) = peer.read_netlist(NETLIST, [Case("cmim_a", "cmim", {}, {})])["cmim_a"]
    assert peer.differences("cmim", own, Side([card], {})) == []

    # Compare against the swapped cell, so that the swap shows in w and l
    swapped = primitives.cmim(width=8.0, length=6.0).device
    other = Side([Device("cap_cmim", {"w": swapped["w"], "l": swapped["l"], "A": swapped["area"], "P": swapped["perimeter"]})], {})
    assert [line.split(":")[0] for line in peer.differences("cmim", other, Side([card], {}))] == ["w", "l"]


# Differences at each tolerance
FIGURES = [("nmos", "W", "W"), ("nmos", "L", "L"), ("pmos", "W", "W"), ("pmos", "L", "L"),
           ("rsil", "w", "w"), ("rsil", "l", "l"),
           ("cmim", "w", "w"), ("cmim", "l", "l"), ("cmim", "A", "A"), ("cmim", "P", "P"),
           ("ptap1", "A", "A"), ("ptap1", "P", "P"), ("ntap1", "A", "A"), ("ntap1", "P", "P"),
           ("ptap1", "activ", "tie extent"), ("ntap1", "activ", "tie extent"),
           ("ptap1", "pitch_x", "contact pitch"), ("ptap1", "pitch_y", "contact pitch"), ("ntap1", "pitch_y", "contact pitch"),
           ("via_array", "pitch_x", "cut pitch"), ("via_array", "pitch_y", "cut pitch")]


def test_tolerances():
    assert (peer.LENGTH_TOLERANCE, peer.AREA_TOLERANCE) == (0.0005, 0.0005)


@pytest.mark.parametrize("raised", ["own", "peer"])
@pytest.mark.parametrize("primitive, key, label", FIGURES)
def test_difference_just_inside_tolerance(primitive, key, label, raised):
    own, other = sides(primitive)
    assert peer.differences(primitive, own, other) == []
    if raised == "own":
        own = nudged(own, key, 0.0004)
    else:
        other = nudged(other, key, 0.0004)
    assert peer.differences(primitive, own, other) == []


@pytest.mark.parametrize("raised", ["own", "peer"])
@pytest.mark.parametrize("primitive, key, label", FIGURES)
def test_difference_just_past_tolerance(primitive, key, label, raised):
    own, other = sides(primitive)
    if raised == "own":
        own = nudged(own, key, 0.0006)
    else:
        other = nudged(other, key, 0.0006)
    (found,) = peer.differences(primitive, own, other)
    assert found.startswith(f"{label}: own "), found


@pytest.mark.parametrize("own_count, peer_count", [(2, 1), (1, 2)])
def test_device_count_differs(own_count, peer_count):
    found = peer.differences("nmos", Side(mos(own_count), {}), Side(mos(peer_count), {}))
    assert found == [f"device count: own {own_count}, peer {peer_count}"]


@pytest.mark.parametrize("own_devices, peer_devices, expected", [
    (mos(), [], "device kind: own sg13_lv_nmos, peer none"),
    ([], mos(), "device kind: own none, peer sg13_lv_nmos"),
    (mos(), mos(kind="sg13_lv_pmos"), "device kind: own sg13_lv_nmos, peer sg13_lv_pmos"),
    (mos(1), mos(1) + mos(1, kind="sg13_hv_nmos"), "device kind: own sg13_lv_nmos, peer sg13_hv_nmos, sg13_lv_nmos"),
])
def test_device_kind_differs(own_devices, peer_devices, expected):
    assert peer.differences("nmos", Side(own_devices, {}), Side(peer_devices, {})) == [expected]


@pytest.mark.parametrize("missing", ["own", "peer"])
def test_figure_missing_from_card(missing):
    own, other = Side(mos(), {}), Side([Device("sg13_lv_nmos", {"L": 0.13}), Device("sg13_lv_nmos", {"W": 1.0, "L": 0.13})], {})
    if missing == "own":
        own, other = other, own
    assert peer.differences("nmos", own, other) == ["W: missing from a device card"]


def test_unequal_widths_are_matched_in_order():
    own = Side([Device("sg13_lv_nmos", {"W": 1.0, "L": 0.13}), Device("sg13_lv_nmos", {"W": 0.5, "L": 0.13})], {})
    other = Side([Device("sg13_lv_nmos", {"W": 0.5, "L": 0.13}), Device("sg13_lv_nmos", {"W": 1.0, "L": 0.13})], {})
    assert peer.differences("nmos", own, other) == []
    assert peer.differences("nmos", own, Side(mos(), {})) == ["W: own 0.5, 1, peer 1, 1"]


def test_width_and_length_stay_paired():
    # The same W values and L values, but paired otherwise on each side
    own = Side([Device("sg13_lv_nmos", {"W": 1.0, "L": 0.13}), Device("sg13_lv_nmos", {"W": 0.5, "L": 0.2})], {})
    other = Side([Device("sg13_lv_nmos", {"W": 1.0, "L": 0.2}), Device("sg13_lv_nmos", {"W": 0.5, "L": 0.13})], {})
    assert peer.differences("nmos", own, other) == ["L: own 0.2, 0.13, peer 0.13, 0.2"]
    assert peer.differences("nmos", other, own) == ["L: own 0.13, 0.2, peer 0.2, 0.13"]


@pytest.mark.parametrize("own_layers, peer_layers, expected", [
    (("Via1",), ("Via1", "Via2"), "cut layer: own Via1, peer Via1, Via2"),
    (("Via1", "Via2"), ("Via1",), "cut layer: own Via1, Via2, peer Via1"),
    (("Via2",), ("Via1",), "cut layer: own Via2, peer Via1"),
    ((), ("Via1",), "cut layer: own none, peer Via1"),
    (("Via1",), (), "cut layer: own Via1, peer none"),
])
def test_cut_layer_differs(own_layers, peer_layers, expected):
    array = Grid(6, 3, 2, 0.41, 0.41)
    own, other = Side([], {layer: array for layer in own_layers}), Side([], {layer: array for layer in peer_layers})
    assert peer.differences("via_array", own, other) == [expected]


@pytest.mark.parametrize("own_grid, peer_grid, expected", [
    (Grid(6, 3, 2, 0.41, 0.41), Grid(6, 2, 3, 0.41, 0.41), "cut grid: own 3 by 2 (6 cuts), peer 2 by 3 (6 cuts)"),
    (Grid(6, 2, 3, 0.41, 0.41), Grid(6, 3, 2, 0.41, 0.41), "cut grid: own 2 by 3 (6 cuts), peer 3 by 2 (6 cuts)"),
    (Grid(5, 3, 2, 0.41, 0.41), Grid(6, 3, 2, 0.41, 0.41), "cut grid: own 3 by 2 (5 cuts), peer 3 by 2 (6 cuts)"),
    (Grid(6, 3, 2, 0.41, 0.41), Grid(5, 3, 2, 0.41, 0.41), "cut grid: own 3 by 2 (6 cuts), peer 3 by 2 (5 cuts)"),
    (Grid(6, 3, 2, math.nan, 0.41), Grid(6, 3, 2, math.nan, 0.41), "cut pitch: own uneven by 0.41, peer uneven by 0.41"),
    (Grid(2, 1, 2, None, 0.41), Grid(2, 1, 2, 0.41, 0.41), "cut pitch: own - by 0.41, peer 0.41 by 0.41"),
])
def test_cut_grid_differs(own_grid, peer_grid, expected):
    assert peer.differences("via_array", Side([], {"Via1": own_grid}), Side([], {"Via1": peer_grid})) == [expected]


@pytest.mark.parametrize("missing", ["own", "peer"])
def test_tie_without_contacts_or_activ(missing):
    own, other = sides("ptap1")
    bare = Side(own.devices, {}, None)
    own, other = (bare, other) if missing == "own" else (own, bare)
    found = peer.differences("ptap1", own, other)
    assert [line.split(":")[0] for line in found] == ["tie extent", "contact grid"]
    assert "none" in found[0] and "none" in found[1]


def test_swapped_tie_contacts_differ():
    own, other = sides("ptap1")
    own = dataclasses.replace(own, cuts={"Cont": Grid(6, 3, 2, 0.34, 0.34)})
    assert peer.differences("ptap1", own, other) == ["contact grid: own 3 by 2 (6 cuts), peer 2 by 3 (6 cuts)"]


# Verdicts
def test_judge_same():
    own, other = sides("nmos")
    assert peer.judge(Case("nmos_a", "nmos", {}, {}), own, other, 1.5, {}) == ("same", False, [])


def test_judge_differs():
    own, other = sides("nmos")
    verdict, failed, found = peer.judge(Case("nmos_a", "nmos", {}, {}), own, nudged(other, "W", 0.1), 1.5, {})
    assert (verdict, failed) == ("differs", True)
    assert found == ["W: own 1, 1, peer 1.1, 1.1"]


def test_judge_listed_miss():
    own, other = sides("nmos")
    verdict, failed, found = peer.judge(Case("nmos_a", "nmos", {}, {}), own, nudged(other, "W", 0.1), 1.5,
                                        {"nmos_a": "the peer draws wider fingers"})
    assert (verdict, failed, len(found)) == ("listed miss", False, 1)


def test_judge_stale_miss():
    own, other = sides("nmos")
    verdict, failed, found = peer.judge(Case("nmos_a", "nmos", {}, {}), own, other, 1.5, {"nmos_a": "the peer draws wider fingers"})
    assert (verdict, failed, found) == ("passes, but signoff/pending lists it as a miss", True, [])


def test_judge_empty_xor_fails():
    own, other = sides("nmos")
    verdict, failed, found = peer.judge(Case("nmos_a", "nmos", {}, {}), own, other, 0.0, {})
    assert (verdict, failed) == ("differs", True)
    assert found == ["XOR empty: the own cell draws the peer's geometry"]


def test_judge_caught():
    own, other = sides("ptap1")
    case = Case("ptap1_swapped", "ptap1", {}, {"rows": 2, "cols": 3}, "differ", "contact grid", "rows and cols swapped")
    own = dataclasses.replace(own, cuts={"Cont": Grid(6, 3, 2, 0.34, 0.34)})
    verdict, failed, found = peer.judge(case, own, other, 0.2, {})
    assert (verdict, failed) == ("caught", False)
    assert found[0].startswith("contact grid")


@pytest.mark.parametrize("cuts", [{"Cont": Grid(6, 2, 3, 0.36, 0.34)}, {"Cont": Grid(6, 2, 3, 0.34, 0.34)}])
def test_judge_not_caught(cuts):
    own, other = sides("ptap1")
    case = Case("ptap1_swapped", "ptap1", {}, {"rows": 2, "cols": 3}, "differ", "contact grid", "rows and cols swapped")
    verdict, failed, _ = peer.judge(case, dataclasses.replace(own, cuts=cuts), other, 0.2, {})
    assert (verdict, failed) == ("not caught: no difference in contact grid", True)


def test_real_differ_cases_are_caught(tmp_path):
    cases = [case for case in peer.read_cases(CASES) if case.expect == "differ"]
    shared = [Case(case.name, case.primitive, case.parameters, {}) for case in cases]
    layouts = []
    for side, drawn_cases in (("own", cases), ("shared", shared)):
        peer.write_own(drawn_cases, tmp_path / side)
        layouts.append(peer.load(peer.assemble(drawn_cases, tmp_path / side, tmp_path / f"{side}.gds", f"peer_{side}")))
    own_layout, shared_layout = layouts

    # Stand in for the peer with the own cell drawn from the shared parameters
    for case in cases:
        own = Side([], *peer.features(own_layout, case))
        other = Side([], *peer.features(shared_layout, case))
        xor = peer.xor_area(own_layout, shared_layout, case)
        assert xor > 0
        assert peer.judge(case, own, other, xor, {})[:2] == ("caught", False), case.name
        assert peer.xor_area(shared_layout, shared_layout, case) == 0.0


# Report text of one side
@pytest.mark.parametrize("primitive, side, expected", [
    ("nmos", Side(mos(), {}), "sg13_lv_nmos: 2 x W 1 L 0.13"),
    ("pmos", Side(mos(1, "sg13_lv_pmos", 0.9) + mos(1, "sg13_lv_pmos", 0.45), {}), "sg13_lv_pmos: 2 x W 0.45 L 0.13, W 0.9 L 0.13"),
    ("nmos", Side([], {}), "no device"),
    ("rsil", Side([Device("rsil", {"w": 0.8, "l": 2.0})], {}), "rsil: w 0.8 l 2"),
    ("cmim", Side([Device("cap_cmim", {"w": 8.72, "l": 6.72, "A": 58.5984, "P": 30.88})], {}), "cap_cmim: w 8.72 l 6.72 A 58.5984 P 30.88"),
    ("ptap1", Side([Device("ptap1", {"A": 1.08, "P": 4.2})], {"Cont": Grid(6, 2, 3, 0.34, 0.34)}, (0.9, 1.2)),
     "ptap1: A 1.08 P 4.2, Activ 0.9 by 1.2, Cont 2 by 3"),
    ("ntap1", Side([Device("ntap1", {"A": 1.2})], {}, None), "ntap1: A 1.2 P nan, Activ none"),
    ("via_array", Side([], {"Via2": Grid(6, 3, 2, 0.41, 0.41)}), "Via2 3 by 2 at 0.41 by 0.41"),
    ("via_array", Side([], {"Via1": Grid(3, 3, 1, math.nan, None)}), "Via1 3 by 1 at uneven by -"),
    ("via_array", Side([], {}), "none"),
])
def test_describe(primitive, side, expected):
    assert peer.describe(primitive, side) == expected


def test_describe_transistor_without_width():
    side = Side([Device("sg13_lv_nmos", {"L": 0.13})], {})
    assert peer.describe("nmos", side).startswith("sg13_lv_nmos: 1 x ")


# Peer environment
def fake_python(tmp_path, body):
    """A script standing in for the peer's Python, with the given shell body."""
    path = tmp_path / "bin" / "python"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


def test_missing_peer_fails(tmp_path):
    with pytest.raises(UdsliceError, match="the peer's Python .* is missing"):
        peer.write_peer([Case("rsil_a", "rsil", {"width": 0.8, "length": 2.0}, {})], tmp_path / "peer", tmp_path / "absent")


def test_failed_peer_run_fails(tmp_path):
    python = fake_python(tmp_path, "echo 'No module named ihp' >&2\nexit 1")
    with pytest.raises(UdsliceError, match="peer cells exited with 1:\nNo module named ihp"):
        peer.write_peer([Case("rsil_a", "rsil", {"width": 0.8, "length": 2.0}, {})], tmp_path / "peer", python)


def test_peer_run_without_cells_fails(tmp_path):
    python = fake_python(tmp_path, "exit 0")
    with pytest.raises(UdsliceError, match="the peer wrote no cell for rsil_a"):
        peer.write_peer([Case("rsil_a", "rsil", {"width": 0.8, "length": 2.0}, {})], tmp_path / "peer", python)


def test_earlier_run_cannot_stand_in(tmp_path):
    # Leave cells and reports of an earlier run, then let the peer write nothing
    for folder in ("peer", "own"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "rsil_a.gds").write_text("earlier run")
        (tmp_path / folder / "drc_full.lyrdb").write_text(report_database([]))
    case = Case("rsil_a", "rsil", {"width": 0.8, "length": 2.0}, {})
    with pytest.raises(UdsliceError, match="the peer wrote no cell for rsil_a"):
        peer.write_peer([case], tmp_path / "peer", fake_python(tmp_path, "exit 0"))
    peer.write_own([case], tmp_path / "own")
    assert sorted(path.name for path in (tmp_path / "own").iterdir()) == ["rsil_a.gds"]
    assert peer.load(tmp_path / "own" / "rsil_a.gds").cell("rsil_a") is not None


def test_peer_job_maps_rsil(tmp_path):
    python = fake_python(tmp_path, 'cp "$2" "$3/job_seen.json"; touch "$3/rsil_a.gds"')
    peer.write_peer([Case("rsil_a", "rsil", {"width": 0.8, "length": 2.0}, {})], tmp_path / "peer", python)
    job = json.loads((tmp_path / "peer" / "job_seen.json").read_text())
    assert job == [{"name": "rsil_a", "primitive": "rsil", "parameters": {"dx": 0.8, "dy": 2.0}}]


# Command's exit status
@pytest.mark.parametrize("verdict, failed, rules, status", [
    ("same", False, {}, 0),
    ("listed miss", False, {}, 0),
    ("differs", True, {}, 1),
    ("same", False, {"Rsil.e": 1}, 1),
])
def test_command_fails_on_a_case_or_drc_error(tmp_path, monkeypatch, verdict, failed, rules, status):
    from udslice import __main__ as command

    case = Case("rsil_a", "rsil", {"width": 0.8, "length": 2.0}, {})
    outcome = peer.Outcome(case, "rsil: w 0.8 l 2", "rsil: w 0.8 l 2", 1.0, [], verdict, failed)
    monkeypatch.setattr(peer, "run", lambda *arguments: ([outcome], [case], rules, 1.0))
    assert command.main(["peer", "--out", str(tmp_path), "--report", str(tmp_path / "peer.md")]) == status
    assert (tmp_path / "peer.md").read_text().startswith("# Primitive comparison with the ihp-gdsfactory peer")
