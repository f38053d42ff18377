# ==============================================================================
# test_block.py : Icarus wave testbench of the core block netlist
# ==============================================================================

import re

import pytest

from blockbench import (BenchError, COMPLAINT, CORE, COUNTS, FAULTS, HIT_COUNTS, MODELS,
                        judge, patched, patched_models, read_counts, replay, simulate)

NETLIST = CORE.netlist
PARAMETERS = CORE.parameters
SWAPPED_RAIL = FAULTS / "core_stage_swapped_rail.patch"
REQUEST_LEFT_OUT = FAULTS / "core_stage_request_left_out.patch"
KO_STUCK = FAULTS / "core_stage_ko_stuck.patch"
REGISTER_ON_KI0 = FAULTS / "core_stage_register_on_ki0.patch"
HIT_CLEAR_CUT = FAULTS / "core_stage_hit_clear_cut.patch"
HIT_LATCH_LEFT_OUT = FAULTS / "core_stage_hit_latch_left_out.patch"
SET_DOMINANT = FAULTS / "hitlat_set_dominant.patch"
PATH_DELAY = re.compile(r"^\s*\((\w+) [+-]?=> (\w+)\) = \(([^,()]+), ([^,()]+)\);\s*$", re.M)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    return simulate(NETLIST, tmp_path_factory.mktemp("clean"))


# ------------------------------------------------------------------------------
# the netlist
# ------------------------------------------------------------------------------

def test_core_stage_passes_every_wave(clean_run):
    counts, output = clean_run
    assert judge(counts) == []
    assert "error at" not in output and "hang at" not in output
    assert counts["data_waves"] == counts["null_waves"] == 256 >= CORE.least_data_waves


def test_one_wave_counts_by_hand(tmp_path):
    # one DATA and one NULL wave: one value, and one consumer trails each half
    counts, _ = simulate(NETLIST, tmp_path, WAVES=1)
    by_hand = {"seed": 1, "data_waves": 1, "null_waves": 1, "ahead": 0, "errors": 0, "hangs": 0,
               "values": 1, "rails_used": 4, "late_bits": 0, "raised_last": 1,
               "lowered_last": 1}
    assert {name: counts[name] for name in by_hand} == by_hand


def path(delays, *arcs):
    return sum(delays[arc] for arc in arcs)


def test_reply_is_the_sum_of_the_model_delays(tmp_path):
    # with the producer answering at once, the slowest reply is the path from the
    # last request through the join and ko to the rails, summed from the models
    delays = {}
    for model in MODELS.glob("*.v"):
        for source, sink, rise, fall in PATH_DELAY.findall(model.read_text()):
            delays[(model.stem, source, sink, "rise")] = float(rise)
            delays[(model.stem, source, sink, "fall")] = float(fall)
    assert delays, "no path delay in the committed models"

    def edge(rising):
        return "rise" if rising else "fall"

    candidates = []
    joins = [("ucEMC8_CC", f"I{at}", "Z", "A") for at in range(1, 9)]
    joins += [("ucTH44", pin, "Z", "B") for pin in "ABCD"]
    for rising in (True, False):
        for cell, pin, out, join_pin in joins:
            candidates.append(path(
                delays, (cell, pin, out, edge(rising)), ("ucC2", join_pin, "Z", edge(rising)),
                ("ucBUF_X2", "A", "X", edge(rising)), ("ucINV_X1", "A", "Y", edge(not rising)),
                ("ucINV_X1", "A", "Y", edge(rising)), ("ucC2", "A", "Z", edge(rising)),
                ("ucBUF_X2", "A", "X", edge(rising))))
    counts, _ = simulate(NETLIST, tmp_path, ARRIVAL=0.0, GAP=0.0)
    assert judge(counts, ARRIVAL=0.0, GAP=0.0) == []
    # Icarus rounds each of the seven delays to 1 ps
    assert abs(counts["reply_ps"] - 1000 * max(candidates)) <= 3.5


def test_hit_counts_and_reads_replayed_from_the_trace(clean_run, tmp_path):
    # the reference and the counts again, from every hit, clr and read-out event
    counts, output = simulate(NETLIST, tmp_path, TRACE=1)
    replayed, misses = replay(output)
    assert misses == []
    assert replayed == {name: counts[name] for name in replayed}
    assert {name: clean_run[0][name] for name in COUNTS} == counts


def test_replay_sees_a_wrong_read():
    trace = ("trace 1 clr 0\ntrace 2 hit 0100\ntrace 3 hit 0000\ntrace 4 read 0000\n"
             "trace 5 clr 1\ntrace 6 hit 0001\ntrace 7 hit 0000\ntrace 8 cleared 0001\n")
    counts, misses = replay(trace)
    assert misses == ["4 ps: read 0000, expected 0100", "8 ps: 0001 after the clear"]
    assert counts == {"reads": 1, "hits_read": 1, "hits_in_clear": 1, "hits_at_release": 0,
                      "hits_in_data": 0, "ahead": 0, "latches_read": 1, "late_bits": 0}


def test_replay_latches_a_hit_high_at_the_release():
    trace = ("trace 1 hit 1000\ntrace 2 data 1\ntrace 3 clr 0\ntrace 4 hit 1010\n"
             "trace 5 hit 0010\ntrace 6 hit 0000\ntrace 7 read 1010\n")
    counts, misses = replay(trace)
    assert misses == []
    assert counts == {"reads": 1, "hits_read": 2, "hits_in_clear": 0, "hits_at_release": 1,
                      "hits_in_data": 1, "ahead": 0, "latches_read": 2, "late_bits": 0}


def test_replay_without_trace_fails():
    with pytest.raises(BenchError, match="no trace"):
        replay("reads 3\n")


@pytest.mark.parametrize("margin_ps, hangs", [(-1, True), (1, False)])
def test_wave_bound_just_past_the_longest_wave(clean_run, tmp_path, margin_ps, hangs):
    longest = clean_run[0]["longest_wave_ps"]
    counts, output = simulate(NETLIST, tmp_path, BOUND=(longest + margin_ps) / 1000)
    assert (counts["hangs"] == 1) is hangs
    assert ("hang at" in output) is hangs
    assert (judge(counts) == []) is not hangs


# ------------------------------------------------------------------------------
# planted faults
# ------------------------------------------------------------------------------

def test_swapped_rail_is_caught(tmp_path):
    counts, output = simulate(patched(SWAPPED_RAIL, tmp_path), tmp_path)
    assert counts["errors"] > 0
    assert re.search(r"in wave 1: output [01]{4} differs from the value [01]{4} presented", output)
    assert judge(counts)


def test_request_left_out_of_the_join_is_caught(tmp_path):
    counts, output = simulate(patched(REQUEST_LEFT_OUT, tmp_path), tmp_path)
    assert counts["errors"] > 0
    assert "an output rail rose while ki7 is low" in output
    assert "an output rail fell while ki7 is high" in output
    assert counts["raised_last"] == counts["lowered_last"] == 11
    assert judge(counts)


def test_stuck_ko_hangs(tmp_path):
    counts, output = simulate(patched(KO_STUCK, tmp_path), tmp_path)
    assert counts["hangs"] == 1 and counts["data_waves"] == 0
    assert "no output wave completed within 100.000 ns after wave 0" in output
    assert judge(counts)


def test_hit_latch_clear_cut_is_caught(tmp_path):
    counts, output = simulate(patched(HIT_CLEAR_CUT, tmp_path), tmp_path)
    assert counts["errors"] > 0
    assert re.search(r"latched hits [01]1[01]{2} are not cleared while clr is high", output)
    assert re.search(r"read-out \d+: latched hits [01]1[01]{2} differ from the reference "
                     r"[01]0[01]{2}", output)
    assert judge(counts)


def test_hit_latch_left_out_is_caught(tmp_path):
    counts, output = simulate(patched(HIT_LATCH_LEFT_OUT, tmp_path), tmp_path)
    assert counts["errors"] > 0
    assert "latched hit h1 fell while clr is low" in output
    assert re.search(r"read-out \d+: latched hits [01]{2}0[01] differ from the reference "
                     r"[01]{2}1[01]", output)
    assert judge(counts)


def test_set_dominant_hit_latch_is_caught(tmp_path):
    counts, output = simulate(NETLIST, tmp_path, patched_models(SET_DOMINANT, tmp_path))
    assert counts["errors"] > 0
    assert re.search(r"latched hit h\d rose while clr is high", output)
    assert judge(counts)


@pytest.mark.xfail(strict=True, reason="ko follows the joined request, so the producer presents "
                   "DATA only when every request is high and NULL only when every one is low; "
                   "a register that waits for ki0 alone then sees the same inputs in the same "
                   "order, and the outputs cannot tell it from one that waits for the join "
                   "until the stage has a completion detector")
def test_register_on_one_request_is_caught(tmp_path):
    counts, _ = simulate(patched(REGISTER_ON_KI0, tmp_path), tmp_path)
    assert judge(counts)


# ------------------------------------------------------------------------------
# failures of the testbench run
# ------------------------------------------------------------------------------

def test_patch_that_does_not_apply_fails(tmp_path):
    changed = tmp_path / "changed.v"
    changed.write_text(NETLIST.read_text().replace(".A(r2_t), .X(y2_t)", ".A(r2_t),  .X(y2_t)"))
    with pytest.raises(BenchError, match="does not apply"):
        patched(SWAPPED_RAIL, tmp_path, original=changed)


def test_model_patch_that_does_not_apply_fails(tmp_path):
    models = tmp_path / "verilog"
    models.mkdir()
    (models / "ucHITLAT.v").write_text("module ucHITLAT (HIT, RST, Q);\nendmodule\n")
    with pytest.raises(BenchError, match="does not apply"):
        patched_models(SET_DOMINANT, tmp_path / "copy", models)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(BenchError, match="iverilog is not on PATH"):
        simulate(NETLIST, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="there is no netlist"):
        simulate(tmp_path / "core_stage.v", tmp_path)


def test_missing_models_fail(tmp_path):
    with pytest.raises(BenchError, match="there is no cell model"):
        simulate(NETLIST, tmp_path, tmp_path / "verilog")


def test_netlist_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "core_stage.v"
    broken.write_text(NETLIST.read_text().replace("ucEMC8_CC u_join8", "ucEMC9_CC u_join8"))
    with pytest.raises(BenchError, match="iverilog"):
        simulate(broken, tmp_path)


SUMMARY = ("seed 1\ndata_waves 256\nnull_waves 256\nahead 0\nerrors 0\nhangs 0\nvalues 16\n"
           "rails_used 8\nlate_bits 0\nraised_last 12\nlowered_last 12\n"
           "longest_wave_ps 13365\nreply_ps 2751\n"
           "reads 290\nhits_read 937\nlatches_read 4\nhits_in_clear 405\n"
           "hits_at_release 286\nhits_in_data 851\n")
GOOD = read_counts(SUMMARY)


@pytest.mark.parametrize("output", [
    *[SUMMARY.replace(f"{name} ", "dropped ") for name in COUNTS],
    SUMMARY.replace("errors 0", "errors x"),
    SUMMARY + "errors 0\n",
    "",
])
def test_missing_garbled_or_repeated_count_fails(output):
    with pytest.raises(BenchError):
        read_counts(output)


@pytest.mark.parametrize("change, passes", [
    ({}, True),
    ({"seed": 2}, False),
    ({"errors": 1}, False),
    ({"hangs": 1}, False),
    ({"data_waves": 255}, False),
    ({"null_waves": 255}, False),
    ({"data_waves": 257}, False),
    ({"values": 15}, False),
    ({"rails_used": 7}, False),
    ({"late_bits": 1}, False),
    ({"raised_last": 11}, False),
    ({"lowered_last": 11}, False),
    ({"reply_ps": 5999}, True),
    ({"reply_ps": 6000}, False),
    ({"reads": 200}, True),
    ({"reads": 199}, False),
    ({"latches_read": 3}, False),
    *[({name: 100}, True) for name in HIT_COUNTS],
    *[({name: 99}, False) for name in HIT_COUNTS],
])
def test_limits(change, passes):
    assert (judge(GOOD | change) == []) is passes


@pytest.mark.parametrize("waves, passes", [(199, False), (200, True)])
def test_least_data_waves(waves, passes):
    counts = GOOD | {"data_waves": waves, "null_waves": waves}
    assert (judge(counts, WAVES=waves) == []) is passes


@pytest.mark.parametrize("data, null", [(200, 201), (201, 200)])
def test_unequal_wave_counts_fail_in_both_orders(data, null):
    counts = GOOD | {"data_waves": data, "null_waves": null}
    assert judge(counts, WAVES=200) == [f"{data} DATA and {null} NULL waves of 200"]


def test_simulator_complaints_are_told_from_counts():
    assert COMPLAINT.search("ERROR: tb_core_stage.v:12: unknown module\n")
    assert not COMPLAINT.search(SUMMARY + "error at 1.000 ns in wave 1: ko is unknown\n")
