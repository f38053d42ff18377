# ==============================================================================
# hardening_faulty.py : inputs that the hardening check cannot use
# ==============================================================================

from pathlib import Path

import hardening_template as template
from hardening_base import Drawing, write_cdl

NAME = "ucHFAULT"


def draw_no_boundary(path, name=NAME):
    cell = Drawing(name, 4)
    cell.rings()
    return cell.save(path)


def draw_other_top(path, name=NAME):
    cell = Drawing(name + "_OTHER", 4)
    cell.frame()
    cell.rings()
    return cell.save(path)


def draw_pin_label(path, name=NAME):
    """QB named only on Metal2.pin, which carries pin shapes, not names."""
    return template.draw(path, name, qb_layer="Metal2.pin")


def write_garbled(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"this is not a stream file\n" * 4)
    return path


def write_garbled_rules(path):
    path = Path(path)
    path.write_text('kit_name = "ihp-sg13g2"\n[hardening\nguard_ring_width_um = \n')
    return path


def write_garbled_cdl(path, name=NAME):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"*.STORAGE Q\n.SUBCKT {name} Q VDD VSS\nMN0 Q A VSS VSS sg13_lv_nmos\n")
    return path


def cdl(path, name=NAME, storage=("Q", "QB"), nets=("Q", "QB")):
    return write_cdl(path, name, storage, nets)


def draw_floating_storage(path, name=NAME):
    """Template cell with a storage label on a Metal1 island that reaches no Activ."""
    cell = template.build(name)
    cell.box("Metal1", 4.00, 2.30, 4.30, 2.60)
    cell.label("Metal1.text", "X", 4.15, 2.45)
    return cell.save(path)
