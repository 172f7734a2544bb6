# Device primitives

import math
import numbers

from .errors import UdsliceError
from .geometry import Part, on_grid, snap
from .rules import cite, rule

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


# Parameter checks
def whole(cell, name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise UdsliceError(f"{cell}: {name} must be a whole number, not {value!r}")
    if value < 1:
        raise UdsliceError(f"{cell}: {name} must be at least 1, not {value}")
    return int(value)


def size(cell, name, value, least=None, rule_name=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise UdsliceError(f"{cell}: {name} must be a length in um, not {value!r}")
    if value <= 0:
        raise UdsliceError(f"{cell}: {name} must be positive, not {value:g}")
    if not on_grid(value):
        raise UdsliceError(f"{cell}: {name} {value:g} um is off the {rule('grid'):g} um drawing grid")
    if least is not None and value < least - 1e-9:
        raise UdsliceError(f"{cell}: {name} {value:g} um is below {least:g} um, the least that {cite(rule_name)} allows")
    return float(value)


def _spots(count, cut, space, start, end):
    """Centres of count cuts spread evenly about the middle of [start, end]."""
    span = count * cut + (count - 1) * space
    first = (start + end - span) / 2 + cut / 2
    return [snap(first + index * (cut + space)) for index in range(count)]


def _cover(part, layer, x0, y0, x1, y1, area, along=None):
    """A rectangle grown about its centre (along one axis, if given) until it holds the least area."""
    while (x1 - x0) * (y1 - y0) < area - 1e-9:
        if along == "x" or along is None and x1 - x0 <= y1 - y0:
            x0, x1 = x0 - rule("grid"), x1 + rule("grid")
        else:
            y0, y1 = y0 - rule("grid"), y1 + rule("grid")
    return part.rect(layer, x0, y0, x1, y1)


# Transistors
def _mos(kind, width, length, nf, m):
    nf, m = whole(kind, "nf", nf), whole(kind, "m", m)
    length = size(kind, "length", length, rule("Gat.a1" if kind == "nmos" else "Gat.a2"), "Gat.a1" if kind == "nmos" else "Gat.a2")
    width = size(kind, "width", width)
    finger = width / nf
    if not on_grid(finger):
        raise UdsliceError(f"{kind}: width {width:g} um over nf = {nf} gives {finger:g} um fingers, off the {rule('grid'):g} um grid")
    least = 2 * rule("Cnt.c") + rule("Cnt.a")
    if finger < least - 1e-9:
        raise UdsliceError(f"{kind}: finger width {finger:g} um is below {least:g} um, the least Activ that holds a Cont ({cite('Cnt.c')})")
    finger = snap(finger)

    part = Part(f"{kind}_w{width:g}_l{length:g}_nf{nf}_m{m}")
    fingers = nf * m
    contact, to_gate = rule("Cnt.a"), rule("Cnt.f")
    source_drain = rule("Cnt.c") + contact + to_gate
    step = length + 2 * to_gate + contact
    right = snap(2 * source_drain + length + (fingers - 1) * step)
    activ = part.rect("Activ", 0, 0, right, finger)

    # Source and drain strips
    count = max(1, int((finger - 2 * rule("Cnt.c") + rule("Cnt.b")) // (contact + rule("Cnt.b")) + 1e-9))
    rows = _spots(count, contact, rule("Cnt.b"), 0, finger)
    strips = []
    for index in range(fingers + 1):
        x = snap(rule("Cnt.c") + contact / 2 + index * step)
        for y in rows:
            part.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
        top, bottom = rows[-1] + contact / 2 + rule("M1.c1"), rows[0] - contact / 2 - rule("M1.c1")
        strips.append(_cover(part, "Metal1", x - contact / 2, bottom, x + contact / 2, top, rule("M1.d"), along="y"))

    # Gates
    over = max(rule("Gat.c"), (rule("Gat.e") / length - finger) / 2)
    over = snap(math.ceil(over / rule("grid") - 1e-9) * rule("grid"))
    gates = []
    for index in range(fingers):
        x = snap(source_drain + index * step)
        gates.append(part.rect("GatPoly", x, -over, x + length, finger + over))

    # Implant and well of a PMOS
    if kind == "pmos":
        part.rect("pSD", -rule("pSD.c"), -rule("pSD.i"), right + rule("pSD.c"), finger + rule("pSD.i"))
        part.rect("NWell", -rule("NW.c"), -rule("NW.c"), right + rule("NW.c"), finger + rule("NW.c"))

    part.terminals = {"sd": strips, "gate": gates, "activ": [activ]}
    part.device = {"kind": kind, "model": MODELS[kind], "w": width * m, "l": length, "nf": nf, "m": m, "finger": finger, "step": snap(step)}
    return part


def nmos(width=1.0, length=0.13, nf=1, m=1):
    """An sg13_lv_nmos of total width over nf fingers, drawn m times in one diffusion."""
    return _mos("nmos", width, length, nf, m)


def pmos(width=1.0, length=0.13, nf=1, m=1):
    """An sg13_lv_pmos, with its pSD and NWell."""
    return _mos("pmos", width, length, nf, m)


# Ties
def _tap(kind, width, length, rows, cols):
    rows, cols = whole(kind, "rows", rows), whole(kind, "cols", cols)
    least = 2 * rule("Cnt.c") + rule("Cnt.a")
    width = size(kind, "width", width, least, "Cnt.c")
    length = size(kind, "length", length, least, "Cnt.c")
    if width * length < rule("Act.d") - 1e-9:
        raise UdsliceError(f"{kind}: {width:g} by {length:g} um is below the least Activ area, {cite('Act.d')}")
    contact = rule("Cnt.a")
    space = rule("Cnt.b1") if rows > 4 and cols > 4 else rule("Cnt.b")
    for count, name, side, span in ((cols, "cols", "length", length), (rows, "rows", "width", width)):
        need = count * contact + (count - 1) * space + 2 * rule("Cnt.c")
        if need > span + 1e-9:
            raise UdsliceError(f"{kind}: {count} {name} of Cont need {need:.3g} um, and {side} is {span:g} um ({cite('Cnt.c')})")

    part = Part(f"{kind}_w{width:g}_l{length:g}_r{rows}_c{cols}")
    activ = part.rect("Activ", 0, 0, length, width)
    xs, ys = _spots(cols, contact, space, 0, length), _spots(rows, contact, space, 0, width)
    for x in xs:
        for y in ys:
            part.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
    end = rule("M1.c1")
    metal = _cover(part, "Metal1", xs[0] - contact / 2 - end, ys[0] - contact / 2 - end,
                   xs[-1] + contact / 2 + end, ys[-1] + contact / 2 + end, rule("M1.d"))
    if kind == "ptap1":
        grow = rule("pSD.c1")
        while (width + 2 * grow) * (length + 2 * grow) < rule("pSD.k") - 1e-9 or min(width, length) + 2 * grow < rule("pSD.a") - 1e-9:
            grow = snap(grow + rule("grid"))
        part.rect("pSD", -grow, -grow, length + grow, width + grow)
    else:
        well = rule("NW.e")
        part.rect("NWell", -well, -well, length + well, width + well)
    part.terminals = {"tie": [metal], "activ": [activ]}
    part.device = {"kind": kind, "w": width, "l": length, "rows": rows, "cols": cols}
    return part


def ptap1(width=1.0, length=1.0, rows=1, cols=1):
    """A substrate tie: P+ Activ with rows by cols contacts.

    As in the ihp-gdsfactory cell, length runs along x with the cols and width along y with the rows.
    """
    return _tap("ptap1", width, length, rows, cols)


def ntap1(width=1.0, length=1.0, rows=1, cols=1):
    """An NWell tie: N+ Activ in its own NWell with rows by cols contacts, laid out as ptap1."""
    return _tap("ntap1", width, length, rows, cols)


# Resistor
def rsil(width=0.8, length=0.5):
    """A salicided GatPoly resistor: a body of width along x and length along y, with a contacted head at each end."""
    width = size("rsil", "width", width, rule("Rsil.a"), "Rsil.a")
    length = size("rsil", "length", length, rule("Rsil.f"), "Rsil.f")
    contact, space, inside = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.d")
    head = snap(rule("Rsil.b") + contact + inside)

    part = Part(f"rsil_w{width:g}_l{length:g}")
    part.rect("PolyRes", 0, 0, width, length)
    part.rect("RES", 0, 0, width, length)

    # Heads on GatPoly, each with a row of contacts Rsil.b clear of the RES edge
    count = max(1, int((width - 2 * inside + space) // (contact + space) + 1e-9))
    xs = _spots(count, contact, space, 0, width)
    heads = []
    for low, high, y in ((-head, 0, -rule("Rsil.b") - contact / 2), (length, length + head, length + rule("Rsil.b") + contact / 2)):
        part.rect("GatPoly", 0, low, width, high)
        for x in xs:
            part.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
        end = rule("M1.c1")
        heads.append(_cover(part, "Metal1", xs[0] - contact / 2 - end, y - contact / 2, xs[-1] + contact / 2 + end, y + contact / 2,
                            rule("M1.d"), along="y"))

    grow = rule("Rsil.e")
    part.rect("EXTBlock", -grow, -head - grow, width + grow, length + head + grow)
    part.terminals = {"minus": [heads[0]], "plus": [heads[1]]}
    part.device = {"kind": "rsil", "w": width, "l": length}
    return part


# MIM capacitor
def cmim(width=6.0, length=6.0):
    """A MIM capacitor whose top plate on TopMetal1 is length along x by width along y, as in the ihp-gdsfactory cell.

    The MIM reaches MIM.d beyond the top plate, so that every Vmim in the plate keeps MIM.d, and Metal5 reaches MIM.c beyond the MIM.
    """
    width = size("cmim", "width", width, rule("TM1.a"), "TM1.a")
    length = size("cmim", "length", length, rule("TM1.a"), "TM1.a")
    rim = rule("MIM.d")
    mim_x, mim_y = snap(length + 2 * rim), snap(width + 2 * rim)
    if mim_x * mim_y > rule("MIM.g") + 1e-9:
        raise UdsliceError(f"cmim: a MIM of {mim_x:g} by {mim_y:g} um is above {cite('MIM.g')}")

    part = Part(f"cmim_w{width:g}_l{length:g}")
    top = part.rect("TopMetal1", 0, 0, length, width)
    part.rect("MIM", -rim, -rim, length + rim, width + rim)
    bottom = part.rect("Metal5", -rim - rule("MIM.c"), -rim - rule("MIM.c"), length + rim + rule("MIM.c"), width + rim + rule("MIM.c"))

    # Vmim cuts over the plate, TV1.d inside its edge
    cut, space, inside = rule("TV1.a"), rule("TV1.b"), rule("TV1.d")
    columns = int((length - 2 * inside + space) // (cut + space) + 1e-9)
    rows = int((width - 2 * inside + space) // (cut + space) + 1e-9)
    for x in _spots(columns, cut, space, 0, length):
        for y in _spots(rows, cut, space, 0, width):
            part.rect("Vmim", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)

    part.terminals = {"plus": [top], "minus": [bottom]}
    part.device = {"kind": "cmim", "w": mim_x, "l": mim_y, "area": round(mim_x * mim_y, 6), "perimeter": round(2 * (mim_x + mim_y), 6)}
    return part


# Via arrays
def _via_rules(via_type):
    """(cut, space, space in large arrays, metal below, its enclosure, metal above, its enclosure, least widths, least areas)."""
    if via_type == "Via1":
        return ("V1.a", "V1.b", "V1.b1", "Metal1", "V1.c1", "Metal2", "Mn.c1", ("M1.a", "Mn.a"), ("M1.d", "Mn.d"))
    if via_type in ("Via2", "Via3", "Via4"):
        level = int(via_type[-1])
        return ("Vn.a", "Vn.b", "Vn.b1", f"Metal{level}", "Vn.c1", f"Metal{level + 1}", "Mn.c1", ("Mn.a", "Mn.a"), ("Mn.d", "Mn.d"))
    if via_type == "TopVia1":
        return ("TV1.a", "TV1.b", "TV1.b", "Metal5", "TV1.c", "TopMetal1", "TV1.d", ("Mn.a", "TM1.a"), ("Mn.d", None))
    if via_type == "TopVia2":
        return ("TV2.a", "TV2.b", "TV2.b", "TopMetal1", "TV2.c", "TopMetal2", "TV2.d", ("TM1.a", "TM2.a"), (None, None))
    raise UdsliceError(f"via_array: unknown via_type {via_type!r}; use one of Via1, Via2, Via3, Via4, TopVia1, TopVia2")


VIA_TYPES = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def via_array(via_type="Via1", columns=2, rows=2, via_size=None, via_spacing=None, via_enclosure=None):
    """columns by rows cuts of one via type, with the metals below and above."""
    if not isinstance(via_type, str):
        raise UdsliceError(f"via_array: via_type must be a name such as 'Via1', not {via_type!r}")
    cut_rule, space_rule, big_rule, below, below_rule, above, above_rule, widths, areas = _via_rules(via_type)
    columns, rows = whole("via_array", "columns", columns), whole("via_array", "rows", rows)
    cut = rule(cut_rule)
    if via_size is not None and not math.isclose(size("via_array", "via_size", via_size), cut):
        raise UdsliceError(f"via_array: via_size {via_size:g} um differs from {cite(cut_rule)}")
    space = rule(big_rule) if rows > 3 and columns > 3 else rule(space_rule)
    if via_spacing is not None:
        space = size("via_array", "via_spacing", via_spacing, space, big_rule if rows > 3 and columns > 3 else space_rule)
    enclosures = [rule(below_rule), rule(above_rule)]
    if via_enclosure is not None:
        enclosures = [size("via_array", "via_enclosure", via_enclosure, max(enclosures), below_rule if enclosures[0] >= enclosures[1] else above_rule)] * 2

    part = Part(f"{via_type.lower()}_c{columns}_r{rows}")
    xs, ys = _spots(columns, cut, space, 0, 0), _spots(rows, cut, space, 0, 0)
    for x in xs:
        for y in ys:
            part.rect(via_type, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    plates = []
    for metal, enclosure, least, area in zip((below, above), enclosures, widths, areas):
        half_x = max(xs[-1] + cut / 2 + enclosure, rule(least) / 2)
        half_y = max(ys[-1] + cut / 2 + enclosure, rule(least) / 2)
        plates.append(_cover(part, metal, -half_x, -half_y, half_x, half_y, rule(area) if area else 0))
    part.terminals = {"below": [plates[0]], "above": [plates[1]]}
    part.device = {"kind": "via_array", "via_type": via_type, "columns": columns, "rows": rows, "pitch": snap(cut + space)}
    return part


PRIMITIVES = {"nmos": nmos, "pmos": pmos, "ptap1": ptap1, "ntap1": ntap1, "rsil": rsil, "cmim": cmim, "via_array": via_array}


def build(name, **parameters):
    """A primitive by name, for the command line and the tests."""
    if name not in PRIMITIVES:
        raise UdsliceError(f"unknown primitive {name!r}; use one of {', '.join(PRIMITIVES)}")
    return PRIMITIVES[name](**parameters)
