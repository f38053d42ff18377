# ==============================================================================
# test_kitcompare.py : kit comparison bench on ideal switch inverters
# ==============================================================================

import math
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
