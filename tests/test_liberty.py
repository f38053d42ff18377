# ==============================================================================
# test_liberty.py : Liberty reader
# ==============================================================================

import re

import pytest

from ucslice import liberty, rules

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

LIBRARY = """\
/* small library with a 2 by 3 table */
library (small) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2, 3");
  }
  cell (ucONE) {
    pin (A, B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A B";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          values ("11, 12, 13", \\
                  "21, 22, 23");
        }
      }
    }
  }
}
"""


def write(tmp_path, text):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def floats(text):
    return [float(entry) for entry in text.split(",")]


def test_kit_inverter_cell_rise():
    path = rules.pdk_root() / KIT_LIB
    text = path.read_text()
    start = text.index("cell (sg13g2_inv_1)")
    block = text[start:text.index("cell (", start + 1)]
    stated = re.search(r"cell_rise \(\w+\) \{(.*?)\}", block, re.S).group(1)
    index_1 = floats(re.search(r'index_1 \("([^"]*)"\)', stated).group(1))
    index_2 = floats(re.search(r'index_2 \("([^"]*)"\)', stated).group(1))
    rows = [floats(row) for row in re.findall(r'"([^"]*)"', stated.split("values")[1])]

    library = liberty.read(path)
    assert liberty.time_unit(library) == 1.0
    assert liberty.capacitive_load_unit(library) == 1.0
    pins = liberty.pins(liberty.cell(library, "sg13g2_inv_1"))
    (arc,) = liberty.timing(pins["Y"])
    assert arc.related_pins == ["A"]
    assert arc.timing_sense == "negative_unate"
    table = arc.tables["cell_rise"]
    assert table.indices == [index_1, index_2]
    assert table.values == rows
    assert table.values[1][1] == rows[1][1]
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def test_small_library(tmp_path):
    library = liberty.read(write(tmp_path, LIBRARY))
    assert liberty.time_unit(library) == 0.001
    assert liberty.capacitive_load_unit(library) == 0.001
    assert library.complex["voltage_map"] == [(5, ["VDD", 1.2]), (6, ["VSS", 0])]
    pins = liberty.pins(liberty.cell(library, "ucONE"))
    assert sorted(pins) == ["A", "B", "Y"]
    (arc,) = liberty.timing(pins["Y"])
    assert arc.related_pins == ["A", "B"]
    table = arc.tables["cell_rise"]
    assert table.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert table.indices == [[10.0, 20.0], [1.0, 2.0, 3.0]]
    assert table.values[0][2] == 13.0
    assert table.values[1][0] == 21.0


@pytest.mark.parametrize("old, new, line, message", [
    ("  }\n}\n", "  }\n", 2, "group library is not closed"),
    ("    pin (Y) {", "    }\n    pin (Y) {", 30, "'}' closes no group"),
    ("direction : output;", "direction output;", 18, "cannot read the statement direction"),
    ("direction : output;", "direction : output", 19, "expected ';'"),
    ('"21, 22, 23"', '"21, 22"', 23, "indices ask for 2 rows of 3"),
    ('"21, 22, 23"', '"21, 22, x"', 23, "cannot read '21, 22, x'"),
    ("cell_rise (delay_2x3)", "cell_rise (delay_3x3)", 22, "template delay_3x3"),
    ("/* small", "/ * small", 1, "cannot read"),
    ("*/\nlibrary", "\nlibrary", 1, "comment is not closed"),
    ('"1ps"', '"1ps', 3, "string is not closed"),
])
def test_garbled_library_fails(tmp_path, old, new, line, message):
    assert old in LIBRARY
    path = write(tmp_path, LIBRARY.replace(old, new, 1))
    with pytest.raises(liberty.LibertyError, match=re.escape(message)) as caught:
        liberty.read(path)
    assert str(caught.value).startswith(f"{path}:{line}:")


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read(tmp_path / "none.lib")


def test_missing_cell_and_unit_fail(tmp_path):
    library = liberty.read(write(tmp_path, LIBRARY.replace('"1ps"', '"1 parsec"')))
    with pytest.raises(liberty.LibertyError, match="no cell ucTWO"):
        liberty.cell(library, "ucTWO")
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        liberty.time_unit(library)
