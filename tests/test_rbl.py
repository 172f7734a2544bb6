# RBL's figures against a second simulation

import pathlib
import re

import numpy
import pytest

from udslice.characteriser import liberty, measure, spice
from udslice.slices import SLICES

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "udslice.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
COL_SENSE = "udslice_col_sense"
PUF_BIT = "udslice_puf_bit"
COMPLEMENT = SLICES[COL_SENSE].latch["Q"]["complement"]

# Grid points: the capacitance point with its load on Q, and the enable arc's points (slew ns, load pF)
SLEW = 0.1
Q_LOAD = 0.0005
ENABLE_POINTS = ((0.1, 0.006), (0.4, 0.13))

# Tolerances
PERCENT = 5.0
PICOSECONDS = 2.0

# Edge times of the second decks, away from the characteriser's
RISE_AT, FALL_AT, STOP = 0.5e-9, 2.0e-9, 3.5e-9
EDGE_AT = 0.3e-9

CONTENTION = re.compile(r"/\* PCH_N low while RBL is held low: (\S+) to (\S+) uA of contention from the supplies, "
                        r"not in leakage_power \*/")


@pytest.fixture(scope="module", params=["tt", "ss"])
def corner(request):
    found = {corner.name: corner for corner in spice.corners(LIMITS)}
    assert request.param in found, f"{LIMITS} has no corner {request.param}"
    return found[request.param]


@pytest.fixture(scope="module")
def library(corner):
    path = ROOT / "lib" / f"udslice_{corner.name}.lib"
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


# Liberty groups and figures
def cell_group(text, name):
    cells = [group for group in liberty.read(text)["groups"] if group["name"] == "cell" and group["args"] == [name]]
    assert len(cells) == 1, f"the Liberty holds {len(cells)} cells {name}"
    return cells[0]


def rbl_pin(text, name):
    pins = [group for group in cell_group(text, name)["groups"] if group["name"] == "pin" and group["args"] == ["RBL"]]
    assert len(pins) == 1, f"{name} has {len(pins)} RBL pins"
    return pins[0]


def attribute(pin, name):
    assert name in pin["attrs"], f"RBL has no {name}"
    return float(pin["attrs"][name])


def arc(pin, kind):
    arcs = [group for group in pin["groups"] if group["name"] == "timing" and group["attrs"].get("timing_type") == kind]
    assert len(arcs) == 1, f"RBL has {len(arcs)} {kind} arcs"
    assert arcs[0]["attrs"].get("related_pin") == "PCH_N"
    return arcs[0]


def position(index, value):
    found = [k for k, point in enumerate(index) if abs(point - value) < 1e-9]
    assert found, f"{value:g} is not an index point of {index}"
    return found[0]


def entry(timing, name, slew, load=None):
    tables = [group for group in timing["groups"] if group["name"] == name]
    assert len(tables) == 1, f"the arc has {len(tables)} {name} tables"
    table = tables[0]
    if load is None:
        index_1 = liberty.numbers(table["attrs"]["index_1"][0][0])
        values = liberty.numbers(table["attrs"]["values"][0][0])
        assert len(values) == len(index_1), f"{name} does not fit its index"
        return values[position(index_1, slew)]
    index_1, index_2, rows = liberty.table(table)
    return rows[position(index_1, slew)][position(index_2, load)]


def cell_text(text, name):
    start = text.find(f"cell ({name})")
    assert start >= 0, f"the Liberty holds no cell {name}"
    end = text.find("\n  cell (", start)
    return text[start:] if end < 0 else text[start:end]


# Decks
def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extracted first"
    return path, path.read_text()


def full_ramp(slew):
    return slew * 1e-9 / 0.6


def instance(cell, index, sources):
    """Lines of instance index with a source on each port named in sources; other ports get their own bare nodes."""
    _, text = netlist(cell)
    nodes, lines = [], []
    for port in spice.ports(text, cell):
        if port == "VSS":
            nodes.append("0")
            continue
        node = f"{port.lower()}_{index}"
        nodes.append(node)
        if port in sources:
            lines.append(f"v{node} {node} 0 {sources[port]}")
    return [f"x{index} {' '.join(nodes)} {cell}"] + lines


def deck(cell, corner, title, body, control):
    path, text = netlist(cell)
    lines = [f"* {title}"] + spice.model_lines(text, corner) + [f".include {path}", f".temp {corner.temp:g}"]
    return "\n".join(lines + body + [".control"] + control + [".endc", ".end"]) + "\n"


def transient(folder, cell, corner, title, body, saved, stop, step):
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"save {' '.join(saved)}",
               f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}",
               f"wrdata waves.txt {' '.join(saved)}"]
    print(f"{title}: running ngspice", flush=True)
    spice.run(deck(cell, corner, title, body, control), folder, title)
    return measure.read_wrdata(folder / "waves.txt")


# Measures
def passes(time, value, level, rising):
    above = value > level
    index = numpy.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    assert inside.sum() > 10, f"too few samples between {start:.3g} and {stop:.3g} s"
    return float(numpy.trapezoid(current[inside], time[inside]))


def near(simulated, figure):
    """True where a figure in ns lies within PERCENT or PICOSECONDS of the simulated one."""
    return abs(figure - simulated) <= max(PERCENT / 100 * abs(figure), PICOSECONDS / 1000)


def edge_capacitances(folder, cell, corner, title, instances):
    """Capacitance in pF of each edge of RBL, from a source that ramps it between the rails once each way."""
    vdd, ramp = corner.vdd, full_ramp(SLEW)
    body, saved = [], []
    for index, (start, sources, extra) in enumerate(instances):
        end = vdd - start
        wave = spice.ramp([start, start, end, end, start, start], [0, RISE_AT, RISE_AT + ramp, FALL_AT, FALL_AT + ramp, STOP])
        body += instance(cell, index, {"VDD": spice.number(vdd), "VDDQ": spice.number(vdd), "RBL": wave, **sources})
        body += [line.format(index=index) for line in extra]
        saved.append(f"i(vrbl_{index})")
    waves = transient(folder, cell, corner, title, body, saved, STOP, 2e-12)
    time = waves["time"]
    found = []
    for index, (start, _, _) in enumerate(instances):
        current = waves[f"i(vrbl_{index})"]
        first = charge(time, current, RISE_AT - 0.1e-9, FALL_AT - 0.1e-9)
        second = charge(time, current, FALL_AT - 0.1e-9, STOP)
        found.append((abs(first) / vdd * 1e12, abs(second) / vdd * 1e12))
    return found


@pytest.fixture(scope="module")
def col_sense_edges(corner, tmp_path_factory):
    """RBL's capacitance in pF keyed (SAE level, edge), with PCH_N high and the capacitance point's load on Q."""
    vdd = corner.vdd
    levels = {"SAE low": 0.0, "SAE high": vdd}
    extra = [f"cq_{{index}} q_{{index}} 0 {spice.number(Q_LOAD * 1e-12)}",
             f".nodeset v(q_{{index}})=0 v(x{{index}}.{COMPLEMENT})={spice.number(vdd)}"]
    instances = [(0.0, {"PCH_N": spice.number(vdd), "SAE": spice.number(level)}, extra) for level in levels.values()]
    folder = tmp_path_factory.mktemp(f"col_sense_{corner.name}")
    found = edge_capacitances(folder, COL_SENSE, corner, f"col_sense RBL capacitance at {corner.name}", instances)
    return {(name, edge): value for name, pair in zip(levels, found) for edge, value in zip(("rise", "fall"), pair)}


@pytest.fixture(scope="module")
def puf_bit_edges(corner, tmp_path_factory):
    """RBL's capacitance in pF keyed by edge, held at VDD and driven down and back up while RWL is low."""
    vdd = corner.vdd
    instances = [(vdd, {"PRE_N": spice.number(vdd), "EVAL": "0", "RWL": "0"}, [])]
    folder = tmp_path_factory.mktemp(f"puf_bit_{corner.name}")
    (fall, rise), = edge_capacitances(folder, PUF_BIT, corner, f"puf_bit RBL capacitance at {corner.name}", instances)
    return {"fall": fall, "rise": rise}


# Compare col_sense's RBL capacitance with PCH_N high against the Liberty. The characteriser's figure is the mean of
# four RBL edges at slew 0.1 ns with 0.5 fF on Q: a rise and a fall with SAE high (Q follows) and with SAE low (Q holds).
def test_col_sense_capacitance(corner, library, col_sense_edges):
    for (level, edge), value in col_sense_edges.items():
        print(f"col_sense at {corner.name}: RBL {edge} with {level}, {value * 1e3:.4f} fF")
    simulated = float(numpy.mean(list(col_sense_edges.values())))
    figure = attribute(rbl_pin(library, COL_SENSE), "capacitance")
    print(f"col_sense at {corner.name}: RBL capacitance {figure * 1e3:.4f} fF in the Liberty, {simulated * 1e3:.4f} fF simulated")
    assert figure == pytest.approx(simulated, rel=PERCENT / 100)


# Compare puf_bit's RBL capacitance with RWL low against the Liberty
def test_puf_bit_capacitance(corner, library, puf_bit_edges):
    simulated = (puf_bit_edges["rise"] + puf_bit_edges["fall"]) / 2
    pin = rbl_pin(library, PUF_BIT)
    assert pin["attrs"].get("three_state") == "!RWL"
    figure = attribute(pin, "capacitance")
    print(f"puf_bit at {corner.name}: RBL capacitance {figure * 1e3:.4f} fF in the Liberty, {simulated * 1e3:.4f} fF "
          f"simulated (rise {puf_bit_edges['rise'] * 1e3:.4f} fF, fall {puf_bit_edges['fall'] * 1e3:.4f} fF)")
    assert figure == pytest.approx(simulated, rel=PERCENT / 100)


# Check that the capacitance band rejects half and double the Liberty figure
def test_capacitance_band_catches_factor_of_two(corner, library, col_sense_edges, puf_bit_edges):
    for cell, edges in ((COL_SENSE, col_sense_edges), (PUF_BIT, puf_bit_edges)):
        simulated = float(numpy.mean(list(edges.values())))
        figure = attribute(rbl_pin(library, cell), "capacitance")
        print(f"{cell} at {corner.name}: {simulated * 1e3:.4f} fF simulated, band {PERCENT:g}%, "
              f"half {figure * 500:.4f} fF, double {figure * 2000:.4f} fF")
        assert figure == pytest.approx(simulated, rel=PERCENT / 100)
        for scale in (0.5, 2.0):
            assert figure * scale != pytest.approx(simulated, rel=PERCENT / 100)


# Compare the precharge's rise of a loaded RBL with the three_state_enable tables
def test_three_state_enable(corner, library, tmp_path):
    vdd = corner.vdd
    body = []
    for index, (slew, load) in enumerate(ENABLE_POINTS):
        falling = spice.ramp([vdd, vdd, 0], [0, EDGE_AT, EDGE_AT + full_ramp(slew)])
        body += instance(COL_SENSE, index, {"VDD": spice.number(vdd), "VDDQ": spice.number(vdd), "SAE": "0", "PCH_N": falling})
        body += [f"cl_{index} rbl_{index} 0 {spice.number(load * 1e-12)}", f".ic v(rbl_{index})=0"]
    saved = [f"v({pin}_{index})" for index in range(len(ENABLE_POINTS)) for pin in ("pch_n", "rbl")]
    waves = transient(tmp_path, COL_SENSE, corner, f"col_sense precharge rise at {corner.name}", body, saved, 12e-9, 2e-12)

    # Measure each point against its table entries
    timing = arc(rbl_pin(library, COL_SENSE), "three_state_enable")
    time = waves["time"]
    for index, (slew, load) in enumerate(ENABLE_POINTS):
        middle_in = passes(time, waves[f"v(pch_n_{index})"], vdd / 2, False)
        assert len(middle_in) == 1, f"PCH_N passes vdd/2 {len(middle_in)} times"
        rbl = waves[f"v(rbl_{index})"]
        assert rbl[0] < 0.01 * vdd, f"RBL starts at {rbl[0]:.3g} V"
        times = []
        for share in (0.2, 0.5, 0.8):
            found = passes(time, rbl, share * vdd, True)
            assert len(found) == 1, f"RBL passes {share:g} of vdd {len(found)} times at load {load:g} pF"
            times.append(found[0])
        delay, transition = (times[1] - middle_in[0]) * 1e9, (times[2] - times[0]) * 1e9
        figures = (entry(timing, "cell_rise", slew, load), entry(timing, "rise_transition", slew, load))
        print(f"col_sense at {corner.name}, slew {slew:g} ns, load {load:g} pF: cell_rise {figures[0]:.4f} ns in the "
              f"Liberty, {delay:.4f} ns simulated; rise_transition {figures[1]:.4f} ns, {transition:.4f} ns simulated")
        assert near(delay, figures[0])
        assert near(transition, figures[1])


# Compare the turn-off of the precharge current into a held RBL with the three_state_disable tables
def test_three_state_disable(corner, library, tmp_path):
    vdd = corner.vdd
    rising = spice.ramp([0, 0, vdd], [0, EDGE_AT, EDGE_AT + full_ramp(SLEW)])
    body = instance(COL_SENSE, 0, {"VDD": spice.number(vdd), "VDDQ": spice.number(vdd), "SAE": "0", "PCH_N": rising,
                                   "RBL": spice.number(vdd / 2)})
    waves = transient(tmp_path, COL_SENSE, corner, f"col_sense precharge turn-off at {corner.name}", body,
                      ["v(pch_n_0)", "i(vrbl_0)"], EDGE_AT + 1.5e-9, 1e-12)
    time, current = waves["time"], numpy.abs(waves["i(vrbl_0)"])

    # Time the current's fall from its level before the edge
    before = float(numpy.interp(EDGE_AT - 0.01e-9, time, current))
    assert before > 1e-6, f"only {before * 1e6:.3g} uA flows into RBL while PCH_N is low"
    middle_in = passes(time, waves["v(pch_n_0)"], vdd / 2, True)
    assert len(middle_in) == 1, f"PCH_N passes vdd/2 {len(middle_in)} times"
    high, low = passes(time, current, 0.9 * before, False), passes(time, current, 0.1 * before, False)
    assert len(high) and len(low), "the precharge current never falls through 90% and 10% of its level"
    delay, transition = (low[-1] - middle_in[0]) * 1e9, (low[-1] - high[-1]) * 1e9

    timing = arc(rbl_pin(library, COL_SENSE), "three_state_disable")
    figures = (entry(timing, "cell_fall", SLEW), entry(timing, "fall_transition", SLEW))
    print(f"col_sense at {corner.name}: {before * 1e6:.2f} uA into RBL at vdd/2 before PCH_N rises; "
          f"cell_fall {figures[0]:.4f} ns in the Liberty, {delay:.4f} ns simulated; "
          f"fall_transition {figures[1]:.4f} ns, {transition:.4f} ns simulated")
    assert near(delay, figures[0])
    assert near(transition, figures[1])


# Compare the supply current of PCH_N low against a grounded RBL with the Liberty comment
def test_contention_current(corner, library, tmp_path):
    vdd = corner.vdd
    match = CONTENTION.search(cell_text(library, COL_SENSE))
    assert match, "col_sense has no comment with the contention current"
    low, high = (float(value) for value in match.groups())

    # Hold RBL at 0 V with SAE low (Q high) and with SAE high
    body, names = [], []
    for index, (sae, q) in enumerate(((0.0, vdd), (vdd, 0.0))):
        body += instance(COL_SENSE, index, {"VDD": spice.number(vdd), "VDDQ": spice.number(vdd), "PCH_N": "0",
                                            "RBL": "0", "SAE": spice.number(sae)})
        body.append(f".nodeset v(q_{index})={spice.number(q)} v(x{index}.{COMPLEMENT})={spice.number(vdd - q)}")
        names += [f"i(vvdd_{index})", f"i(vvddq_{index})"]
    title = f"col_sense contention at {corner.name}"
    print(f"{title}: running ngspice", flush=True)
    log = spice.run(deck(COL_SENSE, corner, title, body, ["op", f"print {' '.join(names)}"]), tmp_path, title)
    printed = measure.printed(log, names, title)

    for index, level in enumerate(("low", "high")):
        current = -(printed[f"i(vvdd_{index})"] + printed[f"i(vvddq_{index})"]) * 1e6
        print(f"col_sense at {corner.name}: {current:.2f} uA from the supplies with SAE {level}, "
              f"{low:g} to {high:g} uA in the Liberty comment")
        assert (1 - PERCENT / 100) * low <= current <= (1 + PERCENT / 100) * high


# Check that no leakage state of col_sense holds RBL low against the precharge
def test_leakage_leaves_out_contention(library):
    conditions = [group["attrs"].get("when", "") for group in cell_group(library, COL_SENSE)["groups"]
                  if group["name"] == "leakage_power"]
    print(f"col_sense: {len(conditions)} leakage states: {', '.join(conditions)}")
    assert conditions
    assert not [when for when in conditions if {"!RBL", "!PCH_N"} <= set(when.split("&"))]
