# ==============================================================================
# test_devcount.py : device count after merging parallel fingers
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ucslice import devcount, mismatch

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# two parallel fingers of the nMOS (drain and source swapped) and a series pMOS pair
HAND = """.subckt ucHAND A B Z VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.37u l=0.13u
X1 VSS A Z VSS sg13_lv_nmos w=0.37u l=0.13u
X2 Z B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X3 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def schematic_devices(cell):
    """The M lines of the cell's CDL, split into words."""
    lines = (ROOT / f"cells/{cell}.cdl").read_text().splitlines()
    return [line.split() for line in lines if line[:1] in ("M", "m")]


def parallel_free(devices):
    keys = {(words[5], words[2], frozenset((words[1], words[3])),
             next(word for word in words if word.startswith("l="))) for words in devices}
    return len(keys) == len(devices)


def instances(path):
    return sum(1 for line in path.read_text().splitlines() if line[:1] in ("X", "x"))


def run(*argv, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    environment["PYTHONPATH"] = str(ROOT)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "ucslice.devcount", *argv], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# netlists in extracted form against the schematics
# ------------------------------------------------------------------------------

# The cases are written in the form signoff extract writes. The extracted cells
# themselves are counted by the sign-off rows th44_devices and emc8cc_devices,
# since make test runs before any layout is built.
CASE_FILES = sorted(CASES.glob("devcount_*.spice"))


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.name)
def test_cases_say_they_were_written_for_the_tests(path):
    first = path.read_text().splitlines()[0]
    assert first.startswith("* ") and "written for the tests" in first


def test_every_case_file_is_listed():
    assert [path.name for path in CASE_FILES] == [
        "devcount_ucBUF_X2.spice", "devcount_ucC2.spice", "devcount_ucTH44.spice"]


@pytest.mark.parametrize("cell, expected", [("ucC2", 8), ("ucTH44", 12)])
def test_extracted_count_equals_the_schematic(cell, expected):
    devices = schematic_devices(cell)
    assert parallel_free(devices)
    assert len(devices) == expected
    assert devcount.count(CASES / f"devcount_{cell}.spice", cell) == expected


def test_buffer_fingers_merge():
    devices = schematic_devices("ucBUF_X2")
    assert len(devices) == 6
    assert not parallel_free(devices)
    extracted = CASES / "devcount_ucBUF_X2.spice"
    assert instances(extracted) == 6
    assert devcount.count(extracted, "ucBUF_X2") == 4
    assert devcount.count(ROOT / "cells/ucBUF_X2.cdl", "ucBUF_X2") == 4


def test_hand_written_fingers_and_series_pair(tmp_path):
    assert devcount.count(write(tmp_path, HAND), "ucHAND") == 3


# ------------------------------------------------------------------------------
# merging rule at its limits
# ------------------------------------------------------------------------------

PAIR = ".subckt c A B Z Y VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n{second}\n.ends\n"


@pytest.mark.parametrize("second, expected", [
    ("X1 Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u", 1),
    ("X1 Z A VSS VSS sg13_lv_nmos w=0.9u l=0.13u", 1),
    ("X1 Z A VSS VSS sg13_lv_nmos w=0.5u l=0.1300004u", 1),
    ("X1 Z A VSS VSS sg13_lv_nmos w=0.5u l=0.130001u", 2),
    ("X1 Z A VSS VSS sg13_lv_nmos w=0.5u l=0.12u", 2),
    ("X1 Z B VSS VSS sg13_lv_nmos w=0.5u l=0.13u", 2),
    ("X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u", 2),
    ("X1 Z A VDD VSS sg13_lv_nmos w=0.5u l=0.13u", 2),
    ("X1 Z A VSS VDD sg13_lv_pmos w=0.5u l=0.13u", 2),
])
def test_pair_merges_only_with_same_model_gate_length_and_ends(tmp_path, second, expected):
    assert devcount.count(write(tmp_path, PAIR.format(second=second)), "c") == expected


@pytest.mark.parametrize("text", [
    ".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2\n.ends\n",
    ".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2\n.ends\n",
    ".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.37u l=0.13u\n"
    "X1 Z__1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u\nR0 Z Z__1 10\n.ends\n",
])
def test_multiplier_gate_fingers_and_wire_pieces_count_once(tmp_path, text):
    assert devcount.count(write(tmp_path, text), "c") == 1


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def test_command_reads_signoff_netlist():
    result = run("--cell", "ucTH44", netlist=CASES / "devcount_ucTH44.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "devices = 12\n"


def test_command_netlist_option_wins(tmp_path):
    result = run("--cell", "ucBUF_X2", "--netlist", str(CASES / "devcount_ucBUF_X2.spice"),
                 netlist=tmp_path / "none.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "devices = 4\n"


def test_command_without_netlist_fails():
    result = run("--cell", "ucTH44")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_NETLIST" in result.stderr


# ------------------------------------------------------------------------------
# netlists that cannot be counted
# ------------------------------------------------------------------------------

GARBLED = [
    (".subckt ucTH44 A Z VDD VSS\nX0 Z A VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", "cannot read"),
    (".subckt ucTH44 A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "not closed"),
    (".subckt ucTH44 A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=1u l=0.13x\n.ends\n", "cannot read the value"),
    (".subckt ucTH44 A Z VDD VSS\nQ0 Z A VSS npn\n.ends\n", "cannot read"),
    (".subckt ucTH44 A Z VDD VSS\nCw0 Z VSS 1f\n.ends\n", "holds no transistor"),
]


@pytest.mark.parametrize("text, message", GARBLED)
def test_garbled_netlist_raises(tmp_path, text, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        devcount.count(write(tmp_path, text), "ucTH44")


@pytest.mark.parametrize("text, message", GARBLED)
def test_garbled_netlist_exits_non_zero(tmp_path, text, message):
    result = run("--cell", "ucTH44", netlist=write(tmp_path, text))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe\x00garbage\x81")
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        devcount.count(path, "ucTH44")
    result = run("--cell", "ucTH44", "--netlist", str(path))
    assert result.returncode != 0 and result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="missing"):
        devcount.count(tmp_path / "none.spice", "ucTH44")
    result = run("--cell", "ucTH44", netlist=tmp_path / "none.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


def test_netlist_without_the_cell_fails():
    path = CASES / "devcount_ucC2.spice"
    with pytest.raises(mismatch.MismatchError, match="no .subckt ucTH44"):
        devcount.count(path, "ucTH44")
    result = run("--cell", "ucTH44", "--netlist", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no .subckt ucTH44" in result.stderr
