# ==============================================================================
# test_pulse_contest.py : pulse contests of ucHITLAT at 5 sigma
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import astuple
from pathlib import Path

import pytest

import shared
from ucslice import cdl, contest, mismatch

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
HITLAT = ROOT / "cells/ucHITLAT.cdl"
FIXTURE = ROOT / "tests/cases/hitlat_tt.lib"

NMOS_DELVTO_MM, NMOS_FACTUO_MM = 0.0039, 0.005
PMOS_DELVTO_MM, PMOS_FACTUO_MM = 0.0022, 0.0033

# +1 weaker, -1 stronger; the hit stack and the loop devices that close the set
# are weakened, the pull-up stack that holds QB high is strengthened
SET_SIDES = {"XMNR1": -1, "XMNR2": -1, "XMPR": +1, "XMNB1": +1, "XMNB2": +1, "XMNH1": +1,
             "XMNH2": +1, "XMNQ": +1, "XMPB": -1, "XMPH": -1, "XMPQ": -1, "XMNI": -1, "XMPI": +1,
             "XMNO": -1, "XMPO": +1}
RESET_SIDES = {name: -sign for name, sign in SET_SIDES.items()}
SIDE = {+1: "weaker", -1: "stronger"}

# node voltages at 1.2 V with the pulse input high; p1 (set) and n1 (reset) float there
SET_STATE = {"hit": 1.2, "rst": 0.0, "q": 1.2, "rb": 1.2, "qb": 0.0, "qi": 1.2, "n1": 0.0, "p1": 0.7}
RESET_STATE = {"hit": 0.0, "rst": 1.2, "q": 0.0, "rb": 0.0, "qb": 1.2, "qi": 0.0, "n1": 0.4, "p1": 1.2}


def command(*args, environment=None):
    result = subprocess.run([sys.executable, "-m", "ucslice.contest", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True, env=environment or os.environ.copy())
    figures = dict(re.findall(rf"(?m)^(\w+) = ({contest.NUMBER})$", result.stdout))
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stdout + result.stderr


def standalone(folder, *extra, section="mos_tt", vdd=1.2, temp=27, lib=FIXTURE):
    return command("--cell", "ucHITLAT", "--pulse", "HIT", "--pulse", "RST", "--sigma", 5,
                   "--models", section, "--vdd", vdd, "--temp", temp, "--netlist", HITLAT,
                   "--dir", folder, *(["--lib", lib] if lib else []), *extra)


def liberty_copy(tmp_path, old, new, count=1):
    text = FIXTURE.read_text()
    assert text.count(old) >= count
    path = tmp_path / "hitlat_tt.lib"
    path.write_text(text.replace(old, new, count))
    return path


def shifts_file(path):
    rows = path.read_text().splitlines()[1:]
    return {words[0]: words[1] for words in map(str.split, rows)}


def signoff_environment(tmp_path, **changes):
    return shared.signoff_environment(tmp_path, HITLAT, "ucHITLAT", **changes)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hitlat")
    status, figures, text = standalone(folder)
    return folder, status, figures, text


# ------------------------------------------------------------------------------
# plans
# ------------------------------------------------------------------------------

def test_hitlat_plans_in_either_order():
    schematic = cdl.read(HITLAT, "ucHITLAT")
    plans = contest.pulse_plans(schematic, ["HIT", "RST"])
    assert contest.pulse_plans(schematic, ["RST", "HIT"]) == plans
    setting, resetting = plans["set"], plans["reset"]
    assert (setting.last, setting.preset, setting.before, setting.after) == ("HIT", "RST", 0, 1)
    assert (resetting.last, resetting.preset, resetting.before, resetting.after) == ("RST", "HIT", 1, 0)
    assert setting.end == {"HIT": 1, "RST": 0} and resetting.end == {"HIT": 0, "RST": 1}
    assert setting.start == resetting.start == {"HIT": 0, "RST": 0}


@pytest.mark.parametrize("cell, pins, message", [
    ("ucHITLAT", ["HIT", "HIT"], "cannot both"),
    ("ucHITLAT", ["HIT"], "takes two inputs"),
    ("ucHITLAT", ["HIT", "CLK"], "no input CLK"),
    ("ucC2", ["A", "B"], "B high does not fix Z"),
])
def test_pulses_that_do_not_set_and_reset_fail(cell, pins, message):
    with pytest.raises(contest.ContestError, match=message):
        contest.pulse_plans(cdl.read(ROOT / f"cells/{cell}.cdl", cell), pins)


def test_pulse_that_leaves_the_output_fails(tmp_path):
    path = tmp_path / "ucTESTR.cdl"
    path.write_text(".SUBCKT ucTESTR S R Q VDD VSS\n*.PININFO S:I R:I Q:O VDD:B VSS:B\n*.FUNCTION Q = !R & Q\n"
                    "M0 Q R VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(contest.ContestError, match="a pulse on S does not move Q from 0"):
        contest.pulse_plans(cdl.read(path), ["S", "R"])


# ------------------------------------------------------------------------------
# width from the Liberty
# ------------------------------------------------------------------------------

def test_widths_and_edges_read_from_the_liberty():
    # first index 0.02 ns between 20 % and 80 %, so 0.02 / 0.6 ns rail to rail
    setting = contest.liberty_pulse(FIXTURE, "ucHITLAT", "HIT")
    resetting = contest.liberty_pulse(FIXTURE, "ucHITLAT", "RST")
    assert astuple(setting) == pytest.approx((150e-12, 0.02e-9 / 0.6, 0.02e-9 / 0.6), rel=1e-9)
    assert resetting.width == pytest.approx(130e-12, rel=1e-9)


def test_library_units_and_thresholds_scale_the_pulse(tmp_path):
    text = FIXTURE.read_text().replace('"1ns"', '"1ps"').replace('"0.02, 0.25, 2.5"', '"20, 250, 2500"')
    text = text.replace('"0.15, 0.3, 1.2"', '"150, 300, 1200"')
    text = re.sub(r"slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10", text)
    text = re.sub(r"slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90", text)
    path = tmp_path / "hitlat_ps.lib"
    path.write_text(text)
    found = contest.liberty_pulse(path, "ucHITLAT", "HIT")
    assert astuple(found) == pytest.approx((150e-12, 20e-12 / 0.8, 20e-12 / 0.6), rel=1e-9)


HIT_TIMING = """      timing () {
        related_pin : "HIT";
        timing_type : min_pulse_width;"""


@pytest.mark.parametrize("old, new, message", [
    (HIT_TIMING, HIT_TIMING.replace("min_pulse_width", "min_pulse_width_low"), "0 min_pulse_width"),
    ("rise_constraint (mpw_template) {\n          index_1 (\"0.02, 0.25, 2.5\");\n          values (\"0.15",
     "fall_constraint (mpw_template) {\n          index_1 (\"0.02, 0.25, 2.5\");\n          values (\"0.15", "0 min_pulse_width"),
    ('related_pin : "HIT"', 'related_pin : "RST"', "related_pin 'RST', not HIT"),
    ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 40", "is not 50"),
    ("  slew_derate_from_library : 1;\n", "", "slew_derate_from_library is None"),
    ("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 20", "span 0%"),
    ('values ("0.15, 0.3, 1.2")', 'values ("0, 0.3, 1.2")', "is 0 s"),
    ('values ("0.15, 0.3, 1.2")', 'values ("0.15, 0.3")', "rows of"),
    ('time_unit : "1ns"', 'time_unit : "1 parsec"', "time_unit"),
])
def test_liberty_without_a_usable_width_fails(tmp_path, old, new, message):
    path = liberty_copy(tmp_path, old, new)
    with pytest.raises(contest.ContestError, match=re.escape(message)):
        contest.liberty_pulse(path, "ucHITLAT", "HIT")


def test_two_width_groups_fail(tmp_path):
    text = FIXTURE.read_text()
    group = text[text.index(HIT_TIMING):text.index("    }\n    pin (RST)")]
    path = liberty_copy(tmp_path, HIT_TIMING, group + HIT_TIMING)
    with pytest.raises(contest.ContestError, match="2 min_pulse_width"):
        contest.liberty_pulse(path, "ucHITLAT", "HIT")


@pytest.mark.parametrize("cell, pin, message", [("ucHITLAT", "CLK", "no pin CLK"), ("ucC2", "A", "no cell ucC2")])
def test_unknown_cell_or_pin_fails(cell, pin, message):
    with pytest.raises(contest.ContestError, match=message):
        contest.liberty_pulse(FIXTURE, cell, pin)


# ------------------------------------------------------------------------------
# limits of the drawn pulse
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, fails", [(0.19e-12, False), (-0.19e-12, False), (0.21e-12, True), (-0.21e-12, True)])
def test_drawn_width_must_match(offset, fails):
    pulse = contest.Pulse(150e-12, 33e-12, 33e-12)
    values = {"ucm_width": 150e-12 + offset}
    if fails:
        with pytest.raises(contest.ContestError, match="wide, not 150 ps"):
            contest.check_width(values, pulse, "here")
    else:
        contest.check_width(values, pulse, "here")


def test_missing_width_measure_fails():
    with pytest.raises(contest.ContestError, match="printed no ucm_width"):
        contest.check_width({}, contest.Pulse(150e-12, 33e-12, 33e-12), "here")


def test_pulse_shorter_than_its_edges_fails():
    options = contest.arguments(["--cell", "ucHITLAT"])
    preset, rise, fall, stop = contest.pulse_times(contest.Pulse(30e-12, 20e-12, 40e-12), options)
    assert fall == pytest.approx(rise + 10e-12 + 30e-12 - 20e-12)
    with pytest.raises(contest.ContestError, match="shorter than its edges"):
        contest.pulse_times(contest.Pulse(29.9e-12, 20e-12, 40e-12), options)


# ------------------------------------------------------------------------------
# directions
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return mismatch.read_netlist(contest.convert(HITLAT, "ucHITLAT", folder / "ucHITLAT.spice"), "ucHITLAT")


@pytest.mark.parametrize("state, sides", [(SET_STATE, SET_SIDES), (RESET_STATE, RESET_SIDES)])
def test_directions_follow_the_written_state(netlist, state, sides):
    assert mismatch.directions(netlist, state, 1.2) == sides


@pytest.mark.parametrize("corner, vdd, temp", [("mos_ss", 1.08, -40), ("mos_ss", 1.08, 125),
                                               ("mos_sf", 1.08, -40), ("mos_fs", 1.08, -40)])
def test_directions_at_the_sizing_corners(tmp_path, corner, vdd, temp):
    schematic = cdl.read(HITLAT, "ucHITLAT")
    setup = contest.standalone_setup(corner, vdd, temp, HITLAT, tmp_path, "ucHITLAT")
    found = mismatch.read_netlist(setup.netlist, "ucHITLAT")
    for kind, sides in (("set", SET_SIDES), ("reset", RESET_SIDES)):
        chosen = contest.pulse_plans(schematic, ["HIT", "RST"])[kind]
        text = contest.run_deck(setup, f"{kind}_op", contest.op_deck(setup, schematic, found, chosen))
        voltages = contest.voltages(setup, text, f"{kind}_op")
        assert mismatch.directions(found, voltages, vdd, expected={"q": chosen.after}) == sides


# ------------------------------------------------------------------------------
# the bench
# ------------------------------------------------------------------------------

def test_typical_pulse_contest_prints_both_times(typical):
    folder, status, figures, text = typical
    assert status == 0, text
    assert figures["set_width_ps"] == pytest.approx(150) and figures["reset_width_ps"] == pytest.approx(130)
    for kind in ("set", "reset"):
        assert 0.05 < figures[f"{kind}_ns"] < 0.5
        assert shifts_file(folder / f"{kind}_shifts.txt") == {name: SIDE[sign] for name, sign in
                                                              (SET_SIDES if kind == "set" else RESET_SIDES).items()}


def test_set_time_agrees_with_a_hand_deck(typical, tmp_path):
    folder, status, figures, text = typical
    assert status == 0, text
    alters = []
    devices = cdl.read(HITLAT, "ucHITLAT").devices

    # parallel fingers share one shift, from their summed width
    def fingers(device):
        drain, gate, source, _ = device.nets
        return (device.model, gate, frozenset((drain, source)))

    for device in devices:
        kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
        sign = SET_SIDES["X" + device.name]
        delvto_mm, factuo_mm = (NMOS_DELVTO_MM, NMOS_FACTUO_MM) if kind == "nmos" else (PMOS_DELVTO_MM, PMOS_FACTUO_MM)
        width = sum(other.um("w") for other in devices if fingers(other) == fingers(device))
        root_area = math.sqrt(width * device.um("l"))
        name = "x" + device.name.lower()
        alters.append(f"alter @n.xdut.{name}.nsg13_lv_{kind}[delvto] = {sign * 5 * delvto_mm / root_area:.9g}")
        alters.append(f"alter @n.xdut.{name}.nsg13_lv_{kind}[factuo] = {1 - sign * 5 * factuo_mm / root_area:.9g}")
    newline = "\n"
    netlist = contest.convert(HITLAT, "ucHITLAT", tmp_path / "ucHITLAT.spice")
    # 150 ps from 50 % to 50 % with 33.33 ps edges: the fall starts 150 ps after the rise
    deck = f"""* ucHITLAT set by a 150 ps HIT pulse at 5 sigma, by hand
.lib "{MODELS}/models/cornerMOSlv.lib" mos_tt
.temp 27
.include "{netlist}"
xdut hit rst q vdd vss ucHITLAT
vvdd vdd 0 1.2
vvss vss 0 0
vrst rst 0 pwl(0 1.2 0.5n 1.2 0.53333n 0)
vhit hit 0 pwl(0 0 3n 0 3.03333n 1.2 3.15n 1.2 3.18333n 0)
cq q 0 10f
.control
{newline.join(alters)}
tran 0.5p 8n 0 0.5p
meas tran hand_set trig v(hit) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran hand_end find v(q) at=8n
quit
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    environment = os.environ | contest.kit.start_up(tmp_path)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not contest.failures(output), output
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(hand_\w+)\s*=\s*({contest.NUMBER})", output)}
    assert found["hand_end"] > 1.1
    assert figures["set_ns"] == pytest.approx(found["hand_set"] * 1e9, rel=0.03)


def test_signoff_mode_reads_the_corner_liberty(typical, tmp_path):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "hitlat_tt.lib").write_text(FIXTURE.read_text())
    status, figures, text = command("--cell", "ucHITLAT", "--pulse", "HIT", "--pulse", "RST", "--sigma", 5,
                                    "--lib", cases / "hitlat_{corner}.lib",
                                    environment=signoff_environment(tmp_path))
    assert status == 0, text
    for name, value in typical[2].items():
        assert figures[name] == pytest.approx(value, rel=1e-3)


def test_short_pulse_loses_the_set_only(tmp_path):
    lib = liberty_copy(tmp_path, 'values ("0.15, 0.3, 1.2")', 'values ("0.06, 0.3, 1.2")')
    status, figures, text = standalone(tmp_path / "run", section="mos_ss", vdd=1.08, temp=-40, lib=lib)
    assert status == 0, text
    assert "set_ns" not in figures and "reset_ns" in figures
    assert "ucHITLAT set contest lost" in text


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    status, figures, text = standalone(tmp_path / "run", lib=tmp_path / "none.lib")
    assert status != 0 and not figures and "none.lib is missing" in text


def test_liberty_without_the_width_fails_the_bench(tmp_path):
    lib = liberty_copy(tmp_path, "min_pulse_width", "min_pulse_width_low", 2)
    status, figures, text = standalone(tmp_path / "run", lib=lib)
    assert status != 0 and not figures and "0 min_pulse_width" in text


def test_no_width_given_fails(tmp_path):
    status, figures, text = standalone(tmp_path / "run", lib=None)
    assert status != 0 and not figures and "no pulse width" in text


def test_corner_pattern_without_a_corner_fails(tmp_path):
    environment = signoff_environment(tmp_path, SIGNOFF_CORNER=None)
    status, figures, text = command("--cell", "ucHITLAT", "--pulse", "HIT", "--pulse", "RST",
                                    "--lib", "tests/cases/hitlat_{corner}.lib", environment=environment)
    assert status != 0 and not figures and "SIGNOFF_CORNER is not set" in text


@pytest.mark.parametrize("extra, message", [(["--width-ps", 150], "standalone runs"),
                                            (["--least-ps", 40, 300], "standalone runs")])
def test_hand_widths_are_refused_under_signoff(tmp_path, extra, message):
    status, figures, text = command("--cell", "ucHITLAT", "--pulse", "HIT", "--pulse", "RST", *extra,
                                    environment=signoff_environment(tmp_path))
    assert status != 0 and not figures and message in text


def test_width_without_pulses_is_refused(tmp_path):
    status, figures, text = command("--cell", "ucC2", "--lib", FIXTURE, environment=signoff_environment(tmp_path))
    assert status != 0 and "belong to pulse contests" in text


# ------------------------------------------------------------------------------
# least width
# ------------------------------------------------------------------------------

def search(monkeypatch, threshold, low, high, steps):
    """least_width against a contest that wins from `threshold` s up."""
    def fake(setup, schematic, netlist, spreads, kind, options, pulse, chosen):
        if pulse.width < threshold:
            raise contest.ContestLost("lost")
        return 0.2
    monkeypatch.setattr(contest, "contest", fake)
    options = contest.arguments(["--cell", "ucHITLAT", "--ramp-ns", "0.0333"])
    chosen = contest.Plan("set", ["HIT", "RST"], "Q", "HIT", {}, {}, 0, 1, "RST")
    return contest.least_width(None, None, None, None, chosen, options, low, high, steps)


@pytest.mark.parametrize("threshold, found", [(100e-12, 104e-12), (96.1e-12, 104e-12), (95.9e-12, 96e-12)])
def test_search_halves_towards_the_least_winning_width(monkeypatch, threshold, found):
    assert search(monkeypatch, threshold, 40e-12, 168e-12, 4) == pytest.approx(found)


def test_search_reports_a_winning_low_and_a_losing_high(monkeypatch):
    assert search(monkeypatch, 200e-12, 40e-12, 168e-12, 4) is None
    with pytest.raises(contest.ContestError, match="already wins"):
        search(monkeypatch, 30e-12, 40e-12, 168e-12, 4)


def test_search_result_wins_and_one_step_less_loses(tmp_path):
    status, figures, text = standalone(tmp_path / "run", "--least-ps", 40, 200, "--steps", 4, "--ramp-ns", 0.0333,
                                       lib=None)
    assert status == 0, text
    step = (200 - 40) / 2 ** 4
    for kind in ("set", "reset"):
        least = figures[f"{kind}_least_ps"]
        for width, wins in ((least, True), (least - step, False)):
            status, found, text = standalone(tmp_path / f"{kind}_{width:g}", "--width-ps", width,
                                             "--ramp-ns", 0.0333, lib=None)
            assert status == 0, text
            assert (f"{kind}_ns" in found) == wins, (kind, width, text)
