# ==============================================================================
# seqbench.py : sequence bench of the THmm gates
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ucslice import cdl, characterise, kit, sequence as sequences

# A step lasts twice the 2 ns set and reset limit of the EMC write rows, so a gate
# that meets those rows has settled when its output is sampled at the step's end.
STEP_NS     = 4.0
EDGE_NS     = 0.1
LOAD_FF     = 10.0
RAIL_PCT    = 10
STEP_POINTS = 20         # least time steps of the transient in a step
SUPPLIES    = ("VDD", "VSS")

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE   = re.compile(rf"^\s*(sample_\d+|supply)\s*=\s*({NUMBER}|\S+)")
FAILURE = re.compile(r"(?i)^\s*(error|warning|fatal)\b|failed!?\s*$|timestep too small|aborted|"
                     r"no such|unknown|could not|cannot|singular matrix|not a valid|undefined parameter|"
                     r"unable to open|too (few|many) parameters")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    step: float     # s
    edge: float     # s
    load: float     # F

    def check(self):
        if not (self.step > 0 and self.edge > 0 and self.load >= 0):
            raise BenchError("the step and edge must be positive and the load not negative")
        if 4 * self.edge > self.step:
            raise BenchError(f"an edge of {self.edge * 1e9:g} ns leaves no settling in a step of "
                             f"{self.step * 1e9:g} ns; edges may take a quarter of a step at most")


@dataclass
class Result:
    steps: int
    errors: int
    sets: int
    resets: int
    supply: float
    wrong: list = field(default_factory=list)      # (step, volts, expected)


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------

def subckt_ports(path, cell):
    """The ports of .subckt CELL in a netlist, in order; a missing or open subcircuit fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"there is no netlist {path}")
    lines = [line for _, line in cdl.logical_lines(path.read_text())]
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.endswith(":"):
                    break
                ports.append(word)
            closed = any(later.split()[:1] and later.split()[0].lower() == ".ends" for later in lines[number + 1:])
            if not closed:
                raise BenchError(f"{path}: .subckt {cell} is not closed")
            return ports
    raise BenchError(f"{path} holds no .subckt {cell}")


def port_nodes(ports, sequence, extra_outputs):
    """Bench node of every port; a port that is neither driven, loaded nor a supply fails."""
    driven = {pin.lower() for pin in sequence.inputs}
    loaded = {pin.lower() for pin in [sequence.output, *extra_outputs]}
    nodes = []
    for port in ports:
        name = port.lower()
        if name == "vss":
            nodes.append("0")
        elif name in driven | loaded | {"vdd"}:
            nodes.append(name)
        else:
            raise BenchError(f"port {port} of {sequence.cell} is not in the sequence; "
                             f"name it with --open if it is an output")
    missing = [pin for pin in [*sequence.inputs, sequence.output, *extra_outputs, *SUPPLIES]
               if pin.lower() not in {port.lower() for port in ports}]
    if missing:
        raise BenchError(f"{sequence.cell} has no port {' '.join(missing)}")
    return nodes


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def level_text(level):
    return "{vdd}" if level else "0"


def input_points(levels, timing):
    """PWL points of one input: each change ramps over one edge from the start of its step."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * timing.step
            points += [(start, levels[index - 1]), (start + timing.edge, levels[index])]
    return points


def sample_times(sequence, timing):
    return [number * timing.step for number in range(1, len(sequence.steps) + 1)]


def deck(sequence, ports, header, netlist, timing, extra_outputs=(), title=None):
    nodes = port_nodes(ports, sequence, extra_outputs)
    times = sample_times(sequence, timing)
    stop = times[-1] + timing.edge
    lines = [f"* {title or sequence.cell} : {sequence.cell} over {len(times)} steps of {timing.step * 1e9:g} ns",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             "",
             "* supply and loads",
             "vsupply vdd 0 {vdd}"]
    for pin in [sequence.output, *extra_outputs]:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {timing.load:.6e}")

    lines += ["", "* inputs"]
    for at, pin in enumerate(sequence.inputs):
        points = input_points([levels[at] for levels, _ in sequence.steps], timing)
        words = [f"{moment:.6e} {level_text(level)}" for moment, level in points]
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl(")
        lines += [f"+ {' '.join(words[start:start + 6])}" for start in range(0, len(words), 6)]
        lines.append("+ )")

    lines += ["", f"xdut {' '.join(nodes)} {sequence.cell}", "", ".control", "set num_threads=1",
              f"tran {timing.edge / 10:.4e} {stop:.6e} 0 {timing.step / STEP_POINTS:.4e}",
              f"meas tran supply find v(vdd) at={times[-1]:.6e}"]
    lines += [f"meas tran sample_{number} find v({sequence.output.lower()}) at={moment:.6e}"
              for number, moment in enumerate(times, 1)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def standalone_header(corner):
    """Models, temperature and vdd of a corner, as sign-off writes them."""
    try:
        models = kit.models()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    return "\n".join([f"* {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
                      f".lib {models} mos_{corner.process}",
                      ".option seed=1",
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}"]) + "\n"


# ------------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------------

def spice_environment(folder):
    """Without sign-off's start-up file, the kit's one is placed beside the deck."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ)
    try:
        return dict(os.environ) | kit.start_up(folder)
    except kit.KitError as error:
        raise BenchError(str(error)) from None


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    environment = spice_environment(folder) | {"OMP_NUM_THREADS": "1"}
    (folder / f"{name}.sp").write_text(text)
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    failed = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        first = failed[0] if failed else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed: {first}; see {folder / f'{name}.out'}")
    return output


def read_samples(text, count):
    """The supply and the output at each step's end; a step that was not measured fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{match.group(1)} is not a number: {line.strip()!r}")
        if match.group(1) in found:
            raise BenchError(f"{match.group(1)} was printed twice")
        found[match.group(1)] = value
    missing = [f"step {number}" for number in range(1, count + 1) if f"sample_{number}" not in found]
    if "supply" not in found:
        missing.insert(0, "the supply")
    if missing:
        raise BenchError(f"ngspice measured no {', '.join(missing[:5])}"
                         f"{f' and {len(missing) - 5} more' if len(missing) > 5 else ''}")
    if found["supply"] <= 0:
        raise BenchError(f"the supply measured {found['supply']:g} V")
    return found["supply"], [found[f"sample_{number}"] for number in range(1, count + 1)]


# ------------------------------------------------------------------------------
# judgement
# ------------------------------------------------------------------------------

def rail(volts, supply):
    """1 or 0 for a level within RAIL_PCT of a rail, None between."""
    margin = supply * RAIL_PCT / 100
    if volts >= supply - margin:
        return 1
    if volts <= margin:
        return 0
    return None


def judge(sequence, supply, volts):
    """Errors against the file; sets and resets from the sampled levels alone.

    A sample between the rails is an error and drops out of the edge count, so
    0, middle, 1 still counts as one set.
    """
    if len(volts) != len(sequence.steps):
        raise BenchError(f"{len(volts)} samples for {len(sequence.steps)} steps")
    levels = [rail(value, supply) for value in volts]
    wrong = [(number, value, expected)
             for number, (value, level, (_, expected)) in enumerate(zip(volts, levels, sequence.steps), 1)
             if level != expected]
    known = [level for level in levels if level is not None]
    sets = sum(1 for before, after in zip(known, known[1:]) if (before, after) == (0, 1))
    resets = sum(1 for before, after in zip(known, known[1:]) if (before, after) == (1, 0))
    return Result(len(volts), len(wrong), sets, resets, supply, wrong)


def run(sequence_path, netlist, header, folder, timing, extra_outputs=()):
    timing.check()
    sequence = sequences.read(sequence_path)
    if not Path(header).is_file():
        raise BenchError(f"there is no header {header}")
    ports = subckt_ports(netlist, sequence.cell)
    name = Path(sequence_path).stem
    text = deck(sequence, ports, header, netlist, timing, extra_outputs, title=name)
    output = simulate(Path(folder), name, text)
    supply, volts = read_samples(output, len(sequence.steps))
    return sequence, judge(sequence, supply, volts)


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ucslice.seqbench",
                                     description="apply a sequence file to a cell in one transient")
    parser.add_argument("--sequence", required=True)
    parser.add_argument("--netlist", help="default $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--header", help="default $SIGNOFF_HEADER, else one written for --corner")
    parser.add_argument("--corner", help="corner of --limits for a run without a header")
    parser.add_argument("--limits", default="signoff/core.limits.toml")
    parser.add_argument("--dir", help="default $SIGNOFF_DIR, else build/seqbench/SEQUENCE")
    parser.add_argument("--step-ns", type=float, default=STEP_NS)
    parser.add_argument("--edge-ns", type=float, default=EDGE_NS)
    parser.add_argument("--load-ff", type=float, default=LOAD_FF)
    parser.add_argument("--open", nargs="*", default=[], help="more outputs, loaded as the output")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or f"build/seqbench/{Path(args.sequence).stem}")
        folder.mkdir(parents=True, exist_ok=True)
        header = args.header or os.environ.get("SIGNOFF_HEADER")
        if not header:
            if not args.corner:
                raise BenchError("no header: give --header, set SIGNOFF_HEADER or name a --corner")
            header = folder / "header.spice"
            header.write_text(standalone_header(characterise.corner(args.limits, args.corner)))
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            netlist = f"build/extracted/{sequences.read(args.sequence).cell}.spice"
        timing = Timing(args.step_ns * 1e-9, args.edge_ns * 1e-9, args.load_ff * 1e-15)
        sequence, result = run(args.sequence, netlist, header, folder, timing, args.open)
    except (BenchError, sequences.SequenceError, characterise.CharacteriseError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1
    for number, volts, expected in result.wrong:
        levels = " ".join(map(str, sequence.steps[number - 1][0]))
        print(f"seqbench: step {number} ({' '.join(sequence.inputs)} at {levels}): "
              f"{sequence.output} at {volts:.3f} V, expected {expected}", file=sys.stderr)
    print(f"steps = {result.steps}")
    print(f"errors = {result.errors}")
    print(f"sets = {result.sets}")
    print(f"resets = {result.resets}")
    print(f"seqbench: {sequence.cell} at {result.supply:.3f} V, {result.steps} steps of {args.step_ns:g} ns "
          f"in {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
