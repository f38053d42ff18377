# ==============================================================================
# test_kept.py : netlist instances against a routed block's DEF
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests/cases"
NETLIST = CASES / "kept_block.v"
DEF     = CASES / "kept_block.def"
TIES    = ["--tie", "ucTIEHI", "Y", "--tie", "ucTIELO", "Y"]

spec = importlib.util.spec_from_file_location("kept", ROOT / "block/kept.py")
kept = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kept)


def check(capsys, netlist=NETLIST, def_path=DEF, ties=TIES):
    status = kept.main(["--netlist", str(netlist), "--def", str(def_path), *ties])
    return status, capsys.readouterr().out.splitlines()


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# netlist and DEF that agree
# ------------------------------------------------------------------------------

def test_agreeing_block_passes_with_its_count(capsys):
    # from the case: u_reg0, u_reg1, u_or, u_done and u_hi under their own names, u_lo
    # replaced by two ties, and 6 port buffers, a tap and two fillers added
    status, lines = check(capsys)
    assert status == 0
    assert lines == [
        "kept: tie u_lo (ucTIELO) was replaced by the flow's kept_block, kept_block_1",
        "kept: PASS, 6 instances of kept_block compared: 5 kept, 1 ties replaced, "
        "11 added (6 ucBUF_X2, 2 ucFILL, 1 ucTAP, 2 ucTIELO)",
    ]


def test_command_line_exit_status():
    def run(def_path):
        return subprocess.run([sys.executable, "block/kept.py", "--netlist", str(NETLIST),
                               "--def", str(def_path), *TIES], cwd=ROOT, capture_output=True,
                              text=True, timeout=60)
    passed, failed = run(DEF), run(CASES / "kept_swapped.def")
    assert passed.returncode == 0 and "kept: PASS" in passed.stdout
    assert failed.returncode == 1 and "kept: FAIL" in failed.stdout


# ------------------------------------------------------------------------------
# lost and changed instances
# ------------------------------------------------------------------------------

def test_instance_of_another_cell_is_named(capsys):
    status, lines = check(capsys, def_path=CASES / "kept_swapped.def")
    assert status == 1
    assert lines[0] == ("kept: u_done is a ucEMC8_SA in the netlist and a ucEMC8_CC in the DEF "
                        "(line 24)")
    assert lines[-1].startswith("kept: FAIL with 1 problem, 6 instances of kept_block compared: "
                                "4 kept")


def test_swap_in_the_other_direction_is_named(capsys, tmp_path):
    netlist = edited(tmp_path, NETLIST, "ucEMC8_SA u_done", "ucEMC8_CC u_done")
    status, lines = check(capsys, netlist=netlist)
    assert status == 1
    assert lines[0] == ("kept: u_done is a ucEMC8_CC in the netlist and a ucEMC8_SA in the DEF "
                        "(line 24)")


def test_missing_instance_is_named(capsys):
    status, lines = check(capsys, def_path=CASES / "kept_missing.def")
    assert status == 1
    assert lines[0] == "kept: u_reg1 (ucC2) is missing from the DEF"
    assert "4 kept" in lines[-1]


def test_unplaced_instance_fails(capsys, tmp_path):
    def_path = edited(tmp_path, DEF, "u_or ucTH12 + PLACED ( 17760 10080 ) FS",
                      "u_or ucTH12 + UNPLACED")
    status, lines = check(capsys, def_path=def_path)
    assert status == 1
    assert lines[0].startswith("kept: u_or (ucTH12) is not placed in the DEF")


def test_def_of_another_design_fails(capsys, tmp_path):
    def_path = edited(tmp_path, DEF, "DESIGN kept_block ;", "DESIGN core_stage ;")
    status, lines = check(capsys, def_path=def_path)
    assert status == 1
    assert lines[0] == "kept: the DEF is of design core_stage, the netlist of kept_block"


# ------------------------------------------------------------------------------
# ties the flow replaces
# ------------------------------------------------------------------------------

def test_replaced_tie_without_tie_option_fails(capsys):
    status, lines = check(capsys, ties=[])
    assert status == 1
    assert lines[0] == "kept: u_lo (ucTIELO) is missing from the DEF"


def test_replaced_tie_with_one_load_left_undriven_fails(capsys, tmp_path):
    # one of the two loads of u_lo is driven by an added tie, the other by nothing
    def_path = edited(tmp_path, DEF, "- net8 ( kept_block_1 Y ) ( u_or B )",
                      "- net8 ( u_or B )")
    status, lines = check(capsys, def_path=def_path)
    assert status == 1
    assert lines[0] == ("kept: u_lo (ucTIELO) is missing from the DEF, and load u_or B is not "
                        "driven by an added ucTIELO")


def test_replaced_tie_by_a_tie_of_the_other_level_fails(capsys, tmp_path):
    def_path = edited(tmp_path, DEF, "- kept_block_1 ucTIELO", "- kept_block_1 ucTIEHI")
    status, lines = check(capsys, def_path=def_path)
    assert status == 1
    assert "load u_or B is not driven by an added ucTIELO" in lines[0]


def test_netlist_instance_cannot_stand_for_a_tie(capsys, tmp_path):
    # u_hi keeps its name, so it is no addition that could replace u_lo
    netlist = edited(tmp_path, NETLIST, "ucTIEHI   u_hi   (.Y(hi));", "ucTIELO   u_hi   (.Y(hi));")
    def_path = edited(tmp_path, DEF, "- net7 ( PIN lo ) ( kept_block Y )",
                      "- net7 ( PIN lo ) ( u_hi Y )")
    def_path = edited(tmp_path, def_path, "- hi ( PIN hi ) ( u_hi Y )",
                      "- hi ( PIN hi ) ( kept_block Y )")
    def_path = edited(tmp_path, def_path, "- u_hi ucTIEHI", "- u_hi ucTIELO")
    status, lines = check(capsys, netlist=netlist, def_path=def_path)
    assert status == 1
    assert "load PIN lo is not driven by an added ucTIELO" in lines[0]


# ------------------------------------------------------------------------------
# inputs that cannot be read
# ------------------------------------------------------------------------------

def test_garbled_component_fails(capsys):
    status, lines = check(capsys, def_path=CASES / "kept_garbled.def")
    assert status == 1
    assert lines == [f"kept: {CASES / 'kept_garbled.def'} line 26: cannot parse component "
                     "'- u_or ucTH12 + PLACED ( 17760 10080 FS ;'",
                     "kept: FAIL, nothing compared"]


@pytest.mark.parametrize("old, new, message", [
    ("    - TAP_0 ucTAP + SOURCE DIST", "    TAP_0 ucTAP + SOURCE DIST", "cannot parse"),
    ("+ SOURCE DIST + PLACED ( 5760 5040 ) N ;", "+ SOURCE DIST + HALO 1 2 3 4 ;", "cannot parse"),
    ("( input3 X ) ( u_reg1 B )", "( input3 X ) ( u_reg1 B", "cannot parse net"),
    ("COMPONENTS 16 ;", "COMPONENTS 17 ;", "COMPONENTS announces 17 and holds 16"),
    ("COMPONENTS 16 ;", "COMPONENTS 15 ;", "COMPONENTS announces 15 and holds 16"),
    ("NETS 16 ;", "NETS 15 ;", "NETS announces 15 and holds 16"),
    ("( 24960 10080 ) FS ;", "( 24960 10080 ) FS", "line 28: statement not ended by ';'"),
    ("( u_reg0 A ) + USE SIGNAL ;", "( u_reg0 A ) + USE SIGNAL", "statement not ended by ';'"),
    ("END DESIGN", "", "no END DESIGN"),
    ("END COMPONENTS", "", "cannot parse 'PINS 9 ;'"),
    ("DESIGN kept_block ;", "", "no DESIGN line"),
    ("- FILLER_0_1 ucFILL", "- FILLER_0_0 ucFILL", "COMPONENTS names FILLER_0_0 more than once"),
])
def test_broken_def_fails(capsys, tmp_path, old, new, message):
    status, lines = check(capsys, def_path=edited(tmp_path, DEF, old, new))
    assert status == 1
    assert message in lines[0]
    assert lines[-1] == "kept: FAIL, nothing compared"


def test_def_cut_short_in_components_fails(capsys, tmp_path):
    text = DEF.read_text()
    def_path = tmp_path / "short.def"
    def_path.write_text(text[:text.index("    - kept_block ucTIELO")])
    status, lines = check(capsys, def_path=def_path)
    assert status == 1
    assert lines[0] == f"kept: {def_path}: section COMPONENTS has no END COMPONENTS"


def test_empty_components_fails(capsys, tmp_path):
    text = DEF.read_text()
    start, end = text.index("COMPONENTS 16 ;"), text.index("END COMPONENTS")
    def_path = tmp_path / "empty.def"
    def_path.write_text(text[:start] + "COMPONENTS 0 ;\n" + text[end:])
    status, lines = check(capsys, def_path=def_path)
    assert status == 1
    assert lines[0] == f"kept: {def_path}: COMPONENTS is empty"


@pytest.mark.parametrize("old, new, message", [
    ("  ucTH12    u_or   (.A(q[0]), .B(lo), .Z(any));\n", "  assign any = q[0];\n",
     "cannot parse 'assign any = q[0];'"),
    ("  wire any;\n", "  wire any;\n  reg held;\n", "'reg' is not read"),
    ("(.A(q[0]), .B(lo), .Z(any))", "(q[0], lo, any)", "expected a named connection"),
    ("(.A(q[0]), .B(lo), .Z(any))", "(.A(q[0]), .B(1'b0), .Z(any))", "cannot parse"),
    ("`timescale 1ns / 1ps", "`define LOW 1", "directive `define is not read"),
    ("endmodule", "", "expected a name, found the end of the file"),
    ("(a, req, q,", "(a, req, q,,", "expected a name, found ','"),
    ("u_reg1 (.A(a[1])", "u_reg0 (.A(a[1])", "instance u_reg0 is named twice"),
])
def test_broken_netlist_fails(capsys, tmp_path, old, new, message):
    status, lines = check(capsys, netlist=edited(tmp_path, NETLIST, old, new))
    assert status == 1
    assert message in lines[0]
    assert lines[-1] == "kept: FAIL, nothing compared"


def test_netlist_without_instances_fails(capsys, tmp_path):
    netlist = tmp_path / "empty.v"
    netlist.write_text("module kept_block (a);\n  input a;\nendmodule\n")
    status, lines = check(capsys, netlist=netlist)
    assert status == 1
    assert lines[0] == f"kept: {netlist}: module kept_block has no instance"


@pytest.mark.parametrize("which", ["netlist", "def"])
def test_missing_file_fails(capsys, tmp_path, which):
    missing = tmp_path / "missing"
    if which == "netlist":
        status, lines = check(capsys, netlist=missing)
    else:
        status, lines = check(capsys, def_path=missing)
    assert status == 1
    assert lines[0].startswith(f"kept: cannot read {missing}")
    assert lines[-1] == "kept: FAIL, nothing compared"


# ------------------------------------------------------------------------------
# the blocks' netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("netlist, module, instances", [
    ("block/core/core_stage.v", "core_stage", 29),
    ("block/library/library_block.v", "library_block", 193),
])
def test_block_netlists_are_read(netlist, module, instances):
    # the counts of the netlists' tables in the block documents
    read = kept.read_netlist(ROOT / netlist)
    assert read.module == module
    assert len(read.instances) == instances
