# ==============================================================================
# ucTIEHI.py : constant-one tie cell layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, draw, rules as rule_table, template

NAME = "ucTIEHI"
SITES = 4


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    nmos = schematic.device("MN0")
    pmos = schematic.device("MP0")
    d = draw.Drawing(NAME, rules)
    template.frame(d, SITES)

    # devices, source on pin track 1 and drain on track 2
    strips, source_x, gate_x, drain_x = draw.single_pair(d, nmos, pmos, "net1")
    length = nmos.um("l")
    contact = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    pitch = rules.t("track_pitch_y")

    # net1: both gate pads sit over the drain column, because the source column
    # of the narrow nMOS reaches too close to the band for a pad beside it
    n_drain = strips["n"][1][("D", drain_x)]
    draw.gate_contact(d, "n", gate_x, drain_x, length)
    p_pad = draw.gate_contact(d, "p", gate_x, drain_x, length)
    d.box("Metal1", drain_x - contact, n_drain[0] - cap, drain_x + contact, p_pad[1] + cap)

    # output Y: pMOS drain, Via1 to the pin
    p_drain = strips["p"][1][("D", drain_x)]
    y_track = draw.pin_track(rules, 2)
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    left = min(drain_x - contact, y_track - via_half)
    right = max(drain_x + contact, y_track + via_half)
    d.box("Metal1", left, p_drain[0] - cap, right, p_drain[1] + cap)
    draw.via1(d, y_track, draw.snap(10 * pitch))
    draw.metal2_pin(d, "Y", 2, draw.snap(8 * pitch), draw.snap(11 * pitch))

    # sources to the rails
    draw.sources_to_rails(d, strips, "S", [source_x])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
