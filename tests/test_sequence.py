# ==============================================================================
# test_sequence.py : sequence files of the THmm proofs
# ==============================================================================

import pytest

from ucslice import rules, sequence


# ------------------------------------------------------------------------------
# equation (1)
# ------------------------------------------------------------------------------

def test_threshold_sets_resets_and_holds():
    assert sequence.threshold((1, 1), 0) == 1
    assert sequence.threshold((0, 0), 1) == 0
    assert sequence.threshold((0, 1), 1) == 1
    assert sequence.threshold((1, 0), 0) == 0


def test_threshold_refuses_an_unknown_hold():
    with pytest.raises(sequence.SequenceError):
        sequence.threshold((0, 1), None)


def test_every_vector_counts_by_hand():
    built = sequence.build("ucC2", ["A", "B"], "Z", sequence.every_vector(2))
    assert len(built.steps) == 17
    # sets: 11 from state 0, and 11 after the reset by 00; resets: 00 from state 1, and the rest at the end
    assert built.sets() == 2
    assert built.resets() == 2


def test_committed_c2_sequence_reads_back():
    built = sequence.read("tests/cases/c2_sequence.txt")
    assert built.cell == "ucC2" and built.inputs == ["A", "B"] and built.output == "Z"
    assert built.steps == sequence.build("ucC2", ["A", "B"], "Z", sequence.every_vector(2)).steps


# ------------------------------------------------------------------------------
# garbled files
# ------------------------------------------------------------------------------

HEAD = "cell ucC2\ninputs A B\noutput Z\n"


@pytest.mark.parametrize("body", [
    HEAD + "0 0 1\n",                 # against equation (1)
    HEAD + "0 0\n",                   # a level missing
    HEAD + "0 2 0\n",                 # not a level
    HEAD,                             # no step
    "inputs A B\noutput Z\n0 0 0\n",  # no cell
    HEAD + "0 1 0\n",                 # Z held before it is known
])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(sequence.SequenceError):
        sequence.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sequence.SequenceError):
        sequence.read(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# NCL waves
# ------------------------------------------------------------------------------

EMC8_SEQUENCE = rules.ROOT / "tests" / "cases" / "emc8cc_sequence.txt"
EMC8SA_SEQUENCE = rules.ROOT / "tests" / "cases" / "emc8sa_sequence.txt"
EMC8_INPUTS = [f"I{at}" for at in range(1, 9)]


def moved(vectors):
    return [sum(a != b for a, b in zip(before, after)) for before, after in zip(vectors, vectors[1:])]


def test_wave_without_withdrawals_counts_by_hand():
    vectors = sequence.waves(3, 13, 5, 0)
    # rest, then three rises and three falls twice
    assert moved(vectors) == [1] * 12
    assert [sum(vector) for vector in vectors] == [0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 2, 1, 0]
    built = sequence.build("ucX", ["A", "B", "C"], "Z", vectors)
    assert (built.sets(), built.resets()) == (2, 2)


def test_short_wave_with_withdrawals_by_hand():
    built = sequence.build("ucX", ["A", "B", "C"], "Z", sequence.waves(3, 16, 1, 0.4))
    steps = [("".join(map(str, levels)), level) for levels, level in built.steps]
    # B withdraws at step 4 on the way up and comes back at step 14 on the way down
    assert steps == [("000", 0), ("100", 0), ("110", 0), ("100", 0), ("101", 0), ("111", 1),
                     ("011", 1), ("010", 1), ("000", 0), ("001", 0), ("101", 0), ("111", 1),
                     ("101", 1), ("111", 1), ("110", 1), ("100", 1)]
    assert (built.sets(), built.resets()) == (2, 1)


@pytest.mark.parametrize("count, steps, withdraw, fits", [
    (8, 1, 0.2, True),
    (8, 0, 0.2, False),
    (1, 5, 0.2, True),
    (0, 5, 0.2, False),
    (8, 50, 0.0, True),
    (8, 50, -0.001, False),
    (8, 50, 0.499, True),
    (8, 50, 0.5, False),
])
def test_wave_limits(count, steps, withdraw, fits):
    if fits:
        vectors = sequence.waves(count, steps, 1, withdraw)
        assert len(vectors) == steps and vectors[0] == (0,) * count
        assert set(moved(vectors)) <= {1}
    else:
        with pytest.raises(sequence.SequenceError):
            sequence.waves(count, steps, 1, withdraw)


def wave_command(out, seed=1, steps=300):
    return ["--cell", "ucEMC8_CC", "--inputs", *EMC8_INPUTS, "--waves", "--steps", str(steps),
            "--seed", str(seed), "--withdraw", "0.2", "--out", str(out)]


def body(path):
    return path.read_text().split("\n", 1)[1]


def test_same_seed_gives_the_same_file(tmp_path):
    for name, seed in (("first", 7), ("again", 7), ("other", 8)):
        assert sequence.main(wave_command(tmp_path / name, seed)) == 0
    assert body(tmp_path / "first") == body(tmp_path / "again")
    assert body(tmp_path / "first") != body(tmp_path / "other")
    assert (tmp_path / "first").read_text().splitlines()[0] == (
        f"# first : generated by python -m ucslice.sequence --cell ucEMC8_CC --inputs "
        f"{' '.join(EMC8_INPUTS)} --waves --steps 300 --seed 7 --withdraw 0.2 "
        f"--out {tmp_path / 'first'}; do not edit")


@pytest.mark.parametrize("path, cell, steps, sets, resets", [
    (EMC8_SEQUENCE, "ucEMC8_CC", 2100, 82, 81),
    (EMC8SA_SEQUENCE, "ucEMC8_SA", 2000, 78, 78),
])
def test_committed_wave_sequence_is_written_again_by_its_command(tmp_path, path, cell, steps, sets, resets):
    first = path.read_text().splitlines()[0]
    command = first.split("generated by python -m ucslice.sequence ", 1)[1].split("; do not edit")[0]
    words = command.split()
    words[words.index("--out") + 1] = str(tmp_path / "again.txt")
    assert sequence.main(words) == 0
    assert body(tmp_path / "again.txt") == body(path)

    built = sequence.read(path)
    assert built.cell == cell and built.inputs == EMC8_INPUTS and built.output == "Z"
    assert len(built.steps) == steps and built.sets() == sets and built.resets() == resets
    assert set(moved([levels for levels, _ in built.steps])) == {1}


def test_wave_file_is_checked_against_equation_1(tmp_path):
    path = tmp_path / "wave.txt"
    assert sequence.main(wave_command(path, steps=60)) == 0
    lines = path.read_text().splitlines()
    assert len(sequence.read(path).steps) == 60

    # the first set: its expected level turned back to 0
    at = next(number for number, line in enumerate(lines) if line.startswith("1 1 1 1 1 1 1 1 "))
    lines[at] = lines[at][:-1] + "0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sequence.SequenceError, match="equation"):
        sequence.read(path)


@pytest.mark.parametrize("change", [
    ["--steps", "ten"],
    ["--seed", "1.5"],
    ["--withdraw", "x"],
    ["--withdraw", "nan"],
    ["--step", "300"],
    ["--seeds", "1"],
    ["--wave"],
])
def test_garbled_or_unknown_option_fails(tmp_path, capsys, change):
    out = tmp_path / "wave.txt"
    words = wave_command(out)
    if change[0] in words:
        words[words.index(change[0]) + 1] = change[1]
    else:
        words += change
    with pytest.raises(SystemExit) as stopped:
        sequence.main(words)
    assert stopped.value.code == 2
    assert not out.exists()


@pytest.mark.parametrize("words, message", [
    (["--steps", "300"], "--steps apply to --waves only"),
    (["--waves", "--steps", "300", "--seed", "1"], "--waves needs --withdraw"),
])
def test_wave_options_go_together(tmp_path, capsys, words, message):
    out = tmp_path / "wave.txt"
    with pytest.raises(SystemExit) as stopped:
        sequence.main(["--cell", "ucC2", "--inputs", "A", "B", "--out", str(out), *words])
    assert stopped.value.code == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_withdrawal_out_of_range_fails(tmp_path, capsys):
    out = tmp_path / "wave.txt"
    words = wave_command(out)
    words[words.index("--withdraw") + 1] = "0.5"
    assert sequence.main(words) == 1
    assert "withdrawal chance 0.5" in capsys.readouterr().err
    assert not out.exists()
