# ==============================================================================
# ucHITLAT.py : pixel hit latch layout
# ==============================================================================
#
# Left to right: the reset inverter; the OAI21 with its nMOS and pMOS gates in
# one order (RB, QI, HIT); the feedback and output inverters, which share their
# rail column and one QB pad. RB's column carries both RB pads. QB and QI cross
# the cell on three Metal1 lines between the gate bands; QI's two lines meet on
# a Metal2 strap at its drain column, so that the QB line passes under it. The
# nMOS n1 columns meet on a bar in the top of the nMOS zone.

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

# columns of each group: the net of each column label, per kind
RESET_NETS = {"n": {"a0": "VSS", "a1": "RB"}, "p": {"a0": "VDD", "a1": "RB"}}
GATE_NETS = {"n": {"c0": "QB", "c1": "n1", "c2": "VSS", "c3": "n1"},
             "p": {"c0": "VDD", "c1": "QB", "c2": "p1", "c3": "VDD"}}


class LayoutError(ValueError):
    pass


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    thmm.check_sizes(NAME, schematic, rules)
    size = lambda nmos, pmos: thmm.size(schematic, nmos, pmos)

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
    pin_half = rules.t("pin_width") / 2
    metal2_space = rules.rule("Mn.b")
    least_width = rules.rule("Cnt.a") + 2 * enclosure

    # a Via1 landing on a gate pad, widened on both sides to the least Metal1 area
    landing_height = 2 * via_end
    landing_half = max(via_side, up(rules.rule("M1.d") / landing_height / 2))

    def strips_of(items, x_left, contacts=None, bare=None):
        found = [draw.Strip(kind, least_width, rules.rule("Gat.a"), items, x_left,
                            contacts=dict((contacts or {}).get(kind, {})),
                            bare=set((bare or {}).get(kind, ())))
                 for kind in ("n", "p")]
        return draw.place_strips(rules, found)

    def gate(strips, net, at=0):
        found = [item for item in strips[0].gates if item[1] == net][at]
        length = max(next(item for item in strip.gates if item[0] == found[0])[3] for strip in strips)
        return found[0], length

    # ------------------------------------------------------------------ placement
    reset_items = ["a0", ("G", "RST", size("MNR", "MPR")), "a1"]
    gate_items = ["c0", ("G", "RB", size("MNB", "MPB")), "c1", ("G", "QI", size("MNQ", "MPQ")),
                  "c2", ("G", "HIT", size("MNH", "MPH")), "c3"]
    output_items = ["QI", ("G", "QB", size("MNI", "MPI")), "S", ("G", "QB", size("MNO", "MPO")), "Q"]
    gate_contacts = {"n": {"c2": 1}}
    gate_bare = {"n": {"c1", "c3"}, "p": {"c2"}}
    output_contacts = {"n": {"S": 1}, "p": {"S": 2}}

    # reset inverter: RB's column clear of the landing of RST's pad
    x_rst = draw.pin_track(rules, RST_TRACK)
    probe = strips_of(reset_items, 0.0)[0]
    x_reset = up(max(bar + apart, x_rst + via_side + wire + contact - probe.node_x["a1"][0]))
    reset = strips_of(reset_items, x_reset)
    x_a1 = reset[0].node_x["a1"][0]
    g_rst, l_rst = gate(reset, "RST")
    rst_pad_right = max(x_rst + pad_half, g_rst + l_rst / 2)

    # RB's pads contacted beside its column, Gat.b clear of RST's pads
    x_rb = up(max(x_a1, rst_pad_right + poly_space + pad_half))

    # OAI21: QB's nMOS column Metal1-spaced from the RB pads
    probe = strips_of(gate_items, 0.0)[0]
    x_gate = up(max(reset[0].x_right + apart, x_rb + 2 * contact + wire - probe.node_x["c0"][0]))
    oai = strips_of(gate_items, x_gate, gate_contacts, gate_bare)
    column = {label: oai[0].node_x[label][0] for label in ("c0", "c1", "c2", "c3")}
    g_rb, l_rb = gate(oai, "RB")
    g_qi, l_qi = gate(oai, "QI")
    g_hit, l_hit = gate(oai, "HIT")

    # QI's pads clear of QB's pMOS column and of the RB pads; HIT's on the first track after
    x_qi = up(max(column["c1"] + 2 * contact + wire, g_rb + l_rb / 2 + poly_space + pad_half))
    qi_pad_right = max(x_qi + pad_half, g_qi + l_qi / 2)
    hit_track = thmm.first_track_at_least(rules, max(qi_pad_right + poly_space + pad_half,
                                                     x_qi + contact + wire + landing_half))
    x_hit = draw.pin_track(rules, hit_track)
    hit_pad_right = max(x_hit + pad_half, g_hit + l_hit / 2)

    # inverters: QI's column clear of HIT's landings and pin, Q's column on a track
    probe = strips_of(output_items, 0.0, output_contacts)[0]
    offset = probe.node_x["QI"][0]
    g_first = min(x for x, net in probe.gate_x if net == "QB") - offset
    l_first = max(item[3] for item in probe.gates if item[1] == "QB")
    lowest = max(oai[0].x_right + apart + offset,
                 x_hit + landing_half + wire + contact,
                 x_hit + pin_half + metal2_space + strap_side,
                 hit_pad_right + poly_space + l_first / 2 - g_first)
    q_track = thmm.first_track_at_least(rules, lowest - offset + probe.node_x["Q"][0])
    x_output = round(draw.pin_track(rules, q_track) - probe.node_x["Q"][0], 3)
    output = strips_of(output_items, x_output, output_contacts)
    x_qi_column = output[0].node_x["QI"][0]
    x_rail = output[0].node_x["S"][0]
    x_q = output[0].node_x["Q"][0]
    qb_gates = [x for x, net in output[0].gate_x if net == "QB"]

    needed = output[0].x_right + apart + bar
    sites = max(rules.t("min_sites_devices"), math.ceil(needed / rules.t("site_width") - 1e-9))
    if sites > MOST_SITES:
        raise LayoutError(f"{NAME}: the devices need {needed:.3f} um, more than {MOST_SITES} sites")

    # ------------------------------------------------------------------ drawing
    d = draw.Drawing(NAME, rules)
    template.frame(d, sites)
    reset = {strip.kind: (strip, draw.draw_strip(d, strip)) for strip in reset}
    oai = {strip.kind: (strip, draw.draw_strip(d, strip)) for strip in oai}
    output = {strip.kind: (strip, draw.draw_strip(d, strip)) for strip in output}

    def span(strips, kind, label):
        strip, spans = strips[kind]
        return spans[(label, strip.node_x[label][0])]

    def pads(strips, gates, x, length):
        """Gate pads in both bands, contacted at x; {kind: Metal1 span}."""
        found = {}
        for kind in ("n", "p"):
            c0, c1 = draw.gate_contact(d, kind, gates, x, length)
            found[kind] = (c0 - cap, c1 + cap)
            d.box("Metal1", x - contact, c0 - cap, x + contact, c1 + cap)
        return found

    def to_rail(x, kind, bottom, top):
        if kind == "n":
            d.box("Metal1", x - contact, 0.0, x + contact, top + cap)
        else:
            d.box("Metal1", x - contact, bottom - cap, x + contact, rules.t("height"))

    def pad_landing(x, y):
        draw.via1(d, x, y)
        d.box("Metal1", x - landing_half, y - via_end, x + landing_half, y + via_end)

    # Metal1 lines between the gate bands: QI low, QB, QI high
    band_n = rules.t("nmos_gate_band")
    band_p = rules.t("pmos_gate_band")
    centre_n = draw.snap((band_n[0] + band_n[1]) / 2)
    centre_p = draw.snap((band_p[0] + band_p[1]) / 2)
    low = (round(centre_n + via_end + wire, 3), round(centre_n + via_end + wire + 2 * via_side, 3))
    middle = (round(low[1] + wire, 3), round(low[1] + wire + 2 * contact, 3))
    high = (round(middle[1] + wire, 3), round(middle[1] + wire + 2 * via_side, 3))
    if high[1] + wire > centre_p - via_end + 1e-9:
        raise LayoutError(f"{NAME}: the QI and QB lines do not fit between the gate bands")

    # ------------------------------------------------------------------ reset inverter
    for kind in ("n", "p"):
        bottom, top = span(reset, kind, "a0")
        to_rail(reset[kind][0].node_x["a0"][0], kind, bottom, top)
    found = pads(reset, g_rst, x_rst, l_rst)
    for kind in ("n", "p"):
        draw.via1_landing(d, x_rst, draw.snap(sum(found[kind]) / 2), -1)
    draw.metal2_pin(d, "RST", RST_TRACK, min(3 * rules.t("track_pitch_y"), centre_n - via_end),
                    max(9 * rules.t("track_pitch_y"), centre_p + via_end))

    # RB: one column from drain to drain, joined to the RB pads beside it
    bottom = span(reset, "n", "a1")[0]
    top = span(reset, "p", "a1")[1]
    d.box("Metal1", x_a1 - contact, bottom - cap, x_a1 + contact, top + cap)
    found = pads(oai, g_rb, x_rb, l_rb)
    for kind in ("n", "p"):
        d.box("Metal1", x_a1 - contact, found[kind][0], x_rb + contact, found[kind][1])

    # ------------------------------------------------------------------ OAI21
    # n1: one contact at each end of a bar above VSS's column, under the pads
    vss_top = span(oai, "n", "c2")[1] + cap
    n1 = (round(vss_top + wire, 3), round(vss_top + wire + 2 * contact, 3))
    activ_bottom = min(draw.band_side(rules, oai["n"][0], width)[0]
                       for label, x, width in oai["n"][0].nodes if label in ("c1", "c3"))
    if n1[0] < activ_bottom + enclosure - 1e-9 or n1[1] > rules.t("nmos_zone")[1] - enclosure + 1e-9 \
            or n1[1] + wire > centre_n - via_end + 1e-9:
        widest = max(item[2] for item in oai["n"][0].gates if item[1] in ("QI", "HIT"))
        raise LayoutError(f"{NAME}: MNH and MNQ, {widest} um wide at most, leave no room for the n1 bar "
                          f"between their VSS contact and the gate pads")
    for label in ("c1", "c3"):
        d.box("Cont", column[label] - contact, n1[0], column[label] + contact, n1[1])
    d.box("Metal1", column["c1"] - contact - cap, n1[0], column["c3"] + contact + cap, n1[1])
    to_rail(column["c2"], "n", *span(oai, "n", "c2"))
    for label in ("c0", "c3"):
        to_rail(column[label], "p", *span(oai, "p", label))

    # QB: the nMOS drain up and the pMOS drain down to the QB line
    d.box("Metal1", column["c0"] - contact, span(oai, "n", "c0")[0] - cap, column["c0"] + contact, middle[1])
    d.box("Metal1", column["c1"] - contact, middle[0], column["c1"] + contact, span(oai, "p", "c1")[1] + cap)

    # QI's pads: the nMOS pad to the low line, the pMOS pad to the high line
    found = pads(oai, g_qi, x_qi, l_qi)
    d.box("Metal1", x_qi - contact, found["n"][0], x_qi + contact, low[1])
    d.box("Metal1", x_qi - contact, high[0], x_qi + contact, found["p"][1])

    # HIT's pads on the pin
    found = pads(oai, g_hit, x_hit, l_hit)
    for kind in ("n", "p"):
        pad_landing(x_hit, draw.snap(sum(found[kind]) / 2))
    draw.metal2_pin(d, "HIT", hit_track, min(3 * rules.t("track_pitch_y"), centre_n - via_end),
                    max(9 * rules.t("track_pitch_y"), centre_p + via_end))

    # ------------------------------------------------------------------ inverters
    draw.sources_to_rails(d, output, "S", [x_rail])

    # QI: drains to the two lines, which meet on a Metal2 strap over the column
    d.box("Metal1", x_qi_column - contact, span(output, "n", "QI")[0] - cap, x_qi_column + contact, low[1])
    d.box("Metal1", x_qi_column - contact, high[0], x_qi_column + contact, span(output, "p", "QI")[1] + cap)
    for line in (low, high):
        d.box("Metal1", x_qi - contact, line[0], x_qi_column + via_end, line[1])
        draw.via1(d, x_qi_column, draw.snap(sum(line) / 2), metal1_endcap="x")
    d.box("Metal2", x_qi_column - strap_side, draw.snap(sum(low) / 2) - strap_end,
          x_qi_column + strap_side, draw.snap(sum(high) / 2) + strap_end)
    d.text("Metal1.text", "QI", draw.snap((x_qi + x_qi_column) / 2), draw.snap(sum(low) / 2))

    # QB: one pad a band over the rail column, joined across and to the QB line
    l_qb = max(item[3] for strip, _ in output.values() for item in strip.gates if item[1] == "QB")
    found = pads(output, qb_gates, x_rail, l_qb)
    d.box("Metal1", x_rail - contact, found["n"][0], x_rail + contact, found["p"][1])
    d.box("Metal1", column["c0"] - contact, middle[0], x_rail + contact, middle[1])
    d.text("Metal1.text", "QB", draw.snap((column["c0"] + x_rail) / 2), draw.snap(sum(middle) / 2))

    # Q: drains joined by the pin
    ends = []
    for kind in ("n", "p"):
        y = draw.snap(sum(span(output, kind, "Q")) / 2)
        draw.via1_landing(d, x_q, y, 1)
        ends.append(y)
    draw.metal2_pin(d, "Q", q_track, min(3 * rules.t("track_pitch_y"), ends[0] - via_end),
                    max(9 * rules.t("track_pitch_y"), ends[1] + via_end))

    thmm.check_drawn(NAME, d, [], [])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
