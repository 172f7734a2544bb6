# Cells to characterise

import dataclasses
import pathlib

from ..errors import UdsliceError
from ..logic import Function, states
from ..slices import SLICES
from . import spice

# Index grids: input slew in ns and output load in pF, geometric, as the between-point check requires
SLEWS = (0.01, 0.022, 0.045, 0.1, 0.2, 0.4, 0.8, 1.6)
LOADS = (0.0005, 0.0012, 0.0027, 0.006, 0.013, 0.028, 0.06, 0.13)

# Grid point (slew index, load index) of the capacitance runs, near the middle slew at the smallest load; every
# side state runs there, which also checks the classes of equal states
CHECK = (3, 0)

# Library thresholds, in shares of the swing
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "slew_derate": 1.0}


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    functions: dict
    output_supplies: dict
    area: float
    netlist: pathlib.Path

    @property
    def outputs(self):
        return list(self.functions)

    @property
    def supplies(self):
        return [port for port in self.ports if port in spice.SUPPLIES]

    def arcs(self, pin):
        """(output, side states, sense) of every output that pin moves; sense is True for positive unate."""
        moves = [(side, self.toggles(pin, side)) for side in self.side_states(pin)]
        found = []
        for output in self.functions:
            sides = [side for side, moved in moves if output in moved]
            senses = {moved[output] for _, moved in moves if output in moved}
            if len(senses) > 1:
                raise UdsliceError(f"{self.name}: {pin} to {output} is not unate, which the characteriser does not handle")
            if sides:
                found.append((output, sides, senses.pop()))
        return found

    def classes(self, pin):
        """The side states in which pin moves an output, grouped where the function makes them equal.

        Two states are equal when pin moves the same outputs in the same sense and the states differ only in
        inputs that none of those outputs depends on. Each class lists its states in order; the first leads it.
        """
        found = {}
        for side in self.side_states(pin):
            moved = self.toggles(pin, side)
            if not moved:
                continue
            support = sorted({name for output in moved for name in self.functions[output].inputs} - {pin})
            key = (tuple(sorted(moved.items())), tuple(side[name] for name in support))
            found.setdefault(key, []).append(side)
        return list(found.values())

    def side_states(self, pin):
        return list(states([name for name in self.inputs if name != pin]))

    def toggles(self, pin, side):
        """Outputs that pin moves in side state side, with True where a rising pin raises them."""
        return {output: bool(function({**side, pin: 1}))
                for output, function in self.functions.items()
                if function({**side, pin: 0}) != function({**side, pin: 1})}


def extracted_ports(name, netlist):
    """The slice and the port order of its extracted netlist, which must hold the description's ports."""
    if name not in SLICES:
        raise UdsliceError(f"unknown cell {name}; the cells are {', '.join(SLICES)}")
    piece = SLICES[name]()
    netlist = pathlib.Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise UdsliceError(f"{netlist}: {error.strerror}") from None
    order = spice.ports(text, name)
    declared = piece.netlist().ports
    if sorted(order) != sorted(declared):
        raise UdsliceError(f"{netlist}: ports {order} differ from the netlist description's {declared}")
    return piece, order, netlist


def describe(name, netlist):
    """The characteriser's view of a slice: ports from the extracted netlist, functions from the slice."""
    piece, order, netlist = extracted_ports(name, netlist)
    functions = {output: Function(expression) for output, expression in piece.functions.items()}
    outputs = set(functions)
    inputs = [port for port in order if port not in spice.SUPPLIES and port not in outputs]
    for output, function in functions.items():
        if output not in order:
            raise UdsliceError(f"{name}: output {output} is no port")
        strangers = [pin for pin in function.inputs if pin not in inputs]
        if strangers:
            raise UdsliceError(f"{name}: function of {output} names {', '.join(strangers)}, which is no input")
    for output, supply in piece.output_supplies.items():
        if output not in outputs or supply not in order:
            raise UdsliceError(f"{name}: output supply {output} on {supply} names no output or no port")
    return Cell(name, order, inputs, functions, dict(piece.output_supplies), piece.area, netlist)
