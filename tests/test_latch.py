# Latch characterisation

import pathlib

import numpy
import pytest

from udslice.characteriser import latch, liberty, measure, spice, verilog
from udslice.characteriser.latch import CONSTRAINT_DATA_SLEWS, CONSTRAINT_ENABLE_SLEWS, DELAY_LOADS, DELAY_SLEWS
from udslice.errors import UdsliceError
from udslice.slices.col_sense import ColSense

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT = spice.Corner("tt", "tt", 1.2, 25.0)
VDD = 1.2
PORTS = "VDD VSS VDDQ RBL PCH_N SAE Q"
BODY = "X0 saeb SAE VSS VSS sg13_lv_nmos w=0.4u l=0.13u"

# Output inverter of a cell whose storage loop runs through the inner net q2
INVERTER = "X1 Q q2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u\nX2 Q q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u"

# Liberty and netlist of the second simulation
LIBRARY = ROOT / "lib" / "udslice_tt.lib"
NETLIST = ROOT / "build" / "extracted" / "udslice_col_sense.spice"


# Build netlists, cells and measured runs
def netlist(tmp_path, ports=PORTS, body=f"{BODY}\n{INVERTER}"):
    path = tmp_path / "udslice_col_sense.spice"
    path.write_text(f"* udslice_col_sense\n.subckt udslice_col_sense {ports}\n{body}\n.ends\n")
    return path


@pytest.fixture
def cell(tmp_path):
    return latch.describe("udslice_col_sense", netlist(tmp_path))


@pytest.fixture
def plain(tmp_path, monkeypatch):
    """col_sense as a latch that declares no complement, whose output alone sets its state."""
    monkeypatch.setattr(ColSense, "latch", {"Q": {"enable": "SAE", "data": "RBL"}})
    return latch.describe("udslice_col_sense", netlist(tmp_path, body=BODY))


def child(group, name, argument=None):
    return next(item for item in group["groups"]
                if item["name"] == name and (argument is None or item["args"][:1] == [argument]))


def children(group, name):
    return [item for item in group["groups"] if item["name"] == name]


def static(cell, power=1e-3):
    return {latch.state_key(cell, state): power for state in latch.latch_states(cell)}


def timing_results(cell):
    """Planned edges of every grid point with delays in ns that name the point, so that a misplaced value shows."""
    found = {}
    for k, slew in enumerate(DELAY_SLEWS):
        rows = []
        for j, load in enumerate(DELAY_LOADS):
            plan, _ = latch.sequence_plan(cell, slew, load, j == 0)
            entries = []
            for number, edge in enumerate(plan):
                entry = dict(edge, energy=2e-12, duration=1e-9, capacitance=(1 + number) * 1e-15)
                if edge["moved"]:
                    offset = 0.5 if edge["pin"] == "SAE" else 0.0
                    offset += 0.25 if edge["after"]["Q"] else 0.0
                    entry["delay"] = (offset + k / 10 + j / 100) * 1e-9
                    entry["transition"] = (0.05 + offset + k / 10 + j / 100) * 1e-9
                entries.append(entry)
            rows.append(entries)
        found[slew] = rows
    return found


def constraint_results(setup=0.1, hold=-0.05):
    """Setup and hold results, whose values name their grid point."""
    return {(kind, rising, data, enable): base + k / 10 + j / 100 + (0.001 if rising else 0.0)
            for kind, base in (("setup", setup), ("hold", hold)) for rising in (True, False)
            for k, data in enumerate(CONSTRAINT_DATA_SLEWS) for j, enable in enumerate(CONSTRAINT_ENABLE_SLEWS)}


def pulse_results(rise=0.12, fall=0.1):
    return {(rising, slew): (rise if rising else fall) + k for k, slew in enumerate(CONSTRAINT_ENABLE_SLEWS)
            for rising in (True, False)}


def leakage_pairs(cell):
    """Leakage of every state: the precharge current where the precharge is on and the data pin low."""
    return [(state, 1e-4 if not state["PCH_N"] and not state["RBL"] else 1e-10 * (1 + index))
            for index, state in enumerate(latch.latch_states(cell))]


def precharge_results(off=0.02e-9):
    """Precharge runs at every slew: the rise at slew k and load j takes 0.1 (k + 1) + 0.01 j ns, the turn-off off."""
    return {slew: {"rise": [((0.1 * (k + 1) + 0.01 * j) * 1e-9, 0.05e-9 * (j + 1)) for j in range(len(DELAY_LOADS))],
                   "off": (off * (k + 1), 0.03e-9)} for k, slew in enumerate(DELAY_SLEWS)}


def library_text(cell, pulse=None, setup_hold=None, off=0.02e-9):
    figures = static(cell)
    arcs = latch.arc_tables(cell, timing_results(cell), figures)
    pins = latch.pin_tables(cell, timing_results(cell), figures)
    constraints = latch.constraint_tables(cell, setup_hold or constraint_results(), pulse or pulse_results())
    precharge = latch.precharge_tables(cell, precharge_results(off))
    return (liberty.header("udslice_tt", TT, "python -m udslice", latches=True)
            + liberty.latch_cell(cell, arcs, pins, constraints, leakage_pairs(cell), precharge, VDD) + "}\n")


def col_sense_group(text):
    return child(liberty.read(text), "cell", "udslice_col_sense")


# Describe col_sense from its netlist
def test_col_sense_description(cell):
    assert (cell.output, cell.enable, cell.data, cell.precharge) == ("Q", "SAE", "RBL", "PCH_N")
    assert cell.inputs == ["RBL", "PCH_N", "SAE"]
    assert cell.supplies == ["VDD", "VDDQ"]
    assert cell.area == pytest.approx(ColSense().area)


@pytest.mark.parametrize("attribute, value, cause", [
    ("latch", {}, "one output, not 0"),
    ("latch", {"Q": {"enable": "SAE", "data": "RBL"}, "QB": {"enable": "SAE", "data": "RBL"}}, "one output, not 2"),
    ("latch", {"Q": {"enable": "CLK", "data": "RBL"}}, "enable pin CLK"),
    ("latch", {"Q": {"data": "RBL"}}, "enable pin None"),
    ("latch", {"Q": {"enable": "SAE", "data": "VDDQ"}}, "data pin VDDQ"),
    ("precharge", {}, "precharge pin None"),
    ("precharge", {"RBL": "PCH"}, "precharge pin PCH"),
])
def test_describe_bad_latch_fails(tmp_path, monkeypatch, attribute, value, cause):
    monkeypatch.setattr(ColSense, attribute, value)
    with pytest.raises(UdsliceError, match=cause):
        latch.describe("udslice_col_sense", netlist(tmp_path))


def test_describe_port_without_role_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ColSense, "latch", {"Q": {"enable": "SAE", "data": "PCH_N"}})
    monkeypatch.setattr(ColSense, "precharge", {"PCH_N": "RBL"})
    assert latch.describe("udslice_col_sense", netlist(tmp_path)).data == "PCH_N"
    monkeypatch.setattr(ColSense, "precharge", {"PCH_N": "SAE"})
    with pytest.raises(UdsliceError, match="RBL have no role"):
        latch.describe("udslice_col_sense", netlist(tmp_path))


def test_describe_missing_netlist_fails(tmp_path):
    with pytest.raises(UdsliceError, match="udslice_col_sense.spice"):
        latch.describe("udslice_col_sense", tmp_path / "udslice_col_sense.spice")


def test_describe_reads_complement(cell, plain):
    assert plain.complement is None
    assert cell.complement == "q2"
    assert (cell.output, cell.enable, cell.data) == ("Q", "SAE", "RBL")


@pytest.mark.parametrize("complement, cause", [
    ("Q", "complement Q is a port"),
    ("q", "complement q is a port"),
    ("SAE", "complement SAE is a port"),
    ("VDD", "complement VDD is a port"),
    ("q3", "complement q3 is no net"),
    ("X1", "complement X1 is no net"),
])
def test_describe_bad_complement_fails(tmp_path, monkeypatch, complement, cause):
    monkeypatch.setattr(ColSense, "latch", {"Q": {"enable": "SAE", "data": "RBL", "complement": complement}})
    with pytest.raises(UdsliceError, match=cause):
        latch.describe("udslice_col_sense", netlist(tmp_path))


# Plan the timing sequence
def test_sequence_moves_output_on_planned_edges(cell):
    plan, stop = latch.sequence_plan(cell, 0.1, 0.006, False)
    moves = [(edge["pin"], edge["rising"], edge["moved"], edge["after"]["Q"]) for edge in plan]
    assert moves == [("RBL", True, True, 1), ("SAE", False, False, 1), ("RBL", False, False, 1), ("SAE", True, True, 0),
                     ("SAE", False, False, 0), ("RBL", True, False, 0), ("SAE", True, True, 1), ("RBL", False, True, 0)]
    assert all(first["end"] == second["start"] for first, second in zip(plan, plan[1:]))
    assert stop == pytest.approx(plan[-1]["end"])
    assert all(edge["end"] - edge["start"] > 0.4e-9 + 60e3 * 0.006e-12 for edge in plan if edge["moved"])


def test_quiet_sequence_holds_precharge_edges_with_data_high(cell):
    plan, _ = latch.sequence_plan(cell, 0.1, 0.0005, True)
    precharge = [edge for edge in plan if edge["pin"] == "PCH_N"]
    assert [edge["rising"] for edge in precharge] == [False, True]
    assert all(edge["before"]["RBL"] == 1 for edge in precharge)
    quiet_rise = [edge for edge in plan if edge["pin"] == "SAE" and edge["rising"] and not edge["moved"]]
    assert len(quiet_rise) == 1 and quiet_rise[0]["before"]["RBL"] == quiet_rise[0]["before"]["Q"]
    assert all(edge["before"]["PCH_N"] for edge in plan if edge["pin"] == "RBL")


def test_latch_states(cell):
    found = latch.latch_states(cell)
    assert len(found) == 12
    assert all(state["Q"] == state["RBL"] for state in found if state["SAE"])


# Shape the trial waveforms
@pytest.mark.parametrize("width", [0.2e-9, 0.1667e-9])
def test_long_pulse_reaches_rail(width):
    levels, times = latch.pulse_wave(0.1, 1e-9, width)
    assert levels == [0, 0, 1, 1, 0]
    assert (times[1] + times[2]) / 2 == pytest.approx(1e-9)
    assert (times[3] + times[4]) / 2 == pytest.approx(1e-9 + width)


def test_short_pulse_peaks_where_ramps_meet():
    full = latch.full_ramp(0.1)
    levels, times = latch.pulse_wave(0.1, 1e-9, full / 2)
    assert levels == [0, 0, pytest.approx(0.75), 0]
    assert times[2] == pytest.approx(1e-9 + full / 4)
    assert numpy.diff(times).min() > 0


def test_offset_plan_places_data_edge():
    closing, moving, stop = latch.offset_plan(0.1, 0.01, -0.2e-9)
    assert moving == pytest.approx(closing - 0.2e-9)
    span = latch._span(0.1, 0.01)
    assert closing - span - latch.full_ramp(0.1) / 2 == pytest.approx(latch.START)
    assert stop == pytest.approx(closing + span + latch.full_ramp(0.1) / 2 + latch.SETTLE)


@pytest.mark.parametrize("slew", CONSTRAINT_ENABLE_SLEWS)
def test_pulse_plan_rises_at_start_with_full_width(slew):
    full = latch.full_ramp(slew)
    middle, longest, stop = latch.pulse_plan(slew)
    print(f"slew {slew:g} ns: middle {middle * 1e9:.4g} ns, longest {longest * 1e9:.4g} ns, stop {stop * 1e9:.4g} ns")

    # Shape the longest trial as the search drives it
    levels, times = latch.pulse_wave(slew, middle, longest)
    assert levels == [0, 0, 1, 1, 0]

    # Check the rise leaves the low rail at START
    assert times[1] == pytest.approx(latch.START)
    assert middle == pytest.approx(latch.START + full / 2)

    # Check the width covers the ramp and the settling time
    assert longest == pytest.approx(full + latch.SETTLE)
    assert times[3] - times[1] == pytest.approx(longest)

    # Check the stop leaves time to settle after the fall, within rounding
    assert stop - times[4] >= latch.SETTLE * (1 - 1e-9)


# Decide setup and pulse width from one transient
def simple_edge(rising, crossing, end=2e-9):
    time = numpy.linspace(0, end, 4001)
    levels = [0, VDD] if rising else [VDD, 0]
    return time, numpy.interp(time, [crossing - 10e-12, crossing + 10e-12], levels)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("passes_criterion", [latch.setup_passes, latch.pulse_passes])
@pytest.mark.parametrize("excess, passes", [(-0.1e-12, True), (0.1e-12, False)])
def test_push_out_just_past_limit(rising, passes_criterion, excess, passes):
    reference, moved_at = 100e-12, 0.5e-9
    time, output = simple_edge(rising, moved_at + reference * (1 + latch.PUSH_OUT) + excess)
    assert passes_criterion(time, output, VDD, rising, moved_at, reference, 2e-9) is passes


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("away, passes", [(0.0999, True), (0.1001, False)])
def test_end_level_just_past_limit(rising, away, passes):
    time, output = simple_edge(rising, 0.6e-9)
    output = output - away * VDD if rising else output + away * VDD
    output[0] = 0.0 if rising else VDD
    assert latch.setup_passes(time, output, VDD, rising, 0.5e-9, 100e-12, 2e-9) is passes


@pytest.mark.parametrize("rising", [True, False])
def test_setup_without_crossing_fails(rising):
    time = numpy.linspace(0, 2e-9, 101)
    output = numpy.full_like(time, 0.0 if rising else VDD)
    assert not latch.setup_passes(time, output, VDD, rising, 0.5e-9, 100e-12, 2e-9)


def test_late_crossing_counts_after_a_glitch():
    time, output = simple_edge(True, 0.55e-9)
    output = numpy.where((time > 0.58e-9) & (time < 0.7e-9), 0.0, output)
    assert not latch.setup_passes(time, output, VDD, True, 0.5e-9, 100e-12, 2e-9)


# Decide hold from one transient
@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("glitch, passes", [(0.0999, True), (0.1001, False)])
def test_hold_glitch_just_past_limit(level, glitch, passes):
    time = numpy.linspace(0, 2e-9, 2001)
    bump = glitch * VDD * numpy.interp(time, [0.9e-9, 1e-9, 1.1e-9], [0, 1, 0])
    output = level * VDD + (-bump if level else bump)
    assert latch.hold_passes(time, output, VDD, level, 0.0, 2e-9) is passes


def test_hold_glitch_outside_window_is_not_seen():
    time = numpy.linspace(0, 2e-9, 2001)
    output = numpy.where(time > 1.5e-9, VDD, 0.0)
    assert latch.hold_passes(time, output, VDD, 0, 0.0, 1.4e-9)


def test_hold_window_without_samples_fails():
    with pytest.raises(measure.MeasureError, match="no samples"):
        latch.hold_passes([0.0, 1e-9], [0.0, 0.0], VDD, 0, 2e-9, 3e-9)


# Take the reference delay from the far edge
def test_reference_delay():
    time, output = simple_edge(True, 0.6e-9)
    assert latch._reference(time, output, VDD, True, 0.5e-9, 1.0e-9, 0.1e-9, "far") == pytest.approx(0.1e-9)


@pytest.mark.parametrize("crossing", [0.9501e-9, None])
def test_reference_after_enable_closes_fails(crossing):
    time, output = simple_edge(True, crossing or 0.6e-9)
    if crossing is None:
        output = numpy.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="far: the output does not settle before the enable closes"):
        latch._reference(time, output, VDD, True, 0.5e-9, 1.0e-9, 0.1e-9, "far")


# Search a monotonic model
@pytest.mark.parametrize("edge", [-0.77, 0.0, 0.3137, 0.999])
def test_bisect_closes_on_edge(edge):
    calls = []

    def decide(trials):
        calls.append(len(trials))
        return [value >= edge for _, value in trials]

    found, = latch.bisect([latch.Search("model", -1.0, 1.0)], decide, rounds=8)
    assert edge <= found <= edge + 2.0 / 2 ** 8
    assert calls == [2] + [1] * 8


def test_bisect_keeps_searches_apart():
    edges = [0.25, -0.5]
    searches = [latch.Search("first", -1.0, 1.0), latch.Search("second", -2.0, 2.0)]
    found = latch.bisect(searches, lambda trials: [value >= edges[index] for index, value in trials], rounds=10)
    assert edges[0] <= found[0] <= edges[0] + 2.0 / 2 ** 10
    assert edges[1] <= found[1] <= edges[1] + 4.0 / 2 ** 10


@pytest.mark.parametrize("edge, cause", [(-1.5, "-1000 ps passes and 1000 ps passes"), (1.5, "-1000 ps fails and 1000 ps fails")])
def test_bisect_unbracketed_fails(edge, cause):
    with pytest.raises(UdsliceError, match=f"model: the edge is not bracketed: {cause}"):
        latch.bisect([latch.Search("model", -1e-9, 1e-9)], lambda trials: [value >= edge * 1e-9 for _, value in trials])


@pytest.mark.parametrize("shortage", [1, 2])
def test_bisect_short_outcomes_fail(shortage):
    state = {"call": 0}

    def decide(trials):
        state["call"] += 1
        outcomes = [value >= 0 for _, value in trials]
        return outcomes[:-1] if state["call"] == shortage else outcomes

    with pytest.raises(UdsliceError, match="outcomes for"):
        latch.bisect([latch.Search("model", -1.0, 1.0)], decide)


# Build tables from the measurements
def test_arc_tables_land_on_grid(cell):
    tables = latch.arc_tables(cell, timing_results(cell), static(cell))
    for k, j in ((0, 0), (3, 2), (6, 4), (2, 3)):
        point = k / 10 + j / 100
        assert tables["SAE"]["cell_rise"][k, j] == pytest.approx(0.75 + point)
        assert tables["SAE"]["cell_fall"][k, j] == pytest.approx(0.5 + point)
        assert tables["RBL"]["cell_rise"][k, j] == pytest.approx(0.25 + point)
        assert tables["RBL"]["fall_transition"][k, j] == pytest.approx(0.05 + point)
        assert tables["RBL"]["rise_power"][k, j] == pytest.approx(1.0)


def test_arc_tables_missing_slew_fails(cell):
    runs = timing_results(cell)
    del runs[DELAY_SLEWS[3]]
    with pytest.raises(UdsliceError, match="no timing runs at slew 0.2 ns"):
        latch.arc_tables(cell, runs, static(cell))


def test_arc_tables_missing_edge_fails(cell):
    runs = timing_results(cell)
    runs[0.1][2] = [edge for edge in runs[0.1][2] if not (edge["pin"] == "SAE" and edge["moved"] and edge["after"]["Q"])]
    with pytest.raises(UdsliceError, match="0 runs of SAE moving Q up"):
        latch.arc_tables(cell, runs, static(cell))


def test_net_energy_without_state_fails(cell):
    edge = timing_results(cell)[0.1][0][0]
    figures = static(cell)
    del figures[latch.state_key(cell, edge["after"])]
    with pytest.raises(UdsliceError, match="no leakage of state"):
        latch.net_energy(cell, edge, figures)


def test_pin_tables(cell):
    figures = latch.pin_tables(cell, timing_results(cell), static(cell))
    plan, _ = latch.sequence_plan(cell, 0.1, DELAY_LOADS[0], True)
    numbers = {pin: [1 + number for number, edge in enumerate(plan) if edge["pin"] == pin and edge["rising"]]
               for pin in cell.inputs}
    for pin in cell.inputs:
        assert figures[pin]["rise_capacitance"] == pytest.approx(numpy.mean(numbers[pin]) * 1e-3)
        assert len(figures[pin]["rise_hidden"]) == len(DELAY_SLEWS)
        assert figures[pin]["fall_hidden"][0] == pytest.approx(1.0)


def test_constraint_tables_land_on_grid(cell):
    tables = latch.constraint_tables(cell, constraint_results(), pulse_results())
    assert tables["setup", True][2, 1] == pytest.approx(0.1 + 0.2 + 0.01 + 0.001)
    assert tables["hold", False][0, 2] == pytest.approx(-0.05 + 0.02)
    assert tables["setup", True].shape == (len(CONSTRAINT_DATA_SLEWS), len(CONSTRAINT_ENABLE_SLEWS))
    assert list(tables["pulse"]) == pytest.approx([0.12 + k for k in range(len(CONSTRAINT_ENABLE_SLEWS))])


@pytest.mark.parametrize("rise, fall", [(0.12, 0.1), (0.1, 0.12)])
def test_pulse_width_takes_greater_level(cell, rise, fall):
    tables = latch.constraint_tables(cell, constraint_results(), pulse_results(rise, fall))
    assert tables["pulse"][0] == pytest.approx(0.12)


def test_constraint_tables_missing_entry_fails(cell):
    results = constraint_results()
    del results["hold", False, 1.6, 0.1]
    with pytest.raises(UdsliceError, match="no hold at slews 1.6 and 0.1 ns"):
        latch.constraint_tables(cell, results, pulse_results())


def test_constraint_tables_missing_pulse_level_fails(cell):
    results = pulse_results()
    del results[False, 0.1]
    with pytest.raises(UdsliceError, match="no pulse width of both levels at slew 0.1 ns"):
        latch.constraint_tables(cell, constraint_results(), results)


# Write Liberty and read it back
def test_latch_liberty_groups(cell):
    group = col_sense_group(library_text(cell))
    state, = children(group, "latch")
    assert state["args"] == ["IQ", "IQN"] and state["attrs"] == {"enable": "SAE", "data_in": "RBL"}
    pins = {pin["args"][0]: pin for pin in children(group, "pin")}
    assert list(pins) == ["RBL", "PCH_N", "SAE", "Q"]
    assert pins["Q"]["attrs"]["function"] == "IQ"
    assert pins["SAE"]["attrs"]["clock"] == "true" and "clock" not in pins["RBL"]["attrs"]
    kinds = {(timing["attrs"]["related_pin"], timing["attrs"]["timing_type"]) for timing in children(pins["Q"], "timing")}
    assert kinds == {("RBL", "combinational"), ("SAE", "rising_edge")}
    assert {timing["attrs"]["timing_type"] for timing in children(pins["RBL"], "timing")} == {
        "setup_falling", "hold_falling", "three_state_enable", "three_state_disable"}
    assert pins["RBL"]["attrs"]["direction"] == "inout" and pins["RBL"]["attrs"]["three_state"] == "PCH_N"
    assert "function" not in pins["RBL"]["attrs"]
    assert all(pins[name]["attrs"]["direction"] == "input" for name in ("PCH_N", "SAE"))
    width, = children(pins["SAE"], "timing")
    assert width["attrs"]["timing_type"] == "min_pulse_width" and width["attrs"]["related_pin"] == "SAE"
    assert not children(pins["PCH_N"], "timing")
    data_arc = next(timing for timing in children(pins["Q"], "timing") if timing["attrs"]["related_pin"] == "RBL")
    assert data_arc["attrs"]["timing_sense"] == "positive_unate"


def test_latch_liberty_tables_fit_indices(cell):
    group = col_sense_group(library_text(cell))
    count = 0
    for pin in children(group, "pin"):
        for holder in children(pin, "timing") + children(pin, "internal_power"):
            for table in holder["groups"]:
                if "index_2" in table["attrs"]:
                    index_1, index_2, rows = liberty.table(table)
                else:
                    index_1 = liberty.numbers(table["attrs"]["index_1"][0][0])
                    rows, = [[liberty.numbers(row) for row in table["attrs"]["values"][0]]]
                    assert len(rows) == 1 and len(rows[0]) == len(index_1)
                count += 1
    assert count == 8 + 4 + 4 + 1 + 6 + 4


def test_latch_liberty_values(cell):
    group = col_sense_group(library_text(cell))
    rbl = child(group, "pin", "RBL")
    setup = next(timing for timing in children(rbl, "timing") if timing["attrs"]["timing_type"] == "setup_falling")
    index_1, index_2, rows = liberty.table(child(setup, "rise_constraint"))
    assert (index_1, index_2) == (list(CONSTRAINT_DATA_SLEWS), list(CONSTRAINT_ENABLE_SLEWS))
    assert rows[2][1] == pytest.approx(0.311)
    delay = child(next(timing for timing in children(child(group, "pin", "Q"), "timing")
                       if timing["attrs"]["related_pin"] == "SAE"), "cell_rise")
    index_1, index_2, rows = liberty.table(delay)
    assert (index_1, index_2) == (list(DELAY_SLEWS), list(DELAY_LOADS))
    assert rows[3][2] == pytest.approx(0.75 + 0.3 + 0.02)
    assert float(rbl["attrs"]["rise_capacitance"]) > 0


def test_latch_liberty_leakage(cell):
    # Leave the three states of contention out, and give their current in a comment
    text = library_text(cell)
    group = col_sense_group(text)
    states = {item["attrs"]["when"]: float(item["attrs"]["value"]) for item in children(group, "leakage_power")}
    assert len(states) == 9
    assert not [state for state in states if "!RBL" in state and "!PCH_N" in state]
    quiet = [power * 1e12 for state, power in leakage_pairs(cell) if not latch.contention(cell, state)]
    assert float(group["attrs"]["cell_leakage_power"]) == pytest.approx(numpy.mean(quiet), rel=1e-5)
    assert f"PCH_N low while RBL is held low: {1e-4 / VDD * 1e6:.4g} to {1e-4 / VDD * 1e6:.4g} uA of contention" in text


def test_latch_liberty_precharge_arcs(cell):
    rbl = child(col_sense_group(library_text(cell)), "pin", "RBL")
    arcs = {timing["attrs"]["timing_type"]: timing for timing in children(rbl, "timing")}
    enable, disable = arcs["three_state_enable"], arcs["three_state_disable"]
    assert enable["attrs"]["related_pin"] == disable["attrs"]["related_pin"] == "PCH_N"
    assert (enable["attrs"]["timing_sense"], disable["attrs"]["timing_sense"]) == ("negative_unate", "positive_unate")
    index_1, index_2, rows = liberty.table(child(enable, "cell_rise"))
    assert (index_1, index_2) == (list(DELAY_SLEWS), list(DELAY_LOADS)) and rows[2][3] == pytest.approx(0.33)
    assert [group["name"] for group in enable["groups"]] == ["cell_rise", "rise_transition"]
    assert [group["name"] for group in disable["groups"]] == ["cell_fall", "fall_transition"]
    assert liberty.numbers(child(disable, "cell_fall")["attrs"]["values"][0][0]) == pytest.approx([0.02 * (k + 1) for k in range(7)])


def test_latch_liberty_without_precharge_tables_fails(cell):
    figures = static(cell)
    with pytest.raises(UdsliceError, match="RBL is three-state, and no precharge tables were given"):
        liberty.latch_cell(cell, latch.arc_tables(cell, timing_results(cell), figures), latch.pin_tables(cell, timing_results(cell), figures),
                           latch.constraint_tables(cell, constraint_results(), pulse_results()), leakage_pairs(cell), None, VDD)


def test_latch_liberty_energy_conditions(cell):
    group = col_sense_group(library_text(cell))
    conditions = {pin: [power["attrs"].get("when") for power in children(child(group, "pin", pin), "internal_power")]
                  for pin in ("RBL", "PCH_N", "SAE")}
    assert conditions == {"RBL": ["PCH_N&!SAE"], "PCH_N": ["RBL"], "SAE": [None]}
    output = {power["attrs"]["related_pin"]: power["attrs"].get("when")
              for power in children(child(group, "pin", "Q"), "internal_power")}
    assert output == {"RBL": "PCH_N", "SAE": None}


def test_latch_without_state_free_of_contention_fails(cell):
    with pytest.raises(UdsliceError, match="no leakage state without contention"):
        liberty.latch_cell(cell, {}, {}, {}, [(state, 1e-9) for state in latch.latch_states(cell) if latch.contention(cell, state)])


def test_header_holds_latch_templates_only_when_asked():
    plain = liberty.header("udslice_tt", TT, "python -m udslice")
    assert plain == liberty.header("udslice_tt", TT, "python -m udslice", latches=False)
    assert "latch_delay" not in plain and "constraint_" not in plain
    library = liberty.read(liberty.header("udslice_tt", TT, "python -m udslice", latches=True) + "}\n")
    templates = {group["args"][0]: group for group in library["groups"] if group["name"].endswith("_template")}
    assert {liberty.DELAY, liberty.ENERGY, liberty.PASSIVE, liberty.CONSTRAINT, liberty.WIDTH} <= set(templates)
    assert templates[liberty.CONSTRAINT]["attrs"]["variable_1"] == "constrained_pin_transition"
    assert templates[liberty.CONSTRAINT]["attrs"]["variable_2"] == "related_pin_transition"


# Write the Verilog latch
PORT_LIST = ColSense().netlist().ports


def test_latch_module(cell):
    text = verilog.latch_module(col_sense_group(library_text(cell)), PORT_LIST, "udslice_tt.lib")
    lines = text.splitlines()
    assert "    always @(SAE or RBL)" in lines and "            IQ <= RBL;" in lines and "    assign Q = IQ;" in lines
    assert "        (RBL => Q) = (0.4700, 0.2200);" in lines
    assert "        (SAE => Q) = (0.9700, 0.7200);" in lines
    assert "        $setuphold(negedge SAE, RBL, 0.2110, 0.0610);" in lines
    assert "        $width(posedge SAE, 1.1200);" in lines
    assert "    output Q" in lines and "    inout VDDQ," in lines
    assert "    inout RBL," in lines and "    assign RBL = PCH_N ? 1'bz : 1'b1;" in lines
    assert "        (PCH_N => RBL) = (0.3200, 0.0600);" in lines


def test_latch_module_clamps_a_negative_turn_off(cell):
    text = verilog.latch_module(col_sense_group(library_text(cell, off=-0.02e-9)), PORT_LIST, "udslice_tt.lib")
    assert "        (PCH_N => RBL) = (0.3200, 0.0000);" in text.splitlines()


@pytest.mark.parametrize("rising_first", [True, False])
def test_latch_module_takes_greater_constraint(cell, rising_first):
    results = constraint_results()
    for key in results:
        kind, rising, _, _ = key
        results[key] = (0.3 if rising == rising_first else 0.2) * (1 if kind == "setup" else -1)
    text = verilog.latch_module(col_sense_group(library_text(cell, setup_hold=results)), PORT_LIST, "udslice_tt.lib")
    assert "        $setuphold(negedge SAE, RBL, 0.3000, -0.2000);" in text.splitlines()


def test_latch_module_without_latch_group_fails(cell):
    group = col_sense_group(library_text(cell))
    group["groups"] = [item for item in group["groups"] if item["name"] != "latch"]
    with pytest.raises(UdsliceError, match="0 latch groups"):
        verilog.latch_module(group, PORT_LIST, "udslice_tt.lib")


@pytest.mark.parametrize("kind, cause", [("setup_falling", "0 setup_falling arcs"),
                                         ("three_state_disable", "0 three_state_disable arcs of RBL")])
def test_latch_module_without_arc_fails(cell, kind, cause):
    group = col_sense_group(library_text(cell))
    rbl = child(group, "pin", "RBL")
    rbl["groups"] = [item for item in rbl["groups"] if item["attrs"].get("timing_type") != kind]
    with pytest.raises(UdsliceError, match=cause):
        verilog.latch_module(group, PORT_LIST, "udslice_tt.lib")


def test_latch_module_missing_pin_fails(cell):
    with pytest.raises(UdsliceError, match="no pin EXTRA"):
        verilog.latch_module(col_sense_group(library_text(cell)), PORT_LIST + ["EXTRA"], "udslice_tt.lib")


def test_value_at_missing_point_fails(cell):
    group = col_sense_group(library_text(cell))
    timing = next(item for item in children(child(group, "pin", "Q"), "timing") if item["attrs"]["related_pin"] == "SAE")
    with pytest.raises(UdsliceError, match="no point at 0.3 and 0.006"):
        verilog.value_at(child(timing, "cell_rise"), 0.3, 0.006)
    width = child(child(child(group, "pin", "SAE"), "timing"), "rise_constraint")
    assert verilog.value_at(width, 0.1) == pytest.approx(1.12)
    with pytest.raises(UdsliceError, match="no index value 0.3"):
        verilog.value_at(width, 0.3)


# Measure the sequence from waves
def sequence_waves(cell, plan, stop, disturb=None, share=0.2):
    """Ideal waves of a planned sequence: inputs as planned, the output switching 50 ps after each moving edge."""
    time = numpy.linspace(0, stop, 20001)
    waves = {"time": time}
    for pin in cell.inputs:
        edges = [(edge["start"], edge["rising"]) for edge in plan if edge["pin"] == pin]
        levels, times = latch._wave(plan[0]["before"][pin], edges, 0.1)
        waves[f"v({pin.lower()}_0)"] = numpy.interp(time, times + [stop], list(numpy.array(levels) * VDD) + [levels[-1] * VDD])
        waves[f"i(v{pin.lower()}_0)"] = numpy.zeros_like(time)
    levels, times = [plan[0]["before"]["Q"]], [0.0]
    for edge in plan:
        if edge["moved"]:
            middle = edge["start"] + latch.full_ramp(0.1) / 2 + 50e-12
            levels += [1 - edge["after"]["Q"], edge["after"]["Q"]]
            times += [middle - 10e-12, middle + 10e-12]
    output = numpy.interp(time, times + [stop], [level * VDD for level in levels] + [levels[-1] * VDD])
    if disturb is not None:
        output = output + share * VDD * (numpy.abs(time - disturb) < 20e-12) * (1 if output[0] < VDD / 2 else -1)
    waves["v(q_0)"] = output
    for supply in cell.supplies:
        waves[f"i(v{supply.lower()}_0)"] = numpy.full_like(time, -1e-6)
    return waves


def test_measure_sequence(cell):
    plan, stop = latch.sequence_plan(cell, 0.1, 0.006, False)
    found = latch.measure_sequence(cell, VDD, sequence_waves(cell, plan, stop), plan, 0.006)
    moved = [entry for entry in found if entry["moved"]]
    assert [entry["delay"] for entry in moved] == pytest.approx([50e-12] * 4, abs=0.05e-12)
    assert all(entry["transition"] == pytest.approx(12e-12, abs=0.05e-12) for entry in moved)
    first = found[0]
    drawn = 2 * 1e-6 * VDD * (first["end"] - first["start"])
    assert first["energy"] == pytest.approx(drawn - 0.006e-12 * VDD ** 2)
    assert found[1]["energy"] == pytest.approx(2 * 1e-6 * VDD * (found[1]["end"] - found[1]["start"]))


@pytest.mark.parametrize("share", [0.1001, 0.2])
def test_quiet_edge_that_moves_output_fails(cell, share):
    plan, stop = latch.sequence_plan(cell, 0.1, 0.006, False)
    quiet = plan[2]
    waves = sequence_waves(cell, plan, stop, disturb=(quiet["start"] + quiet["end"]) / 2, share=share)
    with pytest.raises(measure.MeasureError, match=f"RBL falling .* moved Q by {share * VDD:.3g} V, where it should hold"):
        latch.measure_sequence(cell, VDD, waves, plan, 0.006)


def test_quiet_edge_within_limit_passes(cell):
    plan, stop = latch.sequence_plan(cell, 0.1, 0.006, False)
    quiet = plan[2]
    waves = sequence_waves(cell, plan, stop, disturb=(quiet["start"] + quiet["end"]) / 2, share=0.0999)
    assert len(latch.measure_sequence(cell, VDD, waves, plan, 0.006)) == len(plan)


def test_unsettled_output_fails(cell):
    plan, stop = latch.sequence_plan(cell, 0.1, 0.006, False)
    waves = sequence_waves(cell, plan, stop)
    waves["v(q_0)"] = numpy.where(waves["time"] > plan[-1]["end"] - 20e-12, 0.1, waves["v(q_0)"])
    with pytest.raises(measure.MeasureError, match="has not settled"):
        latch.measure_sequence(cell, VDD, waves, plan, 0.006)


# Read the leakage run
def leakage_printout(cell, levels=None, garble=None):
    lines = []
    for index, state in enumerate(latch.latch_states(cell)):
        lines += [f"i(vvdd_{index}) = -1.000000e-10", f"i(vvddq_{index}) = -2.000000e-11"]
        level = (levels or {}).get(index, state["Q"] * VDD)
        lines.append(f"v(q_{index}) = {level:.6e}")
    if garble is not None:
        lines[garble] = lines[garble].replace("e-10", "e-1x")
    return "\n".join(f'echo "{line}"' for line in lines)


def test_leakage_of_every_state(cell, kit, ngspice, tmp_path):
    ngspice(leakage_printout(cell))
    found = latch.leakage(cell, TT, tmp_path / "run")
    assert len(found) == 12
    assert all(power == pytest.approx(1.2e-10 * VDD) for _, power in found)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert ".nodeset v(q_1)=1.2" in deck and "clq_0" not in deck


@pytest.mark.parametrize("index, level", [(0, 0.1001 * VDD), (1, 0.8999 * VDD)])
def test_leakage_state_that_does_not_hold_fails(cell, kit, ngspice, tmp_path, index, level):
    ngspice(leakage_printout(cell, levels={index: level}))
    with pytest.raises(measure.MeasureError, match=f"Q is at {level:.3g} V .* does not hold"):
        latch.leakage(cell, TT, tmp_path / "run")


@pytest.mark.parametrize("index, level", [(0, 0.0999 * VDD), (1, 0.9001 * VDD)])
def test_leakage_state_just_inside_holds(cell, kit, ngspice, tmp_path, index, level):
    ngspice(leakage_printout(cell, levels={index: level}))
    assert len(latch.leakage(cell, TT, tmp_path / "run")) == 12


def test_leakage_garbled_value_fails(cell, kit, ngspice, tmp_path):
    ngspice(leakage_printout(cell, garble=0))
    with pytest.raises(measure.MeasureError, match="garbled value"):
        latch.leakage(cell, TT, tmp_path / "run")


# Steer the stored level of every instance at the operating point
def pulse_deck(cell, ngspice, folder):
    """The deck of one pulse transient with Q low in instance 0 and high in instance 1, run by a fake ngspice."""
    saved = latch._saved(cell, 2)
    ngspice(f"printf '{' '.join(['time'] + saved)}\\n0 {' '.join(['0'] * len(saved))}\\n' > waves0.txt")
    hold = {pin: latch._pwl([level], [0.0], VDD) for pin, level in (("RBL", 1), ("PCH_N", 1), ("SAE", 0))}
    latch._run_trials(cell, TT, "pulse", 2, [([hold, hold], 1e-9)], folder, None, ic={0: 0, 1: 1})
    return (folder / "deck.sp").read_text()


def test_pulse_deck_sets_q_and_complement(cell, kit, ngspice, tmp_path):
    lines = [line for line in pulse_deck(cell, ngspice, tmp_path / "run").splitlines() if line.startswith(".ic")]
    print(f"pulse deck: {lines}")
    assert lines == [".ic v(q_0)=0 v(x0.q2)=1.2 v(q_1)=1.2 v(x1.q2)=0"]


def test_leakage_deck_sets_q_and_complement(cell, kit, ngspice, tmp_path):
    ngspice(leakage_printout(cell))
    assert len(latch.leakage(cell, TT, tmp_path / "run")) == 12
    lines = [line for line in (tmp_path / "run" / "deck.sp").read_text().splitlines() if line.startswith(".nodeset")]
    print(f"leakage deck: {len(lines)} nodesets, the first {lines[0]!r}")

    # Check each state's nodeset puts q2 on the rail opposite Q
    levels = [(state["Q"] * VDD, (1 - state["Q"]) * VDD) for state in latch.latch_states(cell)]
    expected = [f".nodeset v(q_{index})={spice.number(q)} v(x{index}.q2)={spice.number(q2)}" for index, (q, q2) in enumerate(levels)]
    assert lines == expected
    assert ".nodeset v(q_1)=1.2 v(x1.q2)=0" in lines


def test_decks_without_complement_set_q_only(plain, kit, ngspice, tmp_path):
    deck = pulse_deck(plain, ngspice, tmp_path / "pulse")
    assert ".ic v(q_0)=0 v(q_1)=1.2\n" in deck

    # Run the leakage deck of the same cell
    ngspice(leakage_printout(plain))
    latch.leakage(plain, TT, tmp_path / "leakage")
    leak = (tmp_path / "leakage" / "deck.sp").read_text()
    print(f"decks without a complement: {deck.count('.ic')} .ic line, {leak.count('.nodeset')} nodesets")
    assert ".nodeset v(q_0)=0\n" in leak and ".nodeset v(q_1)=1.2\n" in leak
    assert "x0." not in deck and "x0." not in leak and "q2" not in deck + leak


@pytest.mark.parametrize("text, cause", [("time v(rbl_0)\n0 0\n", "1 waveforms where 9 were saved"),
                                         ("time v(rbl_0)\n0 abc\n", "not a number")])
def test_timing_with_garbled_waves_fails(cell, kit, ngspice, tmp_path, text, cause):
    body = "; ".join(f"printf '{text}' > waves{number}.txt" for number in range(len(DELAY_LOADS)))
    ngspice(body.replace("\n", "\\n"))
    with pytest.raises(measure.MeasureError, match=f"udslice_col_sense tt latch slew 0.1 ns load 0.0005 pF: .*{cause}"):
        latch.timing(cell, TT, 0.1, tmp_path / "run")


def test_setup_hold_deck_hints_its_operating_point(cell, kit, ngspice, tmp_path):
    ngspice('echo "Circuit: col_sense"')
    with pytest.raises(measure.MeasureError):
        latch.setup_hold(cell, TT, tmp_path / "run")
    lines = [line for line in (tmp_path / "run" / "deck.sp").read_text().splitlines() if line.startswith((".nodeset", ".ic"))]
    print(f"setup and hold deck: {lines}")
    assert lines == [".nodeset v(q_0)=0 v(x0.q2)=1.2"]


def test_pulse_deck_sets_no_hint_beside_its_ic(cell, kit, ngspice, tmp_path):
    deck = pulse_deck(cell, ngspice, tmp_path / "run")
    assert ".nodeset" not in deck


def test_search_run_with_missing_waves_fails(cell, kit, ngspice, tmp_path):
    ngspice('echo "Circuit: col_sense"')
    with pytest.raises(measure.MeasureError, match="no simulation output"):
        latch.setup_hold(cell, TT, tmp_path / "run")


# Second simulation of a setup from the Liberty, on the real netlist at tt
@pytest.fixture
def simulate(plain_deck):
    """Run a deck of col_sense at tt with trapezoidal steps of at most 1 ps, apart from the characteriser's settings."""
    supplies = f"vvdd VDD 0 {VDD}\nvvddq VDDQ 0 {VDD}\nvpch PCH_N 0 {VDD}"
    return lambda folder, body, control: plain_deck(folder, "col_sense second simulation", NETLIST, supplies, body, control)


def test_setup_from_liberty_captures_and_short_one_does_not(tmp_path, simulate):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extracted first"
    library = liberty.read(LIBRARY.read_text())
    found = [group for group in library["groups"] if group["name"] == "cell" and group["args"][0] == "udslice_col_sense"]
    assert found, f"{LIBRARY} holds no col_sense: run make commit-models first"
    setup = next(timing for timing in children(child(found[0], "pin", "RBL"), "timing")
                 if timing["attrs"]["timing_type"] == "setup_falling")
    slew = 0.1
    value = verilog.value_at(child(setup, "rise_constraint"), slew, slew)
    full = slew / 0.6
    closing = 1.0
    order = spice.ports(NETLIST.read_text(), "udslice_col_sense")

    # Close SAE at 1 ns in both instances, and raise RBL that setup, then 70% of it, before
    body = f"vsae SAE 0 pwl(0 {VDD} {closing - full / 2}n {VDD} {closing + full / 2}n 0)\n"
    for index, share in enumerate((1.0, 0.7)):
        middle = closing - share * value
        nodes = {"VSS": "0", "RBL": f"RBL{index}", "Q": f"Q{index}"}
        body += (f"vrbl{index} RBL{index} 0 pwl(0 0 {middle - full / 2}n 0 {middle + full / 2}n {VDD})\n"
                 f"x{index} {' '.join(nodes.get(port, port) for port in order)} udslice_col_sense\ncq{index} Q{index} 0 0.5f\n")
    control = "tran 1p 3n 0 1p\nlet held0 = v(Q0)[length(v(Q0)) - 1]\nlet held1 = v(Q1)[length(v(Q1)) - 1]\nprint held0 held1"
    values = simulate(tmp_path, body, control)
    print(f"setup {value * 1e3:.1f} ps at slews {slew} ns: Q ends at {values['held0']:.3f} V; "
          f"at {0.7 * value * 1e3:.1f} ps it ends at {values['held1']:.3f} V")
    assert values["held0"] > 0.9 * VDD
    assert values["held1"] < 0.1 * VDD


# Precharge of RBL: the enable arc's edge and the turn-off of the held pin's current
def precharge_waves(cell, vdd, current, rise_at=1.0e-9, full=0.1e-9):
    time = numpy.linspace(0.0, 8e-9, 8001)
    waves = {"time": time}
    pin = numpy.interp(time, [0, latch.START, latch.START + full, 8e-9], [vdd, vdd, 0, 0])
    rising = numpy.interp(time, [0, latch.START, latch.START + full, 8e-9], [0, 0, vdd, vdd])
    for index in range(len(latch.DELAY_LOADS)):
        waves[f"v(pch_n_{index})"] = pin
        waves[f"v(rbl_{index})"] = numpy.interp(time, [0, rise_at, rise_at + 0.5e-9, 8e-9], [0, 0, vdd, vdd])
    index = len(latch.DELAY_LOADS)
    waves[f"v(pch_n_{index})"] = rising
    waves[f"i(vrbl_{index})"] = current(time)
    return waves


def test_precharge_measures_rise_and_turn_off(cell):
    # Let the held current fall linearly from 100 uA to 0 over 1 ns after the precharge pin's middle
    middle = latch.START + 0.05e-9
    waves = precharge_waves(cell, VDD, lambda time: -1e-4 * numpy.clip(1 - (time - middle) / 1e-9, 0, 1))
    found = latch.measure_precharge(cell, VDD, waves, 8e-9)
    delay, transition = found["rise"][0]
    print(f"rise {delay * 1e12:.2f} ps, {transition * 1e12:.2f} ps; off {found['off'][0] * 1e12:.2f} ps, {found['off'][1] * 1e12:.2f} ps")
    assert delay == pytest.approx(1.25e-9 - middle, abs=2e-12) and transition == pytest.approx(0.3e-9, abs=2e-12)
    assert found["off"][0] == pytest.approx(0.9e-9, abs=2e-12) and found["off"][1] == pytest.approx(0.8e-9, abs=2e-12)


@pytest.mark.parametrize("floor, fails", [(0.099, False), (0.101, True)])
def test_precharge_current_just_past_its_share(cell, floor, fails):
    # Let the held current settle just under or just over the off share of its start
    middle = latch.START + 0.05e-9
    waves = precharge_waves(cell, VDD, lambda time: -1e-4 * numpy.clip(1 - (time - middle) / 1e-9, floor, 1))
    if fails:
        with pytest.raises(measure.MeasureError, match="never falls below 0.1"):
            latch.measure_precharge(cell, VDD, waves, 8e-9)
    else:
        latch.measure_precharge(cell, VDD, waves, 8e-9)


def test_precharge_without_current_fails(cell):
    waves = precharge_waves(cell, VDD, lambda time: numpy.zeros_like(time))
    with pytest.raises(measure.MeasureError, match="no precharge current"):
        latch.measure_precharge(cell, VDD, waves, 8e-9)


def test_precharge_that_never_rises_fails(cell):
    waves = precharge_waves(cell, VDD, lambda time: -1e-4 * (time < 2e-9), rise_at=9e-9)
    with pytest.raises(measure.MeasureError):
        latch.measure_precharge(cell, VDD, waves, 8e-9)


def test_precharge_tables_missing_slew_fails(cell):
    row = {"rise": [(1e-10, 1e-10)] * len(latch.DELAY_LOADS), "off": (1e-11, 5e-11)}
    results = {slew: row for slew in latch.DELAY_SLEWS[1:]}
    with pytest.raises(UdsliceError, match="no precharge run at slew 0.01"):
        latch.precharge_tables(cell, results)


@pytest.mark.parametrize("state, fights", [({"RBL": 0, "PCH_N": 0, "SAE": 0, "Q": 0}, True),
                                           ({"RBL": 1, "PCH_N": 0, "SAE": 0, "Q": 0}, False),
                                           ({"RBL": 0, "PCH_N": 1, "SAE": 1, "Q": 0}, False)])
def test_contention_states(cell, state, fights):
    assert latch.contention(cell, state) == fights


# Hold Q's transitions within 1.2 times those of sg13g2_dlhq_1, from the committed and the kit's Liberty
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def q_tables(text, cell, related):
    pin = child(child(liberty.read(text), "cell", cell), "pin", "Q")
    timing = next(item for item in children(pin, "timing") if item["attrs"]["related_pin"] == related)
    return {name: liberty.table(child(timing, name)) for name in ("rise_transition", "fall_transition")}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_q_transitions_against_dlhq_1(corner):
    from udslice.kit import kit_root

    ours = q_tables((ROOT / "lib" / f"udslice_{corner}.lib").read_text(), "udslice_col_sense", "SAE")
    kit = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner]
    theirs = q_tables(kit.read_text(), "sg13g2_dlhq_1", "GATE")
    for name in ("rise_transition", "fall_transition"):
        mine, kits = (measure.interpolate(*tables[name], 0.174, 0.0234) for tables in (ours, theirs))
        print(f"{corner} {name} at 0.174 ns and 23.4 fF: {mine * 1e3:.1f} ps against dlhq_1's {kits * 1e3:.1f} ps, {mine / kits:.2f} times")
        assert mine <= 1.2 * kits
