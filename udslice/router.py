# Channel router

import dataclasses
import math
import numbers
import pathlib
import tomllib

from .errors import UdsliceError
from .geometry import Part, box, on_grid, snap
from .rules import cite, rule

EDGES = ("bottom", "top")
PIN_LAYER = "Metal2"
DEFAULT_GRID = 0.48


@dataclasses.dataclass(frozen=True)
class Pin:
    net: str
    edge: str
    x: float
    layer: str = PIN_LAYER


@dataclasses.dataclass
class Channel:
    x0: float
    x1: float
    y0: float
    y1: float
    grid: float = DEFAULT_GRID

    def column(self, x):
        return round(x / self.grid)

    def x_of(self, column):
        return snap(column * self.grid)

    @property
    def tracks(self):
        """Tracks strictly between the two edges, counted from the top."""
        return max(0, round((self.y1 - self.y0) / self.grid) - 1)

    def y_of(self, track):
        return snap(self.y1 - (track + 1) * self.grid)


@dataclasses.dataclass
class Case:
    name: str
    title: str
    channel: Channel
    pins: list
    expect_misses: bool = False

    def nets(self):
        found = {}
        for pin in self.pins:
            found.setdefault(pin.net, []).append(pin)
        return found


# Wire sizes from the rule table
def wire_width():
    return snap(max(rule("Mn.a"), rule("Vn.a") + 2 * max(rule("Vn.c"), rule("Mn.c"))))


def end_reach():
    """How far a wire reaches past the centre of the via at its end."""
    return snap(rule("Vn.a") / 2 + max(rule("Vn.c1"), rule("Mn.c1")))


def least_length():
    """The shortest wire that holds the least area of Metal2 and Metal3."""
    return rule("Mn.d") / wire_width()


def separation(pitch, lengthened=False):
    """Grid steps between the end vias of two nets on one track, or in one column where a stub may be lengthened."""
    reach = end_reach()
    if lengthened:
        reach = max(reach, least_length() - pitch)
    return math.ceil((rule("Mn.b") + 2 * reach) / pitch - 1e-9)


def least_pitch():
    """A wire and a space, and a one-step wire long enough for the least area."""
    least = max(wire_width() + rule("Mn.b"), least_length() - 2 * end_reach())
    return snap(math.ceil(least / rule("grid") - 1e-9) * rule("grid"))


# Largest channel and coordinate that a case may give
MOST_STEPS = 65536
MOST_COORDINATE = 1e5


# Case files
def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise UdsliceError(f"{path}: {where} must be a number in um, not {value!r}")
    return float(value)


def _pair(path, table, key):
    value = table.get(key)
    if not isinstance(value, list) or len(value) != 2:
        raise UdsliceError(f"{path}: channel {key} must be two numbers, [low, high], not {value!r}")
    return [_number(path, f"channel {key}", one) for one in value]


def _check_keys(path, where, table, allowed, needed):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise UdsliceError(f"{path}: unknown key {', '.join(unknown)} in {where}; the keys are {', '.join(allowed)}")
    missing = [key for key in needed if key not in table]
    if missing:
        raise UdsliceError(f"{path}: {where} lacks {', '.join(missing)}")


def read_case(path):
    """A channel and its pins from a case file, checked against the format's limits."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UdsliceError(f"{path}: no such case file") from None
    except OSError as error:
        raise UdsliceError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise UdsliceError(f"{path}: not a readable case file ({error})") from None
    _check_keys(path, "the case", data, ("title", "expect_misses", "channel", "pins"), ("channel", "pins"))

    # Channel
    table = data["channel"]
    if not isinstance(table, dict):
        raise UdsliceError(f"{path}: channel must be a table with x and y")
    _check_keys(path, "channel", table, ("x", "y", "grid"), ("x", "y"))
    (x0, x1), (y0, y1) = _pair(path, table, "x"), _pair(path, table, "y")
    grid = _number(path, "channel grid", table.get("grid", DEFAULT_GRID))
    if grid < least_pitch() - 1e-9 or not on_grid(grid):
        raise UdsliceError(f"{path}: grid {grid:g} um must lie on the drawing grid and be at least {least_pitch():g} um, "
                           f"a wire and a space ({cite('Mn.a')}, {cite('Mn.b')}) and a one-step wire of the least area ({cite('Mn.d')})")
    for name, value in (("x", x0), ("x", x1), ("y", y0), ("y", y1)):
        if abs(value) > MOST_COORDINATE:
            raise UdsliceError(f"{path}: channel {name} edge {value:.10g} um lies beyond {MOST_COORDINATE:g} um")
        if not on_grid(value, grid):
            raise UdsliceError(f"{path}: channel {name} edge {value:g} um is off the {grid:g} um grid")
    if x1 - x0 < 1e-9:
        raise UdsliceError(f"{path}: the channel is {x1 - x0:g} um wide; x must rise from left to right")
    if y1 - y0 < 1e-9:
        raise UdsliceError(f"{path}: the channel is {y1 - y0:g} um high; y must rise from bottom to top")
    for name, span in (("width", x1 - x0), ("height", y1 - y0)):
        if span / grid > MOST_STEPS + 1e-9:
            raise UdsliceError(f"{path}: the channel's {name} of {span:g} um is more than {MOST_STEPS} grid steps")
    channel = Channel(x0, x1, y0, y1, grid)

    # Pins
    rows = data["pins"]
    if not isinstance(rows, list) or not rows:
        raise UdsliceError(f"{path}: pins must be a list of tables such as {{net = \"A\", edge = \"top\", x = 0.96, layer = \"Metal2\"}}")
    pins, taken = [], {}
    for index, row in enumerate(rows, 1):
        if not isinstance(row, dict):
            raise UdsliceError(f"{path}: pin {index} must be a table with net, edge, x and layer")
        net = row.get("net")
        where = f"pin {index} ({net})" if isinstance(net, str) else f"pin {index}"
        _check_keys(path, where, row, ("net", "edge", "x", "layer"), ("net", "edge", "x", "layer"))
        edge, layer = row["edge"], row["layer"]
        if not isinstance(net, str) or not net or any(char.isspace() for char in net):
            raise UdsliceError(f"{path}: {where} has net {net!r}; a net is a name without spaces")
        if edge not in EDGES:
            raise UdsliceError(f"{path}: {where} is on edge {edge!r}; pins are on the top or bottom edge")
        if layer != PIN_LAYER:
            raise UdsliceError(f"{path}: {where} is on {layer!r}; pins enter the channel on {PIN_LAYER}, the vertical layer")
        x = _number(path, f"{where} x", row["x"])
        if not x0 < x < x1:
            raise UdsliceError(f"{path}: {where} at x = {x:g} um is outside the channel, which runs from {x0:g} to {x1:g} um")
        if not on_grid(x, grid):
            raise UdsliceError(f"{path}: {where} at x = {x:g} um is off the {grid:g} um grid")
        spot = (edge, channel.column(x))
        if spot in taken:
            other = taken[spot]
            what = f"net {other} has a pin there already" if other != net else f"net {net} lists it twice"
            raise UdsliceError(f"{path}: {where} is on the {edge} edge at x = {x:g} um, and {what}")
        taken[spot] = net
        pins.append(Pin(net, edge, snap(x), layer))

    # Nets
    if not isinstance(data.get("expect_misses", False), bool):
        raise UdsliceError(f"{path}: expect_misses must be true or false")
    if not isinstance(data.get("title", ""), str):
        raise UdsliceError(f"{path}: title must be a string")
    case = Case(path.stem, data.get("title", path.stem), channel, pins, data.get("expect_misses", False))
    for net, members in case.nets().items():
        if len(members) < 2:
            raise UdsliceError(f"{path}: net {net} has one pin; a channel net joins at least two")
    return case


# Routing
@dataclasses.dataclass
class Subnet:
    net: str
    left: int
    right: int

    def key(self):
        return (self.left, self.right, self.net)


@dataclasses.dataclass
class Result:
    case: Case
    placed: dict        # subnet index to track
    subnets: list
    straight: list      # nets joined by one Metal2 wire from edge to edge
    doglegs: dict       # net to the columns where it changes track between pins
    misses: list
    reasons: dict
    upward: bool = False

    @property
    def routed(self):
        return sorted(set(self.case.nets()) - set(self.misses))

    @property
    def tracks_used(self):
        """Tracks from the top one down to the lowest one in use."""
        return max(self.placed.values()) + 1 if self.placed else 0

    def net_tracks(self, net):
        return sorted({self.placed[index] for index, subnet in enumerate(self.subnets) if subnet.net == net})


def density(case):
    """The greatest number of nets whose span covers one column, a lower bound on the tracks."""
    spans = []
    for pins in case.nets().values():
        columns = [case.channel.column(pin.x) for pin in pins]
        if min(columns) < max(columns):
            spans.append((min(columns), max(columns)))
    if not spans:
        return 0
    ends = sorted({end for span in spans for end in span})
    return max(sum(1 for low, high in spans if low <= column <= high) for column in ends)


def _columns(case):
    """Top and bottom net of every pin column."""
    found = {}
    for pin in case.pins:
        found.setdefault(case.channel.column(pin.x), {})[pin.edge] = pin.net
    return found


def _constraints(subnets, columns):
    """Subnets that must lie above each subnet, from the pin columns."""
    above = {index: set() for index in range(len(subnets))}
    touching = {}
    for index, subnet in enumerate(subnets):
        for column in (subnet.left, subnet.right):
            touching.setdefault((column, subnet.net), []).append(index)
    for column, pins in columns.items():
        top, bottom = pins.get("top"), pins.get("bottom")
        if top is None or bottom is None or top == bottom:
            continue
        for low in touching.get((column, bottom), []):
            above[low].update(touching.get((column, top), []))
    return above


def _cycle(above):
    """One cycle of the constraint graph as a list of subnet indices, or None."""
    state, stack = {}, []

    def visit(node):
        state[node] = 1
        stack.append(node)
        for higher in sorted(above[node]):
            if state.get(higher) == 1:
                return stack[stack.index(higher):]
            if higher not in state:
                found = visit(higher)
                if found:
                    return found
        stack.pop()
        state[node] = 2
        return None

    for node in sorted(above):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


def _assign(subnets, above, tracks, step, gap):
    """Constrained left-edge assignment from the top track down; returns placed subnets and those left over."""
    placed = {}
    waiting = sorted(range(len(subnets)), key=lambda index: subnets[index].key())
    for track in range(tracks):
        if not waiting:
            break
        last = None
        still = []
        for index in waiting:
            subnet = subnets[index]
            ready = all(higher in placed and placed[higher] + step <= track for higher in above[index])
            fits = last is None or (subnet.net == last.net and subnet.left == last.right) or subnet.left >= last.right + gap
            if ready and fits:
                placed[index] = track
                last = subnet
            else:
                still.append(index)
        waiting = still
    return placed, waiting


def _fill(case, columns):
    """Subnets, doglegs and tracks from the top down under the constraints of columns, with the nets given up."""
    channel = case.channel
    step, gap = separation(channel.grid, lengthened=True), separation(channel.grid)
    low_column, high_column = channel.column(channel.x0) + 1, channel.column(channel.x1) - 1
    free = [column for column in range(low_column, high_column + 1) if column not in columns]

    # Split every net at its pin columns
    subnets = []
    for net, pins in sorted(case.nets().items()):
        spots = sorted({channel.column(pin.x) for pin in pins})
        subnets += [Subnet(net, left, right) for left, right in zip(spots, spots[1:])]

    # Break each constraint cycle with a dogleg at a free column, or give up one of its nets
    doglegs, misses, used, reasons = {}, [], set(), {}
    while True:
        above = _constraints(subnets, columns)
        cycle = _cycle(above)
        if cycle is None:
            break
        options = []
        for index in cycle:
            subnet = subnets[index]
            inside = [column for column in free if subnet.left < column < subnet.right and column not in used]
            if inside:
                middle = (subnet.left + subnet.right) / 2
                options.append((-len(inside), subnet.key(), index, min(inside, key=lambda column: (abs(column - middle), column))))
        if options:
            _, _, index, column = min(options)
            subnet = subnets[index]
            subnets[index:index + 1] = [Subnet(subnet.net, subnet.left, column), Subnet(subnet.net, column, subnet.right)]
            doglegs.setdefault(subnet.net, []).append(column)
            used.add(column)
        else:
            lost = max(subnets[index].net for index in cycle)
            misses.append(lost)
            reasons[lost] = "a constraint cycle with no free column left for a dogleg"
            subnets = [subnet for subnet in subnets if subnet.net != lost]

    # Assign tracks, giving up one net at a time until the rest fits
    while True:
        above = _constraints(subnets, columns)
        placed, left_over = _assign(subnets, above, channel.tracks, step, gap)
        if not left_over:
            break

        # Give up the widest net that waits for no other one left over, since the others may fit without it
        waiting = set(left_over)
        roots = {subnets[index].net for index in left_over if not above[index] & waiting}
        spans = {net: max(subnet.right for subnet in subnets if subnet.net == net)
                 - min(subnet.left for subnet in subnets if subnet.net == net) for net in roots}
        lost = max(roots, key=lambda net: (spans[net], net))
        misses.append(lost)
        reasons[lost] = f"no room on any of the {channel.tracks} tracks"
        subnets = [subnet for subnet in subnets if subnet.net != lost]
    doglegs = {net: sorted(found) for net, found in doglegs.items() if net not in misses}
    return placed, subnets, doglegs, sorted(misses), reasons


def route(case):
    """Route every net of the case; nets that do not fit are returned as misses, with no wire drawn."""
    straight = sorted(net for net, pins in case.nets().items() if len({case.channel.column(pin.x) for pin in pins}) == 1)
    columns = _columns(case)

    # Fill from the top down, and from the bottom up as the top down fill of the case turned over
    results = []
    for upward in (False, True):
        if upward:
            columns = {column: {("bottom" if edge == "top" else "top"): net for edge, net in pins.items()}
                       for column, pins in columns.items()}
        placed, subnets, doglegs, misses, reasons = _fill(case, columns)
        if upward and placed:
            lowest = max(placed.values())
            placed = {index: lowest - track for index, track in placed.items()}
        results.append(Result(case, placed, subnets, straight, doglegs, misses, reasons, upward))

    # Keep the fill with fewer misses, then fewer tracks
    return min(results, key=lambda result: (len(result.misses), result.tracks_used))


# Drawing
def draw(result):
    """Metal2, Via2 and Metal3 of every routed net, and a labelled pin shape at each of its pins."""
    case, channel = result.case, result.case.channel
    part = Part(case.name)
    half, reach = wire_width() / 2, end_reach()
    least = rule("Mn.d")

    # Horizontal pieces and their vias
    ends = {}
    for index, subnet in enumerate(result.subnets):
        y = channel.y_of(result.placed[index])
        x0, x1 = channel.x_of(subnet.left), channel.x_of(subnet.right)
        part.rect("Metal3", x0 - reach, y - half, x1 + reach, y + half)
        for column in (subnet.left, subnet.right):
            ends.setdefault((subnet.net, column), set()).add(y)

    # Vertical pieces: pins to their tracks, doglegs between tracks
    pins = {}
    for pin in case.pins:
        if pin.net not in result.misses:
            pins.setdefault((pin.net, channel.column(pin.x)), set()).add(pin.edge)
    for key in sorted(set(ends) | set(pins)):
        net, column = key
        x = channel.x_of(column)
        levels = ends.get(key, set())
        for y in levels:
            cut = rule("Vn.a") / 2
            part.rect("Via2", x - cut, y - cut, x + cut, y + cut)
        low = channel.y0 if "bottom" in pins.get(key, ()) else min(levels) - reach
        high = channel.y1 if "top" in pins.get(key, ()) else max(levels) + reach

        # Lengthen a short stub past its via, away from the edge, to the least area
        short = least / (2 * half) - (high - low)
        if short > 1e-9:
            if high < channel.y1:
                high = snap(high + math.ceil(short / rule("grid") - 1e-9) * rule("grid"))
            else:
                low = snap(low - math.ceil(short / rule("grid") - 1e-9) * rule("grid"))
        part.rect("Metal2", x - half, low, x + half, high)

    # Pin shapes and labels of the routed nets
    for pin in case.pins:
        if pin.net in result.misses:
            continue
        y = channel.y1 if pin.edge == "top" else channel.y0
        inner = y - 2 * half if pin.edge == "top" else y + 2 * half
        shape = box(pin.x - half, y, pin.x + half, inner)
        part.add("Metal2.pin", shape)
        part.label("Metal2.text", pin.net, shape.cx, shape.cy)
    return part


def report(result):
    """Lines that say how each net was routed."""
    case, channel = result.case, result.case.channel
    lines = [f"case {case.name}: {case.title}",
             f"channel x {channel.x0:g} to {channel.x1:g} um, y {channel.y0:g} to {channel.y1:g} um, "
             f"{channel.tracks} tracks on a {channel.grid:g} um grid"]
    for net in sorted(case.nets()):
        if net in result.misses:
            lines.append(f"net {net}: miss, {result.reasons[net]}")
        elif net in result.straight:
            lines.append(f"net {net}: routed straight across on {PIN_LAYER}")
        else:
            tracks = ", ".join(str(track + 1) for track in result.net_tracks(net))
            bends = result.doglegs.get(net)
            extra = f", doglegs at x = {', '.join(f'{channel.x_of(column):g}' for column in bends)} um" if bends else ""
            lines.append(f"net {net}: routed on track {tracks}{extra}")
    lines.append(f"tracks used: {result.tracks_used} of {channel.tracks}, filled from the {'bottom up' if result.upward else 'top down'}; "
                 f"density {density(case)}; "
                 f"misses: {', '.join(result.misses) if result.misses else 'none'}")
    return lines
