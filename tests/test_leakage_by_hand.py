# ==============================================================================
# test_leakage_by_hand.py : ucEMC8_CC rest leakage against the kit's inverter
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from ucslice import cdl, kit, liberty, logic

ROOT = Path(__file__).resolve().parent.parent
KIT = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_LIB = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CDL = KIT / "cdl/sg13g2_stdcell.cdl"
KIT_INVERTER = "sg13g2_inv_1"
POWER = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6}
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Hand and Liberty figures must agree within this factor. The Liberty is the committed one,
# which is made again whenever the cell changes (its active resistors, for one), and the
# bound must hold each time. With the tt Liberty of commit 6031a64 the hand figures are
# 1.18 and 1.22 times the Liberty's (304 against 259 pW, 444 against 365 pW), so a doubled
# Liberty figure is 1.70 and 1.65 times off and a halved one 2.35 and 2.43 times, all past 1.4.
BOUND = 1.4


# ------------------------------------------------------------------------------
# node levels of the rest states
# ------------------------------------------------------------------------------

# Every input 0, Z = 0: the input pMOS hold X at VDD, and MRN (gate ZN = 1) carries only
# the leakage of the off input nMOS, so it needs little gate drive and Y sits close to VDD.
# Every input 1, Z = 1: the input nMOS hold Y at VSS, and MRP (gate ZN = 0) likewise takes
# X close to VSS. The input devices that are off therefore see nearly the whole supply, and
# the active resistor that is off has both its ends at one level and adds no path.
RESTS = {
    "every input 0": ({"X": 1, "Y": 1, "Z": 0, "ZN": 1}, 0),
    "every input 1": ({"X": 0, "Y": 0, "Z": 1, "ZN": 0}, 1),
}

# devices that are off with the supply across them, found by hand from the schematic
OFF = {
    "every input 0": ({f"MNI{at}" for at in range(1, 9)} | {"MNO"}, {"MWP", "MPF"}),
    "every input 1": ({"MWN", "MNF"}, {f"MPI{at}" for at in range(1, 9)} | {"MPO"}),
}


def kit_file(relative):
    return kit.path(relative, "kit file")


def levels_of(name):
    cell = cdl.read(ROOT / "cells" / "ucEMC8_CC.cdl")
    inner, rail = RESTS[name]
    levels = {"VDD": 1, "VSS": 0} | inner
    levels |= {pin: rail for pin, direction in cell.pininfo.items() if direction == "I"}
    return cell, levels


def off_devices(name):
    """({nMOS: width}, {pMOS: width}) of the devices that their gate turns off while drain
    and source sit at different levels."""
    cell, levels = levels_of(name)
    found = ({}, {})
    for device in cell.devices:
        drain, gate, source, _ = device.nets
        if device.model not in (NMOS, PMOS):
            raise AssertionError(f"{device.name} is a {device.model}")
        pmos = device.model == PMOS
        if levels[gate] == int(pmos) and levels[drain] != levels[source]:
            found[pmos][device.name] = device.um("w")
    return found


# ------------------------------------------------------------------------------
# the kit's inverter
# ------------------------------------------------------------------------------

def kit_inverter_widths():
    """{model: width in um} of the kit inverter's two devices, from the kit's CDL."""
    text = kit_file(KIT_CDL).read_text()
    block = re.search(rf"(?ims)^\.SUBCKT\s+{KIT_INVERTER}\s.*?^\.ENDS", text)
    assert block, f"{KIT_CDL} holds no {KIT_INVERTER}"
    widths = {}
    for line in block.group(0).splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            params = dict(word.lower().split("=", 1) for word in words[6:])
            assert words[5] not in widths and params.get("m", "1") == "1", line
            widths[words[5]] = cdl.value_si(params["w"]) * 1e6
    assert sorted(widths) == [NMOS, PMOS]
    return widths


def kit_leakage_per_um():
    """{model: W per um of width off with the supply across it} from the kit's typical Liberty.

    With A high the pMOS is off and with A low the nMOS, so each state gives one polarity.
    """
    library = liberty.read(kit_file(KIT_LIB))
    unit = re.fullmatch(r"1([a-zA-Z]+)", str(library.attributes["leakage_power_unit"])).group(1)
    states = {str(group.attributes["when"]).replace(" ", ""): float(group.attributes["value"]) * POWER[unit.lower()]
              for group in liberty.cell(library, KIT_INVERTER).children("leakage_power")}
    widths = kit_inverter_widths()
    return {PMOS: states["A&!Y"] / widths[PMOS], NMOS: states["!A&Y"] / widths[NMOS]}


def kit_voltage():
    library = liberty.read(kit_file(KIT_LIB))
    chosen = str(library.attributes["default_operating_conditions"])
    (group,) = [group for group in library.children("operating_conditions") if str(group.names[0]) == chosen]
    return float(group.attributes["voltage"])


# ------------------------------------------------------------------------------
# the committed Liberty
# ------------------------------------------------------------------------------

def committed_rest_leakage():
    """{rest state name: W} of ucEMC8_CC in the committed tt Liberty, and its supply."""
    library = liberty.read(ROOT / "lib" / "ucslice_tt.lib")
    cell = liberty.cell(library, "ucEMC8_CC")
    unit = re.fullmatch(r"1([a-zA-Z]+)", str(library.attributes["leakage_power_unit"])).group(1)
    stated = {str(group.attributes["when"]): float(group.attributes["value"]) * POWER[unit.lower()]
              for group in cell.children("leakage_power")}
    schematic = cdl.read(ROOT / "cells" / "ucEMC8_CC.cdl")
    inputs = [pin for pin, direction in schematic.pininfo.items() if direction == "I"]
    outputs = [pin for pin, direction in schematic.pininfo.items() if direction == "O"]
    behaviour = logic.Behaviour(inputs, {pin: schematic.functions[pin] for pin in outputs})
    low, high = behaviour.rests()
    whens = {"every input 0": behaviour.when(low, True), "every input 1": behaviour.when(high, True)}
    assert whens == {"every input 0": "&".join(f"!I{at}" for at in range(1, 9)) + "&!Z&ZN",
                     "every input 1": "&".join(f"I{at}" for at in range(1, 9)) + "&Z&!ZN"}
    chosen = str(library.attributes["default_operating_conditions"])
    (group,) = [group for group in library.children("operating_conditions") if str(group.names[0]) == chosen]
    return {name: stated[when] for name, when in whens.items()}, float(group.attributes["voltage"])


def hand_leakage(name):
    per_um = kit_leakage_per_um()
    nmos, pmos = off_devices(name)
    return per_um[NMOS] * sum(nmos.values()) + per_um[PMOS] * sum(pmos.values())


def within(stated, hand):
    return 1 / BOUND <= stated / hand <= BOUND


# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", RESTS)
def test_off_devices_are_those_found_by_hand(name):
    nmos, pmos = off_devices(name)
    assert (set(nmos), set(pmos)) == OFF[name]


def test_kit_inverter_gives_each_polarity():
    per_um = kit_leakage_per_um()
    assert kit_inverter_widths() == {NMOS: pytest.approx(0.74), PMOS: pytest.approx(1.12)}
    # the two states differ, so a swapped polarity would change the hand figures
    assert per_um[PMOS] != pytest.approx(per_um[NMOS], rel=0.1)


@pytest.mark.parametrize("name", RESTS)
def test_rest_leakage_agrees_with_the_kit_inverter(name):
    # The kit's figure is at 25 C and the tt corner's at 27 C; leakage grows by some
    # percent over those 2 C, far inside the bound.
    stated, volts = committed_rest_leakage()
    assert volts == kit_voltage()
    hand = hand_leakage(name)
    assert within(stated[name], hand), (f"{name}: Liberty {stated[name] * 1e12:.4g} pW, "
                                        f"hand {hand * 1e12:.4g} pW, bound {BOUND}")


@pytest.mark.parametrize("name", RESTS)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_is_caught(name, factor):
    stated, _ = committed_rest_leakage()
    assert not within(stated[name] * factor, hand_leakage(name))


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="is missing"):
        kit_leakage_per_um()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit_inverter_widths()


@pytest.mark.parametrize("ratio, inside", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False)])
def test_bound_just_past_either_side(ratio, inside):
    assert within(ratio * 3e-10, 3e-10) == inside
