# ==============================================================================
# test_th12_layout.py : ucTH12 layout script at other device sizes
# ==============================================================================

from pathlib import Path

import pytest

import shared
from ucslice import draw, rules as rule_table, thmm

ROOT = Path(__file__).resolve().parent.parent
CELL = "ucTH12"
TABLE = rule_table.load()


def build(tmp_path, **sizes):
    return shared.build_resized(tmp_path, CELL, **sizes)


def width(drawing):
    return round(drawing.region("prBoundary").bbox().width() * draw.DBU, 3)


def sites(count):
    return pytest.approx(count * TABLE.t("site_width"))


def labels(drawing):
    shapes = drawing.cell.shapes(drawing.layer_index("Metal2.text")).each()
    return {shape.text.string: round(shape.text.x * draw.DBU, 3) for shape in shapes if shape.is_text()}


# ------------------------------------------------------------------------------
# drawn cell
# ------------------------------------------------------------------------------

def test_drawn_cell_is_six_sites_with_pins_on_tracks(tmp_path):
    drawing = build(tmp_path)
    assert width(drawing) == sites(6)
    assert labels(drawing) == {"B": draw.pin_track(TABLE, 1), "A": draw.pin_track(TABLE, 2),
                               "Z": draw.pin_track(TABLE, 3)}


def test_inverter_pads_lie_right_of_z_and_clear_of_a(tmp_path):
    # X's only Metal2 column, that of the inverter's pads, is right of every pin
    drawing = build(tmp_path)
    pins = labels(drawing)
    tall = [polygon.bbox() for polygon in drawing.region("Metal2").each()
            if polygon.bbox().height() * draw.DBU > 3.0]
    assert len(tall) == 1
    assert tall[0].left * draw.DBU > max(pins.values()) + TABLE.t("pin_width") / 2 + TABLE.rule("Mn.b") - 1e-9


# ------------------------------------------------------------------------------
# other sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", [
    {"MN1": (0.74, 0.13), "MN2": (0.74, 0.13)},
    {"MP1": (0.84, 0.13), "MP2": (0.84, 0.13)},
    {"MNO": (0.60, 0.13)},
])
def test_resized_devices_are_drawn_in_the_same_width(tmp_path, sizes):
    assert width(build(tmp_path, **sizes)) == sites(6)


def test_longest_inverter_that_fits_eight_sites_is_drawn(tmp_path):
    assert width(build(tmp_path, MNO=(0.74, 1.10), MPO=(1.12, 1.10))) == sites(8)


def test_inverter_just_too_long_for_eight_sites_is_refused(tmp_path):
    with pytest.raises(ValueError, match="ucTH12: the devices need more than 8 sites"):
        build(tmp_path, MNO=(0.74, 1.12), MPO=(1.12, 1.12))


def test_narrower_inverter_widens_the_cell(tmp_path):
    # a gate narrower than the rail column beside it keeps Cnt.c + Gat.d from its contacts
    assert width(build(tmp_path, MNO=(0.50, 0.13), MPO=(0.74, 0.13))) == sites(7)


def test_nmos_too_narrow_for_the_pads_above_is_refused(tmp_path):
    # a 0.30 um nMOS sits against the band, so the top of its column comes within M1.b of B's pad
    with pytest.raises(thmm.ThmmError, match=r"ucTH12: the layout breaks M1.b \(0.18 um\)"):
        build(tmp_path, MN1=(0.30, 0.13), MN2=(0.30, 0.13))


def test_device_under_the_least_width_is_refused(tmp_path):
    with pytest.raises(thmm.ThmmError, match="MN1 is 0.14 um wide, under Act.a"):
        build(tmp_path, MN1=(0.14, 0.13))
