# Characteriser

import collections
import dataclasses
import functools
import os
import pathlib
import time

from ..errors import UdsliceError
from ..logic import condition
from ..slices import SLICES
from . import bit, engine, latch, liberty, spice, tables
from .cells import CHECK, LOADS, SLEWS, describe

LIBRARY = "udslice"

# Bound on the gap between equal states at the check point
EQUAL_PERCENT = 1.0
EQUAL_PICOSECONDS = 0.5


@dataclasses.dataclass
class Task:
    cell: str
    corner: str
    kind: str
    call: object
    weight: int
    job: object = None
    slew: float = None


def _decks(cell, corner):
    """Tasks of one logic cell at one corner: a timing deck for each slew, the check deck and the quiet deck."""
    leaders = [(pin, members[0]) for pin in cell.inputs for members in cell.classes(pin)]
    found = []
    for k, slew in enumerate(SLEWS):
        points = [(slew, load) for j, load in enumerate(LOADS) if (k, j) != CHECK]
        found.append(("timing", engine.Job(cell, corner, leaders, points)))
    every = [(pin, side) for pin in cell.inputs for side in cell.side_states(pin)]
    found.append(("check", engine.Job(cell, corner, every, [(SLEWS[CHECK[0]], LOADS[CHECK[1]])], "check")))
    quiet = [(pin, tables.quiet_side(cell, pin)) for pin in cell.inputs if tables.quiet_side(cell, pin) is not None]
    if quiet:
        points = [(slew, LOADS[0]) for k, slew in enumerate(SLEWS) if k != CHECK[0]]
        found.append(("quiet", engine.Job(cell, corner, quiet, points, "quiet")))
    return [Task(cell.name, corner.name, kind, functools.partial(engine.simulate, job), len(job.plan) * len(job.points), job)
            for kind, job in found]


def _latch_decks(cell, corner):
    """Tasks of one latch at one corner: a timing deck for each slew, the setup and hold search, the pulse width
    search and the leakage of its states."""
    rounds = latch.ROUNDS + 1
    pairs = len(latch.CONSTRAINT_DATA_SLEWS) * len(latch.CONSTRAINT_ENABLE_SLEWS)
    found = [("latch", slew, functools.partial(latch.timing, cell, corner, slew), 4 * len(latch.DELAY_LOADS))
             for slew in latch.DELAY_SLEWS]
    found.append(("setuphold", None, functools.partial(latch.setup_hold, cell, corner), 4 * pairs * rounds))
    found.append(("pulse", None, functools.partial(latch.pulse, cell, corner),
                  4 * len(latch.CONSTRAINT_ENABLE_SLEWS) * rounds))
    found.append(("latchleak", None, functools.partial(latch.leakage, cell, corner), 1))
    if cell.three_state:
        found += [("precharge", slew, functools.partial(latch.precharge, cell, corner, slew), len(latch.DELAY_LOADS))
                  for slew in latch.DELAY_SLEWS]
    return [Task(cell.name, corner.name, kind, call, weight, slew=slew) for kind, slew, call, weight in found]


def _progress(tasks, started):
    """A done callback for engine.run_all that prints a line as each deck, and each cell and corner, finishes."""
    left = collections.Counter((task.cell, task.corner) for task in tasks)
    runs = collections.Counter()
    finished = [0]

    def done(index, usage):
        task = tasks[index]
        group = (task.cell, task.corner)
        left[group] -= 1
        runs[group] += usage.runs
        finished[0] += 1
        slew = f" slew {task.slew:g} ns" if task.slew is not None else ""
        print(f"deck {finished[0]} of {len(tasks)} done: {task.cell} at {task.corner}, {task.kind}{slew}, "
              f"{usage.runs} ngspice runs, {time.monotonic() - started:.0f} s", flush=True)
        if not left[group]:
            print(f"{task.cell} at {task.corner}: {runs[group]} ngspice runs; {finished[0]} of {len(tasks)} decks done, "
                  f"{len(tasks) - finished[0]} left, {time.monotonic() - started:.0f} s", flush=True)
    return done


def _account(tasks, usages):
    """Print runs, CPU seconds and transient points for each kind of deck."""
    kinds = {}
    for task, usage in zip(tasks, usages):
        kinds.setdefault(task.kind, spice.Usage()).add(usage)
    total = sum(usage.seconds for usage in kinds.values()) or 1.0
    print("deck kind  runs  transients   CPU s  CPU s a run  points a transient  share", flush=True)
    for kind, usage in kinds.items():
        points = f"{usage.points / usage.transients:.0f}" if usage.transients else "-"
        print(f"{kind:9s} {usage.runs:5d} {usage.transients:11d} {usage.seconds:7.1f} {usage.seconds / max(usage.runs, 1):12.2f} "
              f"{points:>19s} {100 * usage.seconds / total:5.1f}%", flush=True)


def characterise(names, corners, netlists, out, jobs, generator, work=None):
    """Write out/udslice_CORNER.lib for every corner. A cell with no function but idle levels enters with its pin
    capacitances and idle leakage, a latch with its own decks and tables, any other cell with no function with its
    area alone."""
    started = time.monotonic()
    work = pathlib.Path(work or out / "work")
    unknown = [name for name in names if name not in SLICES]
    if unknown:
        raise UdsliceError(f"unknown cell {', '.join(unknown)}; the cells are {', '.join(SLICES)}")
    cells = {name: describe(name, pathlib.Path(netlists) / f"{name}.spice") for name in names if SLICES[name].functions}
    bits = {name: bit.describe(name, pathlib.Path(netlists) / f"{name}.spice") for name in names if SLICES[name].idle}
    latches = {name: latch.describe(name, pathlib.Path(netlists) / f"{name}.spice")
               for name in names if SLICES[name].latch}

    # Queue each corner's decks the heaviest first, so that every corner finishes on short decks
    tasks = []
    for corner in corners:
        for cell in cells.values():
            tasks += _decks(cell, corner)
            tasks.append(Task(cell.name, corner.name, "leakage", functools.partial(engine.leakage, cell, corner), 1))
        for cell in bits.values():
            tasks.append(Task(cell.name, corner.name, "bit", functools.partial(bit.figures, cell, corner), 1))
        for cell in latches.values():
            tasks += _latch_decks(cell, corner)
    order = [corner.name for corner in corners]
    tasks.sort(key=lambda task: (order.index(task.corner), -task.weight))
    print(f"characterising {', '.join(list(cells) + list(bits) + list(latches)) or 'no cell'} at {', '.join(corner.name for corner in corners)}: "
          f"{len(tasks)} decks on {jobs} workers", flush=True)
    usages = [None] * len(tasks)
    report = _progress(tasks, started)

    def done(index, usage):
        usages[index] = usage
        report(index, usage)

    results = engine.run_all([(_call, task.call) for task in tasks], work, jobs, done)
    _account(tasks, usages)

    # Gather tables and write one library per corner
    written = []
    for corner in corners:
        text = liberty.header(f"{LIBRARY}_{corner.name}", corner, generator, bool(latches))
        for name in names:
            piece = SLICES[name]()
            mine = [(task, result) for task, result in zip(tasks, results) if (task.cell, task.corner) == (name, corner.name)]
            if name in bits:
                text += liberty.bit_cell(bits[name], mine[0][1])
                continue
            if name in latches:
                text += _latch_cell(latches[name], corner, mine)
                continue
            if name not in cells:
                text += liberty.passive_cell(name, piece.netlist().ports, piece.area)
                continue
            text += _logic_cell(cells[name], corner, mine)
        text += "}\n"
        path = pathlib.Path(out) / f"{LIBRARY}_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    print(f"characterisation took {time.monotonic() - started:.1f} s", flush=True)
    return written


def _call(call, folder, usage):
    return call(folder, usage)


def _logic_cell(cell, corner, mine):
    """Liberty text of a logic cell from its tasks and their results at one corner."""
    grid = {pin: [[[] for _ in LOADS] for _ in SLEWS] for pin in cell.inputs}
    leak = None
    for task, result in mine:
        if task.kind == "leakage":
            leak = result
            continue
        for (slew, load), entries in zip(task.job.points, result):
            for entry in entries:
                grid[entry["pin"]][SLEWS.index(slew)][LOADS.index(load)].append(entry)
    static = {condition(state): power for state, power in leak}
    gap = max(tables.check_classes(cell, pin, grid[pin][CHECK[0]][CHECK[1]], EQUAL_PERCENT, EQUAL_PICOSECONDS)
              for pin in cell.inputs)
    print(f"{cell.name} at {corner.name}: equal side states within {gap:.3f} ps of their leaders at the check point", flush=True)
    arcs = {pin: tables.arc_tables(cell, pin, grid[pin], static, CHECK) for pin in cell.inputs}
    pins = {pin: tables.pin_figures(cell, pin, grid[pin], CHECK[0], static) for pin in cell.inputs}
    return liberty.logic_cell(cell, arcs, pins, leak)


def _latch_cell(cell, corner, mine):
    """Liberty text of a latch from its tasks and their results at one corner."""
    found = {"latch": {}, "precharge": {}, "setuphold": None, "pulse": None, "latchleak": None}
    for task, result in mine:
        if task.kind in ("latch", "precharge"):
            found[task.kind][task.slew] = result
        else:
            found[task.kind] = result
    static = {latch.state_key(cell, state): power for state, power in found["latchleak"]}
    arcs = latch.arc_tables(cell, found["latch"], static)
    pins = latch.pin_tables(cell, found["latch"], static)
    constraints = latch.constraint_tables(cell, found["setuphold"], found["pulse"])
    for kind in ("setup", "hold"):
        print(f"{cell.name} at {corner.name}: {kind} of {cell.data} from {constraints[kind, True].min():.4f} to "
              f"{constraints[kind, True].max():.4f} ns rising, {constraints[kind, False].min():.4f} to "
              f"{constraints[kind, False].max():.4f} ns falling", flush=True)
    print(f"{cell.name} at {corner.name}: least pulse width of {cell.enable} "
          f"{', '.join(f'{value:.4f}' for value in constraints['pulse'])} ns", flush=True)
    precharge = latch.precharge_tables(cell, found["precharge"]) if cell.three_state else None
    if precharge is not None:
        print(f"{cell.name} at {corner.name}: {cell.precharge} to {cell.data} rise {precharge['cell_rise'].min():.4f} to "
              f"{precharge['cell_rise'].max():.4f} ns, off {precharge['cell_fall'].min():.4f} to {precharge['cell_fall'].max():.4f} ns", flush=True)
    fights = [power / corner.vdd for state, power in found["latchleak"] if latch.contention(cell, state)]
    if fights:
        print(f"{cell.name} at {corner.name}: {cell.precharge} low against {cell.data} held low draws "
              f"{min(fights) * 1e6:.1f} to {max(fights) * 1e6:.1f} uA, left out of the leakage", flush=True)
    return liberty.latch_cell(cell, arcs, pins, constraints, found["latchleak"], precharge, corner.vdd)


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))
