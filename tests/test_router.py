# Channel router cases

import importlib.util
import pathlib
import subprocess
import xml.etree.ElementTree as ElementTree

import pytest

from udslice import connectivity, router
from udslice.errors import UdsliceError
from udslice.geometry import Part, write_gds

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests/cases/router").glob("*.toml"))
PENDING = ROOT / "signoff/pending"
KIT_DRC = pathlib.Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc")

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


def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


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
        assert key not in pending_rows()
    elif result.misses:
        assert key in pending_rows(), f"{case.name} misses {', '.join(result.misses)} and has no row {key} in signoff/pending"
        pytest.xfail(f"listed miss: {case.name} misses {', '.join(result.misses)}")
    else:
        assert key not in pending_rows(), f"{key} is listed, and every net of {case.name} is routed"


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


def kit_drc(part, folder):
    """Markers of the kit's back-end and extra rules on one part, run as signoff's drc runs them."""
    if not (KIT_DRC / "ihp-sg13g2.drc").is_file():
        pytest.fail(f"the kit's DRC deck is missing under {KIT_DRC}")
    gds = write_gds([part], folder / f"{part.name}.gds")
    counts = {}
    for name, deck, mode in (("back", KIT_DRC / "ihp-sg13g2.drc", ["-rd", "no_feol=true"]),
                             ("extra", KIT_DRC / "rule_decks/sg13g2_maximal.drc", [])):
        report = folder / f"{name}.lyrdb"
        command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                   "-rd", f"topcell={part.name}", "-rd", f"top_cell={part.name}", "-rd", "thr=1", "-rd", "threads=1",
                   "-rd", "run_mode=flat", "-rd", "log=/dev/null", "-rd", "no_recommended=false", *mode]
        subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        if not report.is_file():
            pytest.fail(f"the kit's {name} deck wrote no report")
        for item in ElementTree.parse(report).getroot().iter("item"):
            category = item.findtext("category").strip("'")
            counts[category] = counts.get(category, 0) + 1
    return counts


# The kit's DRC deck on every routed case and random channel, placed side by side in one cell
def test_routed_cases_pass_kit_drc(tmp_path):
    top = Part("routed")
    offset = 0.0
    for case in [router.read_case(path) for path in CASES] + [random_case(seed) for seed in range(20)]:
        result = router.route(case)
        for layer, shape in router.draw(result).shapes:
            top.add(layer, shape.moved(dx=offset))
        offset += case.channel.x1 - case.channel.x0 + 4.8
    counts = kit_drc(top, tmp_path)
    print(f"kit DRC on {len(CASES)} cases and 20 random channels: {counts or 'no marker'}")
    assert counts == {}


def test_kit_drc_run_can_fail(tmp_path):
    # Plant two Metal2 wires 0.1 um apart in the same run as above
    part = Part("routed")
    part.rect("Metal2", 0, 0, 0.2, 2.0)
    part.rect("Metal2", 0.3, 0, 0.5, 2.0)
    counts = kit_drc(part, tmp_path)
    print(f"kit DRC on two wires 0.1 um apart: {counts}")
    assert "M2.b" in counts


def test_unknown_case_is_refused(tmp_path):
    with pytest.raises(UdsliceError, match="nothing.toml: no such case file"):
        router.read_case(tmp_path / "nothing.toml")
