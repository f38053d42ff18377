# ==============================================================================
# test_sweep.py : ucEMC8_CC width sweep, parsing and selection
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("emc8cc_sweep", ROOT / "benches/emc8cc_sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

LOST = sweep.LOST
CDL = ROOT / "cells/ucEMC8_CC.cdl"


def rows(*pairs):
    return [(width, {"set": 0.5, "reset": reset}) for width, reset in pairs]


def fake_results(write=LOST, chosen=0.6):
    """A full set of results: the write sweep loses at 0.22 um and below unless `write` says otherwise."""
    results = {}
    for run in sweep.runs():
        if run.sweep == "chosen":
            results[run] = {"set": 0.5, "reset": chosen}
        elif run.sweep == "feedback":
            results[run] = {"set": LOST if run.width > 0.55 else 0.5, "reset": 0.5}
        else:
            results[run] = {"set": 0.5, "reset": write if run.width <= 0.22 else 0.6}
    return results


# ------------------------------------------------------------------------------
# selection
# ------------------------------------------------------------------------------

def test_widest_lost_descending():
    assert sweep.widest_lost(rows((0.30, 1.1), (0.25, 6.0), (0.22, LOST), (0.20, LOST)), "reset") == 0.22


def test_widest_lost_ascending():
    assert sweep.widest_lost(rows((0.20, LOST), (0.22, LOST), (0.25, 6.0), (0.30, 1.1)), "reset") == 0.22


def test_widest_lost_none_lost():
    assert sweep.widest_lost(rows((0.30, 1.1), (0.25, 6.0)), "reset") is None


def test_bounds_losing_narrow_both_orders():
    table = rows((0.25, 6.0), (0.15, LOST), (0.74, 0.6), (0.22, LOST))
    assert sweep.bounds(table, "reset") == (0.22, 0.15, 0.74, 0.25)
    assert sweep.bounds(table[::-1], "reset") == (0.22, 0.15, 0.74, 0.25)


def test_bounds_losing_wide_both_orders():
    table = rows((0.55, 1.4), (0.74, LOST), (0.30, 0.4), (0.60, LOST))
    assert sweep.bounds(table, "reset") == (0.74, 0.60, 0.55, 0.30)
    assert sweep.bounds(table[::-1], "reset") == (0.74, 0.60, 0.55, 0.30)


def test_bounds_interleaved_fails():
    with pytest.raises(sweep.SweepError, match="interleave"):
        sweep.bounds(rows((0.30, LOST), (0.25, 6.0), (0.22, LOST)), "reset")


# ------------------------------------------------------------------------------
# contest output
# ------------------------------------------------------------------------------

def test_outcome_won_and_lost():
    stderr = "contest: ucEMC8_CC reset contest lost: Z never crossed half supply in 20 ns and ends at 1.08 V\n"
    assert sweep.outcome(0, "set_ns = 0.56461\n", stderr, "run") == {"set": 0.56461, "reset": LOST}


def test_outcome_failed_run_raises():
    with pytest.raises(sweep.SweepError, match="exited with 1"):
        sweep.outcome(1, "set_ns = 0.56461\n", "contest: reset: ngspice exited with 1\n", "run")


@pytest.mark.parametrize("stdout, stderr, message", [
    ("set_ns = 0.5\n", "", "no result for the reset"),
    ("", "", "no result for the set and reset"),
    ("set_ns = 0.5\nreset_ns = abc\n", "", "unexpected line"),
    ("set_ns = 0.5\nreset_ns = 0.6\n", "Traceback (most recent call last):\n", "unexpected line"),
    ("set_ns = 0.5\nset_ns = 0.5\nreset_ns = 0.6\n", "", "reported twice"),
    ("set_ns = 0.5\n", "contest: ucEMC8_CC set contest lost: never crossed\n", "reported twice"),
    ("set_ns = 0\nreset_ns = 0.6\n", "", "not a positive time"),
])
def test_outcome_garbled_raises(stdout, stderr, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.outcome(0, stdout, stderr, "run")


# ------------------------------------------------------------------------------
# CDL copies
# ------------------------------------------------------------------------------

def test_resize_changes_one_device():
    text = sweep.resize(CDL.read_text(), "MWN", 0.22)
    changed = [line for line in text.splitlines() if "w=0.22u" in line]
    assert len(changed) == 1 and changed[0].startswith("MWN ")
    assert text.count("w=0.40u l=0.13u") == CDL.read_text().count("w=0.40u l=0.13u")


def test_resize_missing_device_fails():
    text = "\n".join(line for line in CDL.read_text().splitlines() if not line.startswith("MNF "))
    with pytest.raises(sweep.SweepError, match="MNF is on 0 lines"):
        sweep.resize(text, "MNF", 0.40)


def test_resize_device_without_width_fails():
    text = CDL.read_text().replace("MWN Z Y VSS VSS sg13_lv_nmos w=0.74u", "MWN Z Y VSS VSS sg13_lv_nmos")
    with pytest.raises(sweep.SweepError, match="0 widths"):
        sweep.resize(text, "MWN", 0.22)


# ------------------------------------------------------------------------------
# findings
# ------------------------------------------------------------------------------

def test_report_names_losing_write_width():
    lines, problems = sweep.report(fake_results())
    assert problems == []
    assert "  widest MWN that loses the reset:    0.22 um" in lines


def test_report_no_losing_write_width_is_a_problem():
    _, problems = sweep.report(fake_results(write=9.0))
    assert any("no MWN width loses" in problem for problem in problems)


def test_report_lost_committed_contest_is_a_problem():
    _, problems = sweep.report(fake_results(chosen=LOST))
    assert any("committed sizes lose the reset contest at ss and -40 C" in problem for problem in problems)


# ------------------------------------------------------------------------------
# script
# ------------------------------------------------------------------------------

def test_missing_cdl_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "execute", lambda *args: pytest.fail("a run started"))
    assert sweep.main(["--cdl", str(tmp_path / "none.cdl"), "--out", str(tmp_path / "out")]) == 1
    assert "none.cdl is missing" in capsys.readouterr().err


def test_cdl_without_swept_device_fails(tmp_path, monkeypatch, capsys):
    source = tmp_path / "ucEMC8_CC.cdl"
    source.write_text("\n".join(line for line in CDL.read_text().splitlines() if not line.startswith("MWN ")))
    monkeypatch.setattr(sweep, "execute", lambda *args: pytest.fail("a run started"))
    assert sweep.main(["--cdl", str(source), "--out", str(tmp_path / "out")]) == 1
    assert "MWN is on 0 lines" in capsys.readouterr().err


def test_failed_run_stops_script(tmp_path, monkeypatch, capsys):
    started = []

    def execute(run, source, out):
        started.append(run)
        raise sweep.SweepError(f"{run.name}: contest exited with 1: ngspice is not installed")

    monkeypatch.setattr(sweep, "execute", execute)
    assert sweep.main(["--out", str(tmp_path), "--workers", "1"]) == 1
    captured = capsys.readouterr()
    assert len(started) == 1
    assert "contest exited with 1" in captured.err
    assert "committed sizes" not in captured.out


def test_failed_contest_process_stops_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert sweep.main(["--out", str(tmp_path / "out"), "--workers", "2"]) == 1
    assert "contest exited with 1" in capsys.readouterr().err


def test_lost_run_end_to_end(tmp_path):
    run = sweep.Run("write", "MWN", 0.15, "ss", -40)
    found = sweep.execute(run, CDL, tmp_path)
    assert found["reset"] == LOST
    assert 0.4 < found["set"] < 0.8
    assert "w=0.15u" in (tmp_path / run.name / "ucEMC8_CC.cdl").read_text()
