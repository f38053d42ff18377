# ==============================================================================
# ucC2.py : two-input semi-static C-element layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, rules as rule_table, thmm

NAME = "ucC2"
SITES = 9
INPUTS = ["A", "B"]


def build(rules=None):
    rules = rules or rule_table.load()
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    return thmm.build(NAME, schematic, INPUTS, SITES, rules=rules)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
