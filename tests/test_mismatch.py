# ==============================================================================
# test_mismatch.py : kit mismatch, finger merging and write directions
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

from ucslice import mismatch

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tests" / "cases")]

from emc8cc_sides import EMC_MISSES, EMC_RESET, EMC_RESET_SIDES, EMC_SET, EMC_SET_SIDES, family

# the kit's one-sigma area constants, as sg13g2_moslv_mismatch.lib gives them
NMOS_DELVTO_MM = 0.0039
NMOS_FACTUO_MM = 0.005
PMOS_DELVTO_MM = 0.0022
PMOS_FACTUO_MM = 0.0033

# ucC2 after a set (X 0, Z 1) and after a reset (X 1, Z 0); +1 weaker, -1 stronger
SET_SIDES = {"XMP1": -1, "XMP2": -1, "XMN2": +1, "XMN1": +1,
             "XMPO": +1, "XMNO": -1, "XMPK": -1, "XMNK": +1}
RESET_SIDES = {"XMP1": +1, "XMP2": +1, "XMN2": -1, "XMN1": -1,
               "XMPO": -1, "XMNO": +1, "XMPK": +1, "XMNK": -1}


def converted(tmp_path, cell, change=None):
    """A cell from its schematic with the kit's devices called as X instances."""
    lines = []
    for line in (ROOT / f"cells/{cell}.cdl").read_text().splitlines():
        if line.startswith("M"):
            line = "X" + line
            if change:
                line = change(line)
        if not line.startswith("*"):
            lines.append(line)
    path = tmp_path / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def c2_netlist(tmp_path, change=None):
    return converted(tmp_path, "ucC2", change)


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def kit_text(**changes):
    values = {"sg13g2_lv_nmos_delvto_mm": "0.0039", "sg13g2_lv_nmos_factuo_mm": "0.005",
              "sg13g2_lv_pmos_delvto_mm": "0.0022", "sg13g2_lv_pmos_factuo_mm": "0.0033"}
    values.update(changes)
    return "".join(f".param {name} = {value}\n" for name, value in values.items() if value is not None)


# ------------------------------------------------------------------------------
# kit parameters
# ------------------------------------------------------------------------------

def test_kit_parameters_read():
    spreads = mismatch.read_kit()
    assert spreads["sg13_lv_nmos"] == mismatch.Spread(NMOS_DELVTO_MM, NMOS_FACTUO_MM)
    assert spreads["sg13_lv_pmos"] == mismatch.Spread(PMOS_DELVTO_MM, PMOS_FACTUO_MM)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.read_kit(tmp_path / "nokit.lib")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mismatch.MismatchError, match="PDK_ROOT"):
        mismatch.read_kit()


@pytest.mark.parametrize("changes, message", [
    ({"sg13g2_lv_pmos_factuo_mm": None}, "no sg13g2_lv_pmos_factuo_mm"),
    ({"sg13g2_lv_nmos_delvto_mm": "0.0039x"}, "not a number"),
    ({"sg13g2_lv_nmos_delvto_mm": ""}, "not a number"),
    ({"sg13g2_lv_pmos_delvto_mm": "0"}, "must be positive"),
])
def test_missing_or_garbled_kit_parameter_fails(tmp_path, changes, message):
    path = write(tmp_path, kit_text(**changes), "mismatch.lib")
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_kit(path)


def test_kit_parameter_given_twice_fails(tmp_path):
    path = write(tmp_path, kit_text() + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n", "mismatch.lib")
    with pytest.raises(mismatch.MismatchError, match="twice"):
        mismatch.read_kit(path)


# ------------------------------------------------------------------------------
# one sigma
# ------------------------------------------------------------------------------

def test_five_sigma_of_the_stack_nmos_by_hand(tmp_path):
    # 0.74 um x 0.13 um = 0.0962 um2, sqrt = 0.31016
    delvto_five = 5 * NMOS_DELVTO_MM / math.sqrt(0.74 * 0.13)
    factuo_five = 1 - 5 * NMOS_FACTUO_MM / math.sqrt(0.74 * 0.13)
    assert delvto_five == pytest.approx(0.062871, abs=1e-6)
    assert factuo_five == pytest.approx(0.919397, abs=1e-6)
    netlist = mismatch.read_netlist(c2_netlist(tmp_path), "ucC2")
    shifted = mismatch.shifts(netlist, mismatch.read_kit(), SET_SIDES, 5)
    assert shifted["XMN1"] == pytest.approx((delvto_five, factuo_five), rel=1e-9)
    assert shifted["XMNO"] == pytest.approx((-delvto_five, 2 - factuo_five), rel=1e-9)


def test_five_sigma_of_the_keeper_pmos_by_hand(tmp_path):
    netlist = mismatch.read_netlist(c2_netlist(tmp_path), "ucC2")
    shifted = mismatch.shifts(netlist, mismatch.read_kit(), SET_SIDES, 5)
    area = 0.30 * 0.13
    assert shifted["XMPK"] == pytest.approx((-5 * PMOS_DELVTO_MM / math.sqrt(area),
                                             1 + 5 * PMOS_FACTUO_MM / math.sqrt(area)), rel=1e-9)


def test_gate_fingers_do_not_change_sigma(tmp_path):
    one = write(tmp_path, ".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends\n", "one.spice")
    two = write(tmp_path, ".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2\n.ends\n", "two.spice")
    spreads = mismatch.read_kit()
    first = mismatch.sigma(mismatch.groups(mismatch.read_netlist(one, "c"))[0], spreads)
    second = mismatch.sigma(mismatch.groups(mismatch.read_netlist(two, "c"))[0], spreads)
    assert first == second


def test_multiplier_counts_in_the_area(tmp_path):
    path = write(tmp_path, ".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.37u l=0.13u m=2\n.ends\n")
    delvto, _ = mismatch.sigma(mismatch.groups(mismatch.read_netlist(path, "c"))[0], mismatch.read_kit())
    assert delvto == pytest.approx(NMOS_DELVTO_MM / math.sqrt(0.74 * 0.13), rel=1e-9)


def test_factuo_at_or_below_zero_fails(tmp_path):
    netlist = mismatch.read_netlist(c2_netlist(tmp_path), "ucC2")
    spreads = mismatch.read_kit()
    # the stack nMOS 0.74/0.13 has the largest factuo sigma of the devices weakened in a set
    reach = 1 / (NMOS_FACTUO_MM / math.sqrt(0.74 * 0.13))
    mismatch.shifts(netlist, spreads, SET_SIDES, reach * 0.999)
    with pytest.raises(mismatch.MismatchError, match="not positive"):
        mismatch.shifts(netlist, spreads, SET_SIDES, reach * 1.001)


# ------------------------------------------------------------------------------
# parallel fingers
# ------------------------------------------------------------------------------

FINGERS = """.subckt ucF A B Z VDD VSS
X0 Z A n1 VSS sg13_lv_nmos w=0.37u l=0.13u
X1 n1 A Z VSS sg13_lv_nmos w=0.37u l=0.13u
X2 n1 B VSS VSS sg13_lv_nmos w=0.37u l=0.13u
X3 VSS B n1 VSS sg13_lv_nmos w=0.37u l=0.13u
X4 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X6 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.15u
.ends
"""


def test_fingers_merge_into_one_device(tmp_path):
    netlist = mismatch.read_netlist(write(tmp_path, FINGERS), "ucF")
    found = sorted(sorted(group.names) for group in mismatch.groups(netlist))
    assert found == [["X0", "X1"], ["X2", "X3"], ["X4"], ["X5"], ["X6"]]


def test_fingers_share_the_sigma_of_their_summed_width(tmp_path):
    netlist = mismatch.read_netlist(write(tmp_path, FINGERS), "ucF")
    signs = mismatch.directions(netlist, {"z": 0.0, "n1": 0.0}, 1.2)
    shifted = mismatch.shifts(netlist, mismatch.read_kit(), signs, 5)
    expected = 5 * NMOS_DELVTO_MM / math.sqrt(0.74 * 0.13)
    for name in ("X0", "X1", "X2", "X3"):
        assert shifted[name][0] == pytest.approx(expected, rel=1e-9)
    assert shifted["X0"] == shifted["X1"]


def test_a_stack_node_between_fingers_is_a_series_node(tmp_path):
    netlist = mismatch.read_netlist(write(tmp_path, FINGERS), "ucF")
    found = mismatch.groups(netlist)
    bottom = next(group for group in found if "X2" in group.names)
    assert mismatch.driven(netlist, bottom, found) == ["z"]


# ------------------------------------------------------------------------------
# directions of ucC2
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("levels, sides", [({"x": 0.0, "z": 1.2}, SET_SIDES),
                                           ({"x": 1.2, "z": 0.0}, RESET_SIDES)])
def test_directions_of_every_c2_device(tmp_path, levels, sides):
    netlist = mismatch.read_netlist(c2_netlist(tmp_path), "ucC2")
    assert mismatch.directions(netlist, levels, 1.2) == sides


def test_c2_devices_drive_x_or_z(tmp_path):
    netlist = mismatch.read_netlist(c2_netlist(tmp_path), "ucC2")
    found = mismatch.groups(netlist)
    nodes = {group.first.name: mismatch.driven(netlist, group, found) for group in found}
    assert nodes == {"XMP1": ["x"], "XMP2": ["x"], "XMN2": ["x"], "XMN1": ["x"],
                     "XMPO": ["z"], "XMNO": ["z"], "XMPK": ["x"], "XMNK": ["x"]}


def test_missing_node_voltage_fails(tmp_path):
    netlist = mismatch.read_netlist(c2_netlist(tmp_path), "ucC2")
    with pytest.raises(mismatch.MismatchError, match="no voltage of x"):
        mismatch.directions(netlist, {"z": 1.2}, 1.2)


# ------------------------------------------------------------------------------
# levels after a write
# ------------------------------------------------------------------------------

LOW, HIGH = mismatch.MARGIN * 1.2, (1 - mismatch.MARGIN) * 1.2
WEAK_LOW, WEAK_HIGH = mismatch.DEGRADED * 1.2, (1 - mismatch.DEGRADED) * 1.2


@pytest.fixture
def emc(tmp_path):
    return mismatch.read_netlist(converted(tmp_path, "ucEMC8_CC"), "ucEMC8_CC")


def at(state, **changes):
    return {**state, **changes}


def test_limits_are_the_ones_the_tests_assume():
    assert (mismatch.MARGIN, mismatch.DEGRADED) == (0.2, 0.4)


@pytest.mark.parametrize("state, net, inside, past, wanted", [
    (EMC_SET, "y", LOW, LOW + 1e-6, 0),
    (EMC_RESET, "x", HIGH, HIGH - 1e-6, 1),
])
def test_node_held_from_its_rail_must_reach_the_margin(emc, state, net, inside, past, wanted):
    # Y after a set hangs on the input nMOS, X after a reset on the input pMOS:
    # both pass their level well, so nothing but the margin holds
    assert mismatch.level(emc, net, at(state, **{net: inside}), 1.2) == wanted
    with pytest.raises(mismatch.MismatchError, match="is on between it and"):
        mismatch.level(emc, net, at(state, **{net: past}), 1.2)


@pytest.mark.parametrize("state, net, volts, wanted", [
    (EMC_SET, "x", LOW, 0), (EMC_SET, "x", LOW + 1e-6, 0), (EMC_SET, "x", WEAK_LOW, 0),
    (EMC_RESET, "y", HIGH, 1), (EMC_RESET, "y", HIGH - 1e-6, 1), (EMC_RESET, "y", WEAK_HIGH, 1),
])
def test_node_one_threshold_off_its_rail_is_a_degraded_level(emc, state, net, volts, wanted):
    assert mismatch.level(emc, net, at(state, **{net: volts}), 1.2) == wanted


@pytest.mark.parametrize("state, net, volts", [
    (EMC_SET, "x", WEAK_LOW + 1e-6), (EMC_RESET, "y", WEAK_HIGH - 1e-6),
    (EMC_SET, "x", 0.6), (EMC_RESET, "y", 0.6),
])
def test_node_past_the_degraded_limit_or_at_mid_supply_is_refused(emc, state, net, volts):
    with pytest.raises(mismatch.MismatchError, match="nor within 40%"):
        mismatch.level(emc, net, at(state, **{net: volts}), 1.2)


@pytest.mark.parametrize("volts, vdd", [(0.3133332, 1.2), (0.3647258, 1.08), (0.3195832, 1.08)])
def test_emc_x_after_a_set_at_its_real_voltage(emc, volts, vdd):
    # tt 27 C; sf 150 C, the highest of the 20 corners and temperatures; ss -40 C
    voltages = {net: value * vdd / 1.2 for net, value in EMC_SET.items()} | {"x": volts}
    assert mismatch.level(emc, "x", voltages, vdd) == 0


@pytest.mark.parametrize("changes, message", [
    ({"y": 1.2}, "XMRP is on between it and y"),
    ({"zn": 1.2}, "XMRN is on between it and y"),
    ({"x": 0.9}, "XMRP is on between it and y, so it is not one threshold off level 1"),
    ({"zn": 0.6}, "the gate of XMRP on it is not at a rail"),
    ({"i3": 0.0}, "XMPI3 is on between it and vdd"),
])
def test_x_at_the_wrong_level_or_in_a_fight_is_refused(emc, changes, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.level(emc, "x", at(EMC_SET, **changes), 1.2)


def test_node_with_every_device_off_is_refused(tmp_path):
    text = (".subckt c A B Z VDD VSS\nX0 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
            "X1 n1 B VDD VDD sg13_lv_pmos w=1u l=0.13u\nX2 Z n1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    netlist = mismatch.read_netlist(write(tmp_path, text), "c")
    voltages = {"a": 0.0, "b": 1.2, "vdd": 1.2, "vss": 0.0, "z": 1.2}
    assert mismatch.level(netlist, "n1", voltages | {"n1": LOW}, 1.2) == 0
    with pytest.raises(mismatch.MismatchError, match="no pass device holds it one threshold off level 0"):
        mismatch.level(netlist, "n1", voltages | {"n1": LOW + 1e-6}, 1.2)


@pytest.mark.parametrize("volts", [LOW + 1e-6, HIGH - 1e-6])
def test_port_off_the_margins_is_refused(emc, volts):
    with pytest.raises(mismatch.MismatchError, match="a port must reach its rail"):
        mismatch.level(emc, "z", at(EMC_SET, z=volts), 1.2)


@pytest.mark.parametrize("volts, message", [
    (None, "no voltage of x"), ("0.31", "not a number"), (True, "not a number"),
    (math.nan, "not a number"), (math.inf, "not a number"),
    (-0.2 * 1.2 - 1e-6, "off the 1.2 V supply"), (1.2 * 1.2 + 1e-6, "off the 1.2 V supply"),
])
def test_missing_or_garbled_voltage_is_refused(emc, volts, message):
    voltages = at(EMC_SET, x=volts)
    if volts is None:
        del voltages["x"]
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.level(emc, "x", voltages, 1.2)


def test_missing_gate_voltage_of_a_degraded_node_is_refused(emc):
    voltages = at(EMC_SET)
    del voltages["zn"]
    with pytest.raises(mismatch.MismatchError, match="no voltage of zn"):
        mismatch.level(emc, "x", voltages, 1.2)


def test_voltages_just_inside_the_supply_are_read(emc):
    assert mismatch.level(emc, "y", at(EMC_SET, y=-0.2 * 1.2), 1.2) == 0
    assert mismatch.level(emc, "x", at(EMC_RESET, x=1.2 * 1.2), 1.2) == 1


@pytest.mark.parametrize("state, wanted", [(EMC_SET, 0), (EMC_RESET, 1)])
def test_output_at_the_wrong_level_is_refused(emc, state, wanted):
    mismatch.directions(emc, state, 1.2, expected={"z": 1 - wanted})
    with pytest.raises(mismatch.MismatchError, match=f"z is at level {1 - wanted} after the write, not {wanted}"):
        mismatch.directions(emc, state, 1.2, expected={"z": wanted})


# ------------------------------------------------------------------------------
# directions of ucEMC8_CC
# ------------------------------------------------------------------------------

def emc_cases():
    cases = []
    for kind, sides in (("set", EMC_SET_SIDES), ("reset", EMC_RESET_SIDES)):
        for device, side in sides.items():
            marks = ()
            if (kind, device) in EMC_MISSES:
                marks = pytest.mark.xfail(strict=True, reason=EMC_MISSES[kind, device])
            cases.append(pytest.param(kind, device, side, marks=marks, id=f"{kind}-{device}"))
    return cases


@pytest.mark.parametrize("kind, device, side", emc_cases())
def test_every_emc_device_works_against_the_write(emc, kind, device, side):
    state = EMC_SET if kind == "set" else EMC_RESET
    signs = mismatch.directions(emc, state, 1.2, expected={"z": int(kind == "set")})
    found = {sign for name, sign in signs.items() if family(name) == device}
    assert found == {side}


def test_emc_devices_drive_their_nodes(emc):
    found = mismatch.groups(emc)
    nodes = {family(group.first.name): mismatch.driven(emc, group, found) for group in found}
    assert nodes == {"MPI": ["x"], "MNI": ["y"], "MRP": ["x", "y"], "MRN": ["x", "y"], "MWP": ["z"],
                     "MWN": ["z"], "MPO": ["zn"], "MNO": ["zn"], "MPF": ["z"], "MNF": ["z"]}
    assert len(found) == 24


# ------------------------------------------------------------------------------
# other stacks
# ------------------------------------------------------------------------------

# majority pull-down (A B | A C | B C) with a plain pull-up stack
MAJORITY = """.subckt ucM A B C Z VDD VSS
X0 Z A n1 VSS sg13_lv_nmos w=0.5u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 n1 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 Z B n2 VSS sg13_lv_nmos w=0.5u l=0.13u
X4 n2 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X5 p1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
X6 p2 B p1 VDD sg13_lv_pmos w=1u l=0.13u
X7 Z C p2 VDD sg13_lv_pmos w=1u l=0.13u
.ends
"""


def test_series_parallel_stack_reaches_its_output(tmp_path):
    netlist = mismatch.read_netlist(write(tmp_path, MAJORITY), "ucM")
    found = mismatch.groups(netlist)
    assert {group.first.name: mismatch.driven(netlist, group, found) for group in found} == {
        f"X{index}": ["z"] for index in range(8)}
    signs = mismatch.directions(netlist, {"z": 0.0}, 1.2)
    assert signs == {**{f"X{index}": +1 for index in range(5)}, **{f"X{index}": -1 for index in range(5, 8)}}


def test_device_between_rails_fails(tmp_path):
    path = write(tmp_path, ".subckt c A VDD VSS\nX0 VSS A VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    netlist = mismatch.read_netlist(path, "c")
    with pytest.raises(mismatch.MismatchError, match="joins only rails"):
        mismatch.directions(netlist, {}, 1.2)


@pytest.mark.parametrize("first, second", [(0.0, 1.2), (1.2, 0.0)])
def test_pass_device_between_unequal_levels_fails(tmp_path, first, second):
    path = write(tmp_path, ".subckt c A Y Z VDD VSS\nX0 Y A Z VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    netlist = mismatch.read_netlist(path, "c")
    with pytest.raises(mismatch.MismatchError, match="not defined"):
        mismatch.directions(netlist, {"y": first, "z": second}, 1.2)


def test_pass_device_between_equal_levels_takes_them(tmp_path):
    path = write(tmp_path, ".subckt c A Y Z VDD VSS\nX0 Y A Z VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    netlist = mismatch.read_netlist(path, "c")
    assert mismatch.directions(netlist, {"y": 0.0, "z": 0.1}, 1.2) == {"X0": +1}


def test_wire_resistors_join_net_pieces(tmp_path):
    text = (".subckt c A Z VDD VSS\nX0 Z__1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
            "X1 Z A VDD VDD sg13_lv_pmos w=1u l=0.13u\nR0 Z Z__1 12.5\nC0 Z VSS 1f\n.ends\n")
    netlist = mismatch.read_netlist(write(tmp_path, text), "c")
    assert [device.drain for device in netlist.devices] == ["z", "z"]


# ------------------------------------------------------------------------------
# garbled netlists
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.read_netlist(tmp_path / "none.spice", "ucC2")


def test_undecodable_netlist_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b".subckt c A Z VDD VSS\n\xff\xfe\x81\n.ends\n")
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        mismatch.read_netlist(path, "c")


@pytest.mark.parametrize("text, message", [
    (".subckt c A Z VDD VSS\nX0 Z A VSS sg13_lv_nmos w=1u l=1u\n.ends\n", "cannot read"),
    (".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos l=1u\n.ends\n", "has no w"),
    (".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=1q l=1u\n.ends\n", "cannot read the value"),
    (".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n", "no mismatch model"),
    (".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=1u l=1u m=0\n.ends\n", "m=0"),
    (".subckt c A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=1u l=1u\n", "not closed"),
    (".subckt c A Z VDD VSS\nV0 Z 0 1\n.ends\n", "cannot read"),
    (".subckt c A Z VDD VSS\nC0 Z VSS 1f\n.ends\n", "holds no transistor"),
    (".subckt d A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n", "no .subckt c"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_netlist(write(tmp_path, text), "c")


# ------------------------------------------------------------------------------
# extracted form
# ------------------------------------------------------------------------------

def test_directions_of_an_extracted_c2():
    netlist = mismatch.read_netlist(ROOT / "tests/cases/ucC2_extracted.spice", "ucC2")
    assert netlist.ports == ["a", "b", "z", "vdd", "vss"]
    # X0, X1 nMOS stack; X2, X6 output inverter; X3, X7 keeper; X4, X5 pMOS stack (drain and source swapped)
    assert mismatch.directions(netlist, {"x": 0.0, "z": 1.2}, 1.2) == {
        "X0": +1, "X1": +1, "X2": -1, "X3": +1, "X4": -1, "X5": -1, "X6": +1, "X7": -1}
