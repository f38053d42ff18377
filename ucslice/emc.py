# ==============================================================================
# emc.py : layout of the EMC C-elements at m = 8
# ==============================================================================

import math

from ucslice import draw, rules as rule_table, template, thmm

GRID = thmm.GRID
SEARCH_STEPS = 200
FIRST_TRACKS = range(1, 4)
up = thmm.up


def centres(strip):
    """x of every item of a placed strip, gates and columns in their order."""
    gates = iter(x for x, _ in strip.gate_x)
    nodes = iter(x for _, x, _ in strip.nodes)
    return [next(gates) if isinstance(item, tuple) else next(nodes)
            for item in strip.items if not isinstance(item, (int, float))]


def rails(drawing, strips, node):
    """Metal1 from each contact column of `node` to its rail, nMOS to VSS and pMOS to VDD."""
    rules = drawing.rules
    half = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    for kind, (strip, spans) in strips.items():
        for x in strip.node_x[node]:
            bottom, top = spans[(node, x)]
            if kind == "n":
                drawing.box("Metal1", x - half, 0, x + half, top + cap)
            else:
                drawing.box("Metal1", x - half, bottom - cap, x + half, rules.t("height"))


class Layout:
    """One EMC gate at m = 8, drawn by draw() step by step.

    Left to right: the input devices, which share their rail and X (p) or Y (n)
    columns; the active resistors, placed apart in the two zones so that their
    far columns do not share an x; the output inverter; the write devices with
    the feedback inverter. X runs on a Metal1 bus in the pMOS zone and Y on one
    in the nMOS zone, below the columns of the devices they pass, which therefore
    hold one contact each. Z, ZN and the resistors' far columns cross between the
    zones on Metal2.

    on_tracks puts the resistors' far columns and the output gates' strap on pin
    tracks, so that every Metal2 strap lies on the routing grid. source names an
    nMOS between the feedback nMOS and VSS, drawn after it with its gate on X.
    """

    def __init__(self, name, sites, schematic, rules=None, on_tracks=False, source=None):
        self.rules = rules or rule_table.load()
        self.name = name
        self.sites = sites
        self.schematic = schematic
        self.inputs_of = [f"I{at}" for at in range(1, 9)]
        self.on_tracks = on_tracks
        self.source = source
        thmm.check_sizes(name, schematic, self.rules)
        self.d = draw.Drawing(name, self.rules)
        template.frame(self.d, sites)

        rules = self.rules
        self.contact = rules.rule("Cnt.a") / 2
        self.cap = rules.rule("M1.c1")
        self.wire = rules.rule("M1.b")
        self.pitch = rules.t("track_pitch_y")
        self.via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
        self.strap_side = rules.rule("V1.a") / 2 + rules.rule("Mn.c")
        self.strap_end = rules.rule("V1.a") / 2 + rules.rule("M2.c1")
        self.apart = rules.rule("Act.b")
        self.pad_half = rules.rule("Cnt.a") / 2 + rules.rule("Cnt.d")
        # every gate is sized by its item; a strip's own size serves no device
        self.least_width = rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c")
        self.strap_pitch = 2 * self.strap_side + rules.rule("Mn.b")

        self.pin_y = (draw.snap(3 * self.pitch), draw.snap(9 * self.pitch))
        self.x_line = draw.snap(5 * self.pitch)
        self.z_line = draw.snap(6 * self.pitch)

    # ------------------------------------------------------------------ helpers

    def size(self, nmos, pmos=None):
        if pmos is None:
            device = self.schematic.device(nmos)
            return {"n": (device.um("w"), device.um("l"))}
        return thmm.size(self.schematic, nmos, pmos)

    def strips_of(self, items, x_left, align="band", contacts=None, kinds=("n", "p")):
        found = [draw.Strip(kind, self.least_width, self.rules.rule("Gat.a"), items, x_left, align=align,
                            contacts=dict(contacts or {}))
                 for kind in kinds]
        return draw.place_strips(self.rules, found)

    def drawn(self, strips):
        return {strip.kind: (strip, draw.draw_strip(self.d, strip)) for strip in strips}

    def on_track(self, x):
        return thmm.first_track_at_least(self.rules, x)

    def track_at_least(self, x):
        return draw.pin_track(self.rules, self.on_track(x))

    def column(self, strips, kind, node, x):
        return strips[kind][1][(node, x)]

    def landing(self, x, y, side):
        draw.via1_landing(self.d, x, y, side)

    def pads(self, strips, net, x, length=None):
        """Gate pads of `net` in both bands, contacted at x; {kind: Metal1 span}."""
        found = {}
        for kind, (strip, _) in strips.items():
            gates = [gx for gx, each in strip.gate_x if each == net]
            longest = length or max(gate[3] for gate in strip.gates if gate[1] == net)
            c0, c1 = draw.gate_contact(self.d, kind, gates, x, longest)
            found[kind] = (c0 - self.cap, c1 + self.cap)
            self.d.box("Metal1", x - self.contact, c0 - self.cap, x + self.contact, c1 + self.cap)
        return found

    def strap(self, x, y0, y1):
        self.d.box("Metal2", x - self.strap_side, min(y0, y1) - self.strap_end,
                   x + self.strap_side, max(y0, y1) + self.strap_end)

    # ------------------------------------------------------------------ steps

    def draw(self):
        self.place_inputs()
        self.place_resistors()
        self.place_output()
        self.place_write()
        self.buses()
        self.input_pads()
        self.resistor_columns()
        self.resistor_gates()
        self.output_inverter()
        self.write_devices()
        thmm.check_drawn(self.name, self.d, [], self.inputs_of)
        return self.d

    # ------------------------------------------------------------------ input devices

    def place_inputs(self):
        rules = self.rules
        items = ["N"]
        for at, net in enumerate(self.inputs_of):
            items += [("G", net, self.size(f"MN{net}", f"MP{net}")), "S" if at % 2 == 0 else "N"]
        single = {"N": 1, "S": 1}
        probe = self.strips_of(items, 0.0, "far", single)
        edge = rules.t("bar_half_width") + self.apart
        for first_track in FIRST_TRACKS:
            tracks = [draw.pin_track(rules, first_track + at) for at in range(len(self.inputs_of))]
            for step in range(SEARCH_STEPS):
                x_left = round(up(edge) + step * GRID, 3)
                spans = {}
                for at, net in enumerate(self.inputs_of):
                    for strip in probe:
                        x, _, _, length = next(gate for gate in strip.gates if gate[1] == net)
                        left, right = thmm.pad_span(rules, x + x_left, length, tracks[at])
                        old = spans.get(at, (left, right))
                        spans[at] = (min(left, old[0]), max(right, old[1]))
                if all(spans[at + 1][0] - spans[at][1] >= rules.rule("Gat.b") - 1e-9
                       for at in range(len(self.inputs_of) - 1)):
                    break
            else:
                continue
            break
        else:
            raise ValueError(f"{self.name}: no placement puts the input pads on their tracks")
        self.first_track = first_track
        self.tracks = tracks
        self.inputs = self.drawn(self.strips_of(items, x_left, "far", single))
        self.layout = self.inputs["n"][0]

    # ------------------------------------------------------------------ resistors

    def place_resistors(self):
        if self.on_tracks:
            self.place_resistors_on_tracks()
            return
        # each zone on its own; the nMOS's far column goes right of the pMOS's by a
        # Metal2 strap and space at least, since both columns cross on Metal2
        size = self.size("MRN", "MRP")
        x_resistor = up(self.layout.x_right + self.apart)
        items_n = ["Y", ("G", "ZN", size), "X"]
        self.resistor_p = self.drawn(self.strips_of(["X", ("G", "ZN", size), "Y"], x_resistor, "far",
                                                    kinds=("p",)))
        self.x_b = self.resistor_p["p"][0].node_x["Y"][0]
        probe = self.strips_of(items_n, x_resistor, "far", kinds=("n",))[0]
        shift = max(0.0, self.x_b + self.strap_pitch - probe.node_x["X"][0])
        self.resistor_n = self.drawn(self.strips_of(items_n, up(x_resistor + shift), "far", kinds=("n",)))
        self.x_a = self.resistor_n["n"][0].node_x["X"][0]
        self.right = max(self.resistor_n["n"][0].x_right, self.resistor_p["p"][0].x_right)

    def place_resistors_on_tracks(self):
        # the nMOS's X column first, on the first track after the inputs, and the
        # pMOS's Y column on a track a Metal2 strap and space to the right of it
        size = self.size("MRN", "MRP")
        lowest = up(self.layout.x_right + self.apart)
        items_n = ["X", ("G", "ZN", size), "Y"]
        items_p = ["X", ("G", "ZN", size), "Y"]
        probe = self.strips_of(items_n, 0.0, "far", kinds=("n",))[0]
        self.x_a = self.track_at_least(lowest + probe.node_x["X"][0])
        self.resistor_n = self.drawn(self.strips_of(items_n, round(self.x_a - probe.node_x["X"][0], 3), "far",
                                                    kinds=("n",)))
        probe = self.strips_of(items_p, 0.0, "far", kinds=("p",))[0]
        self.x_b = self.track_at_least(max(lowest + probe.node_x["Y"][0], self.x_a + self.strap_pitch))
        self.resistor_p = self.drawn(self.strips_of(items_p, round(self.x_b - probe.node_x["Y"][0], 3), "far",
                                                    kinds=("p",)))
        self.right = max(self.resistor_n["n"][0].x_right, self.resistor_p["p"][0].x_right)

    # ------------------------------------------------------------------ output inverter

    def place_output(self):
        # ZN's column on a track, for its pin, Metal2 clear of the resistors' straps
        items = ["ZN", ("G", "Z", self.size("MNO", "MPO")), "S"]
        probe = self.strips_of(items, 0.0, contacts={"ZN": 1, "S": 1})[0]
        straps = max(self.x_a, self.x_b) if self.on_tracks else self.x_a
        lowest = max(self.right + self.apart, straps + self.strap_pitch - probe.node_x["ZN"][0])
        self.zn_track = self.on_track(lowest + probe.node_x["ZN"][0])
        x_left = round(draw.pin_track(self.rules, self.zn_track) - probe.node_x["ZN"][0], 3)
        self.output = self.drawn(self.strips_of(items, x_left, contacts={"ZN": 1, "S": 1}))
        self.x_zn = self.output["n"][0].node_x["ZN"][0]
        self.x_o = self.output["n"][0].gate_x[0][0]

    # ------------------------------------------------------------------ write devices and feedback

    def write_items(self, kind):
        items = ["S", ("G", "W", self.size("MWN", "MWP")), "Z", ("G", "ZN", self.size("MNF", "MPF"))]
        return items + (["S"] if kind == "p" or self.source is None else [("G", "X", self.size(self.source)), "S"])

    def place_write(self):
        contacts = {"S": 1, "Z": 1}
        items = self.write_items("p")
        probe = self.strips_of(items, 0.0, "far", contacts=contacts)[0]
        lowest = self.output["n"][0].x_right + self.apart
        z_track = self.on_track(lowest + probe.node_x["Z"][0])
        x_left = round(draw.pin_track(self.rules, z_track) - probe.node_x["Z"][0], 3)
        if self.source is None:
            self.write = self.drawn(self.strips_of(items, x_left, "far", contacts=contacts))
        else:
            self.write = self.drawn(self.write_with_source(x_left, contacts))
        needed = max(strip.x_right for strip, _ in self.write.values()) + self.rules.t("bar_half_width") + self.apart
        if needed > template.cell_width(self.rules, self.sites) + 1e-9:
            raise ValueError(f"{self.name}: the devices need {needed:.3f} um, more than {self.sites} sites")
        self.x_z = self.write["n"][0].node_x["Z"][0]
        self.x_w = self.write["n"][0].gate_x[0][0]
        self.x_fb = self.write["n"][0].gate_x[1][0]
        self.x_pad = self.feedback_pad(self.x_fb, self.x_z)
        self.x_source = None if self.source is None else up(self.x_pad + 2 * self.pad_half + self.rules.rule("Gat.b"))

    def feedback_pad(self, x_fb, x_z):
        """x of the feedback gates' pad contact: right of the gate, clear of Z's via."""
        return up(max(x_fb, x_z + self.via_half + self.wire + self.contact))

    def write_with_source(self, x_left, contacts):
        """The write strips with the source nMOS after the feedback nMOS.

        The nMOS strip keeps every column and gate of the pMOS strip up to the
        feedback gate, and its source gate keeps Gat.b from the feedback gates' pad.
        """
        shared = self.strips_of(self.write_items("p"), x_left, "far", contacts=contacts)
        wanted = centres(shared[0])
        items = self.write_items("n")
        alone = centres(self.strips_of(items, x_left, "far", contacts=contacts, kinds=("n",))[0])
        widened = items[:1]
        for index in range(1, 4):
            extra = round(wanted[index] - wanted[index - 1] - (alone[index] - alone[index - 1]), 3)
            widened += ([extra] if extra > 0 else []) + [items[index]]
        x_pad = self.feedback_pad(wanted[3], wanted[2])
        probe = self.strips_of(widened + items[4:], x_left, "far", contacts=contacts, kinds=("n",))[0]
        gate_left = centres(probe)[4] - self.size(self.source)["n"][1] / 2
        extra = up(x_pad + self.pad_half + self.rules.rule("Gat.b") - gate_left)
        widened += ([extra] if extra > 0 else []) + items[4:]
        n_strip = self.strips_of(widened, x_left, "far", contacts=contacts, kinds=("n",))[0]
        if any(abs(a - b) > 1e-9 for a, b in zip(centres(n_strip)[:4], wanted)):
            raise ValueError(f"{self.name}: the write strips do not line up")
        return [n_strip, shared[1]]

    # ------------------------------------------------------------------ X and Y buses

    def buses(self):
        # every column the buses pass holds one contact, at the zone's far end
        d, rules, contact, cap = self.d, self.rules, self.contact, self.cap
        every = [self.inputs, self.resistor_n, self.resistor_p, self.output, self.write]
        landing_half = rules.rule("V1.a") / 2 + rules.rule("V1.c1")
        n_top = max(max(top + cap, (bottom + top) / 2 + landing_half)
                    for strips in every if "n" in strips for bottom, top in strips["n"][1].values())
        p_bottom = min(min(bottom - cap, (bottom + top) / 2 - landing_half)
                       for strips in every if "p" in strips for bottom, top in strips["p"][1].values())
        self.y_bus = (up(n_top + self.wire), round(up(n_top + self.wire) + 2 * contact, 3))
        self.x_bus = (round(math.floor((p_bottom - self.wire) / GRID + 1e-6) * GRID - 2 * contact, 3),
                      round(math.floor((p_bottom - self.wire) / GRID + 1e-6) * GRID, 3))
        x_bus, y_bus = self.x_bus, self.y_bus
        layout = self.layout

        for node, x in [(node, x) for node, x, _ in layout.nodes if node == "N"]:
            bottom, _ = self.column(self.inputs, "n", "N", x)
            d.box("Metal1", x - contact, bottom - cap, x + contact, y_bus[1])
            _, top = self.column(self.inputs, "p", "N", x)
            d.box("Metal1", x - contact, x_bus[0], x + contact, top + cap)
        x_end = self.x_w if self.source is None else self.x_source
        d.box("Metal1", layout.node_x["N"][0] - contact, y_bus[0], self.x_w + contact, y_bus[1])
        d.box("Metal1", layout.node_x["N"][0] - contact, x_bus[0], x_end + contact, x_bus[1])
        d.text("Metal1.text", "Y", layout.node_x["N"][0], draw.snap(sum(y_bus) / 2))
        d.text("Metal1.text", "X", layout.node_x["N"][0], draw.snap(sum(x_bus) / 2))

    # ------------------------------------------------------------------ inputs

    def input_pads(self):
        d, contact = self.d, self.contact
        for at, net in enumerate(self.inputs_of):
            x = self.tracks[at]
            found = self.pads(self.inputs, net, x)
            d.box("Metal1", x - contact, found["n"][0], x + contact, found["p"][1])
            draw.via1(d, x, self.z_line)
            draw.metal2_pin(d, net, self.first_track + at, *self.pin_y)
        draw.sources_to_rails(d, self.inputs, "S", self.layout.node_x["S"])

    # ------------------------------------------------------------------ resistors

    def resistor_columns(self):
        d, contact, cap = self.d, self.contact, self.cap
        x_bus, y_bus = self.x_bus, self.y_bus
        y_col = self.resistor_n["n"][0].node_x["Y"][0]
        bottom, _ = self.column(self.resistor_n, "n", "Y", y_col)
        d.box("Metal1", y_col - contact, bottom - cap, y_col + contact, y_bus[1])
        x_col = self.resistor_p["p"][0].node_x["X"][0]
        _, top = self.column(self.resistor_p, "p", "X", x_col)
        d.box("Metal1", x_col - contact, x_bus[0], x_col + contact, top + cap)

        # the far columns cross on Metal2: the nMOS's X up to the X bus, the pMOS's Y down to the Y bus
        bottom, top = self.column(self.resistor_n, "n", "X", self.x_a)
        y_a = draw.snap((bottom + top) / 2)
        self.landing(self.x_a, y_a, 1)
        draw.via1(d, self.x_a, draw.snap(sum(x_bus) / 2), metal1_endcap="x")
        self.strap(self.x_a, y_a, draw.snap(sum(x_bus) / 2))
        self.close_notch(self.x_a, draw.snap(sum(x_bus) / 2), x_col)
        bottom, top = self.column(self.resistor_p, "p", "Y", self.x_b)
        y_b = draw.snap((bottom + top) / 2)
        self.landing(self.x_b, y_b, -1)
        draw.via1(d, self.x_b, draw.snap(sum(y_bus) / 2), metal1_endcap="x")
        self.strap(self.x_b, y_b, draw.snap(sum(y_bus) / 2))
        self.close_notch(self.x_b, draw.snap(sum(y_bus) / 2), y_col)

    def close_notch(self, x_via, y, x_stub):
        """Metal1 across the notch that a bus via leaves beside a column's stub on the same bus."""
        reach = self.rules.rule("V1.a") / 2 + self.rules.rule("V1.c1")
        gap = abs(x_stub - x_via) - reach - self.contact
        if 1e-9 < gap < self.wire - 1e-9:
            self.d.box("Metal1", min(x_via, x_stub), y - self.via_half, max(x_via, x_stub), y + self.via_half)

    def resistor_gates(self):
        # pads joined on Metal1 at the pMOS resistor's gate, on to the ZN line
        self.x_gate = self.resistor_p["p"][0].gate_x[0][0]
        both = {"n": self.resistor_n["n"], "p": self.resistor_p["p"]}
        found = self.pads(both, "ZN", self.x_gate)
        self.d.box("Metal1", self.x_gate - self.contact, found["n"][0], self.x_gate + self.contact, found["p"][1])

    # ------------------------------------------------------------------ output inverter

    def output_inverter(self):
        d, rules, contact = self.d, self.rules, self.contact
        # ZN: drains joined by the pin; the ZN line joins the resistor and feedback gates
        for kind in ("n", "p"):
            bottom, top = self.column(self.output, kind, "ZN", self.x_zn)
            self.landing(self.x_zn, draw.snap((bottom + top) / 2), 1)
        zn_pin = draw.pin_track(rules, self.zn_track)
        ys = [draw.snap(sum(self.column(self.output, kind, "ZN", self.x_zn)) / 2) for kind in ("n", "p")]
        d.box("Metal2", zn_pin - self.strap_side, ys[0] - self.strap_end, zn_pin + self.strap_side, ys[1] + self.strap_end)
        draw.via1(d, zn_pin, self.x_line)
        d.box("Metal2.pin", zn_pin - self.strap_side, ys[0] - self.strap_end, zn_pin + self.strap_side,
              ys[1] + self.strap_end)
        d.text("Metal2.text", "ZN", zn_pin, self.x_line)
        draw.sources_to_rails(d, self.output, "S", self.output["n"][0].node_x["S"])

        # Z on the output gates: their pads on a Metal2 strap, Metal2-spaced from the ZN pin
        lowest = max(self.x_o, zn_pin + self.strap_pitch)
        self.x_strap = self.track_at_least(lowest) if self.on_tracks else up(lowest)
        found = self.pads(self.output, "Z", self.x_strap)
        ends = [draw.snap(sum(found[kind]) / 2) for kind in ("n", "p")]
        for y in ends:
            self.landing(self.x_strap, y, 1)
        draw.via1(d, self.x_strap, self.z_line)
        self.strap(self.x_strap, ends[0], ends[1])

    # ------------------------------------------------------------------ write devices and feedback

    def write_devices(self):
        d, contact = self.d, self.contact
        x_w, x_z, x_bus, y_bus = self.x_w, self.x_z, self.x_bus, self.y_bus
        write = self.write
        # write gates: the nMOS's pad from the Y bus, the pMOS's from the X bus
        found = self.pads(write, "W", x_w)
        d.box("Metal1", x_w - contact, y_bus[0], x_w + contact, found["n"][1])
        d.box("Metal1", x_w - contact, found["p"][0], x_w + contact, x_bus[1])

        # Z: drains joined by the pin, which the Z line joins to the output gates' strap
        ys = [draw.snap(sum(self.column(write, kind, "Z", x_z)) / 2) for kind in ("n", "p")]
        for y in ys:
            self.landing(x_z, y, 1)
        draw.via1(d, x_z, self.z_line)
        d.box("Metal2", x_z - self.strap_side, ys[0] - self.strap_end, x_z + self.strap_side, ys[1] + self.strap_end)
        d.box("Metal2.pin", x_z - self.strap_side, ys[0] - self.strap_end, x_z + self.strap_side,
              ys[1] + self.strap_end)
        d.text("Metal2.text", "Z", x_z, self.z_line)
        d.box("Metal1", self.x_strap, self.z_line - contact, x_z, self.z_line + contact)

        # feedback gates on the ZN line, their pads right of the gate, clear of Z's via
        found = self.pads(write, "ZN", self.x_pad)
        d.box("Metal1", self.x_pad - contact, found["n"][0], self.x_pad + contact, found["p"][1])
        d.box("Metal1", self.x_gate - contact, self.x_line - contact, self.x_pad + contact, self.x_line + contact)
        rails(d, write, "S")

        # source gate: its pad down from the X bus
        if self.source is not None:
            found = self.pads({"n": write["n"]}, "X", self.x_source)
            d.box("Metal1", self.x_source - contact, found["n"][0], self.x_source + contact, self.x_bus[1])
