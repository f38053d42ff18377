# ==============================================================================
# ucEMC8_SA.py : EMC C-element at m = 8, sense-amplifier output stage, layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, emc

NAME = "ucEMC8_SA"
SITES = 23


def build(rules=None):
    schematic = cdl.read(Path(__file__).with_suffix(".cdl"), NAME)
    return emc.Layout(NAME, SITES, schematic, rules, on_tracks=True, source="MNS").draw()


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
