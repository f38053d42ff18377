# ==============================================================================
# hardening_ring.py : narrowed and opened guard rings
# ==============================================================================

import hardening_template as template

NAME = "ucHRING"


def draw_width(path, segment, width, name=NAME):
    return template.draw(path, name, widths={segment: width})


def draw_open(path, segment, name=NAME):
    return template.draw(path, name, omit=(segment,))


def cdl(path, name=NAME):
    return template.cdl(path, name)


def draw_straddling(path, name=NAME):
    """Template cell with one more device whose Activ crosses the NWell edge."""
    cell = template.build(name)
    edge = cell.table.t("nwell_y")[0]
    cell.transistor("nmos_zone", 1.60, None, 2.00, None, y=(edge - 0.05, edge + 0.05))
    return cell.save(path)
