# ==============================================================================
# lef_cell.py : small two-pin cell for the LEF writer tests
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ucslice import rules  # noqa: E402

PININFO = "A:I Y:O VDD:B VSS:B"


def draw(folder, name="lef_cell", width=1.44, height=None, origin=(0.0, 0.0), top=None,
         boundary=True, wiring=True, extra=(), reverse=False):
    table = rules.load()
    height = table.t("height") if height is None else height
    rail = table.t("rail_width")

    shapes = []

    def put(key, *box):
        shapes.append((key, kdb.DBox(*box)))

    def mark(key, text, x, y):
        shapes.append((key, kdb.DText(text, x, y)))

    # rails
    for pin, y in (("VSS", 0.0), ("VDD", height)):
        for key in ("Metal1", "Metal1.pin"):
            put(key, 0.0, y - rail / 2, width, y + rail / 2)
        mark("Metal1.text", pin, width / 2, y)

    # signal pins
    put("Metal2", 0.14, 1.00, 0.34, 2.00)
    put("Metal2.pin", 0.14, 1.00, 0.34, 2.00)
    mark("Metal2.text", "A", 0.24, 1.50)
    put("Metal2", 0.62, 1.00, 0.82, 3.10 if wiring else 2.50)
    put("Metal2.pin", 0.62, 1.00, 0.82, 2.50)
    mark("Metal2.text", "Y", 0.72, 1.80)

    # inner wiring
    if wiring:
        put("Via1", 0.67, 2.70, 0.77, 2.80)
        put("Metal1", 1.10, 0.00, 1.30, 0.90)
        put("Metal1", 0.10, 3.00, 0.30, 4.00)
        put("Metal1", 0.10, 3.80, 0.90, 4.00)
        put("Metal2", 1.06, 1.00, 1.26, 3.50)
    put("Activ", 0.10, 0.60, 1.30, 1.20)

    # additions and faults
    for key, *values in extra:
        if isinstance(values[0], str):
            mark(key, *values)
        else:
            put(key, *values)

    if boundary:
        put("prBoundary", origin[0], origin[1], origin[0] + width, origin[1] + height)

    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top or name)

    # One box sits in a placed subcell so that the writer has to flatten.
    if wiring:
        inner = layout.create_cell(f"{top or name}_inner")
        inner.shapes(layout.layer(*table.layer("Metal1"))).insert(kdb.DBox(0.0, 0.0, 0.60, 0.30))
        cell.insert(kdb.DCellInstArray(inner.cell_index(), kdb.DTrans(0.40, 2.00)))

    for key, shape in reversed(shapes) if reverse else shapes:
        cell.shapes(layout.layer(*table.layer(key))).insert(shape)

    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def write_cdl(folder, name="lef_cell", pininfo=PININFO):
    path = Path(folder) / f"{name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    ports = " ".join(entry.split(":")[0] for entry in pininfo.split())
    path.write_text(f"* {name}\n"
                    f".SUBCKT {name} {ports}\n"
                    f"*.PININFO {pininfo}\n"
                    f".ENDS {name}\n")
    return path


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the LEF test cell.")
    parser.add_argument("gds")
    parser.add_argument("cells")
    parser.add_argument("--name", default="lef_cell")
    parser.add_argument("--width", type=float, default=1.44)
    args = parser.parse_args()
    print(draw(args.gds, args.name, args.width))
    print(write_cdl(args.cells, args.name))
