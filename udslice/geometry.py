# Boxes, parts and GDS output

import dataclasses
import math

from .errors import UdsliceError
from .layers import LAYERS
from .rules import rule

GRID = rule("grid")


def snap(value):
    """A coordinate on the 5 nm drawing grid."""
    return round(round(value / GRID) * GRID, 4)


def on_grid(value, grid=GRID):
    return math.isclose(value / grid, round(value / grid), abs_tol=1e-6)


@dataclasses.dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise UdsliceError(f"empty box {self}")

    @property
    def width(self):
        return round(self.x1 - self.x0, 4)

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx=0.0, dy=0.0):
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(snap(self.x0 - dx), snap(self.y0 - dy), snap(self.x1 + dx), snap(self.y1 + dy))


def box(x0, y0, x1, y1):
    return Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


@dataclasses.dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


class Part:
    """Flat shapes on named kit layers, with named terminals for the level above."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []
        self.terminals = {}

    def add(self, layer, shape):
        if layer not in LAYERS:
            raise UdsliceError(f"{self.name}: unknown layer {layer!r}")
        self.shapes.append((layer, shape))
        return shape

    def rect(self, layer, x0, y0, x1, y1):
        return self.add(layer, box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, snap(x), snap(y)))

    def place(self, other, dx=0.0, dy=0.0):
        """Copy another part's shapes here, moved; returns its terminals, moved alike."""
        for layer, shape in other.shapes:
            self.add(layer, shape.moved(dx, dy))
        return {name: [one.moved(dx, dy) for one in shapes] for name, shapes in other.terminals.items()}

    def on(self, layer):
        return [shape for name, shape in self.shapes if name == layer]

    def cell(self, lib):
        """The part as a gdstk cell in lib."""
        import gdstk

        cell = lib.new_cell(self.name)
        for layer, shape in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=number, datatype=datatype))
        for label in self.labels:
            number, texttype = LAYERS[label.layer]
            cell.add(gdstk.Label(label.text, (label.x, label.y), layer=number, texttype=texttype))
        return cell


def write_gds(parts, path):
    """One GDS file holding each part as a top cell."""
    import gdstk

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for part in parts:
        part.cell(lib)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
