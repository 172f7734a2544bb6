# Slice base

import dataclasses

from .. import pitch as pitches
from ..geometry import Part, box
from ..layers import METALS
from ..pitch import PITCH


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    shapes: list


@dataclasses.dataclass
class Wire:
    """A drawn wire of the slice's plan: pin metal when net is a port, obstruction otherwise."""
    layer: str
    shape: object
    net: str


class Slice:
    """A row cell at the pitch: its pins and wiring plan, netlist description and drawing."""

    name = ""
    units = 2
    lef_class = "CORE"

    # Liberty function of each output, and the supply of each output other than VDD
    functions = {}
    output_supplies = {}

    # A latch: the enable and data input of each output, and the input that precharges a data input
    latch = {}
    precharge = {}

    # A pin that floats while its expression is true, in Liberty's three_state form
    three_state = {}

    # A cell with no function: the level of each input while it is idle, of each port held by its neighbours,
    # and the supply that drives each input other than VDD
    idle = {}
    held = {}
    input_supplies = {}

    def __init__(self, pitch=PITCH):
        self.pitch = pitch

    @property
    def width(self):
        return round(self.units * self.pitch.grid, 4)

    @property
    def area(self):
        return round(self.width * self.pitch.height, 4)

    def outline(self):
        return pitches.outline(self.width, self.pitch)

    # Supplies that every slice carries
    def supply_pins(self):
        return [Pin("VDD", "INOUT", "POWER", "Metal1", [pitches.rail("VDD", self.width, self.pitch)]),
                Pin("VSS", "INOUT", "GROUND", "Metal1", [pitches.rail("VSS", self.width, self.pitch)]),
                Pin("VDDQ", "INOUT", "POWER", "Metal3", [pitches.strap(self.width, self.pitch)])]

    def pins(self):
        return self.supply_pins()

    def obstructions(self):
        """(layer, box) pairs of metal that belongs to no pin."""
        return []

    def netlist(self):
        raise NotImplementedError

    def draw(self):
        """The wells, every shape of the slice's own _shapes table and the pins."""
        part = self.start()
        self.draw_wells(part)
        for layer, shape, net in self._shapes():
            part.add(layer, shape)
        self.draw_pins(part)
        return part

    def _shapes(self):
        raise NotImplementedError

    def row_line(self, track):
        """A Metal3 line on a row track, edge to edge."""
        y = self.pitch.track(track)
        return box(0, y - self.pitch.row_width / 2, self.width, y + self.pitch.row_width / 2)

    # Drawing helpers
    def start(self):
        part = Part(self.name)
        part.add("prBoundary", self.outline())
        return part

    def draw_pins(self, part, pins=None):
        """Metal, pin shapes and a label for every pin, on the pin's own layer."""
        for pin in pins if pins is not None else self.pins():
            assert pin.layer in METALS
            for shape in pin.shapes:
                part.add(pin.layer, shape)
                part.add(f"{pin.layer}.pin", shape)
            first = pin.shapes[0]
            part.label(f"{pin.layer}.text", pin.name, first.cx, first.cy)

    def draw_wells(self, part, nwell=True, psd=True):
        """The NWell and pSD bands, edge to edge, so that they merge with every neighbour."""
        if nwell:
            part.rect("NWell", 0, self.pitch.nwell_y, self.width, self.pitch.height)
        if psd:
            part.rect("pSD", 0, self.pitch.psd_y, self.width, self.pitch.height)
