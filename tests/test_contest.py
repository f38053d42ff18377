# ==============================================================================
# test_contest.py : write contest bench on the ucC2 and ucEMC8_CC schematics
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import shared
from ucslice import cdl, contest, mismatch

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tests" / "cases")]

from emc8cc_sides import EMC_MISSES, EMC_RESET_SIDES, EMC_SET_SIDES, family

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

NMOS_DELVTO_MM, NMOS_FACTUO_MM = 0.0039, 0.005
PMOS_DELVTO_MM, PMOS_FACTUO_MM = 0.0022, 0.0033

SET_SIDES = {"XMP1": "stronger", "XMP2": "stronger", "XMN2": "weaker", "XMN1": "weaker",
             "XMPO": "weaker", "XMNO": "stronger", "XMPK": "stronger", "XMNK": "weaker"}
RESET_SIDES = {name: {"weaker": "stronger", "stronger": "weaker"}[side] for name, side in SET_SIDES.items()}


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((MODELS / ".spiceinit").read_text() + "\nset num_threads=1\n")
    return os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}


def ngspice(folder, deck):
    environment = spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not contest.failures(text), contest.failures(text)
    return {name: float(value) for name, value in
            re.findall(rf"(?m)^\s*(\w+)\s*=\s*({contest.NUMBER})(?:\s|$)", text)}


def schematic_copy(tmp_path, pattern=None, width=None):
    """ucC2's schematic, with the devices matching `pattern` narrowed to `width` um."""
    lines, changed = [], 0
    for line in (ROOT / "cells/ucC2.cdl").read_text().splitlines():
        if pattern and re.match(pattern, line):
            line, count = re.subn(r"\bw=[0-9.]+u", f"w={width}u", line)
            changed += count
        lines.append(line)
    if pattern:
        assert changed == 2
    path = tmp_path / "ucC2.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


def command(*args, environment=None):
    result = subprocess.run([sys.executable, "-m", "ucslice.contest", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True, env=environment or os.environ.copy())
    figures = dict(re.findall(rf"(?m)^(\w+) = ({contest.NUMBER})$", result.stdout))
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stdout + result.stderr


def standalone(folder, netlist, section="mos_tt", vdd=1.2, temp=27, *extra):
    return command("--cell", "ucC2", "--sigma", 5, "--models", section, "--vdd", vdd, "--temp", temp,
                   "--netlist", netlist, "--dir", folder, *extra)


def shifts_file(path):
    rows = path.read_text().splitlines()[1:]
    return {words[0]: (words[1], float(words[2]), float(words[3])) for words in map(str.split, rows)}


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    status, figures, text = standalone(folder, ROOT / "cells/ucC2.cdl")
    return folder, status, figures, text


# ------------------------------------------------------------------------------
# ngspice's alter on one device
# ------------------------------------------------------------------------------

def test_alter_shifts_one_device_and_holds_in_a_transient(tmp_path):
    deck = f"""* one nMOS and one pMOS, fully on
.lib "{MODELS}/models/cornerMOSlv.lib" mos_tt
.temp 27
xn dn g 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp dp 0 vp vp sg13_lv_pmos w=1.12u l=0.13u
vdn dn 0 1.2
vg g 0 1.2
vp vp 0 1.2
vdp dp 0 0
.control
op
let n_base = abs(i(vdn))
let p_base = abs(i(vdp))
print n_base p_base
alter @n.xn.nsg13_lv_nmos[delvto] = 0.063
alter @n.xp.nsg13_lv_pmos[delvto] = 0.063
op
let n_delvto = abs(i(vdn))
let p_delvto = abs(i(vdp))
print n_delvto p_delvto
alter @n.xn.nsg13_lv_nmos[delvto] = 0
alter @n.xp.nsg13_lv_pmos[delvto] = 0
alter @n.xn.nsg13_lv_nmos[factuo] = 0.9
alter @n.xp.nsg13_lv_pmos[factuo] = 0.9
op
let n_factuo = abs(i(vdn))
let p_factuo = abs(i(vdp))
print n_factuo p_factuo
tran 1p 50p
meas tran n_tran find i(vdn) at=50p
meas tran p_tran find i(vdp) at=50p
quit
.endc
.end
"""
    found = ngspice(tmp_path, deck)
    for kind in ("n", "p"):
        base = found[f"{kind}_base"]
        assert found[f"{kind}_delvto"] < 0.95 * base
        assert found[f"{kind}_factuo"] < 0.97 * base
        assert abs(found[f"{kind}_tran"]) == pytest.approx(found[f"{kind}_factuo"], rel=1e-3)


# ------------------------------------------------------------------------------
# the contest on the schematic
# ------------------------------------------------------------------------------

def test_typical_contest_prints_both_times(typical):
    folder, status, figures, text = typical
    assert status == 0, text
    assert set(figures) == {"set_ns", "reset_ns"}
    for value in figures.values():
        assert 0.05 < value < 1.0


@pytest.mark.parametrize("kind, sides", [("set", SET_SIDES), ("reset", RESET_SIDES)])
def test_every_device_is_shifted_against_the_write(typical, kind, sides):
    folder = typical[0]
    found = shifts_file(folder / f"{kind}_shifts.txt")
    assert {name: row[0] for name, row in found.items()} == sides
    for name, (side, delvto, factuo) in found.items():
        assert (delvto > 0) == (side == "weaker") and (factuo < 1) == (side == "weaker")


def test_set_time_agrees_with_a_hand_deck(typical, tmp_path):
    folder, status, figures, text = typical
    assert status == 0, text
    # 5 sigma against a set: nMOS stack, keeper nMOS and output pMOS weaker, the rest stronger
    rows = [("xmp1", "pmos", 1.12, 0.13, -1), ("xmp2", "pmos", 1.12, 0.13, -1),
            ("xmn2", "nmos", 0.74, 0.13, +1), ("xmn1", "nmos", 0.74, 0.13, +1),
            ("xmpo", "pmos", 1.12, 0.13, +1), ("xmno", "nmos", 0.74, 0.13, -1),
            ("xmpk", "pmos", 0.30, 0.13, -1), ("xmnk", "nmos", 0.30, 1.00, +1)]
    alters = []
    for name, kind, width, length, sign in rows:
        delvto_mm, factuo_mm = (NMOS_DELVTO_MM, NMOS_FACTUO_MM) if kind == "nmos" else (PMOS_DELVTO_MM, PMOS_FACTUO_MM)
        root_area = math.sqrt(width * length)
        alters.append(f"alter @n.xdut.{name}.nsg13_lv_{kind}[delvto] = {sign * 5 * delvto_mm / root_area:.9g}")
        alters.append(f"alter @n.xdut.{name}.nsg13_lv_{kind}[factuo] = {1 - sign * 5 * factuo_mm / root_area:.9g}")
    netlist = contest.convert(ROOT / "cells/ucC2.cdl", "ucC2", tmp_path / "ucC2.spice")
    newline = "\n"
    deck = f"""* ucC2 set at 5 sigma, by hand
.lib "{MODELS}/models/cornerMOSlv.lib" mos_tt
.temp 27
.include "{netlist}"
xdut a b z vdd vss ucC2
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 pwl(0 0 0.5n 0 0.6n 1.2)
vb b 0 pwl(0 0 3n 0 3.1n 1.2)
cz z 0 10f
.control
{newline.join(alters)}
tran 0.5p 6n 0 0.5p
meas tran hand_set trig v(b) val=0.6 rise=1 targ v(z) val=0.6 rise=1
quit
.endc
.end
"""
    found = ngspice(tmp_path, deck)
    assert figures["set_ns"] == pytest.approx(found["hand_set"] * 1e9, rel=0.03)


@pytest.mark.parametrize("pattern, lost, won", [(r"MN[12] ", "set", "reset_ns"),
                                                (r"MP[12] ", "reset", "set_ns")])
def test_narrow_stack_loses_at_ss_cold(tmp_path, pattern, lost, won):
    netlist = schematic_copy(tmp_path, pattern, 0.30)
    status, figures, text = standalone(tmp_path / "run", netlist, "mos_ss", 1.08, -40)
    assert status == 0
    assert f"{lost}_ns" not in figures and won in figures
    assert f"{lost} contest lost" in text


def signoff_environment(tmp_path, **changes):
    return shared.signoff_environment(tmp_path, ROOT / "cells/ucC2.cdl", "ucC2", **changes)


def test_signoff_mode_matches_standalone(typical, tmp_path):
    status, figures, text = command("--cell", "ucC2", "--schematic", "cells/ucC2.cdl", "--sigma", 5,
                                    environment=signoff_environment(tmp_path))
    assert status == 0, text
    assert (tmp_path / "run/set.sp").is_file() and (tmp_path / "run/reset.log").is_file()
    for name, value in typical[2].items():
        assert figures[name] == pytest.approx(value, rel=1e-3)


def test_extracted_form_runs_with_its_own_device_names(tmp_path):
    environment = signoff_environment(tmp_path, SIGNOFF_NETLIST=str(ROOT / "tests/cases/ucC2_extracted.spice"))
    status, figures, text = command("--cell", "ucC2", "--sigma", 5, environment=environment)
    assert status == 0, text
    assert set(figures) == {"set_ns", "reset_ns"}
    sides = {name: row[0] for name, row in shifts_file(tmp_path / "run/set_shifts.txt").items()}
    assert sides == {"X0": "weaker", "X1": "weaker", "X2": "stronger", "X3": "weaker",
                     "X4": "stronger", "X5": "stronger", "X6": "weaker", "X7": "stronger"}


# ------------------------------------------------------------------------------
# the contest on the ucEMC8_CC schematic
# ------------------------------------------------------------------------------

EMC = ROOT / "cells/ucEMC8_CC.cdl"
SUPPLY = {"tt": 1.20, "ss": 1.08, "sf": 1.08, "fs": 1.08, "ff": 1.32}
SIDE = {+1: "weaker", -1: "stronger"}


def emc_copy(tmp_path, device, width):
    """ucEMC8_CC's schematic with `device` drawn `width` um wide."""
    text, count = re.subn(rf"(?m)^({device} .*\bw=)[0-9.]+u", rf"\g<1>{width}u", EMC.read_text())
    assert count == 1
    path = tmp_path / "ucEMC8_CC.cdl"
    path.write_text(text)
    return path


def ruled(sides, kind):
    """The sides that mismatch.directions() gives, the listed misses left out."""
    return {device: side for device, side in sides.items() if (kind, device) not in EMC_MISSES}


@pytest.fixture(scope="module")
def emc_typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("emc")
    status, figures, text = command("--cell", "ucEMC8_CC", "--output", "Z", "--sigma", 5, "--models", "mos_tt",
                                    "--vdd", 1.2, "--temp", 27, "--netlist", EMC, "--dir", folder)
    return folder, status, figures, text


def test_emc_contest_prints_both_times(emc_typical):
    folder, status, figures, text = emc_typical
    assert status == 0, text
    assert set(figures) == {"set_ns", "reset_ns"}
    for value in figures.values():
        assert 0.1 < value < 2.0


@pytest.mark.parametrize("kind, sides", [("set", EMC_SET_SIDES), ("reset", EMC_RESET_SIDES)])
def test_emc_devices_are_shifted_on_their_sides(emc_typical, kind, sides):
    found = shifts_file(emc_typical[0] / f"{kind}_shifts.txt")
    assert len(found) == 24
    wanted = ruled(sides, kind)
    for name, (side, delvto, factuo) in found.items():
        if family(name) in wanted:
            assert side == SIDE[wanted[family(name)]], name
        assert (delvto > 0) == (side == "weaker") and (factuo < 1) == (side == "weaker")


@pytest.mark.parametrize("corner, temp", [(corner, temp) for corner in SUPPLY for temp in (-40, 27, 125, 150)])
def test_emc_directions_at_every_corner(tmp_path, corner, temp):
    schematic = cdl.read(EMC, "ucEMC8_CC")
    setup = contest.standalone_setup(f"mos_{corner}", SUPPLY[corner], temp, EMC, tmp_path, "ucEMC8_CC")
    netlist = mismatch.read_netlist(setup.netlist, "ucEMC8_CC")
    for kind, sides in (("set", EMC_SET_SIDES), ("reset", EMC_RESET_SIDES)):
        chosen = contest.plan(schematic, kind, "Z")
        text = contest.run_deck(setup, f"{kind}_op", contest.op_deck(setup, schematic, netlist, chosen))
        found = contest.voltages(setup, text, f"{kind}_op")
        signs = mismatch.directions(netlist, found, setup.vdd, expected={"z": chosen.after})
        wanted = ruled(sides, kind)
        assert {name: sign for name, sign in signs.items() if family(name) in wanted} == {
            device.name: wanted[family(device.name)] for device in netlist.devices if family(device.name) in wanted}


def test_emc_set_time_agrees_with_a_hand_deck(emc_typical, tmp_path):
    folder, status, figures, text = emc_typical
    assert status == 0, text
    # 5 sigma against a set, on the sides that the contest gives (MRP stronger),
    # with sizes read from the schematic
    sides = {"MPI": -1, "MNI": +1, "MRP": -1, "MRN": +1, "MWP": +1,
             "MWN": -1, "MPO": -1, "MNO": +1, "MPF": +1, "MNF": -1}
    alters = []
    for device in cdl.read(EMC, "ucEMC8_CC").devices:
        kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
        sign = sides[family(device.name)]
        delvto_mm, factuo_mm = (NMOS_DELVTO_MM, NMOS_FACTUO_MM) if kind == "nmos" else (PMOS_DELVTO_MM, PMOS_FACTUO_MM)
        root_area = math.sqrt(device.um("w") * device.um("l"))
        name = "x" + device.name.lower()
        alters.append(f"alter @n.xdut.{name}.nsg13_lv_{kind}[delvto] = {sign * 5 * delvto_mm / root_area:.9g}")
        alters.append(f"alter @n.xdut.{name}.nsg13_lv_{kind}[factuo] = {1 - sign * 5 * factuo_mm / root_area:.9g}")
    assert len(alters) == 48
    netlist = contest.convert(EMC, "ucEMC8_CC", tmp_path / "ucEMC8_CC.spice")
    first = "\n".join(f"vi{index} i{index} 0 pwl(0 0 0.5n 0 0.6n 1.2)" for index in range(1, 8))
    newline = "\n"
    deck = f"""* ucEMC8_CC set at 5 sigma, by hand
.lib "{MODELS}/models/cornerMOSlv.lib" mos_tt
.temp 27
.include "{netlist}"
xdut i1 i2 i3 i4 i5 i6 i7 i8 z zn vdd vss ucEMC8_CC
vvdd vdd 0 1.2
vvss vss 0 0
{first}
vi8 i8 0 pwl(0 0 3n 0 3.1n 1.2)
cz z 0 10f
.control
{newline.join(alters)}
tran 0.5p 8n 0 0.5p
meas tran hand_set trig v(i8) val=0.6 rise=1 targ v(z) val=0.6 rise=1
quit
.endc
.end
"""
    found = ngspice(tmp_path, deck)
    assert figures["set_ns"] == pytest.approx(found["hand_set"] * 1e9, rel=0.03)


# ------------------------------------------------------------------------------
# the standalone helper for sweeps
# ------------------------------------------------------------------------------

def test_standalone_helper_matches_the_command(emc_typical, tmp_path):
    found = contest.standalone("ucEMC8_CC", EMC, "mos_tt", 1.2, 27, tmp_path, output="Z")
    assert found == {kind: pytest.approx(emc_typical[2][f"{kind}_ns"], rel=1e-5) for kind in ("set", "reset")}


def test_standalone_helper_reports_a_lost_contest(tmp_path):
    # a feedback nMOS wider than the write pMOS holds Z low against any set
    schematic = emc_copy(tmp_path, "MNF", 2.0)
    found = contest.standalone("ucEMC8_CC", schematic, "mos_tt", 1.2, 27, tmp_path / "run", output="Z")
    assert found["set"] == contest.LOST and isinstance(found["reset"], float)


@pytest.mark.parametrize("changes, message", [
    ({"schematic": Path("none.cdl")}, "none.cdl"),
    ({"section": "mos_nokit"}, "no section mos_nokit"),
    ({"sigma": -1.0}, "must not be negative"),
    ({"output": "Q"}, "no output Q"),
])
def test_standalone_helper_fails_on_bad_input(tmp_path, changes, message):
    values = {"cell": "ucEMC8_CC", "schematic": EMC, "section": "mos_tt", "vdd": 1.2, "temp": 27,
              "folder": tmp_path, "output": "Z"} | changes
    with pytest.raises(contest.ContestError, match=message):
        contest.standalone(**values)


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    status, figures, text = standalone(tmp_path / "run", tmp_path / "none.cdl")
    assert status != 0 and not figures and "missing" in text


def test_missing_header_fails(tmp_path):
    environment = signoff_environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice"))
    status, figures, text = command("--cell", "ucC2", environment=environment)
    assert status != 0 and not figures and "header" in text and "missing" in text


def test_missing_signoff_netlist_fails(tmp_path):
    environment = signoff_environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    status, figures, text = command("--cell", "ucC2", environment=environment)
    assert status != 0 and not figures and "missing" in text


def test_outside_signoff_without_models_fails(tmp_path):
    environment = signoff_environment(tmp_path, SIGNOFF_HEADER=None, SIGNOFF_DIR=None)
    status, figures, text = command("--cell", "ucC2", environment=environment)
    assert status != 0 and not figures and "SIGNOFF_HEADER SIGNOFF_DIR not set" in text


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "ucC2.cdl"
    netlist.write_text((ROOT / "cells/ucC2.cdl").read_text().replace("MN1 n1 A VSS VSS", "MN1 n1 A VSS"))
    status, figures, text = standalone(tmp_path / "run", netlist)
    assert status != 0 and not figures and "cannot read" in text


def test_m_lines_in_a_signoff_netlist_fail(tmp_path):
    environment = signoff_environment(tmp_path, SIGNOFF_NETLIST=str(ROOT / "cells/ucC2.cdl"))
    status, figures, text = command("--cell", "ucC2", environment=environment)
    assert status != 0 and not figures and "M lines" in text


def test_unknown_model_section_fails(tmp_path):
    status, figures, text = standalone(tmp_path / "run", ROOT / "cells/ucC2.cdl", "mos_nokit")
    assert status != 0 and not figures and "no section mos_nokit" in text


def test_ngspice_error_fails_both_contests(tmp_path):
    environment = signoff_environment(tmp_path)
    header = Path(environment["SIGNOFF_HEADER"])
    header.write_text(header.read_text() + '.include "/nonexistent/nokit.lib"\n')
    status, figures, text = command("--cell", "ucC2", environment=environment)
    assert status != 0 and not figures


def test_ngspice_failure_lines_are_found():
    text = "Error: no such device or model name n.xdut.x9.nsg13_lv_nmos\nucm_end = 1.2\n"
    assert contest.failures(text)
    lost = " meas tran ucm_delay trig v(b) val=0.6 failed!\n"
    assert contest.failures(lost) and not contest.failures(lost, allowed=("ucm_delay",))


# ------------------------------------------------------------------------------
# contest plans
# ------------------------------------------------------------------------------

def test_c2_plans():
    schematic = cdl.read(ROOT / "cells/ucC2.cdl")
    rising = contest.plan(schematic, "set")
    assert (rising.last, rising.before, rising.after) == ("B", 0, 1)
    assert rising.start == {"A": 0, "B": 0} and rising.end == {"A": 1, "B": 1}
    falling = contest.plan(schematic, "reset", last="A")
    assert (falling.last, falling.before, falling.after) == ("A", 1, 0)


def test_output_that_switches_before_the_last_edge_fails(tmp_path):
    path = tmp_path / "ucOR.cdl"
    path.write_text(".SUBCKT ucOR A B Z VDD VSS\n*.PININFO A:I B:I Z:O VDD:B VSS:B\n*.FUNCTION Z = A|B\n"
                    "M0 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(contest.ContestError, match="does not switch on the last edge"):
        contest.plan(cdl.read(path), "set")


def test_unknown_last_input_fails():
    with pytest.raises(contest.ContestError, match="no input C"):
        contest.plan(cdl.read(ROOT / "cells/ucC2.cdl"), "set", last="C")


# ------------------------------------------------------------------------------
# judging the measures
# ------------------------------------------------------------------------------

def judged(before=0.0, end=1.2, delay=2e-10):
    chosen = contest.plan(cdl.read(ROOT / "cells/ucC2.cdl"), "set")
    values = {"ucm_before": before, "ucm_end": end}
    if delay is not None:
        values["ucm_delay"] = delay
    return contest.judge(values, chosen, 1.2, 20, "ucC2 set contest")


def test_judge_gives_ns():
    assert judged() == pytest.approx(0.2)


def test_output_off_its_level_before_the_last_edge_fails():
    assert judged(before=0.1 * 1.2 - 1e-6) == pytest.approx(0.2)
    with pytest.raises(contest.ContestError, match="before the last edge"):
        judged(before=0.1 * 1.2 + 1e-6)


def test_output_that_ends_off_the_rail_loses():
    assert judged(end=0.9 * 1.2 + 1e-6) == pytest.approx(0.2)
    with pytest.raises(contest.ContestLost, match="ends at"):
        judged(end=0.9 * 1.2 - 1e-6)


def test_output_that_never_crosses_loses():
    with pytest.raises(contest.ContestLost, match="never crossed"):
        judged(end=0.0, delay=None)


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_time_that_is_not_positive_fails(delay):
    with pytest.raises(contest.ContestError, match="not positive"):
        judged(delay=delay)


def test_missing_measure_fails():
    chosen = contest.plan(cdl.read(ROOT / "cells/ucC2.cdl"), "set")
    with pytest.raises(contest.ContestError, match="printed no ucm_end"):
        contest.judge({"ucm_before": 0.0, "ucm_delay": 2e-10}, chosen, 1.2, 20, "ucC2 set contest")


def test_altered_values_must_read_back():
    text = "@n.xdut.xmn1.nsg13_lv_nmos[delvto] = 6.287052e-02\n@n.xdut.xmn1.nsg13_lv_nmos[factuo] = 9.193968e-01\n"
    contest.check_shifts(text, {"XMN1": (0.06287052, 0.9193968)}, "here")
    with pytest.raises(contest.ContestError, match="holds delvto"):
        contest.check_shifts(text, {"XMN1": (0.0629, 0.9193968)}, "here")
    with pytest.raises(contest.ContestError, match="XMN2 holds delvto None"):
        contest.check_shifts(text, {"XMN2": (0.06287052, 0.9193968)}, "here")


def test_garbled_operating_point_line_fails(tmp_path):
    setup = contest.Setup(tmp_path / "header.spice", tmp_path / "cell.spice", tmp_path, 1.2, {})
    assert contest.voltages(setup, "v(xdut.x) = 3.133332e-01\nv(z) = 1.2\n", "set_op") == {"x": 0.3133332, "z": 1.2}
    for line in ("v(xdut.x) = 3.1x", "v(xdut.x) = nan", "v(xdut.x) ="):
        with pytest.raises(contest.ContestError, match="cannot read"):
            contest.voltages(setup, f"v(z) = 1.2\n{line}\n", "set_op")


# ------------------------------------------------------------------------------
# printed measures
# ------------------------------------------------------------------------------

def test_printed_measures():
    text = "ucm_delay = 4.5e-10 targ= 1 trig= 2\nucm_end = 1.2\nother = 3\n"
    assert contest.printed(text) == {"ucm_delay": 4.5e-10, "ucm_end": 1.2}


def test_printed_allowed_failure_passes_and_another_fails():
    text = "meas ucm_delay failed!\nucm_end = 1.2\n"
    assert contest.printed(text, allowed=("ucm_delay",)) == {"ucm_end": 1.2}
    with pytest.raises(contest.ContestError, match="ucm_delay failed"):
        contest.printed(text)


@pytest.mark.parametrize("text, message", [("ucm_end = 1.2\nucm_end = 1.1\n", "printed twice"),
                                           ("ucm_end = 1e999\n", "ucm_end is inf")])
def test_printed_garbled_fails(text, message):
    with pytest.raises(contest.ContestError, match=message):
        contest.printed(text)
