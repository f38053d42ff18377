# ==============================================================================
# characterise.py : Liberty from ngspice runs on the extracted cells
# ==============================================================================

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ucslice import cdl, lef, logic, rules

EDGES = ("fall", "rise")
VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
FAILURE = re.compile(r"(?i)^\s*(error|warning)\b|failed!|timestep too small|aborted|"
                     r"no such|unknown|could not|cannot|singular matrix")


class CharacteriseError(Exception):
    pass


# ------------------------------------------------------------------------------
# corners and settings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner(limits, name):
    """The corner of that name from a limits file and the files it includes."""
    limits = Path(limits)
    seen, queue = [], [limits]
    while queue:
        path = queue.pop(0)
        if not path.is_file():
            raise CharacteriseError(f"limits file {path} is missing")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CharacteriseError(f"cannot read {path}: {error}") from error
        seen.extend(table.get("corner", []))
        included = table.get("include", [])
        for item in [included] if isinstance(included, str) else included:
            queue.append(Path(item) if Path(item).is_file() else limits.parent.parent / item)
    for entry in seen:
        if entry.get("name") == name:
            if entry.get("process") not in ("tt", "ss", "ff", "sf", "fs"):
                raise CharacteriseError(f"corner {name} has no process that the kit's models hold")
            return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    names = ", ".join(entry.get("name", "?") for entry in seen) or "none"
    raise CharacteriseError(f"corner {name} is not in {limits} (it holds {names})")


def settings(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"settings {path} are missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from error
    for section, keys in (("thresholds", ("delay_pct", "slew_lower_pct", "slew_upper_pct")),
                          ("tables", ("slews_ns", "loads_pf")),
                          ("simulation", ("models", "osdi", "options", "lead_ns", "settle_ns",
                                          "settle_ns_per_pf", "steps_per_edge", "edge_floor_ps",
                                          "edge_ohms", "least_step_ps",
                                          "quick_slew_ns", "settled_pct", "leakage_states"))):
        for key in keys:
            if key not in table.get(section, {}):
                raise CharacteriseError(f"{path} has no {section}.{key}")
    return table


def model_lines(corner_, options):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    models = Path(root) / options["simulation"]["models"]
    if not models.is_file():
        raise CharacteriseError(f"model file {models} is missing")
    return [f'.lib "{models}" mos_{corner_.process}']


def spiceinit(folder, options):
    root = Path(os.environ.get("PDK_ROOT", ""))
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in options["simulation"]["osdi"]:
        path = root / "ihp-sg13g2/libs.tech/ngspice/osdi" / name
        if not path.is_file():
            raise CharacteriseError(f"compiled model {path} is missing")
        lines.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    behaviour: object
    netlist: Path
    area: float
    drive: float
    inner_storage: tuple = ()   # storage nets that are not ports
    hidden_state: bool = False  # every storage net is inside, so the outputs alone cannot set the state
    stated: dict = field(default_factory=dict)           # output: its load in F while others are measured
    max_capacitance: dict = field(default_factory=dict)  # output: F, where not the table's last load


def read_netlist(path, name, ports):
    """Checks that the netlist holds the cell with the schematic's ports."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"netlist {path} is missing")
    text = path.read_text()
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise CharacteriseError(f"{path} holds no .subckt {name}")
    if not re.search(r"(?im)^\.ends\b", text[match.end():]):
        raise CharacteriseError(f"{path}: .subckt {name} is not closed")
    found = match.group(1).split()
    if [port.lower() for port in found] != [port.lower() for port in ports]:
        raise CharacteriseError(f"{path}: ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")
    for number, line in enumerate(text[match.end():].splitlines(), 2):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        if words[0].lower() == ".ends":
            break
        least = {"x": 6, "m": 6, "c": 4, "r": 4}.get(words[0][0].lower())
        if least is None or len(words) < least:
            raise CharacteriseError(f"{path}: cannot read line {line.strip()!r}")
    return path


def boundary_area(gds, name):
    """Area of the cell boundary, as the LEF writer reads and checks it."""
    gds = Path(gds)
    if not gds.is_file():
        raise CharacteriseError(f"layout {gds} is missing")
    try:
        cell = lef.Cell(gds, name, rules.load())
        box = cell.size()
    except (lef.LefError, rules.RuleError) as error:
        raise CharacteriseError(str(error)) from error
    return round(box.width() * box.height() * cell.layout.dbu ** 2, 4)


def first_found(patterns, name):
    """The first of the paths (a folder, or a pattern with {cell}) that exists for the cell."""
    patterns = [patterns] if isinstance(patterns, (str, Path)) else list(patterns)
    paths = [Path(str(pattern).format(cell=name)) for pattern in patterns]
    return next((path for path in paths if path.exists()), paths[0])


def load_cell(name, cells, netlists, gds, options):
    folders = [cells] if isinstance(cells, (str, Path)) else list(cells)
    folder = next((Path(f) for f in folders if (Path(f) / f"{name}.cdl").is_file()), Path(folders[0]))
    schematic = cdl.read(folder / f"{name}.cdl", name)
    inputs = [pin for pin in schematic.ports if schematic.pininfo.get(pin) == "I"]
    outputs = [pin for pin in schematic.ports if schematic.pininfo.get(pin) == "O"]
    missing = [pin for pin in outputs if pin not in schematic.functions]
    if missing:
        raise CharacteriseError(f"{name}: no *.FUNCTION for {' '.join(missing)}")
    for supply in ("VDD", "VSS"):
        if supply not in schematic.ports:
            raise CharacteriseError(f"{name} has no port {supply}")
    behaviour = logic.Behaviour(inputs, {pin: schematic.functions[pin] for pin in outputs})
    netlist = read_netlist(first_found(netlists, name), name, schematic.ports)
    area = boundary_area(first_found(gds, name), name) if gds else 0.0
    drive = float(options.get("drive", {}).get(name, 1))
    inner = tuple(net for net in schematic.storage if net not in schematic.ports)
    cell = Cell(name, schematic.ports, inputs, outputs, behaviour, netlist, area, drive, inner)
    cell.hidden_state = behaviour.stateful and bool(schematic.storage) and len(inner) == len(schematic.storage)
    cell.stated = output_loads(options, "stated_load_pf", cell, least=0.0)
    if cell.stated and len(cell.stated) != len(outputs):
        unstated = [pin for pin in outputs if pin not in cell.stated]
        raise CharacteriseError(f"stated_load_pf.{name} gives no load for {' '.join(unstated)}, "
                                "which the arcs of the other outputs need")
    cell.max_capacitance = output_loads(options, "max_capacitance_pf", cell, least=None)
    # the tables hold the other outputs at their stated loads only, so each limit is stated too
    if cell.stated and len(cell.max_capacitance) != len(outputs):
        unstated = [pin for pin in outputs if pin not in cell.max_capacitance]
        raise CharacteriseError(f"max_capacitance_pf.{name} gives no value for {' '.join(unstated)}, "
                                "which a cell with stated loads needs for every output")
    _, loads, _ = grid(options, cell)
    for pin, farads in cell.max_capacitance.items():
        if farads > loads[-1] * (1 + 1e-9):
            raise CharacteriseError(f"max_capacitance_pf.{name}.{pin} is {farads / 1e-12:g} pF, "
                                    f"beyond the table's last load of {loads[-1] / 1e-12:g} pF")
    return cell


def output_loads(options, section, cell, least):
    """{output: F} of the cell's entry in a settings section of output loads in pF.

    A load must be at least `least` pF, or above 0 where `least` is None."""
    entry = options.get(section, {})
    if not isinstance(entry, dict):
        raise CharacteriseError(f"settings {section} is {entry!r}, not a table of cells")
    entry = entry.get(cell.name, {})
    if not isinstance(entry, dict):
        raise CharacteriseError(f"{section}.{cell.name} is {entry!r}, not a table of outputs")
    found = {}
    for pin, value in entry.items():
        if pin not in cell.outputs:
            raise CharacteriseError(f"{section}.{cell.name} names {pin}, which is no output of the cell")
        number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        if not number or (value <= 0 if least is None else value < least):
            bound = "above 0" if least is None else f"of at least {least:g}"
            raise CharacteriseError(f"{section}.{cell.name}.{pin} is {value!r}, not a load in pF {bound}")
        found[pin] = value * 1e-12
    return found


# ------------------------------------------------------------------------------
# arcs and their simulations
# ------------------------------------------------------------------------------

@dataclass
class Job:
    """One ngspice process: the arcs of one input at one side state, every table point.

    Outputs that switch on the same input sequence (Z and ZN) are measured in one
    transient, each loaded with the table's load. A cell with stated loads has a job
    for each output, and the outputs that it does not measure carry their stated loads.
    An output edge of None is an edge of the input that leaves the output where it is.
    """
    cell: Cell
    related: str
    first: logic.Side          # start of the first edge
    moves: list                # quick input flips between the two edges
    outputs: dict              # output: its edge at the first and the second measured edge
    points: list               # (slew s, load F)
    name: str = ""
    others: dict = field(default_factory=dict)   # edges of the outputs that switch too, unmeasured
    lead: tuple = ()           # quick flips from start to first
    start: logic.Side = None   # the state before the lead, first where there is none

    def __post_init__(self):
        if self.start is None:
            self.start = self.first


@dataclass
class Point:
    delay: dict = field(default_factory=dict)      # (output, edge): s
    slew: dict = field(default_factory=dict)       # (output, edge): s
    energy: dict = field(default_factory=dict)     # (output, edge): J
    charge: dict = field(default_factory=dict)     # input edge: C


def arc_jobs(cell, points):
    """One job for every input and pairing of side states that serves both edges."""
    behaviour, found = cell.behaviour, {}
    for related, output in itertools.product(cell.inputs, cell.outputs):
        at_in = cell.inputs.index(related)
        for edge in (1, 0):
            for side in behaviour.sides(output, related, edge):
                after = behaviour.flip(side, related)
                back = [start for start in behaviour.sides(output, related, 1 - edge)
                        if start.inputs[at_in] == after.inputs[at_in]]
                if not back:
                    continue
                moves = behaviour.path(after, back, related)
                if moves is None:
                    continue
                key = (related, side, tuple(moves))
                found.setdefault(key, {})[output] = (edge, 1 - edge)
    # a job covers the side state of each of its two edges; keep those that add one
    jobs, covered = [], set()
    for (related, side, moves), outputs in found.items():
        second = behaviour.flip(side, related)
        for pin in moves:
            second = behaviour.flip(second, pin)
        sides = {(output, related, edges[at], start) for output, edges in outputs.items()
                 for at, start in ((0, side), (1, second))}
        if sides <= covered:
            continue
        covered |= sides
        count = sum(1 for job in jobs if job.related == related)
        jobs.append(Job(cell, related, side, list(moves), outputs, points,
                        f"{related}-{'-'.join(outputs)}-{count}"))
    jobs += single_edge_jobs(cell, points, covered, jobs)
    if cell.hidden_state:
        for job in jobs:
            job.start, job.lead = forcing_start(cell, job.first, job.related)
    if not cell.stated:
        return jobs

    # each output in its own transient, the others at their stated loads
    return [Job(cell, job.related, job.first, job.moves, {output: edges}, points,
                f"{job.related}-{output}-{job.name.rsplit('-', 1)[1]}",
                {other: pair for other, pair in job.outputs.items() if other != output},
                job.lead, job.start)
            for job in jobs for output, edges in job.outputs.items()]


def single_edge_jobs(cell, points, covered, jobs):
    """Jobs of the output edges that no pair of input edges serves, as on a set or reset pin.

    The input edge is made and then undone. Where the second edge leaves the outputs as
    they are, it is measured for its charge only.
    """
    behaviour, found = cell.behaviour, []
    for related, output in itertools.product(cell.inputs, cell.outputs):
        for edge in (1, 0):
            for side in behaviour.sides(output, related, edge):
                if (output, related, edge, side) in covered:
                    continue
                after = behaviour.flip(side, related)
                back = behaviour.flip(after, related)
                outputs = {}
                for at, pin in enumerate(cell.outputs):
                    first = after.outputs[at] if after.outputs[at] != side.outputs[at] else None
                    second = back.outputs[at] if back.outputs[at] != after.outputs[at] else None
                    if first is not None or second is not None:
                        outputs[pin] = (first, second)
                for pin, edges in outputs.items():
                    for at, start in ((0, side), (1, after)):
                        if edges[at] is not None:
                            covered.add((pin, related, edges[at], start))
                count = sum(1 for job in jobs + found if job.related == related)
                found.append(Job(cell, related, side, [], outputs, points,
                                 f"{related}-{'-'.join(outputs)}-{count}"))
    return found


def forces(cell, side):
    """Whether the inputs of side set the outputs whatever they held."""
    behaviour = cell.behaviour
    ends = {behaviour.settle(side.inputs, dict(zip(cell.outputs, held)))
            for held in itertools.product((0, 1), repeat=len(cell.outputs))}
    return len(ends) == 1


def forcing_start(cell, side, related):
    """(a state whose inputs set the outputs, the quick flips from it to side), without related.

    An initial condition on the outputs cannot set a state that is held inside the cell.
    """
    behaviour = cell.behaviour
    if forces(cell, side):
        return side, ()
    for start in behaviour.states():
        if start.outputs != side.outputs or not forces(cell, start):
            continue
        moves = behaviour.path(start, [side], related)
        if moves is not None:
            return start, tuple(moves)
    raise CharacteriseError(f"{cell.name}: no input state sets the outputs of "
                            f"{behaviour.when(side, True)} and reaches it without moving {related}")


def ramp(slew, options):
    """A straight rail-to-rail ramp whose lower to upper threshold time is `slew`."""
    share = (options["thresholds"]["slew_upper_pct"] - options["thresholds"]["slew_lower_pct"]) / 100
    return slew / share


def settle(job, options):
    """Time the cell is given after an edge at no load, in s."""
    return options.get("settle_ns", {}).get(job.cell.name, options["simulation"]["settle_ns"]) * 1e-9


def held_loads(job):
    """{output: F} of the outputs that the job does not measure and whose load is stated."""
    return {pin: load for pin, load in job.cell.stated.items() if pin not in job.outputs}


def window(job, slew, load, options):
    per_pf = options["simulation"]["settle_ns_per_pf"] * 1e-9
    heaviest = max([load, *held_loads(job).values()])
    return ramp(slew, options) + settle(job, options) + per_pf * heaviest * 1e12 / job.cell.drive


def schedule(job, slew, load, options):
    """Input edges of one point: [(time, pin, level, ramp, measured)], and the stop time."""
    simulation = options["simulation"]
    quick = ramp(simulation["quick_slew_ns"] * 1e-9, options)
    quick_window = quick + settle(job, options)
    behaviour, side = job.cell.behaviour, job.first
    events, now = [], simulation["lead_ns"] * 1e-9
    levels = dict(zip(job.cell.inputs, job.start.inputs))
    for pin in job.lead:
        levels[pin] = 1 - levels[pin]
        events.append((now, pin, levels[pin], quick, quick_window))
        now += quick_window
    levels[job.related] = 1 - levels[job.related]
    events.append((now, job.related, levels[job.related], ramp(slew, options), window(job, slew, load, options)))
    now += window(job, slew, load, options)
    # moves that leave every output where it is are made at once
    state = behaviour.flip(side, job.related)
    outputs = [state.outputs]
    for pin in job.moves:
        state = behaviour.flip(state, pin)
        outputs.append(state.outputs)
    together = len(set(outputs)) == 1
    for pin in job.moves:
        levels[pin] = 1 - levels[pin]
        events.append((now, pin, levels[pin], quick, quick_window))
        if not together:
            now += quick_window
    if together and job.moves:
        now += quick_window
    levels[job.related] = 1 - levels[job.related]
    events.append((now, job.related, levels[job.related], ramp(slew, options), window(job, slew, load, options)))
    now += window(job, slew, load, options)
    return events, now + simulation["lead_ns"] * 1e-9


def time_step(job, slew, load, options):
    """The largest time step: a share of the faster of the input ramp and a bound on the output edge."""
    simulation = options["simulation"]
    output = (simulation["edge_floor_ps"] * 1e-12
              + simulation["edge_ohms"] * load / job.cell.drive)
    fastest = min(ramp(slew, options), output)
    return max(simulation["least_step_ps"] * 1e-12, fastest / simulation["steps_per_edge"])


def node(pin):
    return pin.lower()


def event_params(cell, events):
    """{parameter: time} of every input edge's start and end, named by pin and order."""
    found = {}
    for pin in cell.inputs:
        for order, (start, _pin, _new, length, _span) in enumerate(event for event in events if event[1] == pin):
            found[f"t{node(pin)}_{order}a"] = start
            found[f"t{node(pin)}_{order}b"] = start + length
    return found


def source_line(cell, pin, level, events, vdd):
    mine = [event for event in events if event[1] == pin]
    if not mine:
        return f"vin{node(pin)} {node(pin)} 0 {level * vdd:g}"
    points = [f"0 {level * vdd:g}"]
    for order, (_start, _pin, new, _length, _span) in enumerate(mine):
        points.append(f"{{t{node(pin)}_{order}a}} {level * vdd:g}")
        points.append(f"{{t{node(pin)}_{order}b}} {new * vdd:g}")
        level = new
    return f"vin{node(pin)} {node(pin)} 0 pwl({' '.join(points)})"


def arc_deck(job, corner_, options):
    """The deck of a job and, for each point, the measures that it must print."""
    cell, vdd = job.cell, corner_.vdd
    thresholds = options["thresholds"]
    middle = vdd * thresholds["delay_pct"] / 100
    lower = vdd * thresholds["slew_lower_pct"] / 100
    upper = vdd * thresholds["slew_upper_pct"] / 100
    settled = vdd * options["simulation"]["settled_pct"] / 100
    first_events, _ = schedule(job, *job.points[0], options)
    params = event_params(cell, first_events) | {f"c{node(pin)}": min(load for _, load in job.points)
                                                  for pin in cell.outputs}
    params |= {f"c{node(pin)}": load for pin, load in held_loads(job).items()}
    lines = [f"* {cell.name} {job.related} to {' '.join(job.outputs)}, corner {corner_.name}",
             *model_lines(corner_, options),
             f'.include "{cell.netlist.resolve()}"',
             f".temp {corner_.temp:g}",
             f".option {options['simulation']['options']}",
             ".param " + " ".join(f"{name}={value:.6e}" for name, value in params.items()),
             f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0"]
    for pin, level in zip(cell.inputs, job.start.inputs):
        lines.append(source_line(cell, pin, level, first_events, vdd))
    for pin in cell.outputs:
        lines.append(f"cload{node(pin)} {node(pin)} 0 {{c{node(pin)}}}")
    lines.append(".ic " + " ".join(f"v({node(pin)})={level * vdd:g}"
                                   for pin, level in zip(cell.outputs, job.start.outputs)))
    lines.append(".control")
    expected = []
    for index, (slew, load) in enumerate(job.points):
        events, stop = schedule(job, slew, load, options)
        loads = {f"c{node(pin)}": load for pin in job.outputs}
        for name, value in (event_params(cell, events) | loads).items():
            lines.append(f"alterparam {name}={value:.6e}")
        lines.append("reset")
        step = time_step(job, slew, load, options)
        lines.append(f"echo @point {index}")
        lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
        names = []
        measured = [event for event in events if event[1] == job.related]
        for number, (start, pin, new, _length, span) in enumerate(measured, 1):
            sense, end = EDGES[new], start + span
            lines += [f"meas tran ucm_q{number} integ i(vvdd) from={start:.6e} to={end:.6e}",
                      f"meas tran ucm_qin{number} integ i(vin{node(pin)}) from={start:.6e} to={end:.6e}",
                      f"meas tran ucm_i{number} find i(vvdd) at={end:.6e}"]
            names += [f"ucm_{kind}{number}" for kind in ("q", "qin", "i")]
            for output, edges in job.outputs.items():
                if edges[number - 1] is None:
                    continue
                out, out_node = EDGES[edges[number - 1]], node(output)
                tag = f"{number}_{out_node}"
                lines += [
                    f"meas tran ucm_d{tag} trig v({node(pin)}) val={middle:.6g} td={start:.6e} {sense}=1 "
                    f"targ v({out_node}) val={middle:.6g} td={start:.6e} {out}=1",
                    f"meas tran ucm_lo{tag} when v({out_node})={lower:.6g} td={start:.6e} {out}=1",
                    f"meas tran ucm_hi{tag} when v({out_node})={upper:.6g} td={start:.6e} {out}=1",
                    f"meas tran ucm_v{tag} find v({out_node}) at={end:.6e}",
                ]
                names += [f"ucm_{kind}{tag}" for kind in ("d", "lo", "hi", "v")]
        lines.append("destroy all")
        expected.append((index, slew, load, events, names))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected, (middle, settled)


def run_ngspice(folder, deck, options):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, options)
    (folder / "deck.sp").write_text(deck)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - started
    text = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(text)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {result.returncode}; see {folder / 'ngspice.out'}")
    return text, seconds


def parse_points(text, count, tolerated=None, once=False):
    """{point: {name: value}} from the lines after each '@point' mark; failures raise.

    A failure line that matches `tolerated` is let through, and with `once` a value
    printed twice at one point raises.
    """
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("@point"):
            current = int(line.split()[1])
            found[current] = {}
            continue
        if FAILURE.search(line) and not (tolerated and re.search(tolerated, line)):
            raise CharacteriseError(f"at point {current}: {line.strip()}")
        match = VALUE.match(line)
        if match and current is not None:
            if once and match.group(1) in found[current]:
                raise CharacteriseError(f"at point {current}: {match.group(1)} printed twice")
            found[current][match.group(1)] = float(match.group(2))
    if sorted(found) != list(range(count)):
        raise CharacteriseError(f"ngspice reached {len(found)} of {count} points")
    return found


def earliest(delay, slew, options, where):
    """Refuses an output crossing from before its input edge began.

    A fast gate fed a slow edge may cross half supply before its input does,
    so a negative delay is kept as long as the input had started to move.
    """
    bound = -ramp(slew, options) * options["thresholds"]["delay_pct"] / 100
    if not delay > bound:
        raise CharacteriseError(f"{where}: delay {delay:.4g} s is earlier than the input edge's start "
                                f"({bound:.4g} s)")


def measure(job, corner_, options, folder):
    """Runs one job; returns ({point index: Point}, seconds)."""
    deck, expected, (_, settled) = arc_deck(job, corner_, options)
    text, seconds = run_ngspice(folder, deck, options)
    try:
        values = parse_points(text, len(expected))
    except CharacteriseError as error:
        raise CharacteriseError(f"{job.cell.name} arc {job.name} at {corner_.name}: {error}") from None
    vdd, results = corner_.vdd, {}
    for index, slew, load, events, names in expected:
        where = (f"{job.cell.name} arc {job.name} at {corner_.name}, point {index} "
                 f"(slew {slew * 1e9:g} ns, load {load * 1e12:g} pF)")
        missing = [name for name in names if name not in values[index]]
        if missing:
            raise CharacteriseError(f"{where}: no value for {' '.join(missing)}; a threshold was not crossed in the transient")
        got = values[index]
        point = Point()
        measured = [event for event in events if event[1] == job.related]
        for number, (start, _pin, new, _length, span) in enumerate(measured, 1):
            supplied = -got[f"ucm_q{number}"] * vdd - (-got[f"ucm_i{number}"] * vdd) * span
            point.charge[new] = abs(got[f"ucm_qin{number}"])
            rising = sum(1 for edges in job.outputs.values() if edges[number - 1] == 1)
            held = sum(held_loads(job).get(pin, 0.0) for pin, edges in job.others.items() if edges[number - 1] == 1)
            internal = supplied - (rising * load + held) * vdd * vdd
            for output, edges in job.outputs.items():
                edge, tag = edges[number - 1], f"{number}_{node(output)}"
                if edge is None:
                    continue
                end_level = got[f"ucm_v{tag}"]
                if abs(end_level - edge * vdd) > settled:
                    raise CharacteriseError(f"{where}: {output} is at {end_level:.4g} V at the end of edge {number}, "
                                            f"not within {settled:.3g} V of the rail; the window is too short")
                delay = got[f"ucm_d{tag}"]
                earliest(delay, slew, options, f"{where}: {output} at edge {number}")
                point.delay[output, edge] = delay
                point.slew[output, edge] = abs(got[f"ucm_hi{tag}"] - got[f"ucm_lo{tag}"])
                # outputs that switch together share the edge's internal energy
                point.energy[output, edge] = internal / (len(job.outputs) + len(job.others))
        results[index] = point
    return results, seconds


# ------------------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------------------

def leakage_states(cell, options):
    """The states whose leakage is simulated: every state, or the first, the last, the
    rest states of a THmm gate and an even spread of the others, `leakage_states` in all."""
    states = cell.behaviour.states()
    rests = cell.behaviour.rests()
    missing = [side for side in rests if side not in states]
    if missing:
        raise CharacteriseError(f"{cell.name}: the rest state {cell.behaviour.when(missing[0], True)} "
                                "is not among the cell's states")
    most = options["simulation"]["leakage_states"]
    if len(states) > most:
        ends = list(dict.fromkeys([states[0], states[-1], *rests]))
        if most <= len(ends):
            raise CharacteriseError(f"{cell.name}: {most} leakage states leave no room "
                                    f"beside the {len(ends)} that are always simulated")
        others = [side for side in states if side not in ends]
        step = len(others) / (most - len(ends))
        states = ends + [others[int(k * step)] for k in range(most - len(ends))]
    return states


def leakage_figure(cell, leakage):
    """(cell_leakage_power in W, what it is) from {state: W}.

    A C-element idles between waves with every input 0 or every input 1, so it takes the
    mean of those two rest states. Its mixed states pass, and in an EMC gate they draw
    microamps through the active resistors, which a block's static power must not take.
    Every other cell takes the mean of all its states.
    """
    if not leakage:
        raise CharacteriseError(f"{cell.name}: no leakage state to take a figure from")
    for side, watts in leakage.items():
        if isinstance(watts, bool) or not isinstance(watts, (int, float)) or not math.isfinite(watts) or watts <= 0:
            raise CharacteriseError(f"{cell.name}: leakage {watts!r} of state "
                                    f"{cell.behaviour.when(side, True) or 'without inputs'} is not a positive number")
    rests = cell.behaviour.rests()
    if rests:
        missing = [side for side in rests if side not in leakage]
        if missing:
            raise CharacteriseError(f"{cell.name}: no leakage of the rest state "
                                    f"{cell.behaviour.when(missing[0], True)}")
        mean = sum(leakage[side] for side in rests) / len(rests)
        return mean, "mean of the two rest states, every input 0 and every input 1"
    mean = sum(leakage.values()) / len(leakage)
    if len(leakage) == 1:
        return mean, "the one state of the cell"
    return mean, f"mean of the {len(leakage)} states listed below"


def leakage_deck(cell, corner_, states, options, clamped=False, nodesets=None):
    """One operating point of every state. Clamped, the outputs are held by sources and the
    inner storage nets are printed; nodesets {(state index, net): volts} start the free run."""
    vdd = corner_.vdd
    lines = [f"* {cell.name} leakage, corner {corner_.name}", *model_lines(corner_, options),
             f'.include "{cell.netlist.resolve()}"', f".temp {corner_.temp:g}",
             f".option {options['simulation']['options']}"]
    for at, side in enumerate(states):
        nets = {port: f"s{at}_{node(port)}" for port in cell.ports}
        lines.append(f"xdut{at} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
        lines.append(f"vvdd{at} {nets['VDD']} 0 {vdd:g}")
        lines.append(f"vvss{at} {nets['VSS']} 0 0")
        for pin, level in zip(cell.inputs, side.inputs):
            lines.append(f"vin{at}_{node(pin)} {nets[pin]} 0 {level * vdd:g}")
        for pin, level in zip(cell.outputs, side.outputs):
            if clamped:
                lines.append(f"vclamp{at}_{node(pin)} {nets[pin]} 0 {level * vdd:g}")
            else:
                lines.append(f".nodeset v({nets[pin]})={level * vdd:g}")
        for net in cell.inner_storage:
            if (at, net) in (nodesets or {}):
                lines.append(f".nodeset v(xdut{at}.{node(net)})={nodesets[at, net]:.6g}")
    lines += [".control", "op"]
    for at, side in enumerate(states):
        if clamped:
            for net in cell.inner_storage:
                lines.append(f"let n{at}_{node(net)} = v(xdut{at}.{node(net)})")
                lines.append(f"print n{at}_{node(net)}")
            continue
        sources = [(f"vvdd{at}", vdd)] + [(f"vin{at}_{node(pin)}", level * vdd)
                                            for pin, level in zip(cell.inputs, side.inputs)]
        power = " + ".join(f"(-{volts:g} * i({name}))" for name, volts in sources)
        lines.append(f"let p{at} = {power}")
        lines.append(f"print p{at}")
        for pin in cell.outputs:
            lines.append(f"let o{at}_{node(pin)} = v(s{at}_{node(pin)})")
            lines.append(f"print o{at}_{node(pin)}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(text, what):
    """{name: value} of the values a run printed; a failure line raises."""
    found = {}
    for line in text.splitlines():
        if FAILURE.search(line):
            raise CharacteriseError(f"{what}: {line.strip()}")
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{what}: cannot read {line.strip()!r}") from None
    return found


def measure_leakage(cell, corner_, options, folder):
    """Leakage of every state. A cell with inner storage nets first finds their levels with its
    outputs held, so that the free operating point starts in the stored state and stays there."""
    states = leakage_states(cell, options)
    what = f"{cell.name} leakage at {corner_.name}"
    nodesets, seconds = {}, 0.0
    if cell.inner_storage:
        # a held output cannot set storage that is all inside, so its levels come from a state that sets it
        held = [forcing_start(cell, side, None)[0] for side in states] if cell.hidden_state else states
        text, seconds = run_ngspice(folder / "held", leakage_deck(cell, corner_, held, options, clamped=True), options)
        levels = printed(text, what)
        for at in range(len(states)):
            for net in cell.inner_storage:
                if f"n{at}_{node(net)}" not in levels:
                    raise CharacteriseError(f"{what}: ngspice printed no level of {net} in state {at}")
                nodesets[at, net] = levels[f"n{at}_{node(net)}"]
    text, more = run_ngspice(folder, leakage_deck(cell, corner_, states, options, nodesets=nodesets), options)
    seconds += more
    found = printed(text, what)
    watts = {}
    for at, side in enumerate(states):
        where = f"{cell.name} leakage at {corner_.name}, state {cell.behaviour.when(side, True)}"
        if f"p{at}" not in found:
            raise CharacteriseError(f"{where}: ngspice printed no power")
        for pin, level in zip(cell.outputs, side.outputs):
            volts = found.get(f"o{at}_{node(pin)}")
            if volts is None or abs(volts - level * corner_.vdd) > 0.1 * corner_.vdd:
                raise CharacteriseError(f"{where}: {pin} is at {volts} V, not at its level {level}")
        if not found[f"p{at}"] > 0:
            raise CharacteriseError(f"{where}: the power {found[f'p{at}']:g} W is not positive")
        watts[side] = found[f"p{at}"]
    return watts, seconds


# ------------------------------------------------------------------------------
# constraints of a set-reset latch
# ------------------------------------------------------------------------------
# A latch lists its set and reset pins in the settings; both are active high and
# the reset wins. Each constraint is the least gap, 50 % to 50 %, found by
# bisection over a counted number of steps between a gap that is known to fail
# and a long one, at the lightest table load, and stated as the bound that works:
#   min_pulse_width  pulse_guard times the least high pulse on set (reset) after
#                    which Q ends at 1 (0) with the delay from the pulse's leading
#                    edge pushed out by at most pushout_pct over a long pulse
#   recovery_falling reset falling to set falling, from both high, after which Q
#                    ends at 1 with the reset to Q delay pushed out by at most
#                    pushout_pct over a long gap
#   removal_falling  set falling to reset falling, from both high, after which Q
#                    ends at 0 having moved by at most moved_pct of the supply more
#                    than with the reset released long after
# The delay runs to Q's last crossing of half supply, as sign-off measures it.
# Every point is then simulated shortfall_pct short of its stated gap, where the
# cell must miss the definition, or the characterisation fails.

@dataclass(frozen=True)
class Race:
    kind: str         # pulse, recovery or removal
    pin: str          # constrained pin
    related: str
    start: tuple      # input levels before the lead
    lead: tuple       # quick flips to the race's start
    first: str        # pin of the edge that starts the gap
    second: str       # pin of the edge that ends it
    output: str
    before: int       # output level at the first edge
    after: int        # output level where the cell works

    @property
    def name(self):
        return f"{self.kind}-{self.pin}" + (f"-{self.related}" if self.related != self.pin else "")


def latch_pins(cell, options):
    """(set, reset) of a cell listed as a latch, or None; the function must be a reset-dominant latch."""
    entry = options.get("latch", {})
    if not isinstance(entry, dict) or not isinstance(entry.get(cell.name, {}), dict):
        raise CharacteriseError(f"settings latch.{cell.name} is not a table of set and reset")
    entry = entry.get(cell.name)
    if entry is None:
        return None
    pins = entry.get("set"), entry.get("reset")
    if (set(entry) != {"set", "reset"} or sorted(map(str, pins)) != sorted(cell.inputs) or len(cell.outputs) != 1
            or not cell.behaviour.stateful):
        raise CharacteriseError(f"latch.{cell.name} must name set and reset, the two inputs of a cell "
                                "with one stored output")
    wanted = {(1, 0): 1, (0, 1): 0, (1, 1): 0, (0, 0): None}
    found = next_states(cell)
    for (set_level, reset_level), level in wanted.items():
        levels = dict(zip(pins, (set_level, reset_level)))
        if found[tuple(levels[pin] for pin in cell.inputs)] != level:
            raise CharacteriseError(f"{cell.name} is no reset-dominant latch of set {pins[0]} and reset {pins[1]}")
    return pins


def constraint_settings(options):
    limits = options.get("constraints")
    if not isinstance(limits, dict):
        raise CharacteriseError("settings have no constraints table, which a latch needs")
    slews = limits.get("slews_ns")
    if (not isinstance(slews, list) or not slews or not all(is_number(slew) and slew > 0 for slew in slews)
            or sorted(set(slews)) != slews):
        raise CharacteriseError(f"constraints.slews_ns is {slews!r}, not a rising list of slews in ns")
    for key in ("pushout_pct", "moved_pct", "shortfall_pct"):
        if not is_number(limits.get(key)) or not 0 < limits[key] < 100:
            raise CharacteriseError(f"constraints.{key} is {limits.get(key)!r}, not a percentage above 0")
    guard, most = limits.get("pulse_guard"), 1 / (1 - limits["shortfall_pct"] / 100)
    if not is_number(guard) or not 1 <= guard < most:
        raise CharacteriseError(f"constraints.pulse_guard is {guard!r}, not a factor from 1 to under {most:.4g}, "
                                "below which the shortfall would still meet the definition")
    steps = limits.get("steps")
    if not isinstance(steps, int) or isinstance(steps, bool) or not 1 <= steps <= 30:
        raise CharacteriseError(f"constraints.steps is {steps!r}, not a count of 1 to 30")
    return limits


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def races(cell, options):
    """The races whose constraints a latch's Liberty states, none for other cells."""
    pins = latch_pins(cell, options)
    if pins is None:
        return []
    constraint_settings(options)
    set_pin, reset_pin = pins
    output = cell.outputs[0]

    def levels(**given):
        return tuple(given[pin] for pin in cell.inputs)

    both = levels(**{set_pin: 1, reset_pin: 1})
    return [Race("pulse", set_pin, set_pin, levels(**{set_pin: 0, reset_pin: 1}), (reset_pin,),
                 set_pin, set_pin, output, 0, 1),
            Race("pulse", reset_pin, reset_pin, levels(**{set_pin: 1, reset_pin: 0}), (set_pin,),
                 reset_pin, reset_pin, output, 1, 0),
            Race("recovery", reset_pin, set_pin, both, (), reset_pin, set_pin, output, 0, 1),
            Race("removal", reset_pin, set_pin, both, (), set_pin, reset_pin, output, 0, 0)]


def constraint_points(race, options):
    """[(slew of the constrained pin, slew of the related pin)]; a pulse has one slew."""
    slews = [slew * 1e-9 for slew in options["constraints"]["slews_ns"]]
    if race.kind == "pulse":
        return [(slew, slew) for slew in slews]
    return list(itertools.product(slews, slews))


def slews_of(race, point):
    return {race.pin: point[0], race.related: point[1]}


def bounds(race, point, options, window):
    """(a gap at which the cell fails, a long gap at which it works) in s."""
    slews = slews_of(race, point)
    first, second = ramp(slews[race.first], options), ramp(slews[race.second], options)
    if race.kind == "pulse":
        return first / 2, first + window
    reach = (first + second) / 2
    if race.kind == "recovery":
        return -reach, reach + window
    return -(reach + window), reach + window


def shape(level, edges):
    """PWL (time, share) of a pin starting at level, with straight edges [(middle time, ramp, new level)]."""
    times = sorted({0.0} | {middle + sign * length / 2 for middle, length, _ in edges for sign in (-1, 1)})

    def share(time):
        value, now = level, level
        for middle, length, new in sorted(edges):
            part = min(max((time - middle + length / 2) / length, 0.0), 1.0)
            value += (new - now) * part
            now = new
        return min(max(value, 0.0), 1.0)

    return [(time, share(time)) for time in times]


def race_trial(race, cell, point, gap, load, options):
    """({pin: PWL points}, first edge's middle, start of the earlier edge, stop time) of one trial."""
    simulation = options["simulation"]
    slews = slews_of(race, point)
    quick = ramp(simulation["quick_slew_ns"] * 1e-9, options)
    edges = {pin: [] for pin in cell.inputs}
    levels = dict(zip(cell.inputs, race.start))
    now = simulation["lead_ns"] * 1e-9
    for pin in race.lead:
        levels[pin] = 1 - levels[pin]
        edges[pin].append((now + quick / 2, quick, levels[pin]))
        now += quick + settle_time(cell, options)
    first, second = ramp(slews[race.first], options), ramp(slews[race.second], options)
    middle = now + max(first / 2, second / 2 - gap)
    earlier = min(middle - first / 2, middle + gap - second / 2)
    levels[race.first] = 1 - levels[race.first]
    edges[race.first].append((middle, first, levels[race.first]))
    levels[race.second] = 1 - levels[race.second]
    edges[race.second].append((middle + gap, second, levels[race.second]))
    stop = max(middle + first / 2, middle + gap + second / 2) + settle_time(cell, options, load)
    start = dict(zip(cell.inputs, race.start))
    return {pin: shape(start[pin], found) for pin, found in edges.items()}, middle, earlier, stop


def settle_time(cell, options, load=0.0):
    per_pf = options["simulation"]["settle_ns_per_pf"] * 1e-9
    own = options.get("settle_ns", {}).get(cell.name, options["simulation"]["settle_ns"]) * 1e-9
    return own + per_pf * load * 1e12 / cell.drive


def race_deck(race, cell, corner_, options, gaps, load):
    """One ngspice run of a trial at each point with its gap, and the measures of each."""
    vdd, middle_volts = corner_.vdd, corner_.vdd * options["thresholds"]["delay_pct"] / 100
    simulation = options["simulation"]
    out = node(race.output)
    lines = [f"* {cell.name} {race.name}, corner {corner_.name}",
             *model_lines(corner_, options),
             f'.include "{cell.netlist.resolve()}"',
             f".temp {corner_.temp:g}",
             f".option {simulation['options']}",
             f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0"]
    lines += [f"vin{node(pin)} {node(pin)} 0 pwl(0 {level * vdd:g} 1 {level * vdd:g})"
              for pin, level in zip(cell.inputs, race.start)]
    lines.append(f"cload{out} {out} 0 {load:.6e}")
    held = cell.behaviour.settle(race.start, {race.output: 1 - race.after})
    lines += [f".ic v({out})={held[0] * vdd:g}", ".control"]
    for index, (point, gap) in enumerate(zip(constraint_points(race, options), gaps)):
        sources, middle, earlier, stop = race_trial(race, cell, point, gap, load, options)
        for pin, points in sources.items():
            pairs = " ".join(f"{time:.6e} {share * vdd:.6g}" for time, share in points)
            lines.append(f"alter @vin{node(pin)}[pwl] = [ {pairs} {stop * 2:.6e} {points[-1][1] * vdd:.6g} ]")
        fastest = min(ramp(slew, options) for slew in point)
        step = max(simulation["least_step_ps"] * 1e-12,
                   min(fastest, simulation["edge_floor_ps"] * 1e-12 + simulation["edge_ohms"] * load / cell.drive)
                   / simulation["steps_per_edge"])
        # the run goes a step past the stop, where ngspice would miss a measure
        lines += [f"echo @point {index}", f"tran {step:.4e} {stop + step:.6e} 0 {step:.4e}",
                  f"meas tran ucm_v find v({out}) at={stop:.6e}"]
        if race.before != race.after:
            sense = EDGES[race.after]
            lines.append(f"meas tran ucm_d trig at={middle:.6e} targ v({out}) val={middle_volts:.6g} {sense}=last")
        else:
            lines.append(f"meas tran ucm_m {('max', 'min')[race.after]} v({out}) "
                         f"from={earlier:.6e} to={stop:.6e}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def race_outcomes(race, corner_, options, values, count):
    """[(whether the cell ends right, delay s or None, move in shares of the supply or None)] of each point."""
    vdd, settled = corner_.vdd, options["simulation"]["settled_pct"] / 100
    found = []
    for index in range(count):
        got = values[index]
        if "ucm_v" not in got:
            raise CharacteriseError(f"point {index}: no value of ucm_v")
        right = abs(got["ucm_v"] - race.after * vdd) <= settled * vdd
        if race.before != race.after:
            found.append((right, got.get("ucm_d"), None))
            continue
        if "ucm_m" not in got:
            raise CharacteriseError(f"point {index}: no value of ucm_m")
        found.append((right, None, abs(got["ucm_m"] - race.after * vdd) / vdd))
    return found


def parse_race(text, count):
    """{point: {name: value}}; a failed delay measure is a cell that did not switch, any other failure raises."""
    return parse_points(text, count, tolerated=r"\bucm_d\b", once=True)


def works(race, outcome, reference, options):
    """Whether a trial meets the constraint's definition against the long gap's trial."""
    right, delay, moved = outcome
    if not right:
        return False
    limits = options["constraints"]
    if race.before != race.after:
        return delay is not None and delay <= reference[1] * (1 + limits["pushout_pct"] / 100)
    return moved <= reference[2] + limits["moved_pct"] / 100


def measure_race(race, cell, corner_, options, folder):
    """Bisects each point's gap; returns ({point index: stated gap s}, seconds)."""
    points = constraint_points(race, options)
    _, loads, _ = grid(options, cell)
    load, steps = loads[0], options["constraints"]["steps"]
    window = settle_time(cell, options, load)
    low, high = zip(*(bounds(race, point, options, window) for point in points))
    where = f"{cell.name} {race.name} at {corner_.name}"
    seconds = 0.0

    def run(step, gaps):
        nonlocal seconds
        text, spent = run_ngspice(folder / f"step{step}", race_deck(race, cell, corner_, options, gaps, load), options)
        seconds += spent
        try:
            return race_outcomes(race, corner_, options, parse_race(text, len(points)), len(points))
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}, step {step}: {error}") from None

    stated, references = bisect(race, low, high, steps, run, options, where)
    if race.kind == "pulse":
        stated = [gap * options["constraints"]["pulse_guard"] for gap in stated]
    short_of(race, stated, references, lambda gaps: run(steps + 1, gaps), options, where)
    return dict(enumerate(stated)), seconds


def bisect(race, low, high, steps, run, options, where):
    """The least gap at which each point works, to within (high - low) / 2**steps.

    run(step, gaps) gives the outcome at each point; step 0 is the long gap, which
    must work, and the bound that works is kept, so a stated gap never falls short.
    """
    low, high = list(low), list(high)
    references = run(0, high)
    for index, outcome in enumerate(references):
        if not outcome[0] or (race.before != race.after and outcome[1] is None):
            raise CharacteriseError(f"{where}, point {index}: the cell fails at the long gap of "
                                    f"{high[index] * 1e12:.4g} ps")
    for step in range(1, steps + 1):
        middles = [(a + b) / 2 for a, b in zip(low, high)]
        for index, outcome in enumerate(run(step, middles)):
            if works(race, outcome, references[index], options):
                high[index] = middles[index]
            else:
                low[index] = middles[index]
    return high, references


def short_of(race, stated, references, run, options, where):
    """Refuses a definition that the cell still meets shortfall_pct short of the stated gap at any point.

    Sign-off judges a constraint by the cell working at it and being disturbed that far short of it.
    """
    shortfall = options["constraints"]["shortfall_pct"] / 100
    short = [gap - shortfall * abs(gap) for gap in stated]
    for index, outcome in enumerate(run(short)):
        if works(race, outcome, references[index], options):
            raise CharacteriseError(f"{where}, point {index}: the cell still meets the definition at "
                                    f"{short[index] * 1e12:.4g} ps, {shortfall:.0%} short of the stated "
                                    f"{stated[index] * 1e12:.4g} ps")


# ------------------------------------------------------------------------------
# side states and tables
# ------------------------------------------------------------------------------

def slowest(tables):
    """Entry by entry, the greatest of several tables of equal shape."""
    tables = list(tables)
    if not tables:
        raise CharacteriseError("no table to take the slowest of")
    shape = len(tables[0])
    if any(len(table) != shape for table in tables):
        raise CharacteriseError("tables of different sizes")
    return [max(table[at] for table in tables) for at in range(shape)]


def grid(options, cell):
    slews = [slew * 1e-9 for slew in options["tables"]["slews_ns"]]
    loads = [load * 1e-12 * cell.drive for load in options["tables"]["loads_pf"]]
    return slews, loads, [(slew, load) for slew in slews for load in loads]


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def library_name(corner_):
    volts = f"{corner_.vdd:.2f}".replace(".", "p")
    temp = f"{corner_.temp:g}".replace("-", "m")
    return f"ucslice_{corner_.name}_{volts}V_{temp}C"


def header(corner_, options, name=None, generator="", constrained=False):
    thresholds = options["thresholds"]
    lines = [f"/* Generated by ucslice.characterise{generator}; do not edit. */",
             f"library ({name or library_name(corner_)}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1uA\";",
             "  capacitive_load_unit (1, pf);",
             "  leakage_power_unit : \"1pW\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  nom_process : 1;",
             f"  nom_temperature : {corner_.temp:g};",
             f"  nom_voltage : {corner_.vdd:g};",
             f"  operating_conditions ({corner_.name}) {{",
             "    process : 1;",
             f"    temperature : {corner_.temp:g};",
             f"    voltage : {corner_.vdd:g};",
             "  }",
             f"  default_operating_conditions : {corner_.name};",
             f"  voltage_map (VDD, {corner_.vdd:g});",
             "  voltage_map (VSS, 0);",
             "  input_threshold_pct_rise : {0};".format(thresholds["delay_pct"]),
             "  input_threshold_pct_fall : {0};".format(thresholds["delay_pct"]),
             "  output_threshold_pct_rise : {0};".format(thresholds["delay_pct"]),
             "  output_threshold_pct_fall : {0};".format(thresholds["delay_pct"]),
             "  slew_lower_threshold_pct_rise : {0};".format(thresholds["slew_lower_pct"]),
             "  slew_lower_threshold_pct_fall : {0};".format(thresholds["slew_lower_pct"]),
             "  slew_upper_threshold_pct_rise : {0};".format(thresholds["slew_upper_pct"]),
             "  slew_upper_threshold_pct_fall : {0};".format(thresholds["slew_upper_pct"]),
             "  slew_derate_from_library : 1;",
             "  default_max_transition : {0:g};".format(max(options["tables"]["slews_ns"])),
             "  lu_table_template (delay_template) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             "  }",
             "  power_lut_template (energy_template) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             "  }"]
    if constrained:
        lines += ["  lu_table_template (constraint_template) {",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  "  }",
                  "  lu_table_template (pulse_template) {",
                  "    variable_1 : constrained_pin_transition;",
                  "  }"]
    return lines


def numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def table(kind, template, slews, loads, values, scale, indent):
    pad = " " * indent
    rows = [numbers(values[at * len(loads):(at + 1) * len(loads)], scale) for at in range(len(slews))]
    body = ", \\\n".join(f'{pad}    "{row}"' for row in rows)
    return [f"{pad}{kind} ({template}) {{",
            f'{pad}  index_1 ("{numbers(slews, 1e-9)}");',
            f'{pad}  index_2 ("{numbers(loads, 1e-12)}");',
            f"{pad}  values ( \\", body + " \\", f"{pad}  );", f"{pad}}}"]


def cell_group(cell, options, arcs, leakage, capacitance, constraints=None):
    """Liberty cell group: arcs {(output, related): (sense, {edge: delay, slew, energy tables})},
    constraints {race: [gap of each constraint point]}."""
    slews, loads, _ = grid(options, cell)
    behaviour = cell.behaviour
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:g};"]
    if leakage:
        idle, said = leakage_figure(cell, leakage)
        lines.append(f"    cell_leakage_power : {idle / 1e-12:.6g}; /* {said} */")
        for side, watts in leakage.items():
            # a cell without inputs has one state, which cell_leakage_power gives
            if not behaviour.when(side, behaviour.stateful):
                continue
            lines += ["    leakage_power () {",
                      f'      when : "{behaviour.when(side, behaviour.stateful)}";',
                      f"      value : {watts / 1e-12:.6g};", "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    for pin in cell.inputs:
        rise, fall = capacitance[pin]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {(rise + fall) / 2 / 1e-12:.6g};",
                  f"      rise_capacitance : {rise / 1e-12:.6g};",
                  f"      fall_capacitance : {fall / 1e-12:.6g};",
                  f"      max_transition : {slews[-1] / 1e-9:g};"]
        for race, values in (constraints or {}).items():
            if race.pin == pin:
                lines += constraint_group(race, options, values, loads[0])
        lines.append("    }")
    for pin in cell.outputs:
        held = ", ".join(f"{other} at {load / 1e-12:g} pF" for other, load in cell.stated.items() if other != pin)
        if held:
            lines.append(f"    /* {pin} arcs characterised with {held} */")
        lines += [f"    pin ({pin}) {{", '      direction : "output";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f'      function : "{cdl_function(cell, pin)}";']
        if any(output == pin for output, _ in arcs):
            lines.append(f"      max_capacitance : {cell.max_capacitance.get(pin, loads[-1]) / 1e-12:g};")
        for (output, related), (sense, tables) in arcs.items():
            if output != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {sense};", "        timing_type : combinational;"]
            for kind, edge in (("cell_rise", 1), ("rise_transition", 1), ("cell_fall", 0), ("fall_transition", 0)):
                if edge not in tables:
                    continue
                values = tables[edge]["delay" if kind.startswith("cell") else "slew"]
                lines += table(kind, "delay_template", slews, loads, values, 1e-9, 8)
            lines.append("      }")
        for (output, related), (sense, tables) in arcs.items():
            if output != pin:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            for kind, edge in (("rise_power", 1), ("fall_power", 0)):
                if edge not in tables:
                    continue
                lines += table(kind, "energy_template", slews, loads, tables[edge]["energy"], 1e-12, 8)
            lines.append("      }")
        lines.append("    }")
    if behaviour.stateful:
        lines += statetable_group(cell)
    lines.append("  }")
    return lines


DEFINITIONS = {
    "pulse": "{guard:g} times the least high pulse after which {output} ends at {after} with its delay pushed "
             "out by at most {pushout:g} % over a long pulse",
    "recovery": "least time from {pin} falling to {related} falling after which {output} ends at {after} "
                "with its delay pushed out by at most {pushout:g} % over a long gap",
    "removal": "least time from {related} falling to {pin} falling after which {output} ends at {after} "
               "having moved by at most {moved:g} % of the supply more than with a long gap",
}


def constraint_group(race, options, values, load):
    """A timing group of the constrained pin, with the kit's table axes."""
    limits = options["constraints"]
    slews = numbers([slew * 1e-9 for slew in limits["slews_ns"]], 1e-9)
    said = DEFINITIONS[race.kind].format(output=race.output, after=race.after, pin=race.pin, related=race.related,
                                         pushout=limits["pushout_pct"], moved=limits["moved_pct"],
                                         guard=limits["pulse_guard"])
    kind = "min_pulse_width" if race.kind == "pulse" else f"{race.kind}_falling"
    lines = ["      timing () {", f"        /* {said}, {race.output} at {load / 1e-12:g} pF */",
             f'        related_pin : "{race.related}";', f"        timing_type : {kind};"]
    if race.kind == "pulse":
        lines += ["        rise_constraint (pulse_template) {", f'          index_1 ("{slews}");',
                  "          values ( \\", f'            "{numbers(values, 1e-9)}" \\']
    else:
        count = len(limits["slews_ns"])
        rows = [numbers(values[at * count:(at + 1) * count], 1e-9) for at in range(count)]
        lines += ["        fall_constraint (constraint_template) {", f'          index_1 ("{slews}");',
                  f'          index_2 ("{slews}");', "          values ( \\",
                  ", \\\n".join(f'            "{row}"' for row in rows) + " \\"]
    return lines + ["          );", "        }", "      }"]


def cdl_function(cell, pin):
    """The Liberty function of an output; with stored state, the stored output reads the state node."""
    text = cell.behaviour.functions[pin].text
    if not cell.behaviour.stateful:
        return text
    stored = stored_output(cell)
    if pin == stored:
        return STATE_NODE
    return re.sub(rf"\b{re.escape(stored)}\b", STATE_NODE, text)


# ------------------------------------------------------------------------------
# stored state
# ------------------------------------------------------------------------------

STATE_NODE = "IQ"
LISTED_INPUTS = 6


def stored_output(cell):
    """The one output whose function reads itself; every other output reads only it and the inputs."""
    behaviour = cell.behaviour
    stored = [pin for pin in behaviour.outputs if pin in behaviour.functions[pin].names()]
    if len(stored) != 1:
        raise CharacteriseError(f"{cell.name}: a statetable of {len(stored)} stored outputs is not written")
    for pin in behaviour.outputs:
        others = [name for name in behaviour.functions[pin].names() if name in behaviour.outputs and name != stored[0]]
        if others:
            raise CharacteriseError(f"{cell.name}: {pin} reads the output {others[0]}, which holds no state")
    return stored[0]


def next_states(cell):
    """{input vector: 0, 1 or None for hold} of a cell with one stored output."""
    behaviour = cell.behaviour
    pin = stored_output(cell)
    try:
        return dict(logic.next_levels(behaviour.functions[pin], pin, behaviour.inputs))
    except logic.Toggle as error:
        raise CharacteriseError(f"{cell.name}: {error}, which a statetable of hold, set and reset cannot say") from None


def statetable_rows(cell):
    """Rows "inputs : - : next" of the statetable; every vector up to LISTED_INPUTS inputs, else the THmm cover."""
    outcome = next_states(cell)
    count = len(cell.behaviour.inputs)
    word = {0: "L", 1: "H", None: "N"}
    if count <= LISTED_INPUTS:
        return [f"{' '.join('LH'[level] for level in vector)} : - : {word[level]}"
                for vector, level in outcome.items()]
    threshold = {vector: 1 if all(vector) else 0 if not any(vector) else None for vector in outcome}
    if outcome != threshold:
        raise CharacteriseError(f"{cell.name}: a statetable of {count} inputs is written only for a THmm gate")
    rows = [" ".join("H" * count) + " : - : H", " ".join("L" * count) + " : - : L"]
    for at in range(1, count):
        for first, other in (("L", "H"), ("H", "L")):
            words = ["-"] * count
            words[0], words[at] = first, other
            rows.append(f"{' '.join(words)} : - : N")
    return rows


def statetable_group(cell):
    inputs = " ".join(cell.behaviour.inputs)
    rows = statetable_rows(cell)
    pad = " " * len('      table : "')
    body = f", \\\n{pad}".join(rows)
    return [f'    statetable ("{inputs}", "{STATE_NODE}") {{', f'      table : "{body}";', "    }"]


# ------------------------------------------------------------------------------
# corners and cells together
# ------------------------------------------------------------------------------

@dataclass
class Task:
    corner: Corner
    cell: Cell
    job: Job = None
    race: Race = None

    @property
    def folder_name(self):
        return self.job.name if self.job else self.race.name if self.race else "leakage"


def simulate(tasks, options, out, workers, log):
    """Runs every task in a pool; returns {task index: result}. The first failure stops the run."""
    results, left = {}, {}
    for task in tasks:
        left[task.corner.name, task.cell.name] = left.get((task.corner.name, task.cell.name), 0) + 1

    def work(index):
        task = tasks[index]
        folder = Path(out) / "runs" / task.corner.name / task.cell.name / task.folder_name
        if task.job:
            return measure(task.job, task.corner, options, folder)
        if task.race:
            return measure_race(task.race, task.cell, task.corner, options, folder)
        return measure_leakage(task.cell, task.corner, options, folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, index): index for index in range(len(tasks))}
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except CharacteriseError:
                for other in futures:
                    other.cancel()
                raise
            key = (tasks[index].corner.name, tasks[index].cell.name)
            left[key] -= 1
            if left[key] == 0:
                log(f"characterise {key[0]}: {key[1]} simulated")
    return results


def assemble(cell, corner_, options, found):
    """The Liberty lines of one cell from its tasks' results [(task, result)]."""
    _, _, points = grid(options, cell)
    arcs, capacitance, leakage, constraints = {}, {}, None, {}
    for task, result in found:
        if task.race:
            constraints[task.race] = [result[0][at] for at in range(len(result[0]))]
            continue
        if task.job is None:
            leakage = result[0]
            continue
        job, measured = task.job, result[0]
        for output, edges in job.outputs.items():
            sense = cell.behaviour.sense(output, job.related)
            entry = arcs.setdefault((output, job.related), (sense, {0: [], 1: []}))
            for edge in edges:
                if edge is not None:
                    entry[1][edge].append(measured)
        if job.related not in capacitance:
            capacitance[job.related] = (measured[0].charge[1] / corner_.vdd, measured[0].charge[0] / corner_.vdd)
    if leakage is None:
        raise CharacteriseError(f"{cell.name}: no leakage was measured at {corner_.name}")
    for pin in cell.inputs:
        if pin not in capacitance:
            raise CharacteriseError(f"{cell.name}: no arc measured the capacitance of {pin}")
    final = {}
    for (output, related), (sense, by_edge) in arcs.items():
        tables = {}
        for edge, runs in by_edge.items():
            if not runs:
                continue
            key = (output, edge)
            tables[edge] = {kind: slowest([[getattr(run[at], kind)[key] for at in range(len(points))]
                                           for run in runs])
                            for kind in ("delay", "slew")}
            # energy of the side state whose delay is the slowest at each point
            tables[edge]["energy"] = [max(runs, key=lambda run: run[at].delay[key])[at].energy[key]
                                      for at in range(len(points))]
        final[output, related] = (sense, tables)
    return header(corner_, options, generator=f" from {cell.netlist}", constrained=bool(constraints)) + cell_group(
        cell, options, final, leakage, capacitance, constraints) + ["}"]


def characterise(names, corners, options, cells, netlists, gds, out, workers, log=print, liberty=True):
    """Writes out/CORNER/NAME.lib for each cell and corner.

    Returns ({corner: [paths]}, {(corner, cell): (ngspice seconds of its arcs, table points)}).
    """
    loaded = [load_cell(name, cells, netlists, gds, options) for name in names]
    tasks = []
    for corner_ in corners:
        for cell in loaded:
            shutil.rmtree(Path(out) / "runs" / corner_.name / cell.name, ignore_errors=True)
            _, _, points = grid(options, cell)
            tasks += [Task(corner_, cell, job) for job in arc_jobs(cell, points)]
            tasks += [Task(corner_, cell, race=race) for race in races(cell, options)]
            tasks.append(Task(corner_, cell))
    results = simulate(tasks, options, out, workers, log)
    written, timing = {}, {}
    for corner_ in corners:
        for cell in loaded:
            found = [(task, results[index]) for index, task in enumerate(tasks)
                     if task.corner is corner_ and task.cell is cell]
            if liberty:
                text = assemble(cell, corner_, options, found)
                path = Path(out) / corner_.name / f"{cell.name}.lib"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text("\n".join(text) + "\n")
                written.setdefault(corner_.name, []).append(path)
            arcs = [result for task, result in found if task.job]
            timing[corner_.name, cell.name] = (sum(result[1] for result in arcs),
                                               sum(len(task.job.points) for task, _ in found if task.job))
            bisected = [(task.race, result) for task, result in found if task.race]
            if bisected:
                timing[corner_.name, cell.name] += (sum(result[1] for _, result in bisected),
                                                    sum(len(constraint_points(race, options)) for race, _ in bisected))
    return written, timing


def merge(paths, corner_, options, target):
    """One library of every cell group in the per-cell files."""
    groups = []
    for path in paths:
        text = Path(path).read_text()
        match = re.search(r"(?ms)^  cell \(.*?^  \}$", text)
        if not match:
            raise CharacteriseError(f"{path} holds no cell group")
        groups.append(match.group(0))
    constrained = any("(constraint_template)" in group or "(pulse_template)" in group for group in groups)
    lines = header(corner_, options, name=f"ucslice_{corner_.name}", generator=f" from build/lib/{corner_.name}",
                   constrained=constrained)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n" + "\n".join(groups) + "\n}\n")
    return target


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ucslice.characterise")
    parser.add_argument("--corner", action="append", required=True, help="repeat for more corners")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--settings", default="tech/characterise.toml")
    parser.add_argument("--cells", action="append", help="folders of the CDL, searched in turn")
    parser.add_argument("--netlist", action="append", help="netlist patterns with {cell}, tried in turn")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--measure-only", action="store_true",
                        help="simulate and print the time a point; write no Liberty or layout area")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--merge", help="also write each corner's cells into one library, "
                                        "at this path with {corner} in it")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        options = settings(args.settings)
        chosen = [corner(args.limits, name) for name in args.corner]
        if args.merge and "{corner}" not in args.merge:
            raise CharacteriseError("--merge needs {corner} in its path")
        if args.measure_only and args.merge:
            raise CharacteriseError("--measure-only writes no Liberty to merge")
        written, timing = characterise(args.names, chosen, options, args.cells or ["cells"],
                                       args.netlist or ["build/extracted/{cell}.spice"],
                                       None if args.measure_only else args.gds, args.out,
                                       args.workers, liberty=not args.measure_only)
        for corner_ in chosen if args.merge else []:
            merge(written[corner_.name], corner_, options, args.merge.format(corner=corner_.name))
    except (CharacteriseError, cdl.CdlError, logic.LogicError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for (corner_name, name), (seconds, points, *bisected) in timing.items():
        per_point = f", {seconds / points:.3f} s a point" if points else ", no table"
        print(f"characterise {corner_name}: {name}: {points} points in {seconds:.1f} s of ngspice{per_point}")
        if bisected:
            print(f"characterise {corner_name}: {name}: {bisected[1]} constraint points bisected "
                  f"in {bisected[0]:.1f} s of ngspice")
    print(f"characterise: {len(args.names)} cells at {len(chosen)} corners in "
          f"{time.monotonic() - started:.1f} s with {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
