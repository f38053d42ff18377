# ==============================================================================
# test_emc8cc_layout.py : ucEMC8_CC layout script at other resistor sizes
# ==============================================================================

from pathlib import Path

import klayout.db as db
import pytest

import shared
from ucslice import draw, rules as rule_table, thmm

ROOT = Path(__file__).resolve().parent.parent
CELL = "ucEMC8_CC"


def build(tmp_path, **sizes):
    return shared.build_resized(tmp_path, CELL, **sizes)


def metal2_space_errors(drawing):
    region = drawing.region("Metal2").merged()
    least = round(rule_table.load().rule("Mn.b") / draw.DBU)
    return region.space_check(least, False, db.Metrics.Euclidian).count()


@pytest.mark.parametrize("mrn, mrp", [((0.15, 1.00), (0.15, 0.50)), ((0.15, 0.50), (0.15, 0.25)),
                                      ((0.15, 0.13), (0.15, 0.13))])
def test_resistor_straps_keep_metal2_space(tmp_path, mrn, mrp):
    # at 0.50/0.25 the two far columns were once drawn 0.05 um apart on Metal2
    assert metal2_space_errors(build(tmp_path, MRN=mrn, MRP=mrp)) == 0


def test_size_that_breaks_metal1_space_is_refused(tmp_path):
    with pytest.raises(thmm.ThmmError, match=r"ucEMC8_CC: the layout breaks M1.b"):
        build(tmp_path, MRN=(0.15, 0.35), MRP=(0.15, 0.25))


@pytest.mark.parametrize("size, rule", [((0.14, 0.70), "under Act.a"), ((0.15, 0.12), "under Gat.a"),
                                        ((0.15, 0.705), "off the")])
def test_sizes_under_the_least_or_off_the_grid_are_refused(tmp_path, size, rule):
    with pytest.raises(thmm.ThmmError, match=rule):
        build(tmp_path, MRN=size)
