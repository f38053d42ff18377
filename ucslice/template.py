# ==============================================================================
# template.py : rings, rails, wells and boundary of a row cell
# ==============================================================================

from ucslice.draw import snap


def cell_width(rules, sites):
    return snap(sites * rules.t("site_width"))


def frame(drawing, sites, solid=False):
    """Draws the template of a cell `sites` wide; solid for one-site tap cells."""
    rules = drawing.rules
    if sites < 1:
        raise ValueError(f"{drawing.name}: a cell is at least one site wide")
    if sites == 1 and not solid:
        raise ValueError(f"{drawing.name}: a one-site cell draws its rings solid")
    width = cell_width(rules, sites)
    height = rules.t("height")
    bar = rules.t("bar_half_width")
    psd = rules.t("psd_ring_extension")
    substrate = rules.t("substrate_strips")
    well = rules.t("well_strips")

    # boundary
    drawing.box("prBoundary", 0, 0, width, height)

    # substrate ring (p+, VSS) and well ring (n+, VDD)
    substrate_y = (substrate[0][0], substrate[1][1])
    well_y = (well[0][0], well[1][1])
    if solid:
        x0, x1 = rules.t("one_site_tap_x")
        drawing.box("Activ", x0, substrate_y[0], x1, substrate_y[1])
        drawing.box("Activ", x0, well_y[0], x1, well_y[1])
        drawing.box("pSD", x0 - psd, substrate_y[0] - psd, x1 + psd, substrate_y[1] + psd)
    else:
        for y0, y1 in substrate + well:
            drawing.box("Activ", -bar, y0, width + bar, y1)
            if (y0, y1) in [tuple(s) for s in substrate]:
                drawing.box("pSD", -bar - psd, y0 - psd, width + bar + psd, y1 + psd)
        for x in (0.0, width):
            drawing.box("Activ", x - bar, substrate_y[0], x + bar, substrate_y[1])
            drawing.box("Activ", x - bar, well_y[0], x + bar, well_y[1])
            drawing.box("pSD", x - bar - psd, substrate_y[0] - psd, x + bar + psd, substrate_y[1] + psd)
        inset = rules.t("psd_pmos_inset_x")
        psd_y = rules.t("psd_pmos_y")
        drawing.box("pSD", inset, psd_y[0], width - inset, psd_y[1])

    # NWell
    extension = rules.t("nwell_extension_x")
    nwell_y = rules.t("nwell_y")
    drawing.box("NWell", -extension, nwell_y[0], width + extension, nwell_y[1])

    # rails with their ring contacts
    half_rail = rules.t("rail_width") / 2
    contact = rules.rule("Cnt.a") / 2
    for net, y in (("VSS", 0.0), ("VDD", height)):
        drawing.box("Metal1", 0, y - half_rail, width, y + half_rail)
        drawing.box("Metal1.pin", 0, y - half_rail, width, y + half_rail)
        drawing.text("Metal1.text", net, snap(width / 2), y)
        for k in range(sites):
            x = snap(rules.t("ring_contact_offset") + k * rules.t("ring_contact_pitch"))
            drawing.box("Cont", x - contact, y - contact, x + contact, y + contact)
    return width
