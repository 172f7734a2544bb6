# Read bench tests

import pathlib
import re
import shutil

import numpy
import pytest

from udslice.bench import puf_study, read_bench
from udslice.bench.netlists import instance
from udslice.characteriser import engine, measure, spice
from udslice.errors import UdsliceError
from udslice.slices.col_sense import ColSense

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "udslice.limits.toml"

# Synthetic waves: 1 ps samples, RBL through vdd/2 100 ps after RWL, Q and QB vdd/2 apart 150 ps after EVAL
VDD = 1.2
SAMPLE = 1e-12
DISCHARGE = 100e-12
SPLIT = 150e-12
READ = read_bench.READ_RISE + read_bench.EDGE / 2
SENSE = read_bench.SAE_FALL + read_bench.EDGE / 2
EVALUATED = read_bench.EVAL_RISE + read_bench.EDGE / 2
RELEASED = read_bench.PCH_RISE + read_bench.EDGE / 2


@pytest.fixture(scope="module")
def corners():
    return spice.corners(LIMITS)


@pytest.fixture(scope="module")
def netlists():
    """The netlists of signoff extract; make test extracts them first."""
    for cell in ("udslice_puf_bit", "udslice_col_sense"):
        assert (EXTRACTED / f"{cell}.spice").is_file(), f"{EXTRACTED / cell}.spice is missing: run make extracted first"
    return EXTRACTED


@pytest.fixture(scope="module")
def rows(netlists, corners, tmp_path_factory):
    found = read_bench.run(netlists, corners, tmp_path_factory.mktemp("read_bench"), jobs=2)
    print(read_bench.report(found, corners))
    return found


def knots(points, time):
    times, levels = zip(*points)
    return numpy.interp(time, times, levels)


def synthetic(bit, vdd=VDD, rbl=None, q_end=None, row=None, row_end=None, idle=None):
    """Waves of a clean read of the column whose row 0 holds bit, with any of its traces replaced."""
    time = numpy.arange(round(read_bench.STOP / SAMPLE) + 1) * SAMPLE
    waves = {"time": time}
    for node, (levels, times) in read_bench.phases(vdd).items():
        waves[f"v({node})"] = numpy.interp(time, times, levels)
    expected = (1 - bit) * vdd
    if rbl is None and bit:
        recharge = read_bench.PCH_FALL
        rbl = [(0, vdd), (READ, vdd), (READ + 2 * DISCHARGE, 0), (recharge, 0), (recharge + 1e-10, vdd)]
    waves[f"v(rbl_{bit})"] = knots(rbl or [(0, vdd), (read_bench.STOP, vdd)], time)
    final = expected if q_end is None else q_end
    start = vdd - expected
    waves[f"v(q_{bit})"] = knots([(0, start), (READ, start), (READ + 2e-10, final), (read_bench.STOP, final)], time)

    # Resolve row 0 from precharge, and hold the idle rows at the same bit
    q, qb = row or (bit * vdd, (1 - bit) * vdd)
    q_last, qb_last = row_end or (q, qb)
    for node, held, last in (("q", q, q_last), ("qb", qb, qb_last)):
        points = [(0, vdd), (EVALUATED, vdd), (EVALUATED + 2 * SPLIT, held), (read_bench.RWL_FALL, held)]
        waves[f"v(xbit{bit}_0.{node})"] = knots(points + [(read_bench.STOP, last)], time)
    for number in range(1, read_bench.ROWS):
        q, qb = (idle or {}).get(number, (bit * vdd, (1 - bit) * vdd))
        waves[f"v(xbit{bit}_{number}.q)"] = numpy.full_like(time, q)
        waves[f"v(xbit{bit}_{number}.qb)"] = numpy.full_like(time, qb)
    return waves


def sag(level, vdd=VDD):
    """RBL that falls from vdd at RWL to level at SAE's fall and stays there."""
    return [(0, vdd), (READ, vdd), (SENSE, level), (read_bench.STOP, level)]


# Read both bits at tt and ss on the netlists of signoff extract
def test_reads_both_bits(rows, corners):
    assert [(row.corner, row.bit) for row in rows] == [(corner.name, bit) for corner in corners for bit in (0, 1)]
    vdd = {corner.name: corner.vdd for corner in corners}
    for row in rows:
        assert row.passed, row.failures
        assert row.q_end == pytest.approx(row.expected * vdd[row.corner], abs=read_bench.RAIL * vdd[row.corner])
        assert (row.discharge is not None) == bool(row.bit)
        assert (row.droop is not None) == (not row.bit)
        assert 0 < row.split < 1e-9


def read_current(text, corner, folder):
    """Current of one read stack as RBL falls from vdd to vdd/2, from a DC sweep of RBL, in A.

    PRE_N low holds Q at VDDQ, as a bit of 1 does. The current returned moves the same charge in the same time as
    the swept one, (vdd/2) over the integral of dV/I.
    """
    vdd = corner.vdd
    nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vdd", "PRE_N": "0", "EVAL": "0", "RWL": "vdd", "RBL": "rbl"}
    path = folder / "udslice_puf_bit.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    lines = [f"* read stack at {corner.name}"] + spice.model_lines(text, corner)
    lines += [f".include {path}", f".temp {corner.temp:g}", engine.OPTIONS,
              instance("xbit", text, "udslice_puf_bit", nets), f"vvdd vdd 0 {spice.number(vdd)}",
              f"vrbl rbl 0 {spice.number(vdd)}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vrbl {spice.number(vdd / 2)} {spice.number(vdd)} {spice.number(vdd / 60)}",
              "wrdata stack.txt i(vrbl)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, f"read stack at {corner.name}")
    data = measure.read_wrdata(folder / "stack.txt")
    volts, amps = data["v-sweep"], -data["i(vrbl)"]
    assert len(volts) == 31 and numpy.all(amps > 0)
    return (vdd / 2) / numpy.trapezoid(1 / amps, volts)


def rbl_capacitance(texts, corner, folder):
    """Capacitance of one column's RBL, from the charge that moves it from vdd to vdd/2 in 1 ns, in F.

    Every row has PRE_N and RWL low, and col_sense has SAE and PCH_N high, as in the read.
    """
    vdd = corner.vdd
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* RBL capacitance at {corner.name}"] + spice.model_lines("\n".join(texts.values()), corner)
    for cell, text in texts.items():
        (folder / f"{cell}.spice").write_text(text)
        lines.append(f".include {folder / f'{cell}.spice'}")
    lines += [f".temp {corner.temp:g}", engine.OPTIONS, f"vvdd vdd 0 {spice.number(vdd)}"]
    for number in range(read_bench.ROWS):
        nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vdd", "PRE_N": "0", "EVAL": "0", "RWL": "0", "RBL": "rbl"}
        lines.append(instance(f"xbit{number}", texts["udslice_puf_bit"], "udslice_puf_bit", nets))
    nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vdd", "RBL": "rbl", "PCH_N": "vdd", "SAE": "vdd", "Q": "q"}
    lines.append(instance("xsense", texts["udslice_col_sense"], "udslice_col_sense", nets))
    lines += [f"vrbl rbl 0 {spice.ramp([vdd, vdd, vdd / 2, vdd / 2], [0, 0.5e-9, 1.5e-9, 2e-9])}", ".tran 1p 2n",
              ".meas tran charge INTEG i(vrbl) FROM=0.4n TO=1.9n", ".end"]
    title = f"RBL capacitance at {corner.name}"
    return measure.printed(spice.run("\n".join(lines) + "\n", folder, title), ["charge"], title)["charge"] / (vdd / 2)


def wires(texts):
    """Sum of the capacitors on RBL in the netlists of one column, in F."""
    total = 0.0
    for cell, count in (("udslice_puf_bit", read_bench.ROWS), ("udslice_col_sense", 1)):
        for line in texts[cell].splitlines():
            fields = line.split()
            if len(fields) > 3 and fields[0][0] in "Cc" and "RBL" in fields[1:3]:
                total += count * float(fields[3])
    return total


# Compare the discharge with C_RBL * (vdd/2) / I_read. The bench's time comes out longer, because PCH_N and RWL
# lift RBL above vdd before it falls and the stack reaches its full current only at the end of RWL's edge. The band
# of 0.9 to 1.6 still fails at half or twice the simulated time.
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_discharge_against_hand_calculation(rows, netlists, corners, tmp_path, name):
    corner = next(corner for corner in corners if corner.name == name)
    texts = read_bench.read_netlists(netlists)
    current = read_current(texts["udslice_puf_bit"], corner, tmp_path / "stack")
    capacitance = rbl_capacitance(texts, corner, tmp_path / "capacitance")
    hand = capacitance * (corner.vdd / 2) / current
    (row,) = [row for row in rows if row.corner == name and row.bit == 1]
    print(f"{name}: I_read {current * 1e6:.2f} uA, C_RBL {capacitance * 1e15:.2f} fF ({wires(texts) * 1e15:.2f} fF of "
          f"wires), hand {hand * 1e12:.1f} ps, bench {row.discharge * 1e12:.1f} ps, ratio {row.discharge / hand:.3f}")
    assert wires(texts) < capacitance
    assert 0.9 < row.discharge / hand < 1.6


# Measure a clean read of either bit
@pytest.mark.parametrize("bit", [0, 1])
def test_clean_read(bit):
    row = read_bench.measure_column(synthetic(bit), bit, VDD, "tt")
    assert row.passed, row.failures
    assert row.split == pytest.approx(SPLIT, abs=0.01e-12)
    if bit:
        assert row.discharge == pytest.approx(DISCHARGE, abs=0.01e-12)
        assert row.droop is None
    else:
        assert row.droop == pytest.approx(0.0, abs=1e-9)
        assert row.discharge is None


# Fail Q just outside its rail band and pass it just inside, for either bit
@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("margin, passes", [(0.001, False), (-0.001, True)])
def test_q_past_rail(bit, margin, passes):
    band = read_bench.RAIL * VDD + margin
    q_end = VDD - band if bit == 0 else band
    row = read_bench.measure_column(synthetic(bit, q_end=q_end), bit, VDD)
    assert row.passed == passes
    assert row.q_end == pytest.approx(q_end)
    if not passes:
        band = f"{read_bench.RAIL * VDD:.3f} V of {(1 - bit) * VDD:g} V"
        assert row.failures == [f"Q ends at {q_end:.3f} V, not within {band}"]


# Fail RBL of bit 0 sagging just below vdd/2 at SAE's fall, and pass it just above
@pytest.mark.parametrize("margin, passes", [(-0.001, False), (0.001, True)])
def test_rbl_high_past_half(margin, passes):
    level = VDD / 2 + margin
    row = read_bench.measure_column(synthetic(0, rbl=sag(level)), 0, VDD)
    assert row.passed == passes
    assert row.rbl_at_sense == pytest.approx(level, abs=1e-6)
    assert row.droop == pytest.approx(VDD - level, abs=1e-6)
    if not passes:
        assert row.failures == ["RBL lies below vdd/2 when SAE falls"]


# Fail RBL of bit 1 stopping just above vdd/2 at SAE's fall, and pass it just below
@pytest.mark.parametrize("margin, passes", [(0.001, False), (-0.001, True)])
def test_rbl_low_past_half(margin, passes):
    level = VDD / 2 + margin
    row = read_bench.measure_column(synthetic(1, rbl=sag(level)), 1, VDD)
    assert row.passed == passes
    assert row.rbl_at_sense == pytest.approx(level, abs=1e-6)
    if passes:
        assert row.discharge == pytest.approx((SENSE - READ) * (VDD / 2) / (VDD - level), rel=1e-3)
    else:
        assert row.discharge is None
        assert row.failures == ["RBL does not fall through vdd/2 before SAE falls",
                                "RBL lies above vdd/2 when SAE falls"]


# Fail a latch just short of resolved at the end, pass one just past it, and fail one that has flipped
@pytest.mark.parametrize("gap, failure", [(-0.001, "row 0 is not resolved at the end"), (0.001, None)])
def test_latch_at_end(gap, failure):
    apart = puf_study.RESOLVED * VDD + gap
    row = read_bench.measure_column(synthetic(1, row_end=(VDD, VDD - apart)), 1, VDD)
    assert row.failures == ([failure] if failure else [])


def test_latch_flipped_fails():
    row = read_bench.measure_column(synthetic(1, row_end=(0.0, VDD)), 1, VDD)
    assert row.failures == ["row 0 loses its bit"]


# Refuse row 0 just short of resolved when RWL rises, and pass it just past
@pytest.mark.parametrize("gap, refused", [(-0.001, True), (0.001, False)])
def test_row_unresolved_at_read(gap, refused):
    apart = puf_study.RESOLVED * VDD + gap
    waves = synthetic(0, row=(VDD - apart, VDD), row_end=(0.0, VDD))
    if refused:
        with pytest.raises(UdsliceError, match="row 0: q and qb are only 0.959 V apart"):
            read_bench.measure_column(waves, 0, VDD)
    else:
        assert read_bench.measure_column(waves, 0, VDD).passed


# Refuse row 0 holding the other bit, and an idle row holding the other bit
def test_row_wrong_bit_fails():
    with pytest.raises(UdsliceError, match="row 0 resolves to 1"):
        read_bench.measure_column(synthetic(0, row=(VDD, 0.0)), 0, VDD)


def test_idle_row_wrong_bit_fails():
    with pytest.raises(UdsliceError, match="idle row 2 holds 0, not 1"):
        read_bench.measure_column(synthetic(1, idle={2: (0.0, VDD)}), 1, VDD)


# Take the deeper of two dips as the droop, in either order
@pytest.mark.parametrize("depths", [(0.03, 0.05), (0.05, 0.03)])
def test_droop_takes_deeper_dip(depths):
    first, second = 2.5e-9, 3.0e-9
    rbl = [(0, VDD), (first - 1e-11, VDD), (first, VDD - depths[0]), (first + 1e-11, VDD),
           (second - 1e-11, VDD), (second, VDD - depths[1]), (second + 1e-11, VDD), (read_bench.STOP, VDD)]
    row = read_bench.measure_column(synthetic(0, rbl=rbl), 0, VDD)
    assert row.droop == pytest.approx(0.05, abs=1e-6)


# Take a rise of RBL above vdd as a negative droop
def test_droop_above_vdd():
    rbl = [(0, VDD), (RELEASED - 1e-11, VDD), (RELEASED, VDD + 0.04), (read_bench.STOP, VDD + 0.04)]
    row = read_bench.measure_column(synthetic(0, rbl=rbl), 0, VDD)
    assert row.droop == pytest.approx(-0.04, abs=1e-3)


# Refuse a missing waveform, a short transient and time that does not rise
def test_missing_waveform_fails():
    waves = synthetic(1)
    del waves["v(sae)"]
    with pytest.raises(UdsliceError, match=re.escape("no waveform v(sae)")):
        read_bench.measure_column(waves, 1, VDD)


def test_short_transient_fails():
    waves = {name: wave[:-100] for name, wave in synthetic(1).items()}
    with pytest.raises(UdsliceError, match="ends at 4.4e-09 s, before 4.5e-09 s"):
        read_bench.measure_column(waves, 1, VDD)


def test_time_not_rising_fails():
    waves = synthetic(0)
    waves["time"] = waves["time"].copy()
    waves["time"][10] = waves["time"][9]
    with pytest.raises(UdsliceError, match="does not rise"):
        read_bench.measure_column(waves, 0, VDD)


# Refuse a phase that never switches
def test_missing_edge_fails():
    waves = synthetic(1)
    waves["v(sae)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(UdsliceError, match="phase source: no falling crossing"):
        read_bench.measure_column(waves, 1, VDD)


def write_waves(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(row) + "\n" for row in rows))


@pytest.fixture
def stub_run(monkeypatch):
    """Replace ngspice with a function that writes waves.txt with the given header and rows, or none."""
    def place(names, rows):
        def run(deck, folder, title, usage=None):
            if names is not None:
                write_waves(folder / "waves.txt", names, rows)
            return ""
        monkeypatch.setattr(spice, "run", run)
    return place


def texts():
    return {"udslice_puf_bit": (EXTRACTED / "udslice_puf_bit.spice").read_text(), "udslice_col_sense": ColSense().netlist().cdl()}


# Refuse a run with no output, a garbled value and a missing vector
def test_missing_output_fails(stub_run, tt, tmp_path):
    stub_run(None, [])
    with pytest.raises(UdsliceError, match="read bench tt: .*waves.txt: no simulation output"):
        read_bench.simulate((texts(), tt, "netlists"), tmp_path)


def test_garbled_output_fails(stub_run, tt, tmp_path):
    names = ["time"] + read_bench.vectors()
    stub_run(names, [["0"] * len(names), ["1e-12"] + ["1.2"] * (len(names) - 2) + ["1.2x"]])
    with pytest.raises(UdsliceError, match="read bench tt: .*waves.txt:3: a value is not a number"):
        read_bench.simulate((texts(), tt, "netlists"), tmp_path)


def test_missing_vector_fails(stub_run, tt, tmp_path):
    names = ["time"] + read_bench.vectors()[:-1] + ["v(other)"]
    stub_run(names, [["0"] * len(names), ["1e-12"] * len(names)])
    with pytest.raises(UdsliceError, match=re.escape("none named v(xbit1_3.qb)")):
        read_bench.simulate((texts(), tt, "netlists"), tmp_path)


# Refuse a missing netlist, one without its cell and one with other ports
def test_missing_netlist_fails(tmp_path):
    shutil.copy(EXTRACTED / "udslice_puf_bit.spice", tmp_path / "udslice_puf_bit.spice")
    with pytest.raises(UdsliceError, match="udslice_col_sense.spice: No such file"):
        read_bench.read_netlists(tmp_path)


def test_netlist_without_cell_fails(tmp_path):
    shutil.copy(EXTRACTED / "udslice_puf_bit.spice", tmp_path / "udslice_puf_bit.spice")
    shutil.copy(EXTRACTED / "udslice_puf_bit.spice", tmp_path / "udslice_col_sense.spice")
    with pytest.raises(UdsliceError, match="udslice_col_sense.spice: the netlist holds no subcircuit udslice_col_sense"):
        read_bench.read_netlists(tmp_path)


@pytest.mark.parametrize("ports", ["VDD VSS VDDQ RBL PCH_N SAE", "VDD VSS VDDQ RBL PCH_N SAE Q Q"])
def test_netlist_with_other_ports_fails(tmp_path, ports):
    shutil.copy(EXTRACTED / "udslice_puf_bit.spice", tmp_path / "udslice_puf_bit.spice")
    text = ColSense().netlist().cdl().replace("VDD VSS VDDQ RBL PCH_N SAE Q\n", f"{ports}\n", 1)
    (tmp_path / "udslice_col_sense.spice").write_text(text)
    with pytest.raises(UdsliceError, match="udslice_col_sense.spice: ports .* of udslice_col_sense differ"):
        read_bench.read_netlists(tmp_path)


# Rename a variant with its source on N1's gate, and refuse a netlist with a second .ends
def test_variant_renames_cell():
    text = (EXTRACTED / "udslice_puf_bit.spice").read_text()
    found = read_bench.variant(text, -0.02, "puf_bit_one")
    assert spice.ports(found, "puf_bit_one") == spice.ports(text, "udslice_puf_bit")
    assert found.count("vswept qb_swept qb -0.02\n") == 1
    assert re.search(r"^\.ends puf_bit_one$", found, re.MULTILINE)
    with pytest.raises(UdsliceError):
        spice.ports(found, "udslice_puf_bit")


def test_variant_with_second_ends_fails():
    text = (EXTRACTED / "udslice_puf_bit.spice").read_text() + ".subckt spare A\n.ends\n"
    with pytest.raises(UdsliceError, match="1 .subckt and 2 .ends"):
        read_bench.variant(text, 0.02, "puf_bit_zero")


# Place four rows and one col_sense in each column, with only row 0 on the switching RWL
def test_deck_columns(tt, tmp_path):
    deck = read_bench.deck(texts(), tt, tmp_path)
    for bit, held in ((0, "zero"), (1, "one")):
        bits = [line.split() for line in deck.splitlines() if line.startswith(f"xbit{bit}_")]
        assert [fields[-1] for fields in bits] == [f"puf_bit_{held}"] * 4
        assert [fields[6] for fields in bits] == ["rwl", "0", "0", "0"]
        assert {fields[7] for fields in bits} == {f"rbl_{bit}"}
        assert deck.count(f"xsense{bit} vdd 0 vdd rbl_{bit} pch_n sae q_{bit} udslice_col_sense\n") == 1
    assert ".ic v(q_0)=0 v(xsense0.q2)=1.2 v(q_1)=1.2 v(xsense1.q2)=0\n" in deck
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["puf_bit_one.spice", "puf_bit_zero.spice", "udslice_col_sense.spice"]


# Show a failed row in the report, and refuse a row of an unknown corner
def test_report_shows_failure(corners):
    failed = read_bench.measure_column(synthetic(1, q_end=0.5), 1, VDD, "tt")
    text = read_bench.report([failed], corners)
    assert "| tt | 1 | 0 |" in text and "| fail: Q ends at 0.500 V" in text
    assert "python -m udslice read-bench" in text.splitlines()[2]
    with pytest.raises(UdsliceError, match="corner ff"):
        read_bench.report([read_bench.Read("ff", 1, 0.0, 0.0, 1e-10, None, 1e-10, [])], corners)


def test_run_without_corner_fails(tmp_path):
    with pytest.raises(UdsliceError, match="no corner"):
        read_bench.run(EXTRACTED, [], tmp_path, 1)
