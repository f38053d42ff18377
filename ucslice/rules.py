# ==============================================================================
# rules.py : loader of the rule table
# ==============================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "rules.toml"

PARTS = ("layers", "kit", "hardening", "template")
HARDENING_KEYS = (
    "guard_ring_width_um",
    "storage_node_spacing_um",
    "storage_node_edge_um",
    "tap_distance_um",
)
TEMPLATE_KEYS = (
    "site_name", "site_width", "height", "track_pitch_y", "pin_track_offset",
    "pin_track_pitch", "rail_width", "pin_width", "pin_min_length",
    "substrate_strips", "well_strips", "bar_half_width", "nmos_zone",
    "pmos_zone", "nmos_gate_band", "pmos_gate_band", "gate_edge_keepout",
    "nwell_extension_x", "nwell_y", "psd_ring_extension", "psd_pmos_inset_x",
    "psd_pmos_y", "ring_contact_offset", "ring_contact_pitch",
    "min_sites_devices", "one_site_tap_x",
)
LAYER_KEYS = (
    "Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Metal1.pin",
    "Metal1.text", "Via1", "Metal2", "Metal2.pin", "Metal2.text", "prBoundary",
)


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class KitRule:
    name: str
    value: float
    section: str


@dataclass(frozen=True)
class Rules:
    kit_name: str
    layers: dict
    kit: dict
    hardening: dict
    template: dict
    path: Path

    def rule(self, name):
        if name not in self.kit:
            raise RuleError(f"{self.path}: kit rule {name} is not in the table")
        return self.kit[name].value

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"{self.path}: layer {name} is not in the table")
        return self.layers[name]

    def t(self, key):
        return self.template[key]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root)


def kit_deck_rules(kit_name):
    """Rule values that the kit's KLayout DRC deck ships."""
    if kit_name != "ihp-sg13g2":
        raise RuleError(f"kit {kit_name!r} is not supported; the table is for ihp-sg13g2")
    path = (pdk_root() / kit_name / "libs.tech" / "klayout" / "tech" / "drc"
            / "rule_decks" / "sg13g2_tech_default.json")
    if not path.is_file():
        raise RuleError(f"kit rule file {path} is missing")
    import json
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise RuleError(f"kit rule file {path} cannot be read: {error}") from error


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{path}: {where} must be a number, not {value!r}")
    return float(value)


def load(path=RULES):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"rule table {path} is garbled: {error}") from error

    kit_name = data.get("kit_name")
    if kit_name is None:
        raise RuleError(f"{path}: key 'kit_name' is missing")
    root = pdk_root()
    if not (root / str(kit_name)).is_dir():
        raise RuleError(f"{path}: kit {kit_name!r} is not installed under PDK_ROOT ({root})")
    if kit_name != "ihp-sg13g2":
        raise RuleError(f"{path}: kit {kit_name!r} is not supported; the table is for ihp-sg13g2")

    for part in PARTS:
        if not isinstance(data.get(part), dict):
            raise RuleError(f"{path}: part [{part}] is missing")

    layers = {}
    for name in LAYER_KEYS:
        if name not in data["layers"]:
            raise RuleError(f"{path}: layers.{name} is missing")
    for name, pair in data["layers"].items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in pair)):
            raise RuleError(f"{path}: layers.{name} must be [layer, datatype]")
        layers[name] = tuple(pair)

    kit = {}
    for name, entry in data["kit"].items():
        if not isinstance(entry, dict) or "value" not in entry or "section" not in entry:
            raise RuleError(f"{path}: kit rule {name} needs value and section")
        kit[name] = KitRule(name, _number(path, f"kit.{name}.value", entry["value"]),
                            str(entry["section"]))

    hardening = {}
    for key in HARDENING_KEYS:
        if key not in data["hardening"]:
            raise RuleError(f"{path}: hardening.{key} is missing")
        hardening[key] = _number(path, f"hardening.{key}", data["hardening"][key])

    template = {}
    for key in TEMPLATE_KEYS:
        if key not in data["template"]:
            raise RuleError(f"{path}: template.{key} is missing")
        template[key] = data["template"][key]

    return Rules(kit_name, layers, kit, hardening, template, path)
