# Pin figures of cells with no logic

import dataclasses
import pathlib

from ..errors import UdsliceError
from ..slices import SLICES
from . import measure, spice
from .cells import CHECK, SLEWS, extracted_ports
from .engine import deck_header, full_ramp

# Input edge of the capacitance runs, the same as the logic cells' capacitance point, and the edge times
CAP_SLEW = SLEWS[CHECK[0]]
RISE_AT, FALL_AT, WINDOW = 1e-9, 4e-9, 2e-9

# Longest time step; Gear's error control shortens it at the edges, and tests/test_bit_figures.py holds the charges
# within 0.2% of a 1 ps step
STEP = 20e-12


@dataclasses.dataclass
class BitCell:
    name: str
    ports: list
    inputs: list
    idle: dict
    held: dict
    supplies: dict
    area: float
    netlist: pathlib.Path
    three_state: dict = dataclasses.field(default_factory=dict)

    @property
    def measured(self):
        """Inputs, and held ports that float while their driver is off, whose capacitance is measured."""
        return self.inputs + [port for port in self.ports if port in self.held and port in self.three_state]


def describe(name, netlist):
    """A slice with no function but idle levels: ports from the extracted netlist, levels from the slice."""
    if name in SLICES and (SLICES[name].functions or not SLICES[name].idle):
        raise UdsliceError(f"{name} is a logic cell or has no idle levels")
    piece, order, netlist = extracted_ports(name, netlist)
    signals = [port for port in order if port not in spice.SUPPLIES]
    unset = [port for port in signals if port not in piece.idle and port not in piece.held]
    if unset:
        raise UdsliceError(f"{name}: no idle level or held level for {', '.join(unset)}")
    inputs = [port for port in signals if port in piece.idle]
    return BitCell(name, order, inputs, dict(piece.idle), dict(piece.held), dict(piece.input_supplies), piece.area, netlist,
                   dict(piece.three_state))


# Deck
def _level(cell, corner, port):
    return corner.vdd if (cell.idle.get(port) or cell.held.get(port)) else 0.0


def capacitance_deck(cell, corner):
    """One instance for each measured pin, each with its own sources; that pin moves away from its idle or held
    level and back, the rest stay idle, so that a three-state output's driver stays off."""
    lines = deck_header(f"udslice pin capacitance of {cell.name} at {corner.name}", corner, [cell.netlist])
    measures = []
    for index, pin in enumerate(cell.measured):
        nodes, sources = [], []
        for port in cell.ports:
            node = f"{port}_{index}"
            if port in spice.GROUNDS:
                nodes.append("0")
                continue
            nodes.append(node)
            if port == pin:
                start, end = (corner.vdd, 0.0) if _level(cell, corner, pin) else (0.0, corner.vdd)
                edge = full_ramp(CAP_SLEW)
                waveform = spice.ramp([start, start, end, end, start, start], [0, RISE_AT, RISE_AT + edge, FALL_AT, FALL_AT + edge, 8e-9])
                sources.append(f"v{node} {node} 0 {waveform}")
            else:
                level = corner.vdd if port in spice.SUPPLIES else _level(cell, corner, port)
                sources.append(f"v{node} {node} 0 {spice.number(level)}")
        lines += [f"x{index} {' '.join(nodes)} {cell.name}"] + sources
        for edge, at in (("first", RISE_AT), ("second", FALL_AT)):
            name = f"q_{edge}_{index}"
            lines.append(f".meas tran {name} INTEG i(v{pin}_{index}) FROM={spice.number(at - 0.1e-9)} TO={spice.number(at + WINDOW)}")
            measures.append((pin, edge, name))
    lines += [f".tran {spice.number(STEP)} 8n", ".end"]
    return "\n".join(lines) + "\n", measures


def figures(cell, corner, folder, usage=None):
    """Capacitance of each input from its source's charge over each edge, in pF, and the idle leakage in W."""
    deck, measures = capacitance_deck(cell, corner)
    title = f"{cell.name} {corner.name} pin capacitance"
    printed = measure.printed(spice.run(deck, folder, title, usage), [name for _, _, name in measures], title)
    pins = {}
    for pin, edge, name in measures:
        # Take the edge that raises the pin as rise_capacitance, whatever the idle level is
        rising = (edge == "first") != bool(_level(cell, corner, pin))
        key = "rise_capacitance" if rising else "fall_capacitance"
        pins.setdefault(pin, {})[key] = abs(printed[name]) / corner.vdd * 1e12
    for pin, values in pins.items():
        values["capacitance"] = (values["rise_capacitance"] + values["fall_capacitance"]) / 2
    return {"pins": pins, "leakage": idle_leakage(cell, corner, folder, usage)}


def idle_leakage(cell, corner, folder, usage=None):
    """Power drawn from the supplies with every input idle and every held port at its level, in W."""
    title = f"{cell.name} {corner.name} idle leakage"
    nodes, lines = [], deck_header(f"udslice idle leakage of {cell.name} at {corner.name}", corner, [cell.netlist])
    supplies = [port for port in cell.ports if port in spice.SUPPLIES and port not in spice.GROUNDS]
    sources = []
    for port in cell.ports:
        if port in spice.GROUNDS:
            nodes.append("0")
            continue
        nodes.append(port)
        level = corner.vdd if port in spice.SUPPLIES else _level(cell, corner, port)
        sources.append(f"v{port} {port} 0 {spice.number(level)}")
    lines += [f"x0 {' '.join(nodes)} {cell.name}"] + sources
    lines += [".control", "op", f"print {' '.join(f'i(v{port})' for port in supplies)}", ".endc", ".end"]
    currents = [f"i(v{port})".lower() for port in supplies]
    printed = measure.printed(spice.run("\n".join(lines) + "\n", folder, title, usage), currents, title)
    return -sum(corner.vdd * printed[name] for name in currents)
