# col_sense constraints between their grid points

import concurrent.futures

import pytest

from latch_decks import (CELL, DAMAGES, PENDING, PERCENT, PICOSECONDS, arc, cell_group, garbled, greater_of, library,
                         ramp_wave, row_at, run_transients, table, trial_corners, width_row, window)
from udslice.characteriser import latch, liberty, measure
from udslice.characteriser.engine import full_ramp
from udslice.pending import read_pending

CORNERS = ("tt", "ss")

# Points of a tall column's read, (RBL slew, SAE slew) in ns, tried beside the midpoints of every grid
FIXED = ((0.4, 0.05), (0.4, 0.1), (0.8, 0.05), (0.8, 0.1))

# Trial times in s. The first edge starts at LEAD, SETTLE is the time beyond both ramps as in the characteriser, and
# a pulse trial moves RBL at PRESET_SLEW ns, GAP after SAE has closed on the old level.
LEAD = 0.1e-9
SETTLE = 0.5e-9
PRESET_SLEW = 0.1
GAP = 0.1e-9

# Transients in a deck; each deck holds one starting level of Q
DECK = 48


def midpoints(index):
    return [round((low + high) / 2, 6) for low, high in zip(index[:-1], index[1:])]


# Liberty tables of the constraints and of the reference delays, in ns
def liberty_tables(text):
    """{(kind, rising): (RBL slews, SAE slews, rows)} for setup and hold of each RBL edge, (SAE slews, widths) of the
    least SAE pulse, and {(kind, rising): (slews, loads, rows)} of the delays from RBL ("setup") and from SAE
    ("pulse") to Q, which signoff's arcs check holds to ngspice."""
    group = cell_group(text)
    tables = {}
    for kind in ("setup", "hold"):
        timing = arc(group, "RBL", "SAE", f"{kind}_falling")
        for rising, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            tables[kind, rising] = liberty.table(table(timing, name))
    tables["pulse"] = width_row(table(arc(group, "SAE", "SAE", "min_pulse_width"), "rise_constraint"))
    delays = {}
    for kind, related, timing_type in (("setup", "RBL", "combinational"), ("pulse", "SAE", "rising_edge")):
        timing = arc(group, "Q", related, timing_type)
        for rising, name in ((True, "cell_rise"), (False, "cell_fall")):
            delays[kind, rising] = liberty.table(table(timing, name))
    return tables, delays


def points(tables):
    """The (RBL slew, SAE slew) pairs between the grid points of every setup and hold table, with FIXED, and the SAE
    slews between the points of the pulse table."""
    pairs = set(FIXED)
    for key in (key for key in tables if key != "pulse"):
        index_1, index_2, _ = tables[key]
        pairs |= {(data, enable) for data in midpoints(index_1) for enable in midpoints(index_2)}
    return sorted(pairs), midpoints(tables["pulse"][0])


def expected(tables, kind, rising, data, enable):
    """The table's value in ns at the point, interpolated bilinearly as OpenSTA does."""
    if kind == "pulse":
        return row_at(*tables["pulse"], enable)
    return measure.interpolate(*tables[kind, rising], data, enable)


# Trials, each (old level of Q, RBL wave, SAE wave, the time the delay runs from, end)
def offset_trial(rising, data, enable, offset, vdd):
    """RBL moves offset s after SAE's fall, both between their 50% points. SAE falls late enough for RBL to move
    half of both ramps and SETTLE ahead of it, as the characteriser's trials allow."""
    span = (full_ramp(data) + full_ramp(enable)) / 2 + SETTLE
    closing = LEAD + full_ramp(data) / 2 + span
    moving = closing + offset
    if moving - full_ramp(data) / 2 < LEAD - 1e-15:
        raise ValueError(f"RBL at {offset * 1e12:.1f} ps from SAE starts before the trial does")
    old = 1 - int(rising)
    end = closing + span + full_ramp(data) / 2 + SETTLE
    return old, ramp_wave(old, [(moving, rising)], vdd, data), ramp_wave(1, [(closing, False)], vdd, enable), moving, end


def pulse_trial(rising, enable, width, vdd):
    """SAE closes on the old level, RBL moves to the new one, and SAE opens for width s at the given slew."""
    closing = LEAD + full_ramp(enable) / 2
    moving = closing + full_ramp(enable) / 2 + GAP + full_ramp(PRESET_SLEW) / 2
    opening = moving + full_ramp(PRESET_SLEW) / 2 + GAP + full_ramp(enable) / 2
    longest = full_ramp(enable) + SETTLE
    old = 1 - int(rising)
    sae = ramp_wave(1, [(closing, False)], vdd, enable, (opening, width))
    end = opening + longest + full_ramp(enable) / 2 + SETTLE
    return old, ramp_wave(old, [(moving, rising)], vdd, PRESET_SLEW), sae, opening, end


def reference(delays, kind, rising, slew):
    """The Liberty's delay in s from RBL ("setup") or SAE ("pulse") to Q at the slew and the constraint tables' load,
    the reference of the push-out criterion."""
    return measure.interpolate(*delays[kind, rising], slew, latch.CONSTRAINT_LOAD) * 1e-9


# Window decks of one corner
def corner_jobs(corner, folder, tables):
    """The decks of one corner as functions that run them; together they return {key: (trial, (time, output))},
    where a key is (kind, rising, RBL slew, SAE slew, 0 at the low end or 1 at the high end)."""
    vdd = corner.vdd
    pairs, pulses = points(tables)
    trials = []
    for data, enable in pairs:
        for rising in (True, False):
            for kind in ("setup", "hold"):
                for end, value in enumerate(window(expected(tables, kind, rising, data, enable))):
                    offset = -value if kind == "setup" else value
                    trials.append(((kind, rising, data, enable, end), offset_trial(rising, data, enable, offset, vdd)))
    for enable in pulses:
        for rising in (True, False):
            for end, value in enumerate(window(expected(tables, "pulse", None, None, enable))):
                trials.append((("pulse", rising, None, enable, end), pulse_trial(rising, enable, value, vdd)))
    decks = []
    for old in (0, 1):
        chosen = sorted((entry for entry in trials if entry[1][0] == old), key=lambda entry: entry[1][4])
        decks += [chosen[start:start + DECK] for start in range(0, len(chosen), DECK)]

    def run(number, chosen):
        title = f"{CELL} {corner.name} constraints between grid points, deck {number}"
        waves = run_transients(corner, folder / f"deck{number}", title, chosen[0][1][0], latch.CONSTRAINT_LOAD,
                               [(rbl, sae, end) for _, (_, rbl, sae, _, end) in chosen])
        return {key: (trial, wave) for (key, trial), wave in zip(chosen, waves)}

    return [lambda number=number, chosen=chosen: run(number, chosen) for number, chosen in enumerate(decks)]


def decide(found, delays, vdd):
    """{case: (passes at the low end, passes at the high end)} from the runs of one corner, {key: (trial, (time,
    output))}; the pulse cases are kept for each level."""
    outcomes = {}
    for key, ((old, _, _, start, end), (time, output)) in found.items():
        kind, rising, data, enable, side = key
        if kind == "hold":
            passed = latch.hold_passes(time, output, vdd, old, 0.0, end)
        else:
            delay = reference(delays, kind, rising, data if kind == "setup" else enable)
            passed = latch.setup_passes(time, output, vdd, rising, start, delay, end)
        outcomes.setdefault((kind, rising, data, enable), [None, None])[side] = passed
    return {case: tuple(ends) for case, ends in outcomes.items()}


@pytest.fixture(scope="module")
def between(tmp_path_factory):
    """Tables and window outcomes of both corners, the decks run two at a time."""
    corners = trial_corners(CORNERS)
    tables, jobs = {}, []
    base = tmp_path_factory.mktemp("constraint_grid")
    for name in CORNERS:
        tables[name] = liberty_tables(library(name))
        jobs += [(name, job) for job in corner_jobs(corners[name], base / name, tables[name][0])]

    # Check that every corner has the grid of tt, from which the cases are taken
    for name in CORNERS:
        assert points(tables[name][0]) == points(tables["tt"][0]), f"the {name} Liberty's constraint grid differs from tt's"
    found = {name: {} for name in CORNERS}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        for (name, _), runs in zip(jobs, pool.map(lambda job: job[1](), jobs)):
            found[name].update(runs)
    return {name: (tables[name][0], decide(found[name], tables[name][1], corners[name].vdd)) for name in CORNERS}


def cases():
    """Every case of the committed Liberty, (corner, kind, rising, RBL slew, SAE slew), from the tt tables."""
    pairs, pulses = points(liberty_tables(library("tt"))[0])
    found = [(corner, kind, rising, data, enable) for corner in CORNERS for kind in ("setup", "hold")
             for rising in (True, False) for data, enable in pairs]
    return found + [(corner, "pulse", None, None, enable) for corner in CORNERS for enable in pulses]


def listed_key(kind, rising):
    """The key of a table's row on the pending list."""
    edge = "" if kind == "pulse" else f"_{'rising' if rising else 'falling'}"
    return f"request:between:col_sense_{kind}{edge}"


def outcome_of(found, kind, rising, data, enable):
    """(passes at the low end, passes at the high end) of one case; the Liberty gives the greater pulse width of the
    two levels."""
    if kind == "pulse":
        return greater_of([found["pulse", level, None, enable] for level in (True, False)])
    return found[kind, rising, data, enable]


def within(outcome):
    return outcome[1] and not outcome[0]


# Hold each constraint between grid points within the tolerance of the table interpolated there, or list the table
@pytest.mark.parametrize("corner, kind, rising, data, enable", cases())
def test_constraint_between_grid_points(between, corner, kind, rising, data, enable):
    tables, found = between[corner]
    figure = expected(tables, kind, rising, data, enable)
    low, high = window(figure)
    outcome = outcome_of(found, kind, rising, data, enable)
    if kind == "pulse":
        what = f"least SAE pulse at SAE {enable:g} ns"
    else:
        what = f"{kind} of RBL {'rising' if rising else 'falling'} at RBL {data:g} ns and SAE {enable:g} ns"
    print(f"{what} at {corner}: {'passes' if outcome[0] else 'fails'} at {low * 1e12:.1f} ps and "
          f"{'passes' if outcome[1] else 'fails'} at {high * 1e12:.1f} ps (Liberty {figure * 1000:.1f} ps)")
    if within(outcome):
        return
    side = "over" if not outcome[1] else "under"
    key = listed_key(kind, rising)
    assert key in read_pending(PENDING), (f"{what} at {corner} is more than {PERCENT:g}% or {PICOSECONDS:g} ps {side} the "
                                   f"Liberty, and signoff/pending has no row {key}")
    pytest.xfail(f"listed miss: {what} at {corner} is {side} the Liberty by more than {PERCENT:g}% or "
                 f"{PICOSECONDS:g} ps")


# Remove a table's row from the pending list once every case of it is within the tolerance
@pytest.mark.parametrize("kind, rising", [("setup", True), ("setup", False), ("hold", True), ("hold", False),
                                          ("pulse", None)])
def test_listed_table_still_misses(between, kind, rising):
    key = listed_key(kind, rising)
    if key not in read_pending(PENDING):
        return
    mine = [case for case in cases() if case[1:3] == (kind, rising)]
    missed = [case for case in mine if not within(outcome_of(between[case[0]][1], *case[1:]))]
    assert missed, f"{key} is listed, and every case of its table is within {PERCENT:g}% or {PICOSECONDS:g} ps"


# The helpers themselves, without ngspice
def test_points_take_midpoints_and_the_fixed_points():
    tables = {(kind, rising): ([0.01, 0.1, 1.6], [0.01, 0.1], [[0, 0]] * 3) for kind in ("setup", "hold")
              for rising in (True, False)}
    tables["pulse"] = ([0.01, 0.1, 0.4], [0.2, 0.3, 0.5])
    pairs, pulses = points(tables)
    assert set(pairs) == {(0.055, 0.055), (0.85, 0.055)} | set(FIXED) and len(pairs) == len(set(pairs))
    assert pulses == [0.055, 0.25]


def test_points_join_unequal_grids():
    tables = {(kind, rising): ([0.01, 0.1], [0.01, 0.1], [[0, 0]] * 2) for kind in ("setup", "hold")
              for rising in (True, False)}
    tables["hold", False] = ([0.01, 0.2], [0.01, 0.1], [[0, 0]] * 2)
    tables["pulse"] = ([0.01, 0.1], [0.2, 0.3])
    pairs, _ = points(tables)
    assert {(0.055, 0.055), (0.105, 0.055)} <= set(pairs)


def test_expected_interpolates_between_points():
    tables = {("setup", True): ([0.1, 0.3], [0.01, 0.11], [[0.10, 0.20], [0.30, 0.60]]),
              "pulse": ([0.01, 0.11], [0.2, 0.4])}
    assert expected(tables, "setup", True, 0.2, 0.06) == pytest.approx((0.10 + 0.20 + 0.30 + 0.60) / 4)
    assert expected(tables, "setup", True, 0.1, 0.11) == pytest.approx(0.20)
    assert expected(tables, "pulse", None, None, 0.06) == pytest.approx(0.3)


def test_row_at_extrapolates_straight_at_both_ends():
    assert row_at([0.01, 0.11], [0.2, 0.4], 0.06) == pytest.approx(0.3)
    assert row_at([0.01, 0.11], [0.2, 0.4], 0.21) == pytest.approx(0.6)
    assert row_at([0.01, 0.11], [0.2, 0.4], 0.0) == pytest.approx(0.18)


def test_offset_trial_places_the_edges():
    _, rbl, sae, moving, end = offset_trial(True, 0.4, 0.1, -0.2e-9, 1.2)
    closing = LEAD + full_ramp(0.4) / 2 + (full_ramp(0.4) + full_ramp(0.1)) / 2 + SETTLE
    assert moving == pytest.approx(closing - 0.2e-9)
    assert end > closing + full_ramp(0.4)
    span = (full_ramp(0.4) + full_ramp(0.1)) / 2 + SETTLE
    offset_trial(True, 0.4, 0.1, -span, 1.2)
    with pytest.raises(ValueError, match="starts before"):
        offset_trial(True, 0.4, 0.1, -span - 1e-12, 1.2)


def test_reference_reads_the_delay_table():
    delays = {("setup", True): ([0.1, 0.3], [0.0005, 0.006], [[0.10, 0.20], [0.30, 0.40]])}
    assert reference(delays, "setup", True, 0.2) == pytest.approx(0.20e-9)
    with pytest.raises(KeyError):
        reference(delays, "pulse", True, 0.2)


def test_listed_key_names_the_table():
    assert listed_key("setup", False) == "request:between:col_sense_setup_falling"
    assert listed_key("pulse", None) == "request:between:col_sense_pulse"


@pytest.mark.parametrize("outcome, inside", [((False, True), True), ((True, True), False), ((False, False), False),
                                              ((True, False), False)])
def test_within_needs_a_fail_below_and_a_pass_above(outcome, inside):
    assert within(outcome) == inside


def test_liberty_tables_of_the_committed_library():
    tables, delays = liberty_tables(library("tt"))
    assert set(tables) == {("setup", True), ("setup", False), ("hold", True), ("hold", False), "pulse"}
    assert set(delays) == {(kind, rising) for kind in ("setup", "pulse") for rising in (True, False)}
    pairs, pulses = points(tables)
    assert set(FIXED) <= set(pairs) and pulses


@pytest.mark.parametrize("old, new, cause", DAMAGES + [("setup_falling", "setup_rising", "0 setup_falling"),
                                                     ("fall_constraint", "fall_transition", "0 fall_constraint")])
def test_liberty_tables_refuse_a_damaged_library(old, new, cause):
    with pytest.raises(measure.MeasureError, match=cause):
        liberty_tables(library("tt").replace(old, new))


def test_liberty_tables_refuse_a_garbled_table():
    with pytest.raises(Exception, match="not a list of numbers"):
        liberty_tables(garbled(library("tt"), "hold_falling"))
