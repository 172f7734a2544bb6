# Between-point check

import numpy

from ..errors import UdsliceError
from ..logic import condition
from . import engine, liberty, measure
from .cells import LOADS, SLEWS

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index[:-1], index[1:])]


def library_tables(text, cell_name):
    """{(related pin, output, when, table name): (index_1, index_2, values)} of one cell of a Liberty text."""
    library = liberty.read(text)
    cell = next((group for group in library["groups"] if group["name"] == "cell" and group["args"][0] == cell_name), None)
    if cell is None:
        raise UdsliceError(f"Liberty holds no cell {cell_name}")
    found = {}
    for pin in (group for group in cell["groups"] if group["name"] == "pin"):
        for timing in (group for group in pin["groups"] if group["name"] == "timing"):
            for table in timing["groups"]:
                # Pass over tables without a load index, such as a three-state turn-off, which the grid cannot hold
                if table["name"] not in TIMING_TABLES or "index_2" not in table["attrs"]:
                    continue
                index_1, index_2, rows = liberty.table(table)
                key = (timing["attrs"]["related_pin"], pin["args"][0], timing["attrs"].get("when", ""), table["name"])
                found[key] = (index_1, index_2, numpy.array(rows))
    if not found:
        raise UdsliceError(f"Liberty cell {cell_name} has no timing table")
    return found


def compare(found, entries, slew, load, percent, picoseconds):
    """Rows (key, table ns, ngspice ns, within) for every measured edge of entries at slew and load."""
    rows = []
    for entry in entries:
        when = condition(entry["side"])
        for rising_in, edge in entry["edges"].items():
            for output, measured in edge["outputs"].items():
                name = "rise" if measured["rising"] else "fall"
                for table, value in ((f"cell_{name}", measured["delay"]), (f"{name}_transition", measured["transition"])):
                    key = (entry["pin"], output, when, table)
                    if key not in found:
                        raise UdsliceError(f"Liberty has no {table} of {entry['pin']} to {output} when {when}")
                    index_1, index_2, values = found[key]
                    expected = measure.interpolate(index_1, index_2, values, slew, load)
                    simulated = value * 1e9
                    rows.append((key, expected, simulated, measure.within(expected, simulated, percent, picoseconds)))
    return rows


def check(cell, corner, text, work, jobs, points=None, percent=5.0, picoseconds=2.0):
    """Simulate at the midpoints of the grid and compare with the interpolated tables; returns all rows."""
    tables = library_tables(text, cell.name)
    grid = [(slew, load) for slew in midpoints(SLEWS) for load in midpoints(LOADS)]
    if points is not None:
        grid = [grid[index] for index in points]
    plan = [(pin, side) for pin in cell.inputs for side in cell.side_states(pin) if cell.toggles(pin, side)]
    decks = [engine.Job(cell, corner, plan, [point for point in grid if point[0] == slew], "between")
             for slew in sorted({slew for slew, _ in grid})]
    rows = []
    for job, results in zip(decks, engine.run_all([(engine.simulate, job) for job in decks], work, jobs)):
        for (slew, load), entries in zip(job.points, results):
            rows += [(slew, load, *row) for row in compare(tables, entries, slew, load, percent, picoseconds)]
    return rows
