# end_cap slice

from ..netlist import Subckt
from .base import Slice


class EndCap(Slice):
    name = "udslice_end_cap"
    units = 2
    lef_class = "ENDCAP PRE"

    def netlist(self):
        return Subckt(self.name, ["VDD", "VSS", "VDDQ"])

    def draw(self):
        part = self.start()
        self.draw_wells(part)
        self.draw_pins(part)
        return part
