# ==============================================================================
# ucFILL.py : one-site filler layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import draw, rules as rule_table, template

NAME = "ucFILL"


def build(rules=None):
    rules = rules or rule_table.load()
    d = draw.Drawing(NAME, rules)
    template.frame(d, 1, solid=True)
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
