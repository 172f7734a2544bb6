# Characterisation runs

import concurrent.futures
import dataclasses
import pathlib
import queue
import threading

import numpy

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
    """One deck: an instance for each (switching pin, side state) of plan, and one transient for each (slew, load)
    of points, with the input edges and loads altered between transients so that the models load once."""
    cell: object
    corner: object
    plan: list
    points: list
    kind: str = "grid"

    @property
    def title(self):
        slews = sorted({slew for slew, _ in self.points})
        loads = sorted({load for _, load in self.points})
        if not self.points:
            return f"{self.cell.name} {self.corner.name} {self.kind}"
        return f"{self.cell.name} {self.corner.name} {self.kind} slew {_span(slews)} ns load {_span(loads)} pF"

    def label(self, point):
        return f"{self.cell.name} {self.corner.name} {self.kind} slew {point[0]:g} ns load {point[1]:g} pF"


def _span(values):
    return f"{values[0]:g}" if len(values) == 1 else f"{values[0]:g} to {values[-1]:g}"


# Deck text
def deck_header(title, corner, netlists):
    """The title line, the kit's model sections for the devices of the netlists, their includes, the corner's
    temperature and the options of every characterisation deck."""
    texts = [pathlib.Path(netlist).read_text() for netlist in netlists]
    lines = [f"* {title}"] + spice.model_lines("\n".join(texts), corner)
    lines += [f".include {pathlib.Path(netlist).resolve()}" for netlist in netlists]
    return lines + [f".temp {corner.temp:g}", OPTIONS]


def _header(job):
    vdd = spice.number(job.corner.vdd)
    return deck_header(f"udslice characterisation: {job.title}", job.corner, [job.cell.netlist]) + [
        f"vhigh high 0 {vdd}", "vlow low 0 0"]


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


def _edges(slew, window, vdd):
    """Levels and times of an input that rises at START and falls one window later."""
    full = full_ramp(slew)
    return [0, 0, vdd, vdd, 0], [0, START, START + full, START + window, START + window + full]


def _alter(job, slew, load, window):
    """Control lines that move every instance to the next point's input edges and load."""
    levels, times = _edges(slew, window, job.corner.vdd)
    vector = " ".join(f"{spice.number(time)} {spice.number(level)}" for time, level in zip(times, levels))
    lines = []
    for index in range(len(job.plan)):
        lines.append(f"alter @vin_{index}[pwl] = [ {vector} ]")
        lines += [f"alter cl{output}_{index} = {spice.number(load * 1e-12)}".lower() for output in job.cell.outputs]
    return lines


def timing_deck(job, windows):
    """A deck with one transient for each point of job: each instance's pin rises at START and falls one window
    later. Returns the deck, the (rise, fall, stop) marks of each point and the saved vectors; the transient of
    point n is written to wavesN.txt."""
    vdd = job.corner.vdd
    first_slew, first_load = job.points[0]
    waveform = spice.ramp(*_edges(first_slew, windows[0], vdd))
    lines = _header(job)
    for index, (pin, side) in enumerate(job.plan):
        lines += _instance(job, index, pin, side, first_load, waveform)
    saved = _saved(job, len(job.plan))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"save {' '.join(saved)}"]
    marks = []
    for number, ((slew, load), window) in enumerate(zip(job.points, windows)):
        if number:
            lines += _alter(job, slew, load, window)
        stop = START + 2 * window
        lines += [f"tran {spice.number(window / STEPS)} {spice.number(stop)}",
                  f"wrdata waves{number}.txt {' '.join(saved)}", "destroy all"]
        marks.append((START, START + window, stop))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", marks, saved


def _window(slew, load):
    return full_ramp(slew) + 0.4e-9 + SETTLE_RESISTANCE * load * 1e-12


# Measurement of one transient's waves
def _measure(job, point, wave, marks):
    cell, vdd = job.cell, job.corner.vdd
    time = wave["time"]
    driven = wave["v(in_0)"]
    rise_at, fall_at, stop = marks
    results = []
    load = point[1]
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


def read_waves(folder, number, saved, usage=None):
    """The transient of wavesN.txt in folder, keyed by time and the saved vectors, which must all be there; the
    transient and its time points are added to usage."""
    waves = measure.read_wrdata(folder / f"waves{number}.txt")
    columns = [name for name in waves if name != "time"]
    if len(columns) != len(saved):
        raise measure.MeasureError(f"{len(columns)} waveforms where {len(saved)} were saved")
    if usage is not None:
        usage.transients += 1
        usage.points += len(waves["time"])
    return {"time": waves["time"], **dict(zip(saved, (waves[name] for name in columns)))}


def until_settled(count, run, widen, label):
    """Results of count transients. run(pending) runs the transients numbered in pending in one deck and returns
    a function that measures the transient at each place of that deck. A transient whose output has not settled
    is widened with widen(n) and runs again in a further deck, up to RETRIES times in all."""
    found = [None] * count
    pending = list(range(count))
    for attempt in range(RETRIES):
        measured = run(pending)
        unsettled = []
        for number, n in enumerate(pending):
            try:
                found[n] = measured(number, n)
            except measure.MeasureError as error:
                if "has not settled" not in str(error) or attempt == RETRIES - 1:
                    raise measure.MeasureError(f"{label(n)}: {error}") from None
                widen(n)
                unsettled.append(n)
        pending = unsettled
        if not pending:
            break
    return found


def simulate(job, folder, usage=None):
    """Measure every point of a timing job, as a list of entries for each point.

    Points whose outputs have not settled run again in a further deck with twice their window, up to RETRIES
    times in all.
    """
    windows = [_window(slew, load) for slew, load in job.points]

    def run(pending):
        batch = dataclasses.replace(job, points=[job.points[n] for n in pending])
        deck, marks, saved = timing_deck(batch, [windows[n] for n in pending])
        spice.run(deck, folder, batch.title, usage)
        return lambda number, n: _measure(job, job.points[n], read_waves(folder, number, saved, usage), marks[number])

    def widen(n):
        windows[n] *= 2

    return until_settled(len(job.points), run, widen, lambda n: job.label(job.points[n]))


# Leakage
def leakage_deck(cell, corner):
    job = Job(cell, corner, [], [], "leakage")
    lines = _header(job)
    plan = list(states(cell.inputs))
    currents = []
    for index, state in enumerate(plan):
        lines += _instance(job, index, None, state, None, None)
        currents += [f"i(v{port}_{index})".lower() for port in cell.supplies if port not in spice.GROUNDS]
    lines += [".control", "op", f"print {' '.join(currents)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan, currents, job.title


def leakage(cell, corner, folder, usage=None):
    """Static power from the supplies in every input state, in W, as (state, power) pairs."""
    deck, plan, currents, title = leakage_deck(cell, corner)
    printed = measure.printed(spice.run(deck, folder, title, usage), currents, title)
    found = []
    for index, state in enumerate(plan):
        power = -sum(corner.vdd * printed[name] for name in currents if name.endswith(f"_{index})"))
        found.append((state, power))
    return found


# Pool of workers, one run folder each
def run_all(tasks, work, jobs, done=None):
    """Run (function, argument) tasks on jobs workers, each in its own folder; results in task order.

    Each function is called as function(argument, folder, usage) with a fresh spice.Usage, and done(index, usage),
    where given, as each task ends. The first failure cancels the tasks that have not started and is raised.
    """
    folders = queue.Queue()
    for worker in range(jobs):
        folders.put(work / f"worker{worker}")
    failed = threading.Event()

    # Skip every task that a worker takes after a failure, because the pool hands one on before it can be cancelled
    def one(task):
        if failed.is_set():
            return None, None
        function, argument = task
        folder = folders.get()
        usage = spice.Usage()
        try:
            return function(argument, folder, usage), usage
        except BaseException:
            failed.set()
            raise
        finally:
            folders.put(folder)

    results = [None] * len(tasks)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, task): index for index, task in enumerate(tasks)}
        try:
            for future in concurrent.futures.as_completed(futures):
                index = futures[future]
                results[index], usage = future.result()
                if done is not None and usage is not None:
                    done(index, usage)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results
