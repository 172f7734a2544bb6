# Characterisation runs

import concurrent.futures
import dataclasses
import queue

import numpy

from ..errors import UdsliceError
from ..logic import states
from . import measure, spice
from .cells import THRESHOLDS

START = 0.05e-9
SETTLE_RESISTANCE = 60e3
RETRIES = 3
STEPS = 50

# Share of the swing left at the end of a window; the rest of the load's charge is missed by the energy
SETTLED = 0.002

# Gear with tight truncation-error control: the default trtol puts slews 5% off at slow input edges, and
# trapezoidal steps ring in the supply current that the energy and leakage figures read
OPTIONS = ".options method=gear reltol=1e-4 trtol=0.1"


@dataclasses.dataclass
class Job:
    """One deck at one slew and load: an instance for each (switching pin, side state) of plan."""
    cell: object
    corner: object
    slew: float
    load: float
    plan: list
    kind: str = "grid"

    @property
    def title(self):
        return f"{self.cell.name} {self.corner.name} {self.kind} slew {self.slew:g} ns load {self.load:g} pF"


# Deck text
def _header(job, text):
    corner = job.corner
    lines = [f"* udslice characterisation: {job.title}"]
    lines += spice.model_lines(text, corner)
    lines += [f".include {job.cell.netlist.resolve()}", f".temp {corner.temp:g}", OPTIONS,
              f"vhigh high 0 {spice.number(corner.vdd)}", "vlow low 0 0"]
    return lines


def _instance(job, index, pin, side, load, waveform):
    """Lines of one instance with its own supplies, driver and loads; VSS is the ground node.

    With no pin every input is static, and with no load the outputs are left open.
    """
    cell, vdd = job.cell, job.corner.vdd
    lines, nodes = [], []
    for port in cell.ports:
        if port in spice.GROUNDS:
            nodes.append("0")
        elif port in spice.SUPPLIES:
            nodes.append(f"{port}_{index}")
            lines.append(f"v{port}_{index} {port}_{index} 0 {spice.number(vdd)}")
        elif port == pin:
            nodes.append(f"in_{index}")
            lines.append(f"vin_{index} in_{index} 0 {waveform}")
        elif port in cell.outputs:
            nodes.append(f"{port}_{index}")
            if load is not None:
                lines.append(f"cl{port}_{index} {port}_{index} 0 {spice.number(load * 1e-12)}")
        else:
            nodes.append("high" if side[port] else "low")
    lines.insert(0, f"x{index} {' '.join(nodes)} {cell.name}")
    return lines


def _saved(job, count):
    vectors = ["v(in_0)"]
    for index in range(count):
        vectors += [f"v({output}_{index})" for output in job.cell.outputs]
        vectors += [f"i(v{supply}_{index})" for supply in job.cell.supplies if supply not in spice.GROUNDS]
        vectors.append(f"i(vin_{index})")
    return [vector.lower() for vector in vectors]


def full_ramp(slew):
    """Seconds from rail to rail of a straight ramp whose slew, by the library's thresholds, is slew ns."""
    return slew * 1e-9 * THRESHOLDS["slew_derate"] / (THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"])


def timing_deck(job, window):
    """A deck that raises each instance's pin at START and lowers it one window later."""
    text = job.cell.netlist.read_text()
    full = full_ramp(job.slew)
    vdd = job.corner.vdd
    times = [0, START, START + full, START + window, START + window + full]
    waveform = spice.ramp([0, 0, vdd, vdd, 0], times)
    lines = _header(job, text)
    for index, (pin, side) in enumerate(job.plan):
        lines += _instance(job, index, pin, side, job.load, waveform)
    stop = START + 2 * window
    step = window / STEPS
    saved = _saved(job, len(job.plan))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"save {' '.join(saved)}",
              f"tran {spice.number(step)} {spice.number(stop)}",
              f"wrdata waves.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", (START, START + window, stop), saved


def _window(job):
    return full_ramp(job.slew) + 0.4e-9 + SETTLE_RESISTANCE * job.load * 1e-12


# Measurement of one deck's waves
def _measure(job, waves, marks, saved):
    cell, vdd = job.cell, job.corner.vdd
    time = waves["time"]
    columns = [name for name in waves if name != "time"]
    if len(columns) != len(saved):
        raise measure.MeasureError(f"{job.title}: {len(columns)} waveforms where {len(saved)} were saved")
    wave = dict(zip(saved, (waves[name] for name in columns)))
    driven = wave["v(in_0)"]
    rise_at, fall_at, stop = marks
    results = []
    load = job.load
    for index, (pin, side) in enumerate(job.plan):
        moved = cell.toggles(pin, side)
        entry = {"pin": pin, "side": side, "load": load, "moved": moved, "edges": {}}
        for rising_in, start, end in ((True, rise_at, fall_at), (False, fall_at, stop)):
            edge = {"outputs": {}}
            for output, follows in moved.items():
                rising_out = follows == rising_in
                trace = wave[f"v({output}_{index})".lower()]
                measure.settled(time, trace, vdd if rising_out else 0.0, vdd, end, SETTLED)
                delay, transition = measure.edge(time, driven, trace, vdd, start, rising_in, rising_out, THRESHOLDS, end)
                edge["outputs"][output] = {"rising": rising_out, "delay": delay, "transition": transition}
            power = numpy.zeros_like(time)
            for supply in cell.supplies:
                if supply not in spice.GROUNDS:
                    power -= vdd * wave[f"i(v{supply}_{index})".lower()]
            energy = measure.integral(time, power, start, end)
            energy -= sum(load * 1e-12 * vdd ** 2 for output in edge["outputs"].values() if output["rising"])
            charge = measure.integral(time, wave[f"i(vin_{index})"], start, end)
            edge["energy"] = energy
            edge["duration"] = end - start
            edge["capacitance"] = (-charge if rising_in else charge) / vdd
            entry["edges"][rising_in] = edge
        results.append(entry)
    return results


def simulate(job, folder):
    """Run a timing job, widening its window up to RETRIES times until every output settles."""
    window = _window(job)
    for attempt in range(RETRIES):
        deck, marks, saved = timing_deck(job, window)
        spice.run(deck, folder, job.title)
        waves = measure.read_wrdata(folder / "waves.txt")
        try:
            return _measure(job, waves, marks, saved)
        except measure.MeasureError as error:
            if "has not settled" not in str(error) or attempt == RETRIES - 1:
                raise measure.MeasureError(f"{job.title}: {error}") from None
            window *= 2


# Leakage
def leakage_deck(cell, corner):
    job = Job(cell, corner, 0.0, 0.0, [], "leakage")
    text = cell.netlist.read_text()
    lines = _header(job, text)
    plan = list(states(cell.inputs))
    currents = []
    for index, state in enumerate(plan):
        lines += _instance(job, index, None, state, None, None)
        currents += [f"i(v{port}_{index})".lower() for port in cell.supplies if port not in spice.GROUNDS]
    lines += [".control", "op", f"print {' '.join(currents)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan, currents, job.title


def leakage(cell, corner, folder):
    """Static power from the supplies in every input state, in W, as (state, power) pairs."""
    deck, plan, currents, title = leakage_deck(cell, corner)
    printed = measure.printed(spice.run(deck, folder, title), currents, title)
    found = []
    for index, state in enumerate(plan):
        power = -sum(corner.vdd * printed[name] for name in currents if name.endswith(f"_{index})"))
        found.append((state, power))
    return found


# Pool of workers, one run folder each
def run_all(tasks, work, jobs):
    """Run (function, argument) tasks on jobs workers, each in its own folder; results in task order."""
    folders = queue.Queue()
    for worker in range(jobs):
        folders.put(work / f"worker{worker}")

    def one(task):
        function, argument = task
        folder = folders.get()
        try:
            return function(argument, folder)
        finally:
            folders.put(folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, tasks))
