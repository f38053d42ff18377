# ==============================================================================
# blockbench.py : runner and judge of the block wave testbench
# ==============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass

from ucslice import rules, verilog

TESTS = rules.ROOT / "tests"
BENCH = TESTS / "block" / "tb_block.v"
MODELS = rules.ROOT / "verilog"
FAULTS = TESTS / "faults"

COUNTS = ("seed", "data_waves", "null_waves", "ahead", "errors", "hangs", "values",
          "rails_used", "late_bits", "raised_last", "lowered_last", "longest_wave_ps",
          "reply_ps", "reads", "hits_read", "latches_read", "hits_in_clear", "hits_at_release",
          "hits_in_data")
HIT_COUNTS = ("hits_read", "hits_in_clear", "hits_at_release", "hits_in_data")
TRACE = re.compile(r"trace (\d+) (hit|clr|data|cleared|read|late|output) ([0-9]+)")
COUNT = re.compile(r"(\w+) (\d+)")
COMPLAINT = re.compile(r"^\s*(WARNING|ERROR|FATAL|VVP error)\b", re.M)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Block:
    name: str
    netlist: object
    define: str
    parameters: dict
    bits: int
    requests: int
    latches: int
    least_ahead: int
    least_data_waves: int = 200
    least_reads: int = 200
    least_hits: int = 100


# seed 1; times in ns
CORE = Block(
    name="core_stage", netlist=rules.ROOT / "block" / "core" / "core_stage.v", define="",
    parameters={"SEED": 1, "WAVES": 256, "BOUND": 100.0, "ARRIVAL": 1.0, "GAP": 0.5,
                "LATE": 0.0, "RESPONSE": 2.0, "LAG": 8.0, "LAGGARDS": 12, "GUARD": 0.5,
                "WIDTH": 1.0, "NARROW": 0.2, "CLEAR": 4.0, "OPEN": 20.0},
    bits=4, requests=12, latches=4, least_ahead=0)

# The rails come faster and one bit of each half wave 2 ns late, and a consumer
# lags in half of the half waves, so that the pipeline both drains and fills.
LIBRARY = Block(
    name="library_block", netlist=rules.ROOT / "block" / "library" / "library_block.v",
    define="LIBRARY_BLOCK",
    parameters={"SEED": 1, "WAVES": 400, "BOUND": 100.0, "ARRIVAL": 1.0, "GAP": 0.1,
                "LATE": 2.0, "RESPONSE": 2.0, "LAG": 8.0, "LAGGARDS": 8, "GUARD": 0.5,
                "WIDTH": 1.0, "NARROW": 0.2, "CLEAR": 4.0, "OPEN": 20.0},
    bits=16, requests=4, latches=16, least_ahead=100)


# ------------------------------------------------------------------------------
# counts and their judge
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


def judge(counts, block=CORE, **changes):
    parameters = block.parameters | changes
    waves = parameters["WAVES"]
    lead_ps = round((parameters["LAG"] - parameters["RESPONSE"]) * 1000)
    late_bits = block.bits if parameters["LATE"] > 0 else 0
    problems = []
    if counts["seed"] != parameters["SEED"]:
        problems.append(f"seed {counts['seed']} ran, not {parameters['SEED']}")
    if counts["errors"] != 0:
        problems.append(f"{counts['errors']} errors")
    if counts["hangs"] != 0:
        problems.append("the block hung")
    if counts["data_waves"] != waves or counts["null_waves"] != waves:
        problems.append(f"{counts['data_waves']} DATA and {counts['null_waves']} NULL waves "
                        f"of {waves}")
    if counts["data_waves"] < block.least_data_waves:
        problems.append(f"{counts['data_waves']} DATA waves, fewer than "
                        f"{block.least_data_waves}")
    if counts["ahead"] < block.least_ahead:
        problems.append(f"{counts['ahead']} DATA waves taken in ahead of the output, fewer "
                        f"than {block.least_ahead}")
    if counts["values"] != 16:
        problems.append(f"{counts['values']} of the 16 values of bits 3 to 0 presented")
    if counts["rails_used"] != 2 * block.bits:
        problems.append(f"{counts['rails_used']} of the {2 * block.bits} output rails rose")
    if counts["late_bits"] != late_bits:
        problems.append(f"{counts['late_bits']} bits came late, not {late_bits}")
    for name in ("raised_last", "lowered_last"):
        if counts[name] != block.requests:
            problems.append(f"{counts[name]} of the {block.requests} requests were ever {name}")
    if counts["reply_ps"] >= lead_ps:
        problems.append(f"the block replies in {counts['reply_ps']} ps, not within the "
                        f"{lead_ps} ps by which the last request trails")
    if counts["reads"] < block.least_reads:
        problems.append(f"{counts['reads']} read-outs, fewer than {block.least_reads}")
    if counts["latches_read"] != block.latches:
        problems.append(f"{counts['latches_read']} of the {block.latches} latches were ever "
                        f"read high")
    for name in HIT_COUNTS:
        if counts[name] < block.least_hits:
            problems.append(f"{name} {counts[name]}, fewer than {block.least_hits}")
    return problems


# ------------------------------------------------------------------------------
# second count from the trace
# ------------------------------------------------------------------------------

def replay(output, block=CORE):
    """The hit counts, read-out values, late bits and DATA waves taken in ahead of
    the output again, from the trace of a run with TRACE=1."""
    latches = block.latches
    clear, data = True, False
    hits, latched = [0] * latches, [0] * latches
    risen = [None] * latches
    counts = dict.fromkeys(["reads", "hits_read", "hits_in_clear", "hits_at_release",
                            "hits_in_data", "ahead"], 0)
    read_high, late, misses = set(), set(), []
    presented = completed = 0
    events = TRACE.findall(output)
    if not events:
        raise BenchError("the testbench output has no trace")
    for time, kind, value in events:
        if kind == "clr":
            clear = value == "1"
            if clear:
                latched = [0] * latches
            else:
                latched = [level for level in hits]
        elif kind == "data":
            data = value == "1"
            if data:
                counts["ahead"] += presented > completed
                presented += 1
        elif kind == "late":
            late.add(int(value))
        elif kind == "output":
            completed += 1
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
                read_high |= {bit for bit in range(latches) if latched[bit]}
                if seen != latched:
                    misses.append(f"{time} ps: read {value}, expected "
                                  f"{''.join(map(str, reversed(latched)))}")
    counts["latches_read"] = len(read_high)
    counts["late_bits"] = len(late)
    return counts, misses


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def simulate(netlist, work, models=MODELS, block=CORE, **changes):
    """Compile the netlist with the cell models and the testbench, and run it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not netlist.is_file():
        raise BenchError(f"there is no netlist {netlist}")
    folder, models = models, sorted(models.glob("*.v"))
    if not models:
        raise BenchError(f"there is no cell model in {folder}")
    parameters = block.parameters | changes
    overrides = [f"-Ptb_block.{name}={value}" for name, value in parameters.items()]
    defines = [f"-D{block.define}"] if block.define else []

    binary = work / f"{block.name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Wall", *defines, *overrides,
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


def apply_patch(patch, folder, target):
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0",
                             "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{patch.name} does not apply to {target}:\n"
                         f"{result.stdout}{result.stderr}")
    return target


def patched(patch, work, block=CORE, original=None):
    folder = work / "patched"
    folder.mkdir()
    netlist = folder / block.netlist.name
    shutil.copy(original or block.netlist, netlist)
    return apply_patch(patch, folder, netlist)


def patched_models(patch, work, original=MODELS):
    folder = work / "models"
    shutil.copytree(original, folder)
    return apply_patch(patch, folder, folder)
