# ==============================================================================
# ucC2.py : two-input semi-static C-element layout
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template

NAME = "ucC2"
SITES = 9

# pin and strap tracks
A_TRACK, B_TRACK, Z_TRACK, X_TRACK = 1, 2, 4, 6


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    def size(nmos, pmos):
        return {kind: (schematic.device(name).um("w"), schematic.device(name).um("l"))
                for kind, name in (("n", nmos), ("p", pmos))}

    stack = {"n": schematic.device("MN1"), "p": schematic.device("MP1")}

    d = draw.Drawing(NAME, rules)
    template.frame(d, SITES)
    contact = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    pitch = rules.t("track_pitch_y")
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")

    # devices: rail | A | stack node | B | X | keeper | rail | output | Z
    items = ["S", ("G", "A", size("MN1", "MP1")), "mid", ("G", "B", size("MN2", "MP2")), "X",
             ("G", "Z", size("MNK", "MPK")), "S", ("G", "X", size("MNO", "MPO")), "Z"]

    # placement: Activ Act.b clear of the left edge bar, and the X column clear of B's via
    probe = draw.place_strips(rules, [draw.Strip(kind, device.um("w"), device.um("l"), items, 0.0)
                                      for kind, device in stack.items()])[0]
    lowest = [rules.t("bar_half_width") + rules.rule("Act.b"),
              draw.pin_track(rules, B_TRACK) + via_half + rules.rule("M1.b") + contact - probe.node_x["X"][0]]
    x_left = math.ceil(max(lowest) / 0.005 - 1e-6) * 0.005
    strips = draw.device_pair(d, stack["n"], stack["p"], items, round(x_left, 3))
    layout = strips["n"][0]
    gates = {net: [x for x, each in layout.gate_x if each == net] for net in ("A", "B", "Z", "X")}
    x_col = layout.node_x["X"][0]
    z_col = layout.node_x["Z"][0]

    def column(kind, node, x):
        return strips[kind][1][(node, x)]

    def landing(x, y, side):
        """A Via1 on a gate pad, its Metal1 widened towards `side` to the least Metal1 area."""
        draw.via1(d, x, y)
        height = rules.rule("V1.a") + 2 * rules.rule("V1.c1")
        width = math.ceil(rules.rule("M1.d") / height / 0.005 - 1e-6) * 0.005
        x0, x1 = (x - via_half, x - via_half + width) if side > 0 else (x + via_half - width, x + via_half)
        d.box("Metal1", x0, y - height / 2, x1, y + height / 2)

    def pads(net, track):
        """Gate pads of `net` in both bands, contacted on a track; their Metal1 spans."""
        x = draw.pin_track(rules, track)
        found = {}
        for kind in ("n", "p"):
            length = max(size[3] for size in strips[kind][0].gates if size[1] == net)
            c0, c1 = draw.gate_contact(d, kind, gates[net], x, length)
            found[kind] = (c0 - cap, c1 + cap)
            d.box("Metal1", x - contact, c0 - cap, x + contact, c1 + cap)
        return x, found

    pin_y = (draw.snap(3 * pitch), draw.snap(9 * pitch))
    x_line = draw.snap(5 * pitch)
    z_line = draw.snap(6 * pitch)

    # inputs A and B: pads joined on Metal1, Via1 to the pin
    for net, track in (("A", A_TRACK), ("B", B_TRACK)):
        x, found = pads(net, track)
        d.box("Metal1", x - contact, found["n"][0], x + contact, found["p"][1])
        draw.via1(d, x, z_line)
        draw.metal2_pin(d, net, track, *pin_y)

    # X: drains joined on Metal1, across to the output gates' Metal2 strap
    n_drain = column("n", "X", x_col)
    p_drain = column("p", "X", x_col)
    d.box("Metal1", x_col - contact, n_drain[0] - cap, x_col + contact, p_drain[1] + cap)
    d.text("Metal1.text", "X", x_col, x_line)
    x_strap, found = pads("X", X_TRACK)
    ends = [draw.snap(sum(found[kind]) / 2) for kind in ("n", "p")]
    for y in ends:
        landing(x_strap, y, -1)
    d.box("Metal1", x_col - contact, x_line - contact, x_strap, x_line + contact)
    draw.via1(d, x_strap, x_line)
    side = rules.rule("V1.a") / 2 + rules.rule("Mn.c")
    end = rules.rule("V1.a") / 2 + rules.rule("M2.c1")
    d.box("Metal2", x_strap - side, ends[0] - end, x_strap + side, ends[1] + end)

    # Z: drains joined on Metal1, across to the pin, which carries the keeper's gate pads
    n_drain = column("n", "Z", z_col)
    p_drain = column("p", "Z", z_col)
    d.box("Metal1", z_col - contact, n_drain[0] - cap, z_col + contact, p_drain[1] + cap)
    z_pin, found = pads("Z", Z_TRACK)
    for kind in ("n", "p"):
        landing(z_pin, draw.snap(sum(found[kind]) / 2), 1)
    d.box("Metal1", z_pin, z_line - contact, z_col + contact, z_line + contact)
    draw.via1(d, z_pin, z_line)
    draw.metal2_pin(d, "Z", Z_TRACK, *pin_y)

    # sources to the rails
    draw.sources_to_rails(d, strips, "S", layout.node_x["S"])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
