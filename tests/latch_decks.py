# col_sense trial decks and Liberty lookups

import pathlib

from udslice.characteriser import engine, latch, liberty, measure, spice
from udslice.characteriser.engine import full_ramp
from udslice.slices import SLICES

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "udslice.limits.toml"
PENDING = ROOT / "signoff" / "pending"
NETLIST = ROOT / "build" / "extracted" / "udslice_col_sense.spice"
CELL = "udslice_col_sense"
COMPLEMENT = SLICES[CELL].latch["Q"]["complement"]
OPTIONS = ".options method=gear reltol=1e-4"

# Tolerance against the Liberty
PERCENT = 5.0
PICOSECONDS = 2.0


# Inputs of the trials
def trial_corners(names):
    """The named corners of the limits file, once the extracted netlist is there."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extracted first"
    corners = {corner.name: corner for corner in spice.corners(LIMITS)}
    missing = [name for name in names if name not in corners]
    assert not missing, f"{LIMITS} has no corner {', '.join(missing)}"
    return {name: corners[name] for name in names}


def library(corner):
    """The text of the committed Liberty of a corner."""
    path = ROOT / "lib" / f"udslice_{corner}.lib"
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def ramp_wave(start, edges, vdd, slew, pulse=None):
    """A PWL text that starts at level start and turns over at each (middle, rising) of edges, on straight ramps of
    the given slew in ns, then gives a high pulse of (middle, width) as the characteriser draws it."""
    half = full_ramp(slew) / 2
    points = [(0.0, start)]
    for middle, rising in edges:
        points += [(middle - half, 1 - int(rising)), (middle + half, int(rising))]
    if pulse:
        levels, times = latch.pulse_wave(slew, *pulse)
        points += list(zip(times[1:], levels[1:]))
    return "pwl(" + " ".join(f"{spice.number(time)} {spice.number(level * vdd)}" for time, level in points) + ")"


def deck_head(corner, title):
    """The title, the kit's model sections, the netlist and the corner's temperature and supply of a trial deck, and
    the netlist's port order."""
    text = NETLIST.read_text()
    lines = [f"* {title}"] + spice.model_lines(text, corner)
    lines += [f".include {NETLIST}", f".temp {corner.temp:g}", f"vvdd vdd 0 {spice.number(corner.vdd)}"]
    return lines, spice.ports(text, CELL)


def instance_nodes(suffix):
    """The node of each port of an instance whose signals end in suffix, on the shared supplies with PCH_N high."""
    return {"VDD": "vdd", "VSS": "0", "VDDQ": "vdd", "PCH_N": "vdd", "RBL": f"rbl{suffix}", "SAE": f"sae{suffix}",
            "Q": f"q{suffix}"}


def run_trials(corner, folder, title, instances, step):
    """One transient of every (old level of Q, load in pF, RBL wave, SAE wave, stop in s) of instances, each an
    instance of col_sense on shared supplies with PCH_N high and the given time step; returns the time and the
    output of each."""
    vdd = corner.vdd
    lines, order = deck_head(corner, title)
    stop, hints = 0.0, []
    for index, (old, load, rbl, sae, end) in enumerate(instances):
        nodes = instance_nodes(index)
        lines += [f"x{index} {' '.join(nodes[port] for port in order)} {CELL}", f"vrbl{index} rbl{index} 0 {rbl}",
                  f"vsae{index} sae{index} 0 {sae}", f"cq{index} q{index} 0 {spice.number(load * 1e-12)}"]
        hints += [f"v(q{index})={spice.number(old * vdd)}", f"v(x{index}.{COMPLEMENT})={spice.number((1 - old) * vdd)}"]
        stop = max(stop, end)
    saved = [f"v(q{index})" for index in range(len(instances))]

    # Hint each instance's starting state, which SAE high decides, so that the operating point needs no gmin stepping
    lines += [".nodeset " + " ".join(hints)]
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"save {' '.join(saved)}",
              f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}",
              f"wrdata waves.txt {' '.join(saved)}", ".endc", ".end"]
    print(f"{title}: {len(instances)} trials", flush=True)
    spice.run("\n".join(lines) + "\n", folder, title)
    waves = measure.read_wrdata(folder / "waves.txt")
    missing = [name for name in saved if name not in waves]
    if missing:
        raise measure.MeasureError(f"{title}: no waveform {', '.join(missing[:3])}")
    return waves["time"], [waves[name] for name in saved]


def run_transients(corner, folder, title, old, load, trials):
    """One transient for each (RBL wave, SAE wave, stop in s) of trials, on one instance of col_sense with PCH_N high,
    Q loaded by load pF and starting at the old level; returns (time, output) of each. The waves move between
    transients by alter, so that the models load once, and each transient runs with the characteriser's options and
    time step."""
    vdd = corner.vdd
    lines, order = deck_head(corner, title)
    nodes = instance_nodes("")
    rbl, sae, _ = trials[0]
    lines += [f"x0 {' '.join(nodes[port] for port in order)} {CELL}", f"vrbl rbl 0 {rbl}", f"vsae sae 0 {sae}",
              f"cq q 0 {spice.number(load * 1e-12)}"]

    # Hint the starting state, which SAE high decides, so that the operating point needs no gmin stepping
    lines.append(f".nodeset v(q)={spice.number(old * vdd)} v(x0.{COMPLEMENT})={spice.number((1 - old) * vdd)}")
    lines += [engine.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "save v(q)"]
    for number, (rbl, sae, stop) in enumerate(trials):
        lines += [f"alter @vrbl[pwl] = [ {rbl[4:-1]} ]", f"alter @vsae[pwl] = [ {sae[4:-1]} ]",
                  f"tran {spice.number(stop / engine.STEPS)} {spice.number(stop)}",
                  f"wrdata waves{number}.txt v(q)", "destroy all"]
    lines += [".endc", ".end"]
    print(f"{title}: {len(trials)} transients", flush=True)
    spice.run("\n".join(lines) + "\n", folder, title)
    found = []
    for number in range(len(trials)):
        waves = measure.read_wrdata(folder / f"waves{number}.txt")
        if "v(q)" not in waves:
            raise measure.MeasureError(f"{title}: no waveform of Q in transient {number}")
        found.append((waves["time"], waves["v(q)"]))
    return found


def window(figure):
    """The values in s just inside the tolerance below and above a Liberty figure in ns."""
    tolerance = max(abs(figure) * PERCENT / 100, PICOSECONDS / 1000)
    return (figure - tolerance) * 1e-9, (figure + tolerance) * 1e-9


def greater_of(ends):
    """The window outcome of the greater of several widths: it passes at an end only where every width does."""
    return tuple(all(end[side] for end in ends) for side in range(2))


# Liberty lookups in the cell
def cell_group(text):
    found = [group for group in liberty.read(text)["groups"] if group["name"] == "cell" and group["args"] == [CELL]]
    if len(found) != 1:
        raise measure.MeasureError(f"the Liberty holds {len(found)} cells {CELL}")
    return found[0]


def pin(group, name):
    found = [child for child in group["groups"] if child["name"] == "pin" and child["args"] == [name]]
    if len(found) != 1:
        raise measure.MeasureError(f"{CELL} has {len(found)} pins {name}")
    return found[0]


def arc(group, name, related, kind):
    found = [timing for timing in pin(group, name)["groups"] if timing["name"] == "timing"
             and timing["attrs"].get("related_pin") == related and timing["attrs"].get("timing_type") == kind]
    if len(found) != 1:
        raise measure.MeasureError(f"{name} has {len(found)} {kind} arcs from {related}")
    return found[0]


def table(timing, name):
    """The one table group of the given name in an arc."""
    found = [group for group in timing["groups"] if group["name"] == name]
    if len(found) != 1:
        raise measure.MeasureError(f"a {timing['attrs'].get('timing_type')} arc has {len(found)} {name} tables")
    return found[0]


def width_row(group):
    """(index, values) of a table with one index, such as a pulse width over the enable's slew."""
    attrs = group["attrs"]
    if "index_2" in attrs:
        raise measure.MeasureError(f"the {group['name']} table has two indices where one was expected")
    return liberty.numbers(attrs["index_1"][0][0]), liberty.numbers(attrs["values"][0][0])


def row_at(index, values, slew):
    """A one-index table at the slew, interpolated and extrapolated straight as a timer does."""
    return measure.interpolate(index, [0.0, 1.0], [[value] * 2 for value in values], slew, 0.0)


# Damaged copies of the committed Liberty that every reader of col_sense's tables must refuse, (old, new, message)
DAMAGES = [("cell (udslice_col_sense)", "cell (udslice_other)", "0 cells"),
           ("min_pulse_width", "minimum_period", "0 min_pulse_width"),
           ("timing_type : rising_edge", "timing_type : falling_edge", "0 rising_edge")]


def garbled(text, timing_type):
    """The Liberty with the first number of col_sense's first table after timing_type turned into a word."""
    at = text.index("values", text.index(timing_type, text.index(f"cell ({CELL})")))
    return text[:at] + text[at:].replace("0.", "x.", 1)
