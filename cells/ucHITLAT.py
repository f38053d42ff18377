# ==============================================================================
# ucHITLAT.py : pixel hit latch layout
# ==============================================================================
#
# Left to right: the reset inverter, with its two nMOS fingers about RB's
# column; the OAI21, its nMOS gates in the order RB, RB, QI, HIT, HIT and its
# pMOS gates RB, QI, HIT; the feedback and output inverters, which share their
# rail column and one QB pad. The storage nodes cross the cell apart: QB on
# its drain columns, joined by a short jog under the pMOS band, and on a
# Metal2 strap over the pMOS devices to the inverters' pad; QI on one line
# between the gate bands. The n1 columns meet on a Metal2 bar over the nMOS
# devices.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template, thmm

NAME = "ucHITLAT"
MOST_SITES = 16
RST_TRACK = 1
GRID = thmm.GRID
up = thmm.up


class LayoutError(ValueError):
    pass


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    thmm.check_sizes(NAME, schematic, rules)

    def size(kind, name):
        return {kind: (schematic.device(name).um("w"), schematic.device(name).um("l"))}

    contact = rules.rule("Cnt.a") / 2
    enclosure = rules.rule("Cnt.c")
    cap = rules.rule("M1.c1")
    wire = rules.rule("M1.b")
    pad_half = contact + rules.rule("Cnt.d")
    poly_space = rules.rule("Gat.b")
    apart = rules.rule("Act.b")
    bar = rules.t("bar_half_width")
    via = rules.rule("V1.a") / 2
    via_side = via + rules.rule("V1.c")
    via_end = via + rules.rule("V1.c1")
    strap_side = via + rules.rule("Mn.c")
    strap_end = via + rules.rule("M2.c1")
    metal2_space = rules.rule("Mn.b")
    pin_half = rules.t("pin_width") / 2
    least_width = rules.rule("Cnt.a") + 2 * enclosure
    landing_reach = draw.landing_span(rules, 0.0, 1)[1]

    def strip(kind, items, x_left, contacts=None, bare=()):
        found = draw.Strip(kind, least_width, rules.rule("Gat.a"), items, x_left,
                           contacts=dict(contacts or {}), bare=set(bare))
        return draw.place_strip(rules, found)

    def pair(items, x_left, contacts):
        found = [draw.Strip(kind, least_width, rules.rule("Gat.a"), items(kind), x_left,
                            contacts=dict(contacts.get(kind, {}))) for kind in ("n", "p")]
        return {placed.kind: placed for placed in draw.place_strips(rules, found)}

    def moved(kind, items, label, x, **options):
        """A strip placed so that the column `label` sits at x."""
        probe = strip(kind, items, 0.0, **options)
        return strip(kind, items, round(x - probe.node_x[label][0], 3), **options)

    def gates(placed, net):
        return [(x, length) for x, each, _, length in placed.gates if each == net]

    def pad_edges(placed, net, x_contact):
        found = gates(placed, net)
        return (min(x_contact - pad_half, min(x - length / 2 for x, length in found)),
                max(x_contact + pad_half, max(x + length / 2 for x, length in found)))

    # ------------------------------------------------------------------ placement
    reset_items = {"n": ["v0", ("G", "RST", size("n", "MNR1")), "rb",
                         ("G", "RST", size("n", "MNR2")), "v1"],
                   "p": ["v0", ("G", "RST", size("p", "MPR")), "rb"]}
    gate_items = {"n": ["n1a", ("G", "RB", size("n", "MNB1")), "qb", ("G", "RB", size("n", "MNB2")), "n1b",
                        ("G", "QI", size("n", "MNQ")), "v0", ("G", "HIT", size("n", "MNH1")), "n1c",
                        ("G", "HIT", size("n", "MNH2")), "v1"],
                  "p": ["v0", ("G", "RB", size("p", "MPB")), "qb", ("G", "QI", size("p", "MPQ")), "p1",
                        ("G", "HIT", size("p", "MPH")), "v1"]}
    output_items = lambda kind: ["qi", ("G", "QB", {**size("n", "MNI"), **size("p", "MPI")}), "S",
                                 ("G", "QB", {**size("n", "MNO"), **size("p", "MPO")}), "Q"]
    output_contacts = {"n": {"S": 1}, "p": {"S": 2}}

    # reset inverter: RB's column clear of the landing on RST's pad
    x_rst = draw.pin_track(rules, RST_TRACK)
    probe = strip("n", reset_items["n"], 0.0)
    x_reset = up(max(bar + apart, x_rst + via_side + wire + contact - probe.node_x["rb"][0]))
    reset = {"n": strip("n", reset_items["n"], x_reset)}
    x_rb_column = reset["n"].node_x["rb"][0]
    reset["p"] = moved("p", reset_items["p"], "rb", x_rb_column)
    rst_pad_right = max(pad_edges(reset[kind], "RST", x_rst)[1] for kind in reset)

    # OAI21: its pMOS QB column over the nMOS n1b column, so that the QI pads
    # of both bands line up on one column right of QB
    x_gate = up(max(reset["n"].x_right + apart, reset["p"].x_right + apart))
    oai = {"n": strip("n", gate_items["n"], x_gate)}
    oai["p"] = moved("p", gate_items["p"], "qb", oai["n"].node_x["n1b"][0], bare=("p1",))
    if oai["p"].x_left < reset["p"].x_right + apart - 1e-9:
        raise LayoutError(f"{NAME}: MPB reaches MPR")
    x_qb_n = oai["n"].node_x["qb"][0]
    x_qb_p = oai["p"].node_x["qb"][0]

    # RB's pads over the n1a column, Gat.b clear of RST's pads and Metal1-clear of QB's column
    x_rb = up(max(oai["n"].node_x["n1a"][0], rst_pad_right + poly_space + pad_half))
    if x_rb + contact + wire > x_qb_n - contact + 1e-9:
        raise LayoutError(f"{NAME}: RB's pads do not fit left of QB's nMOS column")

    # QI's pads as far right as HIT's pMOS gate allows, Metal1-clear of QB's pMOS column
    hit_gate_p = gates(oai["p"], "HIT")[0]
    hit_gate_n = gates(oai["n"], "HIT")[0]
    x_qi = draw.snap(math.floor((min(hit_gate_p[0] - hit_gate_p[1] / 2, hit_gate_n[0] - hit_gate_n[1] / 2)
                                 - poly_space - pad_half) / GRID + 1e-6) * GRID)
    if x_qi - contact - wire < x_qb_p + contact - 1e-9:
        raise LayoutError(f"{NAME}: QI's pads do not fit between QB's pMOS column and HIT's gates")
    qi_pad_right = max(pad_edges(oai[kind], "QI", x_qi)[1] for kind in oai)

    # HIT's pads on the first track clear of QI's pads, inside the nMOS pad
    hit_track = thmm.first_track_at_least(rules, max(qi_pad_right + poly_space + pad_half,
                                                     x_qi + contact + wire + via_side))
    x_hit = draw.pin_track(rules, hit_track)
    hit_pad_right = max(pad_edges(oai[kind], "HIT", x_hit)[1] for kind in oai)

    # inverters: Q's column on a track, the QI column clear of HIT's landing and pin
    probe = pair(output_items, 0.0, output_contacts)
    offset = probe["n"].node_x["qi"][0]
    g_first = min(x for x, net in probe["n"].gate_x if net == "QB") - offset
    l_first = max(item[3] for kind in probe for item in probe[kind].gates if item[1] == "QB")
    lowest = max(oai["n"].x_right + apart + offset, oai["p"].x_right + apart + offset,
                 x_hit + landing_reach + wire + contact,
                 x_hit + pin_half + metal2_space + contact,
                 hit_pad_right + poly_space + l_first / 2 - g_first)
    q_track = thmm.first_track_at_least(rules, lowest - offset + probe["n"].node_x["Q"][0])
    x_output = round(draw.pin_track(rules, q_track) - probe["n"].node_x["Q"][0], 3)
    output = pair(output_items, x_output, output_contacts)
    x_qi_column = output["n"].node_x["qi"][0]
    x_rail = output["n"].node_x["S"][0]
    x_q = output["n"].node_x["Q"][0]
    qb_gates = [x for x, net in output["n"].gate_x if net == "QB"]

    needed = max(output[kind].x_right for kind in output) + apart + bar
    sites = max(rules.t("min_sites_devices"), math.ceil(needed / rules.t("site_width") - 1e-9))
    if sites > MOST_SITES:
        raise LayoutError(f"{NAME}: the devices need {needed:.3f} um, more than {MOST_SITES} sites")

    # ------------------------------------------------------------------ drawing
    d = draw.Drawing(NAME, rules)
    template.frame(d, sites)
    groups = {}
    for group, placed in (("reset", reset), ("oai", oai), ("output", output)):
        groups[group] = {kind: (placed[kind], draw.draw_strip(d, placed[kind])) for kind in placed}

    def span(group, kind, label):
        placed, spans = groups[group][kind]
        return spans[(label, placed.node_x[label][0])]

    def pads(group, net, x):
        """Gate pads of `net` in both bands, contacted at x; {kind: Metal1 span}."""
        found = {}
        for kind, (placed, _) in groups[group].items():
            found_gates = gates(placed, net)
            length = max(length for _, length in found_gates)
            c0, c1 = draw.gate_contact(d, kind, [x for x, _ in found_gates], x, length)
            found[kind] = (c0 - cap, c1 + cap)
            d.box("Metal1", x - contact, c0 - cap, x + contact, c1 + cap)
        return found

    def to_rail(x, kind, bottom, top):
        if kind == "n":
            d.box("Metal1", x - contact, 0.0, x + contact, top + cap)
        else:
            d.box("Metal1", x - contact, bottom - cap, x + contact, rules.t("height"))

    def rails(group, labels):
        for kind, (placed, _) in groups[group].items():
            for label in labels.get(kind, ()):
                to_rail(placed.node_x[label][0], kind, *span(group, kind, label))

    band_n = rules.t("nmos_gate_band")
    band_p = rules.t("pmos_gate_band")
    centre_n = draw.snap((band_n[0] + band_n[1]) / 2)
    centre_p = draw.snap((band_p[0] + band_p[1]) / 2)
    pad_bottom_p = draw.snap(centre_p - contact - rules.rule("Cnt.d"))

    # channel lines: QB's jog under the pMOS pads, QI's line in the middle
    jog = (round(min(band_p[0], pad_bottom_p) - 2 * contact, 3), min(band_p[0], pad_bottom_p))
    qi_line = (draw.snap((band_n[1] + jog[0]) / 2 - contact), draw.snap((band_n[1] + jog[0]) / 2 + contact))
    if qi_line[1] + wire > jog[0] + 1e-9 or qi_line[0] - wire < centre_n + contact + cap - 1e-9:
        raise LayoutError(f"{NAME}: QB's jog and QI's line do not fit between the gate bands")

    # ------------------------------------------------------------------ reset inverter
    rails("reset", {"n": ("v0", "v1"), "p": ("v0",)})
    found = pads("reset", "RST", x_rst)
    for kind in ("n", "p"):
        draw.via1_landing(d, x_rst, draw.snap(sum(found[kind]) / 2), -1)
    draw.metal2_pin(d, "RST", RST_TRACK, draw.snap(sum(found["n"]) / 2 - strap_end),
                    draw.snap(sum(found["p"]) / 2 + strap_end))

    # RB: one column from drain to drain, joined to the RB pads in both bands
    d.box("Metal1", x_rb_column - contact, span("reset", "n", "rb")[0] - cap,
          x_rb_column + contact, span("reset", "p", "rb")[1] + cap)
    found = pads("oai", "RB", x_rb)
    for kind in ("n", "p"):
        d.box("Metal1", x_rb_column - contact, found[kind][0], x_rb + contact, found[kind][1])

    # ------------------------------------------------------------------ OAI21
    rails("oai", {"n": ("v0", "v1"), "p": ("v0", "v1")})

    # n1: a Via1 on each column at one height, joined on Metal2 over the nMOS devices
    labels = ("n1a", "n1b", "n1c")
    columns = {label: (oai["n"].node_x[label][0], span("oai", "n", label)) for label in labels}
    n1_y = max(draw.snap(sum(contacts) / 2) for _, contacts in columns.values())
    for label, (x, contacts) in columns.items():
        if n1_y - via_end > contacts[1] + cap - 1e-9 or n1_y + via_end < contacts[0] - cap + 1e-9:
            raise LayoutError(f"{NAME}: the n1 Via1 at y = {n1_y} misses the {label} column")
        draw.via1_landing(d, x, n1_y, 1)
    d.box("Metal2", columns["n1a"][0] - strap_end, n1_y - strap_side,
          columns["n1c"][0] + strap_end, n1_y + strap_side)

    # QB: the nMOS drain up to the jog, the pMOS drain down to it
    d.box("Metal1", x_qb_n - contact, span("oai", "n", "qb")[0] - cap, x_qb_n + contact, jog[1])
    d.box("Metal1", x_qb_n - contact, jog[0], x_qb_p + contact, jog[1])
    d.box("Metal1", x_qb_p - contact, jog[0], x_qb_p + contact, span("oai", "p", "qb")[1] + cap)
    d.text("Metal1.text", "QB", x_qb_n, draw.snap(sum(jog) / 2))

    # QI's pads joined on one column, HIT's on the pin
    found = pads("oai", "QI", x_qi)
    d.box("Metal1", x_qi - contact, found["n"][0], x_qi + contact, found["p"][1])
    found = pads("oai", "HIT", x_hit)
    for kind in ("n", "p"):
        draw.via1_landing(d, x_hit, draw.snap(sum(found[kind]) / 2), 1)
    draw.metal2_pin(d, "HIT", hit_track, draw.snap(sum(found["n"]) / 2 - strap_end),
                    draw.snap(sum(found["p"]) / 2 + strap_end))

    # ------------------------------------------------------------------ inverters
    draw.sources_to_rails(d, groups["output"], "S", [x_rail])

    # QI: drains joined on one column, across to the pads on QI's line
    d.box("Metal1", x_qi_column - contact, span("output", "n", "qi")[0] - cap,
          x_qi_column + contact, span("output", "p", "qi")[1] + cap)
    d.box("Metal1", x_qi - contact, qi_line[0], x_qi_column + contact, qi_line[1])
    d.text("Metal1.text", "QI", draw.snap((x_qi + x_qi_column) / 2), draw.snap(sum(qi_line) / 2))

    # QB: one pad a band over the rail column; a Metal2 strap from the top of
    # the OAI's pMOS drain over the pMOS devices and down the rail column
    l_qb = max(item[3] for kind in output for item in output[kind].gates if item[1] == "QB")
    found = pads("output", "QB", x_rail)
    ends = {kind: draw.snap(sum(found[kind]) / 2) for kind in found}
    for kind in ("n", "p"):
        draw.via1_landing(d, x_rail, ends[kind], 1)
    top = span("oai", "p", "qb")[1]
    y_strap = draw.snap(top + cap - via_end)
    draw.via1(d, x_qb_p, y_strap)
    d.box("Metal2", x_qb_p - strap_end, y_strap - strap_side, x_rail + strap_side, y_strap + strap_side)
    d.box("Metal2", x_rail - strap_side, ends["n"] - strap_end, x_rail + strap_side, y_strap + strap_side)
    if y_strap - strap_side < centre_p + strap_side + metal2_space - 1e-9:
        raise LayoutError(f"{NAME}: QB's strap comes too near HIT's pin")

    # Q: drains joined on one column, the pin over the nMOS drain, below QB's strap
    d.box("Metal1", x_q - contact, span("output", "n", "Q")[0] - cap, x_q + contact, span("output", "p", "Q")[1] + cap)
    y_q = draw.snap(sum(span("output", "n", "Q")) / 2)
    draw.via1(d, x_q, y_q)
    length = 2 * rules.t("track_pitch_y")
    draw.metal2_pin(d, "Q", q_track, draw.snap(y_q - length / 2), draw.snap(y_q + length / 2))

    thmm.check_drawn(NAME, d, [], [])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
