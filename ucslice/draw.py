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


def contact_column(drawing, x, y0, y1, enclosure, align="centre", most=None):
    """A column of Cont centred on x in [y0, y1]; returns the Cont span.

    align "low" or "high" packs the contacts against that end, which leaves the
    gate contact band free for Metal1 when the far end faces the band. most
    limits the count, which keeps the rest of the span free for Metal1.
    """
    rules = drawing.rules
    size = rules.rule("Cnt.a")
    space = rules.rule("Cnt.b")
    count = contact_count(y1 - y0, size, space, enclosure)
    if most is not None:
        count = min(count, most)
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


def landing_span(rules, x, side):
    """x extent of the Metal1 that via1_landing draws at x, widened towards `side`."""
    half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    height = rules.rule("V1.a") + 2 * rules.rule("V1.c1")
    width = round(math.ceil(rules.rule("M1.d") / height / 0.005 - 1e-6) * 0.005, 3)
    return (x - half, x - half + width) if side > 0 else (x + half - width, x + half)


def via1_landing(drawing, x, y, side):
    """A Via1 on a short piece of Metal1, which is widened towards `side` (+1 or -1) to the least Metal1 area."""
    rules = drawing.rules
    via1(drawing, x, y)
    height = rules.rule("V1.a") + 2 * rules.rule("V1.c1")
    x0, x1 = landing_span(rules, x, side)
    drawing.box("Metal1", x0, y - height / 2, x1, y + height / 2)


# ------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------

@dataclass
class Strip:
    """A diffusion strip: contacted nodes and gates from left to right.

    A gate item is ("G", net) at the strip's width and length, or
    ("G", net, {kind: (width, length)}) with its own size for this kind.
    A number between two items widens their gap by that much.
    """
    kind: str                 # "n" or "p"
    width: float              # device width (Activ height)
    length: float             # gate length
    items: list               # node names (contacted) and ("G", net) gates
    x_left: float             # left edge of Activ
    node_x: dict = field(default_factory=dict)
    gate_x: list = field(default_factory=list)
    gates: list = field(default_factory=list)      # (x, net, width, length)
    segments: list = field(default_factory=list)   # Activ (x0, x1, width)
    nodes: list = field(default_factory=list)      # (name, x, width)
    align: str = "band"       # devices against the gate contact band, or "far" from it
    contacts: dict = field(default_factory=dict)   # node name: most contacts of its columns
    bare: set = field(default_factory=set)         # nodes drawn without contacts or Metal1
    y0: float = 0.0
    y1: float = 0.0
    x_right: float = 0.0


def gate_size(strip, item):
    """Width and length of a gate item in this strip."""
    if len(item) > 2 and strip.kind in item[2]:
        return item[2][strip.kind]
    return strip.width, strip.length


def place_strips(rules, strips):
    """Works out the x of every contact column and gate of strips with the same items.

    Strips placed together share every column and gate centre, each gate
    taking the longest of its lengths. Next to a contact column of a wider
    node, a narrow gate keeps Cnt.c + Gat.d from the contact, so that its
    poly end cap clears the wider Activ. Between two gates of unequal width,
    the wider one's Activ reaches Act.c beyond its gate and the narrower
    gate keeps Gat.d from that step.
    """
    if any(strip.items != strips[0].items for strip in strips):
        raise ValueError("strips placed together need the same items")
    items, extra = [], {}
    for item in strips[0].items:
        if isinstance(item, (int, float)):
            if not items or item < 0:
                raise ValueError(f"a widened gap of {item} must follow an item and not be negative")
            extra[len(items)] = extra.get(len(items), 0.0) + item
        else:
            items.append(item)
    contact = rules.rule("Cnt.a")
    enclosure = rules.rule("Cnt.c")
    narrow_to_contact = enclosure + rules.rule("Gat.d")
    contactable = snap(contact + 2 * enclosure)
    step_to_wide = rules.rule("Act.c")
    sizes, widths = {}, {}
    for strip in strips:
        sizes[strip.kind] = [gate_size(strip, item) if isinstance(item, tuple) else None for item in items]
        gate_widths = [size[0] for size in sizes[strip.kind] if size]
        widths[strip.kind] = []
        for index, item in enumerate(items):
            near = [sizes[strip.kind][at][0] for at in (index - 1, index + 1)
                    if 0 <= at < len(items) and sizes[strip.kind][at]]
            widths[strip.kind].append(sizes[strip.kind][index][0] if sizes[strip.kind][index]
                                      else max((near or gate_widths or [strip.width]) + [contactable]))

    def spacing(before, after):
        """The gap between item `before` and item `after` (either may be None)."""
        gaps = []
        for strip in strips:
            width = widths[strip.kind]
            if before is None:
                gaps.append(rules.rule("Act.c") if isinstance(items[after], tuple) else enclosure)
            elif after is None:
                gaps.append(rules.rule("Act.c") if isinstance(items[before], tuple) else enclosure)
            elif isinstance(items[before], tuple) and isinstance(items[after], tuple):
                unequal = abs(width[before] - width[after]) > 1e-9
                gaps.append(max(rules.rule("Gat.b"), step_to_wide + rules.rule("Gat.d")) if unequal
                            else rules.rule("Gat.b"))
            else:
                gate, node = (before, after) if isinstance(items[before], tuple) else (after, before)
                gaps.append(narrow_to_contact if width[gate] < width[node] - 1e-9 else rules.rule("Cnt.f"))
        return max(gaps)

    def step(left_gate, right_gate, left_width, right_width):
        """Where the Activ of two neighbouring gates meets: Act.c beyond the wider gate, else halfway."""
        if left_width > right_width + 1e-9:
            return left_gate + step_to_wide
        if right_width > left_width + 1e-9:
            return right_gate - step_to_wide
        return (left_gate + right_gate) / 2

    x = strips[0].x_left
    edges = []
    for index, item in enumerate(items):
        x += spacing(index - 1 if index else None, index) + extra.get(index, 0.0)
        if isinstance(item, tuple):
            slot = max(sizes[strip.kind][index][1] for strip in strips)
            edges.append((x, x + slot))
            for strip in strips:
                width, length = sizes[strip.kind][index]
                centre = snap(x + slot / 2)
                strip.gate_x.append((centre, item[1]))
                strip.gates.append((centre, item[1], width, length))
            x += slot
        else:
            edges.append((x, x + contact))
            for strip in strips:
                strip.node_x.setdefault(item, []).append(snap(x + contact / 2))
                strip.nodes.append((item, snap(x + contact / 2), widths[strip.kind][index]))
            x += contact
    x += spacing(len(items) - 1, None)

    for strip in strips:
        zone = rules.t("nmos_zone") if strip.kind == "n" else rules.t("pmos_zone")
        widest = max(widths[strip.kind])
        if widest > zone[1] - zone[0] + 1e-9:
            raise ValueError(f"{strip.kind}MOS width {widest} exceeds the zone {zone}")
        strip.x_right = snap(x)
        # devices sit against their gate contact band
        if strip.kind == "n":
            strip.y1 = zone[1]
            strip.y0 = snap(zone[1] - widest)
        else:
            strip.y0 = zone[0]
            strip.y1 = snap(zone[0] + widest)
        # Activ: each contact column at its node's width, each gate's stretch at its own
        for index, item in enumerate(items):
            if not isinstance(item, tuple):
                left, right = edges[index]
                strip.segments.append((snap(left - enclosure), snap(right + enclosure), widths[strip.kind][index]))
                continue
            left = strip.x_left if index == 0 else edges[index - 1][1]
            right = strip.x_right if index == len(items) - 1 else edges[index + 1][0]
            if index and isinstance(items[index - 1], tuple):
                left = step(edges[index - 1][1], edges[index][0], widths[strip.kind][index - 1],
                            widths[strip.kind][index])
            if index < len(items) - 1 and isinstance(items[index + 1], tuple):
                right = step(edges[index][1], edges[index + 1][0], widths[strip.kind][index],
                             widths[strip.kind][index + 1])
            strip.segments.append((snap(left), snap(right), widths[strip.kind][index]))
    return strips


def place_strip(rules, strip):
    """Works out the x of every contact column and gate of a strip."""
    return place_strips(rules, [strip])[0]


def band_side(rules, strip, width):
    """The y range of Activ `width` tall against the strip's gate contact band, or its far end."""
    zone = rules.t("nmos_zone") if strip.kind == "n" else rules.t("pmos_zone")
    if (strip.kind == "n") == (strip.align == "band"):
        return snap(zone[1] - width), zone[1]
    return zone[0], snap(zone[0] + width)


def draw_strip(drawing, strip):
    """Activ, gates and source/drain contact columns of a placed strip."""
    rules = drawing.rules
    for x0, x1, width in strip.segments:
        y0, y1 = band_side(rules, strip, width)
        drawing.box("Activ", x0, y0, x1, y1)
    endcap = rules.rule("Gat.c")
    band = rules.t("nmos_gate_band") if strip.kind == "n" else rules.t("pmos_gate_band")
    for x, _net, width, length in strip.gates:
        half = length / 2
        y0, y1 = band_side(rules, strip, width)
        if strip.kind == "n":
            drawing.box("GatPoly", x - half, y0 - endcap, x + half, band[0] + endcap)
        else:
            drawing.box("GatPoly", x - half, band[1] - endcap, x + half, y1 + endcap)
    spans = {}
    for node, x, width in strip.nodes:
        if node in strip.bare:
            continue
        y0, y1 = band_side(rules, strip, width)
        align = "low" if strip.kind == "n" else "high"
        spans[(node, x)] = contact_column(drawing, x, y0, y1, rules.rule("Cnt.c"), align, strip.contacts.get(node))
        bottom, top = spans[(node, x)]
        half = rules.rule("Cnt.a") / 2
        cap = rules.rule("M1.c1")
        drawing.box("Metal1", x - half, bottom - cap, x + half, top + cap)
    return spans


def device_pair(drawing, nmos, pmos, items, x_left):
    """An nMOS and a pMOS strip with the same items, drawn; {"n" or "p": (strip, spans)}."""
    strips = [Strip(kind, device.um("w"), device.um("l"), items, x_left)
              for kind, device in (("n", nmos), ("p", pmos))]
    place_strips(drawing.rules, strips)
    return {strip.kind: (strip, draw_strip(drawing, strip)) for strip in strips}


def single_pair(drawing, nmos, pmos, gate, track=1):
    """One nMOS and one pMOS of one gate, source column on a pin track and drain beside it.

    Returns the strips (as device_pair) and the x of the source, the gate and the drain.
    """
    rules = drawing.rules
    source_x = pin_track(rules, track)
    x_left = source_x - rules.rule("Cnt.a") / 2 - rules.rule("Cnt.c")
    strips = device_pair(drawing, nmos, pmos, ["S", ("G", gate), "D"], x_left)
    layout = strips["n"][0]
    return strips, source_x, layout.gate_x[0][0], layout.node_x["D"][0]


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
