# ==============================================================================
# ucEMC8_CC.py : EMC C-element at m = 8, cross-coupled output stage, layout
# ==============================================================================
#
# Left to right: the input devices, which share their rail and X (p) or Y (n)
# columns; the active resistors, placed apart in the two zones so that their
# far columns do not share an x; the output inverter; the write devices with
# the feedback inverter. X runs on a Metal1 bus in the pMOS zone and Y on one in
# the nMOS zone, below the columns of the devices they pass, which therefore
# hold one contact each. Z, ZN and the resistor's far columns cross between the
# zones on Metal2.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template, thmm

NAME = "ucEMC8_CC"
SITES = 22
INPUTS = [f"I{at}" for at in range(1, 9)]
GRID = thmm.GRID
SEARCH_STEPS = 200
up = thmm.up


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    thmm.check_sizes(NAME, schematic, rules)
    d = draw.Drawing(NAME, rules)
    template.frame(d, SITES)

    contact = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    wire = rules.rule("M1.b")
    pitch = rules.t("track_pitch_y")
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    strap_side = rules.rule("V1.a") / 2 + rules.rule("Mn.c")
    strap_end = rules.rule("V1.a") / 2 + rules.rule("M2.c1")
    apart = rules.rule("Act.b")
    size = lambda nmos, pmos: thmm.size(schematic, nmos, pmos)

    # every gate is sized by its item; a strip's own size serves no device
    least_width = rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c")

    def strips_of(items, x_left, align="band", contacts=None, kinds=("n", "p")):
        found = [draw.Strip(kind, least_width, rules.rule("Gat.a"), items, x_left, align=align,
                            contacts=dict(contacts or {}))
                 for kind in kinds]
        return draw.place_strips(rules, found)

    def drawn(strips):
        return {strip.kind: (strip, draw.draw_strip(d, strip)) for strip in strips}

    def on_track(x):
        return thmm.first_track_at_least(rules, x)

    # ------------------------------------------------------------------ input devices
    items = ["N"]
    for at, net in enumerate(INPUTS):
        items += [("G", net, size(f"MN{net}", f"MP{net}")), "S" if at % 2 == 0 else "N"]
    single = {"N": 1, "S": 1}
    probe = strips_of(items, 0.0, "far", single)
    edge = rules.t("bar_half_width") + apart
    for first_track in range(1, 4):
        tracks = [draw.pin_track(rules, first_track + at) for at in range(len(INPUTS))]
        for step in range(SEARCH_STEPS):
            x_left = round(up(edge) + step * GRID, 3)
            spans = {}
            for at, net in enumerate(INPUTS):
                for strip in probe:
                    x, _, _, length = next(gate for gate in strip.gates if gate[1] == net)
                    left, right = thmm.pad_span(rules, x + x_left, length, tracks[at])
                    old = spans.get(at, (left, right))
                    spans[at] = (min(left, old[0]), max(right, old[1]))
            if all(spans[at + 1][0] - spans[at][1] >= rules.rule("Gat.b") - 1e-9 for at in range(len(INPUTS) - 1)):
                break
        else:
            continue
        break
    else:
        raise ValueError(f"{NAME}: no placement puts the input pads on their tracks")
    inputs = drawn(strips_of(items, x_left, "far", single))
    layout = inputs["n"][0]

    # ------------------------------------------------------------------ resistors
    # each zone on its own; the nMOS's far column goes right of the pMOS's by a
    # Metal2 strap and space at least, since both columns cross on Metal2
    x_resistor = up(layout.x_right + apart)
    items_n = ["Y", ("G", "ZN", size("MRN", "MRP")), "X"]
    resistor_p = drawn(strips_of(["X", ("G", "ZN", size("MRN", "MRP")), "Y"], x_resistor, "far", kinds=("p",)))
    x_b = resistor_p["p"][0].node_x["Y"][0]
    probe = strips_of(items_n, x_resistor, "far", kinds=("n",))[0]
    shift = max(0.0, x_b + 2 * strap_side + rules.rule("Mn.b") - probe.node_x["X"][0])
    resistor_n = drawn(strips_of(items_n, up(x_resistor + shift), "far", kinds=("n",)))
    x_a = resistor_n["n"][0].node_x["X"][0]
    right = max(resistor_n["n"][0].x_right, resistor_p["p"][0].x_right)

    # ------------------------------------------------------------------ output inverter
    # ZN's column on a track, for its pin, Metal2 clear of the nMOS resistor's strap
    items = ["ZN", ("G", "Z", size("MNO", "MPO")), "S"]
    probe = strips_of(items, 0.0, contacts={"ZN": 1, "S": 1})[0]
    lowest = max(right + apart, x_a + 2 * strap_side + rules.rule("Mn.b") - probe.node_x["ZN"][0])
    zn_track = on_track(lowest + probe.node_x["ZN"][0])
    x_left = round(draw.pin_track(rules, zn_track) - probe.node_x["ZN"][0], 3)
    output = drawn(strips_of(items, x_left, contacts={"ZN": 1, "S": 1}))
    x_zn = output["n"][0].node_x["ZN"][0]
    x_o = output["n"][0].gate_x[0][0]

    # ------------------------------------------------------------------ write devices and feedback
    items = ["S", ("G", "W", size("MWN", "MWP")), "Z", ("G", "ZN", size("MNF", "MPF")), "S"]
    probe = strips_of(items, 0.0, "far", contacts={"S": 1, "Z": 1})[0]
    lowest = output["n"][0].x_right + apart
    z_track = on_track(lowest + probe.node_x["Z"][0])
    x_left = round(draw.pin_track(rules, z_track) - probe.node_x["Z"][0], 3)
    write = drawn(strips_of(items, x_left, "far", contacts={"S": 1, "Z": 1}))
    needed = write["n"][0].x_right + rules.t("bar_half_width") + apart
    if needed > template.cell_width(rules, SITES) + 1e-9:
        raise ValueError(f"{NAME}: the devices need {needed:.3f} um, more than {SITES} sites")
    x_z = write["n"][0].node_x["Z"][0]
    x_w = write["n"][0].gate_x[0][0]
    x_fb = write["n"][0].gate_x[1][0]

    def column(strips, kind, node, x):
        return strips[kind][1][(node, x)]

    def landing(x, y, side):
        draw.via1_landing(d, x, y, side)

    def pads(strips, net, x, length=None):
        """Gate pads of `net` in both bands, contacted at x; {kind: Metal1 span}."""
        found = {}
        for kind, (strip, _) in strips.items():
            gates = [gx for gx, each in strip.gate_x if each == net]
            longest = length or max(gate[3] for gate in strip.gates if gate[1] == net)
            c0, c1 = draw.gate_contact(d, kind, gates, x, longest)
            found[kind] = (c0 - cap, c1 + cap)
            d.box("Metal1", x - contact, c0 - cap, x + contact, c1 + cap)
        return found

    def strap(x, y0, y1):
        d.box("Metal2", x - strap_side, min(y0, y1) - strap_end, x + strap_side, max(y0, y1) + strap_end)

    # ------------------------------------------------------------------ X and Y buses
    # every column the buses pass holds one contact, at the zone's far end
    every = [inputs, resistor_n, resistor_p, output, write]
    landing_half = rules.rule("V1.a") / 2 + rules.rule("V1.c1")
    n_top = max(max(top + cap, (bottom + top) / 2 + landing_half)
                for strips in every if "n" in strips for bottom, top in strips["n"][1].values())
    p_bottom = min(min(bottom - cap, (bottom + top) / 2 - landing_half)
                   for strips in every if "p" in strips for bottom, top in strips["p"][1].values())
    y_bus = (up(n_top + wire), round(up(n_top + wire) + 2 * contact, 3))
    x_bus = (round(math.floor((p_bottom - wire) / GRID + 1e-6) * GRID - 2 * contact, 3),
             round(math.floor((p_bottom - wire) / GRID + 1e-6) * GRID, 3))

    for node, x in [(node, x) for node, x, _ in layout.nodes if node == "N"]:
        bottom, _ = column(inputs, "n", "N", x)
        d.box("Metal1", x - contact, bottom - cap, x + contact, y_bus[1])
        _, top = column(inputs, "p", "N", x)
        d.box("Metal1", x - contact, x_bus[0], x + contact, top + cap)
    d.box("Metal1", layout.node_x["N"][0] - contact, y_bus[0], x_w + contact, y_bus[1])
    d.box("Metal1", layout.node_x["N"][0] - contact, x_bus[0], x_w + contact, x_bus[1])
    d.text("Metal1.text", "Y", layout.node_x["N"][0], draw.snap(sum(y_bus) / 2))
    d.text("Metal1.text", "X", layout.node_x["N"][0], draw.snap(sum(x_bus) / 2))

    # ------------------------------------------------------------------ inputs
    pin_y = (draw.snap(3 * pitch), draw.snap(9 * pitch))
    x_line = draw.snap(5 * pitch)
    z_line = draw.snap(6 * pitch)
    for at, net in enumerate(INPUTS):
        x = tracks[at]
        found = pads(inputs, net, x)
        d.box("Metal1", x - contact, found["n"][0], x + contact, found["p"][1])
        draw.via1(d, x, z_line)
        draw.metal2_pin(d, net, first_track + at, *pin_y)
    draw.sources_to_rails(d, inputs, "S", layout.node_x["S"])

    # ------------------------------------------------------------------ resistors
    y_col = resistor_n["n"][0].node_x["Y"][0]
    bottom, _ = column(resistor_n, "n", "Y", y_col)
    d.box("Metal1", y_col - contact, bottom - cap, y_col + contact, y_bus[1])
    x_col = resistor_p["p"][0].node_x["X"][0]
    _, top = column(resistor_p, "p", "X", x_col)
    d.box("Metal1", x_col - contact, x_bus[0], x_col + contact, top + cap)

    # the far columns cross on Metal2: the nMOS's X up to the X bus, the pMOS's Y down to the Y bus
    bottom, top = column(resistor_n, "n", "X", x_a)
    y_a = draw.snap((bottom + top) / 2)
    landing(x_a, y_a, 1)
    draw.via1(d, x_a, draw.snap(sum(x_bus) / 2), metal1_endcap="x")
    strap(x_a, y_a, draw.snap(sum(x_bus) / 2))
    bottom, top = column(resistor_p, "p", "Y", x_b)
    y_b = draw.snap((bottom + top) / 2)
    landing(x_b, y_b, -1)
    draw.via1(d, x_b, draw.snap(sum(y_bus) / 2), metal1_endcap="x")
    strap(x_b, y_b, draw.snap(sum(y_bus) / 2))

    # resistor gates: pads joined on Metal1 at the pMOS resistor's gate, on to the ZN line
    x_gate = resistor_p["p"][0].gate_x[0][0]
    both = {"n": resistor_n["n"], "p": resistor_p["p"]}
    found = pads(both, "ZN", x_gate)
    d.box("Metal1", x_gate - contact, found["n"][0], x_gate + contact, found["p"][1])

    # ------------------------------------------------------------------ output inverter
    # ZN: drains joined by the pin; the ZN line joins the resistor and feedback gates
    for kind in ("n", "p"):
        bottom, top = column(output, kind, "ZN", x_zn)
        landing(x_zn, draw.snap((bottom + top) / 2), 1)
    zn_pin = draw.pin_track(rules, zn_track)
    ys = [draw.snap(sum(column(output, kind, "ZN", x_zn)) / 2) for kind in ("n", "p")]
    d.box("Metal2", zn_pin - strap_side, ys[0] - strap_end, zn_pin + strap_side, ys[1] + strap_end)
    draw.via1(d, zn_pin, x_line)
    d.box("Metal2.pin", zn_pin - strap_side, ys[0] - strap_end, zn_pin + strap_side, ys[1] + strap_end)
    d.text("Metal2.text", "ZN", zn_pin, x_line)
    draw.sources_to_rails(d, output, "S", output["n"][0].node_x["S"])

    # Z on the output gates: their pads on a Metal2 strap, Metal2-spaced from the ZN pin
    x_strap = up(max(x_o, zn_pin + 2 * strap_side + rules.rule("Mn.b")))
    found = pads(output, "Z", x_strap)
    ends = [draw.snap(sum(found[kind]) / 2) for kind in ("n", "p")]
    for y in ends:
        landing(x_strap, y, 1)
    draw.via1(d, x_strap, z_line)
    strap(x_strap, ends[0], ends[1])

    # ------------------------------------------------------------------ write devices and feedback
    # write gates: the nMOS's pad from the Y bus, the pMOS's from the X bus
    found = pads(write, "W", x_w)
    d.box("Metal1", x_w - contact, y_bus[0], x_w + contact, found["n"][1])
    d.box("Metal1", x_w - contact, found["p"][0], x_w + contact, x_bus[1])

    # Z: drains joined by the pin, which the Z line joins to the output gates' strap
    ys = [draw.snap(sum(column(write, kind, "Z", x_z)) / 2) for kind in ("n", "p")]
    for y in ys:
        landing(x_z, y, 1)
    draw.via1(d, x_z, z_line)
    d.box("Metal2", x_z - strap_side, ys[0] - strap_end, x_z + strap_side, ys[1] + strap_end)
    d.box("Metal2.pin", x_z - strap_side, ys[0] - strap_end, x_z + strap_side, ys[1] + strap_end)
    d.text("Metal2.text", "Z", x_z, z_line)
    d.box("Metal1", x_strap, z_line - contact, x_z, z_line + contact)

    # feedback gates on the ZN line, their pads right of the gate, clear of Z's via
    x_pad = up(max(x_fb, x_z + via_half + wire + contact))
    found = pads(write, "ZN", x_pad)
    d.box("Metal1", x_pad - contact, found["n"][0], x_pad + contact, found["p"][1])
    d.box("Metal1", x_gate - contact, x_line - contact, x_pad + contact, x_line + contact)
    draw.sources_to_rails(d, write, "S", write["n"][0].node_x["S"])
    thmm.check_drawn(NAME, d, [], INPUTS)
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
