# col_sense constraints at every load on Q

import concurrent.futures

import pytest

from latch_decks import (CELL, DAMAGES, PERCENT, PICOSECONDS, arc, cell_group, garbled, greater_of, library, pin,
                         ramp_wave, row_at, run_trials, table, trial_corners, width_row, window)
from udslice.characteriser import latch, liberty, measure

CORNERS = ("tt", "ss")

# Slew of RBL and SAE in ns, and the loads on Q in pF below max_capacitance, which joins them
SLEW = 0.1
LOADS = (0.0005, 0.006, 0.028)

# Trial times in s. SAE falls (setup, hold) or rises (pulse) through vdd/2 at EVENT. A pulse trial first closes SAE
# on the old level at PRESET and moves RBL at SHIFT. Each output is judged SETTLE plus SETTLE_RESISTANCE times its
# load after the last edge.
EVENT = 0.6e-9
PRESET = 0.15e-9
SHIFT = 0.35e-9
SETTLE = 0.5e-9
SETTLE_RESISTANCE = 10e3
STEP = 10e-12

# Loads of the light window decks, the rest in heavy ones, so that the light loads end early
LIGHT = 0.006


# Trials: RBL and SAE edges of one value (setup lead, hold lag or pulse width, in s), and the time it is judged from
def trial(kind, rising, value, event=EVENT):
    """(RBL edges, SAE edges, SAE pulse or None, the time the output delay runs from, the last edge)."""
    if kind == "setup":
        return [(event - value, rising)], [(event, False)], None, event - value, event
    if kind == "hold":
        return [(event + value, rising)], [(event, False)], None, event + value, max(event, event + value)
    if kind == "pulse":
        return [(SHIFT, rising)], [(PRESET, False)], (event, value), event, event + value
    raise ValueError(f"no trial of kind {kind}")


def judged_at(last, load):
    return last + SETTLE + SETTLE_RESISTANCE * load * 1e-12


def instance(kind, rising, load, sources, vdd):
    """The run_trials entry of one trial: Q starts at the old level, and RBL and SAE move at the test's slew."""
    rbl, sae, pulse, _, last = sources
    old = 1 - int(rising)
    return old, load, ramp_wave(old, rbl, vdd, SLEW), ramp_wave(1, sae, vdd, SLEW, pulse), judged_at(last, load)


# Liberty figures at the trial slews, in ns
def constraint(timing, name):
    found = table(timing, name)
    if "index_2" not in found["attrs"]:
        return row_at(*width_row(found), SLEW)
    index_1, index_2, rows = liberty.table(found)
    return measure.interpolate(index_1, index_2, rows, SLEW, SLEW)


def liberty_figures(text):
    """{(kind, rising): ns} for setup and hold of each RBL edge and for the pulse width, Q's max_capacitance, and
    the reference delay in ns of each setup and pulse trial keyed (kind, rising, load) at every test load."""
    group = cell_group(text)
    figures = {}
    for kind in ("setup", "hold"):
        timing = arc(group, "RBL", "SAE", f"{kind}_falling")
        for rising, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            figures[kind, rising] = constraint(timing, name)
    figures["pulse", None] = constraint(arc(group, "SAE", "SAE", "min_pulse_width"), "rise_constraint")
    limit = pin(group, "Q")["attrs"].get("max_capacitance")
    if limit is None:
        raise measure.MeasureError("Q has no max_capacitance")

    # Read the delays from RBL and from SAE to Q, which signoff's arcs check holds to ngspice, as the references
    references = {}
    for kind, related, timing_type in (("setup", "RBL", "combinational"), ("pulse", "SAE", "rising_edge")):
        timing = arc(group, "Q", related, timing_type)
        for rising, name in ((True, "cell_rise"), (False, "cell_fall")):
            index_1, index_2, rows = liberty.table(table(timing, name))
            for load in LOADS + (float(limit),):
                references[kind, rising, load] = measure.interpolate(index_1, index_2, rows, SLEW, load)
    return figures, float(limit), references


# Decisions by the specification's criteria
def passes(kind, rising, time, output, vdd, sources, load, reference):
    *_, moved, last = sources
    end = judged_at(last, load)
    if kind == "hold":
        return latch.hold_passes(time, output, vdd, 1 - int(rising), 0.0, end)
    return latch.setup_passes(time, output, vdd, rising, moved, reference, end)


def window_jobs(corner, folder, figures, references, loads):
    """The window decks of one corner, light loads and heavy ones, each as a function that runs its deck and returns
    {(kind, rising, load): (passes at the low end, passes at the high end)}."""
    jobs = []
    parts = (("light", [load for load in loads if load <= LIGHT]), ("heavy", [load for load in loads if load > LIGHT]))
    for part, chosen in parts:
        keys = [(kind, rising, load) for kind in ("setup", "hold", "pulse") for rising in (True, False)
                for load in chosen]
        trials = []
        for kind, rising, load in keys:
            for value in window(figures[kind, rising if kind != "pulse" else None]):
                trials.append((kind, rising, load, trial(kind, rising, value)))

        def run(keys=keys, trials=trials, part=part):
            instances = [instance(*entry, corner.vdd) for entry in trials]
            time, outputs = run_trials(corner, folder / part, f"{CELL} {corner.name} windows at {part} loads", instances,
                                       STEP)
            found = {}
            for number, key in enumerate(keys):
                ends = []
                for end in range(2):
                    kind, rising, load, sources = trials[2 * number + end]
                    reference = references[key] * 1e-9 if kind != "hold" else None
                    output = outputs[2 * number + end]
                    ends.append(passes(kind, rising, time, output, corner.vdd, sources, load, reference))
                found[key] = tuple(ends)
            return found
        jobs.append((part, run))
    return jobs


@pytest.fixture(scope="module")
def windows(tmp_path_factory):
    """Figures and window outcomes of both corners. The heavy decks go first into a pool of two threads, each deck in
    its own folder."""
    corners = trial_corners(CORNERS)
    figures = {name: liberty_figures(library(name)) for name in CORNERS}
    base = tmp_path_factory.mktemp("q_load")
    jobs = [(name, part, run) for name in CORNERS
            for part, run in window_jobs(corners[name], base / name, figures[name][0], figures[name][2],
                                         LOADS + (figures[name][1],))]
    jobs.sort(key=lambda job: job[1] != "heavy")
    found = {name: {} for name in CORNERS}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        for (name, _, _), result in zip(jobs, pool.map(lambda job: job[2](), jobs)):
            found[name].update(result)
    return {name: (figures[name][:2], found[name]) for name in CORNERS}


CASES = [(corner, kind, rising, index) for corner in CORNERS for kind in ("setup", "hold")
         for rising in (True, False) for index in range(len(LOADS) + 1)]
CASES += [(corner, "pulse", None, index) for corner in CORNERS for index in range(len(LOADS) + 1)]


# Hold each setup, hold and pulse width within the tolerance of the Liberty at every load up to max_capacitance
@pytest.mark.parametrize("corner, kind, rising, index", CASES)
def test_constraint_holds_at_every_load(windows, corner, kind, rising, index):
    (figures, limit), found = windows[corner]
    load = (LOADS + (limit,))[index]
    low, high = window(figures[kind, rising])
    if kind == "pulse":
        # The Liberty gives the greater width of the two levels
        outcome = greater_of([found["pulse", level, load] for level in (True, False)])
        what = "least SAE pulse"
    else:
        outcome = found[kind, rising, load]
        what = f"{kind} of RBL {'rising' if rising else 'falling'}"
    print(f"{what} at {corner} with Q at {load * 1000:g} fF: {'passes' if outcome[0] else 'fails'} at "
          f"{low * 1e12:.1f} ps and {'passes' if outcome[1] else 'fails'} at {high * 1e12:.1f} ps "
          f"(Liberty {figures[kind, rising] * 1000:.1f} ps)")
    assert outcome[1], f"{what} is more than {PERCENT:g}% or {PICOSECONDS:g} ps over the Liberty"
    assert not outcome[0], f"{what} is more than {PERCENT:g}% or {PICOSECONDS:g} ps under the Liberty"


# The helpers themselves, without ngspice
@pytest.mark.parametrize("figure, low, high", [(0.1, 95.0, 105.0), (0.0399, 37.9, 41.9), (0.0401, 38.095, 42.105),
                                               (-0.06, -63.0, -57.0)])
def test_window_takes_the_greater_tolerance(figure, low, high):
    ends = window(figure)
    assert ends[0] * 1e12 == pytest.approx(low) and ends[1] * 1e12 == pytest.approx(high)


@pytest.mark.parametrize("ends, outcome", [([(False, True), (True, True)], (False, True)),
                                           ([(True, True), (False, True)], (False, True)),
                                           ([(False, False), (False, True)], (False, False)),
                                           ([(False, True), (False, False)], (False, False))])
def test_greater_width_decides_in_either_order(ends, outcome):
    assert greater_of(ends) == outcome


def test_liberty_figures_of_the_committed_library():
    figures, limit, references = liberty_figures(library("tt"))
    assert set(figures) == {("setup", True), ("setup", False), ("hold", True), ("hold", False), ("pulse", None)}
    assert limit > 0.05
    assert set(references) == {(kind, rising, load) for kind in ("setup", "pulse") for rising in (True, False)
                               for load in LOADS + (limit,)}

    # Expect each reference delay to grow with the load on Q
    for kind in ("setup", "pulse"):
        for rising in (True, False):
            delays = [references[kind, rising, load] for load in LOADS + (limit,)]
            assert delays == sorted(delays) and delays[0] > 0


@pytest.mark.parametrize("old, new, cause", DAMAGES + [("hold_falling", "hold_rising", "0 hold_falling"),
                                                     ("max_capacitance", "max_fanout", "no max_capacitance"),
                                                     ("cell_fall", "fall_power", "0 cell_fall")])
def test_liberty_figures_refuse_a_damaged_library(old, new, cause):
    with pytest.raises(measure.MeasureError, match=cause):
        liberty_figures(library("tt").replace(old, new))


def test_liberty_figures_refuse_a_garbled_table():
    with pytest.raises(Exception, match="not a list of numbers"):
        liberty_figures(garbled(library("tt"), "setup_falling"))
