# ==============================================================================
# thmm.py : layout of the semi-static THmm C-elements
# ==============================================================================

import math

import klayout.db as db

from ucslice import draw, template

GRID = 0.005
SEARCH_STEPS = 96       # placements tried, one grid step apart (one track pitch)
FIRST_TRACKS = 3        # tracks tried for the first input

# drawn layers checked before a layout is returned: least width and space
DRAWN_RULES = (
    ("Activ",   "Act.a", "Act.b"),
    ("GatPoly", "Gat.a", "Gat.b"),
    ("Cont",    None,    "Cnt.b"),
    ("Metal1",  "M1.a",  "M1.b"),
    ("Via1",    None,    "V1.b"),
    ("Metal2",  "Mn.a",  "Mn.b"),
)


class ThmmError(ValueError):
    pass


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def size(schematic, nmos, pmos):
    return {kind: (schematic.device(name).um("w"), schematic.device(name).um("l"))
            for kind, name in (("n", nmos), ("p", pmos))}


def items_of(schematic, inputs, gap=0.0, gap_out=0.0):
    """rail | I1 | node | I2 | ... | Im | X | keeper | rail | output | Z, every gate sized from its device.

    gap widens the space before X, and gap_out the space after the keeper.
    """
    items = ["S"]
    for at, net in enumerate(inputs, 1):
        if at > 1:
            items.append(f"mid{at - 1}")
        items.append(("G", net, size(schematic, f"MN{at}", f"MP{at}")))
    if gap:
        items.append(gap)
    items += ["X", ("G", "Z", size(schematic, "MNK", "MPK"))]
    if gap_out:
        items.append(gap_out)
    items += ["S", ("G", "X", size(schematic, "MNO", "MPO")), "Z"]
    return items


def pad_span(rules, gate_x, length, contact_x):
    """x extent of a gate pad contacted at contact_x, as draw.gate_contact draws it."""
    half = rules.rule("Cnt.a") / 2 + rules.rule("Cnt.d")
    return min(contact_x - half, gate_x - length / 2), max(contact_x + half, gate_x + length / 2)


def placement(rules, schematic, inputs, first_track):
    """x_left and the gap before X: pads on consecutive tracks, Gat.b apart, X clear of the last input's via."""
    stack = {"n": schematic.device("MN1"), "p": schematic.device("MP1")}
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")
    contact = rules.rule("Cnt.a") / 2
    tracks = [draw.pin_track(rules, first_track + at) for at in range(len(inputs))]

    def probe(items):
        return draw.place_strips(rules, [draw.Strip(kind, device.um("w"), device.um("l"), items, 0.0)
                                         for kind, device in stack.items()])

    strips = probe(items_of(schematic, inputs))

    def fits(x_left):
        spans = {}
        for at, net in enumerate(inputs):
            for strip in strips:
                x, _, _, length = next(gate for gate in strip.gates if gate[1] == net)
                left, right = pad_span(rules, x + x_left, length, tracks[at])
                spans[at] = (min(left, spans.get(at, (left, right))[0]), max(right, spans.get(at, (left, right))[1]))
        return all(spans[at + 1][0] - spans[at][1] >= rules.rule("Gat.b") - 1e-9 for at in range(len(inputs) - 1))

    def first_fit(lowest):
        for step in range(SEARCH_STEPS):
            x_left = round(up(lowest) + step * GRID, 3)
            if fits(x_left):
                return x_left
        raise ThmmError(f"no placement within {SEARCH_STEPS} grid steps puts the input pads on their tracks")

    # X must clear the last input's via: by moving the whole stack, or by a gap before X
    needed = tracks[-1] + via_half + rules.rule("M1.b") + contact
    probe_x = strips[0].node_x["X"][0]
    edge = rules.t("bar_half_width") + rules.rule("Act.b")
    moved = first_fit(max(edge, needed - probe_x))
    packed = first_fit(edge)
    gap = up(max(0.0, needed - (probe_x + packed)))
    if probe_x + moved <= probe_x + packed + gap + 1e-9:
        return moved, 0.0
    return packed, gap


def first_track_at_least(rules, x):
    return math.ceil((x - rules.t("pin_track_offset")) / rules.t("pin_track_pitch") - 1e-9)


def check_sizes(name, schematic, rules):
    """Every device on the grid, at least Act.a wide and Gat.a long, and no wider than its zone."""
    for device in schematic.devices:
        kind = "n" if "nmos" in device.model else "p"
        zone = rules.t(f"{kind}mos_zone")
        height = round(zone[1] - zone[0], 3)
        width, length = device.um("w"), device.um("l")
        if abs(width / GRID - round(width / GRID)) > 1e-6:
            raise ThmmError(f"{name}: {device.name} is {width} um wide, off the {GRID} um grid")
        if abs(length / (2 * GRID) - round(length / (2 * GRID))) > 1e-6:
            raise ThmmError(f"{name}: {device.name} is {length} um long, which puts the edges of its "
                            f"centred gate off the {GRID} um grid")
        if width < rules.rule("Act.a") - 1e-9:
            raise ThmmError(f"{name}: {device.name} is {width} um wide, under Act.a ({rules.rule('Act.a')} um)")
        if length < rules.rule("Gat.a") - 1e-9:
            raise ThmmError(f"{name}: {device.name} is {length} um long, under Gat.a ({rules.rule('Gat.a')} um)")
        if width > height + 1e-9:
            raise ThmmError(f"{name}: {device.name} is {width} um wide, more than the {kind}MOS zone of {height} um")


def narrow_inputs(strips, inputs):
    """(device, width, widest column beside it) of each input gate narrower than a column beside it."""
    found = []
    for strip in strips:
        for at, net in enumerate(inputs, 1):
            x, _, width, _ = next(gate for gate in strip.gates if gate[1] == net)
            left = [node for node in strip.nodes if node[1] < x]
            right = [node for node in strip.nodes if node[1] > x]
            beside = [max(left, key=lambda node: node[1])[2]] if left else []
            beside += [min(right, key=lambda node: node[1])[2]] if right else []
            if beside and width < max(beside) - 1e-9:
                found.append((f"M{strip.kind.upper()}{at}", width, max(beside)))
    return found


def check_ring_clearance(name, sites, strips, inputs, rules):
    """Both ends of the row Act.b inside the ring bars, else a refusal naming the devices there."""
    bar = rules.t("bar_half_width")
    apart = rules.rule("Act.b")
    width = template.cell_width(rules, sites)
    ends = [(min(strip.x_left for strip in strips) - bar, "MN1 and MP1", "the rail column's"),
            (width - bar - max(strip.x_right for strip in strips), "MNO and MPO", "Z's")]
    for space, devices, column in ends:
        if space >= apart - 1e-9:
            continue
        space = round(space, 3)
        where = f"{space} um from the ring" if space > 0 else f"{-space} um into the ring"
        reason = (f"{name}: {devices} do not fit in {sites} sites: {column} diffusion would be "
                  f"{where}, under Act.b ({apart} um)")
        for device, narrow, wide in narrow_inputs(strips, inputs):
            reason += (f"; {device} ({narrow} um) is narrower than the {wide} um diffusion "
                       f"beside it, which widens its gaps")
        raise ThmmError(reason)


def nearest_device(strips, inputs, rules, x, y):
    """The device whose gate lies nearest to (x, y), in the nMOS half of the cell or the pMOS half."""
    if not strips:
        return None
    middle = (rules.t("nmos_gate_band")[1] + rules.t("pmos_gate_band")[0]) / 2
    strip = next(each for each in strips if each.kind == ("n" if y < middle else "p"))
    suffixes = {net: f"{at}" for at, net in enumerate(inputs, 1)}
    suffixes.update({"Z": "K", "X": "O"})
    net = min(strip.gates, key=lambda gate: abs(gate[0] - x))[1]
    return f"M{strip.kind.upper()}{suffixes[net]}"


def check_drawn(name, drawing, strips, inputs):
    """Least width, space and Metal1 area and the grid of the drawn layers, else a refusal at the first error."""
    rules = drawing.rules
    scale = 1 / draw.DBU
    grid = round(GRID * scale)
    errors = []

    def note(rule, value, box):
        centre = box.center()
        errors.append((rule, value, round(centre.x / scale, 3), round(centre.y / scale, 3)))

    for layer, width_rule, space_rule in DRAWN_RULES:
        region = drawing.region(layer).merged()
        for rule, check in ((width_rule, region.width_check), (space_rule, region.space_check)):
            if rule is None:
                continue
            for pair in check(round(rules.rule(rule) * scale), False, db.Metrics.Euclidian).each():
                note(rule, f"{rules.rule(rule)} um", pair.bbox())
        for pair in region.grid_check(grid, grid).each():
            note("grid", f"{GRID} um", pair.bbox())
    least = round(rules.rule("M1.d") * scale * scale)
    for polygon in drawing.region("Metal1").merged().with_area(0, least, False).each():
        note("M1.d", f"{rules.rule('M1.d')} um2", polygon.bbox())
    if errors:
        rule, value, x, y = min(errors, key=lambda error: (error[2], error[3], error[0]))
        device = nearest_device(strips, inputs, rules, x, y)
        beside = f" beside {device}" if device else ""
        more = f" ({len(errors) - 1} more)" if len(errors) > 1 else ""
        raise ThmmError(f"{name}: the layout breaks {rule} ({value}) at ({x}, {y}){beside}{more}")


def build(name, schematic, inputs, sites, rules=None):
    """The layout of a semi-static THmm gate: inputs on Metal2 from the first track that fits, Z on Metal2."""
    d = draw.Drawing(name, rules)
    rules = d.rules
    check_sizes(name, schematic, rules)
    template.frame(d, sites)
    contact = rules.rule("Cnt.a") / 2
    cap = rules.rule("M1.c1")
    pitch = rules.t("track_pitch_y")
    via_half = rules.rule("V1.a") / 2 + rules.rule("V1.c")

    # devices, with the input pads on the first tracks that fit them
    for first_track in range(1, FIRST_TRACKS + 1):
        try:
            x_left, gap = placement(rules, schematic, inputs, first_track)
            break
        except ThmmError:
            continue
    else:
        raise ThmmError(f"{name}: no placement puts the gate pads of MN1 to MN{len(inputs)} and MP1 to "
                        f"MP{len(inputs)} on tracks 1 to {FIRST_TRACKS + len(inputs) - 1}")
    stack = {"n": schematic.device("MN1"), "p": schematic.device("MP1")}

    # the output gates' pad on a track of its own, Gat.b clear of the keeper, its
    # via landing M1.b clear of the landing on Z's pin and its Metal1 clear of the
    # Z column, widening the space after the keeper as needed
    landing_reach = -draw.landing_span(rules, 0.0, -1)[0]
    for step in range(round(template.cell_width(rules, sites) / GRID)):
        gap_out = round(step * GRID, 3)
        probe = draw.place_strips(rules, [draw.Strip(kind, device.um("w"), device.um("l"),
                                                     items_of(schematic, inputs, gap, gap_out), x_left)
                                          for kind, device in stack.items()])
        keeper_right = max(x + length / 2 for strip in probe for x, net, _, length in strip.gates if net == "Z")
        output_gate = next(x for x, net, _, _ in probe[0].gates if net == "X")
        z_pin = draw.pin_track(rules, first_track_at_least(
            rules, probe[0].node_x["X"][0] + contact + rules.rule("M1.b") + via_half))
        lowest = max(keeper_right + rules.rule("Gat.b") + contact + rules.rule("Cnt.d"),
                     draw.landing_span(rules, z_pin, 1)[1] + rules.rule("M1.b") + landing_reach)
        highest = probe[0].node_x["Z"][0] - contact - rules.rule("M1.b") - via_half
        x_track = first_track_at_least(rules, lowest)
        if draw.pin_track(rules, x_track) <= min(highest, output_gate) + 1e-9:
            break
    else:
        raise ThmmError(f"{name}: no track after the keeper (MNK, MPK) takes the pad of MNO and MPO "
                        f"within {sites} sites")

    # A row that has grown by a track reaches the ring bar, where the extraction
    # joins Z's diffusion to both rails, so it is refused rather than drawn.
    check_ring_clearance(name, sites, probe, inputs, rules)
    strips = draw.device_pair(d, stack["n"], stack["p"], items_of(schematic, inputs, gap, gap_out), x_left)
    layout = strips["n"][0]
    gates = {net: [x for x, each in layout.gate_x if each == net] for net in [*inputs, "Z", "X"]}
    x_col = layout.node_x["X"][0]
    z_col = layout.node_x["Z"][0]

    def column(kind, node, x):
        return strips[kind][1][(node, x)]

    def landing(x, y, side):
        draw.via1_landing(d, x, y, side)

    def pads(net, track):
        """Gate pads of `net` in both bands, contacted on a track; their Metal1 spans."""
        x = draw.pin_track(rules, track)
        found = {}
        for kind in ("n", "p"):
            length = max(gate[3] for gate in strips[kind][0].gates if gate[1] == net)
            c0, c1 = draw.gate_contact(d, kind, gates[net], x, length)
            found[kind] = (c0 - cap, c1 + cap)
            d.box("Metal1", x - contact, c0 - cap, x + contact, c1 + cap)
        return x, found

    pin_y = (draw.snap(3 * pitch), draw.snap(9 * pitch))
    x_line = draw.snap(5 * pitch)
    z_line = draw.snap(6 * pitch)

    # inputs: pads joined on Metal1, Via1 to the pin
    for at, net in enumerate(inputs):
        x, found = pads(net, first_track + at)
        d.box("Metal1", x - contact, found["n"][0], x + contact, found["p"][1])
        draw.via1(d, x, z_line)
        draw.metal2_pin(d, net, first_track + at, *pin_y)

    # the track of Z's pin, over the keeper
    z_track = first_track_at_least(rules, x_col + contact + rules.rule("M1.b") + via_half)
    if not z_track < x_track:
        raise ThmmError(f"{name}: the keeper leaves no track for Z's pin before X's strap")

    # X: drains joined on Metal1, across to the output gates' Metal2 strap
    n_drain = column("n", "X", x_col)
    p_drain = column("p", "X", x_col)
    d.box("Metal1", x_col - contact, n_drain[0] - cap, x_col + contact, p_drain[1] + cap)
    d.text("Metal1.text", "X", x_col, x_line)
    x_strap, found = pads("X", x_track)
    ends = [draw.snap(sum(found[kind]) / 2) for kind in ("n", "p")]
    for y in ends:
        landing(x_strap, y, -1)
    d.box("Metal1", x_col - contact, x_line - contact, x_strap, x_line + contact)
    draw.via1(d, x_strap, x_line)
    side = rules.rule("V1.a") / 2 + rules.rule("Mn.c")
    end = rules.rule("V1.a") / 2 + rules.rule("M2.c1")
    d.box("Metal2", x_strap - side, ends[0] - end, x_strap + side, ends[1] + end)

    # Z: drains joined on Metal1, across to the pin, which carries the keeper's gate pads
    n_drain = column("n", "Z", z_col)
    p_drain = column("p", "Z", z_col)
    d.box("Metal1", z_col - contact, n_drain[0] - cap, z_col + contact, p_drain[1] + cap)
    z_pin, found = pads("Z", z_track)
    for kind in ("n", "p"):
        landing(z_pin, draw.snap(sum(found[kind]) / 2), 1)
    d.box("Metal1", z_pin, z_line - contact, z_col + contact, z_line + contact)
    draw.via1(d, z_pin, z_line)
    draw.metal2_pin(d, "Z", z_track, *pin_y)

    # sources to the rails
    draw.sources_to_rails(d, strips, "S", layout.node_x["S"])
    check_drawn(name, d, [strips["n"][0], strips["p"][0]], inputs)
    return d
