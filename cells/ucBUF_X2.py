# ==============================================================================
# ucBUF_X2.py : buffer layout, output stage of two fingers
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template

NAME = "ucBUF_X2"
SITES = 6
A_TRACK = 0

# net1 | A | rail | net1 | X | net1 | rail, the rail column S shared by both stages
ITEMS = ["net1", ("G", "A"), "S", ("G", "net1"), "X", ("G", "net1"), "R"]

# The net1 drains reach their pads under the bands, across the A gates, so no
# net1 metal runs beside the A strap. The shared rail column gives up the
# contacts next to the bands to make room for that crossing.
RAIL_CONTACTS = {"n": 1, "p": 2}


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    nmos = schematic.device("MN0")
    pmos = schematic.device("MP0")
    for name in ("MN1", "MN2", "MP1", "MP2"):
        finger = schematic.device(name)
        first = nmos if finger.model == nmos.model else pmos
        if (finger.um("w"), finger.um("l")) != (first.um("w"), first.um("l")):
            raise ValueError(f"{NAME}: {name} differs from {first.name}, but shares its strip")
    d = draw.Drawing(NAME, rules)
    width = template.frame(d, SITES)
    length = nmos.um("l")
    contact = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    pitch = rules.t("track_pitch_y")
    bar = rules.t("bar_half_width")

    # placement: an A pad over the rail column would come within Gat.b of the
    # shared net1 pad, so the A pads run left over the net1 column to a contact
    # clear of the edge bar. The strip sits Act.b from the left bar to keep those
    # pads short, since every um of A poly adds to the input capacitance.
    probe = draw.place_strip(rules, draw.Strip("n", nmos.um("w"), length, ITEMS, 0.0))
    a_x = draw.snap(bar + rules.rule("Gat.d") + rules.rule("Cnt.d") + contact)
    x_left = draw.snap(bar + rules.rule("Act.b") + 0.06)
    if x_left + probe.x_right > width - bar - rules.rule("Act.b") + 1e-9:
        raise ValueError(f"{NAME}: the strip does not fit in {SITES} sites")

    # devices
    placed = [draw.Strip(kind, device.um("w"), device.um("l"), ITEMS, x_left,
                         contacts={"S": RAIL_CONTACTS[kind]})
              for kind, device in (("n", nmos), ("p", pmos))]
    draw.place_strips(rules, placed)
    strips = {strip.kind: (strip, draw.draw_strip(d, strip)) for strip in placed}
    layout = strips["n"][0]
    net1_x = layout.node_x["net1"][0]
    x_x = layout.node_x["X"][0]
    rail_xs = layout.node_x["S"]
    a_gate = layout.gate_x[0][0]
    net1_gates = [x for x, net in layout.gate_x if net == "net1"]
    net1_pad_x = draw.snap(a_gate + length / 2 + rules.rule("Gat.b")
                           + rules.rule("Cnt.d") + contact)

    def drain(kind, node, x):
        return strips[kind][1][(node, x)]

    via_y = draw.snap(6 * pitch)
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    via_cap = rules.rule("V1.a") / 2 + rules.rule("V1.c1")
    pin_y = (draw.snap(5 * pitch), draw.snap(7 * pitch))

    # input A: pads left of the net1 column, joined on Metal1, Via1 to the pin
    n_pad = draw.gate_contact(d, "n", a_gate, a_x, length)
    p_pad = draw.gate_contact(d, "p", a_gate, a_x, length)
    a_track = draw.pin_track(rules, A_TRACK)
    d.box("Metal1", a_track - contact, n_pad[0] - cap, a_track + contact, p_pad[1] + cap)
    for pad in (n_pad, p_pad):
        d.box("Metal1", a_track - contact, pad[0] - cap, a_x + contact, pad[1] + cap)
    draw.via1(d, a_track, via_y)
    draw.metal2_pin(d, "A", A_TRACK, *pin_y)

    # net1: drains cross under the bands to the shared pads over the rail column
    n_pad = draw.gate_contact(d, "n", net1_gates, net1_pad_x, length)
    p_pad = draw.gate_contact(d, "p", net1_gates, net1_pad_x, length)
    n_drain = drain("n", "net1", net1_x)
    p_drain = drain("p", "net1", net1_x)
    n_rail = drain("n", "S", rail_xs[0])
    p_rail = drain("p", "S", rail_xs[0])
    spacing = rules.rule("M1.b")
    n_cross = (draw.snap(n_rail[1] + cap + spacing), draw.snap(n_rail[1] + cap + spacing + 2 * contact))
    p_cross = (draw.snap(p_rail[0] - cap - spacing - 2 * contact), draw.snap(p_rail[0] - cap - spacing))
    if n_cross[1] > n_pad[0] - cap - spacing + 1e-9 or p_cross[0] < p_pad[1] + cap + spacing - 1e-9:
        raise ValueError(f"{NAME}: no room for the net1 crossing between the rail column and a pad")
    d.box("Metal1", net1_x - contact, n_drain[0] - cap, net1_x + contact, n_cross[1])
    d.box("Metal1", net1_x - contact, p_cross[0], net1_x + contact, p_drain[1] + cap)
    d.box("Metal1", net1_x - contact, n_cross[0], net1_pad_x + contact, n_cross[1])
    d.box("Metal1", net1_x - contact, p_cross[0], net1_pad_x + contact, p_cross[1])
    d.box("Metal1", net1_pad_x - contact, n_cross[0], net1_pad_x + contact, p_cross[1])

    # output X: drains joined on Metal1, Via1 to the pin
    n_drain = drain("n", "X", x_x)
    p_drain = drain("p", "X", x_x)
    x_track = draw.pin_track(rules, 4)
    d.box("Metal1", x_x - contact, n_drain[0] - cap, x_x + contact, p_drain[1] + cap)
    d.box("Metal1", x_x - contact, via_y - via_cap, x_track + via_half, via_y + via_cap)
    draw.via1(d, x_track, via_y)
    draw.metal2_pin(d, "X", 4, *pin_y)

    # sources to the rails
    draw.sources_to_rails(d, strips, "S", rail_xs)
    draw.sources_to_rails(d, strips, "R", layout.node_x["R"])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
