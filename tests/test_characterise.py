# ==============================================================================
# test_characterise.py : the characteriser against bad inputs and a hand deck
# ==============================================================================

import copy
import os
import re
import subprocess
from pathlib import Path

import pytest

from ucslice import characterise as ch
from ucslice import logic

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/core.limits.toml"
SETTINGS = ROOT / "tech/characterise.toml"


def options(slews=(0.08,), loads=(0.02,), **simulation):
    found = copy.deepcopy(ch.settings(SETTINGS))
    found["tables"]["slews_ns"] = list(slews)
    found["tables"]["loads_pf"] = list(loads)
    found["simulation"].update(simulation)
    return found


def inverter_netlist(folder):
    """ucINV_X1 from its schematic, with the kit's devices called as subcircuits."""
    lines = []
    for line in (ROOT / "cells/ucINV_X1.cdl").read_text().splitlines():
        if line.startswith("M"):
            lines.append("X" + line[1:])
        elif line.startswith(".") or not line.startswith("*"):
            lines.append(line)
    path = folder / "ucINV_X1.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_one(tmp_path, settings_):
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = inverter_netlist(tmp_path)
    tt = ch.corner(LIMITS, "tt")
    written, _ = ch.characterise(["ucINV_X1"], [tt], settings_, ROOT / "cells", netlist, None,
                                 tmp_path / "lib", 2, log=lambda text: None)
    return written["tt"][0].read_text()


def table_value(text, kind):
    group = re.search(rf"{kind} \(delay_template\) \{{.*?values \( \\\s*\"([^\"]+)\"", text, re.S)
    return float(group.group(1).split(",")[0])


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------

def test_unknown_corner_fails():
    with pytest.raises(ch.CharacteriseError, match="corner ff is not in"):
        ch.corner(LIMITS, "ff")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "bad.limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.corner(path, "tt")


def test_corner_of_an_unknown_process_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(ch.CharacteriseError, match="no process"):
        ch.corner(path, "tt")


def test_missing_model_file_fails():
    broken = options(models="ihp-sg13g2/libs.tech/ngspice/models/nokit.lib")
    with pytest.raises(ch.CharacteriseError, match="model file .* is missing"):
        ch.model_lines(ch.corner(LIMITS, "tt"), broken)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="missing"):
        ch.settings(tmp_path / "none.toml")
    partial = tmp_path / "partial.toml"
    partial.write_text("[thresholds]\ndelay_pct = 50\n")
    with pytest.raises(ch.CharacteriseError, match="has no"):
        ch.settings(partial)


@pytest.mark.parametrize("text, message", [
    (".subckt ucINV_X1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "not closed"),
    (".subckt ucINV_X1 A Y VDD VSS\nX0 Y A\n.ends\n", "cannot read"),
    (".subckt ucINV_X1 A Y VDD VSS\n%% garbled %%\n.ends\n", "cannot read"),
    (".subckt ucINV_X1 Y A VDD VSS\n.ends\n", "ports"),
    (".subckt other A Y VDD VSS\n.ends\n", "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.read_netlist(path, "ucINV_X1", ["A", "Y", "VDD", "VSS"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="missing"):
        ch.read_netlist(tmp_path / "none.spice", "ucINV_X1", ["A", "Y", "VDD", "VSS"])


def test_ngspice_failures_are_not_values():
    text = "@point 0\nd1 = 1e-11\n meas tran d2 trig v(a) val=0.6 rise=1 failed!\n"
    with pytest.raises(ch.CharacteriseError, match="point 0"):
        ch.parse_points(text, 1)
    with pytest.raises(ch.CharacteriseError, match="1 of 2 points"):
        ch.parse_points("@point 0\nd1 = 1e-11\n", 2)


# ------------------------------------------------------------------------------
# the slowest side state
# ------------------------------------------------------------------------------

def test_slowest_takes_the_greater_in_either_order():
    assert ch.slowest([[1.0, 5.0], [4.0, 2.0]]) == [4.0, 5.0]
    assert ch.slowest([[4.0, 2.0], [1.0, 5.0]]) == [4.0, 5.0]


def test_slowest_refuses_tables_of_different_size():
    with pytest.raises(ch.CharacteriseError):
        ch.slowest([[1.0], [1.0, 2.0]])
    with pytest.raises(ch.CharacteriseError):
        ch.slowest([])


def fake_run(delay, energy):
    point = ch.Point()
    point.delay = {("Y", 0): delay, ("Y", 1): delay}
    point.slew = {("Y", 0): 1e-11, ("Y", 1): 1e-11}
    point.energy = {("Y", 0): energy, ("Y", 1): energy}
    point.charge = {0: 1e-15, 1: 1e-15}
    return {0: point}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_energy_comes_from_the_slowest_side(order):
    cell = ch.Cell("ucTEST", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"],
                   logic.Behaviour(["A", "B"], {"Y": "A^B"}), Path("x"), 1.0, 1.0)
    settings_ = options(slews=(0.02,), loads=(0.001,))
    runs = [fake_run(2e-11, 3e-15), fake_run(5e-11, 7e-15)]
    found = []
    for at in order:
        job = ch.Job(cell, "A", logic.Side((0, 0), (0,)), [], {"Y": (1, 0)}, [(2e-11, 1e-15)], f"j{at}")
        found.append((ch.Task(ch.corner(LIMITS, "tt"), cell, job), (runs[at], 1.0)))
    job_b = ch.Job(cell, "B", logic.Side((0, 0), (0,)), [], {"Y": (1, 0)}, [(2e-11, 1e-15)], "b")
    found.append((ch.Task(ch.corner(LIMITS, "tt"), cell, job_b), (runs[0], 1.0)))
    found.append((ch.Task(ch.corner(LIMITS, "tt"), cell), ({logic.Side((0, 0), (0,)): 1e-11}, 1.0)))
    text = "\n".join(ch.assemble(cell, ch.corner(LIMITS, "tt"), settings_, found))
    timing = text.split('related_pin : "A"')[1]
    assert table_value(timing, "cell_rise") == pytest.approx(0.05)
    power = text.split("internal_power")[1]
    assert re.search(r'rise_power \(energy_template\) \{.*?"0\.007"', power, re.S)


# ------------------------------------------------------------------------------
# simulations
# ------------------------------------------------------------------------------

def test_crossing_past_the_end_is_a_failure(tmp_path):
    found = run_one(tmp_path / "full", options(slews=(0.02,), loads=(0.3,)))
    fall = table_value(found, "cell_fall")
    ramp, lead = 0.02 / 0.6, 0.05
    # the last edge makes Y fall; the run stops 3 ps before Y crosses half supply
    settle = fall - ramp / 2 - lead - 0.003
    short = options(slews=(0.02,), loads=(0.3,), settle_ns=settle, settle_ns_per_pf=0.0, lead_ns=lead)
    with pytest.raises(ch.CharacteriseError, match=r"ucINV_X1 arc A-Y.* point 0"):
        run_one(tmp_path / "short", short)


def test_a_window_that_ends_before_the_rail_is_a_failure(tmp_path):
    short = options(slews=(0.02,), loads=(0.3,), settle_ns=0.6, settle_ns_per_pf=0.0)
    with pytest.raises(ch.CharacteriseError, match="point 0.*(window is too short|not crossed|failed)"):
        run_one(tmp_path, short)


def hand_delay(tmp_path, netlist, input_rises):
    """One edge at 80 ps slew into 20 fF, with a fixed 0.2 ps step."""
    root = os.environ["PDK_ROOT"]
    start, end = (0.0, 1.2) if input_rises else (1.2, 0.0)
    ramp = 0.08e-9 / 0.6
    deck = f"""* hand check of one ucINV_X1 delay
.lib "{root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "{netlist}"
.temp 27
xdut a y vdd vss ucINV_X1
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 {start} 100p {start} {100e-12 + ramp:.6e} {end})
cy y 0 20f
.tran 0.2p 2n 0 0.2p
.meas tran hand trig v(a) val=0.6 {'rise' if input_rises else 'fall'}=1 targ v(y) val=0.6 {'fall' if input_rises else 'rise'}=1
.end
"""
    return run_hand(tmp_path / ("hand_rise" if input_rises else "hand_fall"), deck)


def run_hand(folder, deck):
    """The measure 'hand' of a deck run in its own folder, in ns."""
    folder.mkdir()
    ch.spiceinit(folder, ch.settings(SETTINGS))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    match = re.search(r"^hand\s*=\s*(\S+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1)) * 1e9


def test_inverter_delay_agrees_with_a_hand_deck(tmp_path):
    found = run_one(tmp_path, options())
    netlist = tmp_path / "ucINV_X1.spice"
    fall = hand_delay(tmp_path, netlist, input_rises=True)
    rise = hand_delay(tmp_path, netlist, input_rises=False)
    assert fall != pytest.approx(rise, rel=0.05)
    assert table_value(found, "cell_fall") == pytest.approx(fall, rel=0.01)
    assert table_value(found, "cell_rise") == pytest.approx(rise, rel=0.01)


def test_moves_that_hold_the_outputs_are_made_at_once():
    behaviour = logic.Behaviour(["A", "B", "C"], {"Z": "A&B&C | Z&(A|B|C)"})
    cell = ch.Cell("ucC3", ["A", "B", "C", "Z", "VDD", "VSS"], ["A", "B", "C"], ["Z"],
                   behaviour, Path("x"), 1.0, 1.0)
    jobs = ch.arc_jobs(cell, [(2e-11, 1e-15)])
    job = next(job for job in jobs if job.related == "A" and job.outputs["Z"] == (1, 0))
    assert job.moves == ["B", "C"]
    events, stop = ch.schedule(job, 2e-11, 1e-15, options())
    starts = {pin: [start for start, name, *_ in events if name == pin] for pin in "ABC"}
    assert starts["B"] == starts["C"]
    assert starts["A"][0] < starts["B"][0] < starts["A"][1] < stop


def test_moves_that_switch_an_output_are_made_in_turn():
    behaviour = logic.Behaviour(["A", "B"], {"Y": "A&B"})
    cell = ch.Cell("ucAND", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"],
                   behaviour, Path("x"), 1.0, 1.0)
    job = ch.Job(cell, "A", logic.Side((0, 1), (0,)), ["B", "B"], {"Y": (1, 0)}, [(2e-11, 1e-15)], "a")
    events, _ = ch.schedule(job, 2e-11, 1e-15, options())
    starts = [start for start, name, *_ in events if name == "B"]
    assert starts[0] < starts[1]


def test_z_and_zn_share_one_job():
    behaviour = logic.Behaviour(["A", "B"], {"Z": "A&B | Z&(A|B)", "ZN": "!Z"})
    cell = ch.Cell("ucC2N", ["A", "B", "Z", "ZN", "VDD", "VSS"], ["A", "B"], ["Z", "ZN"],
                   behaviour, Path("x"), 1.0, 1.0)
    jobs = ch.arc_jobs(cell, [(2e-11, 1e-15)])
    assert len(jobs) == 2
    assert jobs[0].outputs == {"Z": (1, 0), "ZN": (0, 1)}


def test_a_tie_cell_has_no_empty_leakage_condition():
    cell = ch.Cell("ucTIEHI", ["Y", "VDD", "VSS"], [], ["Y"], logic.Behaviour([], {"Y": "1"}),
                   Path("x"), 9.6768, 1.0)
    lines = ch.cell_group(cell, options(), {}, {logic.Side((), (1,)): 1.5e-11}, {})
    text = "\n".join(lines)
    assert "cell_leakage_power : 15;" in text
    assert "when" not in text


def test_area_comes_from_the_checked_boundary(tmp_path):
    gds = tmp_path / "ucINV_X1.gds"
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "cells/ucINV_X1.py"), str(gds)],
                   check=True, cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert ch.boundary_area(gds, "ucINV_X1") == pytest.approx(1.92 * 5.04)
    with pytest.raises(ch.CharacteriseError, match="no cell"):
        ch.boundary_area(gds, "ucOTHER")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(ch.CharacteriseError, match="cannot be read"):
        ch.boundary_area(garbled, "ucINV_X1")


def test_garbled_settings_fail(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[tables\n")
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.settings(path)


# ------------------------------------------------------------------------------
# stored state
# ------------------------------------------------------------------------------

def stateful(functions, inputs):
    return ch.Cell("ucTEST", [], list(inputs), list(functions), logic.Behaviour(inputs, functions),
                   Path("none"), 0.0, 1.0)


def test_c_element_statetable_lists_every_vector():
    cell = stateful({"Z": "A&B | Z&(A|B)"}, ["A", "B"])
    assert ch.statetable_rows(cell) == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    group = "\n".join(ch.statetable_group(cell))
    assert 'statetable ("A B", "IQ")' in group
    assert ch.cdl_function(cell, "Z") == "IQ"


def test_wide_threshold_gate_takes_the_cover():
    inputs = [f"I{at}" for at in range(1, 9)]
    every = "&".join(inputs)
    some = "|".join(inputs)
    cell = stateful({"Z": f"{every} | Z&({some})"}, inputs)
    rows = ch.statetable_rows(cell)
    assert rows[:2] == [" ".join("H" * 8) + " : - : H", " ".join("L" * 8) + " : - : L"]
    assert len(rows) == 2 + 2 * 7
    # every mixed vector meets a hold row and no set or reset row
    for vector in [(1,) * 7 + (0,), (0,) * 7 + (1,), (0, 1) * 4]:
        words = ["LH"[level] for level in vector]
        hits = [row for row in rows if all(w in ("-", v) for w, v in zip(row.split(":")[0].split(), words))]
        assert hits and all(row.endswith("N") for row in hits)


def test_wide_gate_that_is_no_threshold_gate_is_refused():
    inputs = [f"I{at}" for at in range(1, 9)]
    cell = stateful({"Z": "I1&I2 | Z&(I1|I2)"}, inputs)
    with pytest.raises(ch.CharacteriseError, match="only for a THmm gate"):
        ch.statetable_rows(cell)


def test_toggling_state_is_refused():
    cell = stateful({"Z": "A ^ Z"}, ["A"])
    with pytest.raises(ch.CharacteriseError, match="toggles"):
        ch.statetable_rows(cell)


def test_two_stored_outputs_are_refused():
    cell = stateful({"Q": "A | Q&!B", "P": "B | P&!A"}, ["A", "B"])
    with pytest.raises(ch.CharacteriseError, match="2 stored outputs"):
        ch.statetable_rows(cell)


def test_complement_of_the_stored_output_reads_the_state_node():
    cell = stateful({"Z": "A&B | Z&(A|B)", "ZN": "!Z"}, ["A", "B"])
    assert ch.cdl_function(cell, "Z") == "IQ"
    assert ch.cdl_function(cell, "ZN") == "!IQ"
    assert ch.statetable_rows(cell) == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]


def test_output_reading_an_output_without_state_is_refused():
    cell = stateful({"Z": "A&B | Z&(A|B)", "ZN": "!Z", "Q": "!ZN"}, ["A", "B"])
    with pytest.raises(ch.CharacteriseError, match="reads the output ZN"):
        ch.cdl_function(cell, "Q")


# ------------------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------------------

def threshold_cell(count, name="ucTEST"):
    inputs = [f"I{at}" for at in range(1, count + 1)]
    function = f"{'&'.join(inputs)} | Z&({'|'.join(inputs)})"
    return ch.Cell(name, [], inputs, ["Z", "ZN"], logic.Behaviour(inputs, {"Z": function, "ZN": "!Z"}),
                   Path("none"), 1.0, 1.0)


def leakage_line(lines):
    (line,) = [line for line in lines if "cell_leakage_power" in line]
    return line


REST_LOW = logic.Side((0, 0), (0, 1))
REST_HIGH = logic.Side((1, 1), (1, 0))


@pytest.mark.parametrize("order", [(REST_LOW, REST_HIGH), (REST_HIGH, REST_LOW)])
def test_c_element_takes_the_mean_of_its_rest_states(order):
    cell = threshold_cell(2)
    watts = {REST_LOW: 2.0e-10, REST_HIGH: 4.0e-10}
    mixed = {logic.Side((0, 1), (0, 1)): 2.0e-5, logic.Side((1, 0), (1, 0)): 1.0e-5}
    leakage = {side: watts[side] for side in order} | mixed
    assert ch.leakage_figure(cell, leakage)[0] == pytest.approx(3.0e-10)
    lines = ch.cell_group(cell, options(), {}, leakage, {"I1": (1e-15, 1e-15), "I2": (1e-15, 1e-15)})
    assert leakage_line(lines) == ("    cell_leakage_power : 300; "
                                   "/* mean of the two rest states, every input 0 and every input 1 */")
    # every state keeps its own group and condition
    text = "\n".join(lines)
    assert text.count("leakage_power () {") == 4
    assert 'when : "!I1&!I2&!Z&ZN";\n      value : 200;' in text
    assert 'when : "I1&I2&Z&!ZN";\n      value : 400;' in text
    assert 'when : "!I1&I2&!Z&ZN";\n      value : 2e+07;' in text


def test_other_cells_take_the_mean_of_their_states():
    cell = ch.Cell("ucAND", [], ["A", "B"], ["Y"], logic.Behaviour(["A", "B"], {"Y": "A&B"}),
                   Path("none"), 1.0, 1.0)
    leakage = {logic.Side((0, 0), (0,)): 1e-10, logic.Side((1, 1), (1,)): 5e-10,
               logic.Side((0, 1), (0,)): 3e-10}
    lines = ch.cell_group(cell, options(), {}, leakage, {"A": (1e-15, 1e-15), "B": (1e-15, 1e-15)})
    assert leakage_line(lines) == "    cell_leakage_power : 300; /* mean of the 3 states listed below */"


def test_tie_cell_says_what_its_figure_is():
    cell = ch.Cell("ucTIEHI", ["Y", "VDD", "VSS"], [], ["Y"], logic.Behaviour([], {"Y": "1"}),
                   Path("x"), 9.6768, 1.0)
    lines = ch.cell_group(cell, options(), {}, {logic.Side((), (1,)): 1.5e-11}, {})
    assert leakage_line(lines) == "    cell_leakage_power : 15; /* the one state of the cell */"


@pytest.mark.parametrize("missing", [REST_LOW, REST_HIGH])
def test_c_element_without_a_rest_state_fails(missing):
    cell = threshold_cell(2)
    leakage = {REST_LOW: 2e-10, REST_HIGH: 4e-10, logic.Side((0, 1), (0, 1)): 2e-5}
    del leakage[missing]
    with pytest.raises(ch.CharacteriseError, match=f"no leakage of the rest state {cell.behaviour.when(missing, True)}"):
        ch.leakage_figure(cell, leakage)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -2e-10, 0.0, "2e-10", None, True])
def test_garbled_leakage_value_fails(value):
    cell = threshold_cell(2)
    with pytest.raises(ch.CharacteriseError, match="is not a positive number"):
        ch.leakage_figure(cell, {REST_LOW: value, REST_HIGH: 4e-10})


@pytest.mark.parametrize("line", ["p0 = 1.2.3e-10", "p0 = e", "p0 = --4"])
def test_garbled_printed_value_fails(line):
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.printed(f"p1 = 2e-10\n{line}\n", "ucTEST leakage at tt")


def test_printed_value_that_is_no_number_is_no_power():
    assert "p0" not in ch.printed("p0 = nan\np1 = 2e-10\n", "ucTEST leakage at tt")


@pytest.mark.parametrize("count", [8, 16, 32])
def test_sampled_states_hold_both_rest_states(count):
    cell = threshold_cell(count)
    sampled = ch.leakage_states(cell, options())
    assert len(sampled) == min(64, len(cell.behaviour.states()))
    assert len(set(sampled)) == len(sampled)
    rests = cell.behaviour.rests()
    assert [side.inputs for side in rests] == [(0,) * count, (1,) * count]
    assert all(side in sampled for side in rests)


def test_sampling_past_the_whole_vectors_adds_the_rest_state():
    # past 12 inputs the last state is no rest state, which the first and last alone would miss
    cell = threshold_cell(16)
    states = cell.behaviour.states()
    assert states[-1].inputs != (1,) * 16
    sampled = ch.leakage_states(cell, options())
    assert logic.Side((1,) * 16, (1, 0)) in sampled


def test_too_few_leakage_states_fail():
    with pytest.raises(ch.CharacteriseError, match="leave no room"):
        ch.leakage_states(threshold_cell(16), options(leakage_states=3))
    assert len(ch.leakage_states(threshold_cell(16), options(leakage_states=4))) == 4
# negative delays
# ------------------------------------------------------------------------------

def test_negative_delay_after_the_input_edge_starts_is_kept():
    # a 2.5 ns slew is a 4.167 ns ramp, whose 50 % point comes 2.083 ns after it starts
    ch.earliest(-2.08e-9, 2.5e-9, ch.settings(SETTINGS), "arc")
    ch.earliest(1e-12, 0.02e-9, ch.settings(SETTINGS), "arc")


@pytest.mark.parametrize("delay", [-2.0837e-9, -3e-9])
def test_crossing_before_the_input_edge_starts_fails(delay):
    with pytest.raises(ch.CharacteriseError, match="earlier than the input edge's start"):
        ch.earliest(delay, 2.5e-9, ch.settings(SETTINGS), "arc")
# stated loads of the other outputs
# ------------------------------------------------------------------------------

def chain_netlist(folder):
    """ucTESTN from its schematic, with the kit's devices called as subcircuits."""
    lines = ["X" + line[1:] if line.startswith("M") else line
             for line in (ROOT / "tests/cases/ucTESTN.cdl").read_text().splitlines() if not line.startswith("*")]
    path = folder / "ucTESTN.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def stated_options(stated=None, limits=None, **kwargs):
    found = options(**kwargs)
    found["stated_load_pf"] = {"ucTESTN": {"Z": 0.001, "ZN": 0.05} if stated is None else stated}
    found["max_capacitance_pf"] = {"ucTESTN": {"Z": 0.02, "ZN": 0.01} if limits is None else limits}
    return found


def chain_cell(tmp_path, settings_):
    return ch.load_cell("ucTESTN", ROOT / "tests/cases", chain_netlist(tmp_path), None, settings_)


def test_stated_loads_are_read(tmp_path):
    cell = chain_cell(tmp_path, stated_options())
    assert cell.stated == {"Z": pytest.approx(1e-15, rel=1e-9, abs=0), "ZN": pytest.approx(5e-14, rel=1e-9, abs=0)}
    assert cell.max_capacitance == {"Z": pytest.approx(2e-14, rel=1e-9, abs=0), "ZN": pytest.approx(1e-14, rel=1e-9, abs=0)}
    assert chain_cell(tmp_path, options()).stated == {}


@pytest.mark.parametrize("section, entry, message", [
    ("stated_load_pf", {"Z": "0.001", "ZN": 0.001}, "Z is '0.001', not a load"),
    ("stated_load_pf", {"Z": -0.001, "ZN": 0.001}, "Z is -0.001, not a load"),
    ("stated_load_pf", {"Z": True, "ZN": 0.001}, "Z is True, not a load"),
    ("stated_load_pf", {"Z": float("nan"), "ZN": 0.001}, "Z is nan, not a load"),
    ("stated_load_pf", 0.001, "not a table of outputs"),
    ("stated_load_pf", {"A": 0.001, "Z": 0.001, "ZN": 0.001}, "names A, which is no output"),
    ("stated_load_pf", {"Z": 0.001}, "gives no load for ZN"),
    ("max_capacitance_pf", {"Z": 0.02, "ZN": 0.0}, "ZN is 0.0, not a load in pF above 0"),
    ("max_capacitance_pf", {"Z": 0.02, "ZN": "x"}, "ZN is 'x', not a load"),
    ("max_capacitance_pf", {"Z": 0.02}, "gives no value for ZN"),
    ("max_capacitance_pf", {"Z": 0.02, "ZN": 0.0201}, "beyond the table's last load"),
])
def test_garbled_or_missing_output_loads_fail(tmp_path, section, entry, message):
    settings_ = stated_options()
    settings_[section]["ucTESTN"] = entry
    with pytest.raises(ch.CharacteriseError, match=re.escape(message)):
        chain_cell(tmp_path, settings_)


def test_unreadable_output_loads_fail(tmp_path):
    text = SETTINGS.read_text().replace("ucEMC8_CC      = {Z = 0.001, ZN = 0.001}",
                                        "ucEMC8_CC      = {Z = , ZN = 0.001}")
    assert text != SETTINGS.read_text()
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.settings(path)


def test_the_settings_state_the_loads_of_ucEMC8_CC():
    settings_ = ch.settings(SETTINGS)
    assert set(settings_["stated_load_pf"]["ucEMC8_CC"]) == {"Z", "ZN"}
    assert set(settings_["max_capacitance_pf"]["ucEMC8_CC"]) == {"Z", "ZN"}
    assert settings_["max_capacitance_pf"]["ucEMC8_CC"]["ZN"] < settings_["tables"]["loads_pf"][-1]


def test_stated_loads_give_each_output_its_own_jobs(tmp_path):
    cell = chain_cell(tmp_path, stated_options())
    jobs = ch.arc_jobs(cell, [(2e-11, 1e-15)])
    assert sorted((job.related, tuple(job.outputs), tuple(job.others)) for job in jobs) == [
        ("A", ("Z",), ("ZN",)), ("A", ("ZN",), ("Z",))]
    assert all(job.outputs[pin] != job.others[other] for job in jobs
               for pin in job.outputs for other in job.others)


def test_the_decks_carry_the_stated_load(tmp_path):
    settings_ = stated_options()
    cell = chain_cell(tmp_path, settings_)
    points = [(8e-11, 2e-14), (8e-11, 8e-14)]
    for job in ch.arc_jobs(cell, points):
        deck, _, _ = ch.arc_deck(job, ch.corner(LIMITS, "tt"), settings_)
        measured, = job.outputs
        other, = job.others
        params = dict(re.findall(r"(\w+)=(\S+)", next(line for line in deck.splitlines() if line.startswith(".param"))))
        assert float(params[f"c{other.lower()}"]) == pytest.approx(cell.stated[other])
        altered = re.findall(r"(?m)^alterparam (c\w+)=(\S+)$", deck)
        assert [name for name, _ in altered] == [f"c{measured.lower()}"] * len(points)
        assert [float(value) for _, value in altered] == pytest.approx([load for _, load in points])
        assert f"cload{other.lower()} {other.lower()} 0 {{c{other.lower()}}}" in deck


def test_the_liberty_names_the_stated_load_beside_the_pin():
    behaviour = logic.Behaviour(["A"], {"ZN": "!A", "Z": "A"})
    cell = ch.Cell("ucTESTN", ["A", "Z", "ZN", "VDD", "VSS"], ["A"], ["Z", "ZN"], behaviour, Path("x"), 1.0, 1.0,
                   stated={"Z": 1e-15, "ZN": 5e-14}, max_capacitance={"Z": 3e-13, "ZN": 3e-15})
    settings_ = options(slews=(0.02,), loads=(0.001, 0.3))
    tables = {edge: {kind: [1e-11, 2e-11] for kind in ("delay", "slew", "energy")} for edge in (0, 1)}
    arcs = {("Z", "A"): ("positive_unate", tables), ("ZN", "A"): ("negative_unate", tables)}
    lines = ch.cell_group(cell, settings_, arcs, {logic.Side((0,), (0, 1)): 1e-11}, {"A": (1e-15, 1e-15)})
    at = {pin: lines.index(f"    pin ({pin}) {{") for pin in ("Z", "ZN")}
    assert lines[at["Z"] - 1] == "    /* Z arcs characterised with ZN at 0.05 pF */"
    assert lines[at["ZN"] - 1] == "    /* ZN arcs characterised with Z at 0.001 pF */"
    assert "      max_capacitance : 0.003;" in lines[at["ZN"]:]
    assert "      max_capacitance : 0.3;" in lines[at["Z"]:at["ZN"]]


def test_a_cell_without_stated_loads_has_no_comment():
    cell = stateful({"Z": "A&B | Z&(A|B)", "ZN": "!Z"}, ["A", "B"])
    tables = {edge: {kind: [1e-11] for kind in ("delay", "slew", "energy")} for edge in (0, 1)}
    lines = ch.cell_group(cell, options(slews=(0.02,), loads=(0.3,)), {("ZN", "A"): ("negative_unate", tables)},
                          {}, {"A": (1e-15, 1e-15), "B": (1e-15, 1e-15)})
    assert not any("/*" in line for line in lines)
    assert "      max_capacitance : 0.3;" in lines


def hand_chain_delay(tmp_path, netlist, zn_load):
    """A rising at 80 ps slew to Z rising, 20 fF on Z and zn_load F on ZN, with a fixed 0.2 ps step."""
    root = os.environ["PDK_ROOT"]
    ramp = 0.08e-9 / 0.6
    deck = f"""* hand check of a ucTESTN delay
.lib "{root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "{netlist}"
.temp 27
xdut a z zn vdd vss ucTESTN
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 100p 0 {100e-12 + ramp:.6e} 1.2)
cz z 0 20f
czn zn 0 {zn_load:.6e}
.tran 0.2p 4n 0 0.2p
.meas tran hand trig v(a) val=0.6 rise=1 targ v(z) val=0.6 rise=1
.end
"""
    return run_hand(tmp_path / f"hand_{zn_load:.0e}", deck)


def test_z_delay_agrees_with_a_hand_deck_at_the_stated_zn_load(tmp_path):
    settings_ = stated_options(slews=(0.08,), loads=(0.02,), limits={"Z": 0.02, "ZN": 0.02})
    netlist = chain_netlist(tmp_path)
    written, _ = ch.characterise(["ucTESTN"], [ch.corner(LIMITS, "tt")], settings_, ROOT / "tests/cases", netlist,
                                 None, tmp_path / "lib", 2, log=lambda text: None)
    text = written["tt"][0].read_text()
    z_timing = text.split("pin (Z)")[1].split("pin (ZN)")[0]
    stated = hand_chain_delay(tmp_path, netlist, 5e-14)
    shared = hand_chain_delay(tmp_path, netlist, 2e-14)
    assert stated > shared * 1.1
    assert table_value(z_timing, "cell_rise") == pytest.approx(stated, rel=0.01)
