# ==============================================================================
# hardening_base.py : drawing helpers for hardening test layouts
# ==============================================================================

from pathlib import Path

import klayout.db as db

from ucslice import rules

SEGMENTS = ("bottom", "top", "left", "right")


class Drawing:
    def __init__(self, name, sites, table=None):
        self.table = table or rules.load()
        self.width = sites * self.table.t("site_width")
        self.height = self.table.t("height")
        self.sites = sites
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    # ------------------------------------------------------------------------
    # primitives
    # ------------------------------------------------------------------------

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*self.table.layer(layer))
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*self.table.layer(layer))
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def contact(self, x, y):
        half = self.table.rule("Cnt.a") / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def pad(self, x, y, net=None, text_layer="Metal1.text"):
        half = self.table.rule("Cnt.a") / 2 + self.table.rule("M1.c1")
        self.contact(x, y)
        self.box("Metal1", x - half, y - half, x + half, y + half)
        if net:
            self.label(text_layer, net, x, y)

    def via(self, x, y):
        half = self.table.rule("V1.a") / 2
        metal = half + self.table.rule("V1.c1")
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - metal, y - metal, x + metal, y + metal)
        self.box("Metal2", x - metal, y - metal, x + metal, y + metal)

    # ------------------------------------------------------------------------
    # template
    # ------------------------------------------------------------------------

    def frame(self):
        rail = self.table.t("rail_width") / 2
        self.box("prBoundary", 0, 0, self.width, self.height)
        self.box("Metal1", 0, -rail, self.width, rail)
        self.box("Metal1", 0, self.height - rail, self.width, self.height + rail)
        self.label("Metal1.text", "VSS", self.width / 2, 0)
        self.label("Metal1.text", "VDD", self.width / 2, self.height)

    def ring_boxes(self, strips, omit=(), widths=None):
        widths = widths or {}
        bar = self.table.t("bar_half_width")
        low = strips[0][0]
        high = strips[1][1]
        boxes = {
            "bottom": [-bar, strips[0][0], self.width + bar, strips[0][1]],
            "top":    [-bar, strips[1][0], self.width + bar, strips[1][1]],
            "left":   [-bar, low, bar, high],
            "right":  [self.width - bar, low, self.width + bar, high],
        }
        for segment, width in widths.items():
            if segment in ("bottom", "top"):
                boxes[segment][3] = boxes[segment][1] + width
            else:
                boxes[segment][2] = boxes[segment][0] + width
        return [boxes[segment] for segment in SEGMENTS if segment not in omit]

    def rings(self, omit=(), widths=None, substrate_contacts=None, well_contacts=None):
        """Both rings, with segments named like substrate_top left out or narrowed."""
        omit = set(omit)
        widths = widths or {}
        extension = self.table.t("psd_ring_extension")

        for ring, strips in (("substrate", self.table.t("substrate_strips")),
                             ("well", self.table.t("well_strips"))):
            own_omit = {key.split("_", 1)[1] for key in omit if key.startswith(ring + "_")}
            own_widths = {key.split("_", 1)[1]: value for key, value in widths.items()
                          if key.startswith(ring + "_")}
            for x0, y0, x1, y1 in self.ring_boxes(strips, own_omit, own_widths):
                self.box("Activ", x0, y0, x1, y1)
                if ring == "substrate":
                    self.box("pSD", x0 - extension, y0 - extension, x1 + extension, y1 + extension)

        self.wells()
        self.ring_contacts(substrate_contacts, well_contacts)

    def wells(self):
        extension = self.table.t("nwell_extension_x")
        inset = self.table.t("psd_pmos_inset_x")
        nwell_y = self.table.t("nwell_y")
        psd_y = self.table.t("psd_pmos_y")
        self.box("NWell", -extension, nwell_y[0], self.width + extension, nwell_y[1])
        self.box("pSD", inset, psd_y[0], self.width - inset, psd_y[1])

    def ring_contacts(self, substrate=None, well=None):
        offset = self.table.t("ring_contact_offset")
        pitch = self.table.t("ring_contact_pitch")
        every = range(self.sites)
        for y, chosen in ((0.0, substrate), (self.height, well)):
            for k in (every if chosen is None else chosen):
                self.contact(offset + pitch * k, y)

    def one_site_taps(self):
        x0, x1 = self.table.t("one_site_tap_x")
        extension = self.table.t("psd_ring_extension")
        substrate = self.table.t("substrate_strips")
        well = self.table.t("well_strips")
        self.box("Activ", x0, substrate[0][0], x1, substrate[1][1])
        self.box("pSD", x0 - extension, substrate[0][0] - extension,
                 x1 + extension, substrate[1][1] + extension)
        self.box("Activ", x0, well[0][0], x1, well[1][1])
        nwell_y = self.table.t("nwell_y")
        self.box("NWell", x0 - self.table.t("nwell_extension_x"), nwell_y[0],
                 x1 + self.table.t("nwell_extension_x"), nwell_y[1])
        self.ring_contacts()

    # ------------------------------------------------------------------------
    # devices
    # ------------------------------------------------------------------------

    def transistor(self, zone, x0, source, gate_x, drain, y=None):
        """Activ from x0 over the zone with one vertical gate at gate_x."""
        y0, y1 = y or self.table.t(zone)
        length = self.table.rule("Gat.a")
        endcap = self.table.rule("Gat.c")
        x1 = gate_x + length + (gate_x - x0)
        self.box("Activ", x0, y0, x1, y1)
        self.box("GatPoly", gate_x, y0 - endcap, gate_x + length, y1 + endcap)
        middle = (y0 + y1) / 2
        self.pad((x0 + gate_x) / 2, middle, source)
        self.pad((gate_x + length + x1) / 2, middle, drain)
        return x1

    def diffusion(self, x0, y0, x1, y1, net=None, text_layer="Metal1.text"):
        """Bare Activ box with one contact in its middle."""
        self.box("Activ", x0, y0, x1, y1)
        self.pad((x0 + x1) / 2, (y0 + y1) / 2, net, text_layer)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def write_cdl(path, name, storage=(), nets=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    if storage:
        lines.append("*.STORAGE " + " ".join(storage))
    lines.append(f".SUBCKT {name} VDD VSS")
    for index, net in enumerate(nets):
        lines.append(f"MN{index} {net} G{index} VSS VSS sg13_lv_nmos")
    lines.append(".ENDS")
    path.write_text("\n".join(lines) + "\n")
    return path
