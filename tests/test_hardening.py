# ==============================================================================
# test_hardening.py : tests of the hardening check
# ==============================================================================

import math
import random
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import hardening_faulty as faulty
import hardening_ring as ring
import hardening_storage as storage
import hardening_tap as tap
import hardening_template as template
from ucslice import hardening, rules

TABLE = rules.load()
LIMITS = TABLE.hardening
LINE = re.compile(r"^(\S+): (\w+) at \((-?\d+\.\d+), (-?\d+\.\d+)\): (.+)$")
MEASURED = re.compile(r"^(\S+): (storage_spacing \S+ (?:outside|inside) NWell|storage_edge \S+ (?:left|right)) (\d+\.\d+)$")
NUMBER = re.compile(r"-?\d+\.\d+")


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

def place(tmp_path, module, name, draw, *args, **options):
    draw(tmp_path / "gds" / f"{name}.gds", *args, name=name, **options)
    module.cdl(tmp_path / "cells" / f"{name}.cdl", name=name)


def run(tmp_path, capsys, *names, gds=None, cells=None, table=None):
    argv = ["--gds", str(gds or tmp_path / "gds"),
            "--cells", str(cells or tmp_path / "cells"),
            "--rules", str(table or rules.RULES), *names]
    code = hardening.main(argv)
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    measured = {(match[1], match[2]): float(match[3]) for match in map(MEASURED.match, lines) if match}
    return code, [line for line in lines if not MEASURED.match(line)], captured.err, measured


def violations(lines):
    found = []
    for line in lines[:-1]:
        match = LINE.match(line)
        assert match, f"unparsed line {line!r}"
        name, rule, x, y, text = match.groups()
        number = NUMBER.search(text)
        found.append({"cell": name, "rule": rule, "x": float(x), "y": float(y), "text": text,
                      "figure": float(number.group()) if number else None})
    return found


def clean(code, lines, cells=1):
    assert code == 0, lines
    assert lines == [f"hardening: {cells} cells, 0 violations"]


def failed(code, lines, count, rule):
    assert code == 1, lines
    assert lines[-1] == f"hardening: 1 cells, {count} violations"
    found = violations(lines)
    assert len(found) == count
    assert {item["rule"] for item in found} == {rule}
    return found


def cannot_run(code, lines, error, message):
    assert code == 2, (lines, error)
    assert message in error, error


# ------------------------------------------------------------------------------
# clean cells and the command line
# ------------------------------------------------------------------------------

def test_clean_template_cells_pass(tmp_path, capsys):
    place(tmp_path, template, template.NAME, template.draw)
    template.draw_tap(tmp_path / "gds" / f"{template.TAP_NAME}.gds")
    template.cdl_tap(tmp_path / "cells" / f"{template.TAP_NAME}.cdl")
    clean(*run(tmp_path, capsys)[:2], cells=2)


def test_module_command_exit_codes(tmp_path):
    place(tmp_path, template, template.NAME, template.draw)
    place(tmp_path, ring, "ucOPEN", ring.draw_open, "substrate_right")
    base = [sys.executable, "-m", "ucslice.hardening", "--gds", str(tmp_path / "gds"),
            "--cells", str(tmp_path / "cells"), "--rules", str(rules.RULES)]

    result = subprocess.run(base + [template.NAME], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [line for line in result.stdout.splitlines() if not MEASURED.match(line)] == ["hardening: 1 cells, 0 violations"]

    result = subprocess.run(base, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines()[-1] == "hardening: 2 cells, 2 violations"
    assert "ucOPEN: ring_closure at" in result.stdout


# ------------------------------------------------------------------------------
# ring width and closure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("segment, kind", [("substrate_top", "p+"), ("substrate_left", "p+"),
                                           ("well_bottom", "n+"), ("well_right", "n+")])
def test_ring_width_just_under_limit_fails(tmp_path, capsys, segment, kind):
    limit = LIMITS["guard_ring_width_um"]
    place(tmp_path, ring, ring.NAME, ring.draw_width, segment, round(limit - 0.01, 3))
    found = failed(*run(tmp_path, capsys)[:2], 1, "ring_width")
    assert found[0]["text"].startswith(f"{kind} tap Activ")
    assert found[0]["figure"] == pytest.approx(limit - 0.01, abs=1e-4)


def test_ring_width_at_limit_passes(tmp_path, capsys):
    limit = LIMITS["guard_ring_width_um"]
    place(tmp_path, ring, ring.NAME, ring.draw_width, "substrate_top", limit)
    clean(*run(tmp_path, capsys)[:2])


@pytest.mark.parametrize("segment, text, device_y", [
    ("substrate_right", "open substrate ring around nMOS Activ", sum(TABLE.t("nmos_zone")) / 2),
    ("well_left", "open well ring around pMOS Activ", sum(TABLE.t("pmos_zone")) / 2),
])
def test_open_ring_fails(tmp_path, capsys, segment, text, device_y):
    place(tmp_path, ring, ring.NAME, ring.draw_open, segment)
    found = failed(*run(tmp_path, capsys)[:2], 2, "ring_closure")

    # both devices of the zone, at the middle of each Activ
    assert [item["text"] for item in found] == [text, text]
    assert [item["x"] for item in found] == pytest.approx([1.065, 3.065], abs=1e-3)
    assert all(item["y"] == pytest.approx(device_y, abs=1e-3) for item in found)


def test_activ_across_nwell_edge_fails(tmp_path, capsys):
    place(tmp_path, ring, ring.NAME, ring.draw_straddling)
    code, lines, _ = run(tmp_path, capsys)[:3]
    assert code == 1
    closure = [item for item in violations(lines) if item["rule"] == "ring_closure"]
    assert [item["text"] for item in closure] == ["MOS Activ crosses the NWell edge, so it has no ring type"]
    assert (closure[0]["x"], closure[0]["y"]) == pytest.approx((2.065, TABLE.t("nwell_y")[0]), abs=1e-3)


# ------------------------------------------------------------------------------
# storage node spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zone, side", [("nmos_zone", "outside NWell"), ("pmos_zone", "inside NWell")])
def test_storage_spacing_just_under_limit_fails(tmp_path, capsys, zone, side):
    limit = LIMITS["storage_node_spacing_um"]
    place(tmp_path, storage, storage.NAME, storage.draw_spacing, round(limit - 0.01, 3), zone=zone)
    found = failed(*run(tmp_path, capsys)[:2], 1, "storage_spacing")
    assert found[0]["text"].startswith(f"Q and QB Activ {side} ")
    assert found[0]["figure"] == pytest.approx(limit - 0.01, abs=1e-4)


def test_storage_spacing_at_limit_passes(tmp_path, capsys):
    limit = LIMITS["storage_node_spacing_um"]
    place(tmp_path, storage, storage.NAME, storage.draw_spacing, limit)
    clean(*run(tmp_path, capsys)[:2])


def test_storage_spacing_across_wells_is_not_compared(tmp_path, capsys):
    place(tmp_path, storage, storage.NAME, storage.draw_across_wells, 0.20)
    clean(*run(tmp_path, capsys)[:2])


@pytest.mark.parametrize("gaps", [(0.95, 0.90), (0.90, 0.95)])
def test_storage_spacing_reports_least_gap(tmp_path, capsys, gaps):
    place(tmp_path, storage, storage.NAME, storage.draw_spacing_pick, *gaps)
    found = failed(*run(tmp_path, capsys)[:2], 1, "storage_spacing")
    assert found[0]["figure"] == pytest.approx(0.90, abs=1e-4)

    # the point lies in the middle of the narrower gap
    box = storage.BOX
    middle = (0.60 + box + gaps[0] / 2 if gaps[0] < gaps[1]
              else 0.60 + 2 * box + gaps[0] + gaps[1] / 2)
    assert found[0]["x"] == pytest.approx(middle, abs=1e-3)


def test_storage_spacing_matches_hand_calculation(tmp_path, capsys):
    place(tmp_path, storage, storage.NAME, storage.draw_hand)
    found = failed(*run(tmp_path, capsys)[:2], 1, "storage_spacing")

    # Q box x [0.60, 1.83] y [0.51, 0.79], QB box x [2.31, 2.79] y [1.15, 1.43].
    # Nearest corners (1.83, 0.79) and (2.31, 1.15):
    # dx = 2.31 - 1.83 = 0.48, dy = 1.15 - 0.79 = 0.36
    # d = sqrt(0.48^2 + 0.36^2) = sqrt(0.2304 + 0.1296) = sqrt(0.36) = 0.60
    hand = math.sqrt(0.2304 + 0.1296)
    assert abs(found[0]["figure"] - hand) <= 0.001
    assert (found[0]["x"], found[0]["y"]) == pytest.approx(((1.83 + 2.31) / 2, (0.79 + 1.15) / 2), abs=1e-3)


def test_storage_figures_are_printed_for_a_clean_cell(tmp_path, capsys):
    limit = LIMITS["storage_node_spacing_um"]
    place(tmp_path, storage, storage.NAME, storage.draw_spacing, limit)
    code, lines, _, measured = run(tmp_path, capsys)
    clean(code, lines)
    assert measured[(storage.NAME, "storage_spacing Q-QB outside NWell")] == pytest.approx(limit, abs=1e-4)
    assert {key[1].split()[0] for key in measured} == {"storage_spacing", "storage_edge"}


def test_storage_figures_match_hand_calculation(tmp_path, capsys):
    place(tmp_path, storage, storage.NAME, storage.draw_hand)
    measured = run(tmp_path, capsys)[3]
    assert measured[(storage.NAME, "storage_spacing Q-QB outside NWell")] == pytest.approx(0.60, abs=1e-3)
    # Q box from x = 0.60, so 0.60 from the left edge
    assert measured[(storage.NAME, "storage_edge Q left")] == pytest.approx(0.60, abs=1e-3)


# ------------------------------------------------------------------------------
# storage node edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right"])
def test_storage_edge_just_under_limit_fails(tmp_path, capsys, side):
    limit = LIMITS["storage_node_edge_um"]
    place(tmp_path, storage, storage.NAME, storage.draw_edge, **{side: round(limit - 0.01, 3)})
    storage.cdl(tmp_path / "cells" / f"{storage.NAME}.cdl", storage=("Q",))
    found = failed(*run(tmp_path, capsys)[:2], 1, "storage_edge")
    assert f"from the {side} edge" in found[0]["text"]
    assert found[0]["figure"] == pytest.approx(limit - 0.01, abs=1e-4)
    width = TABLE.t("site_width") * storage.SITES
    expected_x = limit - 0.01 if side == "left" else width - (limit - 0.01)
    assert found[0]["x"] == pytest.approx(expected_x, abs=1e-3)


@pytest.mark.parametrize("side", ["left", "right"])
def test_storage_edge_at_limit_passes(tmp_path, capsys, side):
    place(tmp_path, storage, storage.NAME, storage.draw_edge, **{side: LIMITS["storage_node_edge_um"]})
    storage.cdl(tmp_path / "cells" / f"{storage.NAME}.cdl", storage=("Q",))
    clean(*run(tmp_path, capsys)[:2])


def test_storage_node_near_edge_dr7(tmp_path, capsys):
    place(tmp_path, storage, storage.NAME, storage.draw_edge, left=0.45)
    storage.cdl(tmp_path / "cells" / f"{storage.NAME}.cdl", storage=("Q",))
    found = failed(*run(tmp_path, capsys)[:2], 1, "storage_edge")
    assert found[0]["text"] == f"Q Activ 0.450 from the left edge < {hardening.um(LIMITS['storage_node_edge_um'])}"


@pytest.mark.parametrize("left, right, side", [(0.45, 0.60, "left"), (0.60, 0.45, "right")])
def test_storage_edge_reports_worse_edge(tmp_path, capsys, left, right, side):
    place(tmp_path, storage, storage.NAME, storage.draw_edge, left=left, right=right)
    storage.cdl(tmp_path / "cells" / f"{storage.NAME}.cdl", storage=("Q",))
    found = failed(*run(tmp_path, capsys)[:2], 1, "storage_edge")
    assert f"0.450 from the {side} edge" in found[0]["text"]


@pytest.mark.parametrize("left, right", [(0.45, 0.48), (0.48, 0.45)])
def test_storage_edge_reports_each_failing_edge(tmp_path, capsys, left, right):
    place(tmp_path, storage, storage.NAME, storage.draw_edge, left=left, right=right)
    storage.cdl(tmp_path / "cells" / f"{storage.NAME}.cdl", storage=("Q",))
    found = failed(*run(tmp_path, capsys)[:2], 2, "storage_edge")
    figures = {("left" if "left" in item["text"] else "right"): item["figure"] for item in found}
    assert figures == pytest.approx({"left": left, "right": right}, abs=1e-4)


@pytest.mark.parametrize("lower, upper", [(0.45, 0.48), (0.48, 0.45)])
def test_storage_edge_reports_nearest_piece(tmp_path, capsys, lower, upper):
    place(tmp_path, storage, storage.NAME, storage.draw_edge_pick, lower, upper)
    storage.cdl(tmp_path / "cells" / f"{storage.NAME}.cdl", storage=("Q",))
    found = failed(*run(tmp_path, capsys)[:2], 1, "storage_edge")
    assert found[0]["figure"] == pytest.approx(0.45, abs=1e-4)
    zone = TABLE.t("nmos_zone")
    middle = sum(zone) / 2
    assert (found[0]["y"] < middle) == (lower < upper)


# ------------------------------------------------------------------------------
# tap distance
# ------------------------------------------------------------------------------

def test_tap_distance_at_limit_passes(tmp_path, capsys):
    # far corner (1.92, 1.28) from contact corner (0.32, 0.08): sqrt(1.60^2 + 1.20^2) = 2.00
    place(tmp_path, tap, tap.NAME, tap.draw_corner, top=1.28)
    clean(*run(tmp_path, capsys)[:2])


@pytest.mark.parametrize("mirror", [False, True])
def test_tap_distance_just_over_limit_fails(tmp_path, capsys, mirror):
    # one database unit higher: sqrt(1.60^2 + 1.201^2) = sqrt(4.002401) = 2.0006
    place(tmp_path, tap, tap.NAME, tap.draw_corner, top=1.281, mirror=mirror)
    found = failed(*run(tmp_path, capsys)[:2], 1, "tap_distance")
    assert found[0]["figure"] == pytest.approx(math.sqrt(4.002401), abs=1e-4)
    assert found[0]["text"].startswith("nMOS channel point ")
    assert found[0]["text"].endswith(f"from the nearest contacted p+ tap > {hardening.um(LIMITS['tap_distance_um'])}")
    expected_x = TABLE.t("site_width") * tap.SITES - 1.92 if mirror else 1.92
    assert (found[0]["x"], found[0]["y"]) == pytest.approx((expected_x, 1.281), abs=1e-3)


def test_tap_distance_worst_point_between_two_taps(tmp_path, capsys):
    place(tmp_path, tap, tap.NAME, tap.draw_ridge)
    found = failed(*run(tmp_path, capsys)[:2], 1, "tap_distance")

    # contacts x [0.16, 0.32] and [4.00, 4.16], top 0.08; channel top edge y = 1.13
    # halfway point x = (0.32 + 4.00) / 2 = 2.16
    # d = sqrt((2.16 - 0.32)^2 + (1.13 - 0.08)^2) = sqrt(3.3856 + 1.1025) = 2.1185
    hand = math.sqrt(3.3856 + 1.1025)
    assert abs(found[0]["figure"] - hand) <= 0.001
    assert (found[0]["x"], found[0]["y"]) == pytest.approx((2.16, 1.13), abs=0.002)


def test_channel_without_contacted_tap_fails(tmp_path, capsys):
    place(tmp_path, tap, tap.NAME, tap.draw_untapped)
    found = failed(*run(tmp_path, capsys)[:2], 1, "tap_distance")
    assert found[0]["text"] == "nMOS channel has no contacted p+ tap"


def test_worst_tap_distance_bounds_meet():
    channel = hardening.db.Polygon(hardening.db.Box(0, 0, 1000, 100))
    targets = [[(-100, -100), (-100, 0), (0, 0), (0, -100)]]
    measured, point, bound = hardening.worst_tap_distance(channel, targets)
    assert measured == pytest.approx(math.hypot(1000, 100))
    assert point == (1000, 100)
    assert bound == pytest.approx(measured)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tap_distance_uses_nearer_target(order):
    box = hardening.db.Box
    channel = hardening.db.Polygon(box(1000, 0, 1100, 100))
    near = [(0, 0), (0, 100), (100, 100), (100, 0)]
    far = [(3000, 0), (3000, 100), (3100, 100), (3100, 0)]
    measured, point, bound = hardening.worst_tap_distance(channel, [near, far][::order])
    assert measured == pytest.approx(1000)
    assert point[0] == pytest.approx(1100)
    assert bound == pytest.approx(measured)


def test_unresolved_tap_distance_is_a_violation(monkeypatch):
    # Corners lie at most 100 from a target and the centroid 502.5 away, but
    # the first bound is 1005, so a limit of 505 is left open after one piece.
    monkeypatch.setattr(hardening, "PIECE_LIMIT", 1)
    box = hardening.db.Box
    derived = SimpleNamespace(
        n_channel=hardening.db.Region(box(0, 0, 1000, 100)),
        p_contact=hardening.db.Region(box(-100, -100, 0, 0)) + hardening.db.Region(box(1000, -100, 1100, 0)),
        p_channel=hardening.db.Region(), n_contact=hardening.db.Region())
    found = hardening.check_tap_distance(derived, 0.505, 0.001)
    assert len(found) == 1
    assert found[0].text == "nMOS channel point up to 1.005 from the nearest contacted p+ tap (not resolved) > 0.505"


def test_worst_tap_distance_against_sampling():
    rng = random.Random(7)
    for _ in range(20):
        targets = []
        for _ in range(rng.randint(1, 5)):
            x, y = rng.randint(-3000, 3000), rng.randint(-3000, 3000)
            targets.append([(x, y), (x, y + 160), (x + 160, y + 160), (x + 160, y)])
        x0, y0 = rng.randint(-2000, 1000), rng.randint(-2000, 1000)
        x1, y1 = x0 + rng.randint(50, 2000), y0 + rng.randint(50, 2000)
        channel = hardening.db.Polygon(hardening.db.Box(x0, y0, x1, y1))
        measured, _, bound = hardening.worst_tap_distance(channel, targets)

        sampled = max(min(hardening.convex_distance(x0 + (x1 - x0) * i / 20, y0 + (y1 - y0) * j / 20, t)
                          for t in targets)
                      for i in range(21) for j in range(21))
        assert sampled <= bound + 1e-6
        assert measured >= sampled - hardening.BOUND_TOLERANCE_DBU - 1e-6
        assert bound - measured <= hardening.BOUND_TOLERANCE_DBU + 1e-9


# ------------------------------------------------------------------------------
# inputs that cannot be used
# ------------------------------------------------------------------------------

def test_missing_gds_folder(tmp_path, capsys):
    code, lines, error = run(tmp_path, capsys, gds=tmp_path / "absent")[:3]
    cannot_run(code, lines, error, "GDS folder")
    assert "is missing" in error


def test_empty_gds_folder(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    cannot_run(*run(tmp_path, capsys)[:3], "holds no .gds file")


def test_named_cell_without_gds(tmp_path, capsys):
    place(tmp_path, template, template.NAME, template.draw)
    cannot_run(*run(tmp_path, capsys, "ucABSENT")[:3], "ucABSENT.gds is missing")


def test_garbled_gds(tmp_path, capsys):
    faulty.write_garbled(tmp_path / "gds" / f"{faulty.NAME}.gds")
    faulty.cdl(tmp_path / "cells" / f"{faulty.NAME}.cdl")
    cannot_run(*run(tmp_path, capsys)[:3], "cannot be read")


def test_gds_without_top_cell(tmp_path, capsys):
    place(tmp_path, faulty, faulty.NAME, faulty.draw_other_top)
    cannot_run(*run(tmp_path, capsys)[:3], f"has no top cell {faulty.NAME}")


def test_gds_without_boundary(tmp_path, capsys):
    place(tmp_path, faulty, faulty.NAME, faulty.draw_no_boundary)
    cannot_run(*run(tmp_path, capsys)[:3], "has no prBoundary")


def test_missing_cdl(tmp_path, capsys):
    template.draw(tmp_path / "gds" / f"{template.NAME}.gds")
    (tmp_path / "cells").mkdir()
    cannot_run(*run(tmp_path, capsys)[:3], f"{template.NAME}.cdl is missing")


def test_garbled_cdl(tmp_path, capsys):
    template.draw(tmp_path / "gds" / f"{faulty.NAME}.gds", name=faulty.NAME)
    faulty.write_garbled_cdl(tmp_path / "cells" / f"{faulty.NAME}.cdl")
    cannot_run(*run(tmp_path, capsys)[:3], "is not closed by .ENDS")


def test_missing_rule_table(tmp_path, capsys):
    place(tmp_path, template, template.NAME, template.draw)
    cannot_run(*run(tmp_path, capsys, table=tmp_path / "absent.toml")[:3], "absent.toml is missing")


def test_garbled_rule_table(tmp_path, capsys):
    place(tmp_path, template, template.NAME, template.draw)
    table = faulty.write_garbled_rules(tmp_path / "rules.toml")
    cannot_run(*run(tmp_path, capsys, table=table)[:3], "is garbled")


def test_storage_net_without_shape(tmp_path, capsys):
    template.draw(tmp_path / "gds" / f"{faulty.NAME}.gds", name=faulty.NAME)
    faulty.cdl(tmp_path / "cells" / f"{faulty.NAME}.cdl", storage=("Q", "QB", "X"),
               nets=("Q", "QB", "X"))
    cannot_run(*run(tmp_path, capsys)[:3], "storage net X is carried by no shape")


def test_storage_net_named_only_on_pin_layer(tmp_path, capsys):
    place(tmp_path, faulty, faulty.NAME, faulty.draw_pin_label)
    cannot_run(*run(tmp_path, capsys)[:3], "storage net QB is carried by no shape")


def test_storage_net_without_activ(tmp_path, capsys):
    faulty.draw_floating_storage(tmp_path / "gds" / f"{faulty.NAME}.gds")
    faulty.cdl(tmp_path / "cells" / f"{faulty.NAME}.cdl", storage=("Q", "QB", "X"),
               nets=("Q", "QB", "X"))
    cannot_run(*run(tmp_path, capsys)[:3], "storage net X reaches no Activ")


def test_one_unusable_cell_stops_a_clean_run(tmp_path, capsys):
    place(tmp_path, template, template.NAME, template.draw)
    place(tmp_path, faulty, faulty.NAME, faulty.draw_no_boundary)
    code, lines, error = run(tmp_path, capsys)[:3]
    cannot_run(code, lines, error, "has no prBoundary")
    assert lines[-1] == "hardening: 1 cells, 0 violations, 1 cells not checked"


# ------------------------------------------------------------------------------
# schematic storage lines
# ------------------------------------------------------------------------------

def test_storage_lines_before_and_inside_subcircuit(tmp_path):
    path = tmp_path / "cells.cdl"
    path.write_text("*.STORAGE A\n.SUBCKT ucONE A B\nM0 A B VSS VSS sg13_lv_nmos\n.ENDS\n"
                    "* second cell\n*.STORAGE X\n.SUBCKT ucTWO X Y Z\n*.storage Y\n"
                    "M0 X Y VSS VSS sg13_lv_nmos\n+ w=1u l=0.13u\n.ENDS\n")
    assert hardening.storage_nets(path, "ucONE") == ["A"]
    assert hardening.storage_nets(path, "ucTWO") == ["X", "Y"]


def test_cell_without_storage_line_has_no_storage_nets(tmp_path):
    path = tmp_path / "cells.cdl"
    path.write_text(".SUBCKT ucONE A B\nM0 A B VSS VSS sg13_lv_nmos\n.ENDS\n")
    assert hardening.storage_nets(path, "ucONE") == []


@pytest.mark.parametrize("text, message", [
    (".SUBCKT ucONE A\n*.STORAGE\n.ENDS\n", "names no net"),
    (".SUBCKT ucONE A\n*.STORAGE Q\n.ENDS\n", "storage net Q is not a net"),
    (".SUBCKT ucTWO A\n.ENDS\n", "no .SUBCKT ucONE"),
    (".SUBCKT ucONE A\n.ENDS\n*.STORAGE A\n", "belongs to no .SUBCKT"),
    (".ENDS\n", ".ENDS without .SUBCKT"),
])
def test_garbled_storage_lines(tmp_path, text, message):
    path = tmp_path / "cells.cdl"
    path.write_text(text)
    with pytest.raises(hardening.CheckError, match=re.escape(message)):
        hardening.storage_nets(path, "ucONE")
