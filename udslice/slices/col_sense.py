# col_sense slice

import math

from ..errors import UdsliceError
from ..geometry import box, snap
from ..netlist import Mos, Subckt
from ..rules import rule
from .base import Pin, Slice

# Sizing table in um, read by both the netlist and the drawing
SIZES = {"nmos": 0.40, "pmos": 0.50, "inverter_pmos": 0.30, "pass_pmos": 0.30, "loop_nmos": 0.30, "loop_pmos": 0.24,
         "output_nmos": 0.94, "output_pmos": 1.20, "length": 0.13}

# Offsets in um above the lowest head level, for the RBL head and the Q pin's Via1. The RBL head keeps Mn.b between
# its Metal2 and that of the input clock's NMOS head below it, and Gat.b from the clock's PMOS head above it. The Q
# via keeps M1.b from the pad of q2's head below it and from the VDD line of the PMOS reach above it. The kit's DRC
# holds them.
LEVELS = {"rbl": 0.89, "Q": 1.08}

# Offset of the Via1 and Via2 beside each jogged head, so that its pad keeps M1.b from saeb's line on its left and
# half of M1.b from the slice's side, where a mirrored copy of the slice may abut
TRIMS = {"jog_via": 0.095}


class ColSense(Slice):
    name = "udslice_col_sense"
    units = 8
    lef_class = "CORE"

    # Q follows RBL while SAE is high and holds while SAE is low; PCH_N pulls RBL up to VDD while low
    latch = {"Q": {"enable": "SAE", "data": "RBL", "complement": "q2"}}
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
            # Transmission gate from q2 back to xn while SAE is low
            Mos("NT", "nmos", "xn", "saeb", "q2", "VSS", n, length),
            Mos("PT", "pmos", "xn", "SAE", "q2", "VDD", SIZES["pass_pmos"], length),
            # Loop inverters, xn to qi and qi to q2
            Mos("NL", "nmos", "qi", "xn", "VSS", "VSS", SIZES["loop_nmos"], length),
            Mos("PL", "pmos", "qi", "xn", "VDD", "VDD", SIZES["loop_pmos"], length),
            Mos("NB", "nmos", "q2", "qi", "VSS", "VSS", n, length),
            Mos("PB", "pmos", "q2", "qi", "VDD", "VDD", p, length),
            # Output inverter
            Mos("NO", "nmos", "Q", "q2", "VSS", "VSS", SIZES["output_nmos"], length),
            Mos("PO", "pmos", "Q", "q2", "VDD", "VDD", SIZES["output_pmos"], length),
            # Precharge of RBL while PCH_N is low
            Mos("PP", "pmos", "RBL", "PCH_N", "VDD", "VDD", p, length),
        ]
        return Subckt(self.name, ["VDD", "VSS", "VDDQ", "RBL", "PCH_N", "SAE", "Q"], devices)

    # Floor plan
    def _plan(self):
        """Every coordinate of the drawing, from the rule table and the pitch, as one table.

        One NMOS and one PMOS island hold six gate columns each, from the left: q2 (output inverter), qi, the pass
        clock, RBL, the input clock, and the end column, which is SAE (NI) in the NMOS island and PCH_N (PP) in the
        PMOS island. Left of the qi column both islands reach towards the middle for the output inverter. PI stands in
        a strip below the pass column's PMOS part, and NL and PL stand on the end column between the islands.
        """
        pitch = self.pitch
        length, contact, enc = SIZES["length"], rule("Cnt.a"), rule("Cnt.c")
        to_gate, space, head = rule("Cnt.f"), rule("Gat.b"), contact + 2 * rule("Cnt.d")
        to_activ, half_c = rule("Gat.d"), contact / 2
        plan = {"length": length, "head": head}

        # Place the columns from the left, the PMOS island pSD.c inside the slice
        x = snap(max(rule("pSD.c"), rule("Act.b") / 2))
        col = {"q": snap(x + enc + half_c)}
        col["out"] = snap(col["q"] + half_c + to_gate)
        col["supply_left"] = snap(col["out"] + length + to_gate + half_c)
        # Keep the back column Gat.d clear of the output inverter's wider Activ
        col["back"] = snap(col["supply_left"] + half_c + max(to_gate, enc + rule("Gat.d")))
        col["q2"] = snap(col["back"] + length + to_gate + half_c)
        # Set the pass column by the source contact of PI's strip, which keeps Gat.d from the back column
        strip_left = snap(col["back"] + length + to_activ)
        col["source"] = snap(strip_left + enc + half_c)
        col["pass"] = snap(max(col["q2"], col["source"]) + half_c + to_gate)
        col["xn"] = snap(col["pass"] + length + to_gate + half_c)
        strip_right = snap(col["xn"] + half_c + enc)
        col["rbl"] = snap(max(col["xn"] + half_c + to_gate, strip_right + to_activ))
        col["clock"] = snap(col["rbl"] + length + space)
        col["supply_right"] = snap(col["clock"] + length + to_gate + half_c)
        # Set the end column by the ties of the loop's sources, which keep Gat.d from the clock's heads and Act.c
        # beyond the end column
        tie_left = snap(col["clock"] + head + to_activ)
        col["end"] = snap(max(col["supply_right"] + half_c + to_gate, tie_left + rule("Act.c")))
        col["drain"] = snap(col["end"] + length + to_gate + half_c)
        # Widen the loop's drain for its contact Gat.d clear of the end column
        pad_left = snap(col["end"] + length + to_activ)
        col["loop"] = snap(pad_left + enc + half_c)
        col["jog"] = snap(col["end"] + length + space)
        loop_right = snap(col["loop"] + half_c + enc)
        if loop_right > self.width - rule("pSD.c") + 1e-9 or col["end"] + length > self.width - rule("pSD.i") + 1e-9 \
                or col["jog"] + head > self.width + 1e-9:
            raise UdsliceError(f"{self.name}: {self.units} grid units are too narrow for its columns")
        plan.update(columns=col, island=(x, snap(col["drain"] + half_c + enc)))

        # Place the device rows, the NMOS contacts M1.e above the VSS rail and the PMOS island up to the well's top
        rail_top = pitch.rail_width / 2
        nmos_top = snap(rail_top + rule("M1.e") + rule("M1.c1") + contact + enc)
        pmos_top = pitch.well_top
        plan["nmos"] = (snap(nmos_top - SIZES["nmos"]), nmos_top)
        plan["pmos"] = (snap(pmos_top - SIZES["pmos"]), pmos_top)
        plan["output"] = (snap(plan["nmos"][0] + SIZES["output_nmos"]), snap(pmos_top - SIZES["output_pmos"]))
        plan["reach"] = snap(col["supply_left"] + half_c + enc)
        # The NMOS island may reach under the VSS rail, but keeps Act.b from its mirror image in the row below
        if plan["nmos"][0] < rule("Act.b") / 2 - 1e-9 or plan["nmos"][1] > pitch.nmos_top + 1e-9 \
                or plan["pmos"][0] < pitch.pmos_bottom - 1e-9:
            raise UdsliceError(f"{self.name}: a device row leaves its band")
        if plan["output"][0] > pitch.nmos_top + 1e-9 or plan["output"][1] < pitch.pmos_bottom - 1e-9:
            raise UdsliceError(f"{self.name}: the output inverter leaves its band")
        if plan["output"][0] < nmos_top - 1e-9 or plan["output"][1] > plan["pmos"][0] + 1e-9:
            raise UdsliceError(f"{self.name}: the output inverter is narrower than the other devices")

        # Place the strips, PI and PL at the bottom of the PMOS band and NL at the top of the NMOS band. Each strip
        # holds its contacts at its own width, but for PL, whose drain widens for its contact.
        bottom, wide = pitch.pmos_bottom, contact + 2 * enc
        plan["strip"] = (strip_left, strip_right, bottom, snap(bottom + SIZES["inverter_pmos"]))
        plan["loop"] = (tie_left, snap(col["end"] - to_activ), pad_left, loop_right)
        plan["loop_n"] = (snap(pitch.nmos_top - SIZES["loop_nmos"]), pitch.nmos_top)
        plan["loop_p"] = (bottom, snap(bottom + SIZES["loop_pmos"]), snap(bottom + wide))
        plan["pass"] = snap(plan["pmos"][0] + SIZES["pass_pmos"])
        if min(SIZES["inverter_pmos"], SIZES["loop_nmos"]) < wide - 1e-9:
            raise UdsliceError(f"{self.name}: a strip is too narrow for its contacts")
        if SIZES["pass_pmos"] > SIZES["pmos"] + 1e-9:
            raise UdsliceError(f"{self.name}: PT is wider than the PMOS island")

        # Stack the head levels. The lowest and highest keep Cnt.e from the rows, the input clock's NMOS head keeps
        # M1.b above saeb's line, q2's head above the VSS line of the NMOS reach, and PT's head above q2's pad.
        pad, end, metal = half_c + rule("M1.c1"), rule("M1.c1"), rule("M1.b")
        cut, side = rule("V1.a") / 2, rule("V1.c")
        low = snap(nmos_top + rule("Cnt.e") + half_c)
        high = snap(plan["pmos"][0] - rule("Cnt.e") - half_c)
        strip_y = snap(bottom + wide / 2)
        line_n = plan["output"][0] - enc + end
        q2 = snap(line_n + metal + pad)
        sae = snap(q2 + cut + side + metal + pad)
        levels = {"low": low, "clock": snap(low + half_c + metal + cut + side), "q2": q2, "sae": sae,
                  "xn": snap((plan["loop_n"][1] + bottom) / 2), "strip": strip_y,
                  "qi": snap(plan["strip"][3] + rule("Cnt.e") + half_c), "high": high}
        levels.update({name: snap(low + offset) for name, offset in LEVELS.items()})
        if sae > min(bottom - rule("Cnt.e") - half_c, strip_y - half_c - metal - pad) + 1e-9 \
                or levels["Q"] - cut - rule("V1.c1") < q2 + pad + metal - 1e-9:
            raise UdsliceError(f"{self.name}: the output heads do not fit below the inverter's PMOS strip")
        plan["levels"] = levels

        # Place the straps of the jogged heads, NI's Gat.d above the NMOS island and PP's at the top of its head,
        # which lies Gat.d below the PMOS island. The loop's gate stops Gat.b below PP's strap.
        plan["straps"] = (snap(nmos_top + to_activ), snap(high + head / 2 - length))
        if plan["loop_p"][1] + rule("Gat.c") + space > plan["straps"][1] + 1e-9:
            raise UdsliceError(f"{self.name}: the loop's PMOS leaves no room for the precharge head")
        return plan

    # Shapes
    def _shapes(self):
        """Every shape of the cell but the wells and the Metal3 pins, as (layer, box, net)."""
        p = self._plan()
        pitch = self.pitch
        length, head = p["length"], p["head"]
        contact, enc, end, metal = rule("Cnt.a"), rule("Cnt.c"), rule("M1.c1"), rule("M1.b")
        half_c, half_h = contact / 2, head / 2
        cut, side, cap = rule("V1.a") / 2, rule("V1.c"), rule("V1.c1")
        m2_side, m2_cap, m2_width, m2_space = rule("Mn.c"), rule("Mn.c1"), rule("Mn.a"), rule("Mn.b")
        col, lv = p["columns"], p["levels"]
        n0, n1 = p["nmos"]
        p0, p1 = p["pmos"]
        shapes = []

        def rect(layer, x0, y0, x1, y1, net=None):
            shapes.append((layer, box(x0, y0, x1, y1), net))

        def filled(layer, x0, y0, x1, y1, net, grow, credit=0.0):
            """A pad grown on one side until it, with credit from the shapes it joins, meets the area rule."""
            need = rule("M1.d" if layer == "Metal1" else "Mn.d") - credit
            if grow in ("left", "right"):
                reach = snap(math.ceil(need / (y1 - y0) / 0.005 - 1e-6) * 0.005)
                x0, x1 = (min(x0, x1 - reach), x1) if grow == "left" else (x0, max(x1, x0 + reach))
            else:
                reach = snap(math.ceil(need / (x1 - x0) / 0.005 - 1e-6) * 0.005)
                y0, y1 = (min(y0, y1 - reach), y1) if grow == "down" else (y0, max(y1, y0 + reach))
            rect(layer, x0, y0, x1, y1, net)

        def cont(x, y):
            rect("Cont", x - half_c, y - half_c, x + half_c, y + half_c)

        def contacts(x, first, last):
            """As many contacts as Cnt.b allows, spread evenly from centre first to centre last."""
            count = int((last - first) / (contact + rule("Cnt.b")) + 1e-9) + 1
            for index in range(count):
                cont(x, snap(first + (last - first) * index / max(count - 1, 1)))

        def pad_x(x, y, net):
            """Metal1 on a contact with its endcaps left and right."""
            rect("Metal1", x - half_c - end, y - half_c, x + half_c + end, y + half_c, net)

        def pad_y(x, y, net):
            rect("Metal1", x - half_c, y - half_c - end, x + half_c, y + half_c + end, net)

        def via1(x, y):
            rect("Via1", x - cut, y - cut, x + cut, y + cut)

        def via2(x, y):
            rect("Via2", x - cut, y - cut, x + cut, y + cut)

        def gate_head(x0, x1, y, net, x=None):
            """A poly head from x0 to x1 beside a gate column, its contact at x (its centre by default)."""
            rect("GatPoly", x0, y - half_h, x1, y + half_h, net)
            x = snap((x0 + x1) / 2) if x is None else x
            cont(x, y)
            return x

        # Draw the islands, with PT's notch and the contacts of the inner nodes and supplies
        left, right = p["island"]
        out_n, out_p = p["output"]
        rect("Activ", left, n0, right, n1)
        notch = (snap(col["pass"] - rule("Gat.d")), snap(col["pass"] + length + rule("Gat.d")))
        rect("Activ", left, p0, notch[0], p1)
        rect("Activ", notch[0], p0, notch[1], p["pass"])
        rect("Activ", notch[1], p0, right, p1)
        inner_n, inner_p = snap(n1 - enc - half_c), snap(p0 + enc + half_c)
        supply_n, supply_p = snap(n0 + enc + half_c), snap(p1 - enc - half_c)
        for name in ("q2", "xn", "drain"):
            cont(col[name], inner_n)
            cont(col[name], inner_p)
        cont(col["supply_right"], supply_n)
        cont(col["supply_right"], supply_p)
        rect("Metal1", col["supply_right"] - half_c, 0, col["supply_right"] + half_c, supply_n + half_c + end, "VSS")
        rect("Metal1", col["supply_right"] - half_c, supply_p - half_c - end, col["supply_right"] + half_c, pitch.height,
             "VDD")

        # Reach out for the output inverter
        rect("Activ", left, n1, p["reach"], out_n)
        rect("Activ", left, out_p, p["reach"], p0)
        vss_top, vdd_bottom = snap(out_n - enc - half_c), snap(out_p + enc + half_c)
        contacts(col["q"], inner_n, vss_top)
        contacts(col["q"], vdd_bottom, inner_p)
        contacts(col["supply_left"], supply_n, vss_top)
        contacts(col["supply_left"], vdd_bottom, supply_p)
        strip_y = lv["strip"]
        rect("Metal1", col["q"] - half_c, inner_n - half_c - end, col["q"] + half_c, inner_p + half_c + end, "Q")
        rect("Metal1", col["supply_left"] - half_c, 0, col["supply_left"] + half_c, vss_top + half_c + end, "VSS")
        rect("Metal1", col["supply_left"] - half_c, min(vdd_bottom - half_c - end, strip_y - half_c),
             col["supply_left"] + half_c, pitch.height, "VDD")

        # Draw the strips and the loop's ties
        strip_left, strip_right, s0, s1 = p["strip"]
        tie_left, tie_right, pad_left, loop_right = p["loop"]
        (l0, l1), (k0, k1, k2) = p["loop_n"], p["loop_p"]
        rect("Activ", strip_left, s0, strip_right, s1)
        rect("Activ", tie_left, l0, loop_right, l1)
        rect("Activ", tie_left, n1, tie_right, l0)
        rect("Activ", tie_left, k0, loop_right, k1)
        rect("Activ", pad_left, k1, loop_right, k2)
        rect("Activ", tie_left, k1, tie_right, p0)
        loop_y = snap((l0 + l1) / 2)
        cont(col["source"], strip_y)
        cont(col["xn"], strip_y)
        cont(col["loop"], strip_y)
        cont(col["loop"], loop_y)
        rect("Metal1", col["supply_left"] - half_c, strip_y - half_c, col["source"] + half_c + end, strip_y + half_c, "VDD")

        # Draw the gate columns
        bottom, top = snap(n0 - rule("Gat.c")), snap(p1 + rule("Gat.c"))
        low_strap, high_strap = p["straps"]
        for name, net in (("out", "q2"), ("back", "qi"), ("rbl", "RBL")):
            rect("GatPoly", col[name], bottom, col[name] + length, top, net)
        rect("GatPoly", col["pass"], bottom, col["pass"] + length, lv["low"] + half_h, "saeb")
        rect("GatPoly", col["pass"], lv["sae"] - half_h, col["pass"] + length, top, "SAE")
        rect("GatPoly", col["clock"], bottom, col["clock"] + length, lv["clock"] + half_h, "SAE")
        rect("GatPoly", col["clock"], strip_y - half_h, col["clock"] + length, top, "saeb")
        rect("GatPoly", col["end"], bottom, col["end"] + length, low_strap + length, "SAE")
        rect("GatPoly", col["end"], snap(l0 - rule("Gat.c")), col["end"] + length, snap(k1 + rule("Gat.c")), "xn")
        rect("GatPoly", col["end"], high_strap, col["end"] + length, top, "PCH_N")

        # Draw the heads. NI's and PP's stand right of the end column, Gat.b clear of the loop's gate, on straps.
        jog = col["jog"]
        rect("GatPoly", col["end"], low_strap, jog, low_strap + length, "SAE")
        rect("GatPoly", col["end"], high_strap, jog, high_strap + length, "PCH_N")
        out_head = gate_head(col["out"], col["out"] + head, lv["q2"], "q2")
        qi_x = snap(col["supply_left"] + half_c + metal + end + half_c)
        gate_head(col["back"], qi_x + half_h, lv["qi"], "qi", x=qi_x)
        nt_x = snap(col["q2"] + half_c + metal + end + half_c)
        gate_head(col["pass"], nt_x + half_h, lv["low"], "saeb", x=nt_x)
        sae_head = gate_head(col["pass"] + length - head, col["pass"] + length, lv["sae"], "SAE")
        rbl_head = gate_head(col["rbl"], col["rbl"] + head, lv["rbl"], "RBL")
        nie_head = gate_head(col["clock"], col["clock"] + head, lv["clock"], "SAE")
        pie_head = gate_head(col["clock"], col["clock"] + head, strip_y, "saeb")
        xn_head = gate_head(col["end"] + length - head, col["end"] + length, lv["xn"], "xn")
        ni_head = gate_head(jog, jog + head, lv["low"], "SAE")
        pch_head = gate_head(jog, jog + head, lv["high"], "PCH_N")

        # Route Q to its pin
        level, pin_x = lv["Q"], pitch.grid
        via1(pin_x, level)
        rect("Metal1", col["q"] - half_c, level - half_c, pin_x + cut + side, level + half_c, "Q")
        rect("Metal1", pin_x - cut - side, level - cut - cap, pin_x + cut + side, level + cut + cap, "Q")

        # Route q2 from the NMOS drain to its head, and on Metal2 over the top of SAE's to the PMOS drain
        q2, level = col["q2"], lv["q2"]
        sae_x = snap(col["xn"] - m2_width - m2_space)
        riser = snap(sae_x - m2_width - m2_space)
        rect("Metal1", q2 - half_c, inner_n - half_c - end, q2 + half_c, level + cut + side, "q2")
        rect("Metal1", out_head - half_c, level - cut - side, q2 + half_c, level + cut + side, "q2")
        pad_y(out_head, level, "q2")
        via1(riser, level)
        rect("Metal1", riser - cut - cap, level - cut - side, riser + cut + cap, level + cut + side, "q2")
        over = snap(lv["sae"] + cut + m2_cap + m2_space + m2_width / 2)
        rect("Metal2", riser - m2_width / 2, level - cut - m2_cap, riser + m2_width / 2, over + m2_width / 2, "q2")
        rect("Metal2", riser - m2_width / 2, over - m2_width / 2, q2 + m2_width / 2, over + m2_width / 2, "q2")
        rect("Metal2", q2 - m2_width / 2, over - m2_width / 2, q2 + m2_width / 2, inner_p + cut + m2_cap, "q2")
        via1(q2, inner_p)
        filled("Metal1", q2 - cut - side, inner_p - cut - cap, q2 + cut + side, inner_p + cut + cap, "q2", "right")

        # Drop SAE from the EVAL track to PT's, NIE's and NI's heads
        eval_y = pitch.track("EVAL")
        level = lv["sae"]
        via1(sae_x, level)
        via2(sae_x, eval_y)
        rect("Metal1", q2 - half_c, level - half_c - end, sae_head + half_c, level + half_c + end, "SAE")
        rect("Metal2", sae_x - m2_width / 2, eval_y - cut - m2_cap, sae_x + m2_width / 2, level + cut + m2_cap, "SAE")
        level = lv["clock"]
        via1(nie_head, level)
        via2(nie_head, eval_y)
        pad_x(nie_head, level, "SAE")
        filled("Metal1", nie_head - cut - cap, level - cut - side, nie_head + cut + cap, level + cut + side, "SAE", "left")
        filled("Metal2", nie_head - cut - m2_side, eval_y - cut - m2_cap, nie_head + cut + m2_side, level + cut + m2_cap,
               "SAE", "down")
        jog_via = snap(ni_head + TRIMS["jog_via"])
        via1(jog_via, eval_y)
        via2(jog_via, eval_y)
        pad_x(ni_head, eval_y, "SAE")
        filled("Metal1", jog_via - cut - cap, eval_y - cut - side, jog_via + cut + cap, eval_y + cut + side, "SAE", "up",
               credit=(jog_via - cut - ni_head + half_c) * contact)
        filled("Metal2", jog_via - cut - m2_side, eval_y - cut - m2_cap, jog_via + cut + m2_side, eval_y + cut + m2_cap,
               "SAE", "up")

        # Route saeb from NT's head to NI's drain, PI's drain and PIE's head
        level, saeb_x = lv["low"], snap(col["supply_right"] + half_c + metal + half_c)
        rect("Metal1", nt_x - half_c - end, level - half_c, saeb_x + half_c, level + half_c, "saeb")
        rect("Metal1", saeb_x - half_c, inner_n - half_c, saeb_x + half_c, level + half_c, "saeb")
        rect("Metal1", saeb_x - half_c, inner_n - half_c, col["drain"] + half_c + end, inner_n + half_c, "saeb")
        rect("Metal1", col["xn"] - half_c, level - half_c, col["xn"] + half_c, strip_y + half_c, "saeb")
        rect("Metal1", col["xn"] - half_c - end, strip_y - half_c, pie_head + half_c + end, strip_y + half_c, "saeb")

        # Route xn between its drains on Metal2, and along the unused PRE_N track to the loop's head
        xn, pre_y = col["xn"], pitch.track("PRE_N")
        xn_top = snap(lv["qi"] + half_c + metal + side + cut)
        via1(xn, inner_n)
        via2(xn, pre_y)
        via1(xn, xn_top)
        clear = snap(pitch.rail_width / 2 + rule("M1.e"))
        filled("Metal1", xn - cut - cap, clear, xn + cut + cap, lv["low"] - half_c - metal, "xn", "right")
        filled("Metal1", xn - cut - cap, xn_top - cut - side, xn + cut + cap, inner_p + half_c, "xn", "right")
        pad_x(xn, inner_p, "xn")
        rect("Metal2", xn - m2_width / 2, pre_y - cut - m2_cap, xn + m2_width / 2, xn_top + cut + m2_side, "xn")
        rect("Metal2", xn - cut - m2_cap, xn_top - cut - m2_side, xn + cut + m2_cap, xn_top + cut + m2_side, "xn")
        rect("Metal3", xn - cut - m2_cap, pre_y - pitch.row_width / 2, xn_head + cut + m2_cap, pre_y + pitch.row_width / 2,
             "xn")
        via2(xn_head, pre_y)
        via1(xn_head, lv["xn"])
        rect("Metal2", xn_head - m2_width / 2, pre_y - cut - m2_cap, xn_head + m2_width / 2, lv["xn"] + cut + m2_cap, "xn")
        filled("Metal1", xn_head - cut - side, lv["xn"] - cut - cap, xn_head + cut + side, lv["xn"] + cut + cap, "xn",
               "left")

        # Branch RBL over the VDD rail to PP's drain and down to its head
        column, half_line = pitch.column_x, pitch.column_width / 2
        branch = snap(pitch.height - m2_space - m2_width)
        drain_via = snap(col["supply_right"] + half_c + metal + cap + cut)
        rbl_x = snap(xn + cut + m2_cap + m2_space + m2_width / 2)
        rect("Metal2", column - half_line, branch, column + half_line, pitch.height, "RBL")
        rect("Metal2", column - half_line, branch, drain_via + m2_width / 2, branch + m2_width, "RBL")
        rect("Metal2", drain_via - m2_width / 2, inner_p - cut - m2_cap, drain_via + m2_width / 2, branch + m2_width, "RBL")
        via1(drain_via, inner_p)
        pad_x(col["drain"], inner_p, "RBL")
        filled("Metal1", drain_via - cut - cap, inner_p - cut - side, drain_via + cut + cap, inner_p + cut + side, "RBL",
               "up", credit=(col["drain"] + half_c + end - drain_via - cut - cap) * contact)
        rect("Metal2", rbl_x - m2_width / 2, lv["rbl"] - cut - m2_cap, rbl_x + m2_width / 2, branch + m2_width, "RBL")
        via1(rbl_x, lv["rbl"])
        filled("Metal1", rbl_x - cut - cap, lv["rbl"] - half_c - end, rbl_x + cut + cap, lv["rbl"] + half_c + end, "RBL",
               "right")
        pad_y(rbl_head, lv["rbl"], "RBL")

        # Route qi above PI's strip to the loop's drains
        level, turn = lv["qi"], snap(pch_head - half_c - end - metal - half_c)
        rect("Metal1", qi_x - half_c - end, level - half_c, turn + half_c, level + half_c, "qi")
        rect("Metal1", turn - half_c, strip_y - half_c, turn + half_c, level + half_c, "qi")
        rect("Metal1", turn - half_c, strip_y - half_c, col["loop"] + half_c + end, strip_y + half_c, "qi")
        rect("Metal1", col["loop"] - half_c, loop_y - half_c - end, col["loop"] + half_c, strip_y + half_c, "qi")

        # Lift PCH_N to the RWL track
        pch_y = pitch.track("RWL")
        via1(jog_via, lv["high"])
        via2(jog_via, pch_y)
        pad_x(pch_head, lv["high"], "PCH_N")
        filled("Metal1", jog_via - cut - cap, lv["high"] - cut - side, jog_via + cut + cap, lv["high"] + cut + side,
               "PCH_N", "down", credit=(jog_via - cut - pch_head + half_c) * contact)
        filled("Metal2", snap(drain_via + m2_width / 2 + m2_space), lv["high"] - cut - m2_cap, jog_via + cut + m2_side,
               pch_y + cut + m2_cap, "PCH_N", "down")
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
        inner += [(layer, shape) for layer, shape, net in self._shapes() if layer in ("Metal2", "Metal3") and net != "RBL"]
        return inner
