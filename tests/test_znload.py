# ==============================================================================
# test_znload.py : ZN load bench on the ucEMC8_CC schematic
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

from ucslice import cdl, contest, kit
from ucslice import znload as zn

ROOT = Path(__file__).resolve().parent.parent
HEAVY_ZN = ROOT / "tests/faults/emc8cc_zn_heavy.patch"
VDD = 1.2

# the schematic at tt and 27 C dips a few % with this load on ZN
DIPPING_FF = 8.0


def timing():
    return zn.Timing(20e-12, 1e-9, 5e-9, 10e-9, 2e-12)


def emc8():
    return cdl.read(ROOT / "cells/ucEMC8_CC.cdl", "ucEMC8_CC")


def inverter():
    return cdl.read(ROOT / "cells/ucINV_X1.cdl", "ucINV_X1")


# ------------------------------------------------------------------------------
# measures and waveforms
# ------------------------------------------------------------------------------

MEASURED = """ucm_input           =  1.050000e-09
ucm_output          =  1.575939e-09
ucm_receiver        =  1.650809e-09
ucm_before          =  7.747425e-07
ucm_end             =  1.199990e+00
ucm_stop            =  1.200000e+00
"""


def test_measures_are_read():
    found = zn.measures(MEASURED, "here")
    assert found["ucm_output"] == pytest.approx(1.575939e-9)
    assert found["ucm_end"] == pytest.approx(1.19999)


@pytest.mark.parametrize("name", ["ucm_input", "ucm_before", "ucm_end", "ucm_stop"])
def test_a_missing_measure_fails(name):
    text = "\n".join(line for line in MEASURED.splitlines() if not line.startswith(name))
    with pytest.raises(zn.ZnLoadError, match=f"printed no {name}"):
        zn.measures(text, "here")


def test_a_failed_measure_fails_unless_it_is_a_crossing():
    failed = " meas tran ucm_end find v(z) at=1.167081e-08 failed!\n"
    with pytest.raises(zn.ZnLoadError, match="failed"):
        zn.measures(MEASURED + failed, "here")
    crossing = " meas tran ucm_output when v(z)=0.6 td=1.04e-09 rise=1 failed!\n"
    text = "\n".join(line for line in MEASURED.splitlines() if not line.startswith("ucm_output")) + "\n" + crossing
    assert "ucm_output" not in zn.measures(text, "here")


def test_a_measure_printed_twice_fails():
    with pytest.raises(zn.ZnLoadError, match="twice"):
        zn.measures(MEASURED + "ucm_end = 1.0\n", "here")


def test_a_waveform_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.00000000e+00  0.00000000e+00 \n 2.00000000e-14  3.77268328e-10 \n\n 4e-14 1.2\n")
    assert zn.wave(path, "here") == ([0.0, 2e-14, 4e-14], [0.0, 3.77268328e-10, 1.2])


@pytest.mark.parametrize("text, message", [
    ("0 0\n1e-9 abc\n", "cannot read"),
    ("0 0\n1e-9\n", "cannot read"),
    ("0 0\n1e-9 0.1 0.2\n", "cannot read"),
    ("0 0\n2e-9 1\n1e-9 1\n", "out of order"),
    ("0 0\n1e-9 nan\n", "not a number"),
    ("0 0\n", "holds 1 points"),
])
def test_a_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(zn.ZnLoadError, match=message):
        zn.wave(path, "here")


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(zn.ZnLoadError, match="wrote no waveform"):
        zn.wave(tmp_path / "none.txt", "here")


# ------------------------------------------------------------------------------
# the hold figure
# ------------------------------------------------------------------------------

def figure(levels, new=1, start=1.0, stop=None):
    times = [float(at) for at in range(len(levels))]
    return zn.hold_pct(times, levels, start, times[-1] if stop is None else stop, VDD, new)


def test_a_clean_set_holds():
    assert figure([0.0, 0.6, 0.9, 1.1, 1.2, 1.2]) == pytest.approx(0.0)


def test_a_dip_after_a_set_is_measured_from_the_highest_level_before_it():
    assert figure([0.0, 0.6, 0.8, 0.68, 1.0, 1.2]) == pytest.approx(100 * 0.12 / VDD)


@pytest.mark.parametrize("order", [(0.05, 0.2), (0.2, 0.05)])
def test_the_deeper_of_two_dips_is_taken_in_either_order(order):
    first, second = order
    levels = [0.0, 0.6, 1.0, 1.0 - first, 1.1, 1.1 - second, 1.2]
    assert figure(levels) == pytest.approx(100 * 0.2 / VDD)


def test_a_dip_after_a_reset_is_the_mirror():
    assert figure([1.2, 0.6, 0.4, 0.52, 0.1, 0.0], new=0) == pytest.approx(100 * 0.12 / VDD)
    assert figure([1.2, 0.6, 0.4, 0.52, 0.1, 0.0], new=1) > 50


def test_an_overshoot_past_the_rail_is_no_dip():
    assert figure([0.0, 0.6, 1.3, 1.2, 1.2]) == pytest.approx(0.0)
    assert figure([1.2, 0.6, -0.1, 0.0, 0.0], new=0) == pytest.approx(0.0)


def test_levels_before_the_crossing_are_left_out():
    assert figure([0.0, 0.3, 0.1, 0.6, 1.2], start=3.0) == pytest.approx(0.0)


def test_an_output_short_of_its_rail_at_the_end_counts():
    assert figure([0.0, 0.6, 0.7, 0.8]) == pytest.approx(100 * 0.4 / VDD)


def test_a_reset_that_falls_back_fully_reads_100():
    assert figure([1.2, 0.6, 0.0, 0.6, 1.2], new=0) == pytest.approx(100.0)


def test_a_waveform_short_of_the_window_fails():
    with pytest.raises(zn.ZnLoadError, match="spans"):
        figure([0.0, 0.6, 1.2], stop=3.0)


# ------------------------------------------------------------------------------
# rows, verdicts and the search
# ------------------------------------------------------------------------------

LIMITS = {"set_ns": 2.0, "set_hold_pct": 10.0, "reset_ns": 2.0, "reset_hold_pct": 10.0}


@pytest.mark.parametrize("config", ["signoff/core.toml", "signoff/ucslice.toml"])
def test_the_rows_of_the_bench_are_read(config):
    assert zn.row_limits(ROOT / config, "emc8cc_zn_load") == LIMITS


def test_a_missing_row_fails(tmp_path):
    text = (ROOT / "signoff/core.toml").read_text().replace('"emc8cc_zn_load.reset_hold_pct"', '"other.reset_hold_pct"')
    path = tmp_path / "core.toml"
    path.write_text(text)
    with pytest.raises(zn.ZnLoadError, match="no row of emc8cc_zn_load for reset_hold_pct"):
        zn.row_limits(path, "emc8cc_zn_load")


def test_an_unreadable_config_fails(tmp_path):
    path = tmp_path / "core.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(zn.ZnLoadError, match="cannot read"):
        zn.row_limits(path, "emc8cc_zn_load")


@pytest.mark.parametrize("name", list(LIMITS))
def test_a_figure_just_past_its_limit_fails(name):
    figures = dict(LIMITS)
    assert zn.judge(figures, LIMITS)
    figures[name] = LIMITS[name] * 1.0001
    assert not zn.judge(figures, LIMITS)
    del figures[name]
    assert not zn.judge(figures, LIMITS)


def test_the_largest_load_passes_everywhere_and_below():
    verdicts = {1: [True, True], 2: [True, True], 3: [True, False], 5: [True, True]}
    assert zn.largest_passing([5, 3, 2, 1], verdicts) == 2
    assert zn.largest_passing([1, 2, 3, 5], verdicts) == 2
    assert zn.largest_passing([1], {1: [False, True]}) is None


@pytest.mark.parametrize("output, loaded", [("Z", "ZN"), ("ZN", "Z")])
def test_the_search_loads_the_output_it_is_given(tmp_path, monkeypatch, output, loaded):
    schematic = cdl.read(ROOT / "cells/ucEMC8_CC.cdl", "ucEMC8_CC")
    receiver = cdl.read(ROOT / "cells/ucINV_X1.cdl", "ucINV_X1")
    seen = []

    def bench(setup, circuit_, timing, say=print, tell=None):
        seen.append((circuit_.output, circuit_.loaded, circuit_.load))
        for name in LIMITS:
            say(f"{name} = 0")
        return True

    monkeypatch.setattr(zn, "standalone_setup", lambda *arguments: types.SimpleNamespace(netlists=[]))
    monkeypatch.setattr(zn, "check_ports", lambda *arguments: None)
    monkeypatch.setattr(zn, "bench", bench)
    best = zn.search(schematic, receiver, [2, 4], [], tmp_path, None, LIMITS, 1, output=output, loaded=loaded)
    assert best == 4
    assert sorted(set(seen)) == [(output, loaded, pytest.approx(2e-15, rel=1e-9, abs=0)), (output, loaded, pytest.approx(4e-15, rel=1e-9, abs=0))]


# ------------------------------------------------------------------------------
# the circuit and the Liberty's load
# ------------------------------------------------------------------------------

LIBERTY = """library (test) {
  capacitive_load_unit (1, %s);
  cell (ucEMC8_CC) {
    pin (Z) {
      direction : "output";
      max_capacitance : 0.3;
    }
    /* ZN arcs characterised with Z at 0.001 pF */
    pin (ZN) {
      direction : "output";
      %s
    }
  }
}
"""


def test_the_load_is_the_liberty_max_capacitance(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(LIBERTY % ("pf", "max_capacitance : 0.003;"))
    assert zn.liberty_load(path, "ucEMC8_CC", "ZN") == pytest.approx(3e-15, rel=1e-9, abs=0)
    path.write_text(LIBERTY % ("ff", "max_capacitance : 3;"))
    assert zn.liberty_load(path, "ucEMC8_CC", "ZN") == pytest.approx(3e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("attribute, message", [
    ("", "has no max_capacitance"),
    ('max_capacitance : "abc";', "no capacitance above 0"),
    ("max_capacitance : abc;", "no capacitance above 0"),
    ("max_capacitance : 0;", "no capacitance above 0"),
    ("max_capacitance : -0.003;", "no capacitance above 0"),
    ("max_capacitance : 0.003", "expected ';'"),
])
def test_a_missing_or_garbled_max_capacitance_fails(tmp_path, attribute, message):
    path = tmp_path / "cell.lib"
    path.write_text(LIBERTY % ("pf", attribute))
    with pytest.raises(zn.ZnLoadError, match=message):
        zn.liberty_load(path, "ucEMC8_CC", "ZN")


def test_a_missing_liberty_or_pin_fails(tmp_path):
    with pytest.raises(zn.ZnLoadError, match="missing"):
        zn.liberty_load(tmp_path / "none.lib", "ucEMC8_CC", "ZN")
    path = tmp_path / "cell.lib"
    path.write_text(LIBERTY % ("pf", "max_capacitance : 0.003;"))
    with pytest.raises(zn.ZnLoadError, match="no pin ZB"):
        zn.liberty_load(path, "ucEMC8_CC", "ZB")


def test_the_circuit_is_checked():
    found = zn.circuit(emc8(), inverter(), 3e-15)
    assert (found.output, found.loaded, found.withdrawn) == ("Z", "ZN", "I1")
    assert (found.receiver_in, found.receiver_out) == ("A", "Y")
    with pytest.raises(zn.ZnLoadError, match="no output ZB"):
        zn.circuit(emc8(), inverter(), 3e-15, loaded="ZB")
    with pytest.raises(zn.ZnLoadError, match="both Z"):
        zn.circuit(emc8(), inverter(), 3e-15, loaded="Z")
    with pytest.raises(zn.ZnLoadError, match="no input I9"):
        zn.circuit(emc8(), inverter(), 3e-15, withdrawn="I9")
    with pytest.raises(zn.ZnLoadError, match="not a capacitance"):
        zn.circuit(emc8(), inverter(), 0.0)
    with pytest.raises(zn.ZnLoadError, match="one input and one output"):
        zn.circuit(emc8(), emc8(), 3e-15)


def test_the_timing_is_checked():
    with pytest.raises(zn.ZnLoadError, match="hold time must be positive"):
        zn.Timing(20e-12, 1e-9, 5e-9, 0.0, 2e-12).check()
    with pytest.raises(zn.ZnLoadError, match="four ramps"):
        zn.Timing(20e-12, 70e-12, 5e-9, 10e-9, 2e-12).check()


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def sources(text):
    return dict(re.findall(r"(?m)^vin(\w+) \w+ 0 pwl\((.*)\)$", text))


def setup(tmp_path):
    return zn.Setup(tmp_path / "header.spice", [tmp_path / "cells.spice"], tmp_path, VDD, {})


@pytest.mark.parametrize("kind, old, new", [("set", "0", "1.2"), ("reset", "1.2", "0")])
def test_the_withdrawal_starts_at_the_given_moment(tmp_path, kind, old, new):
    circuit_ = zn.circuit(emc8(), inverter(), 3e-15)
    first, _ = zn.deck(setup(tmp_path), circuit_, kind, timing())
    replay, stop = zn.deck(setup(tmp_path), circuit_, kind, timing(), withdraw_at=1.6e-9)
    assert sources(first)["i1"] == f"0 {old} 2.000000e-11 {old} 4.000000e-11 {new}"
    assert sources(replay)["i1"] == (f"0 {old} 2.000000e-11 {old} 4.000000e-11 {new} "
                                     f"1.600000e-09 {new} 1.620000e-09 {old}")
    assert sources(replay)["i8"] == sources(first)["i8"] == f"0 {old} 1.040000e-09 {old} 1.060000e-09 {new}"
    assert all(sources(replay)[pin] == sources(first)[pin] for pin in ("i2", "i7"))
    assert stop == pytest.approx(1.62e-9 + 10e-9)
    assert "cload zn 0 3.000000e-15" in replay
    assert "xreceiver z receiver vdd vss ucINV_X1" in replay


def test_a_port_the_bench_does_not_know_fails(tmp_path):
    circuit_ = zn.circuit(emc8(), inverter(), 3e-15)
    circuit_.receiver_ports = ["A", "Y", "VDD", "VSS", "VNW"]
    with pytest.raises(zn.ZnLoadError, match="port VNW of ucINV_X1"):
        zn.deck(setup(tmp_path), circuit_, "set", timing())


# ------------------------------------------------------------------------------
# runs on the schematic
# ------------------------------------------------------------------------------

def heavy_copy(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "cells/ucEMC8_CC.cdl", folder / "ucEMC8_CC.cdl")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                             "-i", str(HEAVY_ZN)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "ucEMC8_CC.cdl"


def command(*args, environment=None):
    result = subprocess.run([sys.executable, "-m", "ucslice.znload", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True, env=environment or os.environ.copy())
    figures = dict(re.findall(rf"(?m)^(\w+) = ({zn.NUMBER})$", result.stdout))
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stdout + result.stderr


def standalone(folder, schematic, load_ff):
    return command("--models", "mos_tt", "--vdd", VDD, "--temp", 27, "--netlist", schematic,
                   "--netlist", ROOT / "cells/ucINV_X1.cdl", "--load-ff", load_ff, "--dir", folder)


@pytest.fixture(scope="module")
def dipping(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dipping")
    status, figures, text = standalone(folder, ROOT / "cells/ucEMC8_CC.cdl", DIPPING_FF)
    assert status == 0, text
    return folder, figures


@pytest.fixture(scope="module")
def heavy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("heavy")
    status, figures, text = standalone(folder / "run", heavy_copy(folder / "cell"), 1.0)
    assert status == 0, text
    return figures


def logged(path, name):
    match = re.search(rf"(?m)^{name}\s*=\s*({zn.NUMBER})", Path(path).read_text())
    assert match, f"{path} holds no {name}"
    return float(match.group(1))


@pytest.mark.parametrize("kind", ["set", "reset"])
def test_the_replay_withdraws_at_the_receiver_crossing(dipping, kind):
    folder, _ = dipping
    crossing = logged(folder / f"{kind}_first.log", "ucm_receiver")
    points = sources((folder / f"{kind}_replay.sp").read_text())["i1"].split()
    assert float(points[-4]) == pytest.approx(crossing, abs=1e-15)
    assert float(points[-2]) == pytest.approx(crossing + 20e-12, abs=1e-15)
    assert crossing > logged(folder / f"{kind}_first.log", "ucm_output")


def hand_deck(folder, kind, withdraw_at):
    """The write written out by hand, with its own step. The dip runs from the first turn of Z
    after the withdrawal to the next, found where the slope of Z changes sign."""
    environment = os.environ | kit.start_up(folder)
    netlists = [contest.convert(ROOT / f"cells/{cell}.cdl", cell, folder / f"{cell}.spice") for cell in ("ucEMC8_CC", "ucINV_X1")]
    old, new = (0, VDD) if kind == "set" else (VDD, 0)
    edge, back = ("rise", "fall") if kind == "set" else ("fall", "rise")
    rest = f"pwl(0 {old} 20p {old} 40p {new} {withdraw_at:.6e} {new} {withdraw_at + 20e-12:.6e} {old})"
    deck = f"""* hand check of the ZN load bench, {kind}
.lib "{kit.models()}" mos_tt
.temp 27
.include "{netlists[0]}"
.include "{netlists[1]}"
xcell a b c d e f g h z zn vdd 0 ucEMC8_CC
xnext z y vdd 0 ucINV_X1
vdd vdd 0 {VDD}
cz zn 0 {DIPPING_FF}f
va a 0 {rest}
{chr(10).join(f"v{pin} {pin} 0 pwl(0 {old} 20p {old} 40p {new})" for pin in "bcdefg")}
vh h 0 pwl(0 {old} 1.04n {old} 1.06n {new})
.control
tran 1p {withdraw_at + 10e-9:.6e}
meas tran written trig v(h) val=0.6 {edge}=1 targ v(z) val=0.6 td=1n {edge}=1
let slope = deriv(v(z))
meas tran turn when slope=0 td={withdraw_at:.6e} {back}=1
meas tran again when slope=0 td=$&turn {edge}=1
meas tran first find v(z) at=$&turn
meas tran second find v(z) at=$&again
quit
.endc
.end
"""
    (folder / "hand.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    values = dict(re.findall(rf"(?m)^(\w+)\s*=\s*({zn.NUMBER})", result.stdout))
    assert {"written", "first", "second"} <= set(values), result.stdout + result.stderr
    return float(values["written"]) * 1e9, 100 * abs(float(values["first"]) - float(values["second"])) / VDD


@pytest.mark.parametrize("kind", ["set", "reset"])
def test_the_figures_agree_with_a_hand_deck(dipping, tmp_path, kind):
    folder, figures = dipping
    written, dip = hand_deck(tmp_path, kind, logged(folder / f"{kind}_first.log", "ucm_receiver"))
    assert figures[f"{kind}_ns"] == pytest.approx(written, abs=0.002)
    assert 1.0 < dip < 10.0
    assert figures[f"{kind}_hold_pct"] == pytest.approx(dip, abs=0.3)


def test_set_and_reset_differ(dipping):
    _, figures = dipping
    assert figures["set_hold_pct"] != pytest.approx(figures["reset_hold_pct"], abs=1.0)


@pytest.mark.parametrize("kind", ["set", "reset"])
def test_a_heavy_zn_inside_the_cell_fails_the_hold(heavy, kind):
    limit = zn.row_limits(ROOT / "signoff/core.toml", "emc8cc_zn_load")
    assert heavy[f"{kind}_hold_pct"] > limit[f"{kind}_hold_pct"]
    assert heavy[f"{kind}_ns"] <= limit[f"{kind}_ns"]


def test_the_clean_schematic_holds_at_the_same_load(tmp_path):
    status, figures, text = standalone(tmp_path, ROOT / "cells/ucEMC8_CC.cdl", 1.0)
    assert status == 0, text
    assert figures["set_hold_pct"] < 1 and figures["reset_hold_pct"] < 1


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def test_a_load_of_its_own_is_refused_under_signoff():
    status, _, text = command("--load-ff", 3)
    assert status == 1 and "standalone" in text


def test_a_run_without_signoff_variables_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    status, _, text = command("--lib", "build/lib/{corner}/ucEMC8_CC.lib", environment=environment)
    assert status == 1 and "not set" in text


@pytest.mark.parametrize("attribute", ["", "max_capacitance : abc;"])
def test_a_liberty_without_a_load_fails_the_command(tmp_path, attribute):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt/cell.lib").write_text(LIBERTY % ("pf", attribute))
    environment = os.environ | {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
                                "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": str(tmp_path)}
    status, figures, text = command("--lib", tmp_path / "{corner}/cell.lib", environment=environment)
    assert status == 1 and "max_capacitance" in text
    assert not figures


def test_a_standalone_run_without_a_load_fails(tmp_path):
    status, _, text = command("--models", "mos_tt", "--vdd", VDD, "--temp", 27, "--netlist",
                              ROOT / "cells/ucEMC8_CC.cdl", "--dir", tmp_path)
    assert status == 1 and "no load" in text


def test_standalone_run_without_netlists_fails(tmp_path):
    with pytest.raises(zn.ZnLoadError, match="no netlist"):
        zn.standalone_setup("mos_tt", 1.2, 27, [], tmp_path, ["ucEMC8_CC", "ucINV_X1"])
