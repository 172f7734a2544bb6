# row_drv slice

import dataclasses

from ..errors import UdsliceError
from ..geometry import box, snap
from ..netlist import Mos, Subckt
from ..primitives import nmos, pmos
from ..rules import rule
from .base import Pin, Slice, Wire

# Sizing table in um, read by both the netlist and the drawing
SIZES = {"nmos": 0.70, "pmos": 0.70, "length": 0.13}


@dataclasses.dataclass(frozen=True)
class DriverPlan:
    step: float
    nmos_y: float
    pmos_y: float
    tracks: list
    blocks: dict
    sel_column: float
    vddq_via: float
    nmos_via: float
    pmos_via: float


class RowDrv(Slice):
    name = "udslice_row_drv"
    units = 14
    lef_class = "CORE"
    functions = {"PRE_N_R": "!(SEL & PRE)", "EVAL_R": "SEL & EVAL", "RWL": "SEL & RD"}
    output_supplies = {"PRE_N_R": "VDDQ"}

    # Describe the netlist
    def netlist(self):
        nmos_width, pmos_width, length = SIZES["nmos"], SIZES["pmos"], SIZES["length"]
        devices = [
            # Pull PRE_N_R up to VDDQ
            Mos("NPS", "nmos", "PRE_N_R", "SEL", "pn", "VSS", nmos_width, length),
            Mos("NPP", "nmos", "pn", "PRE", "VSS", "VSS", nmos_width, length),
            Mos("PPS", "pmos", "PRE_N_R", "SEL", "VDDQ", "VDD", pmos_width, length),
            Mos("PPP", "pmos", "PRE_N_R", "PRE", "VDDQ", "VDD", pmos_width, length),
        ]
        for tag, data, out in (("E", "EVAL", "EVAL_R"), ("R", "RD", "RWL")):
            inner, stack = f"{out.lower()}_n", f"{tag.lower()}n"
            devices += [
                # Gate data with SEL
                Mos(f"N{tag}S", "nmos", inner, "SEL", stack, "VSS", nmos_width, length),
                Mos(f"N{tag}D", "nmos", stack, data, "VSS", "VSS", nmos_width, length),
                Mos(f"P{tag}S", "pmos", inner, "SEL", "VDD", "VDD", pmos_width, length),
                Mos(f"P{tag}D", "pmos", inner, data, "VDD", "VDD", pmos_width, length),
                Mos(f"N{tag}I", "nmos", out, inner, "VSS", "VSS", nmos_width, length),
                Mos(f"P{tag}I", "pmos", out, inner, "VDD", "VDD", pmos_width, length),
            ]
        return Subckt(self.name, ["VDD", "VSS", "VDDQ", "SEL", "PRE", "EVAL", "RD", "PRE_N_R", "EVAL_R", "RWL"], devices)

    # Plan the columns
    def _plan(self):
        length = SIZES["length"]
        step = snap(length + 2 * rule("Cnt.f") + rule("Cnt.a"))
        pitch = self.pitch
        pad = rule("V1.a") + 2 * rule("V1.c1")

        # Clear both rails by M1.b
        low_strip = nmos(SIZES["nmos"], length).terminals["sd"][0]
        high_strip = pmos(SIZES["pmos"], length).terminals["sd"][0]
        nmos_y = snap(pitch.rail_width / 2 + rule("M1.b") - low_strip.y0)
        pmos_y = snap(min(pitch.height - pitch.rail_width / 2 - rule("M1.b") - high_strip.y1, pitch.well_top - SIZES["pmos"]))

        # Spread three gate tracks evenly
        low, high = nmos_y + low_strip.y1, pmos_y + high_strip.y0
        space = ((high - low) - 3 * pad) / 4
        if space < rule("M1.b") - 1e-9:
            raise UdsliceError(f"{self.name}: the gap between the device rows holds no three gate tracks")
        tracks = [snap(low + space + pad / 2 + index * (pad + space)) for index in range(3)]

        # Drop VDDQ onto the strap
        vddq_via = snap(max(pitch.strap_y, tracks[0] + pad + rule("Mn.b")))
        if vddq_via + rule("Vn.a") / 2 + rule("Vn.c") > pitch.strap_y + pitch.strap_width / 2 + 1e-9:
            raise UdsliceError(f"{self.name}: the VDDQ via does not fit on the strap")

        # Centre blocks P, E and R
        reach = rule("Cnt.c") + rule("Cnt.a") / 2 + rule("NW.c")
        start = snap((self.width - 11 * step - 2 * reach) / 2 + reach)
        if start < reach - 1e-9:
            raise UdsliceError(f"{self.name}: {self.units} grid units are too narrow for its columns")
        blocks = {"P": start, "E": snap(start + 4 * step), "R": snap(start + 8 * step)}
        return DriverPlan(step=step, nmos_y=nmos_y, pmos_y=pmos_y, tracks=tracks, blocks=blocks,
                          sel_column=snap(start + 3 * step), vddq_via=vddq_via,
                          nmos_via=snap(nmos_y + SIZES["nmos"] / 2), pmos_via=snap(pmos_y + SIZES["pmos"] / 2))

    # List every wire
    def _wires(self):
        plan = self._plan()
        step, (low_track, middle_track, high_track) = plan.step, plan.tracks
        nmos_via, pmos_via = plan.nmos_via, plan.pmos_via
        stub = snap(rule("Mn.d") / rule("Mn.a"))
        landing = rule("V1.a") / 2 + rule("V1.c")
        half_contact = rule("Cnt.a") / 2
        wires = []
        half_pad = (rule("V1.a") + 2 * rule("V1.c1")) / 2
        half_metal2 = rule("Mn.a") / 2

        def column(block, index):
            return snap(plan.blocks[block] + index * step / 2)

        def metal2_run(x, y0, y1, net):
            shape = box(x - half_metal2, min(y0, y1) - half_pad, x + half_metal2, max(y0, y1) + half_pad)
            wires.append(Wire("Metal2", shape, net))

        def metal1_run(x0, x1, y, net):
            wires.append(Wire("Metal1", box(x0, y - half_pad, x1, y + half_pad), net))

        # Wire block P
        # NMOS [PRE_N_R, SEL, pn, PRE, VSS], PMOS [PRE_N_R, SEL, VDDQ, PRE, PRE_N_R]
        s0, g0, s1, g1, s2 = (column("P", index) for index in range(5))
        metal2_run(s0, self.pitch.track("PRE_N"), pmos_via, "PRE_N_R")
        metal2_run(s2, high_track, pmos_via, "PRE_N_R")
        metal1_run(s0 - landing, s2 + landing, high_track, "PRE_N_R")
        metal2_run(s1, plan.vddq_via, pmos_via, "VDDQ")
        metal1_run(s1 - landing, g1 + half_contact, low_track, "PRE")
        metal2_run(s1, low_track - stub, low_track, "PRE")

        # Run SEL across every block
        last = column("R", 5)
        metal1_run(g0 - half_contact, last + half_contact, middle_track, "SEL")
        metal2_run(plan.sel_column, middle_track - stub, middle_track, "SEL")

        # Wire blocks E and R
        # NMOS [out, inv, VSS, data, stack, SEL, inner], PMOS [out, inv, VDD, data, inner, SEL, VDD]
        for block, data, out, track in (("E", "EVAL", "EVAL_R", "EVAL"), ("R", "RD", "RWL", "RWL")):
            inner = f"{out.lower()}_n"
            s0, g0, s1, g1, s2, g2, s3 = (column(block, index) for index in range(7))
            metal2_run(s0, min(nmos_via, self.pitch.track(track)), max(pmos_via, self.pitch.track(track)), out)
            metal2_run(s3, nmos_via, low_track, inner)
            metal2_run(s2, low_track, pmos_via, inner)
            metal1_run(g0 - half_contact, s3 + landing, low_track, inner)
            metal1_run(s1 - landing, g1 + half_contact, high_track, data)
            metal2_run(s1, high_track, high_track + stub, data)
        return wires

    # Run outputs on Metal3
    def _outputs(self):
        plan = self._plan()
        end = self.width - self.pitch.row_width
        half = (rule("Vn.a") / 2 + rule("Mn.c1"))
        found = []
        for net, block, track in (("PRE_N_R", "P", "PRE_N"), ("EVAL_R", "E", "EVAL"), ("RWL", "R", "RWL")):
            x = plan.blocks[block]
            y = self.pitch.track(track)
            found.append((net, box(x - half, y - self.pitch.row_width / 2, end, y + self.pitch.row_width / 2), x, y))
        return found

    # Report pins and obstructions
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

    # Draw the slice
    def draw(self):
        plan = self._plan()
        part = self.start()
        self.draw_wells(part)
        step = plan.step
        length = SIZES["length"]
        (low_track, middle_track, high_track) = plan.tracks

        # Place one diffusion per block
        gates = {"P": (middle_track, low_track), "E": (low_track, high_track, middle_track),
                 "R": (low_track, high_track, middle_track)}
        for block, x in plan.blocks.items():
            count = len(gates[block])
            first = rule("Cnt.c") + rule("Cnt.a") / 2
            low = part.place(nmos(SIZES["nmos"] * count, length, count), x - first, plan.nmos_y)
            high = part.place(pmos(SIZES["pmos"] * count, length, count), x - first, plan.pmos_y)

            # Run gates to their tracks
            for index, track in enumerate(gates[block]):
                gate = low["gate"][index]
                part.rect("GatPoly", gate.x0, gate.y1, gate.x1, high["gate"][index].y0)
                centre = gate.cx
                half_contact = rule("Cnt.a") / 2
                part.rect("GatPoly", centre - half_contact - rule("Cnt.d"), track - half_contact - rule("Cnt.d"),
                          centre + half_contact + rule("Cnt.d"), track + half_contact + rule("Cnt.d"))
                part.rect("Cont", centre - half_contact, track - half_contact, centre + half_contact,
                          track + half_contact)

            # Strap supplies to the rails
            supplies = {"P": ([2], []), "E": ([1], [1, 3]), "R": ([1], [1, 3])}[block]
            for index in supplies[0]:
                strip = low["sd"][index]
                part.rect("Metal1", strip.x0, 0, strip.x1, strip.y1)
            for index in supplies[1]:
                strip = high["sd"][index]
                part.rect("Metal1", strip.x0, strip.y0, strip.x1, self.pitch.height)

            # Land signal strips on Via1
            landings = {"P": ([0], [0, 1, 2]), "E": ([0, 3], [0, 2]), "R": ([0, 3], [0, 2])}[block]
            for index in landings[0]:
                self._via1(part, low["sd"][index].cx, plan.nmos_via)
            for index in landings[1]:
                self._via1(part, high["sd"][index].cx, plan.pmos_via)

        # Draw wires and track vias
        for wire in self._wires():
            part.add(wire.layer, wire.shape)
        self._track_vias(part, plan)

        # Drop outputs and VDDQ through Via2
        for net, shape, x, y in self._outputs():
            self._via2(part, x, y)
        self._via2(part, plan.blocks["P"] + step, plan.vddq_via)
        self.draw_pins(part)
        return part

    # Place Via1 where Metal2 meets a track
    def _track_vias(self, part, plan):
        step, (low_track, middle_track, high_track) = plan.step, plan.tracks
        spots = []
        for block in ("P", "E", "R"):
            x = plan.blocks[block]
            if block == "P":
                spots += [(x, high_track), (x + step, low_track), (x + 2 * step, high_track)]
            else:
                spots += [(x + step, high_track), (x + 2 * step, low_track), (x + 3 * step, low_track)]
        spots.append((plan.sel_column, middle_track))
        for x, y in spots:
            self._via1(part, x, y)

    def _via1(self, part, x, y):
        half_cut = rule("V1.a") / 2
        part.rect("Via1", x - half_cut, y - half_cut, x + half_cut, y + half_cut)
        side, end = half_cut + rule("V1.c"), half_cut + rule("V1.c1")
        part.rect("Metal1", x - side, y - end, x + side, y + end)
        part.rect("Metal2", x - half_cut - rule("Mn.c"), y - end, x + half_cut + rule("Mn.c"), y + end)

    def _via2(self, part, x, y):
        half_cut = rule("Vn.a") / 2
        part.rect("Via2", x - half_cut, y - half_cut, x + half_cut, y + half_cut)
        part.rect("Metal2", x - half_cut - rule("Mn.c"), y - half_cut - rule("Mn.c1"), x + half_cut + rule("Mn.c"),
                  y + half_cut + rule("Mn.c1"))
