# puf_bit slice

import dataclasses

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

# Rename nets in the mirrored half
MIRRORED = {"q": "qb", "qb": "q", "d1": "r1", "r1": "d1", "X": "RBL"}


@dataclasses.dataclass(frozen=True)
class BitPlan:
    axis: float
    length: float
    head: float
    eval_x: float
    latch: float
    q_column: float
    dummy_word: float
    x_column: float
    precharge: float
    vddq_column: float
    jumpers: dict
    read_y: float
    read_contact: float
    rbl_via: tuple
    word_head: float
    word_via: float
    eval_head: float
    eval_via: float
    latch_y: float
    twist: float
    bar_low: float
    bar_high: float
    jumper_y: float
    pmos_y: float
    precharge_head: float
    vddq_bar: float


class PufBit(Slice):
    name = "udslice_puf_bit"
    units = 8
    lef_class = "CORE"
    idle = {"PRE_N": 1, "EVAL": 0, "RWL": 0}
    held = {"RBL": 1}
    three_state = {"RBL": "!RWL"}
    input_supplies = {"PRE_N": "VDDQ"}

    # Describe the netlist
    def netlist(self):
        length = SIZES["length"]
        left, right = SIZES["inverter_q"], SIZES["inverter_qb"]
        devices = [
            # Cross-couple latch, bodies on VDD
            Mos("P1", "pmos", "q", "qb", "VDDQ", "VDD", left["pmos"], length),
            Mos("N1", "nmos", "q", "qb", "f", "VSS", left["nmos"], length),
            Mos("P2", "pmos", "qb", "q", "VDDQ", "VDD", right["pmos"], length),
            Mos("N2", "nmos", "qb", "q", "f", "VSS", right["nmos"], length),

            # Precharge both nodes, share one foot
            Mos("PQ", "pmos", "q", "PRE_N", "VDDQ", "VDD", SIZES["precharge"], length),
            Mos("PQB", "pmos", "qb", "PRE_N", "VDDQ", "VDD", SIZES["precharge"], length),
            Mos("F", "nmos", "f", "EVAL", "VSS", "VSS", SIZES["foot"], length),

            # Read Q onto RBL
            Mos("R1", "nmos", "RBL", "RWL", "r1", "VSS", SIZES["read"], length),
            Mos("R2", "nmos", "r1", "q", "VSS", "VSS", SIZES["read"], length),

            # Match the read stack on QB
            Mos("D1", "nmos", "VSS", "RWL", "d1", "VSS", SIZES["read"], length),
            Mos("D2", "nmos", "d1", "qb", "VSS", "VSS", SIZES["read"], length),
        ]
        return Subckt(self.name, ["VDD", "VSS", "VDDQ", "PRE_N", "EVAL", "RWL", "RBL"], devices)

    # Plan the floor
    def _plan(self):
        pitch = self.pitch
        length = SIZES["length"]
        contact, to_gate, in_activ, end = rule("Cnt.a"), rule("Cnt.f"), rule("Cnt.c"), rule("M1.c1")
        head = contact + 2 * rule("Cnt.d")
        pad, pad_end = rule("V1.a") / 2 + rule("V1.c"), rule("V1.a") / 2 + rule("V1.c1")
        axis = self.width / 2
        if abs(axis - pitch.column_x) > 1e-9:
            raise UdsliceError(f"{self.name}: the column line at x = {pitch.column_x:g} um is off the centre line at x = {axis:g} um")

        # Place the left gate columns
        # The foot is a single device on the centre line with a horizontal gate, and the EVAL head is placed
        # Gat.d beside its Activ and Gat.b beside the latch gate.
        eval_x = snap(axis - SIZES["foot"] / 2 - rule("Gat.d") - head / 2)
        latch = snap(eval_x - head / 2 - rule("Gat.b") - length)
        q_column = snap(latch - to_gate - contact / 2)
        dummy_word = snap(latch - rule("Gat.b") - length)
        x_column = snap(dummy_word - to_gate - contact / 2)
        precharge = snap(q_column - contact / 2 - to_gate - length)
        vddq_column = snap(precharge - to_gate - contact / 2)
        if vddq_column - contact / 2 - in_activ < rule("Act.b") / 2 - 1e-9:
            raise UdsliceError(f"{self.name}: {self.units} grid units are too narrow for its columns")

        # Place Metal2 jumpers beside RBL
        metal2_pitch = rule("Mn.a") + rule("Mn.b")
        eval_jumper = snap(pitch.column_x - pitch.column_width / 2 - rule("Mn.b") - rule("Mn.a") / 2)
        # Move RWL's jumper a further 0.02 um left to keep its Via1 landing 0.20 um from EVAL's head Metal1,
        # which is 0.02 um more than M1.b.
        rwl_jumper = snap(eval_jumper - pad - rule("M1.b") - pad_end - 0.02)
        jumpers = {"EVAL": eval_jumper, "RWL": rwl_jumper, "VDDQ": snap(rwl_jumper - metal2_pitch),
                   "PRE_N": snap(rwl_jumper - 2 * metal2_pitch)}
        if jumpers["PRE_N"] - rule("Mn.a") / 2 < rule("Mn.b") / 2 - 1e-9:
            raise UdsliceError(f"{self.name}: the Metal2 jumpers do not fit beside RBL")

        # Clear the VSS rail by M1.e
        rail_top = pitch.rail_width / 2
        read_y = snap(max(rule("Gat.b") / 2 + rule("Gat.c"), rail_top + rule("M1.e") - in_activ))
        read_contact = snap(read_y + in_activ + contact / 2)
        bar_top = read_contact + contact / 2
        read_top = read_y + SIZES["read"]

        # Place RBL's Via1
        rbl_via = (snap(axis + contact / 2 + rule("M1.b") + pad_end), snap(rail_top + rule("M1.e") + pad))
        rbl_top = rbl_via[1] + pad

        # Stack RWL and EVAL heads
        word_head = snap(max(bar_top + rule("M1.b") + contact / 2, read_top + rule("Gat.d") + head / 2,
                             read_top + rule("Cnt.e") + contact / 2))
        word_via = word_head
        eval_head = snap(rbl_top + rule("M1.b") + contact / 2)
        eval_via = snap(rbl_top + rule("M1.b") + pad_end)

        # Place the latch row
        latch_y = snap(max(eval_head + contact / 2 + rule("Cnt.e"), eval_head + head / 2 + rule("Gat.d"),
                           word_via + pad + rule("M1.b") - in_activ))
        latch_width = max(SIZES["inverter_q"]["nmos"], SIZES["inverter_qb"]["nmos"])
        if latch_y + latch_width > pitch.nmos_top + 1e-9:
            raise UdsliceError(f"{self.name}: the latch row reaches above y = {pitch.nmos_top:g} um")

        # Cross Q and QB
        # Each node runs on the upper bar over its own half and on the lower bar over the other half. They change
        # places once on the centre line, Q in Metal1 and QB in a poly jumper.
        latch_top = latch_y + latch_width
        twist = snap(contact / 2 + rule("M1.b") + contact / 2)
        bar_low = snap(max(latch_top + rule("Gat.d") + head / 2, latch_top + rule("Cnt.e") + contact / 2))
        bar_high = snap(bar_low + head + rule("Gat.b"))
        jumper_y = snap(bar_high - head / 2 + length / 2)

        # Place the PMOS row and VDDQ bar
        pmos_y = snap(max(bar_high + contact / 2 + rule("Cnt.e"), pitch.pmos_bottom))
        precharge_head = snap(pmos_y + in_activ - rule("M1.b") - pad_end)
        pmos_top = pmos_y + in_activ + contact + end
        vddq_bar = snap(pmos_top + rule("M1.b") + pad)
        if vddq_bar + pad + rule("M1.e") > pitch.height - pitch.rail_width / 2 + 1e-9:
            raise UdsliceError(f"{self.name}: the VDDQ bar does not clear the VDD rail")
        pmos_width = max(SIZES["precharge"], SIZES["inverter_q"]["pmos"], SIZES["inverter_qb"]["pmos"])
        if pmos_y + pmos_width > pitch.well_top + 1e-9:
            raise UdsliceError(f"{self.name}: the PMOS row reaches above y = {pitch.well_top:g} um")

        return BitPlan(axis=axis, length=length, head=head, eval_x=eval_x, latch=latch, q_column=q_column,
                       dummy_word=dummy_word, x_column=x_column, precharge=precharge, vddq_column=vddq_column,
                       jumpers=jumpers, read_y=read_y, read_contact=read_contact, rbl_via=rbl_via, word_head=word_head,
                       word_via=word_via, eval_head=eval_head, eval_via=eval_via, latch_y=latch_y, twist=twist,
                       bar_low=bar_low, bar_high=bar_high, jumper_y=jumper_y, pmos_y=pmos_y,
                       precharge_head=precharge_head, vddq_bar=vddq_bar)

    # Report pins and obstructions
    def _column_line(self):
        x = self.pitch.column_x
        return box(x - self.pitch.column_width / 2, 0, x + self.pitch.column_width / 2, self.pitch.height)

    def pins(self):
        pins = self.supply_pins()
        pins += [Pin(name, "INPUT", "SIGNAL", "Metal3", [self.row_line(name)]) for name in ("PRE_N", "EVAL", "RWL")]
        pins.append(Pin("RBL", "OUTPUT TRISTATE", "SIGNAL", "Metal2", [self._column_line(), self._rbl_tab()]))
        return pins

    def obstructions(self):
        inner = [("Metal1", box(0, self.pitch.rail_width / 2, self.width, self.pitch.height - self.pitch.rail_width / 2))]
        inner += [("Metal2", shape) for layer, shape, net in self._shapes() if layer == "Metal2"]
        return inner

    # Draw the left half
    def _half(self, sizes, with_eval_stack):
        plan = self._plan()
        pitch = self.pitch
        length, contact, head = plan.length, rule("Cnt.a"), plan.head
        in_activ, end, gate_end = rule("Cnt.c"), rule("M1.c1"), rule("Gat.c")
        half_contact, half_head = contact / 2, head / 2
        axis, jumpers = plan.axis, plan.jumpers
        shapes = []

        def rect(layer, x0, y0, x1, y1, net=None):
            shapes.append((layer, box(x0, y0, x1, y1), net))

        def contact_cut(x, y):
            rect("Cont", x - half_contact, y - half_contact, x + half_contact, y + half_contact)

        def poly_head(x, y, net):
            rect("GatPoly", x - half_head, y - half_head, x + half_head, y + half_head, net)
            contact_cut(x, y)

        latch, dummy_word, precharge = plan.latch, plan.dummy_word, plan.precharge
        q_column, x_column, vddq_column = plan.q_column, plan.x_column, plan.vddq_column
        read_y, latch_y, pmos_y = plan.read_y, plan.latch_y, plan.pmos_y
        read_width, precharge_width = SIZES["read"], SIZES["precharge"]

        # Draw the read row
        rect("Activ", x_column - half_contact - in_activ, read_y, axis, read_y + read_width)
        contact_cut(x_column, plan.read_contact)
        rect("GatPoly", dummy_word, read_y - gate_end, dummy_word + length, read_y + read_width + gate_end, "RWL")

        # Draw the latch row
        rect("Activ", q_column - half_contact - in_activ, latch_y, axis, latch_y + sizes["nmos"])
        contact_cut(q_column, latch_y + in_activ + half_contact)

        # Draw the PMOS row
        rect("Activ", vddq_column - half_contact - in_activ, pmos_y, latch, pmos_y + precharge_width)
        rect("Activ", q_column - half_contact, pmos_y, axis, pmos_y + sizes["pmos"])
        for x in (vddq_column, q_column):
            contact_cut(x, pmos_y + in_activ + half_contact)
        rect("GatPoly", precharge, pmos_y - gate_end, precharge + length, pmos_y + precharge_width + gate_end, "PRE_N")

        # Run the QB gate line
        top = pmos_y + max(sizes["pmos"], precharge_width) + gate_end
        rect("GatPoly", latch, read_y - gate_end, latch + length, top, "qb")

        # Place gate heads
        word_x = snap(dummy_word + length - half_head)
        eval_x = plan.eval_x
        eval_y = pitch.track("EVAL")
        precharge_x = snap(precharge + length - half_head)
        poly_head(word_x, plan.word_head, "RWL")
        poly_head(eval_x, plan.eval_head, "EVAL")
        poly_head(precharge_x, plan.precharge_head, "PRE_N")

        # Draw X, Q and VDDQ in Metal1
        read_contact = plan.read_contact
        bar_end = self.width - (plan.rbl_via[0] - rule("V1.a") / 2 - rule("V1.c1"))
        rect("Metal1", x_column - half_contact - end, read_contact - half_contact, bar_end, read_contact + half_contact,
             "X")
        rect("Metal1", q_column - half_contact, latch_y + in_activ, q_column + half_contact,
             pmos_y + in_activ + contact + end, "q")
        rect("Metal1", q_column - half_contact - end, latch_y + in_activ, q_column + half_contact + end,
             latch_y + in_activ + contact, "q")
        rect("Metal1", vddq_column - half_contact - end, pmos_y + in_activ, vddq_column + half_contact + end,
             plan.vddq_bar, "VDDQ")

        # Connect heads to their Via1
        rwl_y = plan.word_via
        rect("Metal1", word_x - half_contact - end, plan.word_head - half_contact, jumpers["RWL"],
             plan.word_head + half_contact, "RWL")
        self._via1(rect, jumpers["RWL"], rwl_y, "RWL", along="x")
        low_x, high_x = jumpers["EVAL"] - rule("V1.a") / 2 - rule("V1.c"), eval_x + half_contact + end
        bottom, head_top = plan.eval_head - half_contact, plan.eval_head + half_contact
        rect("Metal1", low_x, bottom, high_x, head_top, "EVAL")

        # Grow EVAL's landing upward to M1.d
        landing = jumpers["EVAL"] + rule("V1.a") / 2 + rule("V1.c")
        short = rule("M1.d") - (high_x - low_x) * (head_top - bottom)
        top = max(plan.eval_via + rule("V1.a") / 2 + rule("V1.c1"), head_top + max(0.0, short) / (landing - low_x))
        # Add 4.9 nm before snapping so that the top never rounds down, which keeps the area above M1.d
        # (0.0913 um2 against 0.09 um2).
        rect("Metal1", low_x, bottom, landing, snap(top + 0.0049), "EVAL")
        if with_eval_stack:
            self._via1(rect, jumpers["EVAL"], plan.eval_via, "EVAL", along="y")
        precharge_y = plan.precharge_head
        rect("Metal1", jumpers["PRE_N"] - rule("V1.a") / 2 - rule("V1.c"),
             precharge_y - rule("V1.a") / 2 - rule("V1.c1"), precharge_x + half_contact,
             precharge_y + rule("V1.a") / 2 + rule("V1.c1"), "PRE_N")
        self._via1(rect, jumpers["PRE_N"], precharge_y, "PRE_N", along="y")
        self._via1(rect, jumpers["VDDQ"], plan.vddq_bar, "VDDQ", along="x")

        # Run Metal2 jumpers to the tracks
        half_metal2, metal2_end, half_via2 = rule("Mn.a") / 2, rule("V1.a") / 2 + rule("Mn.c1"), rule("Vn.a") / 2
        # Run EVAL's jumper down from its Via1, away from the crossing, and 0.01 um longer than Mn.d needs,
        # which leaves its area 0.002 um2 above the 0.144 um2 limit.
        eval_run = snap(rule("Mn.d") / rule("Mn.a") - 2 * metal2_end + 0.01)
        runs = {"PRE_N": (pitch.track("PRE_N"), precharge_y), "VDDQ": (pitch.strap_y, plan.vddq_bar),
                "RWL": (pitch.track("RWL"), rwl_y)}
        if with_eval_stack:
            runs["EVAL"] = (eval_y, min(eval_y, plan.eval_via - eval_run))
        for net, (track, y) in runs.items():
            high = max(track, y, plan.eval_via) if net == "EVAL" else max(track, y)
            rect("Metal2", jumpers[net] - half_metal2, min(track, y) - metal2_end, jumpers[net] + half_metal2,
                 high + metal2_end, net)
            rect("Via2", jumpers[net] - half_via2, track - half_via2, jumpers[net] + half_via2, track + half_via2)
        return shapes

    # Place a Via1 and its landing
    def _via1(self, rect, x, y, net, along):
        half_cut = rule("V1.a") / 2
        rect("Via1", x - half_cut, y - half_cut, x + half_cut, y + half_cut)
        side, end = half_cut + rule("V1.c"), half_cut + rule("V1.c1")
        if along == "x":
            rect("Metal1", x - end, y - side, x + end, y + side, net)
        else:
            rect("Metal1", x - side, y - end, x + side, y + end, net)

    # Mirror a half about the centre
    def _mirror(self, shapes):
        return [(layer, box(self.width - shape.x1, shape.y0, self.width - shape.x0, shape.y1), MIRRORED.get(net, net))
                for layer, shape, net in shapes]

    # Join RBL to the column line
    def _rbl_tab(self):
        plan = self._plan()
        half_cut, metal2_end = rule("V1.a") / 2, rule("V1.a") / 2 + rule("Mn.c1")
        x, y = plan.rbl_via
        return box(self.pitch.column_x, y - metal2_end, x + half_cut + rule("Mn.c"), y + metal2_end)

    # Draw the whole cell
    def _shapes(self):
        plan = self._plan()
        axis, contact = plan.axis, rule("Cnt.a")
        half_contact, half_head = contact / 2, plan.head / 2
        in_activ, end = rule("Cnt.c"), rule("M1.c1")

        left = self._half(SIZES["inverter_q"], with_eval_stack=True)
        right = self._mirror(self._half(SIZES["inverter_qb"], with_eval_stack=False))
        shapes = left + right

        def rect(layer, x0, y0, x1, y1, net=None):
            shapes.append((layer, box(x0, y0, x1, y1), net))

        # Tie centre contacts to VSS and VDDQ
        latch_y, pmos_y = plan.latch_y, plan.pmos_y
        for y in (plan.read_contact, pmos_y + in_activ + half_contact):
            rect("Cont", axis - half_contact, y - half_contact, axis + half_contact, y + half_contact)
        rect("Metal1", axis - half_contact, 0, axis + half_contact, plan.read_contact + half_contact + end, "VSS")
        rect("Metal1", axis - half_contact - end, pmos_y + in_activ, axis + half_contact + end, plan.vddq_bar, "VDDQ")
        pad = rule("V1.a") / 2 + rule("V1.c")
        rect("Metal1", plan.vddq_column - half_contact - end, plan.vddq_bar - pad,
             self.width - plan.vddq_column + half_contact + end, plan.vddq_bar + pad, "VDDQ")

        # Draw the foot and EVAL bridge
        foot = SIZES["foot"]
        rect("Activ", axis - foot / 2, plan.read_y + SIZES["read"], axis + foot / 2, latch_y)
        bridge_top = latch_y - rule("Gat.d")
        rect("GatPoly", plan.eval_x - half_head, bridge_top - plan.length, self.width - plan.eval_x + half_head,
             bridge_top, "EVAL")

        # Tie X to VSS, land RBL
        x_column = plan.x_column
        rect("Metal1", x_column - half_contact, 0, x_column + half_contact, plan.read_contact + half_contact, "VSS")
        self._via1(rect, *plan.rbl_via, "RBL", along="x")

        # Cross Q in Metal1 and QB in poly
        latch, q_column, twist = plan.latch, plan.q_column, plan.twist
        low, high, half_metal1 = plan.bar_low, plan.bar_high, rule("M1.a") / 2
        q_head, qb_head = snap(self.width - latch - half_head), snap(latch + half_head)
        rect("Metal1", q_column - half_contact, high - half_metal1, axis + half_contact, high + half_metal1, "q")
        rect("Metal1", axis - half_contact, low - half_metal1, axis + half_contact, high + half_metal1, "q")
        rect("Metal1", axis - half_contact, low - half_metal1, q_head + half_contact, low + half_metal1, "q")
        rect("Metal1", axis + twist - half_contact, high - half_metal1, self.width - q_column + half_contact,
             high + half_metal1, "qb")
        rect("Metal1", qb_head - half_contact, low - half_metal1, axis - twist + half_contact, low + half_metal1, "qb")
        for net, x, y in (("q", q_head, low), ("q", axis + twist, low), ("qb", qb_head, low), ("qb", axis - twist, low),
                          ("qb", axis + twist, high)):
            rect("Cont", x - half_contact, y - half_contact, x + half_contact, y + half_contact)
            rect("Metal1", x - half_contact, y - half_contact - end, x + half_contact, y + half_contact + end, net)
        rect("GatPoly", axis + twist - half_head, low - half_head, self.width - latch, low + half_head, "q")
        rect("GatPoly", latch, low - half_head, axis - twist + half_head, low + half_head, "qb")
        rect("GatPoly", axis + twist - half_head, high - half_head, axis + twist + half_head, high + half_head, "qb")
        jumper_y, half_length = plan.jumper_y, plan.length / 2
        rect("GatPoly", axis - twist - half_length, jumper_y - half_length, axis + twist, jumper_y + half_length, "qb")
        rect("GatPoly", axis - twist - half_length, low, axis - twist + half_length, jumper_y + half_length, "qb")
        return shapes
