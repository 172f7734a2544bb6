# Slice pitch

import dataclasses

from .errors import UdsliceError
from .geometry import Box, box, on_grid, snap
from .rules import RULES, cite, rule


@dataclasses.dataclass(frozen=True)
class Pitch:
    grid: float = 0.48
    height: float = 3.84
    bit_width: float = 3.84
    tap_width: float = 0.96
    rail_width: float = 0.48
    strap_y: float = 1.92
    strap_width: float = 0.48
    row_tracks: tuple = (("PRE_N", 0.48), ("EVAL", 0.96), ("RWL", 2.88))
    row_width: float = 0.24
    column_x: float = 1.92
    column_width: float = 0.24
    mesh_x: tuple = (0.96, 2.88)
    mesh_y: tuple = (0.96, 2.88)
    mesh_width: float = 0.24
    nwell_y: float = 1.92
    psd_y: float = 1.92
    tap_every: int = 8

    # Device bands that follow from the edges above
    @property
    def nmos_top(self):
        """Highest NMOS Activ edge: NW.d from the well, pSD.j from the pSD band."""
        return snap(min(self.nwell_y - rule("NW.d"), self.psd_y - rule("pSD.j")))

    @property
    def pmos_bottom(self):
        """Lowest PMOS Activ edge: NW.c inside the well, pSD.i inside the pSD band."""
        return snap(max(self.nwell_y + rule("NW.c"), self.psd_y + rule("pSD.i")))

    @property
    def well_top(self):
        """Highest P+ or N+ Activ edge in the well of a lone row (NW.c, NW.e)."""
        return snap(self.height - max(rule("NW.c"), rule("NW.e")))

    def track(self, name):
        for track, y in self.row_tracks:
            if track == name:
                return y
        raise UdsliceError(f"no row track named {name!r}")

    def tie_distance(self):
        """Farthest distance from a bit slice's Activ to a guard_tap's tie along a row."""
        return self.tap_every * self.bit_width / 2 + self.tap_width / 2


PITCH = Pitch()


def _faults(pitch):
    """Every way in which a pitch breaks the rule table, as messages."""
    faults = []

    def need(ok, text, name=None):
        if not ok:
            faults.append(f"{text}: {cite(name)}" if name else text)

    # Edges on the slice grid and the drawing grid
    for field in ("height", "bit_width", "tap_width"):
        value = getattr(pitch, field)
        need(value > 0 and on_grid(value, pitch.grid), f"{field} {value:g} um is not a whole number of {pitch.grid:g} um grid units")
    need(on_grid(pitch.grid), f"grid {pitch.grid:g} um is off the drawing grid", "grid")
    for field in ("rail_width", "strap_y", "strap_width", "row_width", "column_x", "column_width", "mesh_width", "nwell_y", "psd_y"):
        need(on_grid(getattr(pitch, field)), f"{field} {getattr(pitch, field):g} um is off the drawing grid", "grid")
    places = [(f"row track {name}", y) for name, y in pitch.row_tracks]
    places += [("Metal4 mesh", x) for x in pitch.mesh_x] + [("Metal5 mesh", y) for y in pitch.mesh_y]
    for name, value in places:
        need(on_grid(value), f"{name} at {value:g} um is off the drawing grid", "grid")

    # Rails, strap and row lines
    need(pitch.rail_width >= rule("M1.a"), f"rail width {pitch.rail_width:g} um", "M1.a")
    need(pitch.strap_width >= rule("Mn.a"), f"VDDQ strap width {pitch.strap_width:g} um", "Mn.a")
    need(pitch.row_width >= rule("Mn.a"), f"row line width {pitch.row_width:g} um", "Mn.a")
    lines = sorted([(y, pitch.row_width, name) for name, y in pitch.row_tracks] + [(pitch.strap_y, pitch.strap_width, "VDDQ")])
    for (y0, w0, a), (y1, w1, b) in zip(lines, lines[1:]):
        space = (y1 - w1 / 2) - (y0 + w0 / 2)
        wide = "Mn.e" if max(w0, w1) > RULES["Mn.e"].wider else "Mn.b"
        need(space >= rule(wide) - 1e-9, f"Metal3 {a} at y = {y0:g} and {b} at y = {y1:g} are {space:.3g} um apart", wide)
    # Rows flip about every edge, so a line meets its mirror image across the nearer edge
    for y, w, name in lines:
        low, high = 2 * (y - w / 2), 2 * (pitch.height - y - w / 2)
        need(min(low, high) >= rule("Mn.b") - 1e-9, f"Metal3 {name} at y = {y:g} is {min(low, high):.3g} um from its mirror in the next row", "Mn.b")

    # Column line and mesh
    need(pitch.column_width >= rule("Mn.a"), f"column line width {pitch.column_width:g} um", "Mn.a")
    edge = min(pitch.column_x, pitch.bit_width - pitch.column_x) - pitch.column_width / 2
    need(edge >= rule("Mn.b") / 2 - 1e-9, f"column line at x = {pitch.column_x:g} is {edge:.3g} um from the slice's side", "Mn.b")
    need(pitch.mesh_width >= rule("Mn.a"), f"mesh width {pitch.mesh_width:g} um", "Mn.a")
    # Metal4 repeats from slice to slice, Metal5 flips with the rows like the row tracks
    spots = sorted(pitch.mesh_x)
    gaps = [b - a - pitch.mesh_width for a, b in zip(spots, spots[1:])] + [spots[0] + pitch.bit_width - spots[-1] - pitch.mesh_width]
    need(min(gaps) >= rule("Mn.b") - 1e-9, f"Metal4 mesh tracks are {min(gaps):.3g} um apart", "Mn.b")
    spots = sorted(pitch.mesh_y)
    gaps = [b - a - pitch.mesh_width for a, b in zip(spots, spots[1:])]
    gaps += [2 * spots[0] - pitch.mesh_width, 2 * (pitch.height - spots[-1]) - pitch.mesh_width]
    need(min(gaps) >= rule("Mn.b") - 1e-9, f"Metal5 mesh tracks are {min(gaps):.3g} um apart, or from their mirror in the next row", "Mn.b")

    # Wells and implants
    need(pitch.height - pitch.nwell_y >= rule("NW.a") - 1e-9, f"NWell from y = {pitch.nwell_y:g} is narrower than allowed", "NW.a")
    room = pitch.nmos_top - pitch.rail_width / 2
    need(room >= 2 * rule("Cnt.c") + rule("Cnt.a") - 1e-9, f"NMOS band from y = {pitch.rail_width / 2:g} to {pitch.nmos_top:g} holds no contacted Activ", "Cnt.c")
    room = pitch.well_top - pitch.pmos_bottom
    need(room >= 2 * rule("Cnt.c") + rule("Cnt.a") - 1e-9, f"PMOS band from y = {pitch.pmos_bottom:g} to {pitch.well_top:g} holds no contacted Activ", "Cnt.c")
    need(pitch.psd_y >= pitch.nwell_y - 1e-9, f"pSD band at y = {pitch.psd_y:g} starts below the NWell at {pitch.nwell_y:g}", "pSD.d")
    need(pitch.height - pitch.psd_y >= rule("pSD.a") - 1e-9, f"pSD band from y = {pitch.psd_y:g} is narrower than allowed", "pSD.a")

    # Ties
    counted = isinstance(pitch.tap_every, int) and not isinstance(pitch.tap_every, bool) and pitch.tap_every >= 1
    need(counted, f"tap_every {pitch.tap_every!r} is not a whole number of at least 1")
    if counted:
        reach = pitch.tie_distance()
        need(reach <= rule("LU.a"), f"a guard_tap every {pitch.tap_every} bit slices leaves {reach:.4g} um to the nearest NWell tie", "LU.a")
        need(reach <= rule("LU.b"), f"a guard_tap every {pitch.tap_every} bit slices leaves {reach:.4g} um to the nearest substrate tie", "LU.b")
    return faults


def check(pitch=PITCH):
    """Raise UdsliceError when the pitch breaks a rule; return the pitch otherwise."""
    faults = _faults(pitch)
    if faults:
        raise UdsliceError("the pitch breaks the rule table:\n  " + "\n  ".join(faults))
    return pitch


# Shapes that every slice of a given width carries
def rail(name, width, pitch=PITCH):
    y = 0.0 if name == "VSS" else pitch.height
    return box(0, y - pitch.rail_width / 2, width, y + pitch.rail_width / 2)


def strap(width, pitch=PITCH):
    return box(0, pitch.strap_y - pitch.strap_width / 2, width, pitch.strap_y + pitch.strap_width / 2)


def outline(width, pitch=PITCH):
    return Box(0.0, 0.0, snap(width), snap(pitch.height))
