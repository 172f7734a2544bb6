# puf_bit study tests

import pathlib

import pytest

from udslice.bench import netlists, puf_study
from udslice.characteriser import measure, spice
from udslice.errors import UdsliceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
PLANTED = 0.010
LOAD = "rtest bit_vddq 0 1meg"


@pytest.fixture(scope="module")
def bit():
    path = EXTRACTED / "udslice_puf_bit.spice"
    assert path.is_file(), f"{path} is missing: run make extracted first"
    return netlists.read_netlist(path, "udslice_puf_bit")


@pytest.fixture(scope="module")
def row_drv():
    path = EXTRACTED / "udslice_row_drv.spice"
    assert path.is_file(), f"{path} is missing: run make extracted first"
    return netlists.read_netlist(path, "udslice_row_drv")


def latch_nmos(text, gate, drain):
    """The one sg13_lv_nmos line with its gate on gate and its drain or source on drain."""
    (line,) = [line for line in text.splitlines() if "sg13_lv_nmos" in line.split()
               and line.split()[2] == gate and drain in line.split()[1:4:2]]
    return line


def moved(line, gate):
    fields = line.split()
    return " ".join(fields[:2] + [gate] + fields[3:])


@pytest.fixture(scope="module")
def planted(bit):
    """The extracted bit with +10 mV in series with N2's gate (gate on Q, drain on QB)."""
    # Plant the source by hand rather than with gate_source, so that a wrong sense in gate_source cannot cancel out
    n2 = latch_nmos(bit, "q", "qb")
    return bit.replace(n2 + "\n", f"{moved(n2, 'q_planted')}\nvplanted q_planted q {PLANTED}\n")


@pytest.fixture(scope="module")
def balance(bit, tt, tmp_path_factory):
    found = puf_study.offset(bit, tt, tmp_path_factory.mktemp("offset_extracted"), bound=0.03, steps=8)
    print(f"extracted puf_bit balances at {found * 1e3:+.3f} mV on N1's gate")
    return found


@pytest.fixture(scope="module")
def planted_balance(planted, tt, tmp_path_factory):
    found = puf_study.offset(planted, tt, tmp_path_factory.mktemp("offset_planted"), bound=0.03, steps=8)
    print(f"puf_bit with {PLANTED * 1e3:g} mV on N2's gate balances at {found * 1e3:+.3f} mV on N1's gate")
    return found


@pytest.fixture(scope="module")
def vdd_first(bit, row_drv, tt, tmp_path_factory):
    return puf_study.power_up(bit, row_drv, tt, tmp_path_factory.mktemp("power_up"))


def without(text, line):
    assert text.count(line + "\n") == 1
    return text.replace(line + "\n", "")


# Move only N1's gate and add the source after it
def test_gate_source_moves_n1_only(bit):
    lines = bit.splitlines()
    n1 = latch_nmos(bit, "qb", "q")
    index = lines.index(n1)
    edited = netlists.gate_source(bit, 0.0125).splitlines()
    expected = lines[:index] + [moved(n1, "qb_swept"), "vswept qb_swept qb 0.0125"] + lines[index + 1:]
    assert edited == expected
    print(f"gate_source edits line {index + 1} of {len(lines)}")


# Refuse a netlist with no N1
def test_gate_source_without_device_fails(bit):
    with pytest.raises(UdsliceError, match="holds 0 sg13_lv_nmos"):
        netlists.gate_source(without(bit, latch_nmos(bit, "qb", "q")), 0.01)


# Refuse a netlist with two devices in N1's place
def test_gate_source_with_two_devices_fails(bit):
    n1 = latch_nmos(bit, "qb", "q")
    doubled = bit.replace(n1 + "\n", f"{n1}\nXtwin{n1[n1.index(' '):]}\n")
    with pytest.raises(UdsliceError, match="holds 2 sg13_lv_nmos"):
        netlists.gate_source(doubled, 0.01)


# Refuse N1 continued on a + line
def test_gate_source_with_continued_device_fails(bit):
    n1 = latch_nmos(bit, "qb", "q")
    continued = bit.replace(n1, n1.replace(" sg13_lv_nmos ", " sg13_lv_nmos\n+ "))
    with pytest.raises(UdsliceError, match="continued on a \\+ line"):
        netlists.gate_source(continued, 0.01)


# Join ports in the netlist's own order
def test_instance_follows_port_order():
    text = ".subckt udslice_puf_bit RBL RWL EVAL PRE_N VDDQ VSS VDD\n.ends\n"
    nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vddq", "PRE_N": "pre_n", "EVAL": "eval", "RWL": "rwl", "RBL": "rbl",
            "SPARE": "spare"}
    assert netlists.instance("x1", text, "udslice_puf_bit", nets) == "x1 rbl rwl eval pre_n vddq 0 vdd udslice_puf_bit"


# Refuse a port with no net
def test_instance_without_port_fails(bit):
    nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vddq", "PRE_N": "pre_n", "EVAL": "eval", "RWL": "rwl"}
    with pytest.raises(UdsliceError, match="ports RBL"):
        netlists.instance("x1", bit, "udslice_puf_bit", nets)


# Check the sense and scale of the offset against a planted source on N2's gate. A higher gate on N2 pulls QB down
# harder and Q tends to 1, so N1 needs 10 mV more on its own gate to balance it. The shift is +10 mV, not -10 mV.
# Each search ends within 60 mV / 2**9 of its balance, well inside the 0.5 mV tolerance.
def test_offset_follows_planted_source(balance, planted_balance):
    shift = planted_balance - balance
    print(f"planted {PLANTED * 1e3:g} mV moves the balance by {shift * 1e3:+.3f} mV")
    assert shift == pytest.approx(PLANTED, abs=0.5e-3)


# Refuse a bound of 9 mV just short of the planted balance
def test_offset_bound_short_of_planted_balance(planted, planted_balance, tt, tmp_path):
    assert 0.009 < planted_balance < 0.012
    with pytest.raises(UdsliceError, match="no balance point"):
        puf_study.offset(planted, tt, tmp_path / "bound_009", bound=0.009, steps=0)


# Find the planted balance within a bound of 12 mV
def test_offset_bound_past_planted_balance(planted, planted_balance, tt, tmp_path):
    found = puf_study.offset(planted, tt, tmp_path / "bound_012", bound=0.012, steps=3)
    assert found == pytest.approx(planted_balance, abs=0.024 / 2**4 + 0.03 / 2**9)


# Find the balance in either sense of the bit
@pytest.mark.parametrize("ones_above", [True, False])
def test_offset_in_either_sense(monkeypatch, tmp_path, ones_above):
    monkeypatch.setattr(puf_study, "resolve", lambda text, corner, folder, volts: int((volts > 0.004) == ones_above))
    found = puf_study.offset("", None, tmp_path, bound=0.01, steps=12)
    assert found == pytest.approx(0.004, abs=0.02 / 2**12)


# Refuse a latch that is not apart enough when read
def test_resolve_short_of_resolved_fails(bit, tt, tmp_path, monkeypatch):
    monkeypatch.setattr(puf_study, "RESOLVED", 1.01)
    with pytest.raises(UdsliceError, match="apart when read"):
        puf_study.resolve(bit, tt, tmp_path / "resolve", -0.03)


# Read Q high with N1's gate held 30 mV low
def test_resolve_with_weak_n1(bit, tt, tmp_path):
    found = puf_study.resolve(bit, tt, tmp_path / "resolve", -0.03)
    print(f"puf_bit resolves to {found} with -30 mV on N1's gate")
    assert found == 1


# Compare idle currents with a 1 Mohm load on VDDQ
def test_idle_currents_with_load(bit, row_drv, tt, tmp_path):
    plain = puf_study.idle_currents(bit, row_drv, tt, tmp_path / "plain")
    loaded = puf_study.idle_currents(bit, row_drv, tt, tmp_path / "loaded", extra=(LOAD,))
    rise = loaded["VDDQ"] - plain["VDDQ"]
    print(f"idle VDDQ rises by {rise * 1e6:.5f} uA with 1 Mohm, VDD by {(loaded['VDD'] - plain['VDD']) * 1e12:.3g} pA, "
          f"RBL by {(loaded['RBL'] - plain['RBL']) * 1e12:.3g} pA")
    assert rise == pytest.approx(tt.vdd / 1e6, rel=0.01)
    assert loaded["VDD"] == pytest.approx(plain["VDD"], abs=1e-12)
    assert loaded["RBL"] == pytest.approx(plain["RBL"], abs=1e-12)


# Compare power-up currents with a 1 Mohm load on VDDQ
def test_power_up_with_load(bit, row_drv, tt, tmp_path, vdd_first):
    loaded = puf_study.power_up(bit, row_drv, tt, tmp_path / "loaded", extra=(LOAD,))
    rise = loaded["VDDQ final"] - vdd_first["VDDQ final"]
    print(f"final VDDQ rises by {rise * 1e6:.5f} uA with 1 Mohm, peak {loaded['VDDQ peak'] * 1e6:.4f} uA")
    assert rise == pytest.approx(tt.vdd / 1e6, rel=0.01)
    assert loaded["VDDQ peak"] >= tt.vdd / 1e6


# Keep the VDDQ peak small with VDD first
def test_power_up_vdd_first(vdd_first):
    print(f"VDD first: VDDQ peak {vdd_first['VDDQ peak'] * 1e9:.3f} nA")
    assert vdd_first["VDDQ peak"] < 1e-6


# Show forward-biased junctions with VDDQ first
def test_power_up_vddq_first(bit, row_drv, tt, tmp_path):
    found = puf_study.power_up(bit, row_drv, tt, tmp_path / "vddq_first", vddq_first=True)
    print(f"VDDQ first: VDDQ peak {found['VDDQ peak'] * 1e3:.3f} mA")
    assert found["VDDQ peak"] > 1e-3


# Take the larger current of either sense as the peak
@pytest.mark.parametrize("peak, floor", [(2e-6, -5e-6), (5e-6, -2e-6)])
def test_power_up_peak_takes_larger(monkeypatch, bit, row_drv, tt, tmp_path, peak, floor):
    log = "\n".join(f"{kind}_{source} = {value:g}" for source in ("bit_vdd", "bit_vddq")
                    for kind, value in (("peak", peak), ("floor", floor), ("end", -1e-12)))
    monkeypatch.setattr(spice, "run", lambda deck, folder, title: log)
    found = puf_study.power_up(bit, row_drv, tt, tmp_path)
    assert found == {"VDD peak": 5e-6, "VDD final": 1e-12, "VDDQ peak": 5e-6, "VDDQ final": 1e-12}


# Refuse a garbled printed value
def test_printed_garbled_value_fails():
    with pytest.raises(UdsliceError, match="garbled value"):
        measure.printed("q_end = 1.2\nqb_end = 1.2e-0x\n", ["q_end", "qb_end"], "resolve")


# Refuse a missing printed value
def test_printed_missing_value_fails():
    with pytest.raises(UdsliceError, match="printed no qb_end"):
        measure.printed("q_end = 1.2\n", ["q_end", "qb_end"], "resolve")
