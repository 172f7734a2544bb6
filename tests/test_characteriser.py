# Characteriser

import pathlib
import re
import tomllib

import numpy
import pytest

from udslice.characteriser import between, cells, engine, liberty, measure, spice, tables, verilog
from udslice.characteriser.cells import LOADS, SLEWS, THRESHOLDS
from udslice.errors import UdsliceError
from udslice.logic import Function
from udslice.slices import SLICES

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT = spice.Corner("tt", "tt", 1.2, 25.0)
ROW_DRV_PORTS = "VDD VSS VDDQ SEL PRE EVAL RD PRE_N_R EVAL_R RWL"
LEAKAGE = {"!A": 1e-6, "A": 3e-6}
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


# Build netlists, cells and measured runs
def netlist(tmp_path, ports=ROW_DRV_PORTS):
    path = tmp_path / "udslice_row_drv.spice"
    path.write_text(f"* udslice_row_drv\n.subckt udslice_row_drv {ports}\nX0 PRE_N_R SEL pn VSS sg13_lv_nmos w=0.7u l=0.13u\n.ends\n")
    return path


@pytest.fixture
def row_drv(tmp_path):
    return cells.describe("udslice_row_drv", netlist(tmp_path))


@pytest.fixture
def inverter(tmp_path):
    return cells.Cell("inv", ["VDD", "VSS", "A", "Y"], ["A"], {"Y": Function("!A")}, {}, 1.5, tmp_path / "inv.spice")


def edge(rising_out, delay, transition, energy=2e-12):
    return {"outputs": {"Y": {"rising": rising_out, "delay": delay, "transition": transition}},
            "energy": energy, "duration": 1e-9, "capacitance": 2e-15}


def entry(rise, fall, load=LOADS[0]):
    """One run of the inverter's pin A: Y falls on the rising edge and rises on the falling one."""
    return {"pin": "A", "side": {}, "load": load, "moved": {"Y": False},
            "edges": {True: edge(False, *fall), False: edge(True, *rise)}}


def grid():
    """Runs whose delays in ns name their grid point, so that a misplaced value shows."""
    found = [[[] for _ in LOADS] for _ in SLEWS]
    for k, j in numpy.ndindex(len(SLEWS), len(LOADS)):
        point = k / 10 + j / 100
        rise = ((0.03 + point) * 1e-9, (0.05 + point) * 1e-9)
        fall = ((0.02 + point) * 1e-9, (0.04 + point) * 1e-9)
        found[k][j].append(entry(rise, fall, LOADS[j]))
    return found


def write_library(cell, arcs):
    figures = {"capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019,
               "rise_hidden": None, "fall_hidden": None}
    leakage = [({"A": 0}, 1e-9), ({"A": 1}, 3e-9)]
    return (liberty.header("udslice_tt", TT, "python -m udslice")
            + liberty.logic_cell(cell, {"A": arcs}, {"A": figures}, leakage) + "}\n")


def child(group, name, argument=None):
    return next(item for item in group["groups"]
                if item["name"] == name and (argument is None or item["args"][:1] == [argument]))


# Read simulation output
def test_wrdata_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" TIME  V(Y_0)\n0 0\n1e-09 1.2\n")
    waves = measure.read_wrdata(path)
    assert list(waves) == ["time", "v(y_0)"]
    assert list(waves["v(y_0)"]) == [0.0, 1.2]


@pytest.mark.parametrize("text, cause", [
    (None, "no simulation output"),
    ("", "holds no data"),
    ("time v(y_0)\n", "holds no data"),
    ("time v(y_0)\n0 0\n1e-09\n", "1 values under 2 names"),
    ("time v(y_0)\n0 0\n1e-09 1.2 0.6\n", "3 values under 2 names"),
    ("time v(y_0)\n0 abc\n", "not a number"),
    ("time v(y_0)\n0 nan\n", "not finite"),
    ("time v(y_0)\n0 -inf\n", "not finite"),
])
def test_bad_wrdata_fails(tmp_path, text, cause):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=cause):
        measure.read_wrdata(path)


# Find crossings just past the level
@pytest.mark.parametrize("rising, extreme", [(True, 0.6001), (False, 0.5999)])
def test_crossing_just_past_level(rising, extreme):
    start = 0.0 if rising else 1.2
    found = measure.crossing([0.0, 1.0, 2.0], [start, extreme, start], 0.6, rising)
    assert found == pytest.approx((0.6 - start) / (extreme - start))


@pytest.mark.parametrize("rising, extreme", [(True, 0.5999), (False, 0.6001)])
def test_crossing_just_short_of_level_fails(rising, extreme):
    start = 0.0 if rising else 1.2
    with pytest.raises(measure.MeasureError, match="no (rising|falling) crossing"):
        measure.crossing([0.0, 1.0, 2.0], [start, extreme, start], 0.6, rising)


def test_crossing_after_skips_earlier_edge():
    time, value = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.2, 0.0, 1.2, 1.2]
    assert measure.crossing(time, value, 0.6, True, after=2.0) == pytest.approx(2.5)


def test_crossing_with_no_samples_in_window_fails():
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 1.2, 1.2], 0.6, True, after=1.5)


# Check settling just inside and outside the tolerance
@pytest.mark.parametrize("target, level", [(1.2, 1.2 - 0.0119), (0.0, 0.0119)])
def test_settled_just_inside(target, level):
    assert measure.settled([0.0, 1e-9], [level, level], target, 1.2, 1e-9, 0.01) == pytest.approx(level)


@pytest.mark.parametrize("target, level", [(1.2, 1.2 - 0.0121), (0.0, 0.0121)])
def test_settled_just_outside_fails(target, level):
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.settled([0.0, 1e-9], [level, level], target, 1.2, 1e-9, 0.01)


# Measure delay and transition of ramps
def test_edge_of_falling_output():
    time = numpy.linspace(0, 5e-9, 501)
    driven = numpy.interp(time, [0, 1e-9, 2e-9, 5e-9], [0, 0, 1.2, 1.2])
    output = numpy.interp(time, [0, 1.5e-9, 3.5e-9, 5e-9], [1.2, 1.2, 0, 0])
    delay, transition = measure.edge(time, driven, output, 1.2, 0.5e-9, True, False, THRESHOLDS)
    assert delay == pytest.approx(1.0e-9, rel=1e-6)
    assert transition == pytest.approx(1.2e-9, rel=1e-6)


def test_edge_of_rising_output():
    time = numpy.linspace(0, 5e-9, 501)
    driven = numpy.interp(time, [0, 1e-9, 2e-9, 5e-9], [1.2, 1.2, 0, 0])
    output = numpy.interp(time, [0, 1.2e-9, 2.2e-9, 5e-9], [0, 0, 1.2, 1.2])
    delay, transition = measure.edge(time, driven, output, 1.2, 0.5e-9, False, True, THRESHOLDS)
    assert delay == pytest.approx(0.2e-9, rel=1e-6)
    assert transition == pytest.approx(0.6e-9, rel=1e-6)


def test_edge_passing_upper_threshold_first_fails():
    time = numpy.arange(6) * 1e-9
    driven = numpy.array([0, 1, 1, 1, 1, 1]) * 1.2
    output = numpy.array([0.3, 0.9, 0.1, 0.1, 1.0, 1.0]) * 1.2
    with pytest.raises(measure.MeasureError, match="not monotonic|not once"):
        measure.edge(time, driven, output, 1.2, 0.0, True, True, THRESHOLDS)


def test_edge_with_glitch_fails():
    time = numpy.arange(5) * 1e-9
    driven = numpy.array([0, 1, 1, 1, 1]) * 1.2
    output = numpy.array([0, 0.6, 0.1, 1.0, 1.0]) * 1.2
    with pytest.raises(measure.MeasureError):
        measure.edge(time, driven, output, 1.2, 0.0, True, True, THRESHOLDS)


# Integrate a trapezoid
@pytest.mark.parametrize("start, stop, area", [(0.0, 3.0, 2.0), (0.5, 2.5, 1.75), (1.0, 2.0, 1.0)])
def test_integral_of_trapezoid(start, stop, area):
    assert measure.integral([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], start, stop) == pytest.approx(area)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 4.0), (2.0, 1.0), (1.0, 1.0)])
def test_integral_outside_data_fails(start, stop):
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], start, stop)


# Compare within 5% or 2 ps, times in ns
@pytest.mark.parametrize("measured, expected, inside", [
    (1.049, 1.0, True), (1.051, 1.0, False), (0.951, 1.0, True), (0.949, 1.0, False),
    (0.0119, 0.01, True), (0.0121, 0.01, False), (0.0081, 0.01, True), (0.0079, 0.01, False),
])
def test_within(measured, expected, inside):
    assert measure.within(measured, expected, 5.0, 2.0) is inside


# Pick the worst candidate
@pytest.mark.parametrize("candidates", [[(1.0, "early"), (2.0, "late")], [(2.0, "late"), (1.0, "early")]])
def test_worst_takes_greater(candidates):
    assert measure.worst(candidates) == (2.0, "late")


def test_worst_tie_keeps_earliest():
    assert measure.worst([(2.0, "first"), (2.0, "second")]) == (2.0, "first")


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# Interpolate a small table
INDEX_1, INDEX_2, TABLE = [1.0, 2.0, 4.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]


@pytest.mark.parametrize("x, y, value", [(1.0, 10.0, 1.0), (2.0, 20.0, 4.0), (4.0, 20.0, 6.0), (3.0, 15.0, 4.5),
                                         (1.5, 10.0, 2.0)])
def test_interpolate(x, y, value):
    assert measure.interpolate(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(value)


@pytest.mark.parametrize("table", [[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0, 3.0]] * 3, [1.0, 2.0, 3.0]])
def test_interpolate_misfit_table_fails(table):
    with pytest.raises(measure.MeasureError, match="does not fit"):
        measure.interpolate(INDEX_1, INDEX_2, table, 2.0, 15.0)


# Read the limits file
def test_corners_of_limits_file():
    found = spice.corners(ROOT / "signoff" / "udslice.limits.toml")
    assert [corner.name for corner in found] == ["tt", "ss"]
    assert (found[1].vdd, found[1].temp, found[1].res, found[1].cap) == (1.08, 125.0, "wcs", "wcs")


def test_corners_of_missing_file_fail(tmp_path):
    with pytest.raises(UdsliceError, match="missing.toml"):
        spice.corners(tmp_path / "missing.toml")


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'


@pytest.mark.parametrize("text, cause", [
    ("kit = \n", "limits.toml"),
    ('kit = "nokit"\n' + CORNER, "nokit"),
    (f'kit = "{spice.KIT}"\n' + CORNER.replace("vdd = 1.2\n", ""), "has no vdd"),
    (f'kit = "{spice.KIT}"\n', "no corner"),
])
def test_bad_limits_fail(tmp_path, text, cause):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(UdsliceError, match=cause):
        spice.corners(path)


def test_corner_with_word_for_vdd_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(f'kit = "{spice.KIT}"\n' + CORNER.replace("vdd = 1.2", 'vdd = "high"'))
    with pytest.raises(UdsliceError, match="vdd"):
        spice.corners(path)


# Find ports and model sections
def test_ports_in_order(tmp_path):
    assert spice.ports(netlist(tmp_path).read_text(), "udslice_row_drv") == ROW_DRV_PORTS.split()


@pytest.mark.parametrize("text", ["* empty\n", ".subckt row_drv2 A Y\n.ends\n", "X0 a b c d sg13_lv_nmos\n"])
def test_ports_without_subckt_fail(text):
    with pytest.raises(UdsliceError, match="no subcircuit udslice_row_drv"):
        spice.ports(text, "udslice_row_drv")


def test_ports_on_continued_line():
    assert spice.ports(".subckt inv A\n+ Y VDD VSS\n.ends\n", "inv") == ["A", "Y", "VDD", "VSS"]


# Find the nets of a subcircuit's body, whatever their case, without its instance names, models, values or parameters
def test_nets_of_the_body():
    text = ".subckt inv A Y VDD VSS\n* a comment on net c9\nX0 Y a VSS VSS sg13_lv_nmos\n+ w=0.4u l=0.13u\nX1 Y A VDD VDD sg13_lv_pmos w=0.5u\nC0 Y n1 6.08e-18\n.ends\n"
    assert spice.nets(text, "inv") == {"Y", "A", "VSS", "VDD", "N1"}


@pytest.mark.parametrize("text", ["* empty\n", ".subckt inv A Y\nX0 Y A VSS VSS sg13_lv_nmos\n", ".subckt inv2 A Y\n.ends\n"])
def test_nets_without_body_fail(text):
    with pytest.raises(UdsliceError, match="no body of subcircuit inv"):
        spice.nets(text, "inv")


def test_model_lines_by_device():
    ss = spice.Corner("ss", "ss", 1.08, 125.0, "wcs", "wcs")
    text = "X0 a b c d sg13_lv_nmos\nX1 a b rsil\nX2 a b cap_cmim\n"
    assert spice.model_lines(text, ss) == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                                           ".lib cornerCAP.lib cap_wcs"]


def test_model_lines_without_kit_device_fail():
    with pytest.raises(UdsliceError, match="no device of the kit"):
        spice.model_lines("M0 a b c d nmos w=1u l=1u\nR0 a b 1k\n", TT)


def test_ramp_text():
    assert spice.ramp([0, 0, 1.2], [0, 5e-11, 1.5e-10]) == "pwl(0 0 5e-11 0 1.5e-10 1.2)"


# Run a stand-in ngspice
TITLE = "inv tt grid slew 0.1 ns load 0.006 pF"


def test_run_returns_log(kit, ngspice, tmp_path):
    ngspice('echo "Circuit: inv"; cat deck.sp')
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "waves.txt").write_text("stale\n")
    log = spice.run("* inv deck\n.end\n", folder, TITLE)
    assert "Circuit: inv" in log and "* inv deck" in log
    assert (folder / "run.log").read_text() == log
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert not (folder / "waves.txt").exists()


@pytest.mark.parametrize("body, cause", [
    ('echo "Error: unknown subckt: inv"', "exit 0"),
    ('echo "doAnalyses: TRAN:  Timestep too small"', "exit 0"),
    ("exit 1", "exit 1"),
    ('echo "simulation interrupted" >&2; exit 2', "exit 2"),
])
def test_run_failure_names_title(kit, ngspice, tmp_path, body, cause):
    ngspice(body)
    with pytest.raises(UdsliceError, match=re.escape(TITLE)) as failure:
        spice.run("* inv deck\n.end\n", tmp_path / "run", TITLE)
    assert cause in str(failure.value)


def test_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(UdsliceError, match="no .spiceinit"):
        spice.run("* inv deck\n.end\n", tmp_path / "run", TITLE)


def test_run_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UdsliceError, match="PDK_ROOT"):
        spice.run("* inv deck\n.end\n", tmp_path / "run", TITLE)


def test_run_without_ngspice_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(UdsliceError, match="not on PATH"):
        spice.run("* inv deck\n.end\n", tmp_path / "run", TITLE)


# Describe row_drv from its netlist
def test_row_drv_description(row_drv):
    assert row_drv.inputs == ["SEL", "PRE", "EVAL", "RD"]
    assert row_drv.outputs == ["PRE_N_R", "EVAL_R", "RWL"]
    assert row_drv.supplies == ["VDD", "VSS", "VDDQ"]
    assert row_drv.output_supplies == {"PRE_N_R": "VDDQ"}
    assert row_drv.area == pytest.approx(25.8048)


def test_describe_unknown_cell_fails(tmp_path):
    with pytest.raises(UdsliceError, match="unknown cell nocell"):
        cells.describe("nocell", netlist(tmp_path))


@pytest.mark.parametrize("ports", ["VDD VSS VDDQ SEL PRE EVAL RD PRE_N_R EVAL_R",
                                   "VDD VSS VDDQ SEL PRE EVAL RD PRE_N_R EVAL_R RWL CLK"])
def test_describe_with_other_ports_fails(tmp_path, ports):
    with pytest.raises(UdsliceError, match="differ"):
        cells.describe("udslice_row_drv", netlist(tmp_path, ports))


def test_describe_missing_netlist_fails(tmp_path):
    with pytest.raises(UdsliceError, match="udslice_row_drv.spice"):
        cells.describe("udslice_row_drv", tmp_path / "udslice_row_drv.spice")


# Find the arcs of row_drv
def test_sel_moves_three_outputs(row_drv):
    arcs = {output: (sides, positive) for output, sides, positive in row_drv.arcs("SEL")}
    assert list(arcs) == ["PRE_N_R", "EVAL_R", "RWL"]
    assert [positive for _, positive in arcs.values()] == [False, True, True]
    assert all(len(sides) == 4 for sides, _ in arcs.values())
    assert all(side["PRE"] == 1 for side in arcs["PRE_N_R"][0])
    assert all(side["RD"] == 1 for side in arcs["RWL"][0])


def test_pre_moves_only_pre_n_r(row_drv):
    (output, sides, positive), = row_drv.arcs("PRE")
    assert (output, positive) == ("PRE_N_R", False)
    assert sides == [{"SEL": 1, "EVAL": first, "RD": second} for first in (0, 1) for second in (0, 1)]


def test_side_states_counted(row_drv):
    assert len(row_drv.side_states("RD")) == 8
    assert row_drv.toggles("SEL", {"PRE": 1, "EVAL": 0, "RD": 1}) == {"PRE_N_R": False, "RWL": True}
    assert tables.quiet_side(row_drv, "PRE") == {"SEL": 0, "EVAL": 0, "RD": 0}


def test_non_unate_arc_fails(row_drv, monkeypatch):
    monkeypatch.setattr(row_drv, "functions", {"RWL": Function("SEL ^ RD")})
    with pytest.raises(UdsliceError, match="not unate"):
        row_drv.arcs("RD")


# Build decks and run tasks
def test_timing_deck(row_drv):
    job = engine.Job(row_drv, TT, [("SEL", {"PRE": 1, "EVAL": 0, "RD": 0})], [(0.1, 0.006)])
    deck, marks, saved = engine.timing_deck(job, [1e-9])
    lines = deck.splitlines()
    assert lines[0] == "* udslice characterisation: udslice_row_drv tt grid slew 0.1 ns load 0.006 pF"
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert "x0 VDD_0 0 VDDQ_0 in_0 high low low PRE_N_R_0 EVAL_R_0 RWL_0 udslice_row_drv" in lines
    assert marks == [pytest.approx((engine.START, engine.START + 1e-9, engine.START + 2e-9))]
    assert saved[0] == "v(in_0)" and "i(vvddq_0)" in saved
    assert not any(line.startswith("alter") for line in lines)


def test_run_all_keeps_task_order(tmp_path):
    ended = []
    tasks = [(lambda value, folder, usage: (value, folder.name), value) for value in range(6)]
    results = engine.run_all(tasks, tmp_path, 2, lambda index, usage: ended.append(index))
    assert [value for value, _ in results] == list(range(6))
    assert {folder for _, folder in results} <= {"worker0", "worker1"}
    assert sorted(ended) == list(range(6))


# Subtract leakage from edge energy
def test_net_energy(inverter):
    energy = tables.net_energy(inverter, edge(False, 0, 0), LEAKAGE, "A", {}, True)
    assert energy == pytest.approx(2e-12 - 2e-6 * 1e-9)


def test_net_energy_without_state_fails(inverter):
    with pytest.raises(UdsliceError, match="no leakage of state A"):
        tables.net_energy(inverter, edge(False, 0, 0), {"!A": 1e-6}, "A", {}, True)


# Build tables from the grid
def test_arc_tables_land_on_grid(inverter):
    arc = tables.arc_tables(inverter, "A", grid(), LEAKAGE)["Y"]
    assert arc["sense"] == "negative_unate"
    (side, found), = arc["states"]
    assert side == {}
    for k, j in ((0, 0), (3, 5), (7, 7), (2, 6)):
        point = k / 10 + j / 100
        assert found["cell_rise"][k, j] == pytest.approx(0.03 + point)
        assert found["rise_transition"][k, j] == pytest.approx(0.05 + point)
        assert found["cell_fall"][k, j] == pytest.approx(0.02 + point)
        assert found["fall_transition"][k, j] == pytest.approx(0.04 + point)
        assert found["rise_power"][k, j] == pytest.approx(1.998)
        assert found["fall_power"][k, j] == pytest.approx(1.998)


def test_arc_tables_missing_entry_fails(inverter):
    runs = grid()
    runs[2][4] = []
    with pytest.raises(UdsliceError, match="no run of A to Y"):
        tables.arc_tables(inverter, "A", runs, LEAKAGE)


@pytest.mark.parametrize("change", ["wrong way", "no output"])
def test_arc_tables_wrong_move_fails(inverter, change):
    runs = grid()
    outputs = runs[5][1][0]["edges"][True]["outputs"]
    if change == "wrong way":
        outputs["Y"]["rising"] = True
    else:
        outputs.clear()
    with pytest.raises(UdsliceError, match="did not move as its function says"):
        tables.arc_tables(inverter, "A", runs, LEAKAGE)


# Write Liberty and read it back
def test_liberty_round_trip(inverter):
    arcs = tables.arc_tables(inverter, "A", grid(), LEAKAGE)
    library = liberty.read(write_library(inverter, arcs))
    assert library["args"] == ["udslice_tt"]
    assert library["attrs"]["nom_voltage"] == "1.2"
    cell = child(library, "cell", "inv")
    assert cell["attrs"]["area"] == "1.5"
    output = child(cell, "pin", "Y")
    assert output["attrs"]["function"] == "!A"
    timing = child(output, "timing")
    assert timing["attrs"]["timing_sense"] == "negative_unate"
    table = child(timing, "cell_rise")
    values = [liberty.numbers(row) for row in table["attrs"]["values"][0]]
    written = arcs["Y"]["states"][0][1]["cell_rise"]
    assert numpy.allclose(values, written, rtol=1e-6, atol=0)
    assert liberty.numbers(table["attrs"]["index_2"][0][0]) == list(LOADS)


def test_passive_cell_reads_back():
    text = "library (udslice_tt) {\n" + liberty.passive_cell("udslice_guard_tap", ["VDD", "VSS", "VDDQ"], 3.6864) + "}\n"
    cell = child(liberty.read(text), "cell", "udslice_guard_tap")
    assert liberty.numbers(cell["attrs"]["area"]) == [3.6864]
    assert [group["args"][0] for group in cell["groups"] if group["name"] == "pg_pin"] == ["VDD", "VSS", "VDDQ"]


@pytest.mark.parametrize("text, cause", [
    ("", "does not start with a library"),
    ("cell (a) { area : 1; }", "does not start with a library"),
    ("library (x) ;", "bad library header"),
    ("library (x) { cell (a) { area : 1;", "cell is not closed"),
    ("library (x) { cell (a) { area : 1; }", "library is not closed"),
    ("library (x) { } cell (b) { }", "text after the library"),
    ("library (x) { area 1; }", "unexpected"),
])
def test_bad_liberty_fails(text, cause):
    with pytest.raises(UdsliceError, match=cause):
        liberty.read(text)


def test_liberty_header_alone_fails():
    with pytest.raises(UdsliceError):
        liberty.read("library (x)")


def test_liberty_unclosed_string_fails():
    with pytest.raises(UdsliceError):
        liberty.read('library (x) { area : "1; }')


def test_liberty_numbers():
    assert liberty.numbers("0.1, 0.2 0.3") == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text", ["abc", "0.1, two", "0.1 0.2x", "0.1;"])
def test_liberty_numbers_of_garbage_fail(text):
    with pytest.raises(UdsliceError, match="not a list of numbers"):
        liberty.numbers(text)


@pytest.mark.parametrize("text", ["nan", "0.1, inf"])
def test_liberty_numbers_not_finite_fail(text):
    with pytest.raises(UdsliceError):
        liberty.numbers(text)


# Write Verilog delays from two when-arcs
def delay_table(name, value):
    """A 4 x 4 table holding value at the specify point and a large filler elsewhere."""
    rows = [[value if (k, j) == verilog.SPECIFY_POINT else 9.0 for j in range(4)] for k in range(4)]
    text = ", ".join('"' + ", ".join(f"{number:g}" for number in row) + '"' for row in rows)
    return (f'{name} (delay_4x4) {{ index_1 ("0.01, 0.022, 0.045, 0.1"); '
            f'index_2 ("0.0005, 0.0012, 0.0027, 0.006"); values ({text}); }}')


def timing_group(when, rise, fall):
    return (f'timing () {{ related_pin : "A"; when : "{when}"; timing_sense : non_unate; '
            f'{delay_table("cell_rise", rise)} {delay_table("cell_fall", fall)} }}')


def xor_cell(timings):
    text = ('library (test) { cell (xor) { area : 1; pin (A) { direction : input; } pin (B) { direction : input; } '
            f'pin (Y) {{ direction : output; function : "A ^ B"; {" ".join(timings)} }} }} }}')
    return child(liberty.read(text), "cell", "xor")


@pytest.mark.parametrize("reverse", [False, True])
def test_module_takes_worse_when_arc(reverse):
    timings = [timing_group("B", 0.1, 0.4), timing_group("!B", 0.3, 0.2)]
    text = verilog.module(xor_cell(timings[::-1] if reverse else timings), ["VDD", "VSS", "A", "B", "Y"], "test.lib")
    assert "        (A => Y) = (0.3000, 0.4000);" in text.splitlines()
    assert "    // Delays at input slew 0.1 ns and load 0.006 pF" in text
    assert "    assign Y = (A ^ B);" in text


def test_module_missing_pin_fails():
    with pytest.raises(UdsliceError, match="no pin C"):
        verilog.module(xor_cell([timing_group("B", 0.1, 0.2)]), ["VDD", "VSS", "A", "B", "C", "Y"], "test.lib")


def test_module_without_arc_fails():
    with pytest.raises(UdsliceError, match="no timing arc"):
        verilog.module(xor_cell([]), ["VDD", "VSS", "A", "B", "Y"], "test.lib")


def test_table_value_misfit_fails():
    group = child(child(xor_cell([timing_group("B", 0.1, 0.2)]), "pin", "Y"), "timing")["groups"][0]
    group["attrs"]["values"][0] = group["attrs"]["values"][0][:3]
    with pytest.raises(UdsliceError, match="does not fit"):
        verilog.table_value(group)


def test_committed_verilog_matches_committed_liberty():
    library = liberty.read((ROOT / "lib" / "udslice_tt.lib").read_text())
    text = verilog.module(child(library, "cell", "udslice_row_drv"), SLICES["udslice_row_drv"]().netlist().ports, "udslice_tt.lib")
    assert text == (ROOT / "verilog" / "udslice_row_drv.v").read_text()


# Compare tables with runs between grid points
def test_midpoints():
    assert between.midpoints([0.01, 0.03, 0.07]) == pytest.approx([0.02, 0.05])


@pytest.mark.parametrize("table, inside", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_compare_against_ngspice(inverter, table, inside):
    arcs = {"Y": {"sense": "negative_unate",
                  "states": [({}, {name: numpy.full((len(SLEWS), len(LOADS)), table) for name in TABLE_NAMES})]}}
    found = between.library_tables(write_library(inverter, arcs), "inv")
    slew, load = between.midpoints(SLEWS)[2], between.midpoints(LOADS)[4]
    rows = between.compare(found, [entry((1e-9, 1e-9), (1e-9, 1e-9))], slew, load, 5.0, 2.0)
    assert sorted(row[0][3] for row in rows) == sorted(TABLE_NAMES[:4])
    assert all(row[1] == pytest.approx(table) and row[2] == pytest.approx(1.0) for row in rows)
    assert [row[3] for row in rows] == [inside] * 4


def test_compare_without_table_fails(inverter):
    arcs = tables.arc_tables(inverter, "A", grid(), LEAKAGE)
    found = between.library_tables(write_library(inverter, arcs), "inv")
    stranger = dict(entry((1e-9, 1e-9), (1e-9, 1e-9)), pin="B")
    with pytest.raises(UdsliceError, match="Liberty has no"):
        between.compare(found, [stranger], 0.1, 0.006, 5.0, 2.0)


# Ship the characteriser with the package
def pyproject():
    return tomllib.loads((ROOT / "pyproject.toml").read_text())


def test_package_lists_characteriser():
    assert "udslice.characteriser" in pyproject()["tool"]["setuptools"]["packages"]


def test_package_declares_numpy():
    assert any(re.match(r"numpy\b", requirement) for requirement in pyproject()["project"]["dependencies"])


# Read col_sense's tables, passing over its one-dimensional turn-off of RBL
def test_library_tables_pass_over_turn_off():
    found = between.library_tables((ROOT / "lib" / "udslice_tt.lib").read_text(), "udslice_col_sense")
    assert ("PCH_N", "RBL", "", "cell_rise") in found and ("PCH_N", "RBL", "", "cell_fall") not in found
    assert {key[3] for key in found if key[:2] == ("SAE", "Q")} == set(between.TIMING_TABLES)
