# ==============================================================================
# test_latch.py : arcs and constraints of the reset-dominant latch
# ==============================================================================

import copy
import os
import re
import subprocess
from pathlib import Path

import pytest

from ucslice import characterise as ch
from ucslice import contest, logic, mismatch

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/core.limits.toml"
SETTINGS = ROOT / "tech/characterise.toml"
SLEW = 0.02e-9
RAMP = SLEW / 0.6


def options(steps=11, **constraints):
    found = copy.deepcopy(ch.settings(SETTINGS))
    found["tables"]["slews_ns"] = [SLEW * 1e9]
    found["tables"]["loads_pf"] = [0.001]
    found["constraints"].update({"slews_ns": [SLEW * 1e9], "steps": steps} | constraints)
    return found


def latch_cell(tmp_path, settings_=None):
    netlist = contest.convert(ROOT / "cells/ucHITLAT.cdl", "ucHITLAT", tmp_path / "ucHITLAT.spice")
    return ch.load_cell("ucHITLAT", ROOT / "cells", netlist, None, settings_ or options())


def fake_cell(function, inputs=("S", "R")):
    behaviour = logic.Behaviour(list(inputs), {"Q": function})
    return ch.Cell("ucTEST", [*inputs, "Q", "VDD", "VSS"], list(inputs), ["Q"], behaviour, Path("x"), 1.0, 1.0,
                   ("QB",), True)


def race_named(races, name):
    return next(race for race in races if race.name == name)


# ------------------------------------------------------------------------------
# settings and function
# ------------------------------------------------------------------------------

def test_the_settings_name_set_and_reset_of_ucHITLAT(tmp_path):
    cell = latch_cell(tmp_path)
    assert ch.latch_pins(cell, options()) == ("HIT", "RST")
    assert [race.name for race in ch.races(cell, options())] == [
        "pulse-HIT", "pulse-RST", "recovery-RST-HIT", "removal-RST-HIT"]


def test_a_cell_not_listed_has_no_constraints():
    cell = fake_cell("!R & (S | Q)")
    assert ch.races(cell, options()) == []


@pytest.mark.parametrize("entry, message", [
    ("S", "not a table"),
    ({"set": "S"}, "must name set and reset"),
    ({"set": "S", "reset": "S"}, "must name set and reset"),
    ({"set": "S", "reset": "R", "enable": "R"}, "must name set and reset"),
    ({"set": "S", "reset": "NOPIN"}, "must name set and reset"),
    ({"set": "R", "reset": "S"}, "no reset-dominant latch"),
])
def test_garbled_latch_entries_fail(entry, message):
    settings_ = options()
    settings_["latch"] = {"ucTEST": entry}
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.races(fake_cell("!R & (S | Q)"), settings_)


@pytest.mark.parametrize("function", ["S | !R & Q", "S & !R", "!R & S | Q & S"])
def test_a_function_that_is_no_reset_dominant_latch_is_refused(function):
    settings_ = options()
    settings_["latch"] = {"ucTEST": {"set": "S", "reset": "R"}}
    with pytest.raises(ch.CharacteriseError, match="no reset-dominant latch|one stored output"):
        ch.races(fake_cell(function), settings_)


@pytest.mark.parametrize("key, value, message", [
    ("slews_ns", [0.25, 0.02], "rising list"),
    ("slews_ns", [], "rising list"),
    ("slews_ns", [0.02, "0.25"], "rising list"),
    ("pushout_pct", 0, "percentage"),
    ("pushout_pct", float("nan"), "percentage"),
    ("moved_pct", "1", "percentage"),
    ("shortfall_pct", 100, "percentage"),
    ("steps", 0, "count"),
    ("steps", 2.5, "count"),
    ("steps", True, "count"),
    ("pulse_guard", 0.99, "factor"),
    ("pulse_guard", 1.43, "factor"),
    ("pulse_guard", "1.2", "factor"),
])
def test_garbled_constraint_settings_fail(tmp_path, key, value, message):
    settings_ = options()
    settings_["constraints"][key] = value
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.races(latch_cell(tmp_path), settings_)


def test_pulse_guard_just_under_its_cap_is_taken(tmp_path):
    settings_ = options(pulse_guard=1.42)
    assert [race.kind for race in ch.races(latch_cell(tmp_path), settings_)][:2] == ["pulse", "pulse"]


def test_missing_constraint_settings_fail(tmp_path):
    settings_ = options()
    del settings_["constraints"]
    with pytest.raises(ch.CharacteriseError, match="no constraints table"):
        ch.races(latch_cell(tmp_path), settings_)


# ------------------------------------------------------------------------------
# arcs of one edge and the lead-in
# ------------------------------------------------------------------------------

def test_set_pin_has_a_rise_arc_only_and_a_lead_from_reset(tmp_path):
    cell = latch_cell(tmp_path)
    jobs = ch.arc_jobs(cell, [(SLEW, 1e-15)])
    hit = [job for job in jobs if job.related == "HIT"]
    assert len(hit) == 1
    assert hit[0].outputs == {"Q": (1, None)}
    assert hit[0].first == logic.Side((0, 0), (0,))
    assert hit[0].start == logic.Side((0, 1), (0,)) and hit[0].lead == ("RST",)
    senses = {(job.related, edge) for job in jobs for edges in job.outputs.values() for edge in edges if edge is not None}
    assert senses == {("HIT", 1), ("RST", 0), ("RST", 1)}


def test_every_job_of_a_hidden_state_starts_where_the_inputs_set_the_output(tmp_path):
    cell = latch_cell(tmp_path)
    for job in ch.arc_jobs(cell, [(SLEW, 1e-15)]):
        assert ch.forces(cell, job.start)
        side = job.start
        for pin in job.lead:
            side = cell.behaviour.flip(side, pin)
        assert side == job.first
        assert job.related not in job.lead


def test_a_held_state_that_no_input_sets_fails():
    cell = fake_cell("S&R | Q")
    with pytest.raises(ch.CharacteriseError, match="no input state sets the outputs"):
        ch.forcing_start(cell, logic.Side((0, 0), (0,)), "S")


def test_lead_comes_before_the_measured_edges(tmp_path):
    cell = latch_cell(tmp_path)
    job = next(job for job in ch.arc_jobs(cell, [(SLEW, 1e-15)]) if job.related == "HIT")
    events, _ = ch.schedule(job, SLEW, 1e-15, options())
    assert [(pin, level) for _, pin, level, *_ in events] == [("RST", 0), ("HIT", 1), ("HIT", 0)]


def hand_deck(folder, edges, starts, measures, stop, q_start=0.0):
    """A deck of straight input edges [(pin, 50 % time, ramp, new level)] at tt; returns {measure: value}."""
    root = os.environ["PDK_ROOT"]
    lines = ["* hand check of ucHITLAT", f'.lib "{root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt',
             f'.include "{folder.parent / "ucHITLAT.spice"}"', ".temp 27",
             "xdut hit rst q vdd vss ucHITLAT", "vdd vdd 0 1.2", "vss vss 0 0", "cq q 0 1f"]
    for pin in ("hit", "rst"):
        level, points = starts[pin], [f"0 {starts[pin] * 1.2:g}"]
        for name, middle, ramp, new in edges:
            if name == pin:
                points += [f"{middle - ramp / 2:.6e} {level * 1.2:g}", f"{middle + ramp / 2:.6e} {new * 1.2:g}"]
                level = new
        lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    lines += [f".ic v(q)={q_start}", f".tran 0.5p {stop:.6e} 0 0.5p", *measures, ".end"]
    folder.mkdir(parents=True)
    ch.spiceinit(folder, ch.settings(SETTINGS))
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return {name: float(value) for name, value in re.findall(r"^(hand\w*)\s*=\s*(\S+)", result.stdout, re.M)}


def test_set_delay_agrees_with_a_hand_deck(tmp_path):
    settings_ = options()
    written, _ = ch.characterise(["ucHITLAT"], [ch.corner(LIMITS, "tt")], settings_, ROOT / "cells",
                                 latch_cell(tmp_path).netlist, None, tmp_path / "lib", 2, log=lambda text: None)
    text = written["tt"][0].read_text()
    arc = re.search(r'related_pin : "HIT";\s*timing_sense : positive_unate;.*?cell_rise.*?values \( \\\s*"([^"]+)"', text, re.S)
    assert arc and "cell_fall" not in text[arc.start():text.index("internal_power", arc.start())]
    hit = 1.6e-9
    found = hand_deck(tmp_path / "hand", [("rst", 0.1e-9, RAMP, 0), ("hit", hit, RAMP, 1)], {"hit": 0, "rst": 1},
                      [f".meas tran hand trig v(hit) val=0.6 rise=1 targ v(q) val=0.6 rise=1"], 3e-9)
    assert float(arc.group(1)) == pytest.approx(found["hand"] * 1e9, rel=0.01)


# ------------------------------------------------------------------------------
# trials, parsing and the judgement
# ------------------------------------------------------------------------------

def crossings(points, share=0.5):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - share) * (v1 - share) < 0:
            found.append(t0 + (share - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("gap", [120e-12, -80e-12])
def test_trial_edges_are_the_gap_apart_at_half_supply(tmp_path, gap):
    cell = latch_cell(tmp_path)
    settings_ = options()
    race = race_named(ch.races(cell, settings_), "removal-RST-HIT")
    sources, middle, earlier, stop = ch.race_trial(race, cell, (SLEW, SLEW), gap, 1e-15, settings_)
    hit, rst = crossings(sources["HIT"]), crossings(sources["RST"])
    assert hit == [pytest.approx(middle, abs=1e-15)]
    assert rst == [pytest.approx(middle + gap, abs=1e-15)]
    assert earlier == pytest.approx(min(hit[0], rst[0]) - RAMP / 2)
    assert stop > max(hit[0], rst[0]) + 1e-9


def test_a_short_pulse_peaks_at_its_share_of_the_ramp():
    points = ch.shape(0, [(1e-9, 100e-12, 1), (1.03e-9, 100e-12, 0)])
    assert max(share for _, share in points) == pytest.approx(0.3)
    points = ch.shape(0, [(1e-9, 100e-12, 1), (1.2e-9, 100e-12, 0)])
    assert crossings(points) == [pytest.approx(1e-9), pytest.approx(1.2e-9)]


def switching_race():
    return ch.Race("pulse", "S", "S", (0, 1), ("R",), "S", "S", "Q", 0, 1)


def standing_race():
    return ch.Race("removal", "R", "S", (1, 1), (), "S", "R", "Q", 0, 0)


@pytest.mark.parametrize("delay, expected", [(100.99e-12, True), (101.01e-12, False), (None, False)])
def test_delay_just_past_the_pushout_fails(delay, expected):
    reference = (True, 100e-12, None)
    assert ch.works(switching_race(), (True, delay, None), reference, options()) is expected


@pytest.mark.parametrize("moved, expected", [(0.0399, True), (0.0401, False)])
def test_move_just_past_its_share_fails(moved, expected):
    reference = (True, None, 0.02)
    assert ch.works(standing_race(), (True, None, moved), reference, options()) is expected


@pytest.mark.parametrize("delays", [(102e-12, 100.5e-12), (100.5e-12, 102e-12)])
def test_a_point_still_met_short_of_its_bound_fails(delays):
    reference = (True, 100e-12, None)
    asked = []

    def run(gaps):
        asked.append(gaps)
        return [(True, delay, None) for delay in delays]

    with pytest.raises(ch.CharacteriseError, match=f"point {delays.index(100.5e-12)}: the cell still meets"):
        ch.short_of(switching_race(), [100e-12, 200e-12], [reference] * 2, run, options(), "test")
    assert asked == [[pytest.approx(70e-12), pytest.approx(140e-12)]]


def test_a_negative_bound_is_judged_further_below():
    asked = []

    def run(gaps):
        asked.append(gaps)
        return [(True, None, 0.5)]

    ch.short_of(standing_race(), [-100e-12], [(True, None, 0.0)], run, options(), "test")
    assert asked == [[pytest.approx(-130e-12)]]


def test_an_output_that_ends_wrong_fails_whatever_its_delay():
    assert not ch.works(switching_race(), (False, 100e-12, None), (True, 100e-12, None), options())


@pytest.mark.parametrize("thresholds", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_bisection_finds_each_point_its_own_least_gap(thresholds):
    race, settings_ = switching_race(), options(steps=14)

    def run(step, gaps):
        return [(gap >= threshold, 100e-12, None) for gap, threshold in zip(gaps, thresholds)]

    found, _ = ch.bisect(race, [0.0, 0.0], [1e-9, 1e-9], 14, run, settings_, "test")
    for value, threshold in zip(found, thresholds):
        assert threshold <= value < threshold + 1e-9 / 2 ** 14 + 1e-18


def test_bisection_of_a_cell_that_fails_at_the_long_gap_fails():
    def run(step, gaps):
        return [(False, None, None) for _ in gaps]

    with pytest.raises(ch.CharacteriseError, match="fails at the long gap"):
        ch.bisect(switching_race(), [0.0], [1e-9], 4, run, options(), "test")


def test_a_failed_delay_measure_is_a_cell_that_did_not_switch():
    text = ("@point 0\nucm_v = 1.2e+00\nucm_d = 8.1e-11 targ= 1e-10 trig= 2e-11\n@point 1\n"
            "Error: measure  ucm_d  trig(TARG) : out of interval\n meas tran ucm_d trig at=1e-10 targ v(q) "
            "val=0.6 rise=last failed!\nucm_v = 0.0e+00\n")
    found = ch.parse_race(text, 2)
    assert found[0]["ucm_d"] == pytest.approx(8.1e-11) and "ucm_d" not in found[1]


@pytest.mark.parametrize("text, message", [
    ("@point 0\n meas tran ucm_v find v(q) at=1e-9 failed!\n", "ucm_v"),
    ("@point 0\nucm_v = 1.2\n@point 1\ndoAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("@point 0\nucm_v = 1.2\n", "reached 1 of 2"),
    ("@point 0\nucm_v = 1.2\nucm_v = 1.1\n@point 1\nucm_v = 1.2\n", "printed twice"),
])
def test_other_failures_of_a_race_run_raise(text, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.parse_race(text, 2)


def test_a_point_without_its_end_level_fails():
    with pytest.raises(ch.CharacteriseError, match="no value of ucm_v"):
        ch.race_outcomes(switching_race(), ch.corner(LIMITS, "tt"), options(), {0: {"ucm_d": 1e-10}}, 1)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def test_recovery_table_runs_constrained_slews_down_and_related_across():
    settings_ = options()
    settings_["constraints"]["slews_ns"] = [0.02, 0.25]
    race = ch.Race("recovery", "RST", "HIT", (1, 1), (), "RST", "HIT", "Q", 0, 1)
    expected = [(2e-11, 2e-11), (2e-11, 2.5e-10), (2.5e-10, 2e-11), (2.5e-10, 2.5e-10)]
    assert ch.constraint_points(race, settings_) == [pytest.approx(pair) for pair in expected]
    text = "\n".join(ch.constraint_group(race, settings_, [1e-10, 2e-10, 3e-10, 4e-10], 1e-15))
    assert "timing_type : recovery_falling;" in text and 'related_pin : "HIT";' in text
    assert "fall_constraint (constraint_template)" in text
    assert re.search(r'index_1 \("0.02, 0.25"\);\s*index_2 \("0.02, 0.25"\);\s*values \( \\\s*"0.1, 0.2", \\\s*"0.3, 0.4"', text)


def test_pulse_width_is_a_one_axis_rise_constraint():
    race = switching_race()
    text = "\n".join(ch.constraint_group(race, options(), [7.5e-11], 1e-15))
    assert "timing_type : min_pulse_width;" in text and "rise_constraint (pulse_template)" in text
    assert "index_2" not in text and '"0.075"' in text


def test_merged_library_has_constraint_templates_only_with_a_constraint(tmp_path):
    tt, settings_ = ch.corner(LIMITS, "tt"), options()
    plain = tmp_path / "plain.lib"
    plain.write_text("\n".join(ch.header(tt, settings_) + ["  cell (ucA) {", "  }", "}"]) + "\n")
    timed = tmp_path / "timed.lib"
    group = ch.constraint_group(switching_race(), settings_, [7.5e-11], 1e-15)
    timed.write_text("\n".join(ch.header(tt, settings_, constrained=True) + ["  cell (ucB) {", *group, "  }", "}"]) + "\n")
    alone = ch.merge([plain], tt, settings_, tmp_path / "alone.lib").read_text()
    both = ch.merge([plain, timed], tt, settings_, tmp_path / "both.lib").read_text()
    assert "constraint_template" not in alone
    assert both.count("lu_table_template (pulse_template)") == 1


# ------------------------------------------------------------------------------
# constraints against hand decks
# ------------------------------------------------------------------------------

LONG = 1.6e-9


def measured(tmp_path, name):
    cell, settings_ = latch_cell(tmp_path), options()
    race = race_named(ch.races(cell, settings_), name)
    found, _ = ch.measure_race(race, cell, ch.corner(LIMITS, "tt"), settings_, tmp_path / name)
    return found[0]


def pulse_delay(tmp_path, tag, width):
    hit = 1.6e-9
    edges = [("rst", 0.1e-9, RAMP, 0), ("hit", hit, RAMP, 1), ("hit", hit + width, RAMP, 0)]
    found = hand_deck(tmp_path / tag, edges, {"hit": 0, "rst": 1},
                      [".meas tran hand trig v(hit) val=0.6 rise=1 targ v(q) val=0.6 rise=last",
                       ".meas tran hand_end find v(q) at=4.9n"], 5e-9)
    return found.get("hand") if found.get("hand_end", 0) > 1.18 else None


def test_set_pulse_width_agrees_with_hand_decks(tmp_path):
    stated = measured(tmp_path, "pulse-HIT") / options()["constraints"]["pulse_guard"]
    long = pulse_delay(tmp_path, "long", LONG)
    above = pulse_delay(tmp_path, "above", stated * 1.05)
    below = pulse_delay(tmp_path, "below", stated * 0.95)
    assert 20e-12 < stated < 300e-12
    assert above is not None and above <= long * 1.01
    assert below is None or below > long * 1.01


def recovery_delay(tmp_path, tag, gap):
    rst = 1.6e-9
    edges = [("rst", rst, RAMP, 0), ("hit", rst + gap, RAMP, 0)]
    found = hand_deck(tmp_path / tag, edges, {"hit": 1, "rst": 1},
                      [".meas tran hand trig v(rst) val=0.6 fall=1 targ v(q) val=0.6 rise=last",
                       ".meas tran hand_end find v(q) at=4.9n"], 5e-9)
    return found.get("hand") if found.get("hand_end", 0) > 1.18 else None


def test_recovery_agrees_with_hand_decks(tmp_path):
    stated = measured(tmp_path, "recovery-RST-HIT")
    long = recovery_delay(tmp_path, "long", LONG)
    above = recovery_delay(tmp_path, "above", stated * 1.05)
    below = recovery_delay(tmp_path, "below", stated * 0.95)
    assert 20e-12 < stated < 300e-12
    assert above is not None and above <= long * 1.01
    assert below is None or below > long * 1.01


def removal_move(tmp_path, tag, gap):
    hit = 1.6e-9
    edges = [("hit", hit, RAMP, 0), ("rst", hit + gap, RAMP, 0)]
    found = hand_deck(tmp_path / tag, edges, {"hit": 1, "rst": 1},
                      [".meas tran hand max v(q) from=1.4n to=4.9n", ".meas tran hand_end find v(q) at=4.9n"], 5e-9)
    return found["hand"] / 1.2 if found["hand_end"] < 0.02 else None


def test_removal_agrees_with_hand_decks(tmp_path):
    stated = measured(tmp_path, "removal-RST-HIT")
    long = removal_move(tmp_path, "long", LONG)
    above = removal_move(tmp_path, "above", stated + 0.05 * abs(stated))
    below = removal_move(tmp_path, "below", stated - 0.05 * abs(stated))
    assert -300e-12 < stated < 0
    share = options()["constraints"]["moved_pct"] / 100
    assert above is not None and above <= long + share
    assert below is None or below > long + share


# ------------------------------------------------------------------------------
# margin of the stated set pulse against mismatch
# ------------------------------------------------------------------------------

def written_set(vdd):
    """Net levels of the schematic once a set pulse has ended: HIT and RST low, Q high."""
    return {"hit": 0.0, "rst": 0.0, "q": vdd, "qb": 0.0, "qi": vdd, "rb": vdd, "n1": 0.0, "p1": vdd,
            "vdd": vdd, "vss": 0.0}


def test_stated_set_pulse_sets_q_at_ss_cold_with_5_sigma_against_the_write(tmp_path):
    cell, settings_ = latch_cell(tmp_path), options(steps=10)
    race = race_named(ch.races(cell, settings_), "pulse-HIT")
    stated, _ = ch.measure_race(race, cell, ch.corner(LIMITS, "ss"), settings_, tmp_path / "ss")
    cold = ch.corner(ROOT / "signoff/corners.limits.toml", "ss_cold")
    netlist = mismatch.read_netlist(cell.netlist, "ucHITLAT")
    signs = mismatch.directions(netlist, written_set(cold.vdd), cold.vdd)
    shifted = mismatch.shifts(netlist, mismatch.read_kit(), signs, 5)
    devices = {device.name: device for device in netlist.devices}
    alters = []
    for name, (delvto, factuo) in shifted.items():
        path = f"@n.xdut.{name.lower()}.n{devices[name].model}"
        alters += [f"alter {path}[delvto] = {delvto:.9e}", f"alter {path}[factuo] = {factuo:.9e}"]
    deck = ch.race_deck(race, cell, cold, settings_, [stated[0]], 1e-15).replace(".control", ".control\n" + "\n".join(alters))
    text, _ = ch.run_ngspice(tmp_path / "cold", deck, settings_)
    ends = ch.race_outcomes(race, cold, settings_, ch.parse_race(text, 1), 1)[0]
    assert ends[0], f"Q does not set after a {stated[0] * 1e12:.1f} ps HIT pulse"
