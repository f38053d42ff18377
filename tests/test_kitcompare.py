# ==============================================================================
# test_kitcompare.py : kit comparison bench on ideal switch cells
# ==============================================================================

import dataclasses
import math
import os
import shutil
from pathlib import Path

import pytest

from ucslice import characterise as ch
from ucslice import kitcompare as kc

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests/cases/kitcompare_ideal.spice"
VDD = 1.2
LOAD = 10e-15

# hand values of the two switch inverters
HAND = {
    "ucTESTSWA": {"up": 2e3, "down": 1e3, "cin": 3e-15, "leak": 1e9},
    "ucTESTSWB": {"up": 4e3, "down": 3e3, "cin": 5e-15, "leak": 0.5e9},
}

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def bench(load=LOAD):
    corner = ch.corner(ROOT / "signoff/core.limits.toml", "tt")
    return kc.Bench(corner, 80e-12, load, ch.settings(ROOT / "tech/characterise.toml"))


def ideal_pair(first, second):
    return (kc.buffer_side(first, "A", "Y", True), kc.buffer_side(second, "A", "Y", True))


def run_pair(tmp_path, first, second, netlists=None):
    netlists = netlists or {"ours": IDEAL, "kit": IDEAL}
    return kc.run(bench(), ideal_pair(first, second), netlists, {"ours": 1.0, "kit": 2.0}, tmp_path)


# ------------------------------------------------------------------------------
# figures against hand values, each cell in both places
# ------------------------------------------------------------------------------

def check_hand(found):
    hand = HAND[found.cell]
    for label in ("A rise", "A fall"):
        assert found.capacitance[label] == pytest.approx(hand["cin"], rel=0.02)
    # A rising pulls Y down
    assert found.delay["A rise"] == pytest.approx(hand["down"] * LOAD * math.log(2), rel=0.06)
    assert found.delay["A fall"] == pytest.approx(hand["up"] * LOAD * math.log(2), rel=0.06)
    assert found.slew["A rise"] == pytest.approx(hand["down"] * LOAD * math.log(4), rel=0.06)
    assert found.slew["A fall"] == pytest.approx(hand["up"] * LOAD * math.log(4), rel=0.06)
    assert found.mean_leakage() == pytest.approx(VDD * VDD / hand["leak"], rel=0.02)
    # the supply charges the load once a cycle, on the falling input
    assert found.energy["A fall"] == pytest.approx(LOAD * VDD * VDD, rel=0.03)
    assert abs(found.energy["A rise"]) < 0.03 * LOAD * VDD * VDD
    assert abs(found.cycle) < 0.05 * LOAD * VDD * VDD


@needs_ngspice
@pytest.mark.parametrize("first, second", [("ucTESTSWA", "ucTESTSWB"), ("ucTESTSWB", "ucTESTSWA")])
def test_each_side_gets_its_own_figures(tmp_path, first, second):
    found = run_pair(tmp_path, first, second)
    assert found["ours"].cell == first and found["kit"].cell == second
    assert (found["ours"].area, found["kit"].area) == (1.0, 2.0)
    check_hand(found["ours"])
    check_hand(found["kit"])


@needs_ngspice
def test_a_plan_of_the_wrong_sense_fails(tmp_path):
    pair = (kc.buffer_side("ucTESTSWA", "A", "Y", False), kc.buffer_side("ucTESTSWB", "A", "Y", False))
    with pytest.raises(kc.CompareError, match="Y is at|failed"):
        kc.run(bench(), pair, {"ours": IDEAL, "kit": IDEAL}, {"ours": 1.0, "kit": 1.0}, tmp_path)


# ------------------------------------------------------------------------------
# OR gates against hand values, each in both places
# ------------------------------------------------------------------------------

OR_GATES = ROOT / "tests/cases/kitcompare_or.spice"
HAND_OR = {
    "ucTESTORA": {"output": "Z", "up": {"A": 2e3, "B": 3e3}, "down": 1e3,
                  "cin": {"A": 2e-15, "B": 4e-15}, "leak": 1e9, "high": 2e9},
    "ucTESTORB": {"output": "X", "up": {"A": 5e3, "B": 1e3}, "down": 4e3,
                  "cin": {"A": 6e-15, "B": 3e-15}, "leak": 0.5e9, "high": None},
}


def check_or(found):
    hand = HAND_OR[found.cell]
    for pin in ("A", "B"):
        # a rising input pulls the output up through its own switch
        assert found.delay[f"{pin} rise"] == pytest.approx(hand["up"][pin] * LOAD * math.log(2), rel=0.06)
        assert found.delay[f"{pin} fall"] == pytest.approx(hand["down"] * LOAD * math.log(2), rel=0.06)
        assert found.slew[f"{pin} rise"] == pytest.approx(hand["up"][pin] * LOAD * math.log(4), rel=0.06)
        assert found.slew[f"{pin} fall"] == pytest.approx(hand["down"] * LOAD * math.log(4), rel=0.06)
        for edge in ("rise", "fall"):
            assert found.capacitance[f"{pin} {edge}"] == pytest.approx(hand["cin"][pin], rel=0.02)
        assert found.energy[f"{pin} rise"] == pytest.approx(LOAD * VDD * VDD, rel=0.03)
        assert abs(found.energy[f"{pin} fall"]) < 0.03 * LOAD * VDD * VDD
    # every input state, A = B = 1 among them, is held; where the output is high,
    # ucTESTORA leaks through its output resistor too
    assert sorted(found.held) == ["A=0 B=0", "A=0 B=1", "A=1 B=0", "A=1 B=1"]
    for state, watts in found.held.items():
        high = VDD * VDD / hand["high"] if hand["high"] and state != "A=0 B=0" else 0.0
        assert watts == pytest.approx(VDD * VDD / hand["leak"] + high, rel=0.02)
    assert len(found.leakage) == 4


@needs_ngspice
@pytest.mark.parametrize("first, second", [("ucTESTORA", "ucTESTORB"), ("ucTESTORB", "ucTESTORA")])
def test_or_figures_in_both_places(tmp_path, first, second):
    pair = tuple(kc.or_side(cell, HAND_OR[cell]["output"]) for cell in (first, second))
    found = kc.run(bench(), pair, {"ours": OR_GATES, "kit": OR_GATES}, {"ours": 1.0, "kit": 2.0}, tmp_path)
    assert found["ours"].cell == first and found["kit"].cell == second
    check_or(found["ours"])
    check_or(found["kit"])


@needs_ngspice
def test_an_or_gate_read_as_a_nor_fails(tmp_path):
    side = kc.or_side("ucTESTORA", "Z")
    steps = tuple(dataclasses.replace(step, output=1 - step.output) for step in side.steps)
    pair = (dataclasses.replace(side, steps=steps), kc.or_side("ucTESTORB", "X"))
    with pytest.raises(kc.CompareError, match="ucTESTORA: Z is at"):
        kc.run(bench(), pair, {"ours": OR_GATES, "kit": OR_GATES}, {"ours": 1.0, "kit": 1.0}, tmp_path)


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(kc.CompareError, match="missing"):
        run_pair(tmp_path, "ucTESTSWA", "ucTESTSWB", {"ours": IDEAL, "kit": tmp_path / "none.spice"})


def test_a_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt ucOTHER A Y VDD VSS\n.ends\n")
    with pytest.raises(kc.CompareError, match="holds no .subckt ucTESTSWA"):
        run_pair(tmp_path, "ucTESTSWA", "ucTESTSWB", {"ours": other, "kit": IDEAL})


def test_a_netlist_with_other_ports_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt ucTESTSWA A Z VDD VSS\n.ends\n")
    with pytest.raises(kc.CompareError, match="has no port Y"):
        run_pair(tmp_path, "ucTESTSWA", "ucTESTSWB", {"ours": other, "kit": IDEAL})


@needs_ngspice
def test_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    text = IDEAL.read_text().replace("SDN Y VSS A VSS kcdn\n", "SDN Y VSS A VSS kcnone\n", 1)
    garbled.write_text(text)
    with pytest.raises(kc.CompareError):
        run_pair(tmp_path, "ucTESTSWA", "ucTESTSWB", {"ours": garbled, "kit": garbled})


# ------------------------------------------------------------------------------
# measures, plans and areas
# ------------------------------------------------------------------------------

def test_a_missing_measure_fails():
    with pytest.raises(kc.CompareError, match="printed no km_b"):
        kc.parse("km_a = 1.0e-12\n", ["km_a", "km_b"])


def test_a_failed_measure_fails():
    with pytest.raises(kc.CompareError, match="failed"):
        kc.parse("km_a = 1.0e-12\nmeas tran km_b find v(y) at=1e-9 failed!\n", ["km_a"])


def test_sides_must_measure_the_same_steps():
    ours = kc.buffer_side("ucTESTSWA", "A", "Y", True)
    kit = kc.buffer_side("ucTESTSWB", "B", "Y", True)
    with pytest.raises(kc.CompareError, match="measures A rise A fall but ucTESTSWB measures B rise B fall"):
        kc.check_plan(ours, kit)


def test_area_from_lef():
    assert kc.lef_area(ROOT / "lef/ucINV_X1.lef", "ucINV_X1") == pytest.approx(1.92 * 5.04)


def test_area_of_a_missing_macro_fails():
    with pytest.raises(kc.CompareError, match="no MACRO ucNONE"):
        kc.lef_area(ROOT / "lef/ucINV_X1.lef", "ucNONE")


def test_area_without_size_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO ucTEST\n  CLASS CORE ;\nEND ucTEST\n")
    with pytest.raises(kc.CompareError, match="has no SIZE"):
        kc.lef_area(lef, "ucTEST")


@pytest.mark.parametrize("slew, load", [(0.0, LOAD), (80e-12, -1e-15), (80e-12, float("nan"))])
def test_a_bench_needs_a_slew_and_a_load(slew, load):
    corner = ch.corner(ROOT / "signoff/core.limits.toml", "tt")
    with pytest.raises(kc.CompareError):
        kc.Bench(corner, slew, load, ch.settings(ROOT / "tech/characterise.toml"))


# ------------------------------------------------------------------------------
# latches against hand values, each latch in both places
# ------------------------------------------------------------------------------

LATCH = ROOT / "tests/cases/kitcompare_latch.spice"
RAMP = 80e-12 / 0.6
TAU = 10e3 * 5e-15
LATCH_PLANS = {
    "ucTESTLA": (dataclasses.replace(kc.HITLAT, cell="ucTESTLA"),
                 dataclasses.replace(kc.PULSES["ucHITLAT"][0],
                                     side=dataclasses.replace(kc.PULSES["ucHITLAT"][0].side, cell="ucTESTLA"))),
    "ucTESTLB": (dataclasses.replace(kc.DLHQ, cell="ucTESTLB"),
                 dataclasses.replace(kc.PULSES["ucHITLAT"][1],
                                     side=dataclasses.replace(kc.PULSES["ucHITLAT"][1].side, cell="ucTESTLB"))),
}


def ramp_response(time):
    """RC node response to a unit-slope ramp starting at 0."""
    return max(time, 0.0) - TAU * (1 - math.exp(-max(time, 0.0) / TAU))


def filtered_peak(width):
    """Peak on the 50 ps RC node of a pulse `width` wide at its 50 % points, edges of slope VDD / RAMP."""
    slope = VDD / RAMP
    corners = [(time, volts) for time, volts in kc.pulse_points(0.0, width, RAMP, VDD)]
    changes = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        changes.append((t0, (v1 - v0) / (t1 - t0)))
    kinks = [(time, rate - (changes[index - 1][1] if index else 0.0)) for index, (time, rate) in enumerate(changes)]
    kinks.append((corners[-1][0], -changes[-1][1]))
    assert abs(changes[0][1] - slope) < 1e-6 * slope
    times = [corners[-1][0] * k / 20000 for k in range(20001)]
    return max(sum(rate * ramp_response(time - at) for at, rate in kinks) for time in times)


def hand_least_width(threshold):
    low, high = 0.0, 400e-12
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if filtered_peak(middle) >= threshold else (middle, high)
    return high


def hand_filtered_delay():
    """From HIT at half supply to the RC node at 0.6 V, on a full ramp."""
    slope = VDD / RAMP
    low, high = 0.0, RAMP
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if slope * ramp_response(middle) >= 0.6 else (middle, high)
    return high - RAMP / 2


HAND_LATCH = {
    "ucTESTLA": {"set": hand_filtered_delay(), "reset": 0.0, "cap set": 5e-15, "cap reset": 2e-15,
                 "cap other": 2e-15, "leak": 1e9, "least": hand_least_width(0.6)},
    "ucTESTLB": {"set": RAMP / 4, "reset": RAMP / 4, "cap set": 4e-15, "cap reset": 4e-15,
                 "cap other": 3e-15, "leak": 0.5e9, "least": RAMP / 2},
}


def test_hand_least_width_of_a_bare_threshold():
    # a triangle pulse reaches 0.9 V of 1.2 V at half a ramp wide
    assert filtered_peak(0.0) < 0.6 < filtered_peak(RAMP)
    assert HAND_LATCH["ucTESTLA"]["least"] == pytest.approx(62.0e-12, abs=1e-12)


def check_latch(found):
    hand = HAND_LATCH[found.cell]
    assert found.delay["set"] == pytest.approx(hand["set"], abs=1e-12)
    assert found.delay["reset"] == pytest.approx(hand["reset"], abs=1e-12)
    assert found.capacitance["set"] == pytest.approx(hand["cap set"], rel=0.02)
    assert found.capacitance["reset"] == pytest.approx(hand["cap reset"], rel=0.02)
    for label in ("other rise", "other fall"):
        assert found.capacitance[label] == pytest.approx(hand["cap other"], rel=0.02)
    assert found.held["Q=1"] == pytest.approx(VDD * VDD / hand["leak"], rel=0.02)
    assert found.held["Q=0"] < 0.01 * VDD * VDD / hand["leak"]
    # the supply charges the load in the set pulse only
    assert found.pulse["set"] == pytest.approx(LOAD * VDD * VDD, rel=0.03)
    assert abs(found.pulse["reset"]) < 0.03 * LOAD * VDD * VDD


@needs_ngspice
@pytest.mark.parametrize("first, second", [("ucTESTLA", "ucTESTLB"), ("ucTESTLB", "ucTESTLA")])
def test_latch_figures_in_both_places(tmp_path, first, second):
    pair = (LATCH_PLANS[first][0], LATCH_PLANS[second][0])
    found = kc.run(bench(), pair, {"ours": LATCH, "kit": LATCH}, {"ours": 1.0, "kit": 2.0}, tmp_path)
    assert found["ours"].cell == first and found["kit"].cell == second
    check_latch(found["ours"])
    check_latch(found["kit"])


@needs_ngspice
@pytest.mark.parametrize("first, second", [("ucTESTLA", "ucTESTLB"), ("ucTESTLB", "ucTESTLA")])
def test_least_pulse_against_hand_values(tmp_path, first, second):
    pulses = (LATCH_PLANS[first][1], LATCH_PLANS[second][1])
    least = kc.least_pulse(bench(), pulses, {"ours": LATCH, "kit": LATCH}, tmp_path, 400e-12, 10)
    # one bisection step is 0.39 ps; the switches add a fraction of a picosecond
    assert least["ours"] == pytest.approx(HAND_LATCH[first]["least"], abs=1e-12)
    assert least["kit"] == pytest.approx(HAND_LATCH[second]["least"], abs=1e-12)


@needs_ngspice
def test_a_widest_pulse_that_does_not_set_fails(tmp_path):
    pulses = (LATCH_PLANS["ucTESTLA"][1], LATCH_PLANS["ucTESTLB"][1])
    with pytest.raises(kc.CompareError, match="ucTESTLA: a 50 ps pulse on HIT does not set Q"):
        kc.least_pulse(bench(), pulses, {"ours": LATCH, "kit": LATCH}, tmp_path, 50e-12, 4)


@needs_ngspice
def test_a_latch_that_sets_at_zero_width_fails(tmp_path):
    low = tmp_path / "low.spice"
    low.write_text(LATCH.read_text().replace("kgon sw vt=0.9", "kgon sw vt=0.5", 1))
    pulses = (LATCH_PLANS["ucTESTLA"][1], LATCH_PLANS["ucTESTLB"][1])
    with pytest.raises(kc.CompareError, match="ucTESTLB: a 0 ps pulse on GATE sets Q"):
        kc.least_pulse(bench(), pulses, {"ours": low, "kit": low}, tmp_path, 400e-12, 4)


@needs_ngspice
def test_a_garbled_latch_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(LATCH.read_text().replace("SSET VDD Q X VSS klon", "SSET VDD Q X VSS klnone", 1))
    pulses = (LATCH_PLANS["ucTESTLA"][1], LATCH_PLANS["ucTESTLB"][1])
    with pytest.raises(kc.CompareError):
        kc.least_pulse(bench(), pulses, {"ours": garbled, "kit": LATCH}, tmp_path, 400e-12, 4)


def test_a_pulse_trial_without_its_level_fails():
    with pytest.raises(kc.CompareError, match="printed no km_kafter"):
        kc.parse("km_obefore = 0\nkm_oafter = 1.2\nkm_kbefore = 0\n",
                 ["km_obefore", "km_oafter", "km_kbefore", "km_kafter"])


@pytest.mark.parametrize("width", [0.0, 40e-12, RAMP, 300e-12])
def test_pulse_width_between_half_supply_points(width):
    points = kc.pulse_points(1e-9, width, RAMP, VDD)
    crossings = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - VDD / 2) * (v1 - VDD / 2) < 0 or (v1 == VDD / 2 and v0 != v1):
            crossings.append(t0 + (VDD / 2 - v0) / (v1 - v0) * (t1 - t0))
    if width == 0.0:
        assert max(volts for _, volts in points) == pytest.approx(VDD / 2)
    else:
        assert crossings[1] - crossings[0] == pytest.approx(width, abs=1e-16)
    assert points[-1] == (pytest.approx(1e-9 + width + RAMP), 0.0)


def test_a_negative_pulse_fails():
    with pytest.raises(kc.CompareError):
        kc.pulse_points(0.0, -1e-12, RAMP, VDD)


# ------------------------------------------------------------------------------
# latch plans
# ------------------------------------------------------------------------------

def test_a_pulse_not_ended_by_the_next_step_fails():
    steps = list(kc.HITLAT.steps)
    steps[3] = dataclasses.replace(steps[3], pulse=True)
    steps[4] = kc.Step("RST", 1, 0, state="Q=1")
    steps[5] = kc.Step("HIT", 0, 0, "reset")
    side = dataclasses.replace(kc.HITLAT, steps=tuple(steps))
    with pytest.raises(kc.CompareError, match="pulse set is not ended by the next step"):
        kc.check_plan(side, kc.DLHQ)


def test_a_plan_that_does_not_return_fails():
    side = dataclasses.replace(kc.HITLAT, steps=kc.HITLAT.steps[:-1] + (kc.Step("RST", 1, 0, "reset"), kc.Step("RST", 0, 0)))
    with pytest.raises(kc.CompareError, match="do not bring the inputs back"):
        kc.check_plan(side, kc.DLHQ)


def test_sides_must_hold_the_same_states():
    steps = tuple(dataclasses.replace(step, state="") if step.state == "Q=1" else step for step in kc.DLHQ.steps)
    with pytest.raises(kc.CompareError, match="holds states Q=0 Q=1 but sg13g2_dlhq_1 holds Q=0"):
        kc.check_plan(kc.HITLAT, dataclasses.replace(kc.DLHQ, steps=steps))


def test_the_shipped_plans_pass():
    for ours, kit in kc.PAIRS.values():
        kc.check_plan(ours, kit)
    for pulse in (pulse for pair in kc.PULSES.values() for pulse in pair):
        kc.check_pulse(pulse)


def test_a_pulse_from_a_high_output_fails():
    pulse = kc.Pulse(kc.Side("ucTESTLA", "Q", {"HIT": 0, "RST": 0}, (kc.Step("HIT", 1, 1), kc.Step("HIT", 0, 1))), "HIT")
    with pytest.raises(kc.CompareError, match="must start low"):
        kc.check_pulse(pulse)


# ------------------------------------------------------------------------------
# input capacitance ratio
# ------------------------------------------------------------------------------

def pair_with_caps(ours, kit):
    return {"ours": kc.Figures("ucTESTSWA", 1.0, capacitance=dict(ours)),
            "kit": kc.Figures("ucTESTSWB", 1.0, capacitance=dict(kit))}


@pytest.mark.parametrize("order", [("A rise", "A fall"), ("A fall", "A rise")])
def test_input_ratio_just_past_the_limit_fails(order):
    worst, other = order
    found = pair_with_caps({worst: 3.4535e-15, other: 3.0e-15}, {worst: 3.0e-15, other: 3.0e-15})
    with pytest.raises(kc.CompareError, match=f"input capacitance {worst} is 1.1512 times that of ucTESTSWB, above 1.15"):
        kc.check_input_ratio(found, 1.15)


@pytest.mark.parametrize("order", [("A rise", "A fall"), ("A fall", "A rise")])
def test_input_ratio_just_within_the_limit_passes(order):
    worst, other = order
    found = pair_with_caps({worst: 3.4465e-15, other: 3.0e-15}, {worst: 3.0e-15, other: 3.0e-15})
    assert kc.check_input_ratio(found, 1.15) == (worst, pytest.approx(1.14883, rel=1e-4))


def test_input_ratio_is_taken_against_the_kit_cell():
    # a kit cell with the larger capacitance leaves ours within any limit above 1
    found = pair_with_caps({"A rise": 3.0e-15}, {"A rise": 4.0e-15})
    assert kc.check_input_ratio(found, 1.0)[1] == pytest.approx(0.75)
    with pytest.raises(kc.CompareError, match="1.3333 times"):
        kc.check_input_ratio(pair_with_caps({"A rise": 4.0e-15}, {"A rise": 3.0e-15}), 1.15)


def test_input_ratio_without_common_steps_fails():
    with pytest.raises(kc.CompareError, match="no common input capacitance"):
        kc.check_input_ratio(pair_with_caps({"A rise": 3e-15}, {"B rise": 3e-15}), 1.15)


# ------------------------------------------------------------------------------
# stale layouts
# ------------------------------------------------------------------------------

def stale_setup(tmp_path, gds_age, cell="ucTEST"):
    script, schematic, gds = (tmp_path / f"{cell}.{kind}" for kind in ("py", "cdl", "gds"))
    for path in (script, schematic, gds):
        path.write_text("")
    os.utime(script, (1000, 1000))
    os.utime(schematic, (2000, 2000))
    os.utime(gds, (gds_age, gds_age))
    return gds, [script, schematic]


@pytest.mark.parametrize("age", [999, 1500])
def test_a_layout_older_than_a_source_fails(tmp_path, age):
    gds, sources = stale_setup(tmp_path, age)
    with pytest.raises(kc.CompareError, match="is older than .*; run make gds"):
        kc.check_fresh("ucTEST", gds, sources)


def test_a_fresh_layout_passes(tmp_path):
    gds, sources = stale_setup(tmp_path, 2001)
    kc.check_fresh("ucTEST", gds, sources)


def test_a_missing_layout_fails(tmp_path):
    gds, sources = stale_setup(tmp_path, 2001)
    gds.unlink()
    with pytest.raises(kc.CompareError, match="missing; run make gds"):
        kc.check_fresh("ucTEST", gds, sources)


def test_the_command_refuses_a_stale_layout(tmp_path, capsys):
    stale_setup(tmp_path, 1500, "ucINV_X1")
    status = kc.main(["ucINV_X1", "--gds", str(tmp_path / "{cell}.gds"), "--cells-dir", str(tmp_path),
                      "--layout-source", str(tmp_path / "ucINV_X1.py"),
                      "--limits", str(ROOT / "signoff/core.limits.toml"),
                      "--settings", str(ROOT / "tech/characterise.toml"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert f"{tmp_path / 'ucINV_X1.gds'} is older than {tmp_path / 'ucINV_X1.cdl'}" in capsys.readouterr().err


def test_the_command_refuses_a_layout_older_than_a_shared_source(tmp_path, capsys):
    stale_setup(tmp_path, 2001, "ucINV_X1")
    shared = tmp_path / "rules.toml"
    shared.write_text("")
    os.utime(shared, (3000, 3000))
    status = kc.main(["ucINV_X1", "--gds", str(tmp_path / "{cell}.gds"), "--cells-dir", str(tmp_path),
                      "--layout-source", str(tmp_path / "*.toml"),
                      "--limits", str(ROOT / "signoff/core.limits.toml"),
                      "--settings", str(ROOT / "tech/characterise.toml"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert f"ucINV_X1.gds is older than {shared}" in capsys.readouterr().err


def test_a_layout_source_glob_that_matches_nothing_fails(tmp_path):
    with pytest.raises(kc.CompareError, match="no layout source matches"):
        kc.layout_sources([str(tmp_path / "*.none")])
