# Tables from measurements

import numpy

from ..errors import UdsliceError
from ..logic import condition
from .cells import LOADS, SLEWS


def net_energy(cell, edge, leakage, pin, side, rising_in):
    """Energy of one edge beyond leakage, which is the mean of the static power before and after it."""
    def static(level):
        state = {**side, pin: level}
        key = condition({name: state[name] for name in cell.inputs})
        if key not in leakage:
            raise UdsliceError(f"{cell.name}: no leakage of state {key}")
        return leakage[key]

    before, after = static(int(not rising_in)), static(int(rising_in))
    return edge["energy"] - (before + after) / 2 * edge["duration"]


def arc_tables(cell, pin, grid, leakage):
    """Delay, transition and energy tables of every arc of pin, one set for each side state.

    grid[k][j] holds the measured instances of pin at slew index k and load index j, and leakage maps
    each input state's condition to its static power in W.
    """
    tables = {}
    for output, sides, positive in cell.arcs(pin):
        arc = {"sense": "positive_unate" if positive else "negative_unate", "states": []}
        for side in sides:
            found = {}
            for rising_out in (True, False):
                rising_in = rising_out if positive else not rising_out
                delay = numpy.zeros((len(SLEWS), len(LOADS)))
                transition = numpy.zeros_like(delay)
                energy = numpy.zeros_like(delay)
                for k, j in numpy.ndindex(delay.shape):
                    entry = next((entry for entry in grid[k][j] if entry["side"] == side), None)
                    if entry is None:
                        raise UdsliceError(f"{cell.name}: no run of {pin} to {output} in {side} at slew {SLEWS[k]} ns, load {LOADS[j]} pF")
                    edge = entry["edges"][rising_in]
                    measured = edge["outputs"].get(output)
                    if measured is None or measured["rising"] != rising_out:
                        raise UdsliceError(f"{cell.name}: {pin} to {output} did not move as its function says")
                    delay[k, j], transition[k, j] = measured["delay"], measured["transition"]
                    energy[k, j] = net_energy(cell, edge, leakage, pin, side, rising_in)
                name = "rise" if rising_out else "fall"
                found[f"cell_{name}"] = delay * 1e9
                found[f"{name}_transition"] = transition * 1e9
                found[f"{name}_power"] = energy * 1e12
            arc["states"].append((side, found))
        tables[output] = arc
    return tables


def pin_figures(cell, pin, grid, cap_slew, leakage):
    """Capacitance in pF and hidden energy in pJ of an input pin.

    Capacitance is the mean over side states at the smallest load and slew index cap_slew. Hidden
    energy is the mean over the side states that move no output, at the smallest load, per slew.
    """
    figures = {}
    for rising_in, name in ((True, "rise"), (False, "fall")):
        entries = grid[cap_slew][0]
        figures[f"{name}_capacitance"] = float(numpy.mean([entry["edges"][rising_in]["capacitance"] for entry in entries])) * 1e12
        hidden = []
        for row in grid:
            quiet = [net_energy(cell, entry["edges"][rising_in], leakage, pin, entry["side"], rising_in)
                     for entry in row[0] if not entry["moved"]]
            hidden.append(float(numpy.mean(quiet)) * 1e12 if quiet else None)
        figures[f"{name}_hidden"] = None if None in hidden else hidden
    figures["capacitance"] = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2
    return figures


def quiet_side(cell, pin):
    """The first side state in which pin moves no output, or None."""
    return next((side for side in cell.side_states(pin) if not cell.toggles(pin, side)), None)
