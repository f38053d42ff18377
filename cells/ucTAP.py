# ==============================================================================
# ucTAP.py : one-site tie column layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import draw, rules as rule_table, template

NAME = "ucTAP"


def build(rules=None):
    rules = rules or rule_table.load()
    d = draw.Drawing(NAME, rules)
    template.frame(d, 1, solid=True)

    # contact columns up the solid tap regions, strapped to the rails
    x = rules.t("ring_contact_offset")
    size = rules.rule("Cnt.a")
    pitch = size + rules.rule("Cnt.b")
    enclosure = rules.rule("Cnt.c")
    cap = rules.rule("M1.c1")
    height = rules.t("height")
    substrate = rules.t("substrate_strips")
    well = rules.t("well_strips")

    top = 0.0
    while top + pitch + size / 2 <= substrate[1][1] - enclosure + 1e-9:
        top = draw.snap(top + pitch)
        d.box("Cont", x - size / 2, top - size / 2, x + size / 2, top + size / 2)
    d.box("Metal1", x - size / 2, 0, x + size / 2, top + size / 2 + cap)

    bottom = height
    while bottom - pitch - size / 2 >= well[0][0] + enclosure - 1e-9:
        bottom = draw.snap(bottom - pitch)
        d.box("Cont", x - size / 2, bottom - size / 2, x + size / 2, bottom + size / 2)
    d.box("Metal1", x - size / 2, bottom - size / 2 - cap, x + size / 2, height)
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
