# ==============================================================================
# test_datasheet.py : datasheets against the Liberty, LEF and report they name
# ==============================================================================

import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from ucslice import cdl, datasheet, liberty, logic, rules

ROOT = rules.ROOT
CASES = ROOT / "tests" / "cases"
SHEETS = ROOT / "doc" / "datasheets"
CORNERS = ("tt", "ss")
DRAWN = ["ucINV_X1", "ucBUF_X2", "ucTIEHI", "ucTIELO", "ucC2", "ucTH44", "ucEMC8_CC", "ucEMC8_SA", "ucHITLAT", "ucTH12"]
C_ELEMENTS = {"ucC2", "ucTH44", "ucEMC8_CC", "ucEMC8_SA"}
CHECKS = ("drc", "lvs", "pex", "lef", "abutment", "original", "logic", "liberty", "arcs")
TIME = {"ps": 1e-3, "ns": 1.0}
LOAD = {"ff": 1e-3, "pf": 1.0}
POWER = {"pw": 1.0, "nw": 1e3}
LIMIT = 100_000


# ------------------------------------------------------------------------------
# reading a sheet
# ------------------------------------------------------------------------------

def unescape(text):
    text = text.strip()
    if text.startswith("``") and text.endswith("``"):
        return text[2:-2]
    return re.sub(r"\\(.)", r"\1", text)


def sections(text):
    """Lines under each underlined section title."""
    lines = text.splitlines()
    found, title, at = {}, None, 0
    while at < len(lines):
        line = lines[at]
        following = lines[at + 1] if at + 1 < len(lines) else ""
        if line.strip() and (at == 0 or lines[at - 1] == "") and re.fullmatch(r"=+", following) \
                and len(following) >= len(line):
            title = line
            found[title] = []
            at += 1
        elif title is not None:
            found[title].append(line)
        at += 1
    return found


def tables(lines):
    """The simple tables among lines, each as a list of rows of cells, header first."""
    rule = re.compile(r"=+( +=+)*")
    found, at = [], 0
    while at < len(lines):
        if rule.fullmatch(lines[at]) and (at == 0 or lines[at - 1] == ""):
            spans = [match.span() for match in re.finditer(r"=+", lines[at])]
            rows, rules_seen = [], 1
            while rules_seen < 3:
                at += 1
                if rule.fullmatch(lines[at]):
                    rules_seen += 1
                    continue
                cells = [lines[at][start:end] for start, end in spans[:-1]]
                cells.append(lines[at][spans[-1][0]:])
                rows.append([unescape(cell) for cell in cells])
            found.append(rows)
        at += 1
    return found


def only_table(sheet, title, index=0):
    return tables(sheet[title])[index]


def rows_of(table):
    header, *rows = table
    return [dict(zip(header, row)) for row in rows]


def same(written, value, digits=4):
    return float(written) == float(f"{value:.{digits}g}")


# ------------------------------------------------------------------------------
# the Liberty, looked up on its own
# ------------------------------------------------------------------------------

def unit(library, key, scale):
    if key == "capacitive_load_unit":
        number, name = library.complex[key][0][1]
    else:
        number, name = re.fullmatch(r"([0-9.]+)([a-zA-Z]+)", str(library.attributes[key])).groups()
    return float(number) * scale[str(name).lower()]


def check_sheet(text, name, libs, lef, shown=None):
    """Every figure of a sheet against the Liberty entry and LEF it claims."""
    shown = shown or {corner: str(path) for corner, path in libs.items()}
    sheet = sections(text)
    libraries = {corner: liberty.read(path) for corner, path in libs.items()}
    cells = {corner: liberty.cell(library, name) for corner, library in libraries.items()}

    # corners
    corners = rows_of(only_table(sheet, "2. Corners"))
    assert [row["Corner"] for row in corners] == list(libs)
    for row in corners:
        library = libraries[row["Corner"]]
        assert row["Liberty"] == shown[row["Corner"]]
        chosen = str(library.attributes["default_operating_conditions"])
        (conditions,) = [group for group in library.children("operating_conditions")
                         if str(group.names[0]) == chosen]
        assert same(row["Temperature (C)"], conditions.attributes["temperature"])
        assert same(row["Supply (V)"], conditions.attributes["voltage"])

    # pins
    pins = rows_of(only_table(sheet, "3. Pins"))
    for corner, cell in cells.items():
        signal = {pin: group for pin, group in liberty.pins(cell).items()
                  if group.attributes.get("direction") != "internal"}
        supply = {str(group.names[0]): group for group in cell.children("pg_pin")}
        assert sorted(row["Pin"] for row in pins) == sorted([*signal, *supply])
        scale = unit(libraries[corner], "capacitive_load_unit", LOAD) * 1e3
        for row in pins:
            written = row[f"Capacitance {corner} (fF)"]
            if row["Pin"] in supply:
                kind = str(supply[row["Pin"]].attributes["pg_type"])
                assert row["Direction"] == {"primary_power": "power", "primary_ground": "ground"}[kind]
                assert written == "-"
                continue
            group = signal[row["Pin"]]
            assert row["Direction"] == group.attributes["direction"]
            if row["Direction"] == "input":
                assert same(written, group.attributes["capacitance"] * scale)
            else:
                assert written == "-"

    # timing: the delays, then any timing checks
    arcs = 0
    found = tables(sheet["4. Timing"])
    if len(found) > 1:
        check_constraints(found[1], libraries, cells)
    for table in found[:1]:
        for row in rows_of(table):
            corner = row["Corner"]
            library = libraries[corner]
            time_scale = unit(library, "time_unit", TIME) * 1e3
            load_scale = unit(library, "capacitive_load_unit", LOAD) * 1e3
            pin = liberty.pins(cells[corner])[row["To"]]
            (arc,) = [arc for arc in liberty.timing(pin) if arc.related_pins == [row["From"]]]
            for kind, column in ((f"cell_{row['Edge']}", "Delay (ps)"),
                                 (f"{row['Edge']}_transition", "Output slew (ps)")):
                table = arc.tables[kind]
                slew_axis = table.variables.index("input_net_transition")
                slews = [value * time_scale for value in table.indices[slew_axis]]
                loads = [value * load_scale for value in table.indices[1 - slew_axis]]
                at_slew = [at for at, value in enumerate(slews) if same(row["Input slew (ps)"], value)]
                at_load = [at for at, value in enumerate(loads) if same(row["Load (fF)"], value)]
                assert (at_slew, at_load) == ([1], [1])
                value = table.values[at_slew[0]][at_load[0]] if slew_axis == 0 \
                    else table.values[at_load[0]][at_slew[0]]
                assert same(row[column], value * time_scale)
            arcs += 1
    expected = sum(len(arc.related_pins) * sum(f"cell_{edge}" in arc.tables for edge in ("rise", "fall"))
                   for cell in cells.values()
                   for pin in liberty.pins(cell).values() for arc in liberty.timing(pin))
    assert arcs == expected

    # leakage and area
    figures = {row["Figure"]: row for row in rows_of(only_table(sheet, "5. Leakage and area"))}
    for corner, cell in cells.items():
        power = unit(libraries[corner], "leakage_power_unit", POWER)
        assert same(figures["Leakage"][corner], cell.attributes["cell_leakage_power"] * power)
        assert same(figures["Area"][corner], cell.attributes["area"], 6)
    (size,) = rows_of(only_table(sheet, "5. Leakage and area", 1))
    stated = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), re.M)
    width, height = map(float, stated.groups())
    assert same(size["Width (um)"], width, 6) and same(size["Height (um)"], height, 6)
    assert same(size["Area (um2)"], width * height, 6)

    # rest and mixed currents of a C-element
    found = tables(sheet["5. Leakage and area"])
    assert len(found) == (3 if name in C_ELEMENTS else 2)
    if name in C_ELEMENTS:
        currents = rows_of(found[2])
        assert [row["Corner"] for row in currents] == list(libs)
        for row in currents:
            expected = leakage_currents(libraries[row["Corner"]], cells[row["Corner"]])
            for column, value in expected.items():
                assert same(row[column], value), (row["Corner"], column)
    return sheet


CHECK_TYPES = {"pulse width": "min_pulse_width", "recovery": "recovery", "removal": "removal"}


def check_constraints(table, libraries, cells):
    """Each timing check row against the Liberty table it names, looked up at its slew."""
    for row in rows_of(table):
        corner = row["Corner"]
        scale = unit(libraries[corner], "time_unit", TIME) * 1e3
        pins = liberty.pins(cells[corner])
        if row["Check"] == "pulse width":
            wanted, related = "min_pulse_width", row["Pin"]
            kind = {"high pulse": "rise_constraint", "low pulse": "fall_constraint"}[row["Edge"]]
        else:
            wanted, related = f"{CHECK_TYPES[row['Check']]}_{row['Related edge']}", row["Related"]
            kind = {"rising": "rise_constraint", "falling": "fall_constraint"}[row["Edge"]]
        (arc,) = [arc for arc in liberty.timing(pins[row["Pin"]])
                  if arc.timing_type == wanted and arc.related_pins == [related]]
        found = arc.tables[kind]
        at = [[position for position, value in enumerate(index) if same(row["Slew (ps)"], value * scale)]
              for index in found.indices]
        assert all(len(positions) == 1 for positions in at), row
        value = found.values[0][at[0][0]] if len(at) == 1 else found.values[at[0][0]][at[1][0]]
        assert same(row["Value (ps)"], value * scale), row


def leakage_currents(library, cell):
    """{column: nA} of the rest and mixed states, read from each leakage_power's when by hand."""
    power = unit(library, "leakage_power_unit", POWER)
    chosen = str(library.attributes["default_operating_conditions"])
    (conditions,) = [group for group in library.children("operating_conditions") if str(group.names[0]) == chosen]
    volts = conditions.attributes["voltage"]
    inputs = [pin for pin, group in liberty.pins(cell).items() if group.attributes.get("direction") == "input"]
    kinds = {0: [], 1: [], None: []}
    for group in cell.children("leakage_power"):
        levels = {word.lstrip("!"): int(not word.startswith("!")) for word in str(group.attributes["when"]).split("&")}
        rail = {levels[pin] for pin in inputs}
        kinds[rail.pop() if len(rail) == 1 else None].append(group.attributes["value"] * power / volts * 1e-3)
    assert len(kinds[0]) == len(kinds[1]) == 1 and kinds[None]
    mean = (kinds[0][0] + kinds[1][0]) * volts * 1e3 / 2
    assert cell.attributes["cell_leakage_power"] * power == pytest.approx(mean, rel=1e-4)
    return {"Every input 0 (nA)": kinds[0][0], "Every input 1 (nA)": kinds[1][0],
            "Mixed, least (nA)": min(kinds[None]), "Mixed, greatest (nA)": max(kinds[None])}


def check_function(sheet, cell_path, libs):
    """The function table against the CDL function, and combinational rows against the Liberty."""
    cell = cdl.read(cell_path)
    outputs = [pin for pin, direction in cell.pininfo.items() if direction == "O"]
    inputs = [pin for pin, direction in cell.pininfo.items() if direction == "I"]
    behaviour = logic.Behaviour(inputs, {pin: cell.functions[pin] for pin in outputs})
    rows = rows_of(only_table(sheet, "1. Function"))
    if rows and "Inputs" in rows[0]:
        # a wide THmm gate in three rows, each checked on its vectors by hand
        assert [row["Inputs"] for row in rows] == ["all 1", "all 0", "mixed"]
        width = len(inputs)
        vectors = {"all 1": [(1,) * width], "all 0": [(0,) * width],
                   "mixed": [(1,) * (width - 1) + (0,), (0,) * (width - 1) + (1,), (0, 1) * (width // 2)]}
        states = sorted({side.outputs for side in behaviour.states()})
        for row in rows:
            for vector in vectors[row["Inputs"]]:
                for at, pin in enumerate(outputs):
                    levels = {behaviour.settle(vector, dict(zip(outputs, start)))[at] for start in states}
                    assert row[pin] == (str(levels.pop()) if len(levels) == 1 else "no change")
        return rows
    assert len(rows) == 2 ** len(inputs)
    for row in rows:
        vector = tuple(int(row[pin]) for pin in inputs)
        if not behaviour.stateful:
            for corner, path in libs.items():
                pin = liberty.pins(liberty.cell(liberty.read(path), cell.name))[outputs[0]]
                stated = logic.Expression(str(pin.attributes["function"]))
                assert row[outputs[0]] == str(stated.value(dict(zip(inputs, vector))))
        states = sorted({side.outputs for side in behaviour.states()})
        for at, pin in enumerate(outputs):
            levels = {behaviour.settle(vector, dict(zip(outputs, start)))[at] for start in states}
            assert row[pin] == (str(levels.pop()) if len(levels) == 1 else "no change")
    return rows


def test_wide_stored_state_that_is_no_thmm_gate_is_refused():
    from ucslice import datasheet
    inputs = [f"I{at}" for at in range(1, 7)]
    cell = cdl.Subckt("ucWIDE", inputs + ["Z", "VDD", "VSS"],
                      pininfo={**{pin: "I" for pin in inputs}, "Z": "O", "VDD": "B", "VSS": "B"},
                      functions={"Z": "I1&I2 | Z&(I1|I2)"})
    with pytest.raises(datasheet.DatasheetError, match="only for a THmm gate"):
        datasheet.function(cell)


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def sha(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def draw(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        script = ROOT / "cells" / f"{name}.py"
        done = subprocess.run([sys.executable, str(script), str(folder / f"{name}.gds")],
                              cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT)},
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr


def c2_views(tmp_path):
    """A box layout and a LEF for ucC2, which has no layout script yet."""
    (tmp_path / "gds").mkdir(exist_ok=True)
    (tmp_path / "lef").mkdir(exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ucC2")
    top.shapes(layout.layer(189, 0)).insert(kdb.DBox(0, 0, 2.4, 5.04))
    top.shapes(layout.layer(8, 0)).insert(kdb.DBox(0, -0.15, 2.4, 0.15))
    layout.write(str(tmp_path / "gds" / "ucC2.gds"))
    (tmp_path / "lef" / "ucC2.lef").write_text("MACRO ucC2\n  SIZE 2.400 BY 5.040 ;\nEND ucC2\n")


def report(names, files, verdict="OPEN"):
    checks = {}
    for check in CHECKS:
        items = [{"name": "rows_5.04um", "status": "pass", "text": "no violation"}]
        if check != "abutment":
            for name in names:
                items += [{"name": name, "status": "pass", "text": "no violation"},
                          {"name": f"{name}/tt/{check}", "status": "fail" if check == "arcs" else "pass",
                           "text": "an item"}]
        items.append({"name": "ucOTHER", "status": "error", "text": "not drawn"})
        checks[check] = {"status": "open", "seconds": 1.0, "items": items, "notes": []}
    return {"version": "1.6c", "name": "core", "top": None, "verdict": verdict, "release": False,
            "not_run": [], "figures": {}, "checks": checks,
            "inputs": {f"{kind}/{path.name}": sha(path) for kind, path in files}}


def write_report(tmp_path, data):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def run(tmp_path, names, lib, report_path, lef=None, gds=None, cells=None, env=None, settings=None):
    out = tmp_path / "out"
    command = [sys.executable, "-m", "ucslice.datasheet", "--cells", str(cells or ROOT / "cells"),
               "--lib", str(lib), "--lef", str(lef or tmp_path / "lef"),
               "--gds", str(gds or tmp_path / "gds"),
               "--report", str(report_path), "--out", str(out)]
    if settings is not None:
        command += ["--settings", str(settings)]
    for corner in CORNERS:
        command += ["--corner", corner]
    done = subprocess.run(command + list(names), cwd=ROOT, capture_output=True, text=True,
                          env=env if env is not None else os.environ | {"PYTHONPATH": str(ROOT)})
    return done, out


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Sheets of the drawn cells from the committed Liberty and LEF and freshly drawn layouts."""
    tmp_path = tmp_path_factory.mktemp("drawn")
    draw(tmp_path / "gds", DRAWN)
    files = []
    for name in DRAWN:
        files += [("cells", ROOT / "cells" / f"{name}.cdl"), ("lef", ROOT / "lef" / f"{name}.lef"),
                  ("gds", tmp_path / "gds" / f"{name}.gds")]
    path = write_report(tmp_path, report(DRAWN, files))
    done, out = run(tmp_path, DRAWN, ROOT / "lib" / "ucslice_{corner}.lib", path, lef=ROOT / "lef")
    assert done.returncode == 0, done.stderr
    return tmp_path, out, path


@pytest.fixture
def c2(tmp_path):
    c2_views(tmp_path)
    files = [("cells", ROOT / "cells" / "ucC2.cdl"), ("lef", tmp_path / "lef" / "ucC2.lef"),
             ("gds", tmp_path / "gds" / "ucC2.gds")]
    data = report(["ucC2"], files)
    return tmp_path, data


# ------------------------------------------------------------------------------
# sheets of the drawn cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", DRAWN)
def test_figures_are_the_liberty_entries(drawn, name):
    tmp_path, out, report_path = drawn
    libs = {corner: ROOT / "lib" / f"ucslice_{corner}.lib" for corner in CORNERS}
    text = (out / f"{name}.rst").read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by ucslice.datasheet from ")
    for path in (f"cells/{name}.cdl", *map(str, libs.values()), f"{ROOT}/lef/{name}.lef",
                 str(tmp_path / "gds" / f"{name}.gds"), str(report_path)):
        assert path in first
    assert f".. image:: {name}.png" in text
    sheet = check_sheet(text, name, libs, ROOT / "lef" / f"{name}.lef")
    check_function(sheet, ROOT / "cells" / f"{name}.cdl", libs)


def test_inverter_by_hand(drawn):
    _, out, _ = drawn
    sheet = sections((out / "ucINV_X1.rst").read_text())
    assert rows_of(only_table(sheet, "1. Function")) == [{"A": "0", "Y": "1"}, {"A": "1", "Y": "0"}]
    timing = rows_of(only_table(sheet, "4. Timing"))
    assert [(row["Edge"], row["Corner"]) for row in timing] == [
        ("rise", "tt"), ("rise", "ss"), ("fall", "tt"), ("fall", "ss")]


def test_signoff_section(drawn):
    _, out, report_path = drawn
    data = json.loads(report_path.read_text())
    sheet = sections((out / "ucBUF_X2.rst").read_text())
    (run_row,) = rows_of(only_table(sheet, "6. Sign-off"))
    assert run_row == {"Report": str(report_path), "Sign-off version": "1.6c", "Run": "core",
                       "Verdict": "OPEN (not signed off)"}
    checks = rows_of(only_table(sheet, "6. Sign-off", 1))
    assert [row["Check"] for row in checks] == list(CHECKS)
    for row in checks:
        own = [item for item in data["checks"][row["Check"]]["items"]
               if item["name"] == "ucBUF_X2" or item["name"].startswith("ucBUF_X2/")]
        assert row["Status"] == "open"
        assert int(row["Items"]) == len(own)
        assert int(row["Passed"]) == sum(item["status"] == "pass" for item in own)
    assert checks[-1]["Not passed"] == "ucBUF_X2/tt/arcs (fail)"
    assert checks[0]["Not passed"] == "-"
    assert (checks[4]["Items"], checks[4]["Passed"]) == ("0", "0")
    assert "No item of abutment names ucBUF_X2." in "\n".join(sheet["6. Sign-off"])


def test_pictures_are_under_the_limit(drawn):
    _, out, _ = drawn
    for name in DRAWN:
        picture = out / f"{name}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 0 < picture.stat().st_size < LIMIT


def test_picture_just_past_the_limit_fails(drawn, tmp_path, monkeypatch):
    gds = drawn[0] / "gds" / "ucINV_X1.gds"
    size = datasheet.picture(gds, "ucINV_X1", tmp_path / "first.png")
    monkeypatch.setattr(datasheet, "PICTURE_LIMIT", size + 1)
    assert datasheet.picture(gds, "ucINV_X1", tmp_path / "second.png") == size
    monkeypatch.setattr(datasheet, "PICTURE_LIMIT", size)
    with pytest.raises(datasheet.DatasheetError, match=f"is {size} bytes, not under {size}"):
        datasheet.picture(gds, "ucINV_X1", tmp_path / "third.png")


# ------------------------------------------------------------------------------
# a cell with stored state
# ------------------------------------------------------------------------------

def test_c_element_rows_and_figures(c2):
    tmp_path, data = c2
    done, out = run(tmp_path, ["ucC2"], CASES / "datasheet_{corner}.lib", write_report(tmp_path, data))
    assert done.returncode == 0, done.stderr
    libs = {corner: str(CASES / f"datasheet_{corner}.lib") for corner in CORNERS}
    sheet = check_sheet((out / "ucC2.rst").read_text(), "ucC2", libs, tmp_path / "lef" / "ucC2.lef")
    rows = check_function(sheet, ROOT / "cells" / "ucC2.cdl", libs)
    assert [(row["A"], row["B"], row["Z"], row["Row"]) for row in rows] == [
        ("0", "0", "0", "reset"), ("0", "1", "no change", "hold"),
        ("1", "0", "no change", "hold"), ("1", "1", "1", "set")]
    timing = rows_of(only_table(sheet, "4. Timing"))
    assert [(row["From"], row["Edge"], row["Corner"], row["Delay (ps)"], row["Output slew (ps)"])
            for row in timing] == [
        ("A", "rise", "tt", "211", "311"), ("A", "rise", "ss", "1211", "1311"),
        ("A", "fall", "tt", "411", "511"), ("A", "fall", "ss", "1411", "1511"),
        ("B", "rise", "tt", "611", "711"), ("B", "rise", "ss", "1611", "1711"),
        ("B", "fall", "tt", "811", "911"), ("B", "fall", "ss", "1811", "1911")]
    figures = rows_of(only_table(sheet, "5. Leakage and area"))
    assert (figures[0]["tt"], figures[0]["ss"]) == ("40.5", "234.5")
    currents = [list(row.values()) for row in rows_of(only_table(sheet, "5. Leakage and area", 2))]
    assert currents == [["tt", "0.03", "0.0375", "0.08", "0.176"], ["ss", "0.2", "0.2343", "0.7", "1.2"]]
    assert "least and the greatest current of the 4 states with mixed" in " ".join(sheet["5. Leakage and area"])


def test_leakage_groups_in_either_order_give_one_table(c2):
    tmp_path, data = c2
    groups = re.findall(r"    leakage_power \(\) \{.*?\n    \}\n", C2_TT, re.S)
    assert len(groups) == 6
    text = C2_TT.replace("".join(groups), "".join(reversed(groups)))
    assert text != C2_TT
    (tmp_path / "datasheet_tt.lib").write_text(text)
    (tmp_path / "datasheet_ss.lib").write_text((CASES / "datasheet_ss.lib").read_text())
    done, out = run(tmp_path, ["ucC2"], tmp_path / "datasheet_{corner}.lib", write_report(tmp_path, data))
    assert done.returncode == 0, done.stderr
    sheet = sections((out / "ucC2.rst").read_text())
    (row, _) = rows_of(only_table(sheet, "5. Leakage and area", 2))
    assert list(row.values()) == ["tt", "0.03", "0.0375", "0.08", "0.176"]


@pytest.mark.parametrize("figure, passes", [("40.5036", True), ("40.4964", True),
                                             ("40.5045", False), ("40.4955", False)])
def test_cell_figure_within_a_ten_thousandth_of_the_rest_mean(c2, figure, passes):
    tmp_path, data = c2
    path = c2_lib(tmp_path, "cell_leakage_power : 40.5;", f"cell_leakage_power : {figure};")
    done, _ = run(tmp_path, ["ucC2"], path, write_report(tmp_path, data))
    assert (done.returncode == 0) == passes, done.stderr
    if not passes:
        assert "is not the mean 40.5 of its two rest states" in done.stderr


def test_cell_without_rest_state_has_no_current_table(drawn):
    _, out, _ = drawn
    for name in sorted(set(DRAWN) - C_ELEMENTS):
        sheet = sections((out / f"{name}.rst").read_text())
        assert len(tables(sheet["5. Leakage and area"])) == 2
        assert "rest" not in " ".join(sheet["5. Leakage and area"])


def test_passing_run_is_signed_off(c2):
    tmp_path, data = c2
    data["verdict"] = "PASS"
    done, out = run(tmp_path, ["ucC2"], CASES / "datasheet_{corner}.lib", write_report(tmp_path, data))
    assert done.returncode == 0, done.stderr
    (run_row,) = rows_of(only_table(sections((out / "ucC2.rst").read_text()), "6. Sign-off"))
    assert run_row["Verdict"] == "PASS (signed off)"


C2_TT = (CASES / "datasheet_tt.lib").read_text()
ROWS = ('"L L : - : L, \\\n               H H : - : H, \\\n'
        '               L H : - : N, \\\n               H L : - : N"')


@pytest.mark.parametrize("old, new, message", [
    ("L H : - : N", "L H : - : H", "which the CDL function can hold"),
    ("L L : - : L", "L L : - : N", "which the CDL function never holds"),
    (ROWS, '"L L : - : L, H H : - : H, L H : - : N"', "gives no row"),
    (ROWS, ROWS[:-1] + ', H L : L : H"', "gives rows that disagree"),
    ("H L : - : N", "H L : L : H, H L : H : L", "where the CDL function gives"),
    ("H H : - : H", "R H : - : H", "only level rows are read"),
    ("H H : - : H", "H H : - : X", "only L, H and N are read"),
    ("H H : - : H", "H H - H", "cannot read the statetable row"),
    ('function : "IQ"', 'function : "A"', "which the CDL function can hold"),
    ('function : "IQ"', 'function : "!IQ"', "which the CDL function can hold"),
    ('function : "IQ"', 'function : "IQ + "', "cannot read the function"),
    ('function : "IQ"', 'function : "QQ"', "reads QQ"),
    ('    statetable ("A B", "IQ") {', '    statetable ("A C", "IQ") {', "not an input"),
])
def test_statetable_that_disagrees_fails(c2, old, new, message):
    tmp_path, data = c2
    assert old in C2_TT
    (tmp_path / "datasheet_tt.lib").write_text(C2_TT.replace(old, new, 1))
    (tmp_path / "datasheet_ss.lib").write_text((CASES / "datasheet_ss.lib").read_text())
    done, out = run(tmp_path, ["ucC2"], tmp_path / "datasheet_{corner}.lib", write_report(tmp_path, data))
    assert done.returncode == 2
    assert message in done.stderr
    assert not out.exists() or not any(out.iterdir())


def test_stored_state_without_statetable_fails(c2):
    tmp_path, data = c2
    text = re.sub(r"    statetable .*?\n    \}\n", "", C2_TT, count=1, flags=re.S)
    assert "statetable" not in text
    (tmp_path / "datasheet_tt.lib").write_text(text)
    (tmp_path / "datasheet_ss.lib").write_text((CASES / "datasheet_ss.lib").read_text())
    done, _ = run(tmp_path, ["ucC2"], tmp_path / "datasheet_{corner}.lib", write_report(tmp_path, data))
    assert done.returncode == 2
    assert "holds state but has no statetable" in done.stderr


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------

def c2_lib(tmp_path, old, new):
    assert old in C2_TT
    (tmp_path / "datasheet_tt.lib").write_text(C2_TT.replace(old, new, 1))
    (tmp_path / "datasheet_ss.lib").write_text((CASES / "datasheet_ss.lib").read_text())
    return tmp_path / "datasheet_{corner}.lib"


REST_HIGH = '    leakage_power () {\n      when : "A&B&Z";\n      value : 45;\n    }\n'


def mixed_groups():
    """The four leakage_power groups of the mixed states, which stand together in the tt case."""
    found = re.search(r'    leakage_power \(\) \{\n      when : "!A&B&!Z";.*?"A&!B&Z";\n.*?\n    \}\n', C2_TT, re.S)
    assert found and found.group(0).count("leakage_power") == 4
    return found.group(0)


def one_point(tmp_path):
    path = c2_lib(tmp_path, 'index_2 ("0.002, 0.01, 0.04");', 'index_2 ("0.002");')
    text = (tmp_path / "datasheet_tt.lib").read_text()
    (tmp_path / "datasheet_tt.lib").write_text(re.sub(r'"(0\.\d{4}), 0\.\d{4}, 0\.\d{4}"', r'"\1"', text))
    return path


BAD_LIBERTY = {
    "missing":        (lambda tmp_path: tmp_path / "absent_{corner}.lib", "absent_tt.lib is missing"),
    "no_cell":        (lambda tmp_path: c2_lib(tmp_path, "cell (ucC2)", "cell (ucC3)"),
                       "has no cell ucC2"),
    "garbled":        (lambda tmp_path: c2_lib(tmp_path, "  }\n}\n", "\n"),
                       "is not closed by the end of the file"),
    "no_capacitance": (lambda tmp_path: c2_lib(tmp_path, "capacitance : 0.0032;", ""),
                       "pin B has no capacitance"),
    "no_transition":  (lambda tmp_path: c2_lib(tmp_path, "fall_transition (delay_3x3)",
                                               "fall_power (delay_3x3)"),
                       "has only one of cell_fall and fall_transition"),
    "no_leakage":     (lambda tmp_path: c2_lib(tmp_path, "cell_leakage_power : 40.5;", ""),
                       "ucC2 has no cell_leakage_power"),
    "leakage_unit":   (lambda tmp_path: c2_lib(tmp_path, '"1pW"', '"1 watt"'), "leakage_power_unit"),
    "no_conditions":  (lambda tmp_path: c2_lib(tmp_path, "default_operating_conditions : tt;", ""),
                       "no operating_conditions group"),
    "extra_pin":      (lambda tmp_path: c2_lib(tmp_path, "    pin (Z) {",
                                               '    pin (C) {\n      direction : "input";\n'
                                               "      capacitance : 0.001;\n    }\n    pin (Z) {"),
                       "missing from the CDL ['C']"),
    "one_point":      (one_point, "no entry at position 1"),
    "no_rest_state":  (lambda tmp_path: c2_lib(tmp_path, REST_HIGH, ""),
                       "has no leakage_power group for its rest state at every input 1"),
    "no_state":       (lambda tmp_path: c2_lib(tmp_path, 'when : "A&B&Z";', 'when : "A&B&!Z";'),
                       "meets no state the cell can hold"),
    "overlap":        (lambda tmp_path: c2_lib(tmp_path, 'when : "A&!B&Z";', 'when : "A&!B";'),
                       "meets a state that another leakage_power group meets too"),
    "two_rest_states": (lambda tmp_path: c2_lib(tmp_path, 'when : "A&!B&Z";', 'when : "!A&!B";'),
                        "meets a state that another leakage_power group meets too"),
    "rest_and_mixed": (lambda tmp_path: c2_lib(tmp_path, 'when : "!A&!B&!Z";', 'when : "!A&!Z";'),
                       "meets a rest state and other states"),
    "no_mixed":       (lambda tmp_path: c2_lib(tmp_path, mixed_groups(), ""),
                       "has no leakage_power group of a mixed state"),
    "no_when":        (lambda tmp_path: c2_lib(tmp_path, 'when : "A&!B&Z";', ""),
                       "a leakage_power group of ucC2 has no when"),
    "strange_when":   (lambda tmp_path: c2_lib(tmp_path, 'when : "A&!B&Z";', 'when : "A&!B&Q";'),
                       "reads Q, which is neither an input nor an output"),
    "garbled_when":   (lambda tmp_path: c2_lib(tmp_path, 'when : "A&!B&Z";', 'when : "A&!B&";'),
                       "cannot read the function"),
    "garbled_value":  (lambda tmp_path: c2_lib(tmp_path, "value : 211.2;", "value : 211.2.5;"),
                       "leakage_power has no value that reads as a number"),
    "not_the_mean":   (lambda tmp_path: c2_lib(tmp_path, "cell_leakage_power : 40.5;", "cell_leakage_power : 40.6;"),
                       "cell_leakage_power 40.6 of ucC2 is not the mean 40.5 of its two rest states"),
}


@pytest.mark.parametrize("change", BAD_LIBERTY)
def test_bad_liberty_fails(c2, change):
    tmp_path, data = c2
    make, message = BAD_LIBERTY[change]
    done, out = run(tmp_path, ["ucC2"], make(tmp_path), write_report(tmp_path, data))
    assert done.returncode == 2
    assert message in done.stderr
    assert not out.exists() or not any(out.iterdir())


def test_two_points_are_enough(c2):
    tmp_path, data = c2
    text = C2_TT.replace('index_2 ("0.002, 0.01, 0.04");', 'index_2 ("0.002, 0.01");')
    text = re.sub(r'"(0\.\d{4}, 0\.\d{4}), 0\.\d{4}"', r'"\1"', text)
    (tmp_path / "datasheet_tt.lib").write_text(text)
    (tmp_path / "datasheet_ss.lib").write_text((CASES / "datasheet_ss.lib").read_text())
    done, out = run(tmp_path, ["ucC2"], tmp_path / "datasheet_{corner}.lib", write_report(tmp_path, data))
    assert done.returncode == 0, done.stderr
    timing = rows_of(only_table(sections((out / "ucC2.rst").read_text()), "4. Timing"))
    assert timing[0]["Delay (ps)"] == "211"


def test_cell_missing_from_liberty_fails(c2):
    tmp_path, data = c2
    for corner in CORNERS:
        text = (CASES / f"datasheet_{corner}.lib").read_text()
        assert "cell (ucC2)" in text
        (tmp_path / f"other_{corner}.lib").write_text(text.replace("cell (ucC2)", "cell (ucOTHER)"))
    done, out = run(tmp_path, ["ucC2"], tmp_path / "other_{corner}.lib", write_report(tmp_path, data))
    assert done.returncode == 2
    assert "has no cell ucC2" in done.stderr
    assert not out.exists() or not any(out.iterdir())


def drop(data, check, listed=False):
    del data["checks"][check]
    if listed:
        data["not_run"] = [check]
    return data


def rename_all(data):
    for body in data["checks"].values():
        for item in body["items"]:
            item["name"] = item["name"].replace("ucC2", "ucC3")
    return data


def set_item(data, key, value):
    data["checks"]["lvs"]["items"][1][key] = value
    return data


def set_check(data, check, key, value):
    if value is None:
        del data["checks"][check][key]
    else:
        data["checks"][check][key] = value
    return data


def unjudged(data):
    data["inputs"] = {key: value for key, value in data["inputs"].items() if not key.endswith(".gds")}
    return data


def changed(data, tmp_path):
    gds = tmp_path / "gds" / "ucC2.gds"
    gds.write_bytes(gds.read_bytes() + bytes(8))
    return data


BAD_REPORT = {
    "list":              (lambda data, tmp_path: [data], "garbled report: it is not an object"),
    "verdict":           (lambda data, tmp_path: data | {"verdict": "MAYBE"}, "verdict 'MAYBE'"),
    "item_status":       (lambda data, tmp_path: set_item(data, "status", 1), "an item of check lvs"),
    "item_text":         (lambda data, tmp_path: set_item(data, "text", None), "an item of check lvs"),
    "check_status":      (lambda data, tmp_path: set_check(data, "drc", "status", "fine"),
                          "check drc has no status"),
    "no_items":          (lambda data, tmp_path: set_check(data, "pex", "items", None),
                          "check pex has no list of items"),
    "no_check":          (lambda data, tmp_path: drop(data, "arcs"), "the report has no check arcs"),
    "not_run":           (lambda data, tmp_path: drop(data, "drc", listed=True),
                          "no check drc (listed as not run)"),
    "no_items_for_cell": (lambda data, tmp_path: rename_all(data), "names ucC2"),
    "hash":              (lambda data, tmp_path: data | {"inputs": {"gds/ucC2.gds": "0" * 63}},
                          "garbled report: inputs"),
    "not_judged":        (lambda data, tmp_path: unjudged(data), "the run did not judge layout ucC2.gds"),
    "changed":           (changed, "differs from the gds/ucC2.gds the run judged"),
}


@pytest.mark.parametrize("change", ["missing", "not_json", "truncated", *BAD_REPORT])
def test_bad_report_fails(c2, change):
    tmp_path, data = c2
    path = tmp_path / "report.json"
    if change == "missing":
        path, message = tmp_path / "absent.json", "sign-off report"
    elif change == "not_json":
        path.write_text("verdict: PASS\n")
        message = "cannot be read as JSON"
    elif change == "truncated":
        path.write_text(json.dumps(data)[:-20])
        message = "cannot be read as JSON"
    else:
        edit, message = BAD_REPORT[change]
        write_report(tmp_path, edit(data, tmp_path))
    done, out = run(tmp_path, ["ucC2"], CASES / "datasheet_{corner}.lib", path)
    assert done.returncode == 2
    assert message in done.stderr
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("change, message", [
    ("no_lef", "lef/ucC2.lef is missing"),
    ("lef_without_size", "has 0 SIZE lines"),
    ("lef_other_macro", "no MACRO ucC2"),
    ("no_gds", "gds/ucC2.gds is missing"),
    ("garbled_gds", "cannot be read as GDS"),
    ("other_top", "no cell ucC2"),
    ("no_cdl", "cells/ucC2.cdl is missing"),
    ("no_pdk", "PDK_ROOT is not set"),
])
def test_bad_views_fail(c2, change, message):
    tmp_path, data = c2
    cells = None
    env = None
    lef, gds = tmp_path / "lef" / "ucC2.lef", tmp_path / "gds" / "ucC2.gds"
    if change == "no_lef":
        lef.unlink()
    elif change == "lef_without_size":
        lef.write_text("MACRO ucC2\n  SIZE 2.400 5.040 ;\nEND ucC2\n")
    elif change == "lef_other_macro":
        lef.write_text("MACRO ucC3\n  SIZE 2.400 BY 5.040 ;\nEND ucC3\n")
    elif change == "no_gds":
        gds.unlink()
    elif change == "garbled_gds":
        gds.write_bytes(b"not a stream file\n" * 8)
    elif change == "other_top":
        layout = kdb.Layout()
        layout.create_cell("ucC3").shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
        layout.write(str(gds))
    elif change == "no_cdl":
        cells = tmp_path / "cells"
        cells.mkdir()
    elif change == "no_pdk":
        env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        env["PYTHONPATH"] = str(ROOT)
    files = [(kind, path) for kind, path in (("lef", lef), ("gds", gds)) if path.is_file()]
    data["inputs"].update({f"{kind}/{path.name}": sha(path) for kind, path in files})
    done, out = run(tmp_path, ["ucC2"], CASES / "datasheet_{corner}.lib", write_report(tmp_path, data),
                    cells=cells, env=env)
    assert done.returncode == 2
    assert message in done.stderr
    assert not out.exists() or not any(out.iterdir())


def test_no_cells_or_corners_fail(c2):
    tmp_path, data = c2
    done, _ = run(tmp_path, [], CASES / "datasheet_{corner}.lib", write_report(tmp_path, data))
    assert done.returncode == 2 and "no cells given" in done.stderr


@pytest.mark.parametrize("value, text", [
    (0.0604601, "0.06046"), (60.46, "60.46"), (1211.0, "1211"), (12345.6, "12350"),
    (9.6768, "9.677"), (0.0, "0"), (5.0, "5"),
])
def test_figure_format(value, text):
    assert datasheet.figure(value) == text


# ------------------------------------------------------------------------------
# committed datasheets
# ------------------------------------------------------------------------------

def drawn_with_logic():
    return sorted(path.stem for path in (ROOT / "cells").glob("*.py")
                  if "*.FUNCTION" in (ROOT / "cells" / f"{path.stem}.cdl").read_text())


def test_notes_become_the_last_section(c2):
    tmp_path, data = c2
    cells = tmp_path / "cells"
    cells.mkdir(exist_ok=True)
    (cells / "ucC2.cdl").write_text((ROOT / "cells" / "ucC2.cdl").read_text())
    (cells / "ucC2.notes.rst").write_text("The feedback inverter is weak.\n")
    done, out = run(tmp_path, ["ucC2"], CASES / "datasheet_{corner}.lib", write_report(tmp_path, data), cells=cells)
    assert done.returncode == 0, done.stderr
    text = (out / "ucC2.rst").read_text()
    assert text.rstrip().endswith("7. Notes\n========\n\nThe feedback inverter is weak.")
    assert f"{cells / 'ucC2.notes.rst'}" in text.splitlines()[0]


def test_empty_notes_fail(c2):
    tmp_path, data = c2
    cells = tmp_path / "cells"
    cells.mkdir(exist_ok=True)
    (cells / "ucC2.cdl").write_text((ROOT / "cells" / "ucC2.cdl").read_text())
    (cells / "ucC2.notes.rst").write_text("\n")
    done, _ = run(tmp_path, ["ucC2"], CASES / "datasheet_{corner}.lib", write_report(tmp_path, data), cells=cells)
    assert done.returncode != 0 and "is empty" in done.stderr


def test_every_drawn_cell_with_logic_has_a_sheet():
    assert drawn_with_logic() == sorted(DRAWN)
    assert sorted(path.name for path in SHEETS.iterdir()) == sorted(
        [f"{name}.rst" for name in DRAWN] + [f"{name}.png" for name in DRAWN])


@pytest.mark.parametrize("name", DRAWN)
def test_committed_sheet_matches_committed_views(name):
    libs = {corner: f"lib/ucslice_{corner}.lib" for corner in CORNERS}
    text = (SHEETS / f"{name}.rst").read_text()
    notes = ROOT / "cells" / f"{name}.notes.rst"
    shown_notes = f"cells/{name}.notes.rst, " if notes.is_file() else ""
    # a latch also names the settings that define its timing checks
    latches = tomllib.loads((ROOT / "tech" / "characterise.toml").read_text()).get("latch", {})
    settings = ", tech/characterise.toml" if name in latches else ""
    assert text.splitlines()[0].startswith(f".. Generated by ucslice.datasheet from cells/{name}.cdl, {shown_notes}"
                                           "lib/ucslice_tt.lib, lib/ucslice_ss.lib, "
                                           f"lef/{name}.lef, build/gds/{name}.gds{settings} and ")
    if notes.is_file():
        assert notes.read_text().strip() in text
    paths = {corner: ROOT / path for corner, path in libs.items()}
    sheet = check_sheet(text, name, paths, ROOT / "lef" / f"{name}.lef", shown=libs)
    check_function(sheet, ROOT / "cells" / f"{name}.cdl", paths)
    picture = SHEETS / f"{name}.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < LIMIT


# ------------------------------------------------------------------------------
# a latch with timing checks
# ------------------------------------------------------------------------------

HITLAT_LIBS = {corner: CASES / f"hitlat_views_{corner}.lib" for corner in CORNERS}


@pytest.fixture
def hitlat(tmp_path):
    """A box layout, a LEF and a report for ucHITLAT, whose layout is drawn elsewhere."""
    (tmp_path / "gds").mkdir()
    (tmp_path / "lef").mkdir()
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell("ucHITLAT").shapes(layout.layer(189, 0)).insert(kdb.DBox(0, 0, 1.92, 5.04))
    layout.write(str(tmp_path / "gds" / "ucHITLAT.gds"))
    (tmp_path / "lef" / "ucHITLAT.lef").write_text("MACRO ucHITLAT\n  SIZE 1.920 BY 5.040 ;\nEND ucHITLAT\n")
    files = [("cells", ROOT / "cells" / "ucHITLAT.cdl"), ("lef", tmp_path / "lef" / "ucHITLAT.lef"),
             ("gds", tmp_path / "gds" / "ucHITLAT.gds")]
    return tmp_path, write_report(tmp_path, report(["ucHITLAT"], files))


SS_REMOVAL = ('      timing () {\n        related_pin : "HIT";\n        timing_type : removal_falling;\n'
              '        fall_constraint (race_2x3) {\n          values ("1020, 1021, 1022", \\\n'
              '                  "1030, 1031, 1032");\n        }\n      }\n')


def hitlat_lib(tmp_path, corner, old, new):
    texts = {name: path.read_text() for name, path in HITLAT_LIBS.items()}
    assert texts[corner].count(old) == 1, old
    texts[corner] = texts[corner].replace(old, new)
    for name, text in texts.items():
        (tmp_path / f"edited_{name}.lib").write_text(text)
    return tmp_path / "edited_{corner}.lib"


def test_latch_sheet_gives_delays_and_timing_checks(hitlat):
    tmp_path, report_path = hitlat
    done, out = run(tmp_path, ["ucHITLAT"], CASES / "hitlat_views_{corner}.lib", report_path)
    assert done.returncode == 0, done.stderr
    text = (out / "ucHITLAT.rst").read_text()
    sheet = check_sheet(text, "ucHITLAT", HITLAT_LIBS, tmp_path / "lef" / "ucHITLAT.lef")
    rows = check_function(sheet, ROOT / "cells" / "ucHITLAT.cdl", HITLAT_LIBS)
    assert [(row["HIT"], row["RST"], row["Q"], row["Row"]) for row in rows] == [
        ("0", "0", "no change", "hold"), ("0", "1", "0", "reset"), ("1", "0", "1", "set"),
        ("1", "1", "0", "reset")]

    # the test libraries' entries at 80 ps, by hand
    delays, checks, definitions = (rows_of(table) for table in tables(sheet["4. Timing"]))
    assert [(row["From"], row["Edge"], row["Corner"], row["Delay (ps)"]) for row in delays] == [
        ("HIT", "rise", "tt", "161"), ("HIT", "rise", "ss", "1161"),
        ("RST", "rise", "tt", "361"), ("RST", "rise", "ss", "1361"),
        ("RST", "fall", "tt", "561"), ("RST", "fall", "ss", "1561")]
    assert [list(row.values()) for row in checks] == [
        ["pulse width", "HIT", "high pulse", "-", "-", "tt", "80", "62"],
        ["pulse width", "HIT", "high pulse", "-", "-", "ss", "80", "1062"],
        ["pulse width", "RST", "high pulse", "-", "-", "tt", "80", "72"],
        ["pulse width", "RST", "high pulse", "-", "-", "ss", "80", "1072"],
        ["recovery", "RST", "falling", "HIT", "falling", "tt", "80", "100"],
        ["recovery", "RST", "falling", "HIT", "falling", "ss", "80", "1082"],
        ["removal", "RST", "falling", "HIT", "falling", "tt", "80", "40"],
        ["removal", "RST", "falling", "HIT", "falling", "ss", "80", "1022"]]
    limits = tomllib.loads((ROOT / "tech" / "characterise.toml").read_text())["constraints"]
    pushout, moved = f"{limits['pushout_pct']:g}", f"{limits['moved_pct']:g}"
    assert [(row["Check"], row["Pin"], row["Definition"]) for row in definitions] == [
        ("pulse width", "HIT", f"{limits['pulse_guard']:g} times the least high pulse after which Q ends at 1 with its delay pushed out "
                               f"by at most {pushout} % over a long pulse"),
        ("pulse width", "RST", f"{limits['pulse_guard']:g} times the least high pulse after which Q ends at 0 with its delay pushed out "
                               f"by at most {pushout} % over a long pulse"),
        ("recovery", "RST", f"least time from RST falling to HIT falling after which Q ends at 1 "
                            f"with its delay pushed out by at most {pushout} % over a long gap"),
        ("removal", "RST", f"least time from HIT falling to RST falling after which Q ends at 0 "
                           f"having moved by at most {moved} % of the supply more than with a long gap")]
    assert "limits of ``tech/characterise.toml``" in " ".join(sheet["4. Timing"])
    assert text.splitlines()[0].endswith(f"gds/ucHITLAT.gds, tech/characterise.toml and {report_path}; do not edit.")


@pytest.mark.parametrize("change, message", [
    ("missing", "settings absent.toml are missing"),
    ("no_constraints", "settings have no constraints table, which a latch needs"),
    ("pushout", "constraints.pushout_pct is 0, not a percentage above 0"),
])
def test_latch_sheet_without_its_settings_fails(hitlat, change, message):
    tmp_path, report_path = hitlat
    text = (ROOT / "tech" / "characterise.toml").read_text()
    settings = tmp_path / "settings.toml"
    if change == "missing":
        settings = Path("absent.toml")
    elif change == "no_constraints":
        settings.write_text(re.sub(r"\[constraints\].*?(?=\n\[|\Z)", "", text, flags=re.S))
    else:
        settings.write_text(re.sub(r"pushout_pct *= *[0-9.]+", "pushout_pct = 0", text))
    done, out = run(tmp_path, ["ucHITLAT"], CASES / "hitlat_views_{corner}.lib", report_path, settings=settings)
    assert done.returncode == 2
    assert message in done.stderr
    assert not out.exists() or not any(out.iterdir())


def test_latch_figure_between_slews_is_marked(hitlat):
    tmp_path, report_path = hitlat
    # 80 ps halfway from 50 to 110 ps: 1061 + 0.5 x 1
    lib = hitlat_lib(tmp_path, "ss", 'index_1 ("20, 50, 80, 250");', 'index_1 ("20, 50, 110, 250");')
    done, out = run(tmp_path, ["ucHITLAT"], lib, report_path)
    assert done.returncode == 0, done.stderr
    (_, checks, _) = (rows_of(table) for table in tables(sections((out / "ucHITLAT.rst").read_text())["4. Timing"]))
    assert [row["Value (ps)"] for row in checks if row["Corner"] == "ss"][:2] == ["1062 *", "1072 *"]
    assert [row["Value (ps)"] for row in checks if row["Corner"] == "tt"][:2] == ["62", "72"]


@pytest.mark.parametrize("corner, old, new, message", [
    ("tt", "timing_type : recovery_falling;", "timing_type : recovery_rising;",
     "has a recovery_rising group on RST related to HIT, which its function does not ask for"),
    ("ss", SS_REMOVAL, "", "has no removal_falling group on RST related to HIT"),
    ("ss", 'index_1 ("20, 50, 80, 250");', 'index_1 ("90, 100, 110, 250");',
     "constrained_pin_transition of table pulse_4 does not span 0.08 ns"),
    ("tt", "rise_constraint (pulse_4) {\n          values (\"0.0700",
     "fall_constraint (pulse_4) {\n          values (\"0.0700",
     "has fall_constraint, and its function asks for rise_constraint alone"),
])
def test_latch_liberty_without_its_checks_fails(hitlat, corner, old, new, message):
    tmp_path, report_path = hitlat
    done, out = run(tmp_path, ["ucHITLAT"], hitlat_lib(tmp_path, corner, old, new), report_path)
    assert done.returncode == 2
    assert message in done.stderr
    assert not out.exists() or not any(out.iterdir())


def test_timing_check_on_a_cell_without_state_fails(c2):
    tmp_path, data = c2
    group = ('      timing () {\n        related_pin : "A";\n        timing_type : min_pulse_width;\n'
             '        rise_constraint (scalar) {\n          values ("0.05");\n        }\n      }\n')
    path = c2_lib(tmp_path, '      capacitance : 0.0031;\n', '      capacitance : 0.0031;\n' + group)
    done, _ = run(tmp_path, ["ucC2"], path, write_report(tmp_path, data))
    assert done.returncode == 2
    assert "has a min_pulse_width group on A related to A, which its function does not ask for" in done.stderr
