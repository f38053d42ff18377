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
    half = rules.rule("Cnt.a") / 2
    space = rules.rule("Cnt.b")
    cap = rules.rule("M1.c1")
    height = rules.t("height")
    substrate = rules.t("substrate_strips")
    well = rules.t("well_strips")
    enclosure = rules.rule("Cnt.c")

    # the columns start one contact space from the rail contacts
    _, top = draw.contact_column(d, x, half + space - enclosure, substrate[1][1], enclosure, "low")
    d.box("Metal1", x - half, 0, x + half, top + cap)
    bottom, _ = draw.contact_column(d, x, well[0][0], height - half - space + enclosure,
                                    enclosure, "high")
    d.box("Metal1", x - half, bottom - cap, x + half, height)
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
