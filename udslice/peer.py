# Primitive comparison with the ihp-gdsfactory peer

import concurrent.futures
import dataclasses
import inspect
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

from .connectivity import read_flat
from .errors import UdsliceError, read_toml
from .geometry import write_gds
from .kit import kit_root
from .layers import LAYERS
from .pending import read_pending
from .primitives import PRIMITIVES

LVS_RUNNER = "libs.tech/klayout/tech/lvs/run_lvs.py"
DRC_RUNNER = "libs.tech/klayout/tech/drc/run_drc.py"
PEER_SCRIPT = pathlib.Path(__file__).with_name("peer_cells.py")

# Agreement of lengths (um), half the 1 nm database unit, and of areas (um2)
LENGTH_TOLERANCE = 0.0005
AREA_TOLERANCE = 0.0005

# Rows of the pending list that name a case as a listed miss
MISS_KEY = "request:peer:"

# Labels of the comparisons, one of which a case that must differ names as its catch
CATCHES = ("device kind", "device count", "W", "L", "w", "l", "A", "P", "tie extent", "contact grid", "contact pitch",
           "cut layer", "cut grid", "cut pitch", "XOR empty")

# Top cells of the check's layouts, which no case may be named after
TOPS = ("peer_own", "peer_peer", "peer_drc")

# Layers that recognise each primitive's device, by which both copies are aligned before their XOR
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "Vmim", "TopVia1", "TopVia2")
BODY = {"nmos": ("Activ",), "pmos": ("Activ",), "ptap1": ("Activ",), "ntap1": ("Activ",), "rsil": ("RES",),
        "cmim": ("MIM",), "via_array": CUTS}

# Markers that the check adds to both copies, left out of the XOR
MARKERS = {LAYERS["TEXT"], LAYERS["Substrate"]}

# Tie texts that the kit's LVS deck looks for
TIE_TEXT = {"ptap1": "sub!", "ntap1": "well"}

# Primitives that the deck's DRC must pass in the check's own run
DRC_PRIMITIVES = ("rsil", "cmim")

# Engineering suffixes of the deck's netlist, and the scale of each parameter to um or um2
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
SCALES = {"W": 1e6, "L": 1e6, "w": 1e6, "l": 1e6, "P": 1e6, "PS": 1e6, "PD": 1e6, "ps": 1e6,
          "A": 1e12, "AS": 1e12, "AD": 1e12}


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    primitive: str
    parameters: dict
    own: dict
    expect: str = "match"
    catch: str = ""
    why: str = ""

    def own_parameters(self):
        return {**self.parameters, **self.own}

    def peer_parameters(self):
        """The peer cell's arguments: rsil takes dx for width (along x) and dy for length (along y)."""
        if self.primitive == "rsil":
            return {"dx": self.parameters["width"], "dy": self.parameters["length"]}
        return dict(self.parameters)


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    parameters: dict


@dataclasses.dataclass(frozen=True)
class Grid:
    """Cuts on one layer: their count, distinct columns and rows, and pitch along x and y (None for one)."""
    count: int
    columns: int
    rows: int
    pitch_x: float
    pitch_y: float


@dataclasses.dataclass
class Side:
    """What one copy of a case yields: the deck's devices and the drawn features that the deck does not report."""
    devices: list
    cuts: dict
    activ: tuple = None


# Cases
def read_cases(path):
    data = read_toml(path)
    entries = data.get("case")
    if set(data) != {"case"} or not isinstance(entries, list) or not entries:
        raise UdsliceError(f"{path}: expected [[case]] entries and nothing else")
    cases = [_case(path, entry) for entry in entries]
    names = [case.name for case in cases]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise UdsliceError(f"{path}: case names used twice: {', '.join(twice)}")
    _check_coverage(path, cases)
    return cases


def _case(path, entry):
    if not isinstance(entry, dict):
        raise UdsliceError(f"{path}: a case is not a table")
    unknown = set(entry) - {"name", "primitive", "parameters", "own", "expect", "catch", "why"}
    name = entry.get("name")
    if unknown:
        raise UdsliceError(f"{path}: case {name}: unknown keys {', '.join(sorted(unknown))}")
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in TOPS:
        raise UdsliceError(f"{path}: case name {name!r} is not a lower-case word apart from {', '.join(TOPS)}")
    primitive = entry.get("primitive")
    if not isinstance(primitive, str) or primitive not in PRIMITIVES:
        raise UdsliceError(f"{path}: case {name}: unknown primitive {primitive!r}; use one of {', '.join(PRIMITIVES)}")
    parameters, own = entry.get("parameters"), entry.get("own", {})
    if not isinstance(parameters, dict) or not parameters or not isinstance(own, dict):
        raise UdsliceError(f"{path}: case {name}: parameters and own must be tables")
    _check_parameters(path, name, primitive, {**parameters, **own})
    expect, catch, why = entry.get("expect", "match"), entry.get("catch", ""), entry.get("why", "")
    if expect not in ("match", "differ"):
        raise UdsliceError(f"{path}: case {name}: expect must be match or differ, not {expect!r}")
    if not isinstance(catch, str) or not isinstance(why, str):
        raise UdsliceError(f"{path}: case {name}: catch and why must be text")
    if expect == "differ" and not (own and catch and why):
        raise UdsliceError(f"{path}: case {name}: a case that must differ needs own parameters, catch and why")
    if catch and catch not in CATCHES:
        raise UdsliceError(f"{path}: case {name}: catch {catch!r} is none of {', '.join(CATCHES)}")
    if expect == "match" and (own or catch):
        raise UdsliceError(f"{path}: case {name}: own parameters and catch belong only to a case that must differ")

    # Hold every case to unequal sides, so that a swap cannot pass
    for first, second in (("rows", "cols"), ("columns", "rows"), ("width", "length")):
        if first in parameters and second in parameters and parameters[first] == parameters[second]:
            raise UdsliceError(f"{path}: case {name}: {first} equals {second}, so a swap of the two would pass")
    return Case(name, primitive, parameters, own, expect, catch, why)


def _check_parameters(path, name, primitive, parameters):
    """Names of the primitive's own arguments, whole numbers for counts, numbers for sizes and a name for via_type."""
    known = inspect.signature(PRIMITIVES[primitive]).parameters
    for key, value in parameters.items():
        if key not in known:
            raise UdsliceError(f"{path}: case {name}: {primitive} has no parameter {key}; it takes {', '.join(known)}")
        if key == "via_type":
            good = isinstance(value, str)
        elif key in ("nf", "m", "rows", "cols", "columns"):
            good = isinstance(value, int) and not isinstance(value, bool)
        else:
            good = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not good:
            raise UdsliceError(f"{path}: case {name}: {key} = {value!r} is of the wrong type")


def _check_coverage(path, cases):
    """Several parameter sets of every primitive, and nf and m above 1 for nmos and pmos."""
    compared = [case for case in cases if case.expect == "match"]
    for primitive in PRIMITIVES:
        mine = [case for case in compared if case.primitive == primitive]
        if len(mine) < 2:
            raise UdsliceError(f"{path}: {primitive} has {len(mine)} compared cases; give it at least 2 parameter sets")
        if primitive in ("nmos", "pmos"):
            for key in ("nf", "m"):
                if not any(case.parameters.get(key, 1) > 1 for case in mine):
                    raise UdsliceError(f"{path}: no {primitive} case has {key} above 1")


def listed_misses(path, cases):
    """Case names that signoff/pending lists as misses, with their reasons."""
    names = {case.name for case in cases}
    differ = {case.name for case in cases if case.expect == "differ"}
    misses = {}
    for key, reason in read_pending(path).items():
        if not key.startswith(MISS_KEY):
            continue
        case = key[len(MISS_KEY):]
        if case not in names:
            raise UdsliceError(f"{path}: {key} names no case")
        if case in differ:
            raise UdsliceError(f"{path}: {key} names a case that must differ, which can be no listed miss")
        misses[case] = reason
    return misses


# Layouts of each side
def _fresh(folder):
    """An empty run folder, so that no file of an earlier run can stand in for one that this run failed to write."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def write_own(cases, folder):
    _fresh(folder)
    for case in cases:
        part = PRIMITIVES[case.primitive](**case.own_parameters())
        part.name = case.name
        write_gds([part], folder / f"{case.name}.gds")


def write_peer(cases, folder, python):
    """Each case's peer cell, written by ihp-gdsfactory in its own environment."""
    if not pathlib.Path(python).is_file():
        raise UdsliceError(f"the peer's Python {python} is missing; make peer-venv installs ihp-gdsfactory")
    _fresh(folder)
    job = folder / "job.json"
    job.write_text(json.dumps([{"name": case.name, "primitive": case.primitive, "parameters": case.peer_parameters()}
                               for case in cases], indent=1))
    # Keep the venv's own path: resolving its symlink would leave the environment
    python = pathlib.Path(python).absolute()
    result = _run([str(python), str(PEER_SCRIPT), str(job.absolute()), str(folder.absolute())], folder, "peer cells")
    for case in cases:
        if not (folder / f"{case.name}.gds").is_file():
            raise UdsliceError(f"the peer wrote no cell for {case.name}:\n{result}")


def assemble(cases, folder, path, top):
    """One layout whose top cell holds each case's cell flat, apart from the others, with tie text and marker."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    parent = layout.create_cell(top)
    x = 0
    for case in cases:
        source, flat = read_flat(folder / f"{case.name}.gds", f"the cell of {case.name}")
        cell = layout.create_cell(case.name)
        scale = db.ICplxTrans(source.dbu / layout.dbu)
        for index in source.layer_indexes():
            info = source.get_info(index)
            cell.shapes(layout.layer(info.layer, info.datatype)).insert(flat.shapes(index), scale)
        _mark_tie(layout, cell, case.primitive)

        # Place cells 10 um apart, so that no device of one case reaches the next
        box = cell.bbox()
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 10000
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def _mark_tie(layout, cell, primitive):
    """Add the tie text at the middle of the Activ, and for ptap1 the substrate marker over the whole cell."""
    import klayout.db as db

    if primitive not in TIE_TEXT:
        return
    activ = cell.bbox_per_layer(layout.layer(*LAYERS["Activ"]))
    if activ.empty():
        return
    centre = activ.center()
    cell.shapes(layout.layer(*LAYERS["TEXT"])).insert(db.Text(TIE_TEXT[primitive], centre.x, centre.y))
    if primitive == "ptap1":
        cell.shapes(layout.layer(*LAYERS["Substrate"])).insert(cell.bbox())


# Kit decks
def _run(command, folder, what, timeout=900):
    """Run one tool in its folder, one thread; its output on failure."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout, env=environment)
    except FileNotFoundError as error:
        raise UdsliceError(f"{what}: {error.strerror}: {command[0]}") from None
    except subprocess.TimeoutExpired:
        raise UdsliceError(f"{what} did not finish within {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{what.replace(' ', '_')}.out").write_text(output)
    if result.returncode:
        raise UdsliceError(f"{what} exited with {result.returncode}:\n{output[-2000:]}")
    return output


def extract(gds, top, folder):
    """The deck's netlist of the layout, each case a subcircuit of its own (deep mode keeps the cells)."""
    _fresh(folder)
    runner = kit_root() / LVS_RUNNER
    _run([sys.executable, str(runner), f"--layout={gds.resolve()}", f"--topcell={top}", "--net_only", "--run_mode=deep",
          f"--run_dir={folder.resolve()}"], folder, f"LVS extraction of {top}")
    netlist = folder / f"{gds.stem}_extracted.cir"
    if not netlist.is_file():
        raise UdsliceError(f"the LVS deck wrote no netlist {netlist}")
    return netlist.read_text()


def drc(gds, top, folder):
    """(rule, count) for every rule that the kit's DRC deck reports on the layout."""
    _fresh(folder)
    runner = kit_root() / DRC_RUNNER
    try:
        _run([sys.executable, str(runner), f"--path={gds.resolve()}", f"--topcell={top}", "--no_density", "--mp=1",
              f"--run_dir={folder.resolve()}"], folder, f"DRC of {top}")
    except UdsliceError as error:
        # Take a failed run's report only when it names errors, because the runner also exits 1 on violations
        counts = read_drc(folder) if list(folder.glob("*.lyrdb")) else {}
        if not counts:
            raise error from None
        return counts
    return read_drc(folder)


def read_drc(folder):
    databases = sorted(pathlib.Path(folder).glob("*.lyrdb"))
    if not databases:
        raise UdsliceError(f"the DRC deck wrote no report in {folder}")
    counts = {}
    for database in databases:
        try:
            root = ElementTree.parse(database).getroot()
        except ElementTree.ParseError as error:
            raise UdsliceError(f"{database}: {error}") from None
        items = root.find("items")
        if root.tag != "report-database" or items is None:
            raise UdsliceError(f"{database}: no report-database with items")
        for item in items.findall("item"):
            rule = (item.findtext("category") or "").strip("'\"")
            if not rule:
                raise UdsliceError(f"{database}: an item names no rule")
            counts[rule] = counts.get(rule, 0) + 1
    return counts


# Deck netlists
def read_netlist(text, cases):
    """Devices of each case's subcircuit in the deck's netlist; a case with no devices has no subcircuit."""
    devices = {}
    current = None
    for line in _cards(text):
        words = line.split()
        head = words[0]
        if head.upper() == ".SUBCKT":
            if current is not None or len(words) < 2:
                raise UdsliceError(f"deck netlist: unexpected line {line!r}")
            current = words[1]
            devices[current] = []
        elif head.upper() == ".ENDS":
            if current is None:
                raise UdsliceError(f"deck netlist: {line!r} closes no subcircuit")
            current = None
        elif current is None:
            raise UdsliceError(f"deck netlist: {line!r} stands outside a subcircuit")
        elif head[0] in "Xx":
            continue
        elif head[0] in "MRCDQmrcdq":
            devices[current].append(_device(line, words))
        else:
            raise UdsliceError(f"deck netlist: cannot read {line!r}")
    if current is not None:
        raise UdsliceError(f"deck netlist: subcircuit {current} has no .ENDS")
    return {case.name: devices.get(case.name, []) for case in cases}


def _cards(text):
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise UdsliceError("deck netlist: a continuation line opens the file")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def _device(line, words):
    values = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise UdsliceError(f"deck netlist: a device card without nets or model: {line!r}")
    parameters = {}
    for word in values:
        key, _, text = word.partition("=")
        parameters[key] = _value(key, text, line)
    return Device(plain[-1], parameters)


def _value(key, text, line):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not found or found.group(2) not in SUFFIXES:
        raise UdsliceError(f"deck netlist: {key}={text} is no number in {line!r}")
    return float(found.group(1)) * SUFFIXES[found.group(2)] * SCALES.get(key, 1.0)


# Drawn features
def load(path):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UdsliceError(f"{path}: {error}") from None
    return layout


def _cell(layout, case):
    cell = layout.cell(case.name)
    if cell is None:
        raise UdsliceError(f"the layout has no cell {case.name}")
    return cell


def features(layout, case):
    """(cuts by layer, tie Activ size along x and y) of one case's cell."""
    cell = _cell(layout, case)
    cuts = {}
    for name in CUTS:
        shapes = [shape.dbbox() for shape in cell.each_shape(layout.layer(*LAYERS[name])) if not shape.is_text()]
        if shapes:
            cuts[name] = grid([(box.center().x, box.center().y) for box in shapes])
    activ = cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
    return cuts, None if activ.empty() else (round(activ.width(), 4), round(activ.height(), 4))


def grid(centres):
    xs = sorted({round(x, 4) for x, _ in centres})
    ys = sorted({round(y, 4) for _, y in centres})

    # Give uneven spacing no pitch (NaN), so that it never compares equal
    def pitch(values):
        steps = {round(b - a, 4) for a, b in zip(values, values[1:])}
        if len(steps) > 1:
            return math.nan
        return steps.pop() if steps else None
    return Grid(len(centres), len(xs), len(ys), pitch(xs), pitch(ys))


def xor_area(own, peer, case):
    """Area in um2 of the XOR of the two copies' drawing layers, aligned at the corner of the device's body."""
    import klayout.db as db

    regions = []
    for layout in (own, peer):
        cell = _cell(layout, case)
        body = db.Box()
        for name in BODY[case.primitive]:
            body += cell.bbox_per_layer(layout.layer(*LAYERS[name]))
        corner = (cell.bbox() if body.empty() else body).p1
        layers = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 0 or (info.layer, info.datatype) in MARKERS:
                continue
            region = db.Region(cell.begin_shapes_rec(index))
            layers[(info.layer, info.datatype)] = region.moved(-corner.x, -corner.y)
        regions.append(layers)
    first, second = regions
    area = sum((first.get(key, db.Region()) ^ second.get(key, db.Region())).area() for key in set(first) | set(second))
    return area * own.dbu * own.dbu


# Comparison
def _same(first, second, tolerance):
    if first is None or second is None:
        return first is second
    return abs(first - second) <= tolerance


def differences(primitive, own, peer):
    """What differs between the two sides of one case, as short labels with both values; empty when alike."""
    found = []
    kinds = (sorted({device.kind for device in own.devices}), sorted({device.kind for device in peer.devices}))
    if kinds[0] != kinds[1]:
        found.append(f"device kind: own {', '.join(kinds[0]) or 'none'}, peer {', '.join(kinds[1]) or 'none'}")
    elif len(own.devices) != len(peer.devices):
        found.append(f"device count: own {len(own.devices)}, peer {len(peer.devices)}")
    else:
        found += _device_differences(_compared(primitive), own.devices, peer.devices)

    if primitive in ("ptap1", "ntap1"):
        if own.activ is None or peer.activ is None or not all(_same(a, b, LENGTH_TOLERANCE) for a, b in zip(own.activ, peer.activ)):
            found.append(f"tie extent: own {_extent(own.activ)}, peer {_extent(peer.activ)} (x by y)")
        found += _grid_differences("contact", own.cuts.get("Cont"), peer.cuts.get("Cont"))
    if primitive == "via_array":
        if sorted(own.cuts) != sorted(peer.cuts):
            found.append(f"cut layer: own {', '.join(sorted(own.cuts)) or 'none'}, peer {', '.join(sorted(peer.cuts)) or 'none'}")
        else:
            for layer in sorted(own.cuts):
                found += _grid_differences("cut", own.cuts[layer], peer.cuts[layer])
    return found


def _device_differences(keys, own, peer):
    """Figures of the devices, each device's figures kept together, so that W of one and L of another never pair."""
    missing = [key for key, _ in keys if any(key not in device.parameters for device in own + peer)]
    if missing:
        return [f"{key}: missing from a device card" for key in missing]

    def table(devices):
        rows = [tuple(device.parameters[key] for key, _ in keys) for device in devices]
        return sorted(rows, key=lambda row: tuple(round(value, 4) for value in row))
    mine, theirs = table(own), table(peer)
    found = []
    for index, (key, tolerance) in enumerate(keys):
        if not all(_same(a[index], b[index], tolerance) for a, b in zip(mine, theirs)):
            found.append(f"{key}: own {_list(row[index] for row in mine)}, peer {_list(row[index] for row in theirs)}")
    return found


def _compared(primitive):
    if primitive in ("nmos", "pmos"):
        return (("W", LENGTH_TOLERANCE), ("L", LENGTH_TOLERANCE))
    if primitive == "rsil":
        return (("w", LENGTH_TOLERANCE), ("l", LENGTH_TOLERANCE))
    if primitive == "cmim":
        return (("w", LENGTH_TOLERANCE), ("l", LENGTH_TOLERANCE), ("A", AREA_TOLERANCE), ("P", LENGTH_TOLERANCE))
    if primitive in ("ptap1", "ntap1"):
        return (("A", AREA_TOLERANCE), ("P", LENGTH_TOLERANCE))
    return ()


def _grid_differences(what, own, peer):
    if own is None or peer is None:
        return [] if own is peer else [f"{what} grid: own {_grid(own)}, peer {_grid(peer)}"]
    found = []
    if (own.columns, own.rows, own.count) != (peer.columns, peer.rows, peer.count):
        found.append(f"{what} grid: own {_grid(own)}, peer {_grid(peer)}")
    elif not (_same(own.pitch_x, peer.pitch_x, LENGTH_TOLERANCE) and _same(own.pitch_y, peer.pitch_y, LENGTH_TOLERANCE)):
        found.append(f"{what} pitch: own {_pitch(own)}, peer {_pitch(peer)}")
    return found


def _list(values):
    return ", ".join(f"{value:.4g}" for value in values)


def _extent(extent):
    return "none" if extent is None else f"{extent[0]:g} by {extent[1]:g}"


def _grid(grid):
    return "none" if grid is None else f"{grid.columns} by {grid.rows} ({grid.count} cuts)"


def _pitch(grid):
    def word(value):
        if value is None:
            return "-"
        return "uneven" if math.isnan(value) else f"{value:g}"
    return " by ".join(word(value) for value in (grid.pitch_x, grid.pitch_y))


def describe(primitive, side):
    """A short text of one side's device for the report."""
    if primitive == "via_array":
        return "; ".join(f"{layer} {grid.columns} by {grid.rows} at {_pitch(grid)}" for layer, grid in sorted(side.cuts.items())) or "none"
    if not side.devices:
        return "no device"
    kind = side.devices[0].kind
    if primitive in ("nmos", "pmos"):
        shapes = sorted({(device.parameters.get("W", math.nan), device.parameters.get("L", math.nan)) for device in side.devices})
        return f"{kind}: {len(side.devices)} x " + ", ".join(f"W {w:g} L {l:g}" for w, l in shapes)
    first = side.devices[0].parameters
    if primitive == "rsil":
        return f"{kind}: w {first.get('w', math.nan):g} l {first.get('l', math.nan):g}"
    if primitive == "cmim":
        return f"{kind}: w {first.get('w', math.nan):g} l {first.get('l', math.nan):g} A {first.get('A', math.nan):g} P {first.get('P', math.nan):g}"
    text = f"{kind}: A {first.get('A', math.nan):g} P {first.get('P', math.nan):g}, Activ {_extent(side.activ)}"
    contacts = side.cuts.get("Cont")
    return text + (f", Cont {contacts.columns} by {contacts.rows}" if contacts else "")


@dataclasses.dataclass
class Outcome:
    case: Case
    own: str
    peer: str
    xor: float
    found: list
    verdict: str
    failed: bool


def judge(case, own, peer, xor, misses):
    """The verdict on one case, and whether it fails the check."""
    found = differences(case.primitive, own, peer)
    if xor <= 0:
        found.append("XOR empty: the own cell draws the peer's geometry")
    if case.expect == "differ":
        caught = [line for line in found if line.partition(":")[0] == case.catch]
        if caught:
            return "caught", False, found
        return f"not caught: no difference in {case.catch}", True, found
    if case.name in misses:
        if found:
            return "listed miss", False, found
        return "passes, but signoff/pending lists it as a miss", True, found
    if found:
        return "differs", True, found
    return "same", False, found


# Whole check
def run(cases_path, pending, out, peer_python, jobs=2):
    started = time.monotonic()
    cases = read_cases(cases_path)
    misses = listed_misses(pending, cases)
    out = pathlib.Path(out)
    own_gds, peer_gds, drc_gds = out / "own.gds", out / "peer.gds", out / "drc.gds"

    write_own(cases, out / "own")
    assemble(cases, out / "own", own_gds, "peer_own")
    checked = [case for case in cases if case.primitive in DRC_PRIMITIVES and case.expect == "match"]
    assemble(checked, out / "own", drc_gds, "peer_drc")
    print(f"peer: drew {len(cases)} own cases", flush=True)

    # Run the peer and its extraction beside the own extraction and DRC, one worker a folder
    def peer_side():
        write_peer(cases, out / "peer", peer_python)
        assemble(cases, out / "peer", peer_gds, "peer_peer")
        return extract(peer_gds, "peer_peer", out / "peer_lvs")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        peer_job = pool.submit(peer_side)
        own_job = pool.submit(extract, own_gds, "peer_own", out / "own_lvs")
        drc_job = pool.submit(drc, drc_gds, "peer_drc", out / "own_drc")
        own_netlist, peer_netlist, rules = own_job.result(), peer_job.result(), drc_job.result()
    print(f"peer: extracted both sides and ran DRC in {time.monotonic() - started:.1f} s", flush=True)

    own_devices, peer_devices = read_netlist(own_netlist, cases), read_netlist(peer_netlist, cases)
    own_layout, peer_layout = load(own_gds), load(peer_gds)
    outcomes = []
    for case in cases:
        own = Side(own_devices[case.name], *features(own_layout, case))
        peer = Side(peer_devices[case.name], *features(peer_layout, case))
        xor = xor_area(own_layout, peer_layout, case)
        verdict, failed, found = judge(case, own, peer, xor, misses)
        outcomes.append(Outcome(case, describe(case.primitive, own), describe(case.primitive, peer), xor, found, verdict, failed))
        print(f"peer: {case.name}: {verdict}" + (f" ({'; '.join(found)})" if found else ""), flush=True)
    return outcomes, checked, rules, time.monotonic() - started


def report(outcomes, checked, rules, generator):
    lines = ["# Primitive comparison with the ihp-gdsfactory peer", "",
             f"Generated by {generator} peer. Each case is drawn by udslice and by ihp-gdsfactory 2.0.1 with equal parameters "
             "(rsil: width as dx, length as dy), tie text and marker are added to both copies, and both are extracted by the "
             "kit's KLayout LVS deck. The XOR is taken over the drawing layers, with both copies aligned at the corner of "
             "the device's body.", "",
             "| Case | Parameters | Own | Peer | XOR (um2) | Result |", "|---|---|---|---|---|---|"]
    for outcome in outcomes:
        case = outcome.case
        parameters = ", ".join(f"{key} {value}" for key, value in case.parameters.items())
        if case.own:
            parameters += "; own drawn with " + ", ".join(f"{key} {value}" for key, value in case.own.items())
        result = outcome.verdict + (f": {'; '.join(outcome.found)}" if outcome.found else "")
        lines.append(f"| {case.name} | {case.primitive}: {parameters} | {outcome.own} | {outcome.peer} | {outcome.xor:.3f} | {result} |")
    lines += ["", "## DRC of rsil and cmim", "",
              f"The kit's DRC deck (run_drc.py with density off) ran on {len(checked)} own cases: "
              f"{', '.join(case.name for case in checked)}.", ""]
    if rules:
        lines += ["| Rule | Errors |", "|---|---|"] + [f"| {rule} | {count} |" for rule, count in sorted(rules.items())]
    else:
        lines.append("The deck reported no error.")
    return "\n".join(lines) + "\n"
