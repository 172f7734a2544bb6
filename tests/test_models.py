# Liberty against second simulations

import pathlib
import re

import pytest

from udslice.characteriser import cells, engine, liberty, measure, verilog
from udslice.characteriser.between import library_tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "udslice_row_drv.spice"
LIBRARY = ROOT / "lib" / "udslice_tt.lib"
PORTS = "VDD VSS VDDQ SEL PRE EVAL RD PRE_N_R EVAL_R RWL"
VDD = 1.2


@pytest.fixture(scope="module")
def tables():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extracted first"
    return library_tables(LIBRARY.read_text(), "udslice_row_drv")


@pytest.fixture(scope="module")
def cell():
    library = liberty.read(LIBRARY.read_text())
    return next(group for group in library["groups"] if group["name"] == "cell" and group["args"][0] == "udslice_row_drv")


@pytest.fixture
def simulate(plain_deck):
    """Run a deck of row_drv at tt with trapezoidal steps of at most 1 ps, apart from the characteriser's settings."""
    supplies = f"vvdd VDD 0 {VDD}\nvvddq VDDQ 0 {VDD}\nvvss VSS 0 0"
    return lambda folder, body, control: plain_deck(folder, "row_drv second simulation", NETLIST, supplies, body, control)


def ramp(slew, start, rising):
    full = slew / 0.6
    low, high = (0, VDD) if rising else (VDD, 0)
    return f"pwl(0 {low} {start}n {low} {start + full}n {high})"


# Compare delay and transition between grid points
@pytest.mark.parametrize("rising", [True, False])
def test_delay_and_transition_between_points(tmp_path, simulate, tables, rising):
    slew, load = 0.3, 0.04
    body = (f"vsel SEL 0 {VDD}\nvpre PRE 0 0\nveval EVAL 0 {VDD}\nvrd RD 0 {ramp(slew, 0.1, rising)}\n"
            f"x1 {PORTS} udslice_row_drv\ncl1 PRE_N_R 0 {load}p\ncl2 EVAL_R 0 {load}p\ncl3 RWL 0 {load}p")
    edge = "rise" if rising else "fall"
    control = (f"tran 1p 4n 0 1p\nmeas tran delay trig v(RD) val={VDD / 2} {edge}=1 targ v(RWL) val={VDD / 2} {edge}=1\n"
               f"meas tran low when v(RWL)={0.2 * VDD} {edge}=1\nmeas tran high when v(RWL)={0.8 * VDD} {edge}=1")
    values = simulate(tmp_path, body, control)
    when = "SEL&!PRE&EVAL"
    delay = measure.interpolate(*tables["RD", "RWL", when, f"cell_{edge}"], slew, load)
    transition = measure.interpolate(*tables["RD", "RWL", when, f"{edge}_transition"], slew, load)
    other = measure.interpolate(*tables["RD", "RWL", when, f"{'fall' if rising else 'rise'}_transition"], slew, load)
    print(f"RD to RWL {edge} at {slew} ns, {load} pF: delay {delay * 1e3:.1f} ps against {values['delay'] * 1e12:.1f} ps, "
          f"transition {transition * 1e3:.1f} ps against {abs(values['high'] - values['low']) * 1e12:.1f} ps")
    assert measure.within(delay, values["delay"] * 1e9, 3, 2)
    assert measure.within(transition, abs(values["high"] - values["low"]) * 1e9, 3, 2)
    assert not measure.within(other, transition, 15, 2), "rise and fall are too alike to catch a swapped edge"


# Compare input capacitance with a slow charge from a current source
@pytest.mark.parametrize("pin, side", [("PRE", "vsel SEL 0 1.2\nveval EVAL 0 0\nvrd RD 0 0"),
                                       ("RD", "vsel SEL 0 1.2\nvpre PRE 0 0\nveval EVAL 0 0")])
def test_capacitance_from_current_charge(tmp_path, simulate, cell, pin, side):
    current = 1e-6
    body = (f"{side}\niin 0 {pin} pwl(0 0 10p {current})\n.ic v({pin})=0\nx1 {PORTS} udslice_row_drv\n"
            f"cl1 PRE_N_R 0 6f\ncl2 EVAL_R 0 6f\ncl3 RWL 0 6f")
    control = f"tran 10p 10n 0 10p\nmeas tran full when v({pin})={VDD}"
    values = simulate(tmp_path, body, control)

    # Take the charge from 0 V to the rail, less the half step of the current's 10 ps start
    measured = current * (values["full"] - 5e-12) / VDD * 1e12
    group = next(item for item in cell["groups"] if item["name"] == "pin" and item["args"][0] == pin)
    table = float(group["attrs"]["rise_capacitance"])
    print(f"{pin} rise capacitance {table * 1e3:.3f} fF in Liberty, {measured * 1e3:.3f} fF from a 1 uA charge")
    assert abs(table - measured) <= 0.15 * measured


# Compare leakage with a separate operating point
def test_leakage_state(tmp_path, simulate, cell):
    body = f"vsel SEL 0 0\nvpre PRE 0 0\nveval EVAL 0 0\nvrd RD 0 0\nx1 {PORTS} udslice_row_drv"
    values = simulate(tmp_path, body, "op\nlet total = -(i(vvdd) + i(vvddq)) * 1.2\nprint total")
    measured = values["total"] * 1e12
    group = next(item for item in cell["groups"] if item["name"] == "leakage_power"
                 and item["attrs"]["when"] == "!SEL&!PRE&!EVAL&!RD")
    table = float(group["attrs"]["value"])
    print(f"leakage with every input low: {table:.2f} pW in Liberty, {measured:.2f} pW in ngspice")
    assert abs(table - measured) <= 0.02 * measured

    # Check the cell figure is the mean of the states
    states = [float(item["attrs"]["value"]) for item in cell["groups"] if item["name"] == "leakage_power"]
    assert len(states) == 16
    assert float(cell["attrs"]["cell_leakage_power"]) == pytest.approx(sum(states) / 16, rel=1e-5)


# Compare switching energy with an integral of the supply current
@pytest.mark.parametrize("rising", [True, False])
def test_energy_of_one_edge(tmp_path, simulate, cell, rising):
    slew, load = 0.1, 0.006
    body = (f"vsel SEL 0 {VDD}\nvpre PRE 0 {VDD}\nveval EVAL 0 {VDD}\nvrd RD 0 {ramp(slew, 0.1, rising)}\n"
            f"x1 {PORTS} udslice_row_drv\ncl1 PRE_N_R 0 {load}p\ncl2 EVAL_R 0 {load}p\ncl3 RWL 0 {load}p")
    control = "tran 1p 2.1n 0 1p\nlet supply = -(i(vvdd) + i(vvddq)) * 1.2\nmeas tran energy integ supply from=0.1n to=2.1n"
    values = simulate(tmp_path, body, control)
    leakage = {True: "SEL&PRE&EVAL&RD", False: "SEL&PRE&EVAL&!RD"}
    static = sum(float(item["attrs"]["value"]) for item in cell["groups"] if item["name"] == "leakage_power"
                 and item["attrs"]["when"] in leakage.values()) / 2 * 1e-12
    measured = (values["energy"] - static * 2e-9 - (load * 1e-12 * VDD ** 2 if rising else 0)) * 1e12
    output = next(item for item in cell["groups"] if item["name"] == "pin" and item["args"][0] == "RWL")
    power = next(item for item in output["groups"] if item["name"] == "internal_power"
                 and item["attrs"]["related_pin"] == "RD" and item["attrs"]["when"] == "SEL&PRE&EVAL")
    tables = {table["name"]: table for table in power["groups"]}
    value, _, _ = verilog.table_value(tables["rise_power" if rising else "fall_power"], (3, 3))
    other, _, _ = verilog.table_value(tables["fall_power" if rising else "rise_power"], (3, 3))
    print(f"RD to RWL {'rise' if rising else 'fall'} energy {value * 1e3:.3f} fJ in Liberty, {measured * 1e3:.3f} fJ from the supply integral")
    assert abs(value - measured) <= 0.1 * abs(measured)
    assert abs(other - measured) > 0.2 * abs(measured), "rise and fall energy are too alike to catch a swapped edge"


# Compare a state that takes its leader's run with its own run, away from the check point
@pytest.mark.parametrize("rising", [True, False])
def test_state_without_own_run(tmp_path, simulate, cell, rising):
    slew, load, stop = 0.8, 0.06, 6.1
    states = {"SEL&EVAL&RD": (VDD, VDD), "SEL&!EVAL&!RD": (0, 0)}
    found = {}
    for when, (evaluate, read) in states.items():
        body = (f"vsel SEL 0 {VDD}\nvpre PRE 0 {ramp(slew, 0.1, not rising)}\nveval EVAL 0 {evaluate}\nvrd RD 0 {read}\n"
                f"x1 {PORTS} udslice_row_drv\ncl1 PRE_N_R 0 {load}p\ncl2 EVAL_R 0 {load}p\ncl3 RWL 0 {load}p")
        edge = "rise" if rising else "fall"
        other = "fall" if rising else "rise"
        control = (f"tran 1p {stop}n 0 1p\nlet supply = -(i(vvdd) + i(vvddq)) * {VDD}\n"
                   f"meas tran energy integ supply from=0.1n to={stop}n\n"
                   f"meas tran delay trig v(PRE) val={VDD / 2} {other}=1 targ v(PRE_N_R) val={VDD / 2} {edge}=1")
        folder = tmp_path / when.replace("&", "_").replace("!", "n")
        folder.mkdir()
        values = simulate(folder, body, control)

        # Subtract the mean leakage of the states before and after the edge, and the load's charge on a rising output
        before, after = (f"SEL&!PRE&{when[4:]}", f"SEL&PRE&{when[4:]}") if not rising else (f"SEL&PRE&{when[4:]}", f"SEL&!PRE&{when[4:]}")
        static = sum(float(item["attrs"]["value"]) for item in cell["groups"] if item["name"] == "leakage_power"
                     and _state(item["attrs"]["when"]) in (_state(before), _state(after))) / 2 * 1e-12
        energy = (values["energy"] - static * (stop - 0.1) * 1e-9 - (load * 1e-12 * VDD ** 2 if rising else 0)) * 1e12
        output = next(item for item in cell["groups"] if item["name"] == "pin" and item["args"][0] == "PRE_N_R")
        power = next(item for item in output["groups"] if item["name"] == "internal_power"
                     and item["attrs"]["related_pin"] == "PRE" and item["attrs"]["when"] == when)
        timing = next(item for item in output["groups"] if item["name"] == "timing"
                      and item["attrs"]["related_pin"] == "PRE" and item["attrs"]["when"] == when)
        powers = {table["name"]: table for table in power["groups"]}
        delays = {table["name"]: table for table in timing["groups"]}
        found[when] = {"energy": (verilog.table_value(powers[f"{edge}_power"], (6, 6))[0], energy),
                       "delay": (verilog.table_value(delays[f"cell_{edge}"], (6, 6))[0], values["delay"] * 1e9)}
        print(f"PRE to PRE_N_R {edge} when {when} at {slew} ns, {load} pF: energy {found[when]['energy'][0] * 1e3:.3f} fJ "
              f"in Liberty, {energy * 1e3:.3f} fJ in ngspice; delay {found[when]['delay'][0] * 1e3:.1f} ps in Liberty, "
              f"{values['delay'] * 1e12:.1f} ps in ngspice")

    for when, figures in found.items():
        assert measure.within(*figures["delay"], 3, 2)
        assert abs(figures["energy"][0] - figures["energy"][1]) <= 0.1 * abs(figures["energy"][1])

    # Check the shift between the two states, which is far larger than its error, so a wrong sign shows
    member, leader = found["SEL&EVAL&RD"]["energy"], found["SEL&!EVAL&!RD"]["energy"]
    assert abs((member[0] - leader[0]) - (member[1] - leader[1])) <= 0.1e-3
    assert abs(member[1] - leader[1]) > 1e-3


def _state(when):
    return frozenset(when.split("&"))


# Compare two points of one run with each point run alone
def test_points_of_one_run_equal_runs_alone(tmp_path, tt):
    cell = cells.describe("udslice_row_drv", NETLIST)
    plan = [("RD", {"SEL": 1, "PRE": 0, "EVAL": 0})]
    points = [(0.1, 0.006), (0.8, 0.06)]
    together = engine.simulate(engine.Job(cell, tt, plan, points), tmp_path / "together")
    for number, point in enumerate(points):
        alone = engine.simulate(engine.Job(cell, tt, plan, [point]), tmp_path / f"alone{number}")[0][0]
        for rising_in, edge in alone["edges"].items():
            shared = together[number][0]["edges"][rising_in]
            print(f"RD {'rise' if rising_in else 'fall'} at {point}: delay {edge['outputs']['RWL']['delay'] * 1e12:.3f} ps alone, "
                  f"{shared['outputs']['RWL']['delay'] * 1e12:.3f} ps in one run with another point")
            assert shared["outputs"]["RWL"] == pytest.approx(edge["outputs"]["RWL"], rel=1e-9)
            assert shared["energy"] == pytest.approx(edge["energy"], rel=1e-9)
            assert shared["capacitance"] == pytest.approx(edge["capacitance"], rel=1e-9)


# Check each specify delay is the greatest table entry at the stated point
def test_specify_delays_are_table_entries(tables):
    text = (ROOT / "verilog" / "udslice_row_drv.v").read_text()
    paths = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
    assert len(paths) == 6
    slew_index, load_index = verilog.SPECIFY_POINT
    for related, output, rise, fall in paths:
        for edge, value in (("cell_rise", rise), ("cell_fall", fall)):
            entries = [values[slew_index][load_index] for (pin, out, _, name), (_, _, values) in tables.items()
                       if pin == related and out == output and name == edge]
            assert entries, f"no {edge} of {related} to {output}"
            assert float(value) == pytest.approx(max(entries), abs=5e-5)
