# ==============================================================================
# test_rules.py : rule table against the kit's DRC deck
# ==============================================================================

import re

import pytest

from ucslice import rules


def deck_folder():
    return rules.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


def printed_values():
    """Values that the kit's decks print in their rule texts, for rules with no entry in its rule file."""
    printed = {}
    for path in deck_folder().rglob("*.drc"):
        for rule, value in re.findall(r"output\(\"([\w.]+)\",\s*\"[^\"]*= ([\d.]+)\"\)", path.read_text()):
            printed[rule] = float(value)
    return printed


def test_every_kit_value_equals_the_deck():
    table = rules.load()
    deck = rules.kit_deck_rules(table.kit_name)
    printed = printed_values()
    assert table.kit, "the kit part is empty"
    for name, rule in table.kit.items():
        key = name.replace(".", "_")
        if key in deck:
            assert rule.value == pytest.approx(float(deck[key]), abs=1e-9), name
        else:
            assert name in printed, f"{name} is neither in the kit's rule file nor printed by its decks"
            assert rule.value == pytest.approx(printed[name], abs=1e-9), name


def test_printed_values_are_read():
    printed = printed_values()
    assert printed["M2.c1"] == 0.05
    assert printed["M1.d"] == 0.09


def test_sections_match_the_deck_where_it_prints_them():
    table = rules.load()
    printed = {}
    for path in deck_folder().rglob("*.drc"):
        for rule, section in re.findall(r"output\('([\w.]+)',\s*\"(\d+\.\d+)\.", path.read_text()):
            printed[rule] = section
    compared = [name for name in table.kit if name in printed]
    assert len(compared) >= 10
    for name in compared:
        assert table.kit[name].section == printed[name], name


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(rules.RuleError, match="missing"):
        rules.kit_deck_rules("ihp-sg13g2")


def test_hardening_and_template_values():
    table = rules.load()
    assert table.hardening == {
        "guard_ring_width_um": 0.36,
        "storage_node_spacing_um": 1.00,
        "storage_node_edge_um": 0.50,
        "tap_distance_um": 2.00,
    }
    assert table.t("site_width") == 0.48
    assert table.t("height") == pytest.approx(12 * table.t("track_pitch_y"))
    assert table.layer("prBoundary") == (189, 4)


def copy_with(tmp_path, old, new):
    text = rules.RULES.read_text()
    assert old in text
    path = tmp_path / "rules.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_key_fails(tmp_path):
    path = copy_with(tmp_path, "storage_node_edge_um    = 0.50\n", "")
    with pytest.raises(rules.RuleError, match="hardening.storage_node_edge_um is missing"):
        rules.load(path)


def test_missing_template_key_fails(tmp_path):
    path = copy_with(tmp_path, "gate_edge_keepout  = 0.51\n", "")
    with pytest.raises(rules.RuleError, match="template.gate_edge_keepout is missing"):
        rules.load(path)


def test_garbled_file_fails(tmp_path):
    path = copy_with(tmp_path, "[hardening]", "[hardening")
    with pytest.raises(rules.RuleError, match="garbled"):
        rules.load(path)


def test_garbled_value_fails(tmp_path):
    path = copy_with(tmp_path, "tap_distance_um         = 2.00", 'tap_distance_um = "two"')
    with pytest.raises(rules.RuleError, match="must be a number"):
        rules.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.load(tmp_path / "none.toml")


def test_wrong_kit_name_fails(tmp_path):
    path = copy_with(tmp_path, 'kit_name = "ihp-sg13g2"', 'kit_name = "nokit"')
    with pytest.raises(rules.RuleError, match="kit 'nokit' is not installed"):
        rules.load(path)


def test_wrong_kit_for_the_deck_fails():
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.kit_deck_rules("nokit")


def test_values_match_the_extra_deck_where_it_prints_them():
    # The deck of extra rules writes its values into the messages, not the JSON.
    table = rules.load()
    text = (deck_folder() / "sg13g2_maximal.drc").read_text()
    printed = {name: float(value) for name, value in
               re.findall(r'output\("([\w.]+)",\s*"[^"]*=\s*([0-9.]+)"\)', text)}
    compared = [name for name in table.kit if name in printed]
    assert len(compared) >= 10
    for name in compared:
        assert table.kit[name].value == pytest.approx(printed[name], abs=1e-9), name
