# ==============================================================================
# kit.py : the kit's ngspice models and start-up file
# ==============================================================================

import os
from pathlib import Path

MODELS    = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class KitError(Exception):
    pass


def path(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    found = Path(root) / relative
    if not found.is_file():
        raise KitError(f"{what} {found} is missing")
    return found


def models():
    """The kit's corner file of the 1.2 V MOS models."""
    return path(MODELS, "model file")


def start_up(folder):
    """The kit's start-up file beside a deck, with one thread; returns the environment that finds it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(path(SPICEINIT, "start-up file").read_text() + "\nset num_threads=1\n")
    return {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
