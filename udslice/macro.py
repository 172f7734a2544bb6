# Macro tiler

import dataclasses
import math
import pathlib
import re

from . import connectivity, lef, router
from .characteriser import liberty
from .errors import UdsliceError
from .geometry import Part, box, snap, write_gds
from .netlist import Instance, Subckt, write_cdl
from .pitch import PITCH
from .rules import rule
from .slices import SLICES

# Largest macro that the tiler draws
MOST_ROWS = 64
MOST_COLUMNS = 64

# Metal3 level of each row_drv input, in the row's own y: each lies where row_drv leaves Metal3 free left of the pin
ACCESS = {
    "PRE": 0.96,   # the EVAL track, which row_drv uses only right of PRE
    "EVAL": 2.88,  # the RWL track, which row_drv uses only right of EVAL
    "SEL": 3.36,   # between the RWL track and the VDD edge
    "RD": 0.0,     # on the VSS edge, where the flipped neighbour's RD branch is the same net
}

# Supply stripes on Metal4 in the column right of the rows, left to right
STRIPES = ("VSS", "VDD", "VDDQ")
STRIPE_WIDTH = 0.72
STRIPE_SPACE = 0.48

# Channel below the rows, and least width of the one beside them, in grid steps: a straight wire across two steps holds Mn.d
BOTTOM_STEPS = 2

# Committed Liberty of every corner, which gives puf_bit's RWL pin capacitance and row_drv's max_capacitance
LIBERTY = pathlib.Path(__file__).resolve().parents[1] / "lib"

# RWL wire a column in pF beyond the Metal3 segment that puf_bit's pin capacitance already holds: the extracted
# 4 by 8 macro gives 1.44 fF a row more than eight puf_bit cells alone, for the taps and row_drv's stub
RWL_WIRE = 0.2e-3


def whole(name, value, most):
    """A size of the macro as an int from 1 to most, or an error that names it."""
    text = str(value).strip()
    if isinstance(value, bool) or not re.fullmatch(r"\d+", text):
        raise UdsliceError(f"{name} {value!r} is not a whole number")
    number = int(text)
    if not 1 <= number <= most:
        raise UdsliceError(f"{name} {number} is outside 1 to {most}")
    return number


def _pin(cell, name):
    found = [group for group in cell["groups"] if group["name"] == "pin" and group["args"][:1] == [name]]
    return found[0]["attrs"] if len(found) == 1 else {}


def rwl_budget(folder=LIBERTY):
    """RWL load of one column and row_drv's max_capacitance, both in pF, the worst over the Liberty in folder."""
    paths = sorted(pathlib.Path(folder).glob("udslice_*.lib"))
    if not paths:
        raise UdsliceError(f"no Liberty udslice_*.lib in {folder}, so the RWL load cannot be judged")
    loads, limits = [], []
    for path in paths:
        try:
            cells = {group["args"][0]: group for group in liberty.read(path.read_text())["groups"] if group["name"] == "cell"}
            loads.append(float(_pin(cells["udslice_puf_bit"], "RWL")["capacitance"]))
            limits.append(float(_pin(cells["udslice_row_drv"], "RWL")["max_capacitance"]))
        except (KeyError, ValueError, IndexError, UdsliceError) as error:
            raise UdsliceError(f"{path}: no RWL capacitance of udslice_puf_bit or max_capacitance of udslice_row_drv "
                               f"({type(error).__name__}: {error})") from None
    return max(loads) + RWL_WIRE, min(limits)


def widest(folder=LIBERTY):
    """Most columns whose RWL load row_drv can drive."""
    column, limit = rwl_budget(folder)
    return int(limit / column + 1e-9)


def check_rwl_load(cols, folder=LIBERTY):
    """Stop when a row of cols columns loads RWL beyond row_drv's max_capacitance."""
    column, limit = rwl_budget(folder)
    load = cols * column
    if load > limit + 1e-12:
        raise UdsliceError(f"a row of {cols} columns loads RWL with {load * 1e3:.1f} fF ({column * 1e3:.2f} fF a column), "
                           f"over row_drv's max_capacitance of {limit * 1e3:.0f} fF; udslice_row_drv drives at most "
                           f"{int(limit / column + 1e-9)} columns until a stronger drive is drawn")


@dataclasses.dataclass(frozen=True)
class Placement:
    name: str
    cell: str
    x: float
    y: float
    flipped: bool
    nets: dict


@dataclasses.dataclass(frozen=True)
class Row:
    kind: str
    index: int
    y: float
    flipped: bool

    def level(self, y, pitch=PITCH):
        """The macro's y of a row's own y."""
        return snap(self.y + (pitch.height - y if self.flipped else y))


class Macro:
    """R rows of puf_bit over a col_sense row, with row_drv, taps, end caps, channels and supply column."""

    def __init__(self, rows, cols, pitch=PITCH):
        self.rows = whole("rows", rows, MOST_ROWS)
        self.cols = whole("columns", cols, MOST_COLUMNS)
        self.pitch = pitch
        self.name = f"udslice_macro_{self.rows}x{self.cols}"
        self.pieces = {name: SLICES[name](pitch) for name in SLICES}
        self.grid = pitch.grid
        self.bottom = snap(BOTTOM_STEPS * pitch.grid)

        # Row stack: bottom ring, sense row, bit rows, top ring; rows alternate FS and N from the bottom
        kinds = [("ring", 0), ("sense", 0)] + [("bits", index) for index in range(self.rows)] + [("ring", 1)]
        self.stack = [Row(kind, index, snap(self.bottom + number * pitch.height), number % 2 == 0)
                      for number, (kind, index) in enumerate(kinds)]
        self.top = snap(self.stack[-1].y + pitch.height)

        # Left channel first, since its width sets where the rows start
        self.left_case, self.left_result = self._route_left()
        self.x_rows = snap(max(self.left_result.tracks_used + 1, BOTTOM_STEPS) * pitch.grid)
        self.left_case, self.left_result = self._route_left(self.x_rows)
        self._columns()
        self.bottom_case, self.bottom_result = self._route_bottom()

    # Floorplan
    def _columns(self):
        """x of every bit column, the taps among them, the row's end and the supply column."""
        cap, tap, bit = self.pieces["udslice_end_cap"].width, self.pieces["udslice_guard_tap"].width, self.pieces["udslice_puf_bit"].width
        lead = self.pieces["udslice_row_drv"].width
        if abs(lead / tap - round(lead / tap)) > 1e-6:
            raise UdsliceError(f"row_drv's width {lead:g} um is no whole number of guard_tap widths; the sense row cannot fill under it")
        self.x_drv = snap(self.x_rows + cap)
        self.x_bits = snap(self.x_drv + lead + tap)
        self.bit_x = [snap(self.x_bits + column * bit + (column // self.pitch.tap_every) * tap) for column in range(self.cols)]
        self.inner_taps = [snap(self.bit_x[column] - tap) for column in range(self.pitch.tap_every, self.cols, self.pitch.tap_every)]
        self.x_end_tap = snap(self.bit_x[-1] + bit)
        self.x_supply = snap(self.x_end_tap + tap + cap)
        stripes = len(STRIPES) * STRIPE_WIDTH + (len(STRIPES) - 1) * STRIPE_SPACE
        self.width = snap(self.x_supply + math.ceil(stripes / self.grid - 1e-9) * self.grid)

        # Leave room for the top rail's outer half
        self.height = snap(self.top + self.grid)

    def placements(self):
        """Every slice of the macro with its place, flip and the net on each port."""
        tap = self.pieces["udslice_guard_tap"].width
        found = []

        def put(name, cell, x, row, nets):
            ports = self.pieces[cell].netlist().ports
            supplies = {"VDD": "VDD", "VSS": "VSS", "VDDQ": "VDDQ"}
            found.append(Placement(name, cell, snap(x), row.y, row.flipped, {port: {**supplies, **nets}[port] for port in ports}))

        for row in self.stack:
            tag = f"{row.kind}{row.index}"
            put(f"cap_{tag}_left", "udslice_end_cap", self.x_rows, row, {})
            put(f"cap_{tag}_right", "udslice_end_cap", self.x_end_tap + tap, row, {})
            if row.kind == "ring":
                count = round((self.x_end_tap - self.x_drv) / tap) + 1
                for step in range(count):
                    put(f"tap_{tag}_{step}", "udslice_guard_tap", self.x_drv + step * tap, row, {})
                continue
            if row.kind == "sense":
                for step in range(round((self.x_bits - self.x_drv) / tap)):
                    put(f"tap_{tag}_lead{step}", "udslice_guard_tap", self.x_drv + step * tap, row, {})
            else:
                r = row.index
                put(f"drv_{r}", "udslice_row_drv", self.x_drv, row,
                    {"SEL": f"SEL[{r}]", "PRE": "PRE", "EVAL": "EVAL", "RD": "RD",
                     "PRE_N_R": f"pre_n_{r}", "EVAL_R": f"eval_{r}", "RWL": f"rwl_{r}"})
                put(f"tap_{tag}_lead", "udslice_guard_tap", self.x_bits - tap, row, {})
            for step, x in enumerate(self.inner_taps):
                put(f"tap_{tag}_{step}", "udslice_guard_tap", x, row, {})
            put(f"tap_{tag}_end", "udslice_guard_tap", self.x_end_tap, row, {})
            for column, x in enumerate(self.bit_x):
                if row.kind == "sense":
                    put(f"sense_{column}", "udslice_col_sense", x, row,
                        {"RBL": f"rbl_{column}", "PCH_N": "PCH_N", "SAE": "SAE", "Q": f"Q[{column}]"})
                else:
                    r = row.index
                    put(f"bit_{r}_{column}", "udslice_puf_bit", x, row,
                        {"PRE_N": f"pre_n_{r}", "EVAL": f"eval_{r}", "RWL": f"rwl_{r}", "RBL": f"rbl_{column}"})
        return found

    def ports(self):
        return (["VDD", "VSS", "VDDQ"] + [f"SEL[{r}]" for r in range(self.rows)] + ["PRE", "EVAL", "RD", "PCH_N", "SAE"]
                + [f"Q[{column}]" for column in range(self.cols)])

    def netlist(self):
        """The array description as subcircuits: every slice used, then the macro of their instances."""
        placements = self.placements()
        used = [name for name in SLICES if any(one.cell == name for one in placements)]
        devices = [Instance(one.name, one.cell, tuple(one.nets[port] for port in self.pieces[one.cell].netlist().ports))
                   for one in placements]
        return [self.pieces[name].netlist() for name in used] + [Subckt(self.name, self.ports(), devices)]

    # Channels
    def _sense_row(self):
        return next(row for row in self.stack if row.kind == "sense")

    def _bit_rows(self):
        return [row for row in self.stack if row.kind == "bits"]

    def _left_pins(self):
        """Channel pins along the macro's y: branches to the rows on the top edge, macro pins on the bottom edge."""
        pins, seen = [], set()

        def add(net, edge, y):
            if (net, edge, y) not in seen:
                seen.add((net, edge, y))
                pins.append(router.Pin(net, edge, snap(y)))

        sense = self._sense_row()
        for net in ("SAE", "PCH_N"):
            y = sense.level(self.pitch.track("EVAL" if net == "SAE" else "RWL"))
            add(net, "top", y)
            add(net, "bottom", y)
        for row in self._bit_rows():
            for port, level in ACCESS.items():
                net = f"SEL[{row.index}]" if port == "SEL" else port
                add(net, "top", row.level(level))
                if port == "SEL" or row.index == 0:
                    add(net, "bottom", row.level(level))
        return pins

    def _route_left(self, width=None):
        pins = self._left_pins()
        tracks = 2 * len({pin.net for pin in pins}) + 2
        width = width or snap((tracks + 1) * self.grid)
        channel = router.Channel(self.stack[0].y, self.top, 0.0, width, self.grid)
        case = router.Case(f"{self.name}_left", "channel beside the rows", channel, pins)
        return case, self._routed(case)

    def _route_bottom(self):
        pins = []
        for column, x in enumerate(self.bit_x):
            spot = snap(x + self._q_pin().cx)
            pins += [router.Pin(f"Q[{column}]", "top", spot), router.Pin(f"Q[{column}]", "bottom", spot)]
        channel = router.Channel(0.0, self.width, 0.0, self.bottom, self.grid)
        case = router.Case(f"{self.name}_bottom", "channel below the rows", channel, pins)
        return case, self._routed(case)

    @staticmethod
    def _routed(case):
        result = router.route(case)
        if result.misses:
            raise UdsliceError(f"{case.name}: the router missed {', '.join(result.misses)} "
                               f"({'; '.join(f'{net}: {result.reasons[net]}' for net in result.misses)})")
        return result

    def check_channels(self, folder):
        """Write each channel's GDS, join it again with klayout.db and compare it with its case; the problems found."""
        problems = []
        for case, result in ((self.left_case, self.left_result), (self.bottom_case, self.bottom_result)):
            path = write_gds([router.draw(result)], folder / f"{case.name}.gds")
            problems += [f"{case.name}: {problem}" for problem in connectivity.compare(case, path, result.misses)]
        return problems

    def _q_pin(self):
        return next(pin for pin in self.pieces["udslice_col_sense"].pins() if pin.name == "Q").shapes[0]

    # Drawing
    def top_part(self):
        """Shapes of the macro's own level: channels, joins, branches, supplies and pins."""
        part = Part(self.name)
        part.rect("prBoundary", 0, 0, self.width, self.height)
        for layer, shape in router.draw(self.left_result).shapes:
            if layer in ("Metal2", "Metal3", "Via2"):
                turned = {"Metal2": "Metal3", "Metal3": "Metal2"}.get(layer, layer)
                part.add(turned, box(shape.y0, shape.x0, shape.y1, shape.x1))
        for layer, shape in router.draw(self.bottom_result).shapes:
            if layer in ("Metal2", "Metal3", "Via2"):
                part.add(layer, shape)
        self._draw_rows(part)
        self._draw_branches(part)
        self._draw_supplies(part)
        self._draw_pins(part)
        return part

    def _line(self, part, row, track, x0, x1, width=None):
        width = width or self.pitch.row_width
        y = row.level(self.pitch.track(track))
        part.rect("Metal3", x0, y - width / 2, x1, y + width / 2)

    def _draw_rows(self, part):
        """Row lines across the taps, SAE and PCH_N from the channel, and Q down to the channel."""
        tap, overlap = self.pieces["udslice_guard_tap"].width, self.pitch.row_width
        for row in self.stack:
            if row.kind == "ring":
                continue
            tracks = ("PRE_N", "EVAL", "RWL") if row.kind == "bits" else ("EVAL", "RWL")
            for track in tracks:
                for x in self.inner_taps:
                    self._line(part, row, track, x - overlap, x + tap + overlap)
                if row.kind == "bits":
                    # Join row_drv's output stub, which stops short of its right side
                    self._line(part, row, track, self.x_drv + self._stub_end(track) - overlap, self.x_bits + overlap)
                else:
                    self._line(part, row, track, self.x_rows, self.x_bits + overlap)

        # Q of each col_sense down through the bottom ring
        sense, q = self._sense_row(), self._q_pin()
        low = sense.level(q.y0) if not sense.flipped else sense.level(q.y1)
        for x in self.bit_x:
            part.rect("Metal2", x + q.x0, self.bottom, x + q.x1, low + q.width)

    def _stub_end(self, track):
        """Right end of row_drv's output on a row track."""
        y = self.pitch.track(track)
        ends = [shape.x1 for pin in self.pieces["udslice_row_drv"].pins() if pin.layer == "Metal3" and pin.name != "VDDQ"
                for shape in pin.shapes if abs(shape.cy - y) < 1e-6]
        if not ends:
            raise UdsliceError(f"row_drv has no output on the {track} track")
        return max(ends)

    def _draw_branches(self, part):
        """Metal3 from the left channel to each row_drv input, with a Via2 and, where needed, more Metal2 on the pin."""
        pins = {pin.name: pin.shapes[0] for pin in self.pieces["udslice_row_drv"].pins()}
        cut = rule("Vn.a") / 2
        self.check_access()
        for row in self._bit_rows():
            for port, level in ACCESS.items():
                shapes, x, y = self._access(port, level), snap(self.x_drv + pins[port].cx), row.level(level)
                branch, extension = shapes["Metal3"], shapes["Metal2"]
                part.rect("Metal3", self.x_rows, row.level(branch.y0), self.x_drv + branch.x1, row.level(branch.y1))
                part.rect("Via2", x - cut, y - cut, x + cut, y + cut)
                part.rect("Metal2", self.x_drv + extension.x0, row.level(extension.y0), self.x_drv + extension.x1, row.level(extension.y1))

    def _access(self, port, level):
        """The Metal3 branch and the Metal2 on the pin of one row_drv input, in the row's own coordinates;
        the branch starts left of row_drv, where the tiler carries it on from the channel."""
        shape = next(pin for pin in self.pieces["udslice_row_drv"].pins() if pin.name == port).shapes[0]
        half, reach, cut = router.wire_width() / 2, router.end_reach(), rule("Vn.a") / 2
        branch = box(-1.0, level - half, shape.cx + reach, level + half)
        extension = box(shape.x0, min(shape.y0, level - cut - rule("Vn.c1")), shape.x1, max(shape.y1, level + cut + rule("Vn.c1")))
        return {"Metal3": branch, "Metal2": extension}

    def check_access(self):
        """Raise where a branch comes within Mn.b of row_drv's own metal, the strap, another branch, or a flipped neighbour's."""
        driver = self.pieces["udslice_row_drv"]
        height, space = self.pitch.height, rule("Mn.b")
        own = [(pin.layer, one, pin.name) for pin in driver.pins() for one in pin.shapes]
        own += [(layer, one, "an inner wire") for layer, one in driver.obstructions()]

        # The row's own branches and those of the flipped rows below and above, with the net that each carries
        mine = {port: self._access(port, level) for port, level in ACCESS.items()}
        others = []
        for mirror in (None, 0.0, height):
            for port, shapes in mine.items():
                for layer, shape in shapes.items():
                    if mirror is not None:
                        shape = box(shape.x0, 2 * mirror - shape.y1, shape.x1, 2 * mirror - shape.y0)
                    net = f"{port} of the flipped row" if mirror is not None and port == "SEL" else port
                    others.append((layer, shape, f"the branch to {net}" if layer == "Metal3" else f"the Metal2 on {net}", net))
        others += [(layer, shape, name, name) for layer, shape, name in own if not (layer == "Metal3" and name == "VDDQ")]
        strap = box(-1.0, self.pitch.strap_y - self.pitch.strap_width / 2, driver.width, self.pitch.strap_y + self.pitch.strap_width / 2)
        others.append(("Metal3", strap, "the VDDQ strap", "VDDQ"))
        for port, shapes in mine.items():
            for layer, shape in shapes.items():
                for other_layer, other, name, net in others:
                    if other_layer != layer or net == port or (layer == "Metal2" and name == port):
                        continue
                    gap = max(other.x0 - shape.x1, shape.x0 - other.x1, other.y0 - shape.y1, shape.y0 - other.y1)
                    if gap < space - 1e-9:
                        raise UdsliceError(f"the {layer} branch to row_drv's {port} at y = {ACCESS[port]:g} um comes "
                                           f"{max(gap, 0):.3f} um from {name}; Mn.b needs {space:g} um")

    def _draw_supplies(self, part):
        """VDDQ joined over the left end caps, and every rail and strap joined on Metal4 stripes right of the rows."""
        cut, pitch = rule("Vn.a") / 2, rule("Vn.a") + rule("Vn.b")
        boundaries = [snap(self.stack[0].y + number * self.pitch.height) for number in range(len(self.stack) + 1)]
        straps = [row.level(self.pitch.strap_y) for row in self.stack]

        def vias(layer, x, y):
            for dx in (-pitch / 2, pitch / 2):
                part.rect(layer, x + dx - cut, y - cut, x + dx + cut, y + cut)

        # VDDQ over the left end caps
        centre = snap(self.x_rows + self.pieces["udslice_end_cap"].width / 2)
        part.rect("Metal4", centre - STRIPE_WIDTH / 2, straps[0] - self.pitch.strap_width / 2,
                  centre + STRIPE_WIDTH / 2, straps[-1] + self.pitch.strap_width / 2)
        for y in straps:
            vias("Via3", centre, y)

        # Rails and straps across the supply column
        for y in boundaries:
            part.rect("Metal1", self.x_supply, y - self.pitch.rail_width / 2, self.width, y + self.pitch.rail_width / 2)
        for y in straps:
            part.rect("Metal3", self.x_supply, y - self.pitch.strap_width / 2, self.width, y + self.pitch.strap_width / 2)

        # Stripes, each joined to its own rails or straps
        for net in STRIPES:
            stripe = part.add("Metal4", self.stripe(net))
            x0, x = stripe.x0, snap(stripe.cx)
            if net == "VDDQ":
                for y in straps:
                    vias("Via3", x, y)
                continue
            for index, y in enumerate(boundaries):
                if ("VDD" if index % 2 == 0 else "VSS") != net:
                    continue
                for layer in ("Metal2", "Metal3"):
                    part.rect(layer, x0, y - self.pitch.rail_width / 2, x0 + STRIPE_WIDTH, y + self.pitch.rail_width / 2)
                for layer in ("Via1", "Via2", "Via3"):
                    vias(layer, x, y)

    def stripe(self, net):
        number = STRIPES.index(net)
        x0 = snap(self.x_supply + number * (STRIPE_WIDTH + STRIPE_SPACE))
        return box(x0, self.stack[0].y - self.pitch.rail_width / 2, x0 + STRIPE_WIDTH, self.top + self.pitch.rail_width / 2)

    def pin_shapes(self):
        """(name, direction, use, layer, shape) of every macro pin."""
        found = []
        depth = router.wire_width()
        for pin in self.left_case.pins:
            if pin.edge == "bottom":
                found.append((pin.net, "INPUT", "SIGNAL", "Metal3", box(0, pin.x - depth / 2, depth, pin.x + depth / 2)))
        for pin in self.bottom_case.pins:
            if pin.edge == "bottom":
                found.append((pin.net, "OUTPUT", "SIGNAL", "Metal2", box(pin.x - depth / 2, 0, pin.x + depth / 2, depth)))
        for net in STRIPES:
            found.append((net, "INOUT", "GROUND" if net == "VSS" else "POWER", "Metal4", self.stripe(net)))
        order = {name: index for index, name in enumerate(self.ports())}
        return sorted(found, key=lambda item: order[item[0]])

    def _draw_pins(self, part):
        for name, _, _, layer, shape in self.pin_shapes():
            part.add(f"{layer}.pin", shape)
            part.label(f"{layer}.text", name, shape.cx, shape.cy)

    # Views
    def write_gds(self, path):
        """The macro as a GDS with one cell for each slice, placed by reference."""
        import gdstk

        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        placements = self.placements()
        cells = {name: self.pieces[name].draw().cell(lib) for name in SLICES if any(one.cell == name for one in placements)}
        top = self.top_part().cell(lib)
        for one in placements:
            origin = (one.x, snap(one.y + self.pitch.height) if one.flipped else one.y)
            top.add(gdstk.Reference(cells[one.cell], origin, x_reflection=one.flipped))
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(path))
        return path

    def lef(self, generator):
        """The block abstract: pins at the edges and on the supply stripes, and obstructions over the rest."""
        depth = router.wire_width()
        lines = [f"# {self.name}: generated by {generator} from the floorplan and the routed channels",
                 "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
                 f"MACRO {self.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {self.name} 0 0 ;",
                 f"  SIZE {lef.number(self.width)} BY {lef.number(self.height)} ;", "  SYMMETRY X Y ;"]
        pins = {}
        for name, direction, use, layer, shape in self.pin_shapes():
            pins.setdefault(name, (direction, use, layer, []))[3].append(shape)
        for name, (direction, use, layer, shapes) in pins.items():
            lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", f"      LAYER {layer} ;"]
            lines += [f"        {lef.rect(shape)}" for shape in shapes]
            lines += ["    END", f"  END {name}"]
        blocked = [("Metal1", box(0, 0, self.width, self.height)), ("Metal2", box(0, depth, self.width, self.height)),
                   ("Metal3", box(depth, 0, self.width, self.height)), ("Metal4", box(0, 0, self.x_supply, self.height)),
                   ("Metal5", box(0, 0, self.x_supply, self.height))]
        lines.append("  OBS")
        for layer, shape in blocked:
            lines += [f"    LAYER {layer} ;", f"      {lef.rect(shape)}"]
        lines += ["  END", f"END {self.name}", "", "END LIBRARY", ""]
        return "\n".join(lines)

    def write_views(self, out, generator):
        """GDS, CDL and LEF under out: (gds, cdl, lef) paths."""
        check_rwl_load(self.cols)
        gds = self.write_gds(out / f"{self.name}.gds")
        cdl = write_cdl(self.netlist(), out / f"{self.name}.cdl", generator, "the array description")
        lef = out / f"{self.name}.lef"
        lef.write_text(self.lef(generator))
        return gds, cdl, lef

    def summary(self):
        area = self.width * self.height
        return (f"{self.name}: {self.width:g} x {self.height:g} um, {area:.1f} um2, {area / (self.rows * self.cols):.2f} um2 a bit; "
                f"left channel {self.left_result.tracks_used} tracks, bottom channel {self.bottom_result.tracks_used}, no misses")


def rows_of(macro):
    """Row spans of the macro for the rail check: every row of the stack, across the whole macro."""
    from .rails import RowSpan

    return [RowSpan(0.0, macro.width, row.y) for row in macro.stack]
