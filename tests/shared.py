# ==============================================================================
# shared.py : set-up shared by several test files
# ==============================================================================

import importlib.util
import os
import shutil
from pathlib import Path

from ucslice import contest

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def signoff_environment(tmp_path, schematic, cell, **changes):
    """What sign-off sets for a command bench at tt, 27 C; a change of None removes the variable."""
    header = tmp_path / "header.spice"
    header.write_text(f".lib {MODELS}/models/cornerMOSlv.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n")
    netlist = contest.convert(schematic, cell, tmp_path / "cells.spice")
    start = tmp_path / "spice"
    start.mkdir(exist_ok=True)
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (start / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" +
                                      "".join(f"osdi {path}\n" for path in osdi))
    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2",
                                "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                                "SPICE_USERINIT_DIR": str(start), "PDK": "ihp-sg13g2"}
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return environment


def build_resized(tmp_path, cell, **sizes):
    """The layout script run beside a copy of the schematic with the given (w, l) per device."""
    folder = tmp_path / ("_".join(f"{name}{w}x{l}" for name, (w, l) in sizes.items()) or "drawn")
    folder.mkdir()
    shutil.copy(ROOT / "cells" / f"{cell}.py", folder)
    lines = []
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0] in sizes:
            w, l = sizes[words[0]]
            words = [word for word in words if not word.startswith(("w=", "l="))]
            line = " ".join(words[:6] + [f"w={w}u", f"l={l}u"] + words[6:])
        lines.append(line)
    (folder / f"{cell}.cdl").write_text("\n".join(lines) + "\n")
    spec = importlib.util.spec_from_file_location(f"{cell}_{folder.name}", folder / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build()
