# Deck engine and equal side states

import re
import time

import numpy
import pytest

from udslice import characteriser
from udslice.characteriser import cells, engine, spice, tables
from udslice.characteriser.cells import CHECK, LOADS, SLEWS
from udslice.errors import UdsliceError
from udslice.logic import Function

TT = spice.Corner("tt", "tt", 1.2, 25.0)
VDD = 1.2
ROW_DRV_PORTS = "VDD VSS VDDQ SEL PRE EVAL RD PRE_N_R EVAL_R RWL"
PICO = 1e-12

# Static power of the states that pin A of the AND gate passes through, unequal so that a wrong shift shows
LEAKAGE = {"!A&B&!C": 1e-6, "A&B&!C": 3e-6, "!A&B&C": 2e-6, "A&B&C": 7e-6}
LEADER, MEMBER = {"B": 1, "C": 0}, {"B": 1, "C": 1}


# Build cells, runs and decks
def row_drv(tmp_path):
    path = tmp_path / "udslice_row_drv.spice"
    path.write_text(f"* udslice_row_drv\n.subckt udslice_row_drv {ROW_DRV_PORTS}\nX0 PRE_N_R SEL pn VSS sg13_lv_nmos w=0.7u l=0.13u\n.ends\n")
    return cells.describe("udslice_row_drv", path)


def gate(tmp_path, functions, inputs=("A", "B", "C")):
    ports = ["VDD", "VSS", *inputs, *functions]
    path = tmp_path / "gate.spice"
    path.write_text(f"* gate\n.subckt gate {' '.join(ports)}\nX0 {ports[-1]} A n VSS sg13_lv_nmos w=0.7u l=0.13u\n.ends\n")
    return cells.Cell("gate", ports, list(inputs), {name: Function(text) for name, text in functions.items()}, {}, 2.0, path)


@pytest.fixture
def and_gate(tmp_path):
    return gate(tmp_path, {"Y": "A & B", "Z": "C"})


def run(side, delay=(100 * PICO, 100 * PICO), transition=(50 * PICO, 50 * PICO), energy=(2e-12, 1e-12), moves=True):
    """One run of pin A of the AND gate in side; each pair holds the rising input edge first."""
    edges = {}
    for number, rising in enumerate((True, False)):
        outputs = {"Y": {"rising": rising, "delay": delay[number], "transition": transition[number]}} if moves else {}
        edges[rising] = {"outputs": outputs, "energy": energy[number], "duration": 1e-9, "capacitance": 2e-15}
    return {"pin": "A", "side": dict(side), "load": LOADS[0], "moved": {"Y": True}, "edges": edges}


def lines_starting(text, word):
    return [line for line in text.splitlines() if line.startswith(word)]


# Group row_drv side states
def test_row_drv_classes(tmp_path):
    cell = row_drv(tmp_path)
    (pre,) = cell.classes("PRE")
    assert pre == [{"SEL": 1, "EVAL": first, "RD": second} for first in (0, 1) for second in (0, 1)]
    moving = [side for side in cell.side_states("PRE") if cell.toggles("PRE", side)]
    assert pre[0] == moving[0]

    sel = cell.classes("SEL")
    assert [len(members) for members in sel] == [1] * 7
    assert [members[0] for members in sel] == cell.side_states("SEL")[1:]

    leaders = sum(len(cell.classes(pin)) for pin in cell.inputs)
    moved = sum(len(members) for pin in cell.inputs for members in cell.classes(pin))
    assert (leaders, moved) == (10, 19)


# Join states apart only outside the support
def test_states_apart_outside_support(and_gate):
    assert and_gate.classes("A") == [[LEADER, MEMBER]]
    assert and_gate.classes("C") == [[{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]]


# Keep states apart on a support input
def test_support_input_keeps_states_apart(tmp_path):
    cell = gate(tmp_path, {"Y": "A & (B | C)"})
    assert cell.classes("A") == [[{"B": 0, "C": 1}], [{"B": 1, "C": 0}], [{"B": 1, "C": 1}]]


# Keep states apart on other outputs
def test_other_outputs_keep_states_apart(tmp_path):
    cell = gate(tmp_path, {"Y": "A & B", "Z": "A & C"})
    assert cell.classes("A") == [[{"B": 0, "C": 1}], [{"B": 1, "C": 0}], [{"B": 1, "C": 1}]]


# Keep states apart on the other sense
def test_other_sense_keeps_states_apart(tmp_path):
    cell = gate(tmp_path, {"Y": "A ^ B"}, ("A", "B"))
    assert cell.classes("A") == [[{"B": 0}], [{"B": 1}]]


# Skip states that move nothing
def test_quiet_states_join_no_class(tmp_path):
    cell = gate(tmp_path, {"Y": "A & B & C"})
    assert cell.classes("A") == [[{"B": 1, "C": 1}]]


# Fail a gap just past both bounds
@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("leader, gap", [(100.0, 1.01), (100.0, -1.01), (20.0, 0.51), (20.0, -0.51)])
def test_gap_past_both_bounds_fails(and_gate, figure, leader, gap):
    lead = {figure: (leader * PICO, leader * PICO)}
    own = {figure: (leader * PICO, (leader + gap) * PICO)}
    entries = [run(LEADER, **lead), run(MEMBER, **own)]
    with pytest.raises(UdsliceError, match=rf"A to Y {figure} is .* in B&C but .* in B&!C"):
        tables.check_classes(and_gate, "A", entries, 1.0, 0.5)


# Pass a gap just inside either bound
@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("leader, gap", [(100.0, 0.99), (100.0, -0.99), (20.0, 0.49), (20.0, -0.49)])
def test_gap_inside_either_bound_passes(and_gate, figure, leader, gap):
    lead = {figure: (leader * PICO, leader * PICO)}
    own = {figure: ((leader + gap) * PICO, leader * PICO)}
    greatest = tables.check_classes(and_gate, "A", [run(LEADER, **lead), run(MEMBER, **own)], 1.0, 0.5)
    assert greatest == pytest.approx(abs(gap))


# Return the greatest gap in either order
@pytest.mark.parametrize("order", [1, -1])
def test_greatest_gap(and_gate, order):
    gaps = (0.3, 0.4)[::order]
    own = run(MEMBER, delay=((100 + gaps[0]) * PICO, 100 * PICO), transition=(50 * PICO, (50 - gaps[1]) * PICO))
    assert tables.check_classes(and_gate, "A", [run(LEADER), own], 1.0, 0.5) == pytest.approx(0.4)


# Fail a class with a run missing
@pytest.mark.parametrize("present", [LEADER, MEMBER])
def test_missing_run_fails(and_gate, present):
    with pytest.raises(UdsliceError, match=re.escape("no run of A in B&!C and in B&C to compare")):
        tables.check_classes(and_gate, "A", [run(present)], 1.0, 0.5)


# Fail a member whose output stays
def test_member_without_move_fails(and_gate):
    with pytest.raises(UdsliceError, match=re.escape("A moves Y in B&!C but not in B&C")):
        tables.check_classes(and_gate, "A", [run(LEADER), run(MEMBER, moves=False)], 1.0, 0.5)


# Pass single-state classes
def test_single_state_classes_pass(tmp_path):
    cell = gate(tmp_path, {"Y": "A & (B | C)"})
    entries = [run(side, delay=(float(number), 1.0)) for number, side in enumerate(cell.side_states("A"))]
    assert tables.check_classes(cell, "A", entries, 1.0, 0.5) == 0.0


# Build a grid where only the leader runs off the check point
def lead_energy(k, j):
    return (1.0 + k / 10 + j / 100) * 1e-12, (0.5 + k / 10 + j / 100) * 1e-12


def lead_delay(k, j):
    return (0.03 + k / 10 + j / 100) * 1e-9, (0.02 + k / 10 + j / 100) * 1e-9


MEMBER_EXTRA = (0.3e-12, -0.1e-12)


def class_grid():
    grid = [[[] for _ in LOADS] for _ in SLEWS]
    for k, j in numpy.ndindex(len(SLEWS), len(LOADS)):
        grid[k][j].append(run(LEADER, delay=lead_delay(k, j), transition=(40 * PICO, 60 * PICO), energy=lead_energy(k, j)))
    k, j = CHECK
    energy = tuple(lead + extra for lead, extra in zip(lead_energy(k, j), MEMBER_EXTRA))
    grid[k][j].append(run(MEMBER, delay=(77 * PICO, 88 * PICO), transition=(41 * PICO, 61 * PICO), energy=energy))
    return grid


def static(side):
    """Mean static power of the states before and after pin A moves, which is the same for both edges."""
    ones = "&".join(name if value else f"!{name}" for name, value in side.items())
    return (LEAKAGE[f"!A&{ones}"] + LEAKAGE[f"A&{ones}"]) / 2


# Fill a member's tables from its leader
def test_member_takes_leader_and_shift(and_gate):
    arc = tables.arc_tables(and_gate, "A", class_grid(), LEAKAGE)
    assert list(arc) == ["Y"] and arc["Y"]["sense"] == "positive_unate"
    (lead_side, lead), (member_side, member) = arc["Y"]["states"]
    assert (lead_side, member_side) == (LEADER, MEMBER)

    check_energy = lead_energy(*CHECK)
    for k, j in ((0, 0), (7, 7), (2, 5), (CHECK[0], 1)):
        for number, name in enumerate(("rise", "fall")):
            assert member[f"cell_{name}"][k, j] == pytest.approx(lead_delay(k, j)[number] * 1e9)
            assert member[f"{name}_transition"][k, j] == lead[f"{name}_transition"][k, j]
            own = lead_energy(k, j)[number] - static(LEADER) * 1e-9
            shift = ((check_energy[number] + MEMBER_EXTRA[number] - static(MEMBER) * 1e-9)
                     - (check_energy[number] - static(LEADER) * 1e-9))
            assert lead[f"{name}_power"][k, j] == pytest.approx(own * 1e12, abs=1e-9)
            assert member[f"{name}_power"][k, j] == pytest.approx((own + shift) * 1e12, abs=1e-9)


# Use the member's own run at the check point
def test_member_own_run_at_check(and_gate):
    arc = tables.arc_tables(and_gate, "A", class_grid(), LEAKAGE)
    member = arc["Y"]["states"][1][1]
    k, j = CHECK
    assert (member["cell_rise"][k, j], member["cell_fall"][k, j]) == pytest.approx((0.077, 0.088))
    assert (member["rise_transition"][k, j], member["fall_transition"][k, j]) == pytest.approx((0.041, 0.061))
    for number, name in enumerate(("rise", "fall")):
        own = lead_energy(k, j)[number] + MEMBER_EXTRA[number] - static(MEMBER) * 1e-9
        assert member[f"{name}_power"][k, j] == pytest.approx(own * 1e12, abs=1e-9)


# Fail a class with a check run missing
@pytest.mark.parametrize("missing", [LEADER, MEMBER])
def test_missing_check_run_fails(and_gate, missing):
    grid = class_grid()
    k, j = CHECK
    grid[k][j] = [entry for entry in grid[k][j] if entry["side"] != missing]
    with pytest.raises(UdsliceError, match="no run of A"):
        tables.arc_tables(and_gate, "A", grid, LEAKAGE)


# Fail a grid point with neither run
def test_point_without_leader_fails(and_gate):
    grid = class_grid()
    grid[5][2] = []
    with pytest.raises(UdsliceError, match=re.escape("no run of A to Y in {'B': 1, 'C': 0} at slew 0.4 ns, load 0.0027 pF")):
        tables.arc_tables(and_gate, "A", grid, LEAKAGE)


# Build the decks of row_drv
def test_row_drv_decks(tmp_path):
    tasks = characteriser._decks(row_drv(tmp_path), TT)
    timing = [task.job for task in tasks if task.kind == "timing"]
    (check,) = [task.job for task in tasks if task.kind == "check"]
    assert len(timing) == len(SLEWS)
    assert all(len(job.plan) == 10 for job in timing)
    assert [len(job.points) for job in timing] == [7 if k == CHECK[0] else 8 for k in range(len(SLEWS))]
    assert not any((SLEWS[CHECK[0]], LOADS[CHECK[1]]) in job.points for job in timing)
    assert len(check.plan) == 32 and check.points == [(0.1, 0.0005)]


# Write one transient a point
POINTS = [(0.01, 0.0005), (0.1, 0.006), (0.4, 0.028)]
WINDOWS = [1e-9, 2e-9, 3e-9]


def test_deck_of_three_points(and_gate):
    plan = [("A", LEADER), ("B", {"A": 1, "C": 0})]
    deck, marks, saved = engine.timing_deck(engine.Job(and_gate, TT, plan, POINTS), WINDOWS)
    lines = deck.splitlines()
    assert lines[0] == "* udslice characterisation: gate tt grid slew 0.01 to 0.4 ns load 0.0005 to 0.028 pF"

    runs = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    assert [lines[number] for number in runs] == [f"tran {spice.number(window / engine.STEPS)} "
                                                  f"{spice.number(engine.START + 2 * window)}" for window in WINDOWS]
    assert [line.split()[1] for line in lines_starting(deck, "wrdata")] == ["waves0.txt", "waves1.txt", "waves2.txt"]
    assert [lines[number + 1].split()[1] for number in runs] == ["waves0.txt", "waves1.txt", "waves2.txt"]
    assert marks == [pytest.approx((engine.START, engine.START + window, engine.START + 2 * window)) for window in WINDOWS]
    assert saved == lines_starting(deck, "wrdata")[2].split()[2:]

    alters = [number for number, line in enumerate(lines) if line.startswith("alter")]
    assert len(alters) == 12
    assert sum(runs[0] < number < runs[1] for number in alters) == 6
    assert sum(runs[1] < number < runs[2] for number in alters) == 6

    full = POINTS[2][0] * 1e-9 / 0.6
    times = [0, engine.START, engine.START + full, engine.START + WINDOWS[2], engine.START + WINDOWS[2] + full]
    vector = " ".join(f"{spice.number(when)} {spice.number(level)}" for when, level in zip(times, [0, 0, VDD, VDD, 0]))
    block = lines[runs[1]:runs[2]]
    assert f"alter @vin_1[pwl] = [ {vector} ]" in block
    assert "alter clz_1 = 2.8e-14" in block and "alter cly_0 = 2.8e-14" in block


# Write no alter line for one point
def test_deck_of_one_point(and_gate):
    deck, marks, _ = engine.timing_deck(engine.Job(and_gate, TT, [("A", LEADER)], POINTS[1:2]), WINDOWS[1:2])
    assert not lines_starting(deck, "alter")
    assert len(lines_starting(deck, "tran ")) == 1 and len(marks) == 1


# Stand in for ngspice with settled or stuck outputs
def waves(stop, vectors, settles):
    """An input pulse one window long and an inverting output 20 ps behind it, or an output stuck high."""
    start, window = engine.START, (stop - engine.START) / 2
    driven = ([0, start, start + 10 * PICO, start + window, start + window + 10 * PICO, stop], [0, 0, VDD, VDD, 0, 0])
    follows = ([0, start + 20 * PICO, start + 40 * PICO, start + window + 20 * PICO, start + window + 40 * PICO, stop],
               [VDD, VDD, 0, 0, VDD, VDD])
    moments = numpy.union1d(numpy.linspace(0, stop, 1001), driven[0] + follows[0])
    output = numpy.interp(moments, *follows) if settles else numpy.full_like(moments, VDD)
    traces = {"v(in_0)": numpy.interp(moments, *driven), "v(y_0)": output}
    rows = zip(moments, *(traces.get(vector, numpy.zeros_like(moments)) for vector in vectors))
    return " ".join(["time", *vectors]) + "\n" + "\n".join(" ".join(f"{value:.15g}" for value in row) for row in rows) + "\n"


class Ngspice:
    def __init__(self, settles=lambda window: True, damage=None):
        self.settles, self.damage = settles, damage or {}
        self.calls, self.points = [], 0

    def __call__(self, deck, folder, title, usage=None):
        folder.mkdir(parents=True, exist_ok=True)
        if usage is not None:
            usage.runs += 1
        stops = [float(line.split()[2]) for line in lines_starting(deck, "tran ")]
        self.calls.append((title, stops))
        for stop, line in zip(stops, lines_starting(deck, "wrdata")):
            name, *vectors = line.split()[1:]
            if name in self.damage:
                text = self.damage[name]
            else:
                text = waves(stop, vectors, self.settles((stop - engine.START) / 2))
            if text is not None:
                self.points += len(text.splitlines()) - 1
                (folder / name).write_text(text)
        return ""


@pytest.fixture
def inverter(tmp_path):
    return gate(tmp_path, {"Y": "!A"}, ("A",))


def stops(windows):
    return [pytest.approx(engine.START + 2 * window, rel=1e-5) for window in windows]


# Measure every point of a settled deck
def test_simulate_settled(inverter, tmp_path, monkeypatch):
    ngspice = Ngspice()
    monkeypatch.setattr(spice, "run", ngspice)
    usage = spice.Usage()
    found = engine.simulate(engine.Job(inverter, TT, [("A", {})], POINTS), tmp_path / "run", usage)
    assert [title for title, _ in ngspice.calls] == ["gate tt grid slew 0.01 to 0.4 ns load 0.0005 to 0.028 pF"]
    assert ngspice.calls[0][1] == stops([engine._window(*point) for point in POINTS])
    assert [entries[0]["load"] for entries in found] == [load for _, load in POINTS]
    for entries in found:
        for rising in (True, False):
            measured = entries[0]["edges"][rising]["outputs"]["Y"]
            assert measured["rising"] is not rising
            assert (measured["delay"], measured["transition"]) == pytest.approx((25 * PICO, 12 * PICO))
    assert (usage.runs, usage.transients, usage.points) == (1, 3, ngspice.points)


# Run an unsettled point again alone
def test_unsettled_point_runs_alone(inverter, tmp_path, monkeypatch):
    first = engine._window(*POINTS[1])
    ngspice = Ngspice(settles=lambda window: abs(window / first - 1) > 1e-4)
    monkeypatch.setattr(spice, "run", ngspice)
    usage = spice.Usage()
    found = engine.simulate(engine.Job(inverter, TT, [("A", {})], POINTS), tmp_path / "run", usage)
    assert len(ngspice.calls) == 2
    assert ngspice.calls[1] == ("gate tt grid slew 0.1 ns load 0.006 pF", stops([2 * first]))
    assert all(entries[0]["edges"][True]["outputs"]["Y"]["delay"] == pytest.approx(25 * PICO) for entries in found)
    assert (usage.runs, usage.transients, usage.points) == (2, 4, ngspice.points)


# Fail a point unsettled on every attempt
def test_unsettled_point_fails_after_retries(inverter, tmp_path, monkeypatch):
    first = engine._window(*POINTS[1])
    ngspice = Ngspice(settles=lambda window: min(abs(window / first - scale) for scale in (1, 2, 4)) > 1e-4)
    monkeypatch.setattr(spice, "run", ngspice)
    with pytest.raises(UdsliceError, match=re.escape("gate tt grid slew 0.1 ns load 0.006 pF: ") + ".*has not settled"):
        engine.simulate(engine.Job(inverter, TT, [("A", {})], POINTS), tmp_path / "run")
    assert len(ngspice.calls) == engine.RETRIES
    assert [calls[1] for calls in ngspice.calls[1:]] == [stops([2 * first]), stops([4 * first])]


# Fail a glitch at once
def test_glitch_fails_without_retry(inverter, tmp_path, monkeypatch):
    rows = [(0, 0, 1.2), (6e-11, 0, 1.2), (1e-10, 1.2, 0), (2e-10, 1.2, 1.2), (3e-10, 1.2, 0), (2e-9, 1.2, 0)]
    glitch = "time v(in_0) v(y_0) i(vvdd_0) i(vin_0)\n" + "".join(f"{when} {driven} {output} 0 0\n" for when, driven, output in rows)
    ngspice = Ngspice(damage={"waves0.txt": glitch})
    monkeypatch.setattr(spice, "run", ngspice)
    with pytest.raises(UdsliceError, match=re.escape("slew 0.01 ns load 0.0005 pF: ") + ".*2 times, not once"):
        engine.simulate(engine.Job(inverter, TT, [("A", {})], POINTS), tmp_path / "run")
    assert len(ngspice.calls) == 1


# Fail a missing or garbled waves file
@pytest.mark.parametrize("text, cause", [
    (None, "waves1.txt: no simulation output"),
    ("time v(in_0)\n0 abc\n", "waves1.txt:2: a value is not a number"),
    ("time v(in_0)\n0 0\n1e-09 1.2\n", "1 waveforms where 4 were saved"),
])
def test_bad_waves_fail(inverter, tmp_path, monkeypatch, text, cause):
    monkeypatch.setattr(spice, "run", Ngspice(damage={"waves1.txt": text}))
    job = engine.Job(inverter, TT, [("A", {})], POINTS)
    with pytest.raises(UdsliceError, match=re.escape(job.label(POINTS[1])) + ".*" + re.escape(cause)):
        engine.simulate(job, tmp_path / "run")


# Report each ended task once
def test_run_all_reports_each_task_once(tmp_path):
    ended = []
    tasks = [(lambda value, folder, usage: value * 2, value) for value in range(8)]
    assert engine.run_all(tasks, tmp_path, 3, lambda index, usage: ended.append(index)) == list(range(0, 16, 2))
    assert sorted(ended) == list(range(8))


def task_that_fails(ran):
    def work(value, folder, usage):
        ran.append(value)
        time.sleep(0.05)
        if value == 1:
            raise UdsliceError("deck 1 failed")
        return value
    return work


# Raise the error of a failing task
def test_run_all_raises_task_error(tmp_path):
    ran = []
    with pytest.raises(UdsliceError, match="deck 1 failed"):
        engine.run_all([(task_that_fails(ran), value) for value in range(3)], tmp_path, 2)
    assert 1 in ran


# Skip tasks queued after a failure
def test_run_all_skips_queued_tasks(tmp_path):
    ran = []
    with pytest.raises(UdsliceError, match="deck 1 failed"):
        engine.run_all([(task_that_fails(ran), value) for value in range(5)], tmp_path, 1)
    assert ran == [0, 1]


# Print a line as each deck, and each cell and corner, ends
def test_progress_lines(capsys):
    tasks = [characteriser.Task(cell, corner, kind, None, 1)
             for cell, corner, kind in [("inv", "tt", "timing"), ("nand", "tt", "timing"), ("inv", "tt", "leakage"),
                                        ("inv", "ss", "timing"), ("nand", "tt", "check")]]
    tasks[1].slew = 0.1
    done = characteriser._progress(tasks, time.monotonic())
    printed = []
    for index, runs in [(0, 2), (1, 1), (3, 4), (2, 1), (4, 5)]:
        done(index, spice.Usage(runs=runs))
        printed.append(capsys.readouterr().out.splitlines())
    assert [len(lines) for lines in printed] == [1, 1, 2, 2, 2]
    assert re.fullmatch(r"deck 1 of 5 done: inv at tt, timing, 2 ngspice runs, \d+ s", printed[0][0])
    assert re.fullmatch(r"deck 2 of 5 done: nand at tt, timing slew 0.1 ns, 1 ngspice runs, \d+ s", printed[1][0])
    assert re.fullmatch(r"deck 3 of 5 done: inv at ss, timing, 4 ngspice runs, \d+ s", printed[2][0])
    assert re.fullmatch(r"inv at ss: 4 ngspice runs; 3 of 5 decks done, 2 left, \d+ s", printed[2][1])
    assert re.fullmatch(r"inv at tt: 3 ngspice runs; 4 of 5 decks done, 1 left, \d+ s", printed[3][1])
    assert re.fullmatch(r"nand at tt: 6 ngspice runs; 5 of 5 decks done, 0 left, \d+ s", printed[4][1])


# Print one row per deck kind
def test_account_rows(capsys):
    tasks = [characteriser.Task("inv", "tt", kind, None, 1) for kind in ("timing", "leakage", "timing", "check")]
    usages = [spice.Usage(1, 2.0, 7, 700), spice.Usage(1, 1.0, 0, 0), spice.Usage(2, 6.0, 1, 500),
              spice.Usage(1, 1.0, 1, 90)]
    characteriser._account(tasks, usages)
    header, *rows = capsys.readouterr().out.splitlines()
    assert header.startswith("deck kind")
    table = {row.split()[0]: row.split()[1:] for row in rows}
    assert len(rows) == 3
    assert table["timing"] == ["3", "8", "8.0", "2.67", "150", "80.0%"]
    assert table["leakage"] == ["1", "0", "1.0", "1.00", "-", "10.0%"]
    assert table["check"] == ["1", "1", "1.0", "1.00", "90", "10.0%"]


TITLE = "gate tt grid slew 0.1 ns load 0.006 pF"


# Count one run and its CPU time
def test_run_counts_usage(kit, ngspice, tmp_path):
    ngspice('i=0; while [ "$i" -lt 20000 ]; do i=$((i + 1)); done; echo "Circuit: gate"')
    usage = spice.Usage(transients=2, points=30)
    assert "Circuit: gate" in spice.run("* gate deck\n.end\n", tmp_path / "run", TITLE, usage)
    assert (usage.runs, usage.transients, usage.points) == (1, 2, 30)
    assert isinstance(usage.seconds, float) and 0 < usage.seconds < 10


# Raise with the title on a failing run
def test_failing_run_names_title(kit, ngspice, tmp_path):
    ngspice('echo "Error: unknown subckt: gate"; exit 1')
    usage = spice.Usage()
    with pytest.raises(UdsliceError, match=re.escape(TITLE)):
        spice.run("* gate deck\n.end\n", tmp_path / "run", TITLE, usage)
    assert usage.runs == 1 and usage.seconds >= 0


# Run without a usage record
def test_run_without_usage(kit, ngspice, tmp_path):
    ngspice('echo "Circuit: gate"')
    assert "Circuit: gate" in spice.run("* gate deck\n.end\n", tmp_path / "run", TITLE)
