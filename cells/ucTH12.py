# ==============================================================================
# ucTH12.py : NCL TH12 gate layout
# ==============================================================================
#
# One row of gates B, A, X. The nMOS columns are VSS | X | VSS and the pMOS
# columns X | p1 | VDD, so the inverter shares the rail column. The inputs'
# pads and lines fill the gate bands and the channel, so X runs on Metal2 below
# and above them to the inverter's pads. Those pads sit right of Z's column,
# away from A's line, because X swings against A and a coupling between them
# counts about twice in A's input capacitance.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template, thmm

NAME = "ucTH12"
MOST_SITES = 8
SEARCH_STEPS = 96
B_TRACK = 1
GRID = thmm.GRID
up = thmm.up

# outer | B | inner | A | rail | X | Z
ITEMS = ("outer", "B", "inner", "A", "S", "X", "Z")


class LayoutError(ValueError):
    pass


def items(schematic):
    sizes = {"B": thmm.size(schematic, "MN2", "MP2"),
             "A": thmm.size(schematic, "MN1", "MP1"),
             "X": thmm.size(schematic, "MNO", "MPO")}
    return [("G", name, sizes[name]) if name in sizes else name for name in ITEMS]


def strips_at(rules, schematic, x_left):
    found = [draw.Strip(kind, schematic.device(f"M{kind.upper()}O").um("w"), rules.rule("Gat.a"),
                        items(schematic), x_left, bare={"inner"} if kind == "p" else set())
             for kind in ("n", "p")]
    return {strip.kind: strip for strip in draw.place_strips(rules, found)}


def placement(rules, schematic):
    """The first row position from the left ring whose pads, lines and pins all fit; the
    strips, the tracks of B, A and Z and the x of the inverter's pads."""
    contact = rules.rule("Cnt.a") / 2
    pad_half = contact + rules.rule("Cnt.d")
    poly_space = rules.rule("Gat.b")
    wire = rules.rule("M1.b")
    via_side = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    metal2_half = rules.rule("V1.a") / 2 + rules.rule("Mn.c")
    metal2_space = rules.rule("Mn.b")
    edge = rules.t("bar_half_width") + rules.rule("Act.b")
    pitch = rules.t("pin_track_pitch")

    def gate_span(strips, net):
        spans = [(x - length / 2, x + length / 2) for strip in strips.values()
                 for x, each, _, length in strip.gates if each == net]
        return min(left for left, _ in spans), max(right for _, right in spans)

    def pad_span(strips, net, x):
        left, right = gate_span(strips, net)
        return min(left, x - pad_half), max(right, x + pad_half)

    for step in range(SEARCH_STEPS):
        strips = strips_at(rules, schematic, round(up(edge) + step * GRID, 3))
        layout = strips["n"]
        x_z = layout.node_x["Z"][0]

        # A's pad Gat.b clear of B's gate, B's pad one pitch left of it
        x_a = draw.pin_track(rules, thmm.first_track_at_least(
            rules, gate_span(strips, "B")[1] + poly_space + pad_half))
        x_b = round(x_a - pitch, 3)
        if x_b < draw.pin_track(rules, B_TRACK) - 1e-9:
            continue
        b_pad = pad_span(strips, "B", x_b)
        a_pad = pad_span(strips, "A", x_a)
        if b_pad[1] + poly_space > min(a_pad[0], gate_span(strips, "A")[0]) + 1e-9:
            continue
        if b_pad[0] < edge - rules.rule("Act.b") + rules.rule("Gat.d") - 1e-9:
            continue

        # Z's pin on the next track whose pin and Via1 clear A's
        z_track = thmm.first_track_at_least(rules, x_a + max(2 * metal2_half + metal2_space,
                                                             2 * via_side + wire))
        x_zpin = draw.pin_track(rules, z_track)

        # the inverter's pads right of Z's column, their Metal2 clear of Z's pin
        x_x = up(max(x_z + contact + wire + via_side,
                     x_zpin + rules.t("pin_width") / 2 + metal2_space + metal2_half))
        needed = max(max(strip.x_right for strip in strips.values()) + edge,
                     x_x + pad_half + rules.t("bar_half_width") + rules.rule("Gat.d"),
                     draw.landing_span(rules, x_x, 1)[1] + wire / 2)
        sites = max(rules.t("min_sites_devices"), math.ceil(needed / rules.t("site_width") - 1e-9))
        if sites > MOST_SITES:
            raise LayoutError(f"{NAME}: the devices need more than {MOST_SITES} sites")
        return strips, sites, (x_b, x_a, x_x), z_track
    raise LayoutError(f"{NAME}: no row position within {SEARCH_STEPS} grid steps fits the pads of "
                      f"MN1, MN2, MP1, MP2 and the inverter between the columns")


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    thmm.check_sizes(NAME, schematic, rules)
    placed, sites, (x_b, x_a, x_x), z_track = placement(rules, schematic)
    a_track = round((x_a - rules.t("pin_track_offset")) / rules.t("pin_track_pitch"))
    b_track = a_track - 1

    d = draw.Drawing(NAME, rules)
    template.frame(d, sites)
    strips = {kind: (strip, draw.draw_strip(d, strip)) for kind, strip in placed.items()}
    layout = placed["n"]
    contact = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    pitch = rules.t("track_pitch_y")
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    via_cap = rules.rule("V1.a") / 2 + rules.rule("V1.c1")
    strap_side = rules.rule("V1.a") / 2 + rules.rule("Mn.c")
    strap_end = rules.rule("V1.a") / 2 + rules.rule("M2.c1")
    pin_y = (draw.snap(5 * pitch), draw.snap(7 * pitch))
    via_y = draw.snap(6 * pitch)

    def column(kind, node):
        strip, spans = strips[kind]
        x = strip.node_x[node][0]
        return x, spans[(node, x)]

    def pads(net, x, joined=True):
        """Gate pads of `net` in both bands, contacted at x, joined on Metal1 unless told
        otherwise; their centres."""
        centres = {}
        for kind, (strip, _) in strips.items():
            found = [(gate_x, length) for gate_x, each, _, length in strip.gates if each == net]
            c0, c1 = draw.gate_contact(d, kind, [gate_x for gate_x, _ in found], x,
                                       max(length for _, length in found))
            d.box("Metal1", x - contact, c0 - cap, x + contact, c1 + cap)
            centres[kind] = (c0, c1)
        if joined:
            d.box("Metal1", x - contact, centres["n"][0] - cap, x + contact, centres["p"][1] + cap)
        return {kind: draw.snap(sum(span) / 2) for kind, span in centres.items()}

    # inputs: pads joined on Metal1, Via1 to the pin between the bands
    for net, x, track in (("B", x_b, b_track), ("A", x_a, a_track)):
        pads(net, x)
        draw.via1(d, x, via_y)
        draw.metal2_pin(d, net, track, *pin_y)

    # X: the nMOS middle column, stretched below its single contact to the
    # least Metal1 area, and the pMOS left column reach the inverter's pads on Metal2
    x_n, n_span = column("n", "inner")
    x_p, p_span = column("p", "outer")
    y_p = draw.snap(sum(p_span) / 2)
    bottom = draw.snap(rules.t("rail_width") / 2 + rules.rule("M1.b"))
    y_n = draw.snap(bottom + via_cap)
    d.box("Metal1", x_n - contact, bottom, x_n + contact, n_span[1] + cap)
    centres = pads("X", x_x, joined=False)
    draw.via1(d, x_n, y_n)
    draw.via1(d, x_p, y_p)
    for kind in ("n", "p"):
        draw.via1_landing(d, x_x, centres[kind], 1)
    d.box("Metal2", x_n - strap_end, y_n - strap_side, x_x + strap_side, y_n + strap_side)
    d.box("Metal2", x_p - strap_end, y_p - strap_side, x_x + strap_side, y_p + strap_side)
    d.box("Metal2", x_x - strap_side, y_n - strap_side, x_x + strap_side, y_p + strap_side)

    # Z: drains joined on Metal1, across to the pin
    x_z, n_drain = column("n", "Z")
    _, p_drain = column("p", "Z")
    z_pin = draw.pin_track(rules, z_track)
    d.box("Metal1", x_z - contact, n_drain[0] - cap, x_z + contact, p_drain[1] + cap)
    d.box("Metal1", min(x_z - contact, z_pin - via_half), via_y - via_cap,
          max(x_z + contact, z_pin + via_half), via_y + via_cap)
    draw.via1(d, z_pin, via_y)
    draw.metal2_pin(d, "Z", z_track, *pin_y)

    # rails: nMOS outer and shared columns to VSS, the pMOS shared column to VDD
    for kind, node, rail in (("n", "outer", 0.0), ("n", "S", 0.0), ("p", "S", rules.t("height"))):
        x, (bottom, top) = column(kind, node)
        if kind == "n":
            d.box("Metal1", x - contact, rail, x + contact, top + cap)
        else:
            d.box("Metal1", x - contact, bottom - cap, x + contact, rail)

    thmm.check_drawn(NAME, d, [], [])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
