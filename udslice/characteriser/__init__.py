# Characteriser

import os
import pathlib
import time

from ..errors import UdsliceError
from ..logic import condition
from ..slices import SLICES
from . import bit, engine, liberty, spice, tables
from .cells import LOADS, SLEWS, describe

LIBRARY = "udslice"

# Slew index of the capacitance runs, near the middle of the grid
CAP_SLEW = 3


def characterise(names, corners, netlists, out, jobs, generator, work=None):
    """Write out/udslice_CORNER.lib for every corner. A cell with no function but idle levels enters with its pin
    capacitances and idle leakage, any other cell with no function with its area alone."""
    started = time.monotonic()
    work = pathlib.Path(work or out / "work")
    unknown = [name for name in names if name not in SLICES]
    if unknown:
        raise UdsliceError(f"unknown cell {', '.join(unknown)}; the cells are {', '.join(SLICES)}")
    cells = {name: describe(name, pathlib.Path(netlists) / f"{name}.spice") for name in names if SLICES[name].functions}
    bits = {name: bit.describe(name, pathlib.Path(netlists) / f"{name}.spice") for name in names if SLICES[name].idle}

    # Queue one deck per grid point: every side state that moves an output, at the smallest load a quiet state for
    # hidden energy, and every state at the capacitance point
    tasks, keys = [], []
    for corner in corners:
        for cell in cells.values():
            for k, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    plan = [(pin, side) for pin in cell.inputs for side in cell.side_states(pin)
                            if cell.toggles(pin, side) or (j == 0 and (k == CAP_SLEW or side == tables.quiet_side(cell, pin)))]
                    tasks.append((engine.simulate, engine.Job(cell, corner, slew, load, plan)))
                    keys.append((corner.name, cell.name, k, j))
            tasks.append((lambda pair, folder: engine.leakage(pair[0], pair[1], folder), (cell, corner)))
            keys.append((corner.name, cell.name, None, None))
        for cell in bits.values():
            tasks.append((lambda pair, folder: bit.figures(pair[0], pair[1], folder), (cell, corner)))
            keys.append((corner.name, cell.name, "bit", None))
    print(f"characterising {', '.join(list(cells) + list(bits)) or 'no cell'} at {', '.join(corner.name for corner in corners)}: "
          f"{len(tasks)} ngspice runs on {jobs} workers", flush=True)
    results = engine.run_all(tasks, work, jobs)

    # Gather tables and write one library per corner
    written = []
    for corner in corners:
        text = liberty.header(f"{LIBRARY}_{corner.name}", corner, generator)
        for name in names:
            piece = SLICES[name]()
            if name in bits:
                found = [result for key, result in zip(keys, results) if key[:3] == (corner.name, name, "bit")]
                text += liberty.bit_cell(bits[name], found[0])
                continue
            if name not in cells:
                text += liberty.passive_cell(name, piece.netlist().ports, piece.area)
                continue
            cell = cells[name]
            grid = {pin: [[[] for _ in LOADS] for _ in SLEWS] for pin in cell.inputs}
            leak = None
            for key, result in zip(keys, results):
                if key[:2] != (corner.name, name):
                    continue
                if key[2] is None:
                    leak = result
                    continue
                for entry in result:
                    grid[entry["pin"]][key[2]][key[3]].append(entry)
            static = {condition(state): power for state, power in leak}
            arcs = {pin: tables.arc_tables(cell, pin, grid[pin], static) for pin in cell.inputs}
            pins = {pin: tables.pin_figures(cell, pin, grid[pin], CAP_SLEW, static) for pin in cell.inputs}
            text += liberty.logic_cell(cell, arcs, pins, leak)
        text += "}\n"
        path = pathlib.Path(out) / f"{LIBRARY}_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    print(f"characterisation took {time.monotonic() - started:.1f} s", flush=True)
    return written


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))
