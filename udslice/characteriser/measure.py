# Waveform measurements

import re

import numpy

from ..errors import UdsliceError


class MeasureError(UdsliceError):
    """A waveform that does not give the asked figure: no crossing, no settling, or a bad table."""


def printed(log, names, title):
    """The values that an ngspice log prints as 'name = value' for each of names, keyed by lower-case name."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([\w().]+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in wanted:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{title}: garbled value in {line.strip()!r}") from None
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasureError(f"{title}: ngspice printed no {', '.join(missing[:3])}")
    return found


def read_wrdata(path):
    """The columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: no simulation output ({error.strerror})") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: simulation output holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number: {line.strip()!r}") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: simulation output holds a value that is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising, after=0.0, before=None):
    """Every time in (after, before) at which value passes level in the given direction, interpolated."""
    time, value = numpy.asarray(time), numpy.asarray(value)
    window = time >= after
    if before is not None:
        window &= time <= before
    index = numpy.flatnonzero(window)
    if len(index) < 2:
        raise MeasureError(f"no samples between {after:.4g} and {before} s")
    span_time, span_value = time[index], value[index]
    side = span_value > level if rising else span_value < level
    found = []
    for first in numpy.flatnonzero(~side[:-1] & side[1:]):
        t0, t1 = span_time[first], span_time[first + 1]
        v0, v1 = span_value[first], span_value[first + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def crossing(time, value, level, rising, after=0.0, before=None):
    """First time in (after, before) at which value passes level in the given direction."""
    found = crossings(time, value, level, rising, after, before)
    if not found:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.4g} V after {after:.4g} s")
    return found[0]


def settled(time, value, target, swing, at, tolerance=0.01):
    """Raise unless value lies within tolerance of the swing of target at time at."""
    reached = float(numpy.interp(at, time, value))
    if abs(reached - target) > tolerance * swing:
        raise MeasureError(f"output at {reached:.4g} V has not settled to {target:.4g} V by {at:.4g} s")
    return reached


def edge(time, driven, output, swing, start, rising_in, rising_out, thresholds, end=None):
    """Delay and transition of one output edge, by the library's thresholds in shares of the swing.

    The output must pass each threshold exactly once in (start, end), so a glitch fails the edge.
    """
    middle_in = crossing(time, driven, thresholds["input"] * swing, rising_in, after=start, before=end)
    found = []
    for name in ("slew_lower", "output", "slew_upper"):
        level = thresholds[name] * swing
        times = crossings(time, output, level, rising_out, after=start, before=end)
        if len(times) != 1:
            raise MeasureError(f"output edge at {start:.4g} s passes {level:.4g} V {len(times)} times, not once")
        found.append(times[0])
    low, middle_out, high = found
    order = (low, middle_out, high) if rising_out else (high, middle_out, low)
    if not order[0] <= order[1] <= order[2] or order[0] == order[2]:
        raise MeasureError(f"output edge at {start:.4g} s is not monotonic between the slew thresholds")
    transition = (high - low) if rising_out else (low - high)
    return middle_out - middle_in, transition / thresholds["slew_derate"]


def integral(time, value, start, stop):
    """Trapezoid integral of value from start to stop, with the ends interpolated."""
    time, value = numpy.asarray(time), numpy.asarray(value)
    slack = 1e-4 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, value)], value[inside], [numpy.interp(stop, time, value)]))
    return float(numpy.sum((points[1:] - points[:-1]) * (values[1:] + values[:-1]) / 2))


def worst(candidates):
    """The candidate with the greatest first element, the earliest on a tie."""
    if not candidates:
        raise MeasureError("no candidate to pick the worst of")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


def interpolate(index_1, index_2, table, x, y):
    """Bilinear interpolation in a Liberty table, as a timer does, with linear extrapolation at the ends."""
    index_1, index_2, table = numpy.asarray(index_1), numpy.asarray(index_2), numpy.asarray(table)
    if table.shape != (len(index_1), len(index_2)):
        raise MeasureError(f"table of shape {table.shape} does not fit indices of {len(index_1)} and {len(index_2)}")
    i = min(max(numpy.searchsorted(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(numpy.searchsorted(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def within(measured, expected, percent, picoseconds):
    """True where measured lies within percent of expected or within picoseconds (times in ns)."""
    gap = abs(measured - expected)
    return gap <= abs(expected) * percent / 100 or gap <= picoseconds / 1000
