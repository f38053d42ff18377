# ==============================================================================
# test_seqbench.py : sequence bench on the ucC2 schematic
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ucslice import seqbench, sequence

ROOT = Path(__file__).resolve().parent.parent
C2_SEQUENCE = ROOT / "tests/cases/c2_sequence.txt"
C2_SHORT = ROOT / "tests/cases/c2_short.txt"
FAULTS = ROOT / "tests/faults"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"


def schematic_netlist(folder, patch=None):
    """ucC2's CDL as an extracted-style netlist: the M devices become X instances of the kit's subcircuits."""
    copy = folder / "cells/ucC2.cdl"
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / "cells/ucC2.cdl", copy)
    if patch:
        done = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(FAULTS / patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    lines = ["X" + line[1:] if line[:1] in "Mm" else line for line in copy.read_text().splitlines()]
    netlist = folder / "ucC2.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


def header(folder, process="tt", vdd=1.2, temp=27):
    """A header as sign-off writes it: the models, a seed, the temperature and vdd."""
    path = folder / "header.spice"
    path.write_text(f"* {process}\n.lib {KIT}/models/cornerMOSlv.lib mos_{process}\n"
                    f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def timing():
    return seqbench.Timing(seqbench.STEP_NS * 1e-9, seqbench.EDGE_NS * 1e-9, seqbench.LOAD_FF * 1e-15)


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


# ------------------------------------------------------------------------------
# ucC2 schematic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("process, vdd, temp", [("tt", 1.2, 27), ("ss", 1.08, 125)])
def test_c2_schematic_follows_equation_1(tmp_path, process, vdd, temp):
    netlist = schematic_netlist(tmp_path)
    expected = sequence.read(C2_SEQUENCE)
    _, result = seqbench.run(C2_SEQUENCE, netlist, header(tmp_path, process, vdd, temp), tmp_path / "run", timing())
    assert result.errors == 0 and result.wrong == []
    assert result.steps == 17
    assert (result.sets, result.resets) == (expected.sets(), expected.resets()) == (2, 2)
    assert result.supply == pytest.approx(vdd)


def test_short_sequence_counts_by_hand(tmp_path):
    # Z goes 0 1 1 0 0 1 1: sets at steps 2 and 6, a reset at step 4
    netlist = schematic_netlist(tmp_path)
    _, result = seqbench.run(C2_SHORT, netlist, header(tmp_path), tmp_path / "run", timing())
    assert (result.steps, result.errors, result.sets, result.resets) == (7, 0, 2, 1)


def test_z_following_a_gives_errors(tmp_path):
    netlist = schematic_netlist(tmp_path, "c2_schematic_follows_a.patch")
    _, result = seqbench.run(C2_SEQUENCE, netlist, header(tmp_path), tmp_path / "run", timing())
    # 1 0 after a reset and 0 1 after a set are the two vectors where A differs from Z
    assert result.errors == 2
    assert [number for number, _, _ in result.wrong] == [6, 12]


@pytest.mark.xfail(strict=True, reason="listed miss: without its keeper X holds its level by charge "
                                       "far longer than a step, so no sample goes wrong")
def test_missing_keeper_gives_errors(tmp_path):
    netlist = schematic_netlist(tmp_path, "c2_no_keeper.patch")
    _, result = seqbench.run(C2_SEQUENCE, netlist, header(tmp_path, "ss", 1.08, 125), tmp_path / "run", timing())
    assert result.errors > 0


# ------------------------------------------------------------------------------
# run as sign-off runs it
# ------------------------------------------------------------------------------

def signoff_environment(tmp_path, netlist, head):
    init = tmp_path / "spice"
    init.mkdir()
    osdi = [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (init / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi]) + "\n")
    folder = tmp_path / "signoff_dir"
    folder.mkdir()
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return folder, environment | {
        "SIGNOFF_HEADER": str(head), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
        "SPICE_USERINIT_DIR": str(init), "PDK": "ihp-sg13g2"}


def run_command(environment):
    command = f"{sys.executable} -m ucslice.seqbench --sequence tests/cases/c2_sequence.txt"
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_as_signoff_runs_it(tmp_path):
    netlist = schematic_netlist(tmp_path)
    folder, environment = signoff_environment(tmp_path, netlist, header(tmp_path))
    done = run_command(environment)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"steps": 17, "errors": 0, "sets": 2, "resets": 2}
    assert (folder / "c2_sequence.sp").is_file() and (folder / "c2_sequence.out").is_file()
    assert not (folder / ".spiceinit").exists()


def test_command_fails_on_a_missing_netlist(tmp_path):
    folder, environment = signoff_environment(tmp_path, tmp_path / "none.spice", header(tmp_path))
    done = run_command(environment)
    assert done.returncode != 0
    assert "errors" not in figures(done.stdout)


def test_command_prints_errors_of_a_fault(tmp_path):
    netlist = schematic_netlist(tmp_path, "c2_schematic_follows_a.patch")
    _, environment = signoff_environment(tmp_path, netlist, header(tmp_path))
    done = run_command(environment)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["errors"] == 2


# ------------------------------------------------------------------------------
# missing and garbled inputs
# ------------------------------------------------------------------------------

def run_main(tmp_path, sequence_path, netlist, head, *more):
    return seqbench.main(["--sequence", str(sequence_path), "--netlist", str(netlist), "--header", str(head),
                          "--dir", str(tmp_path / "run"), *more])


def test_missing_sequence_fails(tmp_path):
    assert run_main(tmp_path, tmp_path / "none.txt", schematic_netlist(tmp_path), header(tmp_path)) == 1


def test_garbled_sequence_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("cell ucC2\ninputs A B\noutput Z\n0 0 0\n1 x 1\n")
    assert run_main(tmp_path, garbled, schematic_netlist(tmp_path), header(tmp_path)) == 1


def test_missing_netlist_fails(tmp_path):
    assert run_main(tmp_path, C2_SEQUENCE, tmp_path / "none.spice", header(tmp_path)) == 1


def test_missing_header_fails(tmp_path):
    assert run_main(tmp_path, C2_SEQUENCE, schematic_netlist(tmp_path), tmp_path / "none.spice") == 1


def test_header_without_vdd_fails(tmp_path):
    head = header(tmp_path)
    head.write_text(head.read_text().replace(".param vdd=1.2\n", ""))
    assert run_main(tmp_path, C2_SEQUENCE, schematic_netlist(tmp_path), head) == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".SUBCKT ucC2", ".SUBCKT ucC3"),                  # no such cell
    lambda text: text.replace(".ENDS", ""),                                     # not closed
    lambda text: text.replace("A B Z VDD VSS", "A B Z ZN VDD VSS"),             # a port the sequence lacks
    lambda text: text.replace("A B Z VDD VSS", "A Z VDD VSS"),                  # an input missing
    lambda text: text.replace("sg13_lv_nmos w=0.74u", "sg13_lv_nmoz w=0.74u"),  # unknown device
    lambda text: text.replace("XNO Z X VSS", "XNO Z X"),                        # too few nodes
])
def test_garbled_netlist_fails(tmp_path, change):
    netlist = schematic_netlist(tmp_path)
    netlist.write_text(change(netlist.read_text()))
    assert run_main(tmp_path, C2_SEQUENCE, netlist, header(tmp_path)) == 1


def test_step_past_the_transient_fails(tmp_path, monkeypatch):
    made = seqbench.deck

    def late(*args, **kwargs):
        return re.sub(r"(?m)^(meas tran sample_17 .* at=)\S+$", r"\g<1>1.0", made(*args, **kwargs))

    monkeypatch.setattr(seqbench, "deck", late)
    assert run_main(tmp_path, C2_SEQUENCE, schematic_netlist(tmp_path), header(tmp_path)) == 1
    assert "at=1.0" in (tmp_path / "run/c2_sequence.sp").read_text()


def test_no_header_and_no_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert seqbench.main(["--sequence", str(C2_SEQUENCE), "--netlist", str(schematic_netlist(tmp_path)),
                          "--dir", str(tmp_path / "run")]) == 1


def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert seqbench.main(["--sequence", str(C2_SEQUENCE), "--netlist", str(schematic_netlist(tmp_path)),
                          "--dir", str(tmp_path / "run"), "--corner", "nokit",
                          "--limits", str(ROOT / "signoff/core.limits.toml")]) == 1


def test_corner_from_limits_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert seqbench.main(["--sequence", str(C2_SHORT), "--netlist", str(schematic_netlist(tmp_path)),
                          "--dir", str(tmp_path / "run"), "--corner", "ss",
                          "--limits", str(ROOT / "signoff/core.limits.toml")]) == 0
    assert figures(capsys.readouterr().out) == {"steps": 7, "errors": 0, "sets": 2, "resets": 1}
    assert ".temp 125" in (tmp_path / "run/header.spice").read_text()
    assert (tmp_path / "run/.spiceinit").is_file()


# ------------------------------------------------------------------------------
# samples and their judgement
# ------------------------------------------------------------------------------

def samples_text(values, supply="1.2"):
    lines = [f"supply              =  {supply}"] if supply is not None else []
    lines += [f"sample_{number}            =  {value}" for number, value in enumerate(values, 1)]
    return "\n".join(lines) + "\n"


def test_samples_read_back():
    assert seqbench.read_samples(samples_text(["1.0e-6", "1.19e+00"]), 2) == (1.2, [1.0e-6, 1.19])


@pytest.mark.parametrize("text", [
    samples_text(["0.0"]),                          # a step not measured
    samples_text(["0.0", "nan"]),                   # not a number
    samples_text(["0.0", "1.2"], supply=None),      # no supply
    samples_text(["0.0", "1.2"], supply="0"),       # no supply level
    samples_text(["0.0", "1.2"]) + "sample_2 = 1.2\n",  # printed twice
])
def test_unmeasured_samples_fail(text):
    with pytest.raises(seqbench.BenchError):
        seqbench.read_samples(text, 2)


def test_ngspice_failure_lines_are_caught():
    assert seqbench.FAILURE.search("Error: no such vector v(z)")
    assert seqbench.FAILURE.search("meas tran sample_3 find v(z) at=1e-08 failed!")
    assert seqbench.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-09")
    assert not seqbench.FAILURE.search("sample_3            =  1.199e+00")


def held(levels):
    return sequence.build("ucTEST", ["A", "B"], "Z", [(level, level) for level in levels])


@pytest.mark.parametrize("volts, level", [
    (0.90, 1), (0.8999, None), (0.10, 0), (0.1001, None), (1.0, 1), (0.0, 0), (0.5, None),
])
def test_rail_window_edges(volts, level):
    assert seqbench.rail(volts, 1.0) == level


def test_judge_counts_errors_just_past_the_window():
    result = seqbench.judge(held([0, 1, 1, 0]), 1.0, [0.1001, 0.8999, 0.9, 0.1])
    assert (result.errors, [number for number, _, _ in result.wrong]) == (2, [1, 2])


def test_judge_counts_edges_from_the_samples():
    # each file has one set and one reset; the samples glitch, then stick
    result = seqbench.judge(held([0, 1, 1, 1, 0]), 1.0, [0.0, 1.0, 0.0, 1.0, 0.0])
    assert (result.errors, result.sets, result.resets) == (1, 2, 2)
    result = seqbench.judge(held([1, 1, 0, 0, 1]), 1.0, [1.0, 1.0, 1.0, 1.0, 1.0])
    assert (result.errors, result.sets, result.resets) == (2, 0, 0)


def test_judge_counts_an_edge_across_a_middle_sample():
    result = seqbench.judge(held([0, 1, 1]), 1.0, [0.0, 0.5, 1.0])
    assert (result.errors, result.sets, result.resets) == (1, 1, 0)


def test_judge_refuses_a_short_sample_list():
    with pytest.raises(seqbench.BenchError):
        seqbench.judge(held([0, 1]), 1.0, [0.0])


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------

def test_inputs_ramp_at_the_start_of_each_changed_step():
    step = seqbench.Timing(4e-9, 0.1e-9, 10e-15)
    points = seqbench.input_points([0, 0, 1, 1, 0], step)
    assert [level for _, level in points] == [0, 0, 1, 1, 0]
    assert [moment for moment, _ in points] == pytest.approx([0.0, 8e-9, 8.1e-9, 16e-9, 16.1e-9], abs=1e-15)


def test_samples_fall_at_each_step_end():
    times = seqbench.sample_times(held([0, 1, 0]), seqbench.Timing(4e-9, 0.1e-9, 0))
    assert times == pytest.approx([4e-9, 8e-9, 12e-9], abs=1e-15)


def test_edge_of_a_quarter_step_is_the_longest():
    seqbench.Timing(4e-9, 1e-9, 10e-15).check()
    with pytest.raises(seqbench.BenchError):
        seqbench.Timing(4e-9, 1.001e-9, 10e-15).check()
    with pytest.raises(seqbench.BenchError):
        seqbench.Timing(4e-9, 0.1e-9, -1e-15).check()


def test_extra_output_needs_open(tmp_path):
    c2 = sequence.read(C2_SEQUENCE)
    with pytest.raises(seqbench.BenchError):
        seqbench.port_nodes(["A", "B", "Z", "ZN", "VDD", "VSS"], c2, [])
    assert seqbench.port_nodes(["A", "B", "Z", "ZN", "VDD", "VSS"], c2, ["ZN"]) == ["a", "b", "z", "zn", "vdd", "0"]
