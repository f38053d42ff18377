# ==============================================================================
# test_library_block.py : Icarus wave testbench of the library block netlist
# ==============================================================================

import importlib.util
import re
from collections import Counter

import pytest

from blockbench import (COUNTS, FAULTS, HIT_COUNTS, LIBRARY, judge, patched, patched_models,
                        read_counts, replay, simulate)

NETLIST = LIBRARY.netlist
GENERATOR = NETLIST.with_suffix(".py")
BIT_LEFT_OUT = FAULTS / "library_block_bit_left_out.patch"
REQUEST_OF_REGISTER_3 = FAULTS / "library_block_request_of_register_3.patch"
OWN_COMPLETION = FAULTS / "library_block_own_completion.patch"
REQUEST_LEFT_OUT = FAULTS / "library_block_request_left_out.patch"
RESET_LEFT_OUT = FAULTS / "library_block_reset_left_out.patch"
HIT_CLEAR_CUT = FAULTS / "library_block_hit_clear_cut.patch"
SET_DOMINANT = FAULTS / "hitlat_set_dominant.patch"
INSTANCE = re.compile(r"^\s*(uc\w+)\s+(u_\w+)\s*\(", re.M)


def run(netlist, work, models=None, **changes):
    if models is None:
        return simulate(netlist, work, block=LIBRARY, **changes)
    return simulate(netlist, work, models, block=LIBRARY, **changes)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    return run(NETLIST, tmp_path_factory.mktemp("clean"))


# ------------------------------------------------------------------------------
# the netlist
# ------------------------------------------------------------------------------

def test_netlist_is_the_generators():
    spec = importlib.util.spec_from_file_location("library_block", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert NETLIST.read_text() == generator.netlist()


def test_netlist_cell_counts():
    # per register 32 ucC2, 4 fan-out ucBUF_X2, and its completion of 16 ucTH12,
    # ucEMC8_CC, ucEMC8_SA, ucC2, the reset ucTH12 and the ko ucINV_X1
    cells = Counter(cell for cell, _ in INSTANCE.findall(NETLIST.read_text()))
    assert cells == {"ucC2": 3 * 33, "ucBUF_X2": 3 * 4 + 1 + 2, "ucTH12": 3 * 17,
                     "ucEMC8_CC": 3, "ucEMC8_SA": 3, "ucINV_X1": 3, "ucTH44": 1,
                     "ucTIEHI": 1, "ucTIELO": 1, "ucHITLAT": 16}


def test_library_block_passes_every_wave(clean_run):
    counts, output = clean_run
    assert judge(counts, LIBRARY) == []
    assert "error at" not in output and "hang at" not in output
    assert counts["data_waves"] == counts["null_waves"] == 400 >= LIBRARY.least_data_waves


def test_one_wave_counts_by_hand(tmp_path):
    # Every half wave has a consumer 40 ns late, consumer 0 in the first. Wave 1
    # fills registers 1 and 2 meanwhile and the producer presents wave 2, one
    # wave ahead of the output. Wave 3 needs register 1 empty, which it is only
    # after register 3 has taken NULL and the run has ended.
    counts, _ = run(NETLIST, tmp_path, WAVES=1, LAG=40.0, LAGGARDS=4)
    by_hand = {"seed": 1, "data_waves": 1, "null_waves": 1, "ahead": 1, "errors": 0, "hangs": 0,
               "rails_used": 16, "raised_last": 1, "lowered_last": 1}
    assert {name: counts[name] for name in by_hand} == by_hand
    assert 1 <= counts["values"] <= 2 and 1 <= counts["late_bits"] <= 2


def test_counts_replayed_from_the_trace(clean_run, tmp_path):
    # the hit counts, late bits and waves ahead again, from every traced event
    counts, output = run(NETLIST, tmp_path, TRACE=1)
    replayed, misses = replay(output, LIBRARY)
    assert misses == []
    assert replayed == {name: counts[name] for name in replayed}
    assert {name: clean_run[0][name] for name in COUNTS} == counts


def test_replay_counts_a_wave_ahead():
    # wave 2 comes before the output has wave 1, wave 3 after it has wave 2
    trace = ("trace 1 data 1\ntrace 2 late 5\ntrace 3 data 0\ntrace 4 data 1\n"
             "trace 5 output 1\ntrace 6 late 5\ntrace 7 output 3\ntrace 8 data 0\n"
             "trace 9 data 1\n")
    counts, misses = replay(trace, LIBRARY)
    assert misses == []
    assert counts["ahead"] == 1 and counts["late_bits"] == 1


@pytest.mark.parametrize("margin_ps, hangs", [(-1, True), (1, False)])
def test_wave_bound_just_past_the_longest_wave(clean_run, tmp_path, margin_ps, hangs):
    longest = clean_run[0]["longest_wave_ps"]
    counts, output = run(NETLIST, tmp_path, BOUND=(longest + margin_ps) / 1000)
    assert (counts["hangs"] == 1) is hangs
    assert ("hang at" in output) is hangs
    assert (judge(counts, LIBRARY) == []) is not hangs


# ------------------------------------------------------------------------------
# planted faults
# ------------------------------------------------------------------------------

def test_bit_left_out_of_the_completion_is_caught(tmp_path):
    counts, output = run(patched(BIT_LEFT_OUT, tmp_path, LIBRARY), tmp_path)
    assert counts["errors"] > 0
    assert "ko2 fell while register 2 is not a complete DATA wave" in output
    assert judge(counts, LIBRARY)


def test_request_of_register_3_is_caught(tmp_path):
    counts, _ = run(patched(REQUEST_OF_REGISTER_3, tmp_path, LIBRARY), tmp_path)
    assert counts["errors"] == 0
    assert counts["ahead"] < LIBRARY.least_ahead
    assert judge(counts, LIBRARY) == [f"{counts['ahead']} DATA waves taken in ahead of the "
                                      f"output, fewer than {LIBRARY.least_ahead}"]


def test_own_completion_as_request_is_caught(tmp_path):
    counts, output = run(patched(OWN_COMPLETION, tmp_path, LIBRARY), tmp_path)
    assert counts["errors"] > 0
    assert re.search(r"a rail of register 2 (rose while ko3 is low|fell while ko3 is high)",
                     output)
    assert judge(counts, LIBRARY)


def test_request_left_out_of_the_join_is_caught(tmp_path):
    counts, output = run(patched(REQUEST_LEFT_OUT, tmp_path, LIBRARY), tmp_path)
    assert counts["errors"] > 0
    assert re.search(r"an output rail (rose while ki3 is low|fell while ki3 is high)", output)
    assert judge(counts, LIBRARY)


def test_reset_left_out_is_caught(tmp_path):
    counts, output = run(patched(RESET_LEFT_OUT, tmp_path, LIBRARY), tmp_path)
    assert counts["errors"] > 0
    assert "does not come out of reset as NULL" in output
    assert judge(counts, LIBRARY)


def test_hit_latch_clear_cut_is_caught(tmp_path):
    counts, output = run(patched(HIT_CLEAR_CUT, tmp_path, LIBRARY), tmp_path)
    assert counts["errors"] > 0
    assert re.search(r"latched hits [01]{3}1[01]{12} are not cleared while clr is high", output)
    assert judge(counts, LIBRARY)


def test_set_dominant_hit_latch_is_caught(tmp_path):
    counts, output = run(NETLIST, tmp_path, patched_models(SET_DOMINANT, tmp_path))
    assert counts["errors"] > 0
    assert re.search(r"latched hit h\d+ rose while clr is high", output)
    assert judge(counts, LIBRARY)


# ------------------------------------------------------------------------------
# judge
# ------------------------------------------------------------------------------

SUMMARY = ("seed 1\ndata_waves 400\nnull_waves 400\nahead 202\nerrors 0\nhangs 0\n"
           "values 16\nrails_used 32\nlate_bits 16\nraised_last 4\nlowered_last 4\n"
           "longest_wave_ps 10535\nreply_ps 1114\nreads 244\nhits_read 3165\n"
           "latches_read 16\nhits_in_clear 1288\nhits_at_release 985\nhits_in_data 2830\n")
GOOD = read_counts(SUMMARY)


@pytest.mark.parametrize("change, passes", [
    ({}, True),
    ({"data_waves": 399}, False),
    ({"ahead": 100}, True),
    ({"ahead": 99}, False),
    ({"rails_used": 31}, False),
    ({"late_bits": 15}, False),
    ({"raised_last": 3}, False),
    ({"lowered_last": 3}, False),
    ({"reply_ps": 5999}, True),
    ({"reply_ps": 6000}, False),
    ({"reads": 200}, True),
    ({"reads": 199}, False),
    ({"latches_read": 15}, False),
    *[({name: 100}, True) for name in HIT_COUNTS],
    *[({name: 99}, False) for name in HIT_COUNTS],
])
def test_limits(change, passes):
    assert (judge(GOOD | change, LIBRARY) == []) is passes


def test_late_bits_follow_the_late_wait():
    counts = GOOD | {"late_bits": 0}
    assert judge(counts, LIBRARY, LATE=0.0) == []
    assert judge(GOOD, LIBRARY, LATE=0.0) == ["16 bits came late, not 0"]
