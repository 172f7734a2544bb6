# Tables from measurements

import numpy

from ..errors import UdsliceError
from ..logic import condition
from .cells import CHECK, LOADS, SLEWS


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


def _entry(entries, side):
    return next((entry for entry in entries if entry["side"] == side), None)


def arc_tables(cell, pin, grid, leakage, check=CHECK):
    """Delay, transition and energy tables of every arc of pin, one set for each side state.

    grid[k][j] holds the measured instances of pin at slew index k and load index j, and leakage maps each input
    state's condition to its static power in W. A side state with no run of its own at a grid point takes the
    delay and transition of its class's leading state there, and the leader's energy shifted by the difference
    between the two at the grid point check, where every state runs.
    """
    leaders = {condition(side): members[0] for members in cell.classes(pin) for side in members}
    at_check = grid[check[0]][check[1]]
    tables = {}
    for output, sides, positive in cell.arcs(pin):
        arc = {"sense": "positive_unate" if positive else "negative_unate", "states": []}
        for side in sides:
            leader = leaders[condition(side)]
            found = {}
            for rising_out in (True, False):
                rising_in = rising_out if positive else not rising_out
                shift = 0.0
                if leader != side:
                    own, lead = _entry(at_check, side), _entry(at_check, leader)
                    if own is None or lead is None:
                        raise UdsliceError(f"{cell.name}: no run of {pin} in {condition(side)} and in "
                                           f"{condition(leader)} at the check point")
                    shift = (net_energy(cell, own["edges"][rising_in], leakage, pin, side, rising_in)
                             - net_energy(cell, lead["edges"][rising_in], leakage, pin, leader, rising_in))
                delay = numpy.zeros((len(SLEWS), len(LOADS)))
                transition = numpy.zeros_like(delay)
                energy = numpy.zeros_like(delay)
                for k, j in numpy.ndindex(delay.shape):
                    entry, ran, extra = _entry(grid[k][j], side), side, 0.0
                    if entry is None:
                        entry, ran, extra = _entry(grid[k][j], leader), leader, shift
                    if entry is None:
                        raise UdsliceError(f"{cell.name}: no run of {pin} to {output} in {side} at slew {SLEWS[k]} ns, load {LOADS[j]} pF")
                    edge = entry["edges"][rising_in]
                    measured = edge["outputs"].get(output)
                    if measured is None or measured["rising"] != rising_out:
                        raise UdsliceError(f"{cell.name}: {pin} to {output} did not move as its function says")
                    delay[k, j], transition[k, j] = measured["delay"], measured["transition"]
                    energy[k, j] = net_energy(cell, edge, leakage, pin, ran, rising_in) + extra
                name = "rise" if rising_out else "fall"
                found[f"cell_{name}"] = delay * 1e9
                found[f"{name}_transition"] = transition * 1e9
                found[f"{name}_power"] = energy * 1e12
            arc["states"].append((side, found))
        tables[output] = arc
    return tables


def check_classes(cell, pin, entries, percent, picoseconds):
    """Raise unless every state of each class of pin has its leader's delays and transitions in entries, within
    percent or picoseconds; returns the greatest gap found in ps."""
    greatest = 0.0
    for members in cell.classes(pin):
        lead = _entry(entries, members[0])
        for side in members[1:]:
            own = _entry(entries, side)
            if lead is None or own is None:
                raise UdsliceError(f"{cell.name}: no run of {pin} in {condition(members[0])} and in {condition(side)} to compare")
            for rising_in, edge in lead["edges"].items():
                for output, measured in edge["outputs"].items():
                    other = own["edges"][rising_in]["outputs"].get(output)
                    if other is None:
                        raise UdsliceError(f"{cell.name}: {pin} moves {output} in {condition(members[0])} but not in {condition(side)}")
                    for figure in ("delay", "transition"):
                        gap = abs(other[figure] - measured[figure])
                        greatest = max(greatest, gap * 1e12)
                        if gap > abs(measured[figure]) * percent / 100 and gap > picoseconds * 1e-12:
                            raise UdsliceError(
                                f"{cell.name}: {pin} to {output} {figure} is {other[figure] * 1e12:.3f} ps in {condition(side)} "
                                f"but {measured[figure] * 1e12:.3f} ps in {condition(members[0])}, which its function makes "
                                f"equal; the gap is over {percent:g}% and {picoseconds:g} ps")
    return greatest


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
