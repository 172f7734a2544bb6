# puf_bit pin figures

import pathlib
import re

import pytest

from udslice.bench import netlists, puf_study
from udslice.characteriser import bit, liberty, measure, spice
from udslice.errors import UdsliceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
NETLIST = EXTRACTED / "udslice_puf_bit.spice"
PORTS = "VDD VSS VDDQ PRE_N EVAL RWL RBL"


@pytest.fixture(scope="module")
def cell():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extracted first"
    return bit.describe("udslice_puf_bit", NETLIST)


@pytest.fixture(scope="module")
def found(cell, tt, tmp_path_factory):
    return bit.figures(cell, tt, tmp_path_factory.mktemp("figures"))


def stub_run(charges):
    """A stand-in for spice.run that prints charges[edge] for every capacitance measure of the deck."""
    def run(deck, folder, title, usage=None):
        names = re.findall(r"^\.meas tran (q_(first|second)_\d+) ", deck, re.MULTILINE)
        return "\n".join(f"{name} = {charges[edge]}" for name, edge in names) + "\n"
    return run


# Refuse a logic cell
def test_describe_logic_cell_fails():
    with pytest.raises(UdsliceError, match="udslice_row_drv is a logic cell"):
        bit.describe("udslice_row_drv", EXTRACTED / "udslice_row_drv.spice")


# Refuse a netlist whose ports differ from the slice
@pytest.mark.parametrize("ports", [PORTS.replace(" RBL", ""), PORTS + " CLK"])
def test_describe_other_ports_fails(tmp_path, ports):
    path = tmp_path / "udslice_puf_bit.spice"
    path.write_text(NETLIST.read_text().replace(f".subckt udslice_puf_bit {PORTS}\n", f".subckt udslice_puf_bit {ports}\n"))
    with pytest.raises(UdsliceError, match="differ"):
        bit.describe("udslice_puf_bit", path)


# Refuse a missing netlist
def test_describe_missing_netlist_fails(tmp_path):
    with pytest.raises(UdsliceError, match="absent.spice"):
        bit.describe("udslice_puf_bit", tmp_path / "absent.spice")


# Keep every input capacitance between 1 and 10 fF
def test_input_capacitance_range(cell, found):
    assert sorted(cell.inputs) == ["EVAL", "PRE_N", "RWL"] and cell.measured == cell.inputs + ["RBL"]
    assert sorted(found["pins"]) == ["EVAL", "PRE_N", "RBL", "RWL"]
    for pin, values in found["pins"].items():
        print(f"{pin}: rise {values['rise_capacitance'] * 1e3:.3f} fF, fall {values['fall_capacitance'] * 1e3:.3f} fF")
        assert 0.001 < values["rise_capacitance"] < 0.010
        assert 0.001 < values["fall_capacitance"] < 0.010


# Compare RWL's rise capacitance with a 1 uA charge from 0 V
def test_rwl_capacitance_from_current_charge(tt, found, tmp_path):
    vdd, current = tt.vdd, 1e-6
    text = NETLIST.read_text()
    nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vdd", "PRE_N": "vdd", "EVAL": "0", "RWL": "rwl", "RBL": "vdd"}
    levels = {"t_low": 0.2 * vdd, "t_half": 0.5 * vdd, "t_high": 0.8 * vdd}
    lines = ["* udslice_puf_bit RWL charged by 1 uA"] + spice.model_lines(text, tt)
    lines += [f".include {NETLIST}", f".temp {tt.temp:g}", netlists.instance("x0", text, "udslice_puf_bit", nets),
              f"vvdd vdd 0 {vdd}", f"iin 0 rwl {current}", ".ic v(rwl)=0", ".tran 5p 8n"]
    lines += [f".meas tran {name} WHEN v(rwl)={level:.4f} RISE=1" for name, level in levels.items()]
    log = spice.run("\n".join(lines + [".end"]) + "\n", tmp_path / "charge", "RWL charge")
    times = {name: float(value) for name, value in re.findall(r"^(t_\w+)\s*=\s*(\S+)", log, re.MULTILINE)}

    measured = current * (times["t_high"] - times["t_low"]) / (0.6 * vdd) * 1e12
    figure = found["pins"]["RWL"]["rise_capacitance"]
    print(f"RWL rise capacitance {figure * 1e3:.3f} fF from figures, {measured * 1e3:.3f} fF from a 1 uA charge "
          f"(vdd/2 at {times['t_half'] * 1e9:.3f} ns, 0.8 vdd at {times['t_high'] * 1e9:.3f} ns)")
    assert times["t_low"] < times["t_half"] < times["t_high"]
    assert figure == pytest.approx(measured, rel=0.15)


# Compare the charges of the 20 ps step with a 1 ps step
def test_step_against_fine_step(cell, tt, found, tmp_path, monkeypatch):
    monkeypatch.setattr(bit, "STEP", 1e-12)
    fine = bit.figures(cell, tt, tmp_path)["pins"]
    for pin, values in found["pins"].items():
        for name in ("rise_capacitance", "fall_capacitance"):
            print(f"{pin} {name}: {values[name] * 1e3:.4f} fF at a 20 ps step, {fine[pin][name] * 1e3:.4f} fF at 1 ps")
            assert values[name] == pytest.approx(fine[pin][name], rel=0.002)


# Start PRE_N's source at vdd, so its first edge falls
def test_pre_n_source_starts_high(cell, tt):
    deck, measures = bit.capacitance_deck(cell, tt)
    index = cell.inputs.index("PRE_N")
    source = re.search(rf"^vPRE_N_{index} PRE_N_{index} 0 pwl\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
    levels = [float(value) for value in source[1::2]]
    assert levels[:3] == [tt.vdd, tt.vdd, 0.0]
    assert ("PRE_N", "first", f"q_first_{index}") in measures
    assert ("PRE_N", "second", f"q_second_{index}") in measures


# Take the rising edge as rise_capacitance whatever the idle level
def test_rise_capacitance_follows_idle_level(cell, tt, tmp_path, monkeypatch):
    monkeypatch.setattr(bit.spice, "run", stub_run({"first": -1.2e-15, "second": 2.4e-15}))
    monkeypatch.setattr(bit, "idle_leakage", lambda cell, corner, folder, usage=None: 0.0)
    pins = bit.figures(cell, tt, tmp_path)["pins"]
    assert pins["PRE_N"]["rise_capacitance"] == pytest.approx(0.002)
    assert pins["PRE_N"]["fall_capacitance"] == pytest.approx(0.001)
    for pin in ("EVAL", "RWL"):
        assert pins[pin]["rise_capacitance"] == pytest.approx(0.001)
        assert pins[pin]["fall_capacitance"] == pytest.approx(0.002)

    # Take RBL, held high, like PRE_N
    assert pins["RBL"]["rise_capacitance"] == pytest.approx(0.002)
    assert pins["RBL"]["fall_capacitance"] == pytest.approx(0.001)


# Compare idle leakage with the bit's supply currents beside a row driver
def test_idle_leakage_against_row(cell, tt, tmp_path):
    row_drv = netlists.read_netlist(EXTRACTED / "udslice_row_drv.spice", "udslice_row_drv")
    currents = puf_study.idle_currents(NETLIST.read_text(), row_drv, tt, tmp_path / "row")
    beside = (currents["VDD"] + currents["VDDQ"]) * tt.vdd
    alone = bit.idle_leakage(cell, tt, tmp_path / "alone")
    print(f"idle power {alone * 1e12:.3f} pW alone, {beside * 1e12:.3f} pW beside row_drv, "
          f"RBL draws a further {currents['RBL'] * 1e12:.3f} pA")
    assert alone == pytest.approx(beside, rel=0.2)


# Write the Liberty cell with each pin's own figures
def test_bit_cell_liberty(cell):
    figures = {"pins": {"PRE_N": {"capacitance": 0.0021, "rise_capacitance": 0.0022, "fall_capacitance": 0.0020},
                        "EVAL": {"capacitance": 0.0031, "rise_capacitance": 0.0032, "fall_capacitance": 0.0030},
                        "RWL": {"capacitance": 0.0041, "rise_capacitance": 0.0042, "fall_capacitance": 0.0040},
                        "RBL": {"capacitance": 0.0016, "rise_capacitance": 0.0017, "fall_capacitance": 0.0015}},
               "leakage": 16.5e-12}
    library = liberty.read("library (check) {\n" + liberty.bit_cell(cell, figures) + "}\n")
    (group,) = [item for item in library["groups"] if item["name"] == "cell"]
    assert float(group["attrs"]["cell_leakage_power"]) == pytest.approx(16.5)
    pins = {item["args"][0]: item["attrs"] for item in group["groups"] if item["name"] == "pin"}
    assert sorted(pins) == ["EVAL", "PRE_N", "RBL", "RWL"]
    for pin, values in figures["pins"].items():
        assert pins[pin]["direction"] == ("output" if pin == "RBL" else "input")
        assert pins[pin]["related_power_pin"] == ("VDDQ" if pin == "PRE_N" else "VDD")
        for name, value in values.items():
            assert float(pins[pin][name]) == pytest.approx(value)
    assert pins["RBL"]["three_state"] == "!RWL" and "function" not in pins["RBL"]


# Refuse a three-state output without its capacitance
def test_bit_cell_without_output_capacitance_fails(cell):
    figures = {"pins": {pin: {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
                        for pin in ("PRE_N", "EVAL", "RWL")}, "leakage": 1e-11}
    with pytest.raises(UdsliceError, match="no capacitance of three-state output RBL"):
        liberty.bit_cell(cell, figures)


# Refuse figures without a pin
def test_bit_cell_without_pin_fails(cell):
    figures = {"pins": {"PRE_N": {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}},
               "leakage": 1e-11}
    with pytest.raises(UdsliceError, match="no capacitance of input EVAL"):
        liberty.bit_cell(cell, figures)


# Refuse a garbled charge in the capacitance run
def test_garbled_charge_fails(cell, tt, tmp_path, monkeypatch):
    monkeypatch.setattr(bit.spice, "run", stub_run({"first": "1.2e-1x5", "second": "2.4e-15"}))
    with pytest.raises(measure.MeasureError, match="garbled value"):
        bit.figures(cell, tt, tmp_path)
