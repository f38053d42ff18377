# ==============================================================================
# test_emc8sa_layout.py : ucEMC8_SA layout script at other sizes
# ==============================================================================

import klayout.db as db
import pytest

import shared
from ucslice import draw, rules as rule_table

CELL = "ucEMC8_SA"
RULES = rule_table.load()

# corners of the sizing study's ranges, and resistors longer than ucEMC8_CC's
SIZES = [
    {},
    {"MWP": (0.30, 0.13), "MWN": (0.40, 0.13), "MPF": (0.50, 0.13), "MNF": (0.15, 0.13), "MNS": (0.74, 0.13)},
    {"MWP": (0.15, 0.13), "MWN": (0.74, 0.13), "MPF": (0.15, 0.13), "MNF": (0.74, 0.13), "MNS": (0.15, 0.13)},
    {"MRN": (0.15, 0.95), "MRP": (0.15, 0.60), "MNF": (0.74, 0.13), "MNS": (0.74, 0.13), "MWN": (0.74, 0.13)},
]


def build(tmp_path, sizes):
    return shared.build_resized(tmp_path, CELL, **{name: tuple(size) for name, size in sizes.items()})


def on_track(x):
    steps = (x - RULES.t("pin_track_offset")) / RULES.t("pin_track_pitch")
    return abs(steps - round(steps)) < 1e-6


@pytest.mark.parametrize("sizes", SIZES, ids=lambda sizes: "_".join(sizes) or "drawn")
def test_every_metal2_shape_is_on_a_pin_track(tmp_path, sizes):
    drawing = build(tmp_path, sizes)
    region = drawing.region("Metal2").merged()
    centres = [polygon.bbox().center().x * draw.DBU for polygon in region.each()]
    assert centres and all(on_track(x) for x in centres), sorted(round(x, 3) for x in centres)


@pytest.mark.parametrize("sizes", SIZES, ids=lambda sizes: "_".join(sizes) or "drawn")
def test_metal2_keeps_its_space(tmp_path, sizes):
    drawing = build(tmp_path, sizes)
    region = drawing.region("Metal2").merged()
    least = round(RULES.rule("Mn.b") / draw.DBU)
    assert not region.is_empty()
    assert region.space_check(least, False, db.Metrics.Euclidian).count() == 0


def test_off_track_metal2_is_seen():
    assert on_track(5.52) and not on_track(5.525) and not on_track(5.28)


@pytest.mark.parametrize("resistor", [{"MRN": (0.15, 1.00)}, {"MRP": (0.15, 0.65)}])
def test_resistor_too_long_for_the_sites_is_refused(tmp_path, resistor):
    with pytest.raises(ValueError, match=r"ucEMC8_SA: the devices need .* more than 23 sites"):
        build(tmp_path, resistor)


def test_source_gate_clears_the_feedback_pad(tmp_path):
    drawing = build(tmp_path, {})
    poly = drawing.region("GatPoly").merged()
    least = round(RULES.rule("Gat.b") / draw.DBU)
    assert not poly.is_empty()
    assert poly.space_check(least, False, db.Metrics.Euclidian).count() == 0
