# ==============================================================================
# draw.py : klayout.db drawing primitives on the rule table
# ==============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ucslice import rules as rule_table

DBU = 0.001


def snap(value):
    """Round to the 5 nm grid of the kit."""
    return round(round(value / 0.005) * 0.005, 3)


# ------------------------------------------------------------------------------
# cell drawing
# ------------------------------------------------------------------------------

class Drawing:
    """One top cell on the kit's layers, in um."""

    def __init__(self, name, rules=None):
        self.rules = rules or rule_table.load()
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer_index(self, name):
        if name not in self._layers:
            number, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0} {y0} {x1} {y1}")
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer_index(layer)).insert(shape)
        return shape

    def text(self, layer, label, x, y):
        self.cell.shapes(self.layer_index(layer)).insert(db.DText(label, x, y))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer_index(layer)))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        for index in self._layers.values():
            merged = db.Region(self.cell.shapes(index)).merged()
            texts = [shape.dtext for shape in self.cell.shapes(index).each() if shape.is_text()]
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(merged)
            for item in texts:
                self.cell.shapes(index).insert(item)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        return path


# ------------------------------------------------------------------------------
# contacts and vias
# ------------------------------------------------------------------------------

def contact_count(span, size, space, enclosure):
    """Contacts that fit in a span with the given enclosure."""
    room = span - 2 * enclosure
    if room < size - 1e-9:
        return 0
    return int(math.floor((room + space) / (size + space) + 1e-9))


def contact_column(drawing, x, y0, y1, enclosure, align="centre"):
    """A column of Cont centred on x in [y0, y1]; returns the Cont span.

    align "low" or "high" packs the contacts against that end, which leaves the
    gate contact band free for Metal1 when the far end faces the band.
    """
    rules = drawing.rules
    size = rules.rule("Cnt.a")
    space = rules.rule("Cnt.b")
    count = contact_count(y1 - y0, size, space, enclosure)
    if count == 0:
        raise ValueError(f"{drawing.name}: no contact fits in {y0}..{y1}")
    height = count * size + (count - 1) * space
    if align == "low":
        bottom = snap(y0 + enclosure)
    elif align == "high":
        bottom = snap(y1 - enclosure - height)
    else:
        bottom = snap((y0 + y1 - height) / 2)
    for index in range(count):
        yc = bottom + index * (size + space)
        drawing.box("Cont", x - size / 2, yc, x + size / 2, yc + size)
    return bottom, bottom + height


def via1(drawing, x, y, metal1_endcap="y"):
    """A Via1 with its Metal1 and Metal2 landing; endcap along the given axis."""
    rules = drawing.rules
    half = rules.rule("V1.a") / 2
    side = rules.rule("V1.c")
    cap = rules.rule("V1.c1")
    drawing.box("Via1", x - half, y - half, x + half, y + half)
    if metal1_endcap == "y":
        drawing.box("Metal1", x - half - side, y - half - cap, x + half + side, y + half + cap)
    else:
        drawing.box("Metal1", x - half - cap, y - half - side, x + half + cap, y + half + side)
    m2 = rules.rule("Mn.c")
    drawing.box("Metal2", x - half - m2, y - half - m2, x + half + m2, y + half + m2)


# ------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------

@dataclass
class Strip:
    """A diffusion strip: contacted nodes and gates from left to right."""
    kind: str                 # "n" or "p"
    width: float              # device width (Activ height)
    length: float             # gate length
    items: list               # node names (contacted) and ("G", net) gates
    x_left: float             # left edge of Activ
    node_x: dict = field(default_factory=dict)
    gate_x: list = field(default_factory=list)
    y0: float = 0.0
    y1: float = 0.0
    x_right: float = 0.0


def place_strip(rules, strip):
    """Works out the x of every contact column and gate of a strip."""
    contact = rules.rule("Cnt.a")
    enclosure = rules.rule("Cnt.c")
    to_gate = rules.rule("Cnt.f")
    gate_space = rules.rule("Gat.b")
    extension = rules.rule("Act.c")
    x = strip.x_left
    previous = None
    for index, item in enumerate(strip.items):
        is_gate = isinstance(item, tuple)
        if is_gate:
            if previous is None:
                x += extension
            elif previous == "node":
                x += to_gate
            else:
                x += gate_space
            strip.gate_x.append((snap(x + strip.length / 2), item[1]))
            x += strip.length
            previous = "gate"
        else:
            x += enclosure if previous is None else to_gate
            strip.node_x.setdefault(item, []).append(snap(x + contact / 2))
            x += contact
            previous = "node"
    x += extension if previous == "gate" else enclosure
    strip.x_right = snap(x)
    zone = rules.t("nmos_zone") if strip.kind == "n" else rules.t("pmos_zone")
    if strip.width > zone[1] - zone[0] + 1e-9:
        raise ValueError(f"{strip.kind}MOS width {strip.width} exceeds the zone {zone}")
    # devices sit against their gate contact band
    if strip.kind == "n":
        strip.y1 = zone[1]
        strip.y0 = snap(zone[1] - strip.width)
    else:
        strip.y0 = zone[0]
        strip.y1 = snap(zone[0] + strip.width)
    return strip


def draw_strip(drawing, strip):
    """Activ, gates and source/drain contact columns of a placed strip."""
    rules = drawing.rules
    drawing.box("Activ", strip.x_left, strip.y0, strip.x_right, strip.y1)
    endcap = rules.rule("Gat.c")
    band = rules.t("nmos_gate_band") if strip.kind == "n" else rules.t("pmos_gate_band")
    for x, _net in strip.gate_x:
        half = strip.length / 2
        if strip.kind == "n":
            drawing.box("GatPoly", x - half, strip.y0 - endcap, x + half, band[0] + endcap)
        else:
            drawing.box("GatPoly", x - half, band[1] - endcap, x + half, strip.y1 + endcap)
    spans = {}
    for node, xs in strip.node_x.items():
        for x in xs:
            align = "low" if strip.kind == "n" else "high"
            spans[(node, x)] = contact_column(drawing, x, strip.y0, strip.y1,
                                              rules.rule("Cnt.c"), align)
            bottom, top = spans[(node, x)]
            half = rules.rule("Cnt.a") / 2
            cap = rules.rule("M1.c1")
            drawing.box("Metal1", x - half, bottom - cap, x + half, top + cap)
    return spans


def device_pair(drawing, nmos, pmos, items, x_left):
    """An nMOS and a pMOS strip with the same items, drawn; {"n" or "p": (strip, spans)}."""
    found = {}
    for kind, device in (("n", nmos), ("p", pmos)):
        strip = Strip(kind, device.um("w"), device.um("l"), items, x_left)
        place_strip(drawing.rules, strip)
        found[kind] = (strip, draw_strip(drawing, strip))
    return found


def sources_to_rails(drawing, strips, node, xs):
    """Metal1 from each contact column of `node` to its rail: nMOS to VSS, pMOS to VDD."""
    rules = drawing.rules
    half = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    for x in xs:
        n_source = strips["n"][1][(node, x)]
        p_source = strips["p"][1][(node, x)]
        drawing.box("Metal1", x - half, 0, x + half, n_source[1] + cap)
        drawing.box("Metal1", x - half, p_source[0] - cap, x + half, rules.t("height"))


def gate_contact(drawing, kind, x_gate, x_contact, length):
    """Poly pad with one Cont centred in the gate contact band, joined to the gate.

    x_gate may be a list of gate centres, which then share the one pad, so the
    gates must be of one net and only contact columns may lie between them.
    """
    rules = drawing.rules
    gates = [x_gate] if isinstance(x_gate, (int, float)) else list(x_gate)
    if not gates:
        raise ValueError(f"{drawing.name}: a gate contact needs at least one gate")
    band = rules.t("nmos_gate_band") if kind == "n" else rules.t("pmos_gate_band")
    size = rules.rule("Cnt.a")
    poly = rules.rule("Cnt.d")
    yc = (band[0] + band[1]) / 2
    c0, c1 = snap(yc - size / 2), snap(yc - size / 2) + size
    drawing.box("Cont", x_contact - size / 2, c0, x_contact + size / 2, c1)
    pad_left = min(x_contact - size / 2 - poly, min(gates) - length / 2)
    pad_right = max(x_contact + size / 2 + poly, max(gates) + length / 2)
    drawing.box("GatPoly", pad_left, c0 - poly, pad_right, c1 + poly)
    return c0, c1


# ------------------------------------------------------------------------------
# pins
# ------------------------------------------------------------------------------

def pin_track(rules, index):
    return snap(rules.t("pin_track_offset") + index * rules.t("pin_track_pitch"))


def metal2_pin(drawing, name, track, y0, y1):
    """A Metal2 signal pin on a pin track, with its pin shape and label."""
    rules = drawing.rules
    x = pin_track(rules, track)
    half = rules.t("pin_width") / 2
    if y1 - y0 < rules.t("pin_min_length") - 1e-9:
        raise ValueError(f"{drawing.name}: pin {name} shorter than the template allows")
    drawing.box("Metal2", x - half, y0, x + half, y1)
    drawing.box("Metal2.pin", x - half, y0, x + half, y1)
    drawing.text("Metal2.text", name, x, snap((y0 + y1) / 2))
    return x
