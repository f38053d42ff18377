# ==============================================================================
# ucINV_X1.py : inverter layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template

NAME = "ucINV_X1"
SITES = 4
A_TRACK = 0
Y_TRACK = 3


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    nmos = schematic.device("MN0")
    pmos = schematic.device("MP0")
    d = draw.Drawing(NAME, rules)
    template.frame(d, SITES)

    # devices, source on pin track 1 and drain on track 2
    strips, source_x, gate_x, drain_x = draw.single_pair(d, nmos, pmos, "A")
    length = nmos.um("l")

    # input A: gate pads joined by a strap on pin track A_TRACK, away from the Y drain column
    contact = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    n_pad = draw.gate_contact(d, "n", gate_x, source_x, length)
    p_pad = draw.gate_contact(d, "p", gate_x, source_x, length)
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    a_track = draw.pin_track(rules, A_TRACK)
    d.box("Metal1", a_track - contact, n_pad[0] - cap, a_track + contact, p_pad[1] + cap)
    for pad in (n_pad, p_pad):
        d.box("Metal1", a_track - contact, pad[0] - cap, source_x + contact, pad[1] + cap)
    pin_y = (draw.snap(5 * rules.t("track_pitch_y")), draw.snap(7 * rules.t("track_pitch_y")))
    via_y = draw.snap(6 * rules.t("track_pitch_y"))
    draw.via1(d, a_track, via_y)
    draw.metal2_pin(d, "A", A_TRACK, *pin_y)

    # output Y: drain column, jog to the pin two tracks clear of A
    n_drain = strips["n"][1][("D", drain_x)]
    p_drain = strips["p"][1][("D", drain_x)]
    y_track = draw.pin_track(rules, Y_TRACK)
    via_cap = rules.rule("V1.a") / 2 + rules.rule("V1.c1")
    d.box("Metal1", drain_x - contact, n_drain[0] - cap, drain_x + contact, p_drain[1] + cap)
    d.box("Metal1", drain_x - contact, via_y - via_cap, y_track + via_half, via_y + via_cap)
    draw.via1(d, y_track, via_y)
    draw.metal2_pin(d, "Y", Y_TRACK, *pin_y)

    # sources to the rails
    draw.sources_to_rails(d, strips, "S", [source_x])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
