# ==============================================================================
# ucINV_X1.py : inverter layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template

NAME = "ucINV_X1"
SITES = 4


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

    # input A: gate pads joined on Metal1, Via1 to the pin
    contact = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    n_pad = draw.gate_contact(d, "n", gate_x, source_x, length)
    p_pad = draw.gate_contact(d, "p", gate_x, source_x, length)
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    d.box("Metal1", source_x - via_half, n_pad[0] - cap, source_x + via_half, p_pad[1] + cap)
    pin_y = (draw.snap(3 * rules.t("track_pitch_y")), draw.snap(9 * rules.t("track_pitch_y")))
    via_y = draw.snap(6 * rules.t("track_pitch_y"))
    draw.via1(d, source_x, via_y)
    draw.metal2_pin(d, "A", 1, *pin_y)

    # output Y: drains joined on Metal1, Via1 to the pin
    n_drain = strips["n"][1][("D", drain_x)]
    p_drain = strips["p"][1][("D", drain_x)]
    y_track = draw.pin_track(rules, 2)
    left = min(drain_x - contact, y_track - via_half)
    right = max(drain_x + contact, y_track + via_half)
    d.box("Metal1", left, n_drain[0] - cap, right, p_drain[1] + cap)
    draw.via1(d, y_track, via_y)
    draw.metal2_pin(d, "Y", 2, *pin_y)

    # sources to the rails
    draw.sources_to_rails(d, strips, "S", [source_x])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
