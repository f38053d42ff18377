# ==============================================================================
# hardening.py : guard ring and storage node check of cells
# ==============================================================================

import argparse
import heapq
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ucslice import cdl, rules

try:
    import klayout.db as db
except ImportError:
    db = None

LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Metal1.text",
    "Via1", "Metal2", "Metal2.text", "prBoundary",
)
TEXT_LAYERS = {"Metal1.text": "Metal1", "Metal2.text": "Metal2"}
LINKS = (
    ("diffusion", "Cont"),
    ("GatPoly",   "Cont"),
    ("Cont",      "Metal1"),
    ("Metal1",    "Via1"),
    ("Via1",      "Metal2"),
)

# Refining a channel stops once the bound on its worst point is within this
# many database units of a measured point, or after this many pieces. A
# result that either limit leaves open is reported as a violation.
BOUND_TOLERANCE_DBU = 0.5
PIECE_LIMIT         = 5000



class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    x: float
    y: float
    text: str


def um(value):
    text = f"{round(value, 4) + 0.0:.4f}"
    return text[:-1] if text.endswith("0") else text


# ------------------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------------------

def storage_nets(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"CDL {path} is missing")
    try:
        return cdl.read(path, name).storage
    except (cdl.CdlError, OSError, UnicodeDecodeError) as error:
        raise CheckError(f"CDL {error}") from error


# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------

# The layout is kept because texts taken from it are read lazily.
@dataclass
class CellShapes:
    layout: object
    dbu: float
    regions: dict
    texts: dict
    boundary: object


def read_layout(path, name, table):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {path} cannot be read: {error}") from error
    if name not in [cell.name for cell in layout.top_cells()]:
        raise CheckError(f"GDS {path} has no top cell {name}")
    cell = layout.cell(name)

    regions = {}
    texts = {}
    for layer_name in LAYER_NAMES:
        layer, datatype = table.layer(layer_name)
        index = layout.find_layer(layer, datatype)
        if layer_name in TEXT_LAYERS:
            texts[layer_name] = db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))
        else:
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            regions[layer_name] = region.merged()

    if regions["prBoundary"].is_empty():
        raise CheckError(f"GDS {path}: cell {name} has no prBoundary")
    return CellShapes(layout, layout.dbu, regions, texts, regions["prBoundary"].bbox())


class Derived:
    def __init__(self, shapes):
        regions = shapes.regions
        activ = regions["Activ"]
        poly = regions["GatPoly"]
        nwell = regions["NWell"]
        psd = regions["pSD"]
        self.nwell = nwell

        # device and tap Activ
        mos = activ.interacting(poly)
        tap = activ.not_interacting(poly)
        self.nmos = mos.outside(nwell)
        self.pmos = mos.inside(nwell)
        self.straddling = mos.not_outside(nwell).not_inside(nwell)
        self.p_tap = self.coherent((tap & psd) - nwell)
        self.n_tap = self.coherent((tap - psd) & nwell)

        # channels and contacted taps
        gate = poly & activ
        self.n_channel = gate - nwell
        self.p_channel = gate & nwell
        self.p_contact = regions["Cont"] & self.p_tap
        self.n_contact = regions["Cont"] & self.n_tap

        # conductors
        self.conductors = {
            "diffusion": activ - poly,
            "GatPoly":   poly,
            "Cont":      regions["Cont"],
            "Metal1":    regions["Metal1"],
            "Via1":      regions["Via1"],
            "Metal2":    regions["Metal2"],
        }

    @staticmethod
    def coherent(region):
        # Keep corner-touching pieces apart so that a point contact never
        # closes a ring.
        region = region.dup()
        region.min_coherence = True
        return region.merged()


# ------------------------------------------------------------------------------
# geometry
# ------------------------------------------------------------------------------

def segment_point(px, py, ax, ay, bx, by):
    dx = bx - ax
    dy = by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    qx = ax + t * dx
    qy = ay + t * dy
    return math.hypot(px - qx, py - qy), (qx, qy)


def polygon_edges(polygon):
    return [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in polygon.each_edge()]


def polygon_gap(first, second):
    """Least distance in dbu between two polygons and the points it joins."""
    overlap = db.Region(first) & db.Region(second)
    if not overlap.is_empty():
        center = overlap.bbox().center()
        return 0.0, (center.x, center.y), (center.x, center.y)
    if not db.Region(first).interacting(db.Region(second)).is_empty():
        center = (first.bbox() & second.bbox()).center()
        return 0.0, (center.x, center.y), (center.x, center.y)

    best = (math.inf, None, None)
    edges_second = polygon_edges(second)
    for (a1, a2) in polygon_edges(first):
        for (b1, b2) in edges_second:
            for point, (s1, s2), flip in ((a1, (b1, b2), False), (a2, (b1, b2), False),
                                          (b1, (a1, a2), True), (b2, (a1, a2), True)):
                distance, near = segment_point(*point, *s1, *s2)
                if distance < best[0]:
                    best = (distance, near, point) if flip else (distance, point, near)
    return best


def convex_distance(px, py, points):
    sign = 0
    inside = True
    best = math.inf
    count = len(points)
    for i in range(count):
        ax, ay = points[i]
        bx, by = points[(i + 1) % count]
        cross = (bx - ax) * (py - ay) - (by - ay) * (px - ax)
        if cross != 0:
            side = 1 if cross > 0 else -1
            if sign == 0:
                sign = side
            elif side != sign:
                inside = False
        best = min(best, segment_point(px, py, ax, ay, bx, by)[0])
    return 0.0 if inside else best


def convex_pieces(region):
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            points = [(p.x, p.y) for p in piece.each_point()]
            if len(points) >= 3 and piece.area() > 0:
                pieces.append(points)
    return pieces


def clip(points, axis, value, keep_low):
    kept = []
    count = len(points)
    for i in range(count):
        p = points[i]
        q = points[(i + 1) % count]
        p_in = p[axis] <= value if keep_low else p[axis] >= value
        q_in = q[axis] <= value if keep_low else q[axis] >= value
        if p_in:
            kept.append(p)
        if p_in != q_in:
            t = (value - p[axis]) / (q[axis] - p[axis])
            crossing = [p[0] + t * (q[0] - p[0]), p[1] + t * (q[1] - p[1])]
            crossing[axis] = value
            kept.append(tuple(crossing))
    return kept


def split(points):
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    axis = 0 if max(xs) - min(xs) >= max(ys) - min(ys) else 1
    values = xs if axis == 0 else ys
    middle = (min(values) + max(values)) / 2
    return [part for part in (clip(points, axis, middle, True), clip(points, axis, middle, False))
            if len(part) >= 3]


def worst_tap_distance(channel, targets):
    """Greatest distance in dbu from a channel polygon to the nearest target.

    The distance to one convex target is convex, so over a convex piece it
    peaks at a vertex. The least of those vertex peaks over the targets
    bounds the piece from above, and every measured point bounds the channel
    from below. Pieces are halved until the two bounds meet.
    Returns (measured, point, bound).
    """
    best = [-1.0, None]

    def evaluate(points):
        count = len(points)
        cx = sum(p[0] for p in points) / count
        cy = sum(p[1] for p in points) / count
        radius = max(math.hypot(x - cx, y - cy) for x, y in points)

        # A target more than two radii farther from the centroid than the
        # nearest one is nearest to no point of the piece.
        centre = [convex_distance(cx, cy, target) for target in targets]
        least = min(centre)
        near = [t for t, d in zip(targets, centre) if d <= least + 2 * radius + 1e-6]

        for x, y, distance in [(cx, cy, least)] + [
                (x, y, min(convex_distance(x, y, t) for t in near)) for x, y in points]:
            if distance > best[0]:
                best[0] = distance
                best[1] = (x, y)
        return min(max(convex_distance(x, y, t) for x, y in points) for t in near)

    heap = []
    serial = 0
    for points in convex_pieces(db.Region(channel)):
        heap.append((-evaluate(points), serial, points))
        serial += 1
    heapq.heapify(heap)

    bound = best[0]
    while heap:
        bound = -heap[0][0]
        if bound <= best[0] + BOUND_TOLERANCE_DBU or serial >= PIECE_LIMIT:
            break
        _, _, points = heapq.heappop(heap)
        for part in split(points):
            heapq.heappush(heap, (-evaluate(part), serial, part))
            serial += 1
    return best[0], best[1], max(bound, best[0])


# ------------------------------------------------------------------------------
# rules
# ------------------------------------------------------------------------------

def check_ring_width(derived, limit, dbu):
    found = []
    threshold = math.ceil(limit / dbu - 1e-6)
    for kind, region in (("p+", derived.p_tap), ("n+", derived.n_tap)):
        for pair in region.width_check(threshold).each():
            center = pair.bbox().center()
            found.append(Violation(
                "ring_width", center.x * dbu, center.y * dbu,
                f"{kind} tap Activ {um(pair.distance() * dbu)} wide < {um(limit)}"))
    return found


def check_ring_closure(derived, dbu):
    found = []
    for device, mos, ring, name in (("nMOS", derived.nmos, derived.p_tap, "substrate"),
                                    ("pMOS", derived.pmos, derived.n_tap, "well")):
        holes = ring.holes()
        for polygon in mos.each():
            if not (db.Region(polygon) - holes).is_empty():
                center = polygon.bbox().center()
                found.append(Violation(
                    "ring_closure", center.x * dbu, center.y * dbu,
                    f"open {name} ring around {device} Activ"))
    for polygon in derived.straddling.each():
        center = polygon.bbox().center()
        found.append(Violation(
            "ring_closure", center.x * dbu, center.y * dbu,
            "MOS Activ crosses the NWell edge, so it has no ring type"))
    return found


def storage_diffusion(shapes, derived, nets):
    conductors = derived.conductors
    diffusion = {}
    for net in nets:
        seeds = {}
        for text_layer, metal in TEXT_LAYERS.items():
            labels = shapes.texts[text_layer].with_text(net, False)
            seeds[metal] = conductors[metal].interacting(labels)
        if all(seed.is_empty() for seed in seeds.values()):
            raise CheckError(f"storage net {net} is carried by no shape "
                             "(no Metal1.text or Metal2.text label on its metal)")

        reached = {key: db.Region() for key in conductors}
        reached.update(seeds)
        grown = True
        while grown:
            grown = False
            for first, second in LINKS:
                for source, target in ((first, second), (second, first)):
                    touched = conductors[target].interacting(reached[source])
                    merged = (reached[target] + touched).merged()
                    if merged.area() > reached[target].area():
                        reached[target] = merged
                        grown = True

        if reached["diffusion"].is_empty():
            raise CheckError(f"storage net {net} reaches no Activ through Cont")
        diffusion[net] = reached["diffusion"]
    return diffusion


def storage_gaps(derived, diffusion):
    """The least gap between the Activ of each pair of storage nets, per side of the NWell edge."""
    gaps = []
    nets = list(diffusion)
    for i, first in enumerate(nets):
        for second in nets[i + 1:]:
            for side, inside in (("outside NWell", False), ("inside NWell", True)):
                if inside:
                    pieces_a = list((diffusion[first] & derived.nwell).each())
                    pieces_b = list((diffusion[second] & derived.nwell).each())
                else:
                    pieces_a = list((diffusion[first] - derived.nwell).each())
                    pieces_b = list((diffusion[second] - derived.nwell).each())

                best = (math.inf, None, None)
                for piece_a in pieces_a:
                    for piece_b in pieces_b:
                        gap = polygon_gap(piece_a, piece_b)
                        if gap[0] < best[0]:
                            best = gap
                if best[1] is not None:
                    gaps.append((first, second, side, *best))
    return gaps


def check_storage_spacing(derived, diffusion, limit, dbu):
    found = []
    for first, second, side, gap, (ax, ay), (bx, by) in storage_gaps(derived, diffusion):
        if gap * dbu < limit - 1e-9:
            found.append(Violation(
                "storage_spacing", (ax + bx) / 2 * dbu, (ay + by) / 2 * dbu,
                f"{first} and {second} Activ {side} {um(gap * dbu)} apart < {um(limit)}"))
    return found


def storage_edges(shapes, diffusion):
    """How far each storage net's Activ lies from the left and the right cell edge."""
    edges = []
    left = shapes.boundary.left
    right = shapes.boundary.right
    for net, region in diffusion.items():
        points = [(p.x, p.y) for polygon in region.each() for p in polygon.each_point_hull()]
        low = min(points, key=lambda p: (p[0], p[1]))
        high = max(points, key=lambda p: (p[0], -p[1]))
        edges += [(net, "left", low[0] - left, low), (net, "right", right - high[0], high)]
    return edges


def check_storage_edge(shapes, diffusion, limit, dbu):
    found = []
    for net, side, distance, point in storage_edges(shapes, diffusion):
        if distance * dbu < limit - 1e-9:
            found.append(Violation(
                "storage_edge", point[0] * dbu, point[1] * dbu,
                f"{net} Activ {um(distance * dbu)} from the {side} edge < {um(limit)}"))
    return found


def storage_report(shapes, derived, diffusion, dbu):
    """Lines with the measured storage-node spacing and edge distances of a cell."""
    lines = [f"storage_spacing {first}-{second} {side} {um(gap * dbu)}"
             for first, second, side, gap, _, _ in storage_gaps(derived, diffusion)]
    lines += [f"storage_edge {net} {side} {um(distance * dbu)}"
              for net, side, distance, _ in storage_edges(shapes, diffusion)]
    return lines


def check_tap_distance(derived, limit, dbu):
    found = []
    threshold = limit / dbu
    for device, channels, contacts, tap in (("nMOS", derived.n_channel, derived.p_contact, "p+"),
                                            ("pMOS", derived.p_channel, derived.n_contact, "n+")):
        targets = convex_pieces(contacts)
        for channel in channels.each():
            if not targets:
                center = channel.bbox().center()
                found.append(Violation(
                    "tap_distance", center.x * dbu, center.y * dbu,
                    f"{device} channel has no contacted {tap} tap"))
                continue

            measured, point, bound = worst_tap_distance(channel, targets)
            if bound <= threshold + 1e-6:
                continue
            if measured > threshold + 1e-6:
                text = f"{device} channel point {um(measured * dbu)} from the nearest contacted {tap} tap"
            else:
                text = (f"{device} channel point up to {um(bound * dbu)} from the nearest "
                        f"contacted {tap} tap (not resolved)")
            found.append(Violation(
                "tap_distance", point[0] * dbu, point[1] * dbu, f"{text} > {um(limit)}"))
    return found


def check_cell(name, gds_path, cdl_path, table, measured=None):
    """The violations of a cell; `measured`, a list, receives its storage-node figures."""
    shapes = read_layout(gds_path, name, table)
    nets = storage_nets(cdl_path, name)
    derived = Derived(shapes)
    dbu = shapes.dbu
    limits = table.hardening

    diffusion = storage_diffusion(shapes, derived, nets)
    found = []
    found += check_ring_width(derived, limits["guard_ring_width_um"], dbu)
    found += check_ring_closure(derived, dbu)
    found += check_storage_spacing(derived, diffusion, limits["storage_node_spacing_um"], dbu)
    found += check_storage_edge(shapes, diffusion, limits["storage_node_edge_um"], dbu)
    found += check_tap_distance(derived, limits["tap_distance_um"], dbu)
    if measured is not None:
        measured += storage_report(shapes, derived, diffusion, dbu)
    return found


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucslice.hardening",
                                     description="Check cell layouts against the hardening rules.")
    parser.add_argument("--gds", default="build/gds", help="folder of NAME.gds files")
    parser.add_argument("--cells", default="cells", help="folder of NAME.cdl files")
    parser.add_argument("--rules", default=str(rules.RULES), help="rule table")
    parser.add_argument("names", nargs="*", metavar="NAME", help="cells to check (default: every GDS)")
    args = parser.parse_args(argv)

    def fail(message):
        print(f"hardening: cannot run: {message}", file=sys.stderr)
        return 2

    if db is None:
        return fail("the klayout Python module is not installed")
    try:
        table = rules.load(args.rules)
    except rules.RuleError as error:
        return fail(str(error))

    gds = Path(args.gds)
    cells = Path(args.cells)
    if not gds.is_dir():
        return fail(f"GDS folder {gds} is missing")
    names = args.names or sorted(path.stem for path in gds.glob("*.gds"))
    if not names:
        return fail(f"GDS folder {gds} holds no .gds file")

    checked = 0
    total = 0
    errors = 0
    for name in names:
        measured = []
        try:
            found = check_cell(name, gds / f"{name}.gds", cells / f"{name}.cdl", table, measured)
        except (CheckError, rules.RuleError) as error:
            print(f"{name}: cannot check: {error}", file=sys.stderr)
            errors += 1
            continue
        except Exception as error:
            print(f"{name}: cannot check: {type(error).__name__}: {error}", file=sys.stderr)
            errors += 1
            continue

        checked += 1
        total += len(found)
        for line in measured:
            print(f"{name}: {line}")
        for item in sorted(found, key=lambda v: (v.rule, round(v.x, 4), round(v.y, 4), v.text)):
            print(f"{name}: {item.rule} at ({item.x:.3f}, {item.y:.3f}): {item.text}")

    if errors:
        print(f"hardening: {checked} cells, {total} violations, {errors} cells not checked")
        return 2
    print(f"hardening: {checked} cells, {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
