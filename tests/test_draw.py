# ==============================================================================
# test_draw.py : drawing primitives and the template
# ==============================================================================

import importlib.util

import klayout.db as db
import pytest

from ucslice import cdl, draw, rules, template

ROOT = rules.ROOT
DEVICE_CELLS = ["ucINV_X1", "ucTIEHI", "ucTIELO", "ucBUF_X2", "ucHITLAT", "ucTH12"]


def build(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build()


def region(drawing, layer):
    return drawing.region(layer).merged()


def um(box, dbu=draw.DBU):
    return (round(box.left * dbu, 3), round(box.bottom * dbu, 3),
            round(box.right * dbu, 3), round(box.top * dbu, 3))


# ------------------------------------------------------------------------------
# template
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["ucFILL", "ucTAP"])
def test_one_site_ring_regions_are_solid(name):
    drawing = build(name)
    table = drawing.rules
    activ = list(region(drawing, "Activ").each())
    assert len(activ) == 2
    x0, x1 = table.t("one_site_tap_x")
    substrate = table.t("substrate_strips")
    well = table.t("well_strips")
    boxes = sorted(um(polygon.bbox()) for polygon in activ)
    assert boxes == [(x0, substrate[0][0], x1, substrate[1][1]), (x0, well[0][0], x1, well[1][1])]
    for polygon in activ:
        assert polygon.is_box() and polygon.holes() == 0


def test_one_site_cell_with_open_rings_is_refused():
    drawing = draw.Drawing("one_site", rules.load())
    with pytest.raises(ValueError, match="one-site"):
        template.frame(drawing, 1)


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_rings_are_closed_around_each_zone(name):
    drawing = build(name)
    activ = region(drawing, "Activ")
    gates = region(drawing, "GatPoly") & activ
    rings = [polygon for polygon in activ.each() if polygon.holes() == 1]
    assert len(rings) == 2
    for ring in rings:
        inside = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        assert not (gates & inside).is_empty()


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_cells_with_devices_are_at_least_two_sites(name):
    table = rules.load()
    drawing = build(name)
    boundary = um(region(drawing, "prBoundary").bbox())
    width = boundary[2] - boundary[0]
    sites = width / table.t("site_width")
    assert sites == pytest.approx(round(sites))
    assert round(sites) >= table.t("min_sites_devices")


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_gates_keep_out_of_the_edges(name):
    table = rules.load()
    drawing = build(name)
    width = um(region(drawing, "prBoundary").bbox())[2]
    gates = region(drawing, "GatPoly") & region(drawing, "Activ")
    assert not gates.is_empty()
    for polygon in gates.each():
        left, _, right, _ = um(polygon.bbox())
        assert left >= table.t("gate_edge_keepout") - 1e-9
        assert width - right >= table.t("gate_edge_keepout") - 1e-9


# ------------------------------------------------------------------------------
# primitives
# ------------------------------------------------------------------------------

def test_contact_count():
    # 0.74 wide: 0.74 - 2 * 0.07 = 0.60 of room, two contacts of 0.16 with 0.18 between
    assert draw.contact_count(0.74, 0.16, 0.18, 0.07) == 2
    # 1.12 wide: 0.98 of room holds three (0.16 * 3 + 0.18 * 2 = 0.84)
    assert draw.contact_count(1.12, 0.16, 0.18, 0.07) == 3
    assert draw.contact_count(0.29, 0.16, 0.18, 0.07) == 0
    assert draw.contact_count(0.30, 0.16, 0.18, 0.07) == 1


def test_strip_positions_by_hand():
    table = rules.load()
    strip = draw.Strip("n", 0.74, 0.13, ["S", ("G", "A"), "D"], 0.57)
    draw.place_strip(table, strip)
    # Cnt.c 0.07 + Cnt.a 0.16 / 2 = 0.15 to the source contact centre
    assert strip.node_x["S"] == [pytest.approx(0.72)]
    # 0.57 + 0.07 + 0.16 + Cnt.f 0.11 + 0.13 / 2 = 0.975
    assert strip.gate_x[0][0] == pytest.approx(0.975)
    # 0.975 + 0.065 + 0.11 + 0.08 = 1.23
    assert strip.node_x["D"] == [pytest.approx(1.23)]
    assert strip.x_right == pytest.approx(1.38)
    assert (strip.y0, strip.y1) == (pytest.approx(0.53), pytest.approx(1.27))


def test_narrow_gate_between_wide_nodes_by_hand():
    table = rules.load()
    keeper = ("G", "K", {"n": (0.30, 1.00)})
    strip = draw.Strip("n", 0.74, 0.13, ["S", ("G", "A"), "X", keeper, "T"], 0.0)
    draw.place_strip(table, strip)
    # X sits beside A (0.74), so it is 0.74 wide, and the 0.30 keeper keeps
    # Cnt.c + Gat.d = 0.14 from it: 0.15 + 0.255 + 0.255 = 0.66, then 0.66 + 0.08 + 0.14 + 0.50
    assert strip.node_x["X"] == [pytest.approx(0.66)]
    assert strip.gates[1] == (pytest.approx(1.38), "K", 0.30, 1.00)
    # T sits beside the keeper alone, so it is 0.30 wide and Cnt.f 0.11 away
    assert strip.node_x["T"] == [pytest.approx(1.38 + 0.50 + 0.11 + 0.08)]
    assert [width for _, _, width in strip.nodes] == [0.74, 0.74, 0.30]
    # the keeper's Activ runs from the X contact to the T contact at its own width
    assert strip.segments[3] == (pytest.approx(0.74), pytest.approx(1.99), 0.30)


def test_pair_takes_the_longer_gate_and_centres_the_shorter():
    table = rules.load()
    keeper = ("G", "K", {"n": (0.30, 1.00), "p": (0.30, 0.20)})
    strips = [draw.Strip(kind, width, 0.13, ["X", keeper, "S"], 0.0) for kind, width in (("n", 0.74), ("p", 1.12))]
    draw.place_strips(table, strips)
    assert strips[0].gate_x == strips[1].gate_x
    assert strips[0].gates[0][3] == 1.00 and strips[1].gates[0][3] == 0.20
    assert strips[0].node_x == strips[1].node_x


@pytest.mark.parametrize("first, second", [(0.74, 0.15), (0.15, 0.74)])
def test_unequal_neighbouring_gates_by_hand(first, second):
    table = rules.load()
    items = ["S", ("G", "A", {"n": (first, 0.13)}), ("G", "B", {"n": (second, 0.13)}), "T"]
    strip = draw.Strip("n", 0.30, 0.13, items, 0.0)
    draw.place_strip(table, strip)
    (a, _, _, _), (b, _, _, _) = strip.gates
    # Act.c 0.23 of the wider device's Activ beyond its gate, then Gat.d 0.07 to the narrower gate
    assert b - a == pytest.approx(0.13 + 0.30)
    step = a + 0.065 + 0.23 if first > second else b - 0.065 - 0.23
    assert strip.segments[1][1] == pytest.approx(step)
    assert strip.segments[2][0] == pytest.approx(step)
    assert (strip.segments[1][2], strip.segments[2][2]) == (first, second)


def test_equal_neighbouring_gates_meet_halfway_at_gat_b():
    table = rules.load()
    items = ["S", ("G", "A", {"n": (0.30, 0.13)}), ("G", "B", {"n": (0.30, 0.13)}), "T"]
    strip = draw.Strip("n", 0.30, 0.13, items, 0.0)
    draw.place_strip(table, strip)
    (a, _, _, _), (b, _, _, _) = strip.gates
    assert b - a == pytest.approx(0.13 + 0.18)
    assert strip.segments[1][1] == pytest.approx((a + b) / 2)


@pytest.mark.parametrize("gap", [0.0, 0.05])
def test_widened_gap_moves_the_next_item(gap):
    table = rules.load()
    strip = draw.Strip("n", 0.74, 0.13, ["S", ("G", "A"), gap, "D"], 0.57)
    draw.place_strip(table, strip)
    assert strip.node_x["D"] == [pytest.approx(1.23 + gap)]
    assert strip.gate_x[0][0] == pytest.approx(0.975)


@pytest.mark.parametrize("items", [[0.05, "S", ("G", "A"), "D"], ["S", ("G", "A"), -0.01, "D"]])
def test_misplaced_or_negative_gap_is_refused(items):
    with pytest.raises(ValueError, match="widened gap"):
        draw.place_strip(rules.load(), draw.Strip("n", 0.74, 0.13, items, 0.57))


def test_strip_wider_than_its_zone_is_refused():
    table = rules.load()
    strip = draw.Strip("n", 0.77, 0.13, ["S", ("G", "A"), "D"], 0.57)
    with pytest.raises(ValueError, match="exceeds the zone"):
        draw.place_strip(table, strip)


def test_gates_share_one_poly_pad():
    drawing = draw.Drawing("shared_pad", rules.load())
    draw.gate_contact(drawing, "n", [1.00, 1.51], 0.70, 0.13)
    pads = list(region(drawing, "GatPoly").each())
    assert len(pads) == 1 and pads[0].is_box()
    # Cont 0.62..0.78 less Cnt.d 0.07 on the left, second gate 1.51 + 0.065 on the right
    # band 1.27..1.71: Cont 1.41..1.57 with Cnt.d above and below
    assert um(pads[0].bbox()) == (0.55, 1.34, 1.575, 1.64)
    assert len(list(region(drawing, "Cont").each())) == 1


def test_pad_reaches_a_gate_on_either_side_of_its_contact():
    drawing = draw.Drawing("pad_sides", rules.load())
    draw.gate_contact(drawing, "p", [0.40, 1.20], 0.70, 0.13)
    # pmos band 2.91..3.35: Cont 3.05..3.21
    assert um(region(drawing, "GatPoly").bbox()) == (0.335, 2.98, 1.265, 3.28)


def test_gate_contact_without_a_gate_is_refused():
    drawing = draw.Drawing("no_gate", rules.load())
    with pytest.raises(ValueError, match="at least one gate"):
        draw.gate_contact(drawing, "n", [], 0.70, 0.13)


def test_short_pin_is_refused():
    drawing = draw.Drawing("short_pin", rules.load())
    with pytest.raises(ValueError, match="shorter"):
        draw.metal2_pin(drawing, "A", 1, 1.0, 1.71)


# ------------------------------------------------------------------------------
# template against the kit rules it was worked out from
# ------------------------------------------------------------------------------

def test_template_obeys_the_kit_rules():
    table = rules.load()
    t = table.t
    r = table.rule
    bar = t("bar_half_width")
    psd = t("psd_ring_extension")
    substrate = t("substrate_strips")
    well = t("well_strips")
    nmos = t("nmos_zone")
    pmos = t("pmos_zone")
    nwell = t("nwell_y")
    margin = 1e-9

    # ring Activ and its contacts
    for y0, y1 in substrate + well:
        assert y1 - y0 >= table.hardening["guard_ring_width_um"] - margin
        assert (y1 - y0 - r("Cnt.a")) / 2 >= r("Cnt.c") - margin
    assert 2 * bar >= table.hardening["guard_ring_width_um"] - margin

    # device zones clear of the ring Activ
    assert nmos[0] - substrate[0][1] >= r("Act.b") - margin
    assert substrate[1][0] - nmos[1] >= r("Act.b") - margin
    assert pmos[0] - well[0][1] >= r("Act.b") - margin
    assert well[1][0] - pmos[1] >= r("Act.b") - margin

    # NWell edges (NW.e, NW.f)
    assert nwell[0] - substrate[1][1] >= r("NW.f") - margin
    assert well[0][0] - nwell[0] >= r("NW.e") - margin
    assert nwell[1] - well[1][1] >= r("NW.e") - margin
    assert t("nwell_extension_x") - bar >= r("NW.e") - margin

    # pSD around the gates (pSD.i, pSD.j) and beside the n+ ring (pSD.d1)
    keepout = t("gate_edge_keepout")
    inset = t("psd_pmos_inset_x")
    psd_y = t("psd_pmos_y")
    assert psd >= r("pSD.c1") - margin
    assert keepout - inset >= r("pSD.i") - margin
    assert pmos[0] - psd_y[0] >= r("pSD.i") - margin
    assert psd_y[1] - pmos[1] >= r("pSD.i") - margin
    assert keepout - (bar + psd) >= r("pSD.j") - margin
    assert nmos[0] - (substrate[0][1] + psd) >= r("pSD.j") - margin
    assert (substrate[1][0] - psd) - nmos[1] >= r("pSD.j") - margin
    assert inset - bar >= r("pSD.d1") - margin
    assert well[1][0] - psd_y[1] >= r("pSD.d1") - margin

    # gate contact bands hold a contacted poly pad (Cnt.e, Cnt.d with Gat.d)
    for band in (t("nmos_gate_band"), t("pmos_gate_band")):
        room = (band[1] - band[0] - r("Cnt.a")) / 2
        assert room >= r("Cnt.e") - margin
        assert room >= r("Cnt.d") + r("Gat.d") - margin

    # two edge bars of one cell: a notch under Act.b needs a second site
    site = t("site_width")
    assert site - 2 * bar < r("Act.b")
    assert t("min_sites_devices") * site - 2 * bar >= r("Act.b") - margin

    # pins on their tracks
    assert t("pin_width") >= r("Mn.a") - margin
    assert t("pin_track_pitch") - t("pin_width") >= r("Mn.b") - margin


def test_device_pair_lines_up_both_strips_and_rails_reach_them():
    table = rules.load()
    d = draw.Drawing("ucPAIR", table)
    nmos = cdl.Device("MN0", ["D", "G", "VSS", "VSS"], "sg13_lv_nmos", {"w": "0.74u", "l": "0.13u"})
    pmos = cdl.Device("MP0", ["D", "G", "VDD", "VDD"], "sg13_lv_pmos", {"w": "1.12u", "l": "0.13u"})
    strips = draw.device_pair(d, nmos, pmos, ["S", ("G", "A"), "D"], 0.55)
    assert strips["n"][0].gate_x == strips["p"][0].gate_x
    assert strips["n"][0].y1 <= table.t("nmos_zone")[1] < strips["p"][0].y0
    x = strips["n"][0].node_x["S"][0]
    draw.sources_to_rails(d, strips, "S", [x])
    metal = d.region("Metal1").merged()
    for y in (0.0, table.t("height")):
        assert metal.interacting(db.Region(db.Box(round(x * 1000), round(y * 1000),
                                                  round(x * 1000) + 1, round(y * 1000) + 1))).count() == 1


def test_node_beside_narrow_gates_alone_is_wide_enough_for_a_contact():
    table = rules.load()
    resistor = ("G", "R", {"n": (0.15, 1.00)})
    strip = draw.Strip("n", 0.15, 0.13, ["X", resistor, "Y"], 0.0)
    draw.place_strip(table, strip)
    assert [width for _, _, width in strip.nodes] == [0.30, 0.30]
    # the 0.15 gate keeps Cnt.c + Gat.d from both 0.30 columns
    assert strip.gates[0][0] == pytest.approx(0.07 + 0.16 + 0.14 + 0.50)


@pytest.mark.parametrize("align, rows", [("band", (0.97, 1.27)), ("far", (0.51, 0.81))])
def test_far_alignment_puts_devices_at_the_zone_end_away_from_the_band(align, rows):
    table = rules.load()
    strip = draw.Strip("n", 0.30, 0.13, ["S", ("G", "A"), "D"], 0.57, align=align)
    draw.place_strip(table, strip)
    assert draw.band_side(table, strip, 0.30) == (pytest.approx(rows[0]), pytest.approx(rows[1]))


def test_contact_limit_packs_fewer_contacts():
    drawing = draw.Drawing("ucTEST")
    low = draw.contact_column(drawing, 1.0, 0.53, 1.27, 0.07, "low", most=1)
    assert low == (pytest.approx(0.60), pytest.approx(0.76))
    full = draw.contact_column(drawing, 2.0, 0.53, 1.27, 0.07, "low")
    assert full == (pytest.approx(0.60), pytest.approx(1.10))


@pytest.mark.parametrize("side", [1, -1])
def test_via_landing_reaches_the_least_metal1_area(side):
    drawing = draw.Drawing("ucTEST")
    draw.via1_landing(drawing, 1.0, 2.0, side)
    metal = drawing.region("Metal1").merged()
    assert metal.area() * draw.DBU ** 2 >= drawing.rules.rule("M1.d") - 1e-9
    box = metal.bbox()
    # widened towards its side only: the via's own enclosure stays on the other
    assert (box.left * draw.DBU == pytest.approx(0.895)) == (side > 0)


def test_single_pair_puts_the_source_on_its_track():
    drawing = draw.Drawing("ucTEST")
    device = type("Device", (), {"um": lambda self, key: {"w": 0.74, "l": 0.13}[key]})()
    strips, source_x, gate_x, drain_x = draw.single_pair(drawing, device, device, "A", track=2)
    assert source_x == pytest.approx(draw.pin_track(drawing.rules, 2))
    # Cnt.a / 2 + Cnt.f + Gat.a / 2 = 0.255 between the centres, again to the drain
    assert gate_x == pytest.approx(source_x + 0.255)
    assert drain_x == pytest.approx(gate_x + 0.255)
    assert strips["n"][0].node_x["S"] == [pytest.approx(source_x)]


def test_bare_node_is_drawn_without_contacts():
    drawing = draw.Drawing("ucTEST")
    strip = draw.Strip("p", 0.74, 0.13, ["S", ("G", "A"), "M", ("G", "B"), "D"], 0.57, bare={"M"})
    draw.place_strip(drawing.rules, strip)
    spans = draw.draw_strip(drawing, strip)
    assert sorted(node for node, _ in spans) == ["D", "S"]
    middle = strip.node_x["M"][0] * 1000
    column = db.Region(db.Box(round(middle) - 80, 0, round(middle) + 80, 5040))
    assert (region(drawing, "Cont") & column).is_empty()
    assert (region(drawing, "Metal1") & column).is_empty()
    assert not (region(drawing, "Activ") & column).is_empty()
