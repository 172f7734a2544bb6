# col_sense slice

import math

from ..errors import UdsliceError
from ..geometry import box, snap
from ..netlist import Mos, Subckt
from ..rules import rule
from .base import Pin, Slice

# Sizing table in um, read by both the netlist and the drawing
SIZES = {"nmos": 0.40, "pmos": 0.50, "inverter_pmos": 0.30, "output_nmos": 0.94, "output_pmos": 1.20, "length": 0.13}

# Offsets in um above the lowest head level, and small shifts of vias and pads. Each keeps Gat.b between a head and
# the end of a split gate, M1.b or Mn.b between neighbouring pads, or M1.d and Mn.d on a lone pad; the kit's DRC
# holds them.
LEVELS = {"T2": 0.42, "T4": 0.97, "T5": 1.52}
TRIMS = {"xn_via": 0.02, "clock_via": 0.065, "clock_pad": 0.075, "bridge_pad": 0.225,
         "bridge_m2": 0.345, "rbl_pad": 0.075, "rbl_drain": 0.05, "rbl_pad_top": 0.06, "pch_via": 0.215, "pch_m2": 0.195}


class ColSense(Slice):
    name = "udslice_col_sense"
    units = 8
    lef_class = "CORE"

    # Q follows RBL while SAE is high and holds while SAE is low; PCH_N pulls RBL up to VDD while low
    latch = {"Q": {"enable": "SAE", "data": "RBL"}}
    precharge = {"RBL": "PCH_N"}
    three_state = {"RBL": "PCH_N"}

    # Netlist description
    def netlist(self):
        n, p, length = SIZES["nmos"], SIZES["pmos"], SIZES["length"]
        devices = [
            # SAE inverter
            Mos("NI", "nmos", "saeb", "SAE", "VSS", "VSS", n, length),
            Mos("PI", "pmos", "saeb", "SAE", "VDD", "VDD", SIZES["inverter_pmos"], length),
            # Input stage: xn = !RBL while SAE is high, with RBL's gates next to xn
            Mos("NIN", "nmos", "xn", "RBL", "c", "VSS", n, length),
            Mos("NIE", "nmos", "c", "SAE", "VSS", "VSS", n, length),
            Mos("PIN", "pmos", "xn", "RBL", "a", "VDD", p, length),
            Mos("PIE", "pmos", "a", "saeb", "VDD", "VDD", p, length),
            # Feedback stage: xn = !Q while SAE is low
            Mos("NFB", "nmos", "VSS", "Q", "d", "VSS", n, length),
            Mos("NFE", "nmos", "d", "saeb", "xn", "VSS", n, length),
            Mos("PFB", "pmos", "VDD", "Q", "b", "VDD", p, length),
            Mos("PFE", "pmos", "b", "SAE", "xn", "VDD", p, length),
            # Output inverter
            Mos("NO", "nmos", "Q", "xn", "VSS", "VSS", SIZES["output_nmos"], length),
            Mos("PO", "pmos", "Q", "xn", "VDD", "VDD", SIZES["output_pmos"], length),
            # Precharge of RBL while PCH_N is low
            Mos("PP", "pmos", "RBL", "PCH_N", "VDD", "VDD", p, length),
        ]
        return Subckt(self.name, ["VDD", "VSS", "VDDQ", "RBL", "PCH_N", "SAE", "Q"], devices)

    # Floor plan
    def _plan(self):
        """Every coordinate of the drawing, from the rule table and the pitch, as one table.

        One NMOS and one PMOS island hold six gate columns each, from the left: xn, Q, the feedback clock, RBL,
        the input clock, and the SAE inverter (NMOS) or the precharge (PMOS). Left of the Q column both islands
        reach towards the middle, so that the output inverter is wider than the rest. Between the two reaches sit
        the xn head and then the Q head. The SAE inverter's PMOS stands apart at the bottom of the PMOS band on the
        right, and its gate column runs down into a poly bridge that joins the NMOS gates on SAE.
        """
        pitch = self.pitch
        length, contact, enc = SIZES["length"], rule("Cnt.a"), rule("Cnt.c")
        to_gate, space, head = rule("Cnt.f"), rule("Gat.b"), contact + 2 * rule("Cnt.d")
        to_activ = rule("Gat.d")
        plan = {"length": length, "head": head}

        # Columns from the left, the PMOS island pSD.c inside the slice
        x = snap(max(rule("pSD.c"), rule("Act.b") / 2))
        columns = {"c4": snap(x + enc + contact / 2)}
        columns["g6"] = snap(columns["c4"] + contact / 2 + to_gate)
        columns["c3"] = snap(columns["g6"] + length + to_gate + contact / 2)
        # Keep the Q column Gat.d clear of the output inverter's wider Activ
        columns["g5"] = snap(columns["c3"] + contact / 2 + max(to_gate, enc + rule("Gat.d")))
        columns["g4"] = snap(columns["g5"] + length + space)
        columns["c2"] = snap(columns["g4"] + length + to_gate + contact / 2)
        columns["g3"] = snap(columns["c2"] + contact / 2 + to_gate)
        columns["g2"] = snap(columns["g3"] + length + space)
        columns["c1"] = snap(columns["g2"] + length + to_gate + contact / 2)
        columns["g1"] = snap(columns["c1"] + contact / 2 + to_gate)
        columns["c0"] = snap(columns["g1"] + length + to_gate + contact / 2)
        island = (x, snap(columns["c0"] + contact / 2 + enc))

        # The inverter's PMOS: pSD.c from the right side, its gate pSD.i inside the band
        strip_right = snap(self.width - rule("pSD.c"))
        strip_left = snap(strip_right - 2 * (enc + contact + to_gate) - length)
        gate = snap(strip_left + enc + contact + to_gate)
        if gate < island[1] or gate + length > self.width - rule("pSD.i") + 1e-9:
            raise UdsliceError(f"{self.name}: {self.units} grid units are too narrow for its columns")
        plan.update(columns=columns, island=island, strip=(strip_left, strip_right))

        # Device rows: NMOS inner contacts at the top, M1.e above the VSS rail; PMOS up to the well's top
        rail_top = pitch.rail_width / 2
        nmos_top = snap(rail_top + rule("M1.e") + rule("M1.c1") + contact + enc)
        pmos_top = pitch.well_top
        plan["nmos"] = (snap(nmos_top - SIZES["nmos"]), nmos_top)
        plan["pmos"] = (snap(pmos_top - SIZES["pmos"]), pmos_top)
        plan["output"] = (snap(plan["nmos"][0] + SIZES["output_nmos"]), snap(pmos_top - SIZES["output_pmos"]))
        plan["reach"] = snap(columns["c3"] + contact / 2 + enc)
        # The NMOS island may reach under the VSS rail, but keeps Act.b from its mirror image in the row below
        if plan["nmos"][0] < rule("Act.b") / 2 - 1e-9 or plan["nmos"][1] > pitch.nmos_top + 1e-9 \
                or plan["pmos"][0] < pitch.pmos_bottom - 1e-9:
            raise UdsliceError(f"{self.name}: a device row leaves its band")
        if plan["output"][0] > pitch.nmos_top + 1e-9 or plan["output"][1] < pitch.pmos_bottom - 1e-9:
            raise UdsliceError(f"{self.name}: the output inverter leaves its band")
        if plan["output"][0] < nmos_top - 1e-9 or plan["output"][1] > plan["pmos"][0] + 1e-9:
            raise UdsliceError(f"{self.name}: the output inverter is narrower than the other devices")

        # Head levels between the rows: the lowest and highest keep Cnt.e from the rows, the rest are spread so that
        # each head keeps Gat.b from the split gate ends and M1.b between the Metal1 tracks
        low = snap(nmos_top + rule("Cnt.e") + contact / 2)
        high = snap(plan["pmos"][0] - rule("Cnt.e") - contact / 2)
        plan["levels"] = {"T1": low, **{name: snap(low + offset) for name, offset in LEVELS.items()}, "TH": high}
        if plan["levels"]["T5"] >= high:
            raise UdsliceError(f"{self.name}: the gate heads do not fit between the device rows")

        # Output heads: xn keeps M1.b above the VSS line of the NMOS reach, Q keeps M1.b and Gat.b above xn (the Q
        # pin's Via1 pad beside xn's head sets it), and the VDD line of the PMOS reach keeps M1.b above Q
        pad, end, metal = contact / 2 + rule("M1.c1"), rule("M1.c1"), rule("M1.b")
        line_n, line_p = plan["output"][0] - enc + end, plan["output"][1] + enc - end
        xn = snap(line_n + metal + pad)
        apart = columns["g5"] + length - head - (columns["g6"] + head)
        rise = max(rule("V1.a") / 2 + rule("V1.c1") + metal + pad,
                   head + math.sqrt(max(space ** 2 - min(apart, space) ** 2, 0.0)))
        q = snap(xn + math.ceil(rise / 0.005 - 1e-6) * 0.005)
        if q + pad + metal > line_p + 1e-9:
            raise UdsliceError(f"{self.name}: the output heads do not fit between the output inverter's reaches")
        plan["levels"].update(xn=xn, Q=q)
        plan["bridge"] = (snap(nmos_top + to_activ), snap(nmos_top + to_activ + length))

        # The inverter's PMOS at the bottom of the PMOS band, with its contacts and gate column
        bottom = pitch.pmos_bottom
        plan["strip_y"] = (bottom, snap(bottom + SIZES["inverter_pmos"]))
        plan["strip_gate"] = gate
        return plan

    # Shapes
    def _shapes(self):
        """Every shape of the cell but the wells and the Metal3 pins, as (layer, box, net)."""
        p = self._plan()
        pitch = self.pitch
        length, head = p["length"], p["head"]
        contact, enc, end = rule("Cnt.a"), rule("Cnt.c"), rule("M1.c1")
        half_c, half_h = contact / 2, head / 2
        cut, side, cap = rule("V1.a") / 2, rule("V1.c"), rule("V1.c1")
        m2_side, m2_cap = rule("Mn.c"), rule("Mn.c1")
        col, lv = p["columns"], p["levels"]
        n0, n1 = p["nmos"]
        p0, p1 = p["pmos"]
        shapes = []

        def rect(layer, x0, y0, x1, y1, net=None):
            shapes.append((layer, box(x0, y0, x1, y1), net))

        def cont(x, y):
            rect("Cont", x - half_c, y - half_c, x + half_c, y + half_c)

        def contacts(x, first, last):
            """As many contacts as Cnt.b allows, spread evenly from centre first to centre last."""
            count = int((last - first) / (contact + rule("Cnt.b")) + 1e-9) + 1
            for index in range(count):
                cont(x, snap(first + (last - first) * index / max(count - 1, 1)))

        def via1(x, y):
            rect("Via1", x - cut, y - cut, x + cut, y + cut)

        def via2(x, y):
            rect("Via2", x - cut, y - cut, x + cut, y + cut)

        def gate_head(left, y, net, right=None):
            """A poly head beside a gate column, its contact at its centre; returns the contact's centre."""
            x0 = left if right is None else right - head
            rect("GatPoly", x0, y - half_h, x0 + head, y + half_h, net)
            cont(x0 + half_h, y)
            return snap(x0 + half_h)

        # Islands, with contacts: inner nodes at the NMOS top and PMOS bottom, supplies at the far edges
        left, right = p["island"]
        out_n, out_p = p["output"]
        rect("Activ", left, n0, right, n1)
        rect("Activ", left, p0, right, p1)
        inner_n, inner_p = snap(n1 - enc - half_c), snap(p0 + enc + half_c)
        supply_n, supply_p = snap(n0 + enc + half_c), snap(p1 - enc - half_c)
        for name in ("c2", "c0"):
            cont(col[name], inner_n)
            cont(col[name], inner_p)
        cont(col["c1"], supply_n)
        cont(col["c1"], supply_p)
        rect("Metal1", col["c1"] - half_c, 0, col["c1"] + half_c, supply_n + half_c + end, "VSS")
        rect("Metal1", col["c1"] - half_c, supply_p - half_c - end, col["c1"] + half_c, pitch.height, "VDD")

        # Output inverter: both islands reach towards the middle left of the Q column, with contact columns for Q
        # on c4 (from the inner row, to keep M1.b from the rails) and for the supplies on c3
        rect("Activ", left, n1, p["reach"], out_n)
        rect("Activ", left, out_p, p["reach"], p0)
        vss_top, vdd_bottom = snap(out_n - enc - half_c), snap(out_p + enc + half_c)
        contacts(col["c4"], inner_n, vss_top)
        contacts(col["c4"], vdd_bottom, inner_p)
        contacts(col["c3"], supply_n, vss_top)
        contacts(col["c3"], vdd_bottom, supply_p)
        rect("Metal1", col["c3"] - half_c, 0, col["c3"] + half_c, vss_top + half_c + end, "VSS")
        rect("Metal1", col["c3"] - half_c, vdd_bottom - half_c - end, col["c3"] + half_c, pitch.height, "VDD")

        # Gate columns: whole for xn, Q and RBL, split between NMOS and PMOS for the clocks and the precharge
        bottom, top = snap(n0 - rule("Gat.c")), snap(p1 + rule("Gat.c"))
        for name, net in (("g6", "xn"), ("g5", "Q"), ("g3", "RBL")):
            rect("GatPoly", col[name], bottom, col[name] + length, top, net)
        b0, b1 = p["bridge"]
        rect("GatPoly", col["g4"], bottom, col["g4"] + length, lv["T2"] + half_h, "saeb")
        rect("GatPoly", col["g4"], lv["T4"] - half_h, col["g4"] + length, top, "SAE")
        rect("GatPoly", col["g2"], bottom, col["g2"] + length, b1, "SAE")
        rect("GatPoly", col["g2"], lv["T4"] - half_h, col["g2"] + length, top, "saeb")
        rect("GatPoly", col["g1"], bottom, col["g1"] + length, b1, "SAE")
        rect("GatPoly", col["g1"], lv["TH"] - half_h, col["g1"] + length, top, "PCH_N")

        # SAE bridge over the NMOS island's right part, up the inverter PMOS's gate column
        stub = p["strip_gate"]
        strip_left, strip_right = p["strip"]
        s0, s1 = p["strip_y"]
        rect("GatPoly", col["g2"], b0, stub + length, b1, "SAE")
        rect("GatPoly", stub, b0, stub + length, s1 + rule("Gat.c"), "SAE")
        rect("Activ", strip_left, s0, strip_right, s1)
        strip_y = snap((s0 + s1) / 2)
        saeb_x, vdd_x = snap(strip_left + enc + half_c), snap(strip_right - enc - half_c)
        cont(saeb_x, strip_y)
        cont(vdd_x, strip_y)
        rect("Metal1", vdd_x - half_c, strip_y - half_c - end, vdd_x + half_c, pitch.height, "VDD")

        # Q: drain line up the left side, to Q's gate head and the pin's Via1
        q, level = col["c4"], lv["Q"]
        rect("Metal1", q - half_c, inner_n - half_c - end, q + half_c, inner_p + half_c + end, "Q")
        q_head = gate_head(None, level, "Q", right=col["g5"] + length)
        rect("Metal1", q - half_c, level - half_c, q_head + half_c, level + half_c, "Q")
        rect("Metal1", q_head - half_c, level - half_c - end, q_head + half_c, level + half_c + end, "Q")
        pin_x = pitch.grid
        via1(pin_x, level)
        rect("Metal1", pin_x - cut - side, level - cut - cap, pin_x + cut + side, level + cut + cap, "Q")

        # xn: NMOS drain left and up to a Via1 beside the xn gate head; Metal2 up, clear of SAE's, to the PMOS drain
        xn, level = col["c2"], lv["xn"]
        link = snap(col["c3"] + half_c + rule("M1.b"))
        xn_via = snap(link + TRIMS["xn_via"])
        xn_gate = gate_head(col["g6"], level, "xn")
        rect("Metal1", link, inner_n - half_c, xn + half_c + end, inner_n + half_c, "xn")
        rect("Metal1", link, inner_n - half_c, link + contact, level + half_c, "xn")
        rect("Metal1", xn_gate - half_c, level - half_c, xn_via + cut + side, level + half_c, "xn")
        rect("Metal1", xn_gate - half_c, level - half_c - end, xn_gate + half_c, level + half_c + end, "xn")
        via1(xn_via, level)
        rect("Metal1", xn_via - cut - side, level - cut - cap, xn_via + cut + side, level + cut + cap, "xn")
        upper_x = snap(link + side + cut)
        via1(upper_x, inner_p)
        rect("Metal1", upper_x - cut - side, inner_p - cut - cap, upper_x + cut + side, inner_p + cut + cap, "xn")
        rect("Metal1", upper_x - cut - side, inner_p - half_c, xn + half_c + end, inner_p + half_c, "xn")
        jog = snap(lv["T4"] + cut + m2_cap + rule("Mn.b"))
        rect("Metal2", xn_via - cut - m2_side, level - cut - m2_cap, xn_via + cut + m2_side, jog + rule("Mn.a"), "xn")
        rect("Metal2", xn_via - cut - m2_side, jog, upper_x + cut + m2_side, inner_p + cut + m2_cap, "xn")

        # saeb: the NMOS drain straight up to the inverter PMOS's drain, and across at T2 to both saeb gate heads
        drain_x = col["c0"]
        rect("Metal1", min(drain_x, saeb_x) - half_c, inner_n - half_c - end, max(drain_x, saeb_x) + half_c, strip_y + half_c + end, "saeb")
        low_head = gate_head(col["g4"], lv["T2"], "saeb")
        rect("Metal1", low_head - half_c, lv["T2"] - half_c, drain_x, lv["T2"] + half_c, "saeb")
        rect("Metal1", low_head - half_c, lv["T2"] - half_c - end, low_head + half_c, lv["T2"] + half_c + end, "saeb")
        high_head = gate_head(col["g2"], lv["T4"], "saeb")
        rect("Metal1", high_head - half_c, lv["T2"] - half_c, high_head + half_c, lv["T4"] + half_c + end, "saeb")

        # SAE: a head on the bridge and one on the feedback clock's PMOS gate, each with a Via1 and a Via2 to the
        # Metal3 track
        sae_y = pitch.track("EVAL")
        bridge_head = gate_head(None, lv["T1"], "SAE", right=snap(col["c1"] + half_h))
        via1(bridge_head, lv["T1"])
        via2(bridge_head, sae_y)
        rect("Metal1", bridge_head - TRIMS["bridge_pad"], lv["T1"] - cut - side, bridge_head + TRIMS["bridge_pad"], lv["T1"] + cut + side, "SAE")
        rect("Metal2", bridge_head - TRIMS["bridge_m2"], min(lv["T1"], sae_y) - cut - m2_cap, bridge_head + TRIMS["bridge_m2"],
             max(lv["T1"], sae_y) + cut + m2_cap, "SAE")
        clock_head = gate_head(col["g4"], lv["T4"], "SAE")
        clock_via = snap(clock_head + TRIMS["clock_via"])
        via1(clock_via, lv["T4"])
        via2(clock_via, sae_y)
        rect("Metal1", clock_head - half_c, lv["T4"] - cut - cap, clock_via + cut + side + TRIMS["clock_pad"], lv["T4"] + cut + cap, "SAE")
        rect("Metal2", clock_via - cut - m2_side, sae_y - cut - m2_cap, clock_via + cut + m2_side, lv["T4"] + cut + m2_cap, "SAE")

        # RBL: the column line down to its gate head, and a branch over the VDD rail down to the precharge drain
        column = pitch.column_x
        half_line = pitch.column_width / 2
        rbl_head = gate_head(None, lv["T5"], "RBL", right=col["g3"] + length)
        via1(column, lv["T5"])
        rect("Metal1", rbl_head - half_c - TRIMS["rbl_pad"], lv["T5"] - cut - cap, column + cut + side, lv["T5"] + cut + cap, "RBL")
        rect("Metal2", column - half_line, lv["T5"] - cut - m2_cap, column + half_line, pitch.height, "RBL")
        drain = snap(col["c0"] + TRIMS["rbl_drain"])
        via1(drain, inner_p)
        rect("Metal1", col["c0"] - half_c - end, inner_p - cut - side, snap(vdd_x - half_c - rule("M1.b")),
             inner_p + cut + side + TRIMS["rbl_pad_top"], "RBL")
        # Keep the branch Mn.b below the top side, where another cell's column line may end
        branch = snap(pitch.height - rule("Mn.b") - rule("Mn.a") / 2)
        m2 = rule("Mn.a") / 2
        rect("Metal2", column - half_line, branch - m2, drain + m2, branch + m2, "RBL")
        rect("Metal2", drain - m2, inner_p - cut - m2_cap, drain + m2, branch + m2, "RBL")

        # PCH_N: its head below the precharge gate, a Via1 left of it and a Via2 to the Metal3 track
        pch_y = pitch.track("RWL")
        pch_head = gate_head(None, lv["TH"], "PCH_N", right=col["g1"] + length)
        pch_via = snap(pch_head - TRIMS["pch_via"])
        via1(pch_via, lv["TH"])
        via2(pch_via, pch_y)
        rect("Metal1", pch_via - cut - cap, lv["TH"] - half_c - end, pch_head + half_c, lv["TH"] + half_c + end, "PCH_N")
        rect("Metal2", snap(column + half_line + rule("Mn.b")), lv["TH"] - cut - m2_cap, pch_via + cut + TRIMS["pch_m2"],
             pch_y + cut + m2_cap, "PCH_N")
        return shapes

    # Pins and obstructions
    def _q_pin(self):
        p = self._plan()
        x, top = self.pitch.grid, p["levels"]["Q"] + rule("V1.a") / 2 + rule("Mn.c1")
        return box(x - rule("Mn.a") / 2, 0, x + rule("Mn.a") / 2, top)

    def pins(self):
        pins = self.supply_pins()
        pins.append(Pin("RBL", "INOUT", "SIGNAL", "Metal2",
                        [shape for layer, shape, net in self._shapes() if layer == "Metal2" and net == "RBL"]))
        pins.append(Pin("PCH_N", "INPUT", "SIGNAL", "Metal3", [self.row_line("RWL")]))
        pins.append(Pin("SAE", "INPUT", "SIGNAL", "Metal3", [self.row_line("EVAL")]))
        pins.append(Pin("Q", "OUTPUT", "SIGNAL", "Metal2", [self._q_pin()]))
        return pins

    def obstructions(self):
        inner = [("Metal1", box(0, self.pitch.rail_width / 2, self.width, self.pitch.height - self.pitch.rail_width / 2))]
        inner += [("Metal2", shape) for layer, shape, net in self._shapes() if layer == "Metal2" and net != "RBL"]
        return inner

