# ==============================================================================
# hardening_tap.py : channel to tap distance cases
# ==============================================================================

from hardening_base import Drawing, write_cdl

NAME = "ucHTAPDIST"
SITES = 10


def draw_corner(path, top=1.28, mirror=False, name=NAME):
    """One ring contact and one nMOS gate whose far corner is the worst point.

    The contact's inner corner is at (0.32, 0.08) and the channel's far
    corner at (1.92, top), mirrored about the cell middle when asked.
    """
    cell = Drawing(name, SITES)
    cell.frame()
    cell.rings(substrate_contacts=[SITES - 1 if mirror else 0])
    bottom = cell.table.t("nmos_zone")[0]
    length = cell.table.rule("Gat.a")
    gate = 1.92 - length
    if mirror:
        gate = cell.width - 1.92
    cell.transistor("nmos_zone", gate - 0.40, None, gate, None, y=(bottom, top))
    return cell.save(path)


def draw_ridge(path, name=NAME):
    """Ring contacts at both ends and a horizontal gate between them.

    The worst point lies on the top edge of the channel halfway between the
    two contacts, not at a corner.
    """
    cell = Drawing(name, SITES)
    cell.frame()
    cell.rings(substrate_contacts=[0, 8])
    cell.box("Activ", 0.24, 0.80, 4.08, 1.33)
    cell.box("GatPoly", 0.20, 1.00, 4.12, 1.13)
    return cell.save(path)


def draw_untapped(path, name=NAME):
    """Template devices with no contact on the substrate ring."""
    cell = Drawing(name, SITES)
    cell.frame()
    cell.rings(substrate_contacts=[])
    for zone in ("nmos_zone", "pmos_zone"):
        cell.transistor(zone, 0.60, None, 1.00, None)
    return cell.save(path)


def cdl(path, name=NAME):
    return write_cdl(path, name)
