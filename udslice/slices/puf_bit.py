# puf_bit slice

from ..errors import UdsliceError
from ..geometry import box, snap
from ..netlist import Mos, Subckt
from ..rules import rule
from .base import Pin, Slice

# Sizing table in um, read by both the netlist and the drawing. inverter_q drives Q (its gates are on QB),
# inverter_qb drives QB; the read stack's gate is on Q and the dummy stack's on QB.
SIZES = {
    "inverter_q": {"nmos": 0.30, "pmos": 0.30},
    "inverter_qb": {"nmos": 0.30, "pmos": 0.30},
    "precharge": 0.30,
    "foot": 0.30,
    "read": 0.30,
    "length": 0.13,
}

# The left half holds Q's inverter and the dummy stack; the right half is its mirror image with these nets
MIRRORED = {"q": "qb", "qb": "q", "d1": "r1", "r1": "d1", "X": "RBL"}


class PufBit(Slice):
    name = "udslice_puf_bit"
    units = 8
    lef_class = "CORE"
    idle = {"PRE_N": 1, "EVAL": 0, "RWL": 0}
    held = {"RBL": 1}
    input_supplies = {"PRE_N": "VDDQ"}

    # Netlist description
    def netlist(self):
        length = SIZES["length"]
        left, right = SIZES["inverter_q"], SIZES["inverter_qb"]
        devices = [
            # Cross-coupled latch on VDDQ, bodies on VDD
            Mos("P1", "pmos", "q", "qb", "VDDQ", "VDD", left["pmos"], length),
            Mos("N1", "nmos", "q", "qb", "f", "VSS", left["nmos"], length),
            Mos("P2", "pmos", "qb", "q", "VDDQ", "VDD", right["pmos"], length),
            Mos("N2", "nmos", "qb", "q", "f", "VSS", right["nmos"], length),
            # Precharge of both nodes while PRE_N is low, and one foot switch under both latch NMOS
            Mos("PQ", "pmos", "q", "PRE_N", "VDDQ", "VDD", SIZES["precharge"], length),
            Mos("PQB", "pmos", "qb", "PRE_N", "VDDQ", "VDD", SIZES["precharge"], length),
            Mos("F", "nmos", "f", "EVAL", "VSS", "VSS", SIZES["foot"], length),
            # Read port: RBL falls while RWL is high and Q is 1
            Mos("R1", "nmos", "RBL", "RWL", "r1", "VSS", SIZES["read"], length),
            Mos("R2", "nmos", "r1", "q", "VSS", "VSS", SIZES["read"], length),
            # Matched dummy read stack on QB, its drain tied off to VSS
            Mos("D1", "nmos", "VSS", "RWL", "d1", "VSS", SIZES["read"], length),
            Mos("D2", "nmos", "d1", "qb", "VSS", "VSS", SIZES["read"], length),
        ]
        return Subckt(self.name, ["VDD", "VSS", "VDDQ", "PRE_N", "EVAL", "RWL", "RBL"], devices)

    # Floor plan
    def _plan(self):
        """Every coordinate of the drawing, from the rule table and the pitch, as one table."""
        pitch = self.pitch
        length = SIZES["length"]
        contact, to_gate, in_activ, end = rule("Cnt.a"), rule("Cnt.f"), rule("Cnt.c"), rule("M1.c1")
        head = contact + 2 * rule("Cnt.d")
        pad, pad_end = rule("V1.a") / 2 + rule("V1.c"), rule("V1.a") / 2 + rule("V1.c1")
        axis = self.width / 2
        plan = {"axis": axis, "length": length, "head": head}
        if abs(axis - pitch.column_x) > 1e-9:
            raise UdsliceError(f"{self.name}: the column line at x = {pitch.column_x:g} um is off the centre line at x = {axis:g} um")

        # Gate columns of the left half. The foot is one device on the centre line with a horizontal gate; the EVAL
        # head sits Gat.d beside its Activ and Gat.b beside the latch gate.
        plan["eval_x"] = snap(axis - SIZES["foot"] / 2 - rule("Gat.d") - head / 2)
        plan["latch"] = snap(plan["eval_x"] - head / 2 - rule("Gat.b") - length)
        plan["q_column"] = snap(plan["latch"] - to_gate - contact / 2)
        plan["dummy_word"] = snap(plan["latch"] - rule("Gat.b") - length)
        plan["x_column"] = snap(plan["dummy_word"] - to_gate - contact / 2)
        plan["precharge"] = snap(plan["q_column"] - contact / 2 - to_gate - length)
        plan["vddq_column"] = snap(plan["precharge"] - to_gate - contact / 2)
        if plan["vddq_column"] - contact / 2 - in_activ < rule("Act.b") / 2 - 1e-9:
            raise UdsliceError(f"{self.name}: {self.units} grid units are too narrow for its columns")

        # Metal2 jumpers: EVAL Mn.b clear of RBL, RWL one Via1 landing and M1.b clear of EVAL's, the rest at Metal2 pitch
        m2_pitch = rule("Mn.a") + rule("Mn.b")
        eval_x = snap(pitch.column_x - pitch.column_width / 2 - rule("Mn.b") - rule("Mn.a") / 2)
        rwl_x = snap(eval_x - pad - rule("M1.b") - pad_end - 0.02)
        plan["jumpers"] = {"EVAL": eval_x, "RWL": rwl_x, "VDDQ": snap(rwl_x - m2_pitch), "PRE_N": snap(rwl_x - 2 * m2_pitch)}
        if plan["jumpers"]["PRE_N"] - rule("Mn.a") / 2 < rule("Mn.b") / 2 - 1e-9:
            raise UdsliceError(f"{self.name}: the Metal2 jumpers do not fit beside RBL")

        # Read row: the Metal1 bars of X and RBL at its contacts keep M1.e from the wide VSS rail
        rail_top = pitch.rail_width / 2
        plan["read_y"] = snap(max(rule("Gat.b") / 2 + rule("Gat.c"), rail_top + rule("M1.e") - in_activ))
        plan["read_contact"] = snap(plan["read_y"] + in_activ + contact / 2)
        bar_top = plan["read_contact"] + contact / 2
        read_top = plan["read_y"] + SIZES["read"]

        # RBL's Via1 M1.b right of the centre VSS line and M1.e above the rail
        plan["rbl_via"] = (snap(axis + contact / 2 + rule("M1.b") + pad_end), snap(rail_top + rule("M1.e") + pad))
        rbl_top = plan["rbl_via"][1] + pad

        # Heads between the NMOS rows: RWL's M1.b above the bars, EVAL's M1.b above RBL's landing, both Gat.d
        # and Cnt.e from the read row; EVAL's Via1 sits above its head
        plan["word_head"] = snap(max(bar_top + rule("M1.b") + contact / 2, read_top + rule("Gat.d") + head / 2,
                                     read_top + rule("Cnt.e") + contact / 2))
        plan["word_via"] = plan["word_head"]
        plan["eval_head"] = snap(rbl_top + rule("M1.b") + contact / 2)
        plan["eval_via"] = snap(rbl_top + rule("M1.b") + pad_end)

        # Latch row: Cnt.e and Gat.d above the EVAL head, and its Q contact M1.b above the RWL landing
        plan["latch_y"] = snap(max(plan["eval_head"] + contact / 2 + rule("Cnt.e"), plan["eval_head"] + head / 2 + rule("Gat.d"),
                                   plan["word_via"] + pad + rule("M1.b") - in_activ))
        latch_width = max(SIZES["inverter_q"]["nmos"], SIZES["inverter_qb"]["nmos"])
        if plan["latch_y"] + latch_width > pitch.nmos_top + 1e-9:
            raise UdsliceError(f"{self.name}: the latch row reaches above y = {pitch.nmos_top:g} um")

        # Crossing of Q and QB: each node runs on the upper bar over its own half and on the lower bar over the
        # other half, and they change places once on the centre line, Q in Metal1 and QB in a poly jumper. The lower
        # bar's heads keep Gat.d and Cnt.e from the latch row; the jumper's upper head clears the lower heads by Gat.b.
        latch_top = plan["latch_y"] + latch_width
        plan["twist"] = snap(contact / 2 + rule("M1.b") + contact / 2)
        plan["bar_low"] = snap(max(latch_top + rule("Gat.d") + head / 2, latch_top + rule("Cnt.e") + contact / 2))
        plan["bar_high"] = snap(plan["bar_low"] + head + rule("Gat.b"))
        plan["jumper_y"] = snap(plan["bar_high"] - head / 2 + length / 2)

        # PMOS row Cnt.e above the upper head; PRE_N's landing M1.b below the PMOS contacts; the VDDQ bar above them,
        # M1.e clear of the VDD rail
        plan["pmos_y"] = snap(max(plan["bar_high"] + contact / 2 + rule("Cnt.e"), pitch.pmos_bottom))
        plan["precharge_head"] = snap(plan["pmos_y"] + in_activ - rule("M1.b") - pad_end)
        pmos_top = plan["pmos_y"] + in_activ + contact + end
        plan["vddq_bar"] = snap(pmos_top + rule("M1.b") + pad)
        if plan["vddq_bar"] + pad + rule("M1.e") > pitch.height - pitch.rail_width / 2 + 1e-9:
            raise UdsliceError(f"{self.name}: the VDDQ bar does not clear the VDD rail")
        pmos_width = max(SIZES["precharge"], SIZES["inverter_q"]["pmos"], SIZES["inverter_qb"]["pmos"])
        if plan["pmos_y"] + pmos_width > pitch.well_top + 1e-9:
            raise UdsliceError(f"{self.name}: the PMOS row reaches above y = {pitch.well_top:g} um")
        return plan

    # Pins and obstructions
    def _column_line(self):
        x = self.pitch.column_x
        return box(x - self.pitch.column_width / 2, 0, x + self.pitch.column_width / 2, self.pitch.height)

    def pins(self):
        pins = self.supply_pins()
        pins += [Pin(name, "INPUT", "SIGNAL", "Metal3", [self.row_line(name)]) for name in ("PRE_N", "EVAL", "RWL")]
        pins.append(Pin("RBL", "OUTPUT", "SIGNAL", "Metal2", [self._column_line(), self._rbl_tab()]))
        return pins

    def obstructions(self):
        inner = [("Metal1", box(0, self.pitch.rail_width / 2, self.width, self.pitch.height - self.pitch.rail_width / 2))]
        inner += [("Metal2", shape) for layer, shape, net in self._shapes() if layer == "Metal2"]
        return inner

    # Drawing
    def _half(self, sizes, left_only=True):
        """Shapes of the left half as (layer, box, net), drawn with the sizes of the side that it holds.
        left_only adds EVAL's Via1, jumper and Via2, which only the left half carries."""
        p = self._plan()
        pitch = self.pitch
        length, contact, head = p["length"], rule("Cnt.a"), p["head"]
        enc, end, gate_end = rule("Cnt.c"), rule("M1.c1"), rule("Gat.c")
        half_c, half_h = contact / 2, head / 2
        axis, jump = p["axis"], p["jumpers"]
        shapes = []

        def rect(layer, x0, y0, x1, y1, net=None):
            shapes.append((layer, box(x0, y0, x1, y1), net))

        def cont(x, y):
            rect("Cont", x - half_c, y - half_c, x + half_c, y + half_c)

        def poly_head(x, y, net):
            rect("GatPoly", x - half_h, y - half_h, x + half_h, y + half_h, net)
            cont(x, y)

        latch, word, pre = p["latch"], p["dummy_word"], p["precharge"]
        xq, xx, xv = p["q_column"], p["x_column"], p["vddq_column"]
        ya, yb, yp = p["read_y"], p["latch_y"], p["pmos_y"]
        read, pre_w = SIZES["read"], SIZES["precharge"]

        # Read row: X | RWL gate | d1 | QB gate | centre VSS
        rect("Activ", xx - half_c - enc, ya, axis, ya + read)
        cont(xx, p["read_contact"])
        rect("GatPoly", word, ya - gate_end, word + length, ya + read + gate_end, "RWL")

        # Latch row: Q | QB gate | f, the source shared with the right half over the foot
        rect("Activ", xq - half_c - enc, yb, axis, yb + sizes["nmos"])
        cont(xq, yb + enc + half_c)

        # PMOS row: VDDQ | PRE_N gate | Q | QB gate | centre VDDQ
        rect("Activ", xv - half_c - enc, yp, latch, yp + pre_w)
        rect("Activ", xq - half_c, yp, axis, yp + sizes["pmos"])
        for x in (xv, xq):
            cont(x, yp + enc + half_c)
        rect("GatPoly", pre, yp - gate_end, pre + length, yp + pre_w + gate_end, "PRE_N")

        # One QB gate line through the read, latch and PMOS rows
        top = yp + max(sizes["pmos"], pre_w) + gate_end
        rect("GatPoly", latch, ya - gate_end, latch + length, top, "qb")

        # Heads: RWL beside the dummy word gate, EVAL Gat.b clear of the QB line, PRE_N below the precharge gate
        word_x = snap(word + length - half_h)
        eval_x = p["eval_x"]
        eval_y = pitch.track("EVAL")
        pre_x = snap(pre + length - half_h)
        poly_head(word_x, p["word_head"], "RWL")
        poly_head(eval_x, p["eval_head"], "EVAL")
        poly_head(pre_x, p["precharge_head"], "PRE_N")

        # Metal1: X's bar over the read row, the Q line from the latch row to the PMOS row, VDDQ up to its bar
        cy = p["read_contact"]
        bar_end = self.width - (p["rbl_via"][0] - rule("V1.a") / 2 - rule("V1.c1"))
        rect("Metal1", xx - half_c - end, cy - half_c, bar_end, cy + half_c, "X")
        rect("Metal1", xq - half_c, yb + enc, xq + half_c, yp + enc + contact + end, "q")
        rect("Metal1", xq - half_c - end, yb + enc, xq + half_c + end, yb + enc + contact, "q")
        rect("Metal1", xv - half_c - end, yp + enc, xv + half_c + end, p["vddq_bar"], "VDDQ")

        # Metal1 from each head to its jumper's Via1; EVAL's landing grows upward to the least area
        rwl_y = p["word_via"]
        rect("Metal1", word_x - half_c - end, p["word_head"] - half_c, jump["RWL"], p["word_head"] + half_c, "RWL")
        self._via1(rect, jump["RWL"], rwl_y, "RWL", along="x")
        low_x, high_x = jump["EVAL"] - rule("V1.a") / 2 - rule("V1.c"), eval_x + half_c + end
        bottom, head_top = p["eval_head"] - half_c, p["eval_head"] + half_c
        rect("Metal1", low_x, bottom, high_x, head_top, "EVAL")
        landing = jump["EVAL"] + rule("V1.a") / 2 + rule("V1.c")
        short = rule("M1.d") - (high_x - low_x) * (head_top - bottom)
        top = max(p["eval_via"] + rule("V1.a") / 2 + rule("V1.c1"), head_top + max(0.0, short) / (landing - low_x))
        rect("Metal1", low_x, bottom, landing, snap(top + 0.0049), "EVAL")
        if left_only:
            self._via1(rect, jump["EVAL"], p["eval_via"], "EVAL", along="y")
        pre_y = p["precharge_head"]
        rect("Metal1", jump["PRE_N"] - rule("V1.a") / 2 - rule("V1.c"), pre_y - rule("V1.a") / 2 - rule("V1.c1"),
             pre_x + half_c, pre_y + rule("V1.a") / 2 + rule("V1.c1"), "PRE_N")
        self._via1(rect, jump["PRE_N"], pre_y, "PRE_N", along="y")
        self._via1(rect, jump["VDDQ"], p["vddq_bar"], "VDDQ", along="x")

        # Metal2 jumpers from the row tracks and the strap, with their Via2; EVAL's runs down from its Via1
        # far enough for Mn.d, away from the crossing of Q and QB above it
        m2, cap, cut = rule("Mn.a") / 2, rule("V1.a") / 2 + rule("Mn.c1"), rule("Vn.a") / 2
        eval_run = snap(rule("Mn.d") / rule("Mn.a") - 2 * cap + 0.01)
        runs = {"PRE_N": (pitch.track("PRE_N"), pre_y), "VDDQ": (pitch.strap_y, p["vddq_bar"]),
                "RWL": (pitch.track("RWL"), rwl_y)}
        if left_only:
            runs["EVAL"] = (eval_y, min(eval_y, p["eval_via"] - eval_run))
        for net, (track, y) in runs.items():
            high = max(track, y, p["eval_via"]) if net == "EVAL" else max(track, y)
            rect("Metal2", jump[net] - m2, min(track, y) - cap, jump[net] + m2, high + cap, net)
            rect("Via2", jump[net] - cut, track - cut, jump[net] + cut, track + cut)
        return shapes

    def _via1(self, rect, x, y, net, along):
        """A Via1 with its Metal1 landing, the endcap along x or y."""
        cut = rule("V1.a") / 2
        rect("Via1", x - cut, y - cut, x + cut, y + cut)
        side, end = cut + rule("V1.c"), cut + rule("V1.c1")
        if along == "x":
            rect("Metal1", x - end, y - side, x + end, y + side, net)
        else:
            rect("Metal1", x - side, y - end, x + side, y + end, net)

    def _mirror(self, shapes):
        """Shapes turned about the vertical centre line, with each node of one half renamed to its twin."""
        return [(layer, box(self.width - shape.x1, shape.y0, self.width - shape.x0, shape.y1), MIRRORED.get(net, net))
                for layer, shape, net in shapes]

    def _rbl_tab(self):
        """RBL's Metal2 from the column line to its Via1 over the read row."""
        p = self._plan()
        cut, cap = rule("V1.a") / 2, rule("V1.a") / 2 + rule("Mn.c1")
        x, y = p["rbl_via"]
        return box(self.pitch.column_x, y - cap, x + cut + rule("Mn.c"), y + cap)

    def _shapes(self):
        """Every shape of the cell but the wells and pins, as (layer, box, net)."""
        p = self._plan()
        axis, contact = p["axis"], rule("Cnt.a")
        half_c, half_h = contact / 2, p["head"] / 2
        enc, end = rule("Cnt.c"), rule("M1.c1")
        left = self._half(SIZES["inverter_q"])
        right = self._mirror(self._half(SIZES["inverter_qb"], left_only=False))
        shapes = left + right

        def rect(layer, x0, y0, x1, y1, net=None):
            shapes.append((layer, box(x0, y0, x1, y1), net))

        # Centre contacts: VSS of the read row down to the rail, VDDQ of the PMOS row up to the bar
        yb, yp = p["latch_y"], p["pmos_y"]
        for y in (p["read_contact"], yp + enc + half_c):
            rect("Cont", axis - half_c, y - half_c, axis + half_c, y + half_c)
        rect("Metal1", axis - half_c, 0, axis + half_c, p["read_contact"] + half_c + end, "VSS")
        rect("Metal1", axis - half_c - end, yp + enc, axis + half_c + end, p["vddq_bar"], "VDDQ")
        pad = rule("V1.a") / 2 + rule("V1.c")
        rect("Metal1", p["vddq_column"] - half_c - end, p["vddq_bar"] - pad,
             self.width - p["vddq_column"] + half_c + end, p["vddq_bar"] + pad, "VDDQ")

        # The foot: Activ on the centre line from the read row's VSS up to the latch row's shared source f,
        # crossed by the EVAL bridge that joins both heads, Gat.d below the latch row
        foot = SIZES["foot"]
        rect("Activ", axis - foot / 2, p["read_y"] + SIZES["read"], axis + foot / 2, yb)
        bridge_top = yb - rule("Gat.d")
        rect("GatPoly", p["eval_x"] - half_h, bridge_top - p["length"], self.width - p["eval_x"] + half_h, bridge_top, "EVAL")

        # The dummy stack's drain X is tied off to the VSS rail; RBL reaches its Via1 and the tab to the column line
        xx = p["x_column"]
        rect("Metal1", xx - half_c, 0, xx + half_c, p["read_contact"] + half_c, "VSS")
        self._via1(rect, *p["rbl_via"], "RBL", along="x")

        # Crossing: Q in Metal1 from its drain line along the upper bar, down the centre line and along the lower
        # bar to its head on the right gate line; QB in Metal1 from its drain line along the upper bar to the
        # jumper's head, in poly across the centre line, and along the lower bar to its head on the left gate line
        latch, xq, twist = p["latch"], p["q_column"], p["twist"]
        low, high, m1 = p["bar_low"], p["bar_high"], rule("M1.a") / 2
        q_head, qb_head = snap(self.width - latch - half_h), snap(latch + half_h)
        rect("Metal1", xq - half_c, high - m1, axis + half_c, high + m1, "q")
        rect("Metal1", axis - half_c, low - m1, axis + half_c, high + m1, "q")
        rect("Metal1", axis - half_c, low - m1, q_head + half_c, low + m1, "q")
        rect("Metal1", axis + twist - half_c, high - m1, self.width - xq + half_c, high + m1, "qb")
        rect("Metal1", qb_head - half_c, low - m1, axis - twist + half_c, low + m1, "qb")
        for net, x, y in (("q", q_head, low), ("q", axis + twist, low), ("qb", qb_head, low), ("qb", axis - twist, low),
                          ("qb", axis + twist, high)):
            rect("Cont", x - half_c, y - half_c, x + half_c, y + half_c)
            rect("Metal1", x - half_c, y - half_c - end, x + half_c, y + half_c + end, net)
        rect("GatPoly", axis + twist - half_h, low - half_h, self.width - latch, low + half_h, "q")
        rect("GatPoly", latch, low - half_h, axis - twist + half_h, low + half_h, "qb")
        rect("GatPoly", axis + twist - half_h, high - half_h, axis + twist + half_h, high + half_h, "qb")
        jump, wide = p["jumper_y"], p["length"] / 2
        rect("GatPoly", axis - twist - wide, jump - wide, axis + twist, jump + wide, "qb")
        rect("GatPoly", axis - twist - wide, low, axis - twist + wide, jump + wide, "qb")
        return shapes
