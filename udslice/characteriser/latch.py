# Latch characterisation

import dataclasses
import pathlib

import numpy

from ..errors import UdsliceError
from . import measure, spice
from .cells import LOADS, SLEWS, THRESHOLDS, extracted_ports
from .engine import SETTLE_RESISTANCE, SETTLED, START, STEPS, deck_header, full_ramp, read_waves, until_settled

# Index grids of the delay tables: points of the library's grids, with its ends and the Verilog point (0.1 ns,
# 0.006 pF)
DELAY_SLEWS = tuple(SLEWS[k] for k in (0, 2, 3, 4, 5, 6, 7))
DELAY_LOADS = tuple(LOADS[j] for j in (0, 2, 3, 5, 7))

# Index grids of the setup and hold tables, slews of the data pin (index_1) and of the enable (index_2); the pulse
# width table takes the enable's
CONSTRAINT_DATA_SLEWS = (0.01, 0.1, 0.2, 0.4, 0.8, 1.6)
CONSTRAINT_ENABLE_SLEWS = (0.01, 0.1, 1.6)

# Grid point of the capacitance and the constraint runs' load
CAPACITANCE_SLEW = 0.1
CONSTRAINT_LOAD = DELAY_LOADS[0]

# Pass criteria, in shares of the swing and of the delay
END_SHARE = 0.1
GLITCH_SHARE = 0.1
PUSH_OUT = 0.1

# Searches: bisection rounds after the two ends, and the time allowed beyond both ramps for Q to settle
ROUNDS = 10
SETTLE = 0.5e-9

# Window of an edge that moves no output, beyond its ramp
QUIET_WINDOW = 0.4e-9


@dataclasses.dataclass
class LatchCell:
    name: str
    ports: list
    output: str
    enable: str
    data: str
    precharge: str
    area: float
    netlist: pathlib.Path
    three_state: str = None
    complement: str = None

    @property
    def inputs(self):
        return [port for port in self.ports if port in (self.data, self.precharge, self.enable)]

    @property
    def supplies(self):
        return [port for port in self.ports if port in spice.SUPPLIES and port not in spice.GROUNDS]

    def follow(self, state):
        """The state with the output updated: it follows the data pin while the enable is high."""
        state = dict(state)
        if state[self.enable]:
            state[self.output] = state[self.data]
        return state


def describe(name, netlist):
    """A slice with a latch attribute: one output, its enable and data pins, the pin that precharges the data, and
    optionally the inner net that holds the output's complement."""
    piece, order, netlist = extracted_ports(name, netlist)
    latch = getattr(piece, "latch", None) or {}
    if len(latch) != 1:
        raise UdsliceError(f"{name}: the characteriser handles a latch with one output, not {len(latch)}")
    (output, pins), = latch.items()
    enable, data = pins.get("enable"), pins.get("data")
    precharge = (getattr(piece, "precharge", None) or {}).get(data)
    for role, port in (("output", output), ("enable", enable), ("data", data), ("precharge", precharge)):
        if port is None or port not in order or port in spice.SUPPLIES:
            raise UdsliceError(f"{name}: the latch's {role} pin {port} is no signal port of {netlist}")
    strangers = [port for port in order if port not in spice.SUPPLIES and port not in (output, enable, data, precharge)]
    if strangers:
        raise UdsliceError(f"{name}: ports {', '.join(strangers)} have no role in the latch")
    three_state = piece.three_state.get(data)
    if three_state is not None and three_state != precharge:
        raise UdsliceError(f"{name}: {data} floats while {three_state}, and the characteriser handles only {precharge} high")

    # Check the complement, ignoring case as ngspice does. A net missing from the netlist is refused, because
    # ngspice drops an .ic or .nodeset on an unknown node without a warning.
    complement = pins.get("complement")
    if complement is not None and complement.upper() in (port.upper() for port in order):
        raise UdsliceError(f"{name}: the latch's complement {complement} is a port of {netlist}, not an inner net")
    if complement is not None and complement.upper() not in spice.nets(netlist.read_text(), name):
        raise UdsliceError(f"{name}: the latch's complement {complement} is no net of {netlist}")
    return LatchCell(name, order, output, enable, data, precharge, piece.area, netlist, three_state, complement)


# Deck text
def _header(cell, corner, title):
    return deck_header(f"udslice characterisation: {title}", corner, [cell.netlist])


def _node(port, index):
    return f"{port}_{index}".lower()


def _instance(cell, corner, index, waveforms, load, free=None):
    """Lines of one instance: its own supplies, a source on every input with the given waveform, and the output load.
    An input in free has a load capacitor of its value in pF instead of a source, and starts at 0 V."""
    lines, nodes = [], []
    for port in cell.ports:
        if port in spice.GROUNDS:
            nodes.append("0")
            continue
        node = _node(port, index)
        nodes.append(node)
        if port in spice.SUPPLIES:
            lines.append(f"v{node} {node} 0 {spice.number(corner.vdd)}")
        elif port == cell.output:
            if load is not None:
                lines.append(f"cl{node} {node} 0 {spice.number(load * 1e-12)}")
        elif free and port in free:
            lines += [f"cl{node} {node} 0 {spice.number(free[port] * 1e-12)}", f".ic v({node})=0"]
        else:
            lines.append(f"v{node} {node} 0 {waveforms[port]}")
    return [f"x{index} {' '.join(nodes)} {cell.name}"] + lines


def _steered(cell, levels, vdd):
    """Node settings that store each (instance, level) of levels: the output at its level and the complement at
    the other rail."""
    found = []
    for index, level in levels.items():
        found.append(f"v({_node(cell.output, index)})={spice.number(level * vdd)}")
        if cell.complement is not None:
            found.append(f"v(x{index}.{cell.complement.lower()})={spice.number((1 - level) * vdd)}")
    return found


def _saved(cell, count):
    vectors = []
    for index in range(count):
        vectors += [f"v({_node(port, index)})" for port in cell.inputs + [cell.output]]
        vectors += [f"i(v{_node(port, index)})" for port in cell.supplies + cell.inputs]
    return vectors


def _transient(stop, number, saved):
    return [f"tran {spice.number(stop / STEPS)} {spice.number(stop)}", f"wrdata waves{number}.txt {' '.join(saved)}", "destroy all"]


def _control(saved):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"save {' '.join(saved)}"]


def _pwl(levels, times, vdd):
    return " ".join(f"{spice.number(time)} {spice.number(level * vdd)}" for time, level in zip(times, levels))


def _wave(start, edges, slew):
    """Levels and times of a pin that starts at level start and turns over at each (time, rising) of edges,
    with straight ramps of the given slew that begin at each time."""
    full = full_ramp(slew)
    levels, times = [start], [0.0]
    for time, rising in edges:
        levels += [1 - int(rising), int(rising)]
        times += [time, time + full]
    return levels, times


# Timing runs: one instance moves through a fixed sequence of edges at each grid point
START_STATE = {"data": 0, "precharge": 1, "enable": 1}

# (role of the pin, rising) of each edge; the precharge edges and the quiet rise of the enable run at the smallest load only
SEQUENCE = [("data", 1), ("enable", 0), ("data", 0), ("enable", 1), ("enable", 0), ("data", 1), ("enable", 1), ("data", 0)]
QUIET_SEQUENCE = (SEQUENCE[:1] + [("precharge", 0), ("precharge", 1)] + SEQUENCE[1:5]
                  + [("enable", 1), ("enable", 0)] + SEQUENCE[5:])


def _role(cell, role):
    return {"data": cell.data, "precharge": cell.precharge, "enable": cell.enable}[role]


def sequence_plan(cell, slew, load, quiet, scale=1.0):
    """The edges of one timing transient: a list of dicts with pin, rising, start, end and the states before and
    after, and the stop time. An edge that moves the output has the logic cells' window, times scale."""
    state = cell.follow({**{_role(cell, role): level for role, level in START_STATE.items()}, cell.output: 0})
    time, plan = START, []
    for role, rising in QUIET_SEQUENCE if quiet else SEQUENCE:
        pin = _role(cell, role)
        after = cell.follow({**state, pin: rising})
        moved = after[cell.output] != state[cell.output]
        window = full_ramp(slew) + (0.4e-9 + SETTLE_RESISTANCE * load * 1e-12 if moved else QUIET_WINDOW)
        window *= scale
        plan.append({"pin": pin, "rising": bool(rising), "start": time, "end": time + window,
                     "before": state, "after": after, "moved": moved})
        state, time = after, time + window
    return plan, time


def _sources(cell, plan, slew, vdd):
    start = plan[0]["before"]
    found = {}
    for pin in cell.inputs:
        edges = [(edge["start"], edge["rising"]) for edge in plan if edge["pin"] == pin]
        found[pin] = _pwl(*_wave(start[pin], edges, slew), vdd)
    return found


def timing_deck(cell, corner, slew, points):
    """A deck with one transient for each (load, quiet, scale) of points at one slew; returns the deck, the plan
    and stop of each transient, and the saved vectors."""
    vdd = corner.vdd
    title = f"{cell.name} {corner.name} latch slew {slew:g} ns"
    plans = [sequence_plan(cell, slew, load, quiet, scale) for load, quiet, scale in points]
    lines = _header(cell, corner, title)
    first = {pin: f"pwl({vector})" for pin, vector in _sources(cell, plans[0][0], slew, vdd).items()}
    lines += _instance(cell, corner, 0, first, points[0][0])
    saved = _saved(cell, 1)
    lines += _control(saved)
    for number, ((plan, stop), (load, _, _)) in enumerate(zip(plans, points)):
        for pin, vector in _sources(cell, plan, slew, vdd).items():
            lines.append(f"alter @v{_node(pin, 0)}[pwl] = [ {vector} ]")
        lines.append(f"alter cl{_node(cell.output, 0)} = {spice.number(load * 1e-12)}")
        lines += _transient(stop, number, saved)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", plans, saved, title


def measure_sequence(cell, vdd, waves, plan, load):
    """Delay, transition, energy and input charge of every edge of one timing transient."""
    time, output = waves["time"], waves[f"v({_node(cell.output, 0)})"]
    power = numpy.zeros_like(time)
    for supply in cell.supplies:
        power -= vdd * waves[f"i(v{_node(supply, 0)})"]
    found = []
    for edge in plan:
        pin, rising_in, start, end = edge["pin"], edge["rising"], edge["start"], edge["end"]
        level = edge["after"][cell.output]
        measure.settled(time, output, level * vdd, vdd, end, SETTLED)
        entry = dict(edge)
        if edge["moved"]:
            entry["delay"], entry["transition"] = measure.edge(time, waves[f"v({_node(pin, 0)})"], output, vdd, start,
                                                               rising_in, bool(level), THRESHOLDS, end)
        else:
            inside = (time >= start) & (time <= end)
            away = float(numpy.max(numpy.abs(output[inside] - level * vdd))) if inside.any() else 0.0
            if away > GLITCH_SHARE * vdd:
                raise measure.MeasureError(f"{pin} {'rising' if rising_in else 'falling'} at {start:.4g} s moved "
                                           f"{cell.output} by {away:.3g} V, where it should hold")
        energy = measure.integral(time, power, start, end)
        if edge["moved"] and level:
            energy -= load * 1e-12 * vdd ** 2
        charge = measure.integral(time, waves[f"i(v{_node(pin, 0)})"], start, end)
        entry.update(energy=energy, duration=end - start, capacitance=(-charge if rising_in else charge) / vdd)
        found.append(entry)
    return found


def timing(cell, corner, slew, folder, usage=None):
    """Measured edges at every delay load of one slew, as a list for each load. Transients whose output has not
    settled run again in a further deck with twice their windows, up to RETRIES times in all."""
    points = [(load, j == 0, 1.0) for j, load in enumerate(DELAY_LOADS)]
    title = f"{cell.name} {corner.name} latch slew {slew:g} ns"

    def run(pending):
        deck, plans, saved, _ = timing_deck(cell, corner, slew, [points[n] for n in pending])
        spice.run(deck, folder, title, usage)
        return lambda number, n: measure_sequence(cell, corner.vdd, read_waves(folder, number, saved, usage),
                                                  plans[number][0], points[n][0])

    def widen(n):
        load, quiet, scale = points[n]
        points[n] = (load, quiet, scale * 2)

    return until_settled(len(points), run, widen, lambda n: f"{title} load {points[n][0]:g} pF")


# Pass criteria, each decided from one transient
def _final(time, output, end):
    return float(numpy.interp(end, time, output))


def setup_passes(time, output, vdd, rising, data_at, reference, end):
    """Setup passes when the output ends within END_SHARE of the swing of the new level at end, and its last
    crossing of half the swing comes at most PUSH_OUT of the reference delay later than with a far-early edge."""
    target = vdd if rising else 0.0
    if abs(_final(time, output, end) - target) > END_SHARE * vdd:
        return False
    passes = measure.crossings(time, output, vdd / 2, rising, before=end)
    if not passes:
        return False
    return passes[-1] - data_at <= reference + PUSH_OUT * abs(reference)


def hold_passes(time, output, vdd, level, start, end):
    """Hold passes when the output never leaves the level that it captured by more than GLITCH_SHARE of the swing."""
    time, output = numpy.asarray(time), numpy.asarray(output)
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise measure.MeasureError(f"no samples between {start:.4g} and {end:.4g} s")
    return float(numpy.max(numpy.abs(output[inside] - level * vdd))) <= GLITCH_SHARE * vdd


def pulse_passes(time, output, vdd, rising, enable_at, reference, end):
    """A pulse passes when it loads the new level by the setup rule, with the delay taken from the enable's rise."""
    return setup_passes(time, output, vdd, rising, enable_at, reference, end)


# Search by bisection
@dataclasses.dataclass
class Search:
    """The least value of a constraint that passes, between low, which must fail, and high, which must pass."""
    name: str
    low: float
    high: float
    reference: float = None


def bisect(searches, decide, rounds=ROUNDS):
    """Narrow every search at once: decide(trials) takes (search index, value) pairs and returns whether each
    passes. The first call holds both ends of every search; each of rounds more holds their midpoints."""
    ends = [(index, search.low) for index, search in enumerate(searches)]
    ends += [(index, search.high) for index, search in enumerate(searches)]
    outcomes = decide(ends)
    if len(outcomes) != len(ends):
        raise UdsliceError(f"{len(outcomes)} outcomes for {len(ends)} trials")
    for index, search in enumerate(searches):
        low, high = outcomes[index], outcomes[index + len(searches)]
        if low or not high:
            raise UdsliceError(f"{search.name}: the edge is not bracketed: {search.low * 1e12:.4g} ps "
                               f"{'passes' if low else 'fails'} and {search.high * 1e12:.4g} ps {'passes' if high else 'fails'}")
    for _ in range(rounds):
        trials = [(index, (search.low + search.high) / 2) for index, search in enumerate(searches)]
        outcomes = decide(trials)
        if len(outcomes) != len(trials):
            raise UdsliceError(f"{len(outcomes)} outcomes for {len(trials)} trials")
        for (index, value), passes in zip(trials, outcomes):
            if passes:
                searches[index].high = value
            else:
                searches[index].low = value
    return [search.high for search in searches]


# Setup and hold: the data pin moves at an offset from the enable's fall, one transient for each trial
def _span(data_slew, enable_slew):
    """Offset of the data pin's middle from the enable's middle at which each edge is clear of the other."""
    return (full_ramp(data_slew) + full_ramp(enable_slew)) / 2 + SETTLE


def offset_plan(data_slew, enable_slew, offset):
    """(enable's middle, data's middle, stop) of a trial whose data edge is offset after the enable's fall."""
    span = _span(data_slew, enable_slew)
    closing = START + span + full_ramp(data_slew) / 2
    return closing, closing + offset, closing + span + full_ramp(data_slew) / 2 + SETTLE


def _offset_sources(cell, rising, data_slew, enable_slew, offset, vdd):
    closing, moving, stop = offset_plan(data_slew, enable_slew, offset)
    data = _wave(1 - int(rising), [(moving - full_ramp(data_slew) / 2, rising)], data_slew)
    enable = _wave(1, [(closing - full_ramp(enable_slew) / 2, False)], enable_slew)
    return {cell.data: _pwl(*data, vdd), cell.enable: _pwl(*enable, vdd), cell.precharge: _pwl([1], [0.0], vdd)}, stop


def _run_trials(cell, corner, title, instances, trials, folder, usage, ic=None):
    """Run one transient for each trial, a (sources of each instance, stop) pair, and return their waves."""
    vdd = corner.vdd
    lines = _header(cell, corner, title)
    for index in range(instances):
        first = {pin: f"pwl({vector})" for pin, vector in trials[0][0][index].items()}
        lines += _instance(cell, corner, index, first, CONSTRAINT_LOAD)
    if ic:
        lines.append(".ic " + " ".join(_steered(cell, ic, vdd)))
    else:
        # Hint the operating point, which ngspice otherwise finds only by gmin stepping. The enable starts high in
        # these trials, so the state is unique and a trial that starts at the other level still converges to it.
        lines.append(".nodeset " + " ".join(_steered(cell, {index: 0 for index in range(instances)}, vdd)))
    saved = _saved(cell, instances)
    lines += _control(saved)
    for number, (sources, stop) in enumerate(trials):
        for index, waveforms in enumerate(sources):
            lines += [f"alter @v{_node(pin, index)}[pwl] = [ {vector} ]" for pin, vector in waveforms.items()]
        lines += _transient(stop, number, saved)
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, title, usage)
    return [read_waves(folder, number, saved, usage) for number in range(len(trials))]


def setup_hold(cell, corner, folder, usage=None):
    """Setup and hold of each data edge at every pair of constraint slews, in ns, keyed (kind, rising, data slew,
    enable slew). Every search runs in the same ngspice run of each round, so that the models load once a round."""
    vdd, output = corner.vdd, f"v({_node(cell.output, 0)})"
    searches, keys = [], []
    for enable_slew in CONSTRAINT_ENABLE_SLEWS:
        for data_slew in CONSTRAINT_DATA_SLEWS:
            span = _span(data_slew, enable_slew)
            for rising in (True, False):
                for kind in ("setup", "hold"):
                    edge = "rising" if rising else "falling"
                    searches.append(Search(f"{cell.name} {corner.name} {kind} of {cell.data} {edge} at slews "
                                           f"{data_slew:g} and {enable_slew:g} ns", -span, span))
                    keys.append((kind, rising, data_slew, enable_slew))
    round_number = [0]

    # Run each distinct data edge once; setup counts its offset before the enable's fall, hold after it
    def decide(trials):
        offsets = {}
        for index, value in trials:
            kind, rising, data_slew, enable_slew = keys[index]
            offsets.setdefault((rising, data_slew, enable_slew, -value if kind == "setup" else value), None)
        title = f"{cell.name} {corner.name} setuphold round {round_number[0]}"
        round_number[0] += 1
        runs = [_offset_sources(cell, *trial, vdd) for trial in offsets]
        waves = dict(zip(offsets, _run_trials(cell, corner, title, 1, [([sources], stop) for sources, stop in runs],
                                              folder, usage)))
        outcomes = []
        for index, value in trials:
            kind, rising, data_slew, enable_slew = keys[index]
            offset = -value if kind == "setup" else value
            found = waves[rising, data_slew, enable_slew, offset]
            closing, moving, stop = offset_plan(data_slew, enable_slew, offset)
            if kind == "hold":
                outcomes.append(hold_passes(found["time"], found[output], vdd, int(not rising), 0.0, stop))
                continue
            search = searches[index]
            if search.reference is None:
                far = waves[rising, data_slew, enable_slew, -search.high]
                search.reference = _reference(far["time"], far[output], vdd, rising,
                                              *offset_plan(data_slew, enable_slew, -search.high)[1::-1],
                                              full_ramp(enable_slew), search.name)
            outcomes.append(setup_passes(found["time"], found[output], vdd, rising, moving, search.reference, stop))
        return outcomes

    values = bisect(searches, decide)
    return {key: value * 1e9 for key, value in zip(keys, values)}


def _reference(time, output, vdd, rising, moved_at, closing, enable_ramp, name):
    """Delay from moved_at to the output's last crossing of half the swing, which must come before the enable
    starts to close at closing less half its ramp."""
    passes = measure.crossings(time, output, vdd / 2, rising)
    if not passes or passes[-1] > closing - enable_ramp / 2:
        raise measure.MeasureError(f"{name}: the output does not settle before the enable closes on the far edge")
    return passes[-1] - moved_at


# Pulse width: a high pulse of the enable with the data at the new level, both levels side by side
def pulse_wave(slew, middle, width):
    """Levels and times of a high pulse whose rise crosses half the swing at middle and whose fall does so width
    later; a pulse shorter than its ramp peaks where its two ramps meet."""
    full = full_ramp(slew)
    rise = middle - full / 2
    if width >= full:
        return [0, 0, 1, 1, 0], [0.0, rise, rise + full, rise + width, rise + width + full]
    return [0, 0, 0.5 + width / (2 * full), 0], [0.0, rise, middle + width / 2, rise + width + full]


def pulse_plan(slew):
    """(middle of the rise, longest width, stop) of the pulse trials at one slew."""
    middle = START + full_ramp(slew) / 2
    longest = full_ramp(slew) + SETTLE
    return middle, longest, middle + longest + full_ramp(slew) / 2 + SETTLE


def pulse(cell, corner, folder, usage=None):
    """Least high pulse width of the enable that loads either level, at each constraint slew, in ns, keyed
    (rising, slew)."""
    vdd = corner.vdd
    searches, keys = [], []
    for slew in CONSTRAINT_ENABLE_SLEWS:
        for rising in (True, False):
            edge = "rising" if rising else "falling"
            searches.append(Search(f"{cell.name} {corner.name} pulse width of {cell.enable} with {cell.data} {edge} "
                                   f"at slew {slew:g} ns", 0.0, pulse_plan(slew)[1]))
            keys.append((rising, slew))
    round_number = [0]

    # Load a rising level in instance 0 and a falling one in instance 1; an instance with no trial keeps its enable low
    def decide(trials):
        transients = []
        for index, value in trials:
            rising, slew = keys[index]
            slot = 0 if rising else 1
            home = next((entry for entry in transients if entry["slew"] == slew and entry["trials"][slot] is None), None)
            if home is None:
                home = {"slew": slew, "trials": [None, None]}
                transients.append(home)
            home["trials"][slot] = (index, value)
        runs = []
        for entry in transients:
            middle, _, stop = pulse_plan(entry["slew"])
            sources = []
            for slot, trial in enumerate(entry["trials"]):
                enable = pulse_wave(entry["slew"], middle, trial[1]) if trial else ([0], [0.0])
                sources.append({cell.data: _pwl([int(slot == 0)], [0.0], vdd), cell.enable: _pwl(*enable, vdd),
                                cell.precharge: _pwl([1], [0.0], vdd)})
            runs.append((sources, stop))
        title = f"{cell.name} {corner.name} pulse round {round_number[0]}"
        round_number[0] += 1
        waves = _run_trials(cell, corner, title, 2, runs, folder, usage, ic={0: 0, 1: 1})
        outcomes = {}
        for step in ("reference", "decide"):
            for entry, found in zip(transients, waves):
                middle, longest, stop = pulse_plan(entry["slew"])
                for slot, trial in enumerate(entry["trials"]):
                    if trial is None:
                        continue
                    index, value = trial
                    search, rising = searches[index], slot == 0
                    output = found[f"v({_node(cell.output, slot)})"]
                    if step == "reference" and search.reference is None and value == search.high:
                        search.reference = _reference(found["time"], output, vdd, rising, middle, middle + longest,
                                                      full_ramp(entry["slew"]), search.name)
                    elif step == "decide":
                        if search.reference is None:
                            raise UdsliceError(f"{search.name}: no reference before the search")
                        outcomes[trial] = pulse_passes(found["time"], output, vdd, rising, middle, search.reference, stop)
        return [outcomes[trial] for trial in trials]

    values = bisect(searches, decide)
    return {key: value * 1e9 for key, value in zip(keys, values)}


# Precharge of the data pin: the precharge pin low drives it high, high lets it float
PRECHARGE_OFF_SHARE = 0.1


def contention(cell, state):
    """True in a state where the precharge drives the data pin high while something outside holds it low."""
    return not state[cell.precharge] and not state[cell.data]


def precharge_deck(cell, corner, slew):
    """A deck at one slew: one instance for each delay load whose data pin starts at 0 V and is precharged, and one
    whose data pin a source holds at vdd/2 while the precharge turns off."""
    vdd, full = corner.vdd, full_ramp(slew)
    falling, rising = _pwl(*_wave(1, [(START, False)], slew), vdd), _pwl(*_wave(0, [(START, True)], slew), vdd)
    lines = _header(cell, corner, f"{cell.name} {corner.name} precharge slew {slew:g} ns")
    for index, load in enumerate(DELAY_LOADS):
        lines += _instance(cell, corner, index, {cell.enable: "0", cell.precharge: f"pwl({falling})"}, None, {cell.data: load})
    held = {cell.enable: "0", cell.precharge: f"pwl({rising})", cell.data: spice.number(vdd / 2)}
    lines += _instance(cell, corner, len(DELAY_LOADS), held, None)
    stop = START + full + 0.4e-9 + SETTLE_RESISTANCE * DELAY_LOADS[-1] * 1e-12
    count = len(DELAY_LOADS) + 1
    saved = [f"v({_node(cell.precharge, index)})" for index in range(count)]
    saved += [f"v({_node(cell.data, index)})" for index in range(len(DELAY_LOADS))] + [f"i(v{_node(cell.data, len(DELAY_LOADS))})"]
    lines += _control(saved) + _transient(stop, 0, saved) + [".endc", ".end"]
    return "\n".join(lines) + "\n", saved, stop


def measure_precharge(cell, vdd, waves, stop):
    """Delay and transition of the data pin's rise at each delay load, and the time from the precharge pin's
    middle until the held pin's current falls below PRECHARGE_OFF_SHARE of its start, with its 90 to 10% time."""
    time, found = waves["time"], {"rise": []}
    for index in range(len(DELAY_LOADS)):
        pin, data = waves[f"v({_node(cell.precharge, index)})"], waves[f"v({_node(cell.data, index)})"]
        measure.settled(time, data, vdd, vdd, stop, SETTLED)
        found["rise"].append(measure.edge(time, pin, data, vdd, START, False, True, THRESHOLDS, stop))
    index = len(DELAY_LOADS)
    current = numpy.abs(waves[f"i(v{_node(cell.data, index)})"])
    middle = measure.crossing(time, waves[f"v({_node(cell.precharge, index)})"], vdd / 2, True, after=START, before=stop)
    start = float(numpy.interp(START, time, current))
    if start <= 0:
        raise measure.MeasureError(f"{cell.name}: no precharge current into the held {cell.data} before {cell.precharge} rises")
    times = {}
    for share in (0.9, PRECHARGE_OFF_SHARE):
        passes = measure.crossings(time, current, share * start, False, after=START, before=stop)
        if not passes:
            raise measure.MeasureError(f"{cell.name}: the precharge current never falls below {share:g} of its start")
        times[share] = passes[-1]
    found["off"] = (times[PRECHARGE_OFF_SHARE] - middle, times[PRECHARGE_OFF_SHARE] - times[0.9])
    return found


def precharge(cell, corner, slew, folder, usage=None):
    deck, saved, stop = precharge_deck(cell, corner, slew)
    spice.run(deck, folder, f"{cell.name} {corner.name} precharge slew {slew:g} ns", usage)
    return measure_precharge(cell, corner.vdd, read_waves(folder, 0, saved, usage), stop)


def precharge_tables(cell, results):
    """Rise delay and transition of the data pin over the delay grid, and its turn-off over the slews, in ns."""
    missing = [slew for slew in DELAY_SLEWS if slew not in results]
    if missing:
        raise UdsliceError(f"{cell.name}: no precharge run at slew {', '.join(f'{slew:g}' for slew in missing)} ns")
    rows = [results[slew] for slew in DELAY_SLEWS]
    return {"cell_rise": numpy.array([[delay for delay, _ in row["rise"]] for row in rows]) * 1e9,
            "rise_transition": numpy.array([[slope for _, slope in row["rise"]] for row in rows]) * 1e9,
            "cell_fall": numpy.array([row["off"][0] for row in rows]) * 1e9,
            "fall_transition": numpy.array([row["off"][1] for row in rows]) * 1e9}


# Leakage of every state that the latch can hold: the output follows the data while the enable is high
def latch_states(cell):
    found = []
    for levels in numpy.ndindex(*(2,) * (len(cell.inputs) + 1)):
        state = dict(zip(cell.inputs + [cell.output], levels))
        if cell.follow(state) == state:
            found.append(state)
    return found


def leakage(cell, corner, folder, usage=None):
    """Static power from the supplies in every latch state, in W, as (state, power) pairs. The output and any
    complement are steered by a nodeset, and a state that does not hold fails."""
    vdd, plan = corner.vdd, latch_states(cell)
    title = f"{cell.name} {corner.name} latch leakage"
    lines = _header(cell, corner, title)
    names = []
    for index, state in enumerate(plan):
        lines += _instance(cell, corner, index, {pin: spice.number(state[pin] * vdd) for pin in cell.inputs}, None)
        lines.append(".nodeset " + " ".join(_steered(cell, {index: state[cell.output]}, vdd)))
        names += [f"i(v{_node(supply, index)})" for supply in cell.supplies] + [f"v({_node(cell.output, index)})"]
    lines += [".control", "op", f"print {' '.join(names)}", ".endc", ".end"]
    printed = measure.printed(spice.run("\n".join(lines) + "\n", folder, title, usage), names, title)
    found = []
    for index, state in enumerate(plan):
        level = printed[f"v({_node(cell.output, index)})"]
        if abs(level - state[cell.output] * vdd) > GLITCH_SHARE * vdd:
            raise measure.MeasureError(f"{title}: {cell.output} is at {level:.3g} V in state {state}, which does not hold")
        power = -sum(vdd * printed[f"i(v{_node(supply, index)})"] for supply in cell.supplies)
        found.append((state, power))
    return found


# Tables from the measurements
def state_key(cell, state):
    return tuple(int(state[pin]) for pin in cell.inputs + [cell.output])


def net_energy(cell, edge, static):
    """Energy of one edge beyond leakage, which is the mean of the static power before and after it."""
    powers = []
    for state in (edge["before"], edge["after"]):
        key = state_key(cell, state)
        if key not in static:
            raise UdsliceError(f"{cell.name}: no leakage of state {key}")
        powers.append(static[key])
    return edge["energy"] - sum(powers) / 2 * edge["duration"]


def _edges(entries, pin, rising, moved):
    return [entry for entry in entries if entry["pin"] == pin and entry["rising"] == rising and entry["moved"] == moved]


def _one(cell, entries, pin, rising_in, rising_out):
    found = [edge for edge in _edges(entries, pin, rising_in, True) if bool(edge["after"][cell.output]) == rising_out]
    if len(found) != 1:
        raise UdsliceError(f"{cell.name}: {len(found)} runs of {pin} moving {cell.output} "
                           f"{'up' if rising_out else 'down'} where one was planned")
    return found[0]


def arc_tables(cell, timing_results, static):
    """Delay and transition in ns and energy in pJ of the enable and data arcs, as arrays over the delay grid."""
    tables = {}
    for pin in (cell.enable, cell.data):
        found = {}
        for rising_out, name in ((True, "rise"), (False, "fall")):
            delay = numpy.zeros((len(DELAY_SLEWS), len(DELAY_LOADS)))
            transition, energy = numpy.zeros_like(delay), numpy.zeros_like(delay)
            for k, slew in enumerate(DELAY_SLEWS):
                if slew not in timing_results or len(timing_results[slew]) != len(DELAY_LOADS):
                    raise UdsliceError(f"{cell.name}: no timing runs at slew {slew:g} ns for every load")
                for j, entries in enumerate(timing_results[slew]):
                    rising_in = rising_out if pin == cell.data else True
                    edge = _one(cell, entries, pin, rising_in, rising_out)
                    delay[k, j], transition[k, j] = edge["delay"], edge["transition"]
                    energy[k, j] = net_energy(cell, edge, static)
            found[f"cell_{name}"] = delay * 1e9
            found[f"{name}_transition"] = transition * 1e9
            found[f"{name}_power"] = energy * 1e12
        tables[pin] = found
    return tables


def pin_tables(cell, timing_results, static):
    """Capacitance in pF at CAPACITANCE_SLEW and the smallest load, the mean over the pin's edges, and the energy
    in pJ of its edges that move no output at the smallest load, per slew."""
    figures = {}
    for pin in cell.inputs:
        found = {}
        for rising, name in ((True, "rise"), (False, "fall")):
            entries = timing_results[CAPACITANCE_SLEW][0]
            edges = [entry for entry in entries if entry["pin"] == pin and entry["rising"] == rising]
            if not edges:
                raise UdsliceError(f"{cell.name}: no {name} of {pin} at the capacitance point")
            found[f"{name}_capacitance"] = float(numpy.mean([edge["capacitance"] for edge in edges])) * 1e12
            hidden = []
            for slew in DELAY_SLEWS:
                quiet = _edges(timing_results[slew][0], pin, rising, False)
                if pin == cell.data:
                    quiet = [edge for edge in quiet if edge["before"][cell.precharge]]
                if not quiet:
                    raise UdsliceError(f"{cell.name}: no {name} of {pin} that moves no output at slew {slew:g} ns")
                hidden.append(float(numpy.mean([net_energy(cell, edge, static) for edge in quiet])) * 1e12)
            found[f"{name}_hidden"] = hidden
        found["capacitance"] = (found["rise_capacitance"] + found["fall_capacitance"]) / 2
        figures[pin] = found
    return figures


def constraint_tables(cell, setup_hold_results, pulse_results):
    """Setup and hold in ns over (data slew, enable slew) for each data edge, and the pulse width over the enable
    slew, the greater of the two levels."""
    tables = {}
    for kind in ("setup", "hold"):
        for rising in (True, False):
            table = numpy.zeros((len(CONSTRAINT_DATA_SLEWS), len(CONSTRAINT_ENABLE_SLEWS)))
            for k, data_slew in enumerate(CONSTRAINT_DATA_SLEWS):
                for j, enable_slew in enumerate(CONSTRAINT_ENABLE_SLEWS):
                    try:
                        table[k, j] = setup_hold_results[kind, rising, data_slew, enable_slew]
                    except KeyError:
                        raise UdsliceError(f"{cell.name}: no {kind} at slews {data_slew:g} and {enable_slew:g} ns") from None
            tables[kind, rising] = table
    width = []
    for slew in CONSTRAINT_ENABLE_SLEWS:
        levels = [(pulse_results[key], key) for key in ((True, slew), (False, slew)) if key in pulse_results]
        if len(levels) != 2:
            raise UdsliceError(f"{cell.name}: no pulse width of both levels at slew {slew:g} ns")
        width.append(measure.worst(levels)[0])
    tables["pulse"] = numpy.array(width)
    return tables
