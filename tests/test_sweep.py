# ==============================================================================
# test_sweep.py : EMC8 sizing studies, parsing and selection
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("emc8_sweep", ROOT / "benches/emc8_sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

LOST = sweep.LOST
CDL = ROOT / "cells/ucEMC8_CC.cdl"
CC = sweep.EMC8_CC


def rows(*pairs):
    return [(width, {"set": 0.5, "reset": reset}) for width, reset in pairs]


def fake_results(write=LOST, chosen=0.6):
    """A full set of results: the write sweep loses at 0.22 um and below unless `write` says otherwise."""
    results = {}
    for run in sweep.runs(CC):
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
    lines, problems = sweep.report(CC, fake_results())
    assert problems == []
    assert "  widest MWN that loses the reset:    0.22 um" in lines


def test_report_no_losing_write_width_is_a_problem():
    _, problems = sweep.report(CC, fake_results(write=9.0))
    assert any("no MWN width loses" in problem for problem in problems)


def test_report_lost_committed_contest_is_a_problem():
    _, problems = sweep.report(CC, fake_results(chosen=LOST))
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

    def execute(design, run, source, out):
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
    found = sweep.execute(CC, run, CDL, tmp_path)
    assert found["reset"] == LOST
    # the set of the drawn sizes at ss and -40 C takes 0.39 ns in the width sweep
    assert 0.3 < found["set"] < 0.5
    assert "w=0.15u" in (tmp_path / run.name / "ucEMC8_CC.cdl").read_text()


# ------------------------------------------------------------------------------
# resistor study: CDL copies
# ------------------------------------------------------------------------------

def test_resize_width_and_length():
    text = sweep.resize(CDL.read_text(), "MRN", 0.15, 0.35)
    changed = [line for line in text.splitlines() if line.startswith("MRN ")]
    assert changed and "w=0.15u l=0.35u" in changed[0]
    others = [line for line in text.splitlines() if not line.startswith("MRN ")]
    assert others == [line for line in CDL.read_text().splitlines() if not line.startswith("MRN ")]


def test_resize_device_without_length_fails():
    text = "\n".join(" ".join(word for word in line.split() if not word.startswith("l="))
                     if line.startswith("MRP ") else line for line in CDL.read_text().splitlines())
    with pytest.raises(sweep.SweepError, match="0 lengths"):
        sweep.resize(text, "MRP", 0.15, 0.25)


# ------------------------------------------------------------------------------
# resistor study: figures from the measures
# ------------------------------------------------------------------------------

def mixed_values(currents=None, moves=None, vdd=1.2):
    values = {}
    for stored in (0, 1):
        for high in sweep.HIGH:
            tag = f"s{stored}h{high}"
            current = (currents or {}).get(tag, 10e-6)
            move = (moves or {}).get(tag, 0.01)
            values[f"ucm_{tag}_i"] = -current
            values[f"ucm_{tag}_z"] = move * vdd if stored == 0 else (1 - move) * vdd
    return values


def test_mixed_figures_greatest_current_in_both_states():
    low, high, _ = sweep.mixed_figures(mixed_values(currents={"s0h4": 30e-6}), 1.2, "deck")
    assert (low, high) == (pytest.approx(30e-6), pytest.approx(10e-6))
    low, high, _ = sweep.mixed_figures(mixed_values(currents={"s1h1": 30e-6, "s1h7": 20e-6}), 1.2, "deck")
    assert (low, high) == (pytest.approx(10e-6), pytest.approx(30e-6))
    low, high, _ = sweep.mixed_figures(mixed_values(currents={"s1h7": 30e-6, "s1h1": 20e-6}), 1.2, "deck")
    assert high == pytest.approx(30e-6)


def test_mixed_figures_greatest_move_in_both_states():
    for tag in ("s0h7", "s1h1"):
        _, _, move = sweep.mixed_figures(mixed_values(moves={tag: 0.2}), 1.2, "deck")
        assert move == pytest.approx(0.2)


def test_mixed_figures_missing_measure_fails():
    values = mixed_values()
    del values["ucm_s1h4_z"]
    with pytest.raises(sweep.SweepError, match="no ucm_s1h4_z"):
        sweep.mixed_figures(values, 1.2, "deck")


def test_mixed_figures_current_into_the_supply_fails():
    with pytest.raises(sweep.SweepError, match="returns current"):
        sweep.mixed_figures(mixed_values(currents={"s0h1": -1e-6}), 1.2, "deck")


def timing_values(vdd=1.2, **changes):
    values = {"ucm_set": 0.4e-9, "ucm_reset": 0.5e-9, "ucm_charge": -80e-15,
              "ucm_d_high": vdd, "ucm_d_low": 0.0, "ucm_c_high": vdd, "ucm_c_low": 0.0}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_timing_figures():
    found = sweep.timing_figures(timing_values(), 1.2, "deck")
    assert found == {"set": pytest.approx(0.4), "reset": pytest.approx(0.5), "charge": pytest.approx(80e-15, abs=0)}


def test_timing_figures_lost_set_loses_both():
    found = sweep.timing_figures(timing_values(ucm_set=None, ucm_reset=None, ucm_d_high=0.2), 1.2, "deck")
    assert found["set"] == LOST and found["reset"] == LOST


def test_timing_figures_reset_that_ends_high_is_lost():
    found = sweep.timing_figures(timing_values(ucm_d_low=0.3), 1.2, "deck")
    assert found["set"] == pytest.approx(0.4) and found["reset"] == LOST


def test_timing_figures_cycle_that_does_not_switch_has_no_charge():
    assert sweep.timing_figures(timing_values(ucm_c_high=0.5), 1.2, "deck")["charge"] is None


def test_timing_figures_missing_measure_fails():
    with pytest.raises(sweep.SweepError, match="no ucm_charge"):
        sweep.timing_figures(timing_values(ucm_charge=None), 1.2, "deck")


def test_measures_failure_line_fails():
    with pytest.raises(sweep.SweepError, match="ucm_charge"):
        sweep.measures("ucm_set = 4e-10\nmeas ucm_charge failed!\n", ("ucm_set", "ucm_reset"), "deck")


def test_measures_allowed_failure_passes():
    found = sweep.measures("meas ucm_set failed!\nucm_reset = 5e-10 targ= 1 trig= 2\n", ("ucm_set",), "deck")
    assert found == {"ucm_reset": 5e-10}


# ------------------------------------------------------------------------------
# resistor study: usable points
# ------------------------------------------------------------------------------

def figures(current_ua=50.0, move_pct=1.0, set_ns=0.4, charge=80e-15):
    found = {}
    for corner, temp in set(sweep.CURRENT_CORNERS + sweep.HOLD_CORNERS):
        found["current", corner, temp] = found["current_z0", corner, temp] = 20e-6
        found["current_z1", corner, temp] = 10e-6
        found["move", corner, temp] = 0.01
    found["current", *sweep.CEILING_CORNER] = current_ua * 1e-6
    found["move", "fs", -40] = move_pct / 100
    for corner, temp in set(sweep.DELAY_CORNERS + sweep.CURRENT_CORNERS):
        found["set", corner, temp], found["reset", corner, temp] = set_ns, 0.5
        found["charge", corner, temp] = charge
    return found


def test_usable_just_under_the_limits():
    assert sweep.usable(figures(current_ua=79.9, move_pct=9.9), CC) == []


def test_usable_current_just_over_the_ceiling():
    assert sweep.usable(figures(current_ua=80.1), CC) == ["mixed current 80.1 uA over 80 uA"]


def test_usable_move_just_over_the_bound():
    assert sweep.usable(figures(move_pct=10.1), CC) == ["Z moves 10.1 % at fs -40 C"]


def test_usable_lost_write_and_dead_cycle():
    reasons = sweep.usable(figures(set_ns=LOST, charge=None), CC)
    assert "set lost at tt 27 C" in reasons and "set lost at ss 125 C" in reasons
    assert "the cycle run did not switch at ff -40 C" in reasons


def test_candidates_longest_first_in_both_orders():
    good, bad = figures(), figures(current_ua=90)
    long_, short = sweep.Point((0.15, 1.00), (0.15, 0.50)), sweep.Point((0.15, 0.50), (0.15, 0.25))
    worse = sweep.Point((0.15, 0.70), (0.15, 0.35))
    for order in ([long_, short, worse], [worse, short, long_]):
        results = {point: (bad if point is worse else good) for point in order}
        assert sweep.candidates(results, CC) == [long_, short]


# ------------------------------------------------------------------------------
# staged comparison from Liberty
# ------------------------------------------------------------------------------

def library(cell, inputs, rise, fall, capacitance=0.004, slews="0.02, 0.08", loads="0.001, 0.005"):
    """A per-cell Liberty with one arc from each input to Z; rise and fall are ns at every point
    unless a dict gives one input its own."""
    pins = []
    for pin in inputs:
        pins += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {capacitance};", "    }"]
    arcs = []
    for pin in inputs:
        up = rise.get(pin, rise[None]) if isinstance(rise, dict) else rise
        down = fall.get(pin, fall[None]) if isinstance(fall, dict) else fall
        rows = lambda value: ", ".join(f'"{value}, {value}"' for _ in range(2))
        arcs += ["      timing () {", f'        related_pin : "{pin}";', "        timing_sense : positive_unate;",
                 f"        cell_rise (delay) {{ values ({rows(up)}); }}",
                 f"        rise_transition (delay) {{ values ({rows(0.05)}); }}",
                 f"        cell_fall (delay) {{ values ({rows(down)}); }}",
                 f"        fall_transition (delay) {{ values ({rows(0.05)}); }}", "      }"]
    return "\n".join([f"library ({cell}_tt) {{", '  time_unit : "1ns";', "  capacitive_load_unit (1,pf);",
                      "  lu_table_template (delay) {", "    variable_1 : input_net_transition;",
                      "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");',
                      f'    index_2 ("{loads}");', "  }", f"  cell ({cell}) {{", *pins,
                      "    pin (Z) {", "      direction : output;", *arcs, "    }", "  }", "}", ""])


def write_libs(folder, emc_rise=0.30, emc_fall=0.40, th44=(0.20, 0.25), c2=(0.15, 0.18)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ucEMC8_CC.lib").write_text(library("ucEMC8_CC", [f"I{at}" for at in range(1, 9)], emc_rise, emc_fall))
    (folder / "ucTH44.lib").write_text(library("ucTH44", list("ABCD"), th44[0], th44[1]))
    (folder / "ucC2.lib").write_text(library("ucC2", list("AB"), c2[0], c2[1]))
    return folder


def test_staged_sum_and_emc_no_slower(tmp_path):
    lines, faster = sweep.compare_staged(write_libs(tmp_path), "ucEMC8_CC")
    assert faster
    assert any(line.split()[:3] == ["rise", "300.0", "350.0"] for line in lines)
    assert any(line.split()[:3] == ["fall", "400.0", "430.0"] for line in lines)


def test_staged_one_edge_slower_fails(tmp_path):
    _, faster = sweep.compare_staged(write_libs(tmp_path, emc_fall=0.431), "ucEMC8_CC")
    assert not faster


def test_staged_slowest_input_in_both_orders(tmp_path):
    for slow in ("I1", "I8"):
        folder = write_libs(tmp_path / slow, emc_rise={None: 0.30, slow: 0.36})
        lines, faster = sweep.compare_staged(folder, "ucEMC8_CC")
        assert not faster
        assert any(line.split()[:2] == ["rise", "360.0"] for line in lines)


def test_emc_delays_name_the_slowest_input(tmp_path):
    for slow in ("I2", "I7"):
        folder = write_libs(tmp_path / slow, emc_fall={None: 0.40, slow: 0.45})
        assert sweep.emc_delays(folder, "ucEMC8_CC")["fall"] == (pytest.approx(0.45), slow)


def test_lookup_interpolates_between_points():
    table = sweep.liberty.Table("delay", [sweep.SLEW_AXIS, sweep.LOAD_AXIS], [[0.0, 1.0], [0.0, 10.0]],
                                [[0.0, 10.0], [100.0, 110.0]], 1)
    assert sweep.lookup(table, 0.5, 5.0, "table") == pytest.approx(55.0)
    swapped = sweep.liberty.Table("delay", [sweep.LOAD_AXIS, sweep.SLEW_AXIS], [[0.0, 10.0], [0.0, 1.0]],
                                  [[0.0, 100.0], [10.0, 110.0]], 1)
    assert sweep.lookup(swapped, 0.25, 10.0, "table") == pytest.approx(35.0)


def test_lookup_outside_the_index_fails():
    table = sweep.liberty.Table("delay", [sweep.SLEW_AXIS, sweep.LOAD_AXIS], [[0.0, 1.0], [0.0, 10.0]],
                                [[0.0, 10.0], [100.0, 110.0]], 1)
    with pytest.raises(sweep.SweepError, match="outside the index"):
        sweep.lookup(table, 1.01, 5.0, "table")


def test_staged_missing_library_fails(tmp_path):
    folder = write_libs(tmp_path)
    (folder / "ucC2.lib").unlink()
    with pytest.raises(sweep.SweepError, match="ucC2.lib is missing"):
        sweep.compare_staged(folder, "ucEMC8_CC")


def test_staged_garbled_library_fails(tmp_path):
    folder = write_libs(tmp_path)
    (folder / "ucTH44.lib").write_text((folder / "ucTH44.lib").read_text().replace("0.2, 0.2", "0.2, x"))
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.compare_staged(folder, "ucEMC8_CC")


def test_staged_command_exit_codes(tmp_path, capsys):
    assert sweep.main(["--staged", str(write_libs(tmp_path / "fast"))]) == 0
    assert sweep.main(["--staged", str(write_libs(tmp_path / "slow", emc_rise=0.5))]) == 3
    assert sweep.main(["--staged", str(tmp_path / "none")]) == 1
    assert "is missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# resistor study: figures against a hand calculation and a second bench
# ------------------------------------------------------------------------------

def converted(tmp_path, mrn=None, mrp=None):
    text = CDL.read_text()
    if mrn:
        text = sweep.resize(text, "MRN", *mrn)
    if mrp:
        text = sweep.resize(text, "MRP", *mrp)
    (tmp_path / "ucEMC8_CC.cdl").write_text(text)
    return sweep.contest.convert(tmp_path / "ucEMC8_CC.cdl", "ucEMC8_CC", tmp_path / "ucEMC8_CC.spice")


def lone_resistor_current(tmp_path):
    """Drain current of MRN alone, gate and drain at VDD, as drawn in the schematic."""
    line = next(line for line in CDL.read_text().splitlines() if line.startswith("MRN "))
    sizes = " ".join(word for word in line.split() if word.startswith(("w=", "l=")))
    deck = "\n".join(["* MRN alone at tt", f'.lib "{sweep.kit.models()}" mos_tt', ".temp 27",
                      "vd d 0 1.2", "vg g 0 1.2", f"xm d g 0 0 sg13_lv_nmos {sizes}",
                      ".control", "op", "print i(vd)", "quit", ".endc", ".end", ""])
    (tmp_path / "lone.sp").write_text(deck)
    result = sweep.subprocess.run(["ngspice", "-b", "lone.sp"], cwd=tmp_path, capture_output=True, text=True,
                                  env=sweep.os.environ | sweep.kit.start_up(tmp_path))
    return -float(next(line for line in result.stdout.splitlines() if "i(vd)" in line).split("=")[1])


def test_mixed_current_is_the_conducting_resistor(tmp_path):
    # With Z = 0 and four inputs at 1, X sits near VDD and Y near VSS, so the
    # current is MRN's saturation current (20.1 uA alone against 19.6 uA in the gate at tt)
    values = sweep.simulate(tmp_path, "mixed", sweep.mixed_deck("ucEMC8_CC", converted(tmp_path), "tt", 27))
    ratio = -values["ucm_s0h4_i"] / lone_resistor_current(tmp_path)
    assert 0.85 < ratio < 1.1


def test_spread_adds_the_mixed_charge(tmp_path):
    # Spreading each wave over 0.5 ns adds about the mixed current of each stored
    # state times 0.5 ns; the inputs cross half supply inside the spread, so the
    # added charge comes out 0.75 of that estimate at ff and -40 C
    netlist = converted(tmp_path)
    mixed = sweep.simulate(tmp_path, "mixed", sweep.mixed_deck("ucEMC8_CC", netlist, "ff", -40))
    mean = lambda stored: sum(-mixed[f"ucm_s{stored}h{high}_i"] for high in sweep.HIGH) / len(sweep.HIGH)
    estimate = (mean(0) + mean(1)) * sweep.SPREAD_NS * 1e-9
    charges = [sweep.timing_figures(sweep.simulate(tmp_path, f"timing{spread}", sweep.timing_deck(
        "ucEMC8_CC", netlist, "ff", -40, spread_ns=spread), allowed=("ucm_set", "ucm_reset")), 1.32, "deck")["charge"]
        for spread in (0.0, sweep.SPREAD_NS)]
    assert 0.6 < (charges[1] - charges[0]) / estimate < 1.0


def test_delays_agree_with_the_contest_bench(tmp_path):
    # a short MRN and a long MRP make the set three times faster than the reset,
    # so a swapped edge fails as well as a factor of 2
    netlist = converted(tmp_path, mrn=(0.15, 0.13), mrp=(0.15, 0.50))
    found = sweep.timing_figures(sweep.simulate(tmp_path, "timing", sweep.timing_deck("ucEMC8_CC", netlist, "tt", 27),
                                                allowed=("ucm_set", "ucm_reset")), 1.2, "deck")
    assert found["reset"] > 2.5 * found["set"]
    command = [sweep.sys.executable, "-m", "ucslice.contest", "--cell", "ucEMC8_CC", "--schematic",
               str(tmp_path / "ucEMC8_CC.cdl"), "--output", "Z", "--sigma", "0", "--load-ff", "5",
               "--ramp-ns", f"{sweep.ramp_ns():.6f}", "--models", "mos_tt", "--vdd", "1.2", "--temp", "27",
               "--netlist", str(tmp_path / "ucEMC8_CC.cdl"), "--dir", str(tmp_path / "contest")]
    result = sweep.subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                  env=sweep.os.environ | {"PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    bench = sweep.outcome(0, result.stdout, result.stderr, "contest")
    for kind in ("set", "reset"):
        assert bench[kind] == pytest.approx(found[kind], rel=0.05)


def test_short_wide_resistor_breaks_the_hold(tmp_path):
    # MRN at 1.00/0.13 outpulls the single input pMOS, so a false set starts
    netlist = converted(tmp_path, mrn=(1.00, 0.13))
    values = sweep.simulate(tmp_path, "mixed", sweep.mixed_deck("ucEMC8_CC", netlist, "fs", -40))
    _, _, move = sweep.mixed_figures(values, 1.08, "deck")
    assert move > sweep.HOLD_PCT / 100


# ------------------------------------------------------------------------------
# drawn points
# ------------------------------------------------------------------------------

def test_failed_step_of_a_drawn_point_names_its_log(tmp_path):
    with pytest.raises(sweep.SweepError, match=r"layout exited with 3; see .*layout.log"):
        sweep.command([sweep.sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "layout")
    assert (tmp_path / "layout.log").is_file()


def test_missing_tool_of_a_drawn_point_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="nosuchtool is not installed"):
        sweep.command(["nosuchtool"], tmp_path, "extract")


def test_drawn_point_refused_by_the_layout_script_fails(tmp_path):
    # MRN 0.15/0.35 breaks M1.b in the EMC layout, which its script refuses
    point = sweep.Point((0.15, 0.35), (0.15, 0.25))
    with pytest.raises(sweep.SweepError, match=r"layout_ucEMC8_CC exited with 1"):
        sweep.drawn_point(CC, point, CDL, tmp_path, 1)
    assert "M1.b" in (tmp_path / point.name / "layout_ucEMC8_CC.log").read_text()


def test_curves_take_the_current_of_the_conducting_state():
    results = {point: figures() for point in sweep.points(CC)}
    for point, found in results.items():
        found["current_z0", "ff", -40] = point.mrn[1] * 1e-6
        found["current_z1", "ff", -40] = point.mrp[0] * 1e-5
    mrn = sweep.curve_table(results, CC, "MRN")
    assert len(mrn) == 2 + len(sweep.MRN_SIZES)
    assert mrn[2].split()[0] == "0.15/1.00" and mrn[2].split()[5] == "1.0"
    mrp = sweep.curve_table(results, CC, "MRP")
    assert mrp[-1].split()[0] == "0.30/0.13" and mrp[-1].split()[5] == "3.0"


def test_curve_without_a_size_fails():
    results = {point: figures() for point in sweep.points(CC) if point.mrn != (0.15, 0.35)}
    with pytest.raises(sweep.SweepError, match="no point has MRN 0.15/0.35"):
        sweep.curve_table(results, CC, "MRN")


# ------------------------------------------------------------------------------
# per-cell tables
# ------------------------------------------------------------------------------

SA = sweep.EMC8_SA
SA_CDL = ROOT / "cells/ucEMC8_SA.cdl"


@pytest.mark.parametrize("design", [CC, SA], ids=lambda design: design.cell)
def test_run_folders_are_unique(design):
    names = [item.name for item in sweep.runs(design) + sweep.holds(design)]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("design", [CC, SA], ids=lambda design: design.cell)
def test_swept_devices_are_on_the_schematic(design):
    text = (ROOT / "cells" / f"{design.cell}.cdl").read_text()
    for item in sweep.runs(design) + sweep.holds(design):
        sweep.resized(text, item.sizes)


def test_fixed_sizes_and_swept_width_both_drawn():
    run = sweep.Run("reset_mpf_0p20", "MWN", 0.35, "sf", -40, 5, (("MPF", 0.20),))
    text = sweep.resized(SA_CDL.read_text(), run.sizes)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("M")}
    assert "w=0.20u" in lines["MPF"] and "w=0.35u" in lines["MWN"]
    assert "w=0.20u" not in lines["MNF"]


def test_cell_without_a_ceiling_fails():
    design = sweep.Design("ucEMC8_SA", (), None, sweep.MRN_SIZES, sweep.MRP_SIZES)
    with pytest.raises(sweep.SweepError, match="no stated ceiling"):
        sweep.usable(figures(), design)


def test_resistor_study_without_a_ceiling_runs_nothing(tmp_path, monkeypatch, capsys):
    design = sweep.Design("ucEMC8_SA", (), None, sweep.MRN_SIZES, sweep.MRP_SIZES)
    monkeypatch.setitem(sweep.DESIGNS, "ucEMC8_SA", design)
    monkeypatch.setattr(sweep, "study_point", lambda *args: pytest.fail("a point started"))
    assert sweep.main(["--cell", "ucEMC8_SA", "--study", "resistors", "--out", str(tmp_path)]) == 1
    assert "no stated ceiling" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# the write rule
# ------------------------------------------------------------------------------

CORNERS = (("ss", -40), ("sf", -40))


def rule_table(times, sigma=5, kind="reset"):
    """{width: {(corner, temp, sigma): results}} from {width: (time at ss, time at sf)}."""
    table = {}
    for size, values in times.items():
        table[size] = {(corner, temp, sigma): {kind: value, "set": 0.5} if kind == "reset" else {kind: value}
                       for (corner, temp), value in zip(CORNERS, values)}
    return table


def test_write_rule_takes_the_step_above_a_loss_in_both_orders():
    times = {0.30: (0.9, LOST), 0.35: (0.8, 0.95), 0.40: (0.7, 0.85), 0.50: (0.6, 0.7)}
    for order in (list(times), list(times)[::-1]):
        table = rule_table({size: times[size] for size in order})
        assert sweep.write_rule(table, "reset", CORNERS, 0.15) == (0.40, None)


def test_write_rule_time_just_past_the_limit():
    table = rule_table({0.30: (0.9, 0.999), 0.35: (0.8, 0.9)})
    assert sweep.write_rule(table, "reset", CORNERS, 0.30) == (0.30, None)
    table = rule_table({0.30: (0.9, 1.0), 0.35: (0.8, 0.9)})
    assert sweep.write_rule(table, "reset", CORNERS, 0.30) == (0.35, None)


def test_write_rule_least_width_alone():
    table = rule_table({0.15: (0.8, 0.7), 0.20: (0.6, 0.5)}, kind="set")
    assert sweep.write_rule(table, "set", CORNERS, 0.15) == (0.15, None)


def test_write_rule_narrowest_step_above_the_least_width_is_refused():
    width, reason = sweep.write_rule(rule_table({0.25: (0.8, 0.7), 0.30: (0.6, 0.5)}), "reset", CORNERS, 0.15)
    assert width is None and "must start narrower" in reason


def test_write_rule_none_wins():
    width, reason = sweep.write_rule(rule_table({0.25: (LOST, 0.7), 0.30: (1.2, 0.5)}), "reset", CORNERS, 0.15)
    assert width is None and "no width wins" in reason


def test_write_rule_ignores_0_sigma():
    table = rule_table({0.30: (0.9, LOST), 0.35: (0.8, 0.9), 0.40: (0.7, 0.8)})
    for size, found in rule_table({0.30: (LOST, LOST), 0.35: (LOST, LOST), 0.40: (LOST, LOST)}, sigma=0).items():
        table[size].update(found)
    assert sweep.write_rule(table, "reset", CORNERS, 0.15) == (0.40, None)


def test_write_rule_missing_corner_fails():
    table = rule_table({0.30: (0.9, 0.9), 0.35: (0.8, 0.9)})
    del table[0.35]["sf", -40, 5]
    with pytest.raises(sweep.SweepError, match="0.35 um has no 5 sigma run at sf -40 C"):
        sweep.write_rule(table, "reset", CORNERS, 0.15)


# ------------------------------------------------------------------------------
# findings of a multi-corner sweep
# ------------------------------------------------------------------------------

SMALL = sweep.Design("ucEMC8_SA", (
    sweep.Sweep("reset_mpf_0p15", "MWN", "reset", (0.30, 0.35, 0.40), CORNERS, (0, 5), (("MPF", 0.15),),
                role="write", hold=True),), 80.0, sweep.MRN_SIZES, sweep.MRP_SIZES, hold_chosen=True)


def small_results(loses=0.30, chosen_move=0.05):
    results = {}
    for run in sweep.runs(SMALL):
        lost = run.device and run.width <= loses and run.sigma == 5
        results[run] = {"set": 0.5, "reset": LOST if lost else 0.6}
    held = {}
    for hold in sweep.holds(SMALL):
        move = chosen_move if hold.sweep == "chosen" else 0.01 * (hold.width or 1)
        held[hold] = {corner: move for corner in sweep.HOLD_CORNERS}
    return results, held


def test_report_applies_the_write_rule():
    lines, problems = sweep.report(SMALL, *small_results())
    assert problems == []
    assert "  write rule: MWN 0.40 um" in lines
    assert any(line.startswith("  ss-40/5: the reset is lost from 0.30 um to 0.30 um") for line in lines)


def test_report_wide_table_has_every_corner_and_the_hold():
    lines, _ = sweep.report(SMALL, *small_results())
    head = next(line for line in lines if line.startswith("  MWN (um)"))
    assert head.split()[2:] == ["ss-40/0", "sf-40/0", "ss-40/5", "sf-40/5", "hold", "(%)"]
    row = next(line for line in lines if line.startswith("  0.30 "))
    assert row.split()[1:] == ["0.600", "0.600", LOST, LOST, "0.3"]


def test_report_committed_hold_just_past_the_bound():
    _, problems = sweep.report(SMALL, *small_results(chosen_move=0.099))
    assert problems == []
    _, problems = sweep.report(SMALL, *small_results(chosen_move=0.101))
    assert any("committed sizes move Z by 10.1 %" in problem for problem in problems)


def test_report_interleaved_column_is_a_problem():
    results, held = small_results()
    for run in results:
        if run.device and run.width == 0.40 and run.corner == "sf" and run.sigma == 5:
            results[run] = {"set": 0.5, "reset": LOST}
    _, problems = sweep.report(SMALL, results, held)
    assert any("reset_mpf_0p15 at sf-40/5" in problem and "interleave" in problem for problem in problems)


# ------------------------------------------------------------------------------
# the staged gate on the schematic
# ------------------------------------------------------------------------------

def staged_values(slow=None):
    values = {}
    for pin in "abcd":
        for receiver in "ab":
            values[f"ucm_{pin}{receiver}_set"] = 0.30e-9
            values[f"ucm_{pin}{receiver}_reset"] = 0.40e-9
    values.update(slow or {})
    return values


def test_staged_figures_take_the_slowest_path_in_both_orders():
    for tag in ("aa", "db"):
        found = sweep.staged_figures(staged_values({f"ucm_{tag}_set": 0.35e-9}), "deck")
        pin, receiver = tag.upper()
        assert found["set"] == (pytest.approx(0.35), f"{pin} of ucTH44 into {receiver} of ucC2")
        assert found["reset"][0] == pytest.approx(0.40)


def test_staged_figures_missing_path_fails():
    values = staged_values()
    del values["ucm_cb_reset"]
    with pytest.raises(sweep.SweepError, match="no ucm_cb_reset"):
        sweep.staged_figures(values, "deck")


def test_staged_figures_negative_time_fails():
    with pytest.raises(sweep.SweepError, match="reset of B into A"):
        sweep.staged_figures(staged_values({"ucm_ba_reset": -1e-12}), "deck")


def test_goal_just_past_the_staged_gate():
    staged = {sweep.GOAL_CORNER: {"set": (0.300, "path"), "reset": (0.400, "path")}}
    point = lambda set_ns, reset_ns: {("set", *sweep.GOAL_CORNER): set_ns, ("reset", *sweep.GOAL_CORNER): reset_ns}
    assert sweep.faster(point(0.300, 0.400), staged)
    assert not sweep.faster(point(0.301, 0.300), staged)
    assert not sweep.faster(point(0.200, 0.401), staged)
    assert not sweep.faster(point(LOST, 0.300), staged)


def flat_staged(folder):
    """Two ucTH44 into a ucC2 as one flat CDL with eight inputs, for the contest bench."""
    def devices(cell, prefix, nets):
        schematic = sweep.cdl.read(ROOT / "cells" / f"{cell}.cdl", cell)
        names = dict(zip(schematic.ports, nets)) | {"VDD": "VDD", "VSS": "VSS"}
        lines = []
        for device in schematic.devices:
            mapped = [names.get(net, f"{prefix}{net}") for net in device.nets]
            sizes = " ".join(f"{key}={value}" for key, value in device.params.items())
            lines.append(f"M{prefix}{device.name} {' '.join(mapped)} {device.model} {sizes}")
        return lines
    inputs = [f"I{at}" for at in range(1, 9)]
    lines = [".SUBCKT ucSTAGED " + " ".join(inputs) + " Z VDD VSS",
             "*.PININFO " + " ".join(f"{pin}:I" for pin in inputs) + " Z:O VDD:B VSS:B",
             "*.FUNCTION Z = " + "&".join(inputs) + " | Z&(" + "|".join(inputs) + ")",
             *devices("ucTH44", "F", inputs[:4] + ["FZ"]), *devices("ucTH44", "L", inputs[4:] + ["LZ"]),
             *devices("ucC2", "C", ["FZ", "LZ", "Z"]), ".ENDS"]
    path = folder / "ucSTAGED.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_staged_deck_agrees_with_the_contest_bench(tmp_path):
    # I8 moving last is D of the second ucTH44 into B of the ucC2; at tt the
    # staged set is a quarter faster than its reset, so a swapped edge fails
    staged = sweep.staged_reference(tmp_path / "staged")
    values = sweep.measures((tmp_path / "staged" / "staged_tt_27.log").read_text(), (), "deck")
    deck = {kind: values[f"ucm_db_{kind}"] * 1e9 for kind in sweep.KINDS}
    assert deck["reset"] > 1.2 * deck["set"]
    assert staged["tt", 27]["set"][0] >= deck["set"]
    schematic = flat_staged(tmp_path)
    command = [sweep.sys.executable, "-m", "ucslice.contest", "--cell", "ucSTAGED", "--schematic", str(schematic),
               "--output", "Z", "--sigma", "0", "--load-ff", "5", "--ramp-ns", f"{sweep.ramp_ns():.6f}",
               "--models", "mos_tt", "--vdd", "1.2", "--temp", "27", "--netlist", str(schematic),
               "--dir", str(tmp_path / "contest")]
    result = sweep.subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                  env=sweep.os.environ | {"PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    bench = sweep.outcome(0, result.stdout, result.stderr, "contest")
    for kind in sweep.KINDS:
        assert bench[kind] == pytest.approx(deck[kind], rel=0.03)


# ------------------------------------------------------------------------------
# ucEMC8_SA beside ucEMC8_CC: figures from the measures
# ------------------------------------------------------------------------------

def delay_values(vdd=1.2, changes=None):
    values = {}
    for last in range(1, 9):
        for output in ("z", "zn"):
            tag = f"i{last}{output}"
            values |= {f"ucm_{tag}_set": 0.30e-9, f"ucm_{tag}_reset": 0.25e-9,
                       f"ucm_{tag}_high": vdd, f"ucm_{tag}_low": 0.0}
    values.update(changes or {})
    return {key: value for key, value in values.items() if value is not None}


def test_delay_figures_edges_of_both_outputs():
    found = sweep.delay_figures(delay_values(changes={"ucm_i3zn_reset": 0.41e-9}), 1.2, "deck")
    assert found["Z", "rise"][0] == pytest.approx(0.30) and found["Z", "fall"][0] == pytest.approx(0.25)
    assert found["ZN", "fall"][0] == pytest.approx(0.30)
    assert found["ZN", "rise"] == (pytest.approx(0.41), "I3")


def test_delay_figures_slowest_input_in_both_orders():
    for slow in ("I1", "I8"):
        tag = f"i{slow[1]}z_set"
        found = sweep.delay_figures(delay_values(changes={f"ucm_{tag}": 0.33e-9}), 1.2, "deck")
        assert found["Z", "rise"] == (pytest.approx(0.33), slow)


def test_delay_figures_missing_measure_fails():
    with pytest.raises(sweep.SweepError, match="no ucm_i5z_reset"):
        sweep.delay_figures(delay_values(changes={"ucm_i5z_reset": None}), 1.2, "deck")


def test_delay_figures_gate_that_does_not_switch_fails():
    with pytest.raises(sweep.SweepError, match="with I2 last, Z ends the set at 0.5"):
        sweep.delay_figures(delay_values(changes={"ucm_i2z_high": 0.5}), 1.2, "deck")
    with pytest.raises(sweep.SweepError, match="with I7 last"):
        sweep.delay_figures(delay_values(changes={"ucm_i7zn_low": 0.2}), 1.2, "deck")


def test_rest_figures():
    values = {"ucm_r0_i": 2e-10, "ucm_r0_z": 0.0, "ucm_r1_i": 3e-10, "ucm_r1_z": 1.2}
    assert sweep.rest_figures(values, 1.2, "deck") == {0: 2e-10, 1: 3e-10}
    with pytest.raises(sweep.SweepError, match="no ucm_r1_z"):
        sweep.rest_figures({key: value for key, value in values.items() if key != "ucm_r1_z"}, 1.2, "deck")
    with pytest.raises(sweep.SweepError, match="Z rests at 0.2"):
        sweep.rest_figures(values | {"ucm_r0_z": 0.2}, 1.2, "deck")
    with pytest.raises(sweep.SweepError, match="not positive"):
        sweep.rest_figures(values | {"ucm_r1_i": -1e-12}, 1.2, "deck")


def test_schematic_size_by_hand(tmp_path):
    path = tmp_path / "ucSIZE.cdl"
    path.write_text("\n".join([".SUBCKT ucSIZE A Z VDD VSS", "*.PININFO A:I Z:O VDD:B VSS:B",
                               "MP Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1",
                               "MN Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
                               "MR Z A VSS VSS sg13_lv_nmos w=0.15u l=0.70u ng=1", ".ENDS", ""]))
    count, widths, area = sweep.schematic_size(path, "ucSIZE")
    assert count == 3
    assert widths == pytest.approx(1.12 + 0.74 + 0.15)
    assert area == pytest.approx(0.1456 + 0.0962 + 0.105)


def test_schematic_size_garbled_fails(tmp_path):
    path = tmp_path / "ucSIZE.cdl"
    path.write_text(".SUBCKT ucSIZE A Z VDD VSS\nMP Z A VDD VDD sg13_lv_pmos w=1.1x2u l=0.13u\n.ENDS\n")
    with pytest.raises(sweep.SweepError):
        sweep.schematic_size(path, "ucSIZE")


def test_compare_table_rows():
    found = {"delay": {(output, edge): (0.3, "I8") for output in ("Z", "ZN") for edge in ("rise", "fall")},
             "rest": {0: 2e-10, 1: 3e-10}, "mixed": (2e-5, 1e-5), "energy": 1e-13}
    figures = {cell: {(kind, *corner): found[kind] for kind in found
                      for corner in sweep.COMPARE_CORNERS + (sweep.CEILING_CORNER,)} for cell in sweep.COMPARED}
    staged = {corner: {"set": (0.29, "path"), "reset": (0.41, "path")} for corner in sweep.COMPARE_CORNERS}
    sizes = {"ucEMC8_CC": (24, 10.0, 1.5), "ucEMC8_SA": (25, 9.0, 1.4)}
    lines = sweep.compare_table(sizes, figures, staged)
    rise = next(line for line in lines if "tt 27 C, Z rise" in line)
    assert rise.split()[-3:] == ["300.0", "300.0", "290.0"]
    fall = next(line for line in lines if "tt 27 C, Z fall" in line)
    assert fall.split()[-1] == "410.0"
    assert next(line for line in lines if "ss 125 C, rest, inputs at 1" in line).split()[-2:] == ["300.0", "300.0"]
    assert next(line for line in lines if "ff -40 C, mixed, Z at 0" in line).split()[-1] == "20.0"
    assert next(line for line in lines if "tt 27 C, NCL cycle" in line).split()[-1] == "100.0"


# ------------------------------------------------------------------------------
# ucEMC8_SA beside ucEMC8_CC: figures against a second bench and by hand
# ------------------------------------------------------------------------------

def sa_netlist(tmp_path, schematic=SA_CDL):
    return sweep.contest.convert(schematic, "ucEMC8_SA", tmp_path / "ucEMC8_SA.spice")


def test_compare_delays_agree_with_the_contest_bench(tmp_path):
    # At the drawn sizes the set and the reset are 5 % apart at tt, so a swapped
    # edge would pass. A short MRN and a long MRP make the reset about three
    # times the set on both outputs.
    schematic = tmp_path / "ucEMC8_SA.cdl"
    schematic.write_text(sweep.resize(sweep.resize(SA_CDL.read_text(), "MRN", 0.15, 0.13), "MRP", 0.15, 0.50))

    # the contest bench loads only the output it times, so the deck's other output is left unloaded here
    values = sweep.simulate(tmp_path, "delay", sweep.delay_deck("ucEMC8_SA", sa_netlist(tmp_path, schematic),
                                                                "tt", 27, other_ff=0))
    found = sweep.delay_figures(values, 1.2, "deck")
    for output, (rises, falls) in (("Z", ("set", "reset")), ("ZN", ("reset", "set"))):
        edges = {rises: found[output, "rise"][0], falls: found[output, "fall"][0]}
        assert edges["reset"] > 2.5 * edges["set"]
        command = [sweep.sys.executable, "-m", "ucslice.contest", "--cell", "ucEMC8_SA", "--schematic",
                   str(schematic), "--output", output, "--sigma", "0", "--load-ff", "5",
                   "--ramp-ns", f"{sweep.ramp_ns():.6f}", "--models", "mos_tt", "--vdd", "1.2", "--temp", "27",
                   "--netlist", str(schematic), "--dir", str(tmp_path / f"contest_{output}")]
        result = sweep.subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                      env=sweep.os.environ | {"PYTHONPATH": str(ROOT)})
        assert result.returncode == 0, result.stderr
        bench = sweep.outcome(0, result.stdout, result.stderr, "contest")
        for kind in sweep.KINDS:
            assert bench[kind] == pytest.approx(edges[kind], rel=0.03)


def characterised_leakage(tmp_path):
    """{(inputs, outputs): W} of ucEMC8_SA's schematic from the characteriser's own leakage run."""
    options = sweep.characterise.settings(ROOT / "tech/characterise.toml")
    cell = sweep.characterise.load_cell("ucEMC8_SA", ROOT / "cells", sa_netlist(tmp_path), None, options)
    corner = sweep.characterise.Corner("tt", "tt", 1.2, 27)
    folder = tmp_path / "leakage"
    folder.mkdir()
    sweep.characterise.spiceinit(folder, options)
    watts, _ = sweep.characterise.measure_leakage(cell, corner, options, folder)
    return {(side.inputs, side.outputs): value for side, value in watts.items()}


def test_rest_and_mixed_currents_agree_with_the_characteriser(tmp_path):
    # the characteriser's power adds the inputs' sources, which carry gate leakage at 1
    leakage = characterised_leakage(tmp_path)
    rest = sweep.rest_figures(sweep.simulate(tmp_path, "rest", sweep.rest_deck(
        "ucEMC8_SA", sa_netlist(tmp_path), "tt", 27)), 1.2, "deck")
    assert rest[0] * 1.2 == pytest.approx(leakage[(0,) * 8, (0, 1)], rel=0.01)
    assert rest[1] * 1.2 == pytest.approx(leakage[(1,) * 8, (1, 0)], rel=0.2)
    assert rest[1] > 1.2 * rest[0] or rest[0] > 1.2 * rest[1]
    mixed = sweep.simulate(tmp_path, "mixed", sweep.mixed_deck("ucEMC8_SA", sa_netlist(tmp_path), "tt", 27))
    one_high = (1,) + (0,) * 7
    assert -mixed["ucm_s0h1_i"] * 1.2 == pytest.approx(leakage[one_high, (0, 1)], rel=0.05)

    # the characteriser's spread holds four inputs at 1 in both stored states, though not I1 to I4;
    # the schematic's input devices are alike, so any four draw the same current
    four = {outputs: value for (inputs, outputs), value in leakage.items() if sum(inputs) == 4}
    low, high = (-mixed[f"ucm_s{stored}h4_i"] for stored in (0, 1))
    assert low * 1.2 == pytest.approx(four[0, 1], rel=0.05)
    assert high * 1.2 == pytest.approx(four[1, 0], rel=0.05)
    assert low > 1.2 * high or high > 1.2 * low


@pytest.mark.xfail(strict=True, reason="5 fF more on Z draws 7.06 fC more over the cycle at tt, 18 % over "
                   "the 6.0 fC of the load; the set half alone meets the load's charge, so the excess falls "
                   "in the reset half, in which the load draws nothing from the supply: through-current "
                   "that grows as the edges of Z slow, which this hand calculation leaves out")
def test_cycle_energy_grows_by_the_load_charge(tmp_path):
    # one NCL cycle charges the load on Z once from VDD, so 5 fF more draws 5 fF x 1.2 V more
    netlist = sa_netlist(tmp_path)
    charges = [sweep.timing_figures(sweep.simulate(tmp_path, f"timing{load}", sweep.timing_deck(
        "ucEMC8_SA", netlist, "tt", 27, load_ff=load), allowed=("ucm_set", "ucm_reset")), 1.2, "deck")["charge"]
        for load in (5.0, 10.0)]
    assert charges[1] - charges[0] == pytest.approx(5e-15 * 1.2, rel=0.1, abs=0)


def test_set_half_of_the_cycle_draws_the_load_charge(tmp_path):
    # Z rises once a cycle, so the set half draws 5 fF x 1.2 V more with 5 fF
    # more on Z, plus a little through-current; the two halves make the cycle
    netlist = sa_netlist(tmp_path)
    halves = ("meas tran ucm_first integ i(vddc) from=0.5n to=6.9n\n"
              f"meas tran ucm_second integ i(vddc) from=6.9n to={sweep.STOP_NS}n\n")
    first = []
    for load in (5.0, 10.0):
        deck = sweep.timing_deck("ucEMC8_SA", netlist, "tt", 27, load_ff=load)
        assert deck.count("quit\n") == 1
        values = sweep.simulate(tmp_path, f"timing{load:g}", deck.replace("quit\n", halves + "quit\n"),
                                allowed=("ucm_set", "ucm_reset"))
        charge = sweep.timing_figures(values, 1.2, "deck")["charge"]
        assert charge == pytest.approx(-values["ucm_first"] - values["ucm_second"], rel=1e-3, abs=0)
        first.append(-values["ucm_first"])
    assert first[1] - first[0] == pytest.approx(5e-15 * 1.2, rel=0.1, abs=0)


def test_cycle_energy_is_the_charge_at_the_corner_supply(tmp_path, monkeypatch):
    charges = {"tt_27": 80e-15, "ss_125": 60e-15, "ff_m40": 90e-15}

    def simulate(folder, name, deck, allowed=()):
        kind, corner = name.split("_", 1)
        vdd = sweep.SUPPLY[corner.split("_")[0]]
        return {"mixed": lambda: mixed_values(vdd=vdd), "delay": lambda: delay_values(vdd=vdd),
                "rest": lambda: {"ucm_r0_i": 2e-10, "ucm_r0_z": 0.0, "ucm_r1_i": 3e-10, "ucm_r1_z": vdd},
                "timing": lambda: timing_values(vdd=vdd, ucm_charge=-charges[corner])}[kind]()

    monkeypatch.setattr(sweep, "simulate", simulate)
    found = sweep.measure_cell("ucEMC8_SA", tmp_path / "ucEMC8_SA.spice", tmp_path)
    assert found["energy", "tt", 27] == pytest.approx(80e-15 * 1.20, abs=0)
    assert found["energy", "ss", 125] == pytest.approx(60e-15 * 1.08, abs=0)


def test_staged_lines_name_the_netlists():
    staged = {("tt", 27): {"set": (0.335, "path"), "reset": (0.440, "path")}}
    assert sweep.staged_lines(staged)[0].startswith("staged gate on the schematic,")
    assert sweep.staged_lines(staged, "extracted")[0].startswith("staged gate extracted,")


# ------------------------------------------------------------------------------
# drawn points timed by the decks
# ------------------------------------------------------------------------------

def test_drawn_point_without_an_extracted_netlist_fails(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for cell in ("ucEMC8_SA", "ucTH44"):
        (tmp_path / "build" / "extracted" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    with pytest.raises(sweep.SweepError, match="wrote no .*ucC2.spice"):
        sweep.compare_drawn(tmp_path, "ucEMC8_SA")


def test_extracted_flag_belongs_to_the_compare_study(capsys):
    with pytest.raises(SystemExit):
        sweep.main(["--study", "widths", "--extracted"])
    assert "--extracted belongs to the compare study" in capsys.readouterr().err


def test_report_of_the_committed_sizes_alone():
    results, held = small_results()
    results = {run: found for run, found in results.items() if run.sweep == "chosen"}
    held = {hold: found for hold, found in held.items() if hold.sweep == "chosen"}
    lines, problems = sweep.report(SMALL, results, held)
    assert problems == [] and lines[0] == "committed sizes"


def test_committed_runs_only(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(sweep, "execute", lambda design, run, source, out: started.append(run) or
                        {"set": 0.5, "reset": 0.6})
    monkeypatch.setattr(sweep, "execute_hold", lambda design, hold, source, out: started.append(hold) or
                        {corner: 0.01 for corner in sweep.HOLD_CORNERS})
    assert sweep.main(["--cell", "ucEMC8_SA", "--committed", "--out", str(tmp_path), "--workers", "1"]) == 0
    assert {item.sweep for item in started} == {"chosen"}
    assert len(started) == len(sweep.CHOSEN) * len(sweep.SIGMAS) + 1
