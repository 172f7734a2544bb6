# guard_tap slice

from ..geometry import box, snap
from ..netlist import Subckt
from ..primitives import ntap1, ptap1
from ..rules import rule
from .base import Slice

# Tie sizes in um (width along y, length along x), and contact rows and columns
TIE = {"width": 1.14, "length": 0.48, "rows": 3, "cols": 1}


class GuardTap(Slice):
    name = "udslice_guard_tap"
    units = 2
    lef_class = "CORE WELLTAP"

    def _ties(self):
        """(ptap1 part, its lower left corner), (ntap1 part, its lower left corner)."""
        x = (self.width - TIE["length"]) / 2

        # Centre each tie in the room that NW.f leaves below the well and NW.e inside it
        low = (self.pitch.nwell_y - rule("NW.f") - TIE["width"]) / 2
        high = (self.pitch.nwell_y + self.pitch.height - TIE["width"]) / 2
        return (ptap1(**TIE), (x, snap(low))), (ntap1(**TIE), (x, snap(high)))

    def _straps(self):
        """Metal1 from each tie's contacts to its rail, part of the supply pin."""
        (bottom, (x0, y0)), (top, (x1, y1)) = self._ties()
        low, high = bottom.terminals["tie"][0].moved(x0, y0), top.terminals["tie"][0].moved(x1, y1)
        return (box(low.x0, 0, low.x1, low.y1), box(high.x0, high.y0, high.x1, self.pitch.height))

    def pins(self):
        vdd, vss, vddq = self.supply_pins()
        low, high = self._straps()
        vss.shapes.append(low)
        vdd.shapes.append(high)
        return [vdd, vss, vddq]

    def netlist(self):
        return Subckt(self.name, ["VDD", "VSS", "VDDQ"])

    def draw(self):
        part = self.start()
        self.draw_wells(part, psd=False)
        for tie, (x, y) in self._ties():
            part.place(tie, x, y)
        self.draw_pins(part)
        return part
