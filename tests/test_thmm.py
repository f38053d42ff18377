# ==============================================================================
# test_thmm.py : sizes the THmm layout script draws or refuses
# ==============================================================================

import importlib.util
import re

import klayout.db as db
import pytest

from ucslice import cdl, draw, rules, template, thmm

ROOT  = rules.ROOT
RULES = rules.load()
ACT_B = RULES.rule("Act.b")


def script(cell):
    spec = importlib.util.spec_from_file_location(cell, ROOT / "cells" / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def resized(tmp_path, cell, device, key, value):
    """The cell's schematic, copied to tmp_path with one size of one device changed."""
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    changed, count = re.subn(rf"^({device} .* {key}=)\S+", rf"\g<1>{value}u", text, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / f"{cell}.cdl"
    path.write_text(changed)
    return cdl.read(path, cell)


def build(tmp_path, cell, device, key, value):
    module = script(cell)
    schematic = resized(tmp_path, cell, device, key, value)
    return thmm.build(cell, schematic, module.INPUTS, module.SITES, rules=RULES)


def ring_clearance(drawing, sites):
    """Least distance from device diffusion to ring diffusion in um, 0 where they touch."""
    frame = draw.Drawing(drawing.name, drawing.rules)
    template.frame(frame, sites)
    rings = frame.region("Activ").merged()
    devices = drawing.region("Activ").merged() - rings
    if devices.is_empty():
        raise ValueError(f"{drawing.name} holds no device diffusion")
    if not devices.interacting(rings).is_empty():
        return 0.0
    reach = round(RULES.t("height") / draw.DBU)
    distances = [pair.distance() for pair in rings.separation_check(
        devices, reach, False, db.Metrics.Euclidian).each()]
    if not distances:
        raise ValueError(f"{drawing.name}: no device diffusion faces the ring")
    return round(min(distances) * draw.DBU, 3)


# ------------------------------------------------------------------------------
# clearance measured on hand-placed diffusion
# ------------------------------------------------------------------------------

def frame_with_device(gap, sites=9):
    drawing = draw.Drawing("probe", RULES)
    width = template.frame(drawing, sites)
    zone = RULES.t("nmos_zone")
    right = round(width - RULES.t("bar_half_width") - gap, 3)
    drawing.box("Activ", 1.0, zone[0], right, zone[1])
    return drawing


@pytest.mark.parametrize("gap, expected", [(0.21, 0.21), (0.205, 0.205), (0.0, 0.0), (-0.05, 0.0)])
def test_ring_clearance_by_hand(gap, expected):
    assert ring_clearance(frame_with_device(gap), 9) == pytest.approx(expected, abs=1e-6)


def test_ring_clearance_without_devices_fails():
    drawing = draw.Drawing("probe", RULES)
    template.frame(drawing, 9)
    with pytest.raises(ValueError, match="no device diffusion"):
        ring_clearance(drawing, 9)


# ------------------------------------------------------------------------------
# committed cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, clearance", [("ucC2", 0.215), ("ucTH44", 0.35)])
def test_committed_cells_keep_act_b_from_the_ring(cell, clearance):
    module = script(cell)
    assert ring_clearance(module.build(RULES), module.SITES) == pytest.approx(clearance, abs=1e-6)


# ------------------------------------------------------------------------------
# the fault score's size: ucC2 with MP1 at 0.555 um
# ------------------------------------------------------------------------------

def test_c2_with_a_narrow_mp1_is_clean_or_refused(tmp_path):
    try:
        drawing = build(tmp_path, "ucC2", "MP1", "w", 0.555)
    except ValueError as error:
        assert str(error).startswith("ucC2: ")
        assert "MP1 (0.555 um)" in str(error) and "Act.b" in str(error)
    else:
        assert ring_clearance(drawing, script("ucC2").SITES) >= ACT_B - 1e-9


# Each refusal is checked against the layout drawn without the refusal.
@pytest.mark.parametrize("cell, device, key, value, space, named", [
    ("ucC2",   "MP1", "w", 0.555, 0.025, "MP1 (0.555 um) is narrower than the 1.12 um"),
    ("ucC2",   "MP2", "w", 0.555, 0.025, "MP2 (0.555 um) is narrower than the 1.12 um"),
    ("ucC2",   "MP1", "w", 1.15,  0.025, "MP2 (1.12 um) is narrower than the 1.15 um"),
    ("ucC2",   "MNK", "l", 1.01,  0.025, "MNO and MPO"),
    ("ucTH44", "MPK", "l", 1.49,  0.025, "MNO and MPO"),
])
def test_refusal_gives_the_clearance_the_layout_would_have(tmp_path, monkeypatch, cell, device, key,
                                                           value, space, named):
    with pytest.raises(thmm.ThmmError) as caught:
        build(tmp_path, cell, device, key, value)
    text = str(caught.value)
    assert text.startswith(f"{cell}: MNO and MPO do not fit")
    assert f"Z's diffusion would be {space} um from the ring, under Act.b" in text
    assert named in text

    monkeypatch.setattr(thmm, "check_ring_clearance", lambda *args: None)
    monkeypatch.setattr(thmm, "check_drawn", lambda *args: None)
    drawing = build(tmp_path, cell, device, key, value)
    assert ring_clearance(drawing, script(cell).SITES) == pytest.approx(space, abs=1e-6)


# ------------------------------------------------------------------------------
# limits, just inside and just past
# ------------------------------------------------------------------------------

# The stack of ucC2 has 0.005 um to spare before the output gates' pad moves a
# whole track, so a stack device of any other width is refused.
@pytest.mark.parametrize("cell, device, key, value, refusal", [
    ("ucC2",   "MP1", "w", 1.115, "do not fit in 9 sites"),
    ("ucC2",   "MP1", "w", 1.12,  None),
    ("ucC2",   "MP1", "w", 1.125, "do not fit in 9 sites"),
    ("ucC2",   "MN1", "w", 0.735, "do not fit in 9 sites"),
    ("ucC2",   "MN1", "w", 0.74,  None),
    ("ucC2",   "MN1", "w", 0.745, "do not fit in 9 sites"),
    ("ucC2",   "MNK", "l", 1.0,   None),
    ("ucC2",   "MNK", "l", 1.01,  "do not fit in 9 sites"),
    ("ucTH44", "MNK", "l", 1.48,  None),
    ("ucTH44", "MNK", "l", 1.49,  "do not fit in 13 sites"),
    ("ucC2",   "MPK", "w", 0.15,  None),
    ("ucC2",   "MPK", "w", 0.145, r"MPK is 0.145 um wide, under Act.a \(0.15 um\)"),
    ("ucC2",   "MNO", "l", 0.13,  None),
    ("ucC2",   "MNO", "l", 0.12,  r"MNO is 0.12 um long, under Gat.a \(0.13 um\)"),
    ("ucC2",   "MPO", "w", 1.15,  None),
    ("ucC2",   "MPO", "w", 1.155, "MPO is 1.155 um wide, more than the pMOS zone of 1.15 um"),
    ("ucC2",   "MNO", "w", 0.76,  None),
    ("ucC2",   "MNO", "w", 0.765, "MNO is 0.765 um wide, more than the nMOS zone of 0.76 um"),
    ("ucC2",   "MNO", "l", 0.33,  None),
    ("ucC2",   "MNO", "l", 0.325, "MNO is 0.325 um long, which puts the edges of its centred gate off"),
    ("ucC2",   "MP1", "w", 1.1225, "MP1 is 1.1225 um wide, off the 0.005 um grid"),
])
def test_size_is_drawn_clean_or_refused_at_its_limit(tmp_path, cell, device, key, value, refusal):
    if refusal is None:
        drawing = build(tmp_path, cell, device, key, value)
        assert ring_clearance(drawing, script(cell).SITES) >= ACT_B - 1e-9
    else:
        with pytest.raises(thmm.ThmmError, match=f"^{cell}: .*{refusal}"):
            build(tmp_path, cell, device, key, value)


# A narrow output stage puts its single rail contact column within M1.b of the
# X strap's via landing, which the drawn check finds.
@pytest.mark.parametrize("cell, device, value, refused", [
    ("ucC2",   "MNO", 0.385, False),
    ("ucC2",   "MNO", 0.38,  True),
    ("ucC2",   "MNO", 0.635, False),
    ("ucC2",   "MNO", 0.64,  True),
    ("ucC2",   "MNO", 0.72,  True),
    ("ucC2",   "MNO", 0.725, False),
    ("ucTH44", "MN1", 0.34,  False),
    ("ucTH44", "MN1", 0.335, True),
])
def test_narrow_device_near_a_band_pad_is_refused(tmp_path, cell, device, value, refused):
    if not refused:
        build(tmp_path, cell, device, "w", value)
        return
    with pytest.raises(thmm.ThmmError, match=rf"^{cell}: the layout breaks M1.b \(0.18 um\) at .* beside {device}"):
        build(tmp_path, cell, device, "w", value)


# Short keepers once left Z's and X's via landings 0.06 um apart on adjacent tracks.
@pytest.mark.parametrize("cell, device, value", [
    ("ucC2", "MNK", 0.13), ("ucC2", "MNK", 0.4), ("ucC2", "MPK", 0.13),
    ("ucTH44", "MNK", 0.13), ("ucTH44", "MNK", 0.5), ("ucTH44", "MPK", 0.13),
])
def test_short_keeper_keeps_the_landings_apart(tmp_path, cell, device, value):
    drawing = build(tmp_path, cell, device, "l", value)
    metal1 = drawing.region("Metal1").merged()
    assert metal1.space_check(round(RULES.rule("M1.b") / draw.DBU)).is_empty()


# ------------------------------------------------------------------------------
# ucTH44's pMOS stack around the score's width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["MP1", "MP2", "MP3", "MP4"])
@pytest.mark.parametrize("value", [0.5, 0.555, 0.6])
def test_th44_stack_width_near_the_score_is_clean_or_refused(tmp_path, device, value):
    try:
        drawing = build(tmp_path, "ucTH44", device, "w", value)
    except thmm.ThmmError as error:
        assert str(error).startswith("ucTH44: ") and device in str(error)
    else:
        assert ring_clearance(drawing, script("ucTH44").SITES) >= ACT_B - 1e-9


# ------------------------------------------------------------------------------
# the drawn check on hand-placed shapes
# ------------------------------------------------------------------------------

def drawing_of(layer, boxes):
    drawing = draw.Drawing("probe", RULES)
    for box in boxes:
        drawing.box(layer, *box)
    return drawing


SPACES = [(layer, rule) for layer, _, rule in thmm.DRAWN_RULES]
WIDTHS = [(layer, rule) for layer, rule, _ in thmm.DRAWN_RULES if rule]


@pytest.mark.parametrize("layer, rule", SPACES)
@pytest.mark.parametrize("short", [0.0, 0.005])
def test_drawn_check_space(layer, rule, short):
    space = round(RULES.rule(rule) - short, 3)
    drawing = drawing_of(layer, [(0.0, 0.0, 1.0, 1.0), (1.0 + space, 0.0, 2.0, 1.0)])
    if not short:
        thmm.check_drawn("probe", drawing, [], [])
        return
    with pytest.raises(thmm.ThmmError, match=rf"^probe: the layout breaks {re.escape(rule)} "):
        thmm.check_drawn("probe", drawing, [], [])


@pytest.mark.parametrize("layer, rule", WIDTHS)
@pytest.mark.parametrize("short", [0.0, 0.005])
def test_drawn_check_width(layer, rule, short):
    width = round(RULES.rule(rule) - short, 3)
    drawing = drawing_of(layer, [(0.0, 0.0, width, 2.0)])
    if not short:
        thmm.check_drawn("probe", drawing, [], [])
        return
    with pytest.raises(thmm.ThmmError, match=rf"^probe: the layout breaks {re.escape(rule)} "):
        thmm.check_drawn("probe", drawing, [], [])


@pytest.mark.parametrize("side, refused", [(0.3, False), (0.295, True)])
def test_drawn_check_metal1_area(side, refused):
    drawing = drawing_of("Metal1", [(0.0, 0.0, side, 0.3)])
    if not refused:
        thmm.check_drawn("probe", drawing, [], [])
        return
    with pytest.raises(thmm.ThmmError, match=r"breaks M1.d \(0.09 um2\)"):
        thmm.check_drawn("probe", drawing, [], [])


def test_drawn_check_grid():
    thmm.check_drawn("probe", drawing_of("Metal1", [(0.0, 0.0, 1.0, 1.0)]), [], [])
    with pytest.raises(thmm.ThmmError, match=r"breaks grid \(0.005 um\)"):
        thmm.check_drawn("probe", drawing_of("Metal1", [(0.002, 0.0, 1.0, 1.0)]), [], [])


def test_drawn_check_reports_the_leftmost_error_and_counts_the_rest():
    boxes = [(2.0, 0.0, 2.15, 1.0), (0.0, 0.0, 0.15, 1.0)]
    with pytest.raises(thmm.ThmmError, match=r"breaks M1.a \(0.16 um\) at \(0.075, 0.5\) \(1 more\)$"):
        thmm.check_drawn("probe", drawing_of("Metal1", boxes), [], [])
    with pytest.raises(thmm.ThmmError, match=r"breaks M1.a \(0.16 um\) at \(0.075, 0.5\) \(1 more\)$"):
        thmm.check_drawn("probe", drawing_of("Metal1", boxes[::-1]), [], [])


# ------------------------------------------------------------------------------
# the left end of the row
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x_left, refused", [(0.39, False), (0.385, True)])
def test_left_end_keeps_act_b_from_the_ring(x_left, refused):
    strips = draw.place_strips(RULES, [draw.Strip("n", 0.74, 0.13, ["S", ("G", "A"), "D"], x_left),
                                       draw.Strip("p", 1.12, 0.13, ["S", ("G", "A"), "D"], x_left)])
    if not refused:
        thmm.check_ring_clearance("probe", 9, strips, ["A"], RULES)
        return
    with pytest.raises(thmm.ThmmError, match=r"^probe: MN1 and MP1 do not fit in 9 sites: the rail "
                                             r"column's diffusion would be 0.205 um from the ring"):
        thmm.check_ring_clearance("probe", 9, strips, ["A"], RULES)
