# ==============================================================================
# hardening_storage.py : storage node spacing and edge cases
# ==============================================================================

from hardening_base import Drawing, write_cdl

NAME = "ucHSTORE"
SITES = 10
BOX = 0.40


def start(name, rings=True):
    cell = Drawing(name, SITES)
    cell.frame()
    if rings:
        cell.rings()
    return cell


def draw_spacing(path, gap, zone="nmos_zone", name=NAME):
    cell = start(name)
    y0, y1 = cell.table.t(zone)
    left = 0.60
    cell.diffusion(left, y0, left + BOX, y1, "Q")
    cell.diffusion(left + BOX + gap, y0, left + 2 * BOX + gap, y1, "QB")
    return cell.save(path)


def draw_spacing_pick(path, first_gap, second_gap, name=NAME):
    """Q, QB and Q again in a row, so QB has two gaps to Q."""
    cell = start(name)
    y0, y1 = cell.table.t("nmos_zone")
    x = 0.60
    cell.diffusion(x, y0, x + BOX, y1, "Q")
    x += BOX + first_gap
    cell.diffusion(x, y0, x + BOX, y1, "QB")
    x += BOX + second_gap
    cell.diffusion(x, y0, x + BOX, y1, "Q")
    return cell.save(path)


def draw_across_wells(path, gap, name=NAME):
    """Q just below the NWell edge and QB just above it, with pSD over QB."""
    cell = start(name, rings=False)
    edge = cell.table.t("nwell_y")[0]
    cell.wells()
    cell.diffusion(1.20, edge - gap / 2 - 0.30, 1.60, edge - gap / 2, "Q")
    cell.box("pSD", 1.10, edge + gap / 2 - 0.10, 1.70, edge + gap / 2 + 0.40)
    cell.diffusion(1.20, edge + gap / 2, 1.60, edge + gap / 2 + 0.30, "QB")
    return cell.save(path)


def draw_edge(path, left=None, right=None, name=NAME):
    """Q diffusion at the given distances from the left and right edges."""
    cell = start(name)
    y0, y1 = cell.table.t("nmos_zone")
    if left is not None:
        cell.diffusion(left, y0, left + BOX, y1, "Q")
    if right is not None:
        cell.diffusion(cell.width - right - BOX, y0, cell.width - right, y1, "Q")
    return cell.save(path)


def draw_edge_pick(path, lower, upper, name=NAME):
    """Two Q boxes near the left edge, one in each half of the nMOS zone."""
    cell = start(name)
    y0, y1 = cell.table.t("nmos_zone")
    middle = (y0 + y1) / 2
    cell.diffusion(lower, y0, lower + BOX, middle - 0.08, "Q")
    cell.diffusion(upper, middle + 0.08, upper + BOX, y1, "Q")
    return cell.save(path)


def draw_hand(path, name=NAME):
    """Two diffusion boxes at known corners for a hand calculation."""
    cell = start(name)
    cell.diffusion(0.60, 0.51, 1.83, 0.79, "Q")
    cell.diffusion(2.31, 1.15, 2.79, 1.43, "QB")
    return cell.save(path)


def cdl(path, name=NAME, storage=("Q", "QB")):
    return write_cdl(path, name, storage, ("Q", "QB"))
