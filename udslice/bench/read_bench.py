# Read bench

import dataclasses
import pathlib
import re

import numpy

from ..characteriser import engine, measure, spice
from ..errors import UdsliceError
from ..slices import SLICES
from . import puf_study
from .netlists import gate_source, instance, read_netlist

COMMAND = "python -m udslice read-bench"
ROWS = 4
PORTS = {cell: set(SLICES[cell]().netlist().ports) for cell in ("udslice_puf_bit", "udslice_col_sense")}

# Inner net of col_sense that holds the complement of Q
COMPLEMENT = SLICES["udslice_col_sense"].latch["Q"]["complement"]

# Set each bit with 20 mV in series with N1's gate, negative for 1. That is about one sigma of a latch NMOS in the
# kit's mismatch model (19.7 mV at 0.30 by 0.13 um) and about 40 times the built-in offset of reports/puf_bit.md,
# so row 0 splits like a typical mismatch sample and the layout does not decide the bit.
OFFSET = 0.020

# Phase edges in s, each ramp EDGE long. The idle rows resolve first and return to puf_bit's idle levels, with EVAL
# low as row_drv leaves an unselected row. Row 0 keeps the phases of puf_bias, and PCH_N rises 1.1 ns after its EVAL,
# later than the 1.0 ns in which puf_split must see every mismatch sample split.
EDGE = 50e-12
IDLE_PRE_RISE, IDLE_EVAL_RISE, IDLE_EVAL_FALL = 0.3e-9, 0.4e-9, 0.9e-9
PRE_RISE, EVAL_RISE = puf_study.PRE_RISE, puf_study.EVAL_RISE
PCH_RISE = 2.2e-9
READ_RISE = 2.3e-9
SAE_FALL = 3.3e-9
RWL_FALL = 3.5e-9
PCH_FALL = 3.6e-9
STOP = 4.5e-9

# Longest time step
STEP = 5e-12

# Share of vdd within which Q must end at its rail
RAIL = 0.1


@dataclasses.dataclass
class Read:
    corner: str
    bit: int
    rbl_at_sense: float
    q_end: float
    discharge: float | None
    droop: float | None
    split: float
    failures: list
    netlists: str = ""

    @property
    def expected(self):
        return 1 - self.bit

    @property
    def passed(self):
        return not self.failures


# Netlists
def read_netlists(folder):
    """The texts of udslice_puf_bit.spice and udslice_col_sense.spice in folder."""
    folder = pathlib.Path(folder)
    return {cell: read_netlist(folder / f"{cell}.spice", cell, PORTS[cell])
            for cell in ("udslice_puf_bit", "udslice_col_sense")}


def variant(text, volts, name):
    """puf_bit with volts in series with N1's gate, renamed to name so that both variants fit in one deck."""
    edited = gate_source(text, volts)
    flags = re.IGNORECASE | re.MULTILINE
    edited, heads = re.subn(r"^(\.subckt\s+)udslice_puf_bit(?=\s)", rf"\g<1>{name}", edited, flags=flags)
    edited, tails = re.subn(r"^(\.ends)([ \t]+udslice_puf_bit)?[ \t]*$", rf"\g<1> {name}", edited, flags=flags)
    if heads != 1 or tails != 1:
        raise UdsliceError(f"the puf_bit netlist has {heads} .subckt and {tails} .ends lines, "
                           f"and the bench needs one of each")
    return edited


# Deck
def _pulse(vdd, rise=None, fall=None):
    """Levels and times of a phase that starts low, rises at rise and falls at fall, where given."""
    levels, times = [0.0], [0.0]
    for at, level in ((rise, vdd), (fall, 0.0)):
        if at is not None:
            levels += [levels[-1], level]
            times += [at, at + EDGE]
    return levels, times


def phases(vdd):
    """Levels and times of every phase source, keyed by its node."""
    return {
        "pre_n": _pulse(vdd, PRE_RISE),
        "eval": _pulse(vdd, EVAL_RISE),
        "pre_n_idle": _pulse(vdd, IDLE_PRE_RISE),
        "eval_idle": _pulse(vdd, IDLE_EVAL_RISE, IDLE_EVAL_FALL),
        "pch_n": _pulse(vdd, PCH_RISE, PCH_FALL),
        "rwl": _pulse(vdd, READ_RISE, RWL_FALL),
        "sae": _pulse(vdd, READ_RISE, SAE_FALL),
    }


def vectors():
    """Saved vectors of the deck in their order, after time."""
    names = ["v(pch_n)", "v(eval)", "v(rwl)", "v(sae)"]
    for bit in (0, 1):
        names += [f"v(rbl_{bit})", f"v(q_{bit})"]
        for row in range(ROWS):
            names += [f"v(xbit{bit}_{row}.q)", f"v(xbit{bit}_{row}.qb)"]
    return names


def deck(texts, corner, folder):
    """A deck of two columns, one for each bit, each with ROWS puf_bit on its RBL and one col_sense.

    The netlists that the deck includes are written to folder. Row 0 of each column is read.
    """
    vdd = corner.vdd
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bit_text = texts["udslice_puf_bit"]
    names = ("puf_bit_zero", "puf_bit_one")
    cells = {names[bit]: variant(bit_text, -OFFSET if bit else OFFSET, names[bit]) for bit in (0, 1)}
    included = dict(cells, udslice_col_sense=texts["udslice_col_sense"])

    # Include both variants and col_sense
    paths = []
    for name, text in included.items():
        paths.append(folder / f"{name}.spice")
        paths[-1].write_text(text)
    lines = engine.deck_header(f"udslice read bench at {corner.name}", corner, paths)
    lines.append(f"vvdd vdd 0 {spice.number(vdd)}")
    lines += [f"v{node} {node} 0 {spice.ramp(*phase)}" for node, phase in phases(vdd).items()]

    # Place the columns. Every row holds the column's bit, because the leakage of idle rows moves RBL by microvolts
    # in the read.
    for bit in (0, 1):
        for row in range(ROWS):
            nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vdd", "RBL": f"rbl_{bit}"}
            if row == 0:
                nets.update(PRE_N="pre_n", EVAL="eval", RWL="rwl")
            else:
                nets.update(PRE_N="pre_n_idle", EVAL="eval_idle", RWL="0")
            lines.append(instance(f"xbit{bit}_{row}", cells[names[bit]], names[bit], nets))
        nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vdd", "RBL": f"rbl_{bit}", "PCH_N": "pch_n", "SAE": "sae",
                "Q": f"q_{bit}"}
        lines.append(instance(f"xsense{bit}", texts["udslice_col_sense"], "udslice_col_sense", nets))

    # Start Q opposite to the level it must capture, so that col_sense switches and kicks RBL, which droops RBL
    # more and slows its discharge. The latch stores its level inside, so its complement net is set as well.
    lines.append(f".ic v(q_0)=0 v(xsense0.{COMPLEMENT})={spice.number(vdd)} v(q_1)={spice.number(vdd)} "
                 f"v(xsense1.{COMPLEMENT})=0")

    saved = vectors()
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"save {' '.join(saved)}",
              f"tran {spice.number(EDGE / 10)} {spice.number(STOP)} 0 {spice.number(STEP)}",
              f"wrdata waves.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurement
def check_vectors(data, saved):
    """Raise unless the columns of read_wrdata are time and exactly the saved vectors."""
    names = [name for name in data if name != "time"]
    missing = [name for name in ["time"] + saved if name not in data]
    if missing or len(names) != len(saved):
        text = f"{len(names)} waveforms where {len(saved)} were saved"
        raise measure.MeasureError(text + (f", and none named {', '.join(missing[:3])}" if missing else ""))
    return data


def _wave(waves, name):
    if name not in waves:
        raise measure.MeasureError(f"no waveform {name}")
    return numpy.asarray(waves[name], dtype=float)


def _at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"the transient from {time[0]:.4g} to {time[-1]:.4g} s does not hold {at:.4g} s")
    return float(numpy.interp(at, time, wave))


def held_bit(time, q, qb, at, vdd, what):
    """1 when q lies above qb at time at, 0 below; raises unless they are RESOLVED * vdd apart."""
    gap = _at(time, q, at) - _at(time, qb, at)
    if abs(gap) < puf_study.RESOLVED * vdd:
        raise measure.MeasureError(f"{what}: q and qb are only {abs(gap):.3f} V apart at {at * 1e9:.3f} ns")
    return int(gap > 0)


def lowest(time, wave, start, end):
    """The least value of wave from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    return float(numpy.min(numpy.concatenate(([_at(time, wave, start), _at(time, wave, end)], wave[inside]))))


def measure_column(waves, bit, vdd, corner=""):
    """The read of the column that holds bit in row 0, from the deck's waves."""
    half = vdd / 2
    what = f"{corner} bit {bit}".strip()
    time = _wave(waves, "time")
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise measure.MeasureError(f"{what}: the time vector does not rise")
    if time[-1] < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"{what}: the transient ends at {time[-1]:.4g} s, before {STOP:.4g} s")
    rbl, q_out = _wave(waves, f"v(rbl_{bit})"), _wave(waves, f"v(q_{bit})")

    # Find the edges
    try:
        evaluated = measure.crossing(time, _wave(waves, "v(eval)"), half, True)
        released = measure.crossing(time, _wave(waves, "v(pch_n)"), half, True)
        read = measure.crossing(time, _wave(waves, "v(rwl)"), half, True, after=released)
        sensed = measure.crossing(time, _wave(waves, "v(sae)"), half, False, after=read)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{what}: phase source: {error}") from None

    # Check the bit of every row
    q, qb = _wave(waves, f"v(xbit{bit}_0.q)"), _wave(waves, f"v(xbit{bit}_0.qb)")
    found = held_bit(time, q, qb, read, vdd, f"{what} row 0")
    if found != bit:
        raise UdsliceError(f"{what}: row 0 resolves to {found} with {OFFSET * 1e3:g} mV on N1's gate")
    for row in range(1, ROWS):
        idle_q, idle_qb = _wave(waves, f"v(xbit{bit}_{row}.q)"), _wave(waves, f"v(xbit{bit}_{row}.qb)")
        idle = held_bit(time, idle_q, idle_qb, sensed, vdd, f"{what} row {row}")
        if idle != bit:
            raise UdsliceError(f"{what}: idle row {row} holds {idle}, not {bit}")
    try:
        split = measure.crossing(time, numpy.abs(q - qb), half, True, after=evaluated) - evaluated
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{what}: latch split: {error}") from None

    # Measure RBL and Q
    failures = []
    rbl_at_sense = _at(time, rbl, sensed)
    q_end = float(q_out[-1])
    discharge = droop = None
    if bit:
        falls = measure.crossings(time, rbl, half, False, after=read, before=sensed)
        if falls:
            discharge = falls[0] - read
        else:
            failures.append("RBL does not fall through vdd/2 before SAE falls")
        if rbl_at_sense >= half:
            failures.append("RBL lies above vdd/2 when SAE falls")
    else:
        droop = vdd - lowest(time, rbl, released, sensed)
        if rbl_at_sense <= half:
            failures.append("RBL lies below vdd/2 when SAE falls")
    expected = 1 - bit
    if abs(q_end - expected * vdd) > RAIL * vdd:
        failures.append(f"Q ends at {q_end:.3f} V, not within {RAIL * vdd:.3f} V of {expected * vdd:g} V")
    try:
        if held_bit(time, q, qb, time[-1], vdd, what) != bit:
            failures.append("row 0 loses its bit")
    except measure.MeasureError:
        failures.append("row 0 is not resolved at the end")
    return Read(corner, bit, rbl_at_sense, q_end, discharge, droop, split, failures)


# Runs
def simulate(task, folder, usage=None):
    """Both reads at one corner, as Read rows for bit 0 and bit 1."""
    texts, corner, source = task
    folder = pathlib.Path(folder)
    title = f"read bench {corner.name}"
    spice.run(deck(texts, corner, folder), folder, title, usage)
    try:
        waves = check_vectors(measure.read_wrdata(folder / "waves.txt"), vectors())
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{title}: {error}") from None
    if usage is not None:
        usage.transients += 1
        usage.points += len(waves["time"])
    rows = []
    for bit in (0, 1):
        row = measure_column(waves, bit, corner.vdd, corner.name)
        row.netlists = str(source)
        rows.append(row)
    return rows


def run(netlists, corners, out, jobs):
    """Read both bit values at every corner from udslice_puf_bit.spice and udslice_col_sense.spice in the folder netlists.

    Returns the Read rows in corner order, bit 0 first.
    """
    if not corners:
        raise UdsliceError("the read bench has no corner to run")
    texts = read_netlists(netlists)
    out = pathlib.Path(out)
    tasks = [(simulate, (texts, corner, netlists)) for corner in corners]
    workers = max(1, min(jobs or len(tasks), len(tasks)))
    print(f"read bench: {', '.join(corner.name for corner in corners)} on {workers} workers", flush=True)

    def done(index, usage):
        print(f"read bench {corners[index].name}: {usage.runs} ngspice run, {usage.points} time points, "
              f"{usage.seconds:.1f} CPU s", flush=True)

    found = engine.run_all(tasks, out, workers, done)
    return [row for rows in found for row in rows]


# Report
def _volts(value):
    return f"{value:.3f} V"


def report(rows, corners):
    """The Markdown report of the rows."""
    missing = sorted({row.corner for row in rows} - {corner.name for corner in corners})
    if missing:
        raise UdsliceError(f"rows of corner {', '.join(missing)} that is not among the corners")
    conditions = ", ".join(f"{corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"
                           for corner in corners)
    sources_used = sorted({row.netlists for row in rows if row.netlists})
    where = f" in {', '.join(sources_used)}" if sources_used else ""
    lines = ["# Read bench", "",
             f"Generated by `{COMMAND}` from the netlists{where}, one ngspice transient per corner ({conditions}).", "",
             "| Corner | Bit | Expected Q | RBL at SAE fall | Q at end | Result | RBL discharge | RBL droop "
             "| Latch split |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        result = "pass" if row.passed else "fail: " + ", ".join(row.failures)
        discharge = f"{row.discharge * 1e12:.1f} ps" if row.discharge is not None else ""
        droop = f"{row.droop * 1e3:.1f} mV" if row.droop is not None else ""
        lines.append(f"| {row.corner} | {row.bit} | {row.expected} | {_volts(row.rbl_at_sense)} | {_volts(row.q_end)} "
                     f"| {result} | {discharge} | {droop} | {row.split * 1e12:.0f} ps |")
    lines += ["", "## Definitions", "",
              "- The bit is Q of row 0 after evaluation. The read port pulls RBL low when Q of puf_bit is 1, so the "
              "col_sense output Q must equal the bit's QB level (expected Q).",
              f"- The bit is set by {OFFSET * 1e3:g} mV in series with N1's gate, negative for 1 and positive for 0. "
              f"Rows 1 to {ROWS - 1} hold the same bit at puf_bit's idle levels (PRE_N high, EVAL and RWL low).",
              f"- PCH_N rises at {PCH_RISE * 1e9:g} ns, RWL and SAE rise at {READ_RISE * 1e9:g} ns, SAE falls at "
              f"{SAE_FALL * 1e9:g} ns, RWL falls at {RWL_FALL * 1e9:g} ns, and PCH_N falls again at "
              f"{PCH_FALL * 1e9:g} ns. Every edge takes {EDGE * 1e12:g} ps. Q starts at the level opposite to the "
              "expected one.",
              f"- RBL at SAE fall is read when SAE falls through vdd/2, and Q at end at {STOP * 1e9:g} ns.",
              "- RBL discharge runs from RWL at vdd/2 to RBL at vdd/2, for bit 1.",
              "- RBL droop is vdd less the lowest RBL from PCH_N at vdd/2 until SAE falls through vdd/2, for bit 0. "
              "It is negative when RBL stays above vdd.",
              "- Latch split runs from EVAL at vdd/2 until Q and QB of row 0 are vdd/2 apart.",
              f"- A read passes when RBL lies on the bit's side of vdd/2 as SAE falls, Q ends within {RAIL:g} vdd of "
              "the expected rail, and row 0 still holds its bit at the end.", ""]
    return "\n".join(lines)
