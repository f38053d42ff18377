# ==============================================================================
# ucBUF_X2.py : buffer layout, output stage of two fingers
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template

NAME = "ucBUF_X2"
SITES = 6

# net1 | A | rail | net1 | X | net1 | rail, the rail column shared by both stages
ITEMS = ["net1", ("G", "A"), "S", ("G", "net1"), "X", ("G", "net1"), "S"]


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
    # shared net1 pad, so the A pads run left under the net1 column to a
    # contact clear of the edge bar, and the strip ends Act.b short of the right bar
    probe = draw.place_strip(rules, draw.Strip("n", nmos.um("w"), length, ITEMS, 0.0))
    net1_offset = probe.node_x["net1"][0]
    a_lowest = bar + rules.rule("Gat.d") + rules.rule("Cnt.d") + contact
    column_gap = 2 * contact + rules.rule("M1.b")
    lowest = a_lowest + column_gap - net1_offset
    highest = width - bar - rules.rule("Act.b") - probe.x_right
    if highest < lowest - 1e-9:
        raise ValueError(f"{NAME}: the strip does not fit in {SITES} sites")
    x_left = draw.snap((lowest + highest) / 2)

    # devices
    strips = draw.device_pair(d, nmos, pmos, ITEMS, x_left)
    layout = strips["n"][0]
    net1_x = layout.node_x["net1"][0]
    x_x = layout.node_x["X"][0]
    rail_xs = layout.node_x["S"]
    a_gate = layout.gate_x[0][0]
    net1_gates = [x for x, net in layout.gate_x if net == "net1"]
    a_x = draw.snap((a_lowest + net1_x - column_gap) / 2)
    net1_pad_x = draw.snap(a_gate + length / 2 + rules.rule("Gat.b")
                           + rules.rule("Cnt.d") + contact)

    def drain(kind, node, x):
        return strips[kind][1][(node, x)]

    via_y = draw.snap(6 * pitch)
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    via_cap = rules.rule("V1.a") / 2 + rules.rule("V1.c1")
    pin_y = (draw.snap(3 * pitch), draw.snap(9 * pitch))

    # input A: pads left of the net1 column, joined on Metal1, Via1 to the pin
    n_pad = draw.gate_contact(d, "n", a_gate, a_x, length)
    p_pad = draw.gate_contact(d, "p", a_gate, a_x, length)
    d.box("Metal1", a_x - contact, n_pad[0] - cap, a_x + contact, p_pad[1] + cap)
    a_track = draw.pin_track(rules, 1)
    d.box("Metal1", a_x - contact, via_y - via_cap, a_track + via_half, via_y + via_cap)
    draw.via1(d, a_track, via_y)
    draw.metal2_pin(d, "A", 1, *pin_y)

    # net1: first-stage drains reach into the bands and meet the shared pads
    n_pad = draw.gate_contact(d, "n", net1_gates, net1_pad_x, length)
    p_pad = draw.gate_contact(d, "p", net1_gates, net1_pad_x, length)
    n_drain = drain("n", "net1", net1_x)
    p_drain = drain("p", "net1", net1_x)
    d.box("Metal1", net1_x - contact, n_drain[0] - cap, net1_x + contact, n_pad[1] + cap)
    d.box("Metal1", net1_x - contact, n_pad[0] - cap, net1_pad_x + contact, n_pad[1] + cap)
    d.box("Metal1", net1_x - contact, p_pad[0] - cap, net1_x + contact, p_drain[1] + cap)
    d.box("Metal1", net1_x - contact, p_pad[0] - cap, net1_pad_x + contact, p_pad[1] + cap)
    d.box("Metal1", net1_pad_x - contact, n_pad[0] - cap, net1_pad_x + contact, p_pad[1] + cap)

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
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
