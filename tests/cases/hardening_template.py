# ==============================================================================
# hardening_template.py : clean template cells for the hardening check
# ==============================================================================

from hardening_base import Drawing, write_cdl

NAME = "ucHTEMPLATE"
TAP_NAME = "ucHTAP"
STORAGE = ("Q", "QB")


def build(name=NAME, omit=(), widths=None, qb_layer="Metal2.text"):
    cell = Drawing(name, 10)
    cell.frame()
    cell.rings(omit=omit, widths=widths)

    # devices
    for zone in ("nmos_zone", "pmos_zone"):
        cell.transistor(zone, 0.60, None, 1.00, None)
        cell.transistor(zone, 2.60, None, 3.00, None)
    low = sum(cell.table.t("nmos_zone")) / 2
    high = sum(cell.table.t("pmos_zone")) / 2

    # Q on Metal1
    cell.box("Metal1", 1.20, low, 1.46, high)
    cell.label("Metal1.text", "Q", 1.33, 2.40)

    # QB on Metal2
    cell.via(2.80, low)
    cell.via(2.80, high)
    cell.box("Metal2", 2.70, low, 2.90, high)
    cell.label(qb_layer, "QB", 2.80, 2.40)
    return cell


def draw(path, name=NAME, **options):
    return build(name, **options).save(path)


def cdl(path, name=NAME, storage=STORAGE):
    return write_cdl(path, name, storage, ("Q", "QB"))


def draw_tap(path, name=TAP_NAME):
    cell = Drawing(name, 1)
    cell.frame()
    cell.one_site_taps()
    return cell.save(path)


def cdl_tap(path, name=TAP_NAME):
    return write_cdl(path, name)
