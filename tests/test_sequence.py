# ==============================================================================
# test_sequence.py : sequence files of the THmm proofs
# ==============================================================================

import pytest

from ucslice import sequence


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
