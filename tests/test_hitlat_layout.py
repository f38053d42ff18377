# ==============================================================================
# test_hitlat_layout.py : ucHITLAT layout script at other device sizes
# ==============================================================================

from pathlib import Path

import pytest

import shared
from ucslice import draw, hardening, rules as rule_table, thmm

ROOT = Path(__file__).resolve().parent.parent
CELL = "ucHITLAT"
TABLE = rule_table.load()


def build(tmp_path, **sizes):
    return shared.build_resized(tmp_path, CELL, **sizes)


def width(drawing):
    return round(drawing.region("prBoundary").bbox().width() * draw.DBU, 3)


# ------------------------------------------------------------------------------
# drawn cell
# ------------------------------------------------------------------------------

def test_pins_sit_on_tracks_in_metal2(tmp_path):
    drawing = build(tmp_path)
    tracks = [draw.pin_track(TABLE, index) for index in range(16)]
    labels = {text.string: text.x * draw.DBU
              for text in (shape.text for shape in drawing.cell.shapes(drawing.layer_index("Metal2.text")).each())}
    assert sorted(labels) == ["HIT", "Q", "RST"]
    for name, x in labels.items():
        assert min(abs(x - track) for track in tracks) < 1e-6, name


def test_storage_nodes_are_apart_and_clear_of_the_edges(tmp_path):
    drawing = build(tmp_path)
    gds = drawing.write(tmp_path / "gds" / f"{CELL}.gds")
    measured = []
    found = hardening.check_cell(CELL, gds, ROOT / "cells" / f"{CELL}.cdl", TABLE, measured)
    assert found == []
    figures = {line.rsplit(" ", 1)[0]: float(line.rsplit(" ", 1)[1]) for line in measured}
    assert min(value for key, value in figures.items() if key.startswith("storage_spacing")) \
        >= TABLE.hardening["storage_node_spacing_um"]
    assert min(value for key, value in figures.items() if key.startswith("storage_edge")) \
        >= TABLE.hardening["storage_node_edge_um"]


# ------------------------------------------------------------------------------
# other sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", [
    {"MNO": (0.50, 0.13), "MPO": (0.74, 0.13), "MPB": (0.74, 0.13), "MNQ": (0.50, 0.13)},
    {"MPO": (1.15, 0.13), "MNB1": (0.76, 0.13), "MNB2": (0.76, 0.13)},
    {"MNR1": (0.74, 0.13), "MNR2": (0.74, 0.13), "MNQ": (0.60, 0.13)},
])
def test_resized_devices_are_drawn_in_the_same_width(tmp_path, sizes):
    drawing = build(tmp_path, **sizes)
    assert width(drawing) == pytest.approx(15 * TABLE.t("site_width"))


def test_longer_gates_widen_the_cell(tmp_path):
    drawing = build(tmp_path, MNI=(0.30, 0.50), MPI=(0.50, 0.50))
    assert width(drawing) == pytest.approx(16 * TABLE.t("site_width"))


@pytest.mark.parametrize("sizes", [{"MNH1": (0.74, 0.13)}, {"MNB1": (0.40, 0.13), "MNB2": (0.40, 0.13)}])
def test_n1_columns_of_unequal_width_share_one_via_height(tmp_path, sizes):
    # the n1 columns put their contacts at different heights; one Via1 row must still land on each
    drawing = build(tmp_path, **sizes)
    vias = [polygon.bbox() for polygon in drawing.region("Via1").each()]
    bar = min((polygon.bbox() for polygon in drawing.region("Metal2").each() if polygon.bbox().width() > 1000),
              key=lambda box: box.bottom)
    on_bar = [box for box in vias if bar.contains(box.center())]
    assert len(on_bar) == 3
    assert len({box.center().y for box in on_bar}) == 1


def test_cell_over_sixteen_sites_is_refused(tmp_path):
    with pytest.raises(ValueError, match=r"the devices need 9.420 um, more than 16 sites"):
        build(tmp_path, MNI=(0.30, 2.50))


@pytest.mark.parametrize("size, rule", [((0.14, 0.13), "under Act.a"), ((0.30, 0.12), "under Gat.a"),
                                        ((0.303, 0.13), "off the")])
def test_sizes_under_the_least_or_off_the_grid_are_refused(tmp_path, size, rule):
    with pytest.raises(thmm.ThmmError, match=rule):
        build(tmp_path, MNQ=size)
