# ==============================================================================
# test_proof.py : Icarus proof of the THmm models
# ==============================================================================

import itertools
import re
import shutil
import subprocess

import pytest

from ucslice import rules, sequence, verilog

TESTS = rules.ROOT / "tests"
BENCH = TESTS / "proof" / "tb_thmm.v"
C2_SEQUENCE = TESTS / "cases" / "c2_sequence.txt"
C2_LIB = TESTS / "cases" / "c2_tt.lib"
FOLLOWS_A = TESTS / "faults" / "c2_follows_a.patch"
EMC8_SEQUENCE = TESTS / "cases" / "emc8cc_sequence.txt"
EMC8_LIB = TESTS / "cases" / "emc8cc_tt.lib"
HOLDS_AT_REST = TESTS / "faults" / "emc8cc_holds_at_rest.patch"
ZN_FOLLOWS_Z = TESTS / "faults" / "emc8cc_zn_follows_z.patch"
EMC8SA_SEQUENCE = TESTS / "cases" / "emc8sa_sequence.txt"
EMC8SA_HOLDS_AT_REST = TESTS / "faults" / "emc8sa_holds_at_rest.patch"
VIEWS_TT = rules.ROOT / "lib" / "ucslice_tt.lib"
HITLAT_BENCH = TESTS / "proof" / "tb_hitlat.v"
HITLAT_LIB = TESTS / "cases" / "hitlat_views_tt.lib"
SET_DOMINANT = TESTS / "faults" / "hitlat_set_dominant.patch"
TH12_BENCH = TESTS / "proof" / "tb_th12.v"
TH12_LIB = rules.ROOT / "lib" / "ucslice_tt.lib"
IGNORES_B = TESTS / "faults" / "th12_ignores_b.patch"
TH12_PAIRS = "pairs"
HITLAT_LENGTH = 3
HITLAT_SEQUENCES = "sequences"
COMMITTED = rules.ROOT / "verilog"
SETTLE = 10                     # ns a step
LEAST_SETS = 2
LEAST_RESETS = 2
EMC8_LEAST = {"least_steps": 2000, "least_sets": 20, "least_resets": 20}
COUNTS = ("steps", "errors", "sets", "resets")
COMPLEMENT_COUNT = "zn_errors"
COUNT = re.compile(r"(\w+) (\d+)")
PATH_DELAY = re.compile(r"^\s*\((\w+) [+-]?=> (\w+)\) = (?:\(([^,()]+), ([^,()]+)\)|([^,()\s]+));\s*$")
TIMING_CHECK = re.compile(r"^\s*\$(width|recovery|removal)\s*\((.*),\s*([^,()]+)\)\s*;\s*$")
COMPLAINT = re.compile(r"^\s*(WARNING|ERROR|FATAL|VVP error)\b", re.M)


class ProofError(Exception):
    pass


# ------------------------------------------------------------------------------
# proof
# ------------------------------------------------------------------------------

def path_delays(text):
    """Rise and fall delays of every module path, in ns."""
    found = []
    for line in text.splitlines():
        if "=>" not in line:
            continue
        match = PATH_DELAY.fullmatch(line)
        if match is None:
            raise ProofError(f"cannot read the module path {line.strip()!r}")
        for value in (match.group(3, 4) if match.group(5) is None else (match.group(5),)):
            try:
                found.append(float(value))
            except ValueError:
                raise ProofError(f"cannot read the path delay {value!r}") from None
    if not found:
        raise ProofError("the model has no path delay")
    return found


def check_limits(text):
    """Limits of every timing check, in ns."""
    found = []
    for line in text.splitlines():
        if not line.strip().startswith("$"):
            continue
        match = TIMING_CHECK.fullmatch(line)
        if match is None:
            raise ProofError(f"cannot read the timing check {line.strip()!r}")
        try:
            found.append(float(match.group(3)))
        except ValueError:
            raise ProofError(f"cannot read the limit {match.group(3)!r}") from None
    return found


def check_settle(delays, settle, what="path delay"):
    longest = max(delays)
    if longest >= settle:
        raise ProofError(f"a {what} of {longest} ns is not shorter than the {settle} ns step")


def write_steps(found, path):
    # a final word of x marks the end of the steps for the testbench
    words = ["".join(map(str, levels)) + str(expected) for levels, expected in found.steps]
    path.write_text("\n".join(words + ["x" * (len(found.inputs) + 1)]) + "\n")


def read_counts(output, complement=False, extra=()):
    names = COUNTS + ((COMPLEMENT_COUNT,) if complement else ()) + tuple(extra)
    counts = {}
    for line in output.splitlines():
        match = COUNT.fullmatch(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in counts:
                raise ProofError(f"the testbench prints {match.group(1)} twice")
            counts[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in counts]
    if missing:
        raise ProofError(f"the testbench output has no {', '.join(missing)} line:\n{output}")
    return counts


def judge(counts, found, least_steps=0, least_sets=LEAST_SETS, least_resets=LEAST_RESETS):
    problems = []
    if counts["errors"] != 0:
        problems.append(f"{counts['errors']} steps differ from equation (1)")
    if COMPLEMENT_COUNT in counts and counts[COMPLEMENT_COUNT] != 0:
        problems.append(f"{counts[COMPLEMENT_COUNT]} steps with ZN not the complement of Z")
    if counts["steps"] != len(found.steps):
        problems.append(f"{counts['steps']} steps run of {len(found.steps)}")
    if counts["steps"] < least_steps:
        problems.append(f"{counts['steps']} steps, fewer than {least_steps}")
    if counts["sets"] < least_sets:
        problems.append(f"{counts['sets']} sets, fewer than {least_sets}")
    if counts["resets"] < least_resets:
        problems.append(f"{counts['resets']} resets, fewer than {least_resets}")
    return problems


def icarus(model, bench, binary, options, plusargs=()):
    """Compile the testbench with the model and run it; the printed output."""
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-gspecify", "-Wall", *options, "-o", str(binary), str(bench), str(model)],
        capture_output=True, text=True)
    if compiled.returncode != 0 or verilog.icarus_complaints(compiled.stdout + compiled.stderr):
        raise ProofError(f"iverilog on {model} failed or warned:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    output = simulated.stdout + simulated.stderr
    print(output)
    if simulated.returncode != 0 or COMPLAINT.search(output):
        raise ProofError(f"vvp on {model} failed or complained:\n{output}")
    return output


def simulate(model, sequence_path, work, state_width=None, complement=None):
    """Run the sequence on the model in Icarus; the testbench's counts.

    With state_width the model's state module runs at that width in place of the cell,
    without path delays. With complement that output is checked against !Z at each step.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ProofError(f"{tool} is not on PATH")
    found = sequence.read(sequence_path)
    if not model.is_file():
        raise ProofError(f"there is no model {model}")
    width = len(found.inputs)

    # the first input is the top bit of the drive vector
    if state_width is None:
        check_settle(path_delays(model.read_text()), SETTLE)
        under_test = found.cell
        ports = [f".{name}(drive[{width - 1 - at}])" for at, name in enumerate(found.inputs)]
    elif state_width == width:
        under_test = f"{found.cell}_state #(.M({width}))"
        ports = [".I(drive)"]
    else:
        raise ProofError(f"a state module of width {state_width} is run on {width} inputs")
    ports.append(f".{found.output}(Z)")
    defines = []
    if complement:
        ports.append(f".{complement}(ZN)")
        defines.append("-DCOMPLEMENT")

    steps = work / "steps.mem"
    write_steps(found, steps)
    options = [f"-DCELL={under_test}", f"-DPORTS={', '.join(ports)}", *defines, f"-Ptb_thmm.WIDTH={width}",
               f"-Ptb_thmm.DEPTH={len(found.steps) + 1}", f"-Ptb_thmm.SETTLE={SETTLE}"]
    output = icarus(model, BENCH, work / "proof.vvp", options, [f"+steps={steps}"])
    return read_counts(output, bool(complement)), found


def apply_patch(patch, model):
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0",
                             "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=model.parent, capture_output=True, text=True)
    if result.returncode != 0:
        raise ProofError(f"{patch.name} does not apply to {model}:\n{result.stdout}{result.stderr}")


def written_c2(tmp_path):
    out = tmp_path / "written"
    verilog.build(rules.ROOT / "cells", C2_LIB, out, ["ucC2"])
    return out / "ucC2.v"


def proves(model, work, sequence=C2_SEQUENCE, steps=17):
    counts, found = simulate(model, sequence, work)
    assert counts["errors"] == 0
    assert counts["steps"] == len(found.steps) == steps
    assert counts["sets"] >= LEAST_SETS
    assert counts["resets"] >= LEAST_RESETS
    assert judge(counts, found) == []


# ------------------------------------------------------------------------------
# models
# ------------------------------------------------------------------------------

def test_written_c2_model_follows_equation_1(tmp_path):
    proves(written_c2(tmp_path), tmp_path)


def test_committed_c2_model_follows_equation_1(tmp_path):
    proves(COMMITTED / "ucC2.v", tmp_path)


def test_committed_th44_model_follows_equation_1(tmp_path):
    # every vector from both stored states: 2 x 16 vectors, each after its state, and the rest at the end
    proves(COMMITTED / "ucTH44.v", tmp_path, TESTS / "cases" / "th44_sequence.txt", 65)


def test_c2_follows_a_is_caught(tmp_path):
    model = tmp_path / "faulty" / "ucC2.v"
    model.parent.mkdir()
    shutil.copy(written_c2(tmp_path), model)
    apply_patch(FOLLOWS_A, model)
    counts, found = simulate(model, C2_SEQUENCE, tmp_path)
    assert counts["errors"] > 0
    assert judge(counts, found)


# ------------------------------------------------------------------------------
# EMC gate
# ------------------------------------------------------------------------------

def written_emc8(tmp_path, patch=None):
    out = tmp_path / "written"
    verilog.build(rules.ROOT / "cells", EMC8_LIB, out, ["ucEMC8_CC"])
    model = out / "ucEMC8_CC.v"
    if patch:
        apply_patch(patch, model)
    return model


def every_vector_file(tmp_path, count):
    path = tmp_path / f"every_vector_{count}.txt"
    inputs = [f"I{at}" for at in range(1, count + 1)]
    built = sequence.build("ucEMC8_CC", inputs, "Z", sequence.every_vector(count))
    sequence.write(built, path, f"sequence.every_vector({count})")
    return path


@pytest.mark.parametrize("count, steps", [(2, 17), (3, 33), (4, 65)])
def test_state_module_takes_every_vector_from_both_states(tmp_path, count, steps):
    counts, found = simulate(written_emc8(tmp_path), every_vector_file(tmp_path, count), tmp_path,
                             state_width=count)
    assert counts == {"steps": steps, "errors": 0, "sets": 2, "resets": 2}
    assert len(found.steps) == steps
    assert judge(counts, found) == []


def proves_emc8(model, work):
    counts, found = simulate(model, EMC8_SEQUENCE, work, complement="ZN")
    assert counts["errors"] == 0 and counts["zn_errors"] == 0
    assert counts["steps"] == len(found.steps) >= EMC8_LEAST["least_steps"]
    assert counts["sets"] == found.sets() >= EMC8_LEAST["least_sets"]
    assert counts["resets"] == found.resets() >= EMC8_LEAST["least_resets"]
    assert judge(counts, found, **EMC8_LEAST) == []
    return counts


def test_written_emc8cc_model_follows_equation_1(tmp_path):
    counts = proves_emc8(written_emc8(tmp_path), tmp_path)
    assert counts == {"steps": 2100, "errors": 0, "sets": 82, "resets": 81, "zn_errors": 0}


def test_committed_emc8cc_model_follows_equation_1(tmp_path):
    # fails until verilog/ucEMC8_CC.v is written from the characterised Liberty
    proves_emc8(COMMITTED / "ucEMC8_CC.v", tmp_path)


def test_emc8cc_holding_at_rest_is_caught(tmp_path):
    model = written_emc8(tmp_path, HOLDS_AT_REST)
    counts, found = simulate(model, every_vector_file(tmp_path, 2), tmp_path, state_width=2)
    assert counts["errors"] > 0 and counts["resets"] == 0
    assert judge(counts, found)
    counts, found = simulate(model, EMC8_SEQUENCE, tmp_path, complement="ZN")
    assert counts["errors"] > 0 and counts["resets"] == 0
    assert judge(counts, found, **EMC8_LEAST)


def test_emc8cc_zn_following_z_is_caught(tmp_path):
    counts, found = simulate(written_emc8(tmp_path, ZN_FOLLOWS_Z), EMC8_SEQUENCE, tmp_path,
                             complement="ZN")
    assert counts["errors"] == 0
    assert counts["zn_errors"] == counts["steps"] == len(found.steps)
    assert judge(counts, found, **EMC8_LEAST) == [f"{len(found.steps)} steps with ZN not the "
                                                  "complement of Z"]


# ------------------------------------------------------------------------------
# EMC gate with the sense-amplifier output stage
# ------------------------------------------------------------------------------

def written_emc8sa(tmp_path, patch=None):
    out = tmp_path / "written"
    verilog.build(rules.ROOT / "cells", VIEWS_TT, out, ["ucEMC8_SA"])
    model = out / "ucEMC8_SA.v"
    if patch:
        apply_patch(patch, model)
    return model


def proves_emc8sa(model, work):
    counts, found = simulate(model, EMC8SA_SEQUENCE, work, complement="ZN")
    assert counts["steps"] == len(found.steps) >= EMC8_LEAST["least_steps"]
    assert counts["sets"] == found.sets() and counts["resets"] == found.resets()
    assert judge(counts, found, **EMC8_LEAST) == []
    return counts


def test_written_emc8sa_model_follows_equation_1(tmp_path):
    counts = proves_emc8sa(written_emc8sa(tmp_path), tmp_path)
    assert counts == {"steps": 2000, "errors": 0, "sets": 78, "resets": 78, "zn_errors": 0}


def test_committed_emc8sa_model_follows_equation_1(tmp_path):
    proves_emc8sa(COMMITTED / "ucEMC8_SA.v", tmp_path)


def test_emc8sa_state_module_follows_equation_1_on_its_sequence(tmp_path):
    counts, found = simulate(written_emc8sa(tmp_path), EMC8SA_SEQUENCE, tmp_path, state_width=8)
    assert counts == {"steps": 2000, "errors": 0, "sets": 78, "resets": 78}
    assert judge(counts, found, **EMC8_LEAST) == []


def test_emc8sa_holding_at_rest_is_caught(tmp_path):
    counts, found = simulate(written_emc8sa(tmp_path, EMC8SA_HOLDS_AT_REST), EMC8SA_SEQUENCE, tmp_path,
                             complement="ZN")
    assert counts["errors"] > 0 and counts["resets"] == 0
    assert judge(counts, found, **EMC8_LEAST)


# ------------------------------------------------------------------------------
# hit latch
# ------------------------------------------------------------------------------

def hitlat_counts(length=HITLAT_LENGTH):
    """The counts of tb_hitlat.v worked out from Q = !RST & (HIT | Q) alone."""
    counts = dict.fromkeys((*COUNTS, HITLAT_SEQUENCES), 0)
    held = {"Q": None}

    def apply(hit, rst):
        level = 0 if rst else 1 if hit else held["Q"]
        if held["Q"] == 0 and level == 1:
            counts["sets"] += 1
        if held["Q"] == 1 and level == 0:
            counts["resets"] += 1
        held["Q"] = level
        counts["steps"] += 1

    for start in (0, 1):
        for steps in itertools.product(itertools.product((0, 1), repeat=2), repeat=length):
            apply(0, 1)
            if start:
                apply(1, 0)
            apply(0, 0)
            for hit, rst in steps:
                apply(hit, rst)
            counts[HITLAT_SEQUENCES] += 1
    return counts


def simulate_hitlat(model, work):
    """Run tb_hitlat.v on the model in Icarus; the testbench's counts."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ProofError(f"{tool} is not on PATH")
    if not model.is_file():
        raise ProofError(f"there is no model {model}")
    text = model.read_text()
    check_settle(path_delays(text), SETTLE)
    limits = check_limits(text)
    if limits:
        check_settle(limits, SETTLE, "timing check limit")

    options = [f"-Ptb_hitlat.SETTLE={SETTLE}", f"-Ptb_hitlat.LENGTH={HITLAT_LENGTH}"]
    output = icarus(model, HITLAT_BENCH, work / "hitlat.vvp", options)
    return read_counts(output, extra=(HITLAT_SEQUENCES,))


def judge_hitlat(counts):
    expected = hitlat_counts()
    problems = [f"{counts['errors']} steps differ from the function"] if counts["errors"] else []
    problems += [f"{counts[name]} {name}, where the function gives {expected[name]}"
                 for name in (HITLAT_SEQUENCES, "steps", "sets", "resets")
                 if counts[name] != expected[name]]
    return problems


def written_hitlat(tmp_path, patch=None):
    out = tmp_path / "written"
    verilog.build(rules.ROOT / "cells", HITLAT_LIB, out, ["ucHITLAT"])
    model = out / "ucHITLAT.v"
    if patch:
        apply_patch(patch, model)
    return model


def test_hitlat_counts_by_hand():
    # 64 sequences of 3 steps from each state, after 2 steps to Q = 0 or 3 steps to Q = 1
    assert hitlat_counts()["steps"] == 64 * (2 + 3) + 64 * (3 + 3) == 704
    # one step, walked by hand: 4 x 3 + 4 x 4 steps; sets by HIT alone from Q = 0 and by the
    # 4 prefixes to Q = 1; resets by RST with and without HIT from Q = 1, and by the 3
    # prefixes that follow a sequence ending at Q = 1
    assert hitlat_counts(1) == {"steps": 28, "errors": 0, "sets": 5, "resets": 5,
                                HITLAT_SEQUENCES: 8}


def test_written_hitlat_model_follows_its_function(tmp_path):
    counts = simulate_hitlat(written_hitlat(tmp_path), tmp_path)
    assert counts == hitlat_counts()
    assert counts["errors"] == 0 and counts["steps"] == 704
    assert judge_hitlat(counts) == []


@pytest.mark.xfail(not (COMMITTED / "ucHITLAT.v").is_file(), strict=True,
                   reason="verilog/ucHITLAT.v is written from the characterised Liberty, "
                          "which is not built yet")
def test_committed_hitlat_model_follows_its_function(tmp_path):
    counts = simulate_hitlat(COMMITTED / "ucHITLAT.v", tmp_path)
    assert judge_hitlat(counts) == []


def test_hitlat_set_dominant_is_caught(tmp_path):
    counts = simulate_hitlat(written_hitlat(tmp_path, SET_DOMINANT), tmp_path)
    assert counts["errors"] > 0
    assert judge_hitlat(counts)


@pytest.mark.parametrize("change, problem", [
    ({"errors": 1}, "1 steps differ from the function"),
    ({"steps": 703}, "703 steps, where the function gives 704"),
    ({"sets": 0}, "0 sets, where the function gives"),
    ({"resets": 0}, "0 resets, where the function gives"),
    ({HITLAT_SEQUENCES: 127}, "127 sequences, where the function gives 128"),
])
def test_hitlat_counts_other_than_the_function_fail(change, problem):
    problems = judge_hitlat(hitlat_counts() | change)
    assert len(problems) == 1 and problems[0].startswith(problem)


def test_hitlat_model_missing_or_without_its_bench_count_fails(tmp_path):
    with pytest.raises(ProofError, match="there is no model"):
        simulate_hitlat(tmp_path / "ucHITLAT.v", tmp_path)
    with pytest.raises(ProofError, match="no sequences line"):
        read_counts(SUMMARY, extra=(HITLAT_SEQUENCES,))


# ------------------------------------------------------------------------------
# TH12 gate
# ------------------------------------------------------------------------------

TH12_TRUTH = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}


def th12_counts():
    """The counts of tb_th12.v worked out from the truth table of Z = A | B alone."""
    counts = dict.fromkeys((*COUNTS, TH12_PAIRS), 0)
    last = None
    for prior, following in itertools.product(TH12_TRUTH, repeat=2):
        for vector in (prior, following):
            level = TH12_TRUTH[vector]
            counts["sets"] += last == 0 and level == 1
            counts["resets"] += last == 1 and level == 0
            counts["steps"] += 1
            last = level
        counts[TH12_PAIRS] += 1
    return counts


def simulate_th12(model, work):
    """Run tb_th12.v on the model in Icarus; the testbench's counts."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ProofError(f"{tool} is not on PATH")
    if not model.is_file():
        raise ProofError(f"there is no model {model}")
    check_settle(path_delays(model.read_text()), SETTLE)

    output = icarus(model, TH12_BENCH, work / "th12.vvp", [f"-Ptb_th12.SETTLE={SETTLE}"])
    return read_counts(output, extra=(TH12_PAIRS,))


def judge_th12(counts):
    expected = th12_counts()
    problems = [f"{counts['errors']} steps differ from Z = A | B"] if counts["errors"] else []
    problems += [f"{counts[name]} {name}, where the truth table gives {expected[name]}"
                 for name in (TH12_PAIRS, "steps", "sets", "resets") if counts[name] != expected[name]]
    return problems


def written_th12(tmp_path, patch=None):
    out = tmp_path / "written"
    verilog.build(rules.ROOT / "cells", TH12_LIB, out, ["ucTH12"])
    model = out / "ucTH12.v"
    if patch:
        apply_patch(patch, model)
    return model


def test_th12_counts_by_hand():
    # 16 pairs of 2 steps; Z = 0 only at A = B = 0. From the pairs after 00: 0 0, 0 1,
    # 0 1, 0 1 sets 3 times and resets 2 times; each later prior vector gives 1 0 1 1 1 1 1 1
    assert th12_counts() == {"steps": 32, "errors": 0, "sets": 6, "resets": 5, TH12_PAIRS: 16}


def test_written_th12_model_is_an_or(tmp_path):
    counts = simulate_th12(written_th12(tmp_path), tmp_path)
    assert counts == th12_counts()
    assert judge_th12(counts) == []


def test_committed_th12_model_is_an_or(tmp_path):
    assert judge_th12(simulate_th12(COMMITTED / "ucTH12.v", tmp_path)) == []


def test_th12_ignoring_b_is_caught(tmp_path):
    counts = simulate_th12(written_th12(tmp_path, IGNORES_B), tmp_path)
    # B alone high: 01 after each of the 4 prior vectors and as the prior of 4 pairs
    assert counts["errors"] == 8
    assert judge_th12(counts)[0] == "8 steps differ from Z = A | B"


@pytest.mark.parametrize("change, problem", [
    ({"errors": 1}, "1 steps differ from Z = A | B"),
    ({"steps": 31}, "31 steps, where the truth table gives 32"),
    ({"sets": 7}, "7 sets, where the truth table gives 6"),
    ({"resets": 4}, "4 resets, where the truth table gives 5"),
    ({TH12_PAIRS: 15}, "15 pairs, where the truth table gives 16"),
])
def test_th12_counts_other_than_the_truth_table_fail(change, problem):
    problems = judge_th12(th12_counts() | change)
    assert problems == [problem]


def test_th12_model_missing_or_without_its_bench_count_fails(tmp_path):
    with pytest.raises(ProofError, match="there is no model"):
        simulate_th12(tmp_path / "ucTH12.v", tmp_path)
    with pytest.raises(ProofError, match="no pairs line"):
        read_counts(SUMMARY, extra=(TH12_PAIRS,))


@pytest.mark.parametrize("limits, passes", [
    ("0.1, 9.9", True),
    ("9.9, 0.1", True),
    ("0.1, 10.0", False),
    ("10.0, 0.1", False),
])
def test_step_outlasts_the_longest_timing_check(tmp_path, limits, passes):
    first, second = limits.split(", ")
    model = written_hitlat(tmp_path)
    text = model.read_text()
    for old, new in (("$width(posedge HIT, 0.0620)", f"$width(posedge HIT, {first})"),
                     ("$recovery(negedge RST, negedge HIT, 0.1000)",
                      f"$recovery(negedge RST, negedge HIT, {second})")):
        assert old in text
        text = text.replace(old, new)
    model.write_text(text)
    if passes:
        assert judge_hitlat(simulate_hitlat(model, tmp_path)) == []
    else:
        with pytest.raises(ProofError, match="timing check limit of 10.0 ns"):
            simulate_hitlat(model, tmp_path)


@pytest.mark.parametrize("line, message", [
    ("        $width(posedge HIT, fast);", "cannot read the limit 'fast'"),
    ("        $setuphold(posedge HIT, RST, 0.1, 0.1);", "cannot read the timing check"),
    ("        $width(posedge HIT);", "cannot read the timing check"),
])
def test_garbled_timing_check_fails(line, message):
    with pytest.raises(ProofError, match=re.escape(message)):
        check_limits(f"        (HIT => Q) = 0.1;\n{line}\n")


def test_single_path_delay_is_read():
    assert path_delays("        (HIT => Q) = 0.1610;\n        (RST => Q) = (0.3610, 0.5610);\n") \
        == [0.161, 0.361, 0.561]
    assert check_limits("        $width(posedge HIT, 0.0620);\n"
                        "        $removal(negedge RST, negedge HIT, 0.0000);\n") == [0.062, 0.0]


# ------------------------------------------------------------------------------
# failures of the proof itself
# ------------------------------------------------------------------------------

def test_patch_that_does_not_apply_fails(tmp_path):
    model = tmp_path / "ucC2.v"
    model.write_text(written_c2(tmp_path).read_text().replace("1 0 : ? : -;", "1 0 : ? : 0;"))
    with pytest.raises(ProofError, match="does not apply"):
        apply_patch(FOLLOWS_A, model)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    model = written_c2(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ProofError, match="iverilog is not on PATH"):
        simulate(model, C2_SEQUENCE, tmp_path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(ProofError, match="there is no model"):
        simulate(tmp_path / "ucC2.v", C2_SEQUENCE, tmp_path)


def test_compile_error_fails(tmp_path):
    model = written_c2(tmp_path)
    model.write_text(model.read_text().replace("endprimitive", ""))
    with pytest.raises(ProofError, match="iverilog"):
        simulate(model, C2_SEQUENCE, tmp_path)


def test_garbled_sequence_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(C2_SEQUENCE.read_text().replace("\n1 0 1\n", "\n1 0\n"))
    with pytest.raises(sequence.SequenceError, match="cannot read the step"):
        simulate(written_c2(tmp_path), garbled, tmp_path)


def test_state_width_other_than_the_inputs_fails(tmp_path):
    with pytest.raises(ProofError, match="width 3 is run on 2 inputs"):
        simulate(written_emc8(tmp_path), every_vector_file(tmp_path, 2), tmp_path, state_width=3)


def test_complement_of_a_model_without_one_fails(tmp_path):
    with pytest.raises(ProofError, match="iverilog"):
        simulate(written_c2(tmp_path), C2_SEQUENCE, tmp_path, complement="ZN")


def test_state_module_of_a_primitive_model_fails(tmp_path):
    with pytest.raises(ProofError, match="iverilog"):
        simulate(written_c2(tmp_path), C2_SEQUENCE, tmp_path, state_width=2)


SUMMARY = "steps 17\nerrors 0\nsets 2\nresets 2\n"


@pytest.mark.parametrize("output", [
    SUMMARY.replace("steps 17\n", ""),
    SUMMARY.replace("errors 0\n", ""),
    SUMMARY.replace("sets 2\n", ""),
    SUMMARY.replace("resets 2\n", ""),
    SUMMARY.replace("errors 0", "errors x"),
    SUMMARY + "sets 2\n",
    "",
])
def test_missing_or_garbled_count_fails(output):
    with pytest.raises(ProofError):
        read_counts(output)


@pytest.mark.parametrize("output", [SUMMARY, SUMMARY + "zn_errors x\n",
                                    SUMMARY + "zn_errors 0\nzn_errors 0\n"])
def test_missing_or_garbled_complement_count_fails(output):
    with pytest.raises(ProofError):
        read_counts(output, complement=True)


def test_counts_are_read():
    assert read_counts("step 3: inputs 01\n" + SUMMARY) == {"steps": 17, "errors": 0,
                                                             "sets": 2, "resets": 2}


@pytest.mark.parametrize("change, passes", [
    ({}, True),
    ({"errors": 1}, False),
    ({"steps": 16}, False),
    ({"steps": 18}, False),
    ({"sets": 1}, False),
    ({"resets": 1}, False),
    ({"sets": 3, "resets": 3}, True),
])
def test_limits(change, passes):
    found = sequence.read(C2_SEQUENCE)
    counts = {"steps": 17, "errors": 0, "sets": 2, "resets": 2} | change
    assert (judge(counts, found) == []) is passes


@pytest.mark.parametrize("change, passes", [
    ({}, True),
    ({"zn_errors": 1}, False),
    ({"sets": 19}, False),
    ({"resets": 19}, False),
    ({"sets": 20, "resets": 19}, False),
    ({"sets": 19, "resets": 20}, False),
    ({"sets": 20, "resets": 20}, True),
])
def test_emc8_limits(change, passes):
    found = sequence.read(EMC8_SEQUENCE)
    counts = {"steps": 2100, "errors": 0, "sets": 82, "resets": 81, "zn_errors": 0} | change
    assert (judge(counts, found, **EMC8_LEAST) == []) is passes


@pytest.mark.parametrize("length, passes", [(1999, False), (2000, True)])
def test_emc8_least_steps(length, passes):
    found = sequence.build("ucEMC8_CC", [f"I{at}" for at in range(1, 9)], "Z",
                           sequence.waves(8, length, 1, 0.2))
    counts = {"steps": length, "errors": 0, "sets": 20, "resets": 20, "zn_errors": 0}
    assert (judge(counts, found, **EMC8_LEAST) == []) is passes


def test_one_set_and_one_reset_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("cell ucC2\ninputs A B\noutput Z\n0 0 0\n1 1 1\n0 0 0\n")
    counts, found = simulate(written_c2(tmp_path), short, tmp_path)
    assert counts == {"steps": 3, "errors": 0, "sets": 1, "resets": 1}
    assert judge(counts, found) == ["1 sets, fewer than 2", "1 resets, fewer than 2"]


@pytest.mark.parametrize("delays, passes", [
    ([0.1, 9.9], True),
    ([9.9, 0.1], True),
    ([0.1, 10.0], False),
    ([10.0, 0.1], False),
])
def test_step_outlasts_the_longest_delay(delays, passes):
    if passes:
        check_settle(delays, SETTLE)
    else:
        with pytest.raises(ProofError, match="10.0 ns"):
            check_settle(delays, SETTLE)


def test_model_without_delays_fails():
    with pytest.raises(ProofError, match="no path delay"):
        path_delays("module ucC2 (A, B, Z);\nendmodule\n")
    with pytest.raises(ProofError, match="cannot read"):
        path_delays("        (A => Z) = (0.1, fast);\n")
    with pytest.raises(ProofError, match="cannot read the module path"):
        path_delays("        (A => Z) = (0.1, 0.2);\n        (B *=> Z) = (0.1, 0.2);\n")


def test_path_delays_with_polarity_are_read():
    assert path_delays("        (I1 +=> Z) = (0.3, 0.2);\n        (I1 -=> ZN) = (0.4, 0.5);\n"
                       "        (I2 => Z) = (0.1, 0.6);\n") == [0.3, 0.2, 0.4, 0.5, 0.1, 0.6]


def test_simulator_complaints_are_told_from_counts():
    assert COMPLAINT.search("ERROR: tb_thmm.v:24: $readmemb: Unable to open steps.mem for reading.")
    assert COMPLAINT.search("steps 17\nWARNING: tb_thmm.v:24: $readmemb: Not enough words\n")
    assert not COMPLAINT.search(SUMMARY + "tb_thmm.v:51: $finish called at 170000 (1ps)\n")
