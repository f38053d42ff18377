# ==============================================================================
# test_block.py : Icarus wave testbench of the core block netlist
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from ucslice import rules, verilog

TESTS = rules.ROOT / "tests"
BENCH = TESTS / "block" / "tb_core_stage.v"
NETLIST = rules.ROOT / "block" / "core" / "core_stage.v"
MODELS = rules.ROOT / "verilog"
FAULTS = TESTS / "faults"
SWAPPED_RAIL = FAULTS / "core_stage_swapped_rail.patch"
REQUEST_LEFT_OUT = FAULTS / "core_stage_request_left_out.patch"
KO_STUCK = FAULTS / "core_stage_ko_stuck.patch"
REGISTER_ON_KI0 = FAULTS / "core_stage_register_on_ki0.patch"
HIT_CLEAR_CUT = FAULTS / "core_stage_hit_clear_cut.patch"
HIT_LATCH_LEFT_OUT = FAULTS / "core_stage_hit_latch_left_out.patch"
SET_DOMINANT = FAULTS / "hitlat_set_dominant.patch"

# seed 1; times in ns
PARAMETERS = {"SEED": 1, "WAVES": 256, "BOUND": 100.0, "ARRIVAL": 1.0, "GAP": 0.5,
              "RESPONSE": 2.0, "LAG": 8.0, "GUARD": 0.5, "WIDTH": 1.0, "NARROW": 0.2,
              "CLEAR": 4.0, "OPEN": 20.0}
LEAST_DATA_WAVES = 200
VALUES = 16
REQUESTS = 12
LATCHES = 4
LEAST_READS = 200
LEAST_HITS = 100
COUNTS = ("seed", "data_waves", "null_waves", "errors", "hangs", "values", "raised_last",
          "lowered_last", "longest_wave_ps", "reply_ps", "reads", "hits_read", "latches_read",
          "hits_in_clear", "hits_at_release", "hits_in_data")
HIT_COUNTS = ("hits_read", "hits_in_clear", "hits_at_release", "hits_in_data")
TRACE = re.compile(r"trace (\d+) (hit|clr|data|cleared|read) ([01]+)")
COUNT = re.compile(r"(\w+) (\d+)")
COMPLAINT = re.compile(r"^\s*(WARNING|ERROR|FATAL|VVP error)\b", re.M)
PATH_DELAY = re.compile(r"^\s*\((\w+) [+-]?=> (\w+)\) = \(([^,()]+), ([^,()]+)\);\s*$", re.M)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# testbench
# ------------------------------------------------------------------------------

def read_counts(output):
    counts = {}
    for line in output.splitlines():
        match = COUNT.fullmatch(line.strip())
        if match and match.group(1) in COUNTS:
            if match.group(1) in counts:
                raise BenchError(f"the testbench prints {match.group(1)} twice")
            counts[match.group(1)] = int(match.group(2))
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError(f"the testbench output has no {', '.join(missing)} line:\n{output}")
    return counts


def judge(counts, parameters=PARAMETERS):
    waves = parameters["WAVES"]
    lead_ps = round((parameters["LAG"] - parameters["RESPONSE"]) * 1000)
    problems = []
    if counts["seed"] != parameters["SEED"]:
        problems.append(f"seed {counts['seed']} ran, not {parameters['SEED']}")
    if counts["errors"] != 0:
        problems.append(f"{counts['errors']} errors")
    if counts["hangs"] != 0:
        problems.append("the stage hung")
    if counts["data_waves"] != waves or counts["null_waves"] != waves:
        problems.append(f"{counts['data_waves']} DATA and {counts['null_waves']} NULL waves "
                        f"of {waves}")
    if counts["data_waves"] < LEAST_DATA_WAVES:
        problems.append(f"{counts['data_waves']} DATA waves, fewer than {LEAST_DATA_WAVES}")
    if counts["values"] != VALUES:
        problems.append(f"{counts['values']} of the {VALUES} values presented")
    for name in ("raised_last", "lowered_last"):
        if counts[name] != REQUESTS:
            problems.append(f"{counts[name]} of the {REQUESTS} requests were ever {name}")
    if counts["reply_ps"] >= lead_ps:
        problems.append(f"the stage replies in {counts['reply_ps']} ps, not within the "
                        f"{lead_ps} ps by which the last request trails")
    if counts["reads"] < LEAST_READS:
        problems.append(f"{counts['reads']} read-outs, fewer than {LEAST_READS}")
    if counts["latches_read"] != LATCHES:
        problems.append(f"{counts['latches_read']} of the {LATCHES} latches were ever read high")
    for name in HIT_COUNTS:
        if counts[name] < LEAST_HITS:
            problems.append(f"{name} {counts[name]}, fewer than {LEAST_HITS}")
    return problems


def replay(output):
    """The hit counts and read-out values again, from the trace of a run with TRACE=1."""
    clear, data = True, False
    hits, latched = [0] * LATCHES, [0] * LATCHES
    risen = [None] * LATCHES
    counts = dict.fromkeys(["reads", "hits_read", "hits_in_clear", "hits_at_release",
                            "hits_in_data"], 0)
    read_high, misses = set(), []
    events = TRACE.findall(output)
    if not events:
        raise BenchError("the testbench output has no trace")
    for time, kind, value in events:
        if kind == "clr":
            clear = value == "1"
            if clear:
                latched = [0] * LATCHES
            else:
                latched = [level for level in hits]
        elif kind == "data":
            data = value == "1"
        elif kind == "hit":
            levels = [int(level) for level in reversed(value)]
            for bit, (before, after) in enumerate(zip(hits, levels)):
                if after and not before:
                    risen[bit] = clear
                    counts["hits_in_data"] += data
                    latched[bit] |= not clear
                elif before and not after:
                    counts["hits_in_clear"] += risen[bit] and clear
                    counts["hits_at_release"] += risen[bit] and not clear
            hits = levels
        else:
            seen = [int(level) for level in reversed(value)]
            if kind == "cleared" and any(seen):
                misses.append(f"{time} ps: {value} after the clear")
            if kind == "read":
                counts["reads"] += 1
                counts["hits_read"] += sum(latched)
                read_high |= {bit for bit in range(LATCHES) if latched[bit]}
                if seen != latched:
                    misses.append(f"{time} ps: read {value}, expected "
                                  f"{''.join(map(str, reversed(latched)))}")
    counts["latches_read"] = len(read_high)
    return counts, misses


def simulate(netlist, work, models=MODELS, **changes):
    """Compile the netlist with the cell models and the testbench, and run it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not netlist.is_file():
        raise BenchError(f"there is no netlist {netlist}")
    folder, models = models, sorted(models.glob("*.v"))
    if not models:
        raise BenchError(f"there is no cell model in {folder}")
    parameters = PARAMETERS | changes
    overrides = [f"-Ptb_core_stage.{name}={value}" for name, value in parameters.items()]

    binary = work / "core_stage.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Wall", *overrides,
                               "-o", str(binary), str(BENCH), str(netlist), *map(str, models)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or verilog.icarus_complaints(compiled.stdout + compiled.stderr):
        raise BenchError(f"iverilog on {netlist} failed or warned:\n"
                         f"{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = simulated.stdout + simulated.stderr
    print(output)
    if simulated.returncode != 0 or COMPLAINT.search(output):
        raise BenchError(f"vvp on {netlist} failed or complained:\n{output}")
    return read_counts(output), output


def patched(patch, work, original=NETLIST):
    folder = work / "patched"
    folder.mkdir()
    netlist = folder / NETLIST.name
    shutil.copy(original, netlist)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0",
                             "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{patch.name} does not apply to {netlist}:\n"
                         f"{result.stdout}{result.stderr}")
    return netlist


def patched_models(patch, work, original=MODELS):
    folder = work / "models"
    shutil.copytree(original, folder)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0",
                             "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{patch.name} does not apply to {folder}:\n"
                         f"{result.stdout}{result.stderr}")
    return folder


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
    assert counts["data_waves"] == counts["null_waves"] == 256 >= LEAST_DATA_WAVES


def test_one_wave_counts_by_hand(tmp_path):
    # one DATA and one NULL wave: one value, and one consumer trails each half
    counts, _ = simulate(NETLIST, tmp_path, WAVES=1)
    assert {name: counts[name] for name in COUNTS[:8]} == {
        "seed": 1, "data_waves": 1, "null_waves": 1, "errors": 0, "hangs": 0, "values": 1,
        "raised_last": 1, "lowered_last": 1}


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
    assert judge(counts, PARAMETERS | {"ARRIVAL": 0.0, "GAP": 0.0}) == []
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
                      "hits_in_data": 0, "latches_read": 1}


def test_replay_latches_a_hit_high_at_the_release():
    trace = ("trace 1 hit 1000\ntrace 2 data 1\ntrace 3 clr 0\ntrace 4 hit 1010\n"
             "trace 5 hit 0010\ntrace 6 hit 0000\ntrace 7 read 1010\n")
    counts, misses = replay(trace)
    assert misses == []
    assert counts == {"reads": 1, "hits_read": 2, "hits_in_clear": 0, "hits_at_release": 1,
                      "hits_in_data": 1, "latches_read": 2}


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
        patched(SWAPPED_RAIL, tmp_path, changed)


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


SUMMARY = ("seed 1\ndata_waves 256\nnull_waves 256\nerrors 0\nhangs 0\nvalues 16\n"
           "raised_last 12\nlowered_last 12\nlongest_wave_ps 13365\nreply_ps 2751\n"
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
    assert (judge(counts, PARAMETERS | {"WAVES": waves}) == []) is passes


@pytest.mark.parametrize("data, null", [(200, 201), (201, 200)])
def test_unequal_wave_counts_fail_in_both_orders(data, null):
    counts = GOOD | {"data_waves": data, "null_waves": null}
    assert judge(counts, PARAMETERS | {"WAVES": 200}) == [f"{data} DATA and {null} NULL waves of 200"]


def test_simulator_complaints_are_told_from_counts():
    assert COMPLAINT.search("ERROR: tb_core_stage.v:12: unknown module\n")
    assert not COMPLAINT.search(SUMMARY + "error at 1.000 ns in wave 1: ko is unknown\n")
