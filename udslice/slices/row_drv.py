# row_drv slice

from ..errors import UdsliceError
from ..geometry import box, snap
from ..netlist import Mos, Subckt
from ..primitives import nmos, pmos
from ..rules import rule
from .base import Pin, Slice, Wire

# Sizing table in um, read by both the netlist and the drawing
SIZES = {"nmos": 0.70, "pmos": 0.70, "length": 0.13}


class RowDrv(Slice):
    name = "udslice_row_drv"
    units = 14
    lef_class = "CORE"
    functions = {"PRE_N_R": "!(SEL & PRE)", "EVAL_R": "SEL & EVAL", "RWL": "SEL & RD"}
    output_supplies = {"PRE_N_R": "VDDQ"}

    # Netlist description
    def netlist(self):
        n, p, length = SIZES["nmos"], SIZES["pmos"], SIZES["length"]
        devices = [
            # PRE_N_R = !(SEL & PRE), pulled up to VDDQ
            Mos("NPS", "nmos", "PRE_N_R", "SEL", "pn", "VSS", n, length),
            Mos("NPP", "nmos", "pn", "PRE", "VSS", "VSS", n, length),
            Mos("PPS", "pmos", "PRE_N_R", "SEL", "VDDQ", "VDD", p, length),
            Mos("PPP", "pmos", "PRE_N_R", "PRE", "VDDQ", "VDD", p, length),
        ]
        for tag, data, out in (("E", "EVAL", "EVAL_R"), ("R", "RD", "RWL")):
            inner, stack = f"{out.lower()}_n", f"{tag.lower()}n"
            devices += [
                # out = SEL & data, a NAND2 and an inverter on VDD
                Mos(f"N{tag}S", "nmos", inner, "SEL", stack, "VSS", n, length),
                Mos(f"N{tag}D", "nmos", stack, data, "VSS", "VSS", n, length),
                Mos(f"P{tag}S", "pmos", inner, "SEL", "VDD", "VDD", p, length),
                Mos(f"P{tag}D", "pmos", inner, data, "VDD", "VDD", p, length),
                Mos(f"N{tag}I", "nmos", out, inner, "VSS", "VSS", n, length),
                Mos(f"P{tag}I", "pmos", out, inner, "VDD", "VDD", p, length),
            ]
        return Subckt(self.name, ["VDD", "VSS", "VDDQ", "SEL", "PRE", "EVAL", "RD", "PRE_N_R", "EVAL_R", "RWL"], devices)

    # Column plan
    def _plan(self):
        """Source and drain columns, gate tracks and every wire, as data for the drawing and the LEF."""
        length = SIZES["length"]
        step = snap(length + 2 * rule("Cnt.f") + rule("Cnt.a"))
        pitch = self.pitch
        pad = rule("V1.a") + 2 * rule("V1.c1")

        # Device rows: NMOS strips clear the VSS rail, PMOS strips clear the VDD rail
        low_strip = nmos(SIZES["nmos"], length).terminals["sd"][0]
        high_strip = pmos(SIZES["pmos"], length).terminals["sd"][0]
        nmos_y = snap(pitch.rail_width / 2 + rule("M1.b") - low_strip.y0)
        pmos_y = snap(min(pitch.height - pitch.rail_width / 2 - rule("M1.b") - high_strip.y1, pitch.well_top - SIZES["pmos"]))

        # Three gate tracks between the rows, with the slack spread over the four spaces
        low, high = nmos_y + low_strip.y1, pmos_y + high_strip.y0
        space = ((high - low) - 3 * pad) / 4
        if space < rule("M1.b") - 1e-9:
            raise UdsliceError(f"{self.name}: the gap between the device rows holds no three gate tracks")
        tracks = [snap(low + space + pad / 2 + index * (pad + space)) for index in range(3)]

        # VDDQ reaches the strap clear of the PRE via below it
        vddq_via = snap(max(pitch.strap_y, tracks[0] + pad + rule("Mn.b")))
        if vddq_via + rule("Vn.a") / 2 + rule("Vn.c") > pitch.strap_y + pitch.strap_width / 2 + 1e-9:
            raise UdsliceError(f"{self.name}: the VDDQ via does not fit on the strap")

        # Columns: P (NAND2 on VDDQ), one for the SEL pin, then E and R (inverter and NAND2)
        reach = rule("Cnt.c") + rule("Cnt.a") / 2 + rule("NW.c")
        start = snap((self.width - 11 * step - 2 * reach) / 2 + reach)
        if start < reach - 1e-9:
            raise UdsliceError(f"{self.name}: {self.units} grid units are too narrow for its columns")
        blocks = {"P": start, "E": snap(start + 4 * step), "R": snap(start + 8 * step)}
        return {"step": step, "nmos_y": nmos_y, "pmos_y": pmos_y, "tracks": tracks, "blocks": blocks,
                "sel_column": snap(start + 3 * step), "vddq_via": vddq_via,
                "nmos_via": snap(nmos_y + SIZES["nmos"] / 2), "pmos_via": snap(pmos_y + SIZES["pmos"] / 2)}

    def _wires(self):
        """Every wire of the slice, with its net."""
        plan = self._plan()
        step, (t1, t2, t3) = plan["step"], plan["tracks"]
        nmos_via, pmos_via = plan["nmos_via"], plan["pmos_via"]
        stub = snap(rule("Mn.d") / rule("Mn.a"))
        landing = rule("V1.a") / 2 + rule("V1.c")
        contact = rule("Cnt.a") / 2
        wires = []
        half_pad = (rule("V1.a") + 2 * rule("V1.c1")) / 2
        m2 = rule("Mn.a") / 2

        def column(block, index):
            return snap(plan["blocks"][block] + index * step / 2)

        def m2_run(x, y0, y1, net):
            wires.append(Wire("Metal2", box(x - m2, min(y0, y1) - half_pad, x + m2, max(y0, y1) + half_pad), net))

        def m1_run(x0, x1, y, net):
            wires.append(Wire("Metal1", box(x0, y - half_pad, x1, y + half_pad), net))

        # Block P: NMOS [PRE_N_R, SEL, pn, PRE, VSS], PMOS [PRE_N_R, SEL, VDDQ, PRE, PRE_N_R]
        s0, g0, s1, g1, s2 = (column("P", index) for index in range(5))
        m2_run(s0, self.pitch.track("PRE_N"), pmos_via, "PRE_N_R")
        m2_run(s2, t3, pmos_via, "PRE_N_R")
        m1_run(s0 - landing, s2 + landing, t3, "PRE_N_R")
        m2_run(s1, plan["vddq_via"], pmos_via, "VDDQ")
        m1_run(s1 - landing, g1 + contact, t1, "PRE")
        m2_run(s1, t1 - stub, t1, "PRE")

        # SEL line across every block, fed from its own column
        last = column("R", 5)
        m1_run(g0 - contact, last + contact, t2, "SEL")
        m2_run(plan["sel_column"], t2 - stub, t2, "SEL")

        # Blocks E and R: NMOS [out, inv, VSS, data, stack, SEL, inner], PMOS [out, inv, VDD, data, inner, SEL, VDD]
        for block, data, out, track in (("E", "EVAL", "EVAL_R", "EVAL"), ("R", "RD", "RWL", "RWL")):
            inner = f"{out.lower()}_n"
            s0, g0, s1, g1, s2, g2, s3 = (column(block, index) for index in range(7))
            m2_run(s0, min(nmos_via, self.pitch.track(track)), max(pmos_via, self.pitch.track(track)), out)
            m2_run(s3, nmos_via, t1, inner)
            m2_run(s2, t1, pmos_via, inner)
            m1_run(g0 - contact, s3 + landing, t1, inner)
            m1_run(s1 - landing, g1 + contact, t3, data)
            m2_run(s1, t3, t3 + stub, data)
        return wires

    def _outputs(self):
        """The Metal3 pins of the three outputs, each from its via to near the right side."""
        plan = self._plan()
        end = self.width - self.pitch.row_width
        half = (rule("Vn.a") / 2 + rule("Mn.c1"))
        found = []
        for net, block, track in (("PRE_N_R", "P", "PRE_N"), ("EVAL_R", "E", "EVAL"), ("RWL", "R", "RWL")):
            x = plan["blocks"][block]
            y = self.pitch.track(track)
            found.append((net, box(x - half, y - self.pitch.row_width / 2, end, y + self.pitch.row_width / 2), x, y))
        return found

    # Pins and obstructions
    def pins(self):
        pins = self.supply_pins()
        for wire in self._wires():
            if wire.net in ("SEL", "PRE", "EVAL", "RD") and wire.layer == "Metal2":
                pins.append(Pin(wire.net, "INPUT", "SIGNAL", "Metal2", [wire.shape]))
        for net, shape, _, _ in self._outputs():
            pins.append(Pin(net, "OUTPUT", "SIGNAL", "Metal3", [shape]))
        order = self.netlist().ports
        return sorted(pins, key=lambda pin: order.index(pin.name) if pin.name in order else len(order))

    def obstructions(self):
        inner = [("Metal1", box(0, self.pitch.rail_width / 2, self.width, self.pitch.height - self.pitch.rail_width / 2))]
        inner += [(wire.layer, wire.shape) for wire in self._wires() if wire.layer == "Metal2" and wire.net not in ("SEL", "PRE", "EVAL", "RD")]
        return inner

    # Drawing
    def draw(self):
        plan = self._plan()
        part = self.start()
        self.draw_wells(part)
        step = plan["step"]
        length = SIZES["length"]
        (t1, t2, t3) = plan["tracks"]

        # Devices, one diffusion per block
        gates = {"P": (t2, t1), "E": (t1, t3, t2), "R": (t1, t3, t2)}
        for block, x in plan["blocks"].items():
            count = len(gates[block])
            first = rule("Cnt.c") + rule("Cnt.a") / 2
            low = part.place(nmos(SIZES["nmos"] * count, length, count), x - first, plan["nmos_y"])
            high = part.place(pmos(SIZES["pmos"] * count, length, count), x - first, plan["pmos_y"])

            # Gate poly through the gap, with a contact on its track
            for index, track in enumerate(gates[block]):
                gate = low["gate"][index]
                part.rect("GatPoly", gate.x0, gate.y1, gate.x1, high["gate"][index].y0)
                centre = gate.cx
                contact = rule("Cnt.a") / 2
                part.rect("GatPoly", centre - contact - rule("Cnt.d"), track - contact - rule("Cnt.d"),
                          centre + contact + rule("Cnt.d"), track + contact + rule("Cnt.d"))
                part.rect("Cont", centre - contact, track - contact, centre + contact, track + contact)

            # Supply strips to the rails
            supplies = {"P": ([2], []), "E": ([1], [1, 3]), "R": ([1], [1, 3])}[block]
            for index in supplies[0]:
                strip = low["sd"][index]
                part.rect("Metal1", strip.x0, 0, strip.x1, strip.y1)
            for index in supplies[1]:
                strip = high["sd"][index]
                part.rect("Metal1", strip.x0, strip.y0, strip.x1, self.pitch.height)

            # Via landings on the strips that carry signals
            landings = {"P": ([0], [0, 1, 2]), "E": ([0, 3], [0, 2]), "R": ([0, 3], [0, 2])}[block]
            for index in landings[0]:
                self._via1(part, low["sd"][index].cx, plan["nmos_via"])
            for index in landings[1]:
                self._via1(part, high["sd"][index].cx, plan["pmos_via"])

        # Wires, and the vias where they meet
        for wire in self._wires():
            part.add(wire.layer, wire.shape)
        self._track_vias(part, plan)

        # Outputs on their row tracks, and VDDQ down to the strap
        for net, shape, x, y in self._outputs():
            self._via2(part, x, y)
        self._via2(part, plan["blocks"]["P"] + step, plan["vddq_via"])
        self.draw_pins(part)
        return part

    def _track_vias(self, part, plan):
        """Via1 wherever a Metal2 run meets a gate track."""
        step, (t1, t2, t3) = plan["step"], plan["tracks"]
        spots = []
        for block in ("P", "E", "R"):
            x = plan["blocks"][block]
            if block == "P":
                spots += [(x, t3), (x + step, t1), (x + 2 * step, t3)]
            else:
                spots += [(x + step, t3), (x + 2 * step, t1), (x + 3 * step, t1)]
        spots.append((plan["sel_column"], t2))
        for x, y in spots:
            self._via1(part, x, y)

    def _via1(self, part, x, y):
        cut = rule("V1.a") / 2
        part.rect("Via1", x - cut, y - cut, x + cut, y + cut)
        side, end = cut + rule("V1.c"), cut + rule("V1.c1")
        part.rect("Metal1", x - side, y - end, x + side, y + end)
        part.rect("Metal2", x - cut - rule("Mn.c"), y - end, x + cut + rule("Mn.c"), y + end)

    def _via2(self, part, x, y):
        cut = rule("Vn.a") / 2
        part.rect("Via2", x - cut, y - cut, x + cut, y + cut)
        part.rect("Metal2", x - cut - rule("Mn.c"), y - cut - rule("Mn.c1"), x + cut + rule("Mn.c"), y + cut + rule("Mn.c1"))
