# ==============================================================================
# kitcompare.py : each cell beside its kit counterpart, both extracted
# ==============================================================================

import argparse
import glob
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ucslice import characterise as ch
from ucslice import cdl

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LAYOUT_SOURCES = ("ucslice/*.py", "tech/rules.toml")
SIDES   = ("ours", "kit")
PREFIX  = {"ours": "o", "kit": "k"}
LEAK_NS = 0.3       # end of each slot over which the supply current is averaged
SET_PCT = 90        # a pulse has set the output that ends at least this share of the supply
PULSE_SETTLE_NS = 4.0
HOLD_US = 20.0      # a stored state is held this long before its leakage is read
HOLD_STEP_NS = 10.0
HOLD_AGREE = 0.05   # leakage at half the hold and at its end must agree this closely


class CompareError(Exception):
    pass


# ------------------------------------------------------------------------------
# plans
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    pin: str
    level: int
    output: int           # output level once the step has settled
    label: str = ""       # a measured step is labelled
    held: bool = False    # the output stands; only the input charge is measured
    state: str = ""       # leakage label of the state the step leaves
    pulse: bool = False   # the next step puts the pin back; their energy is also summed


@dataclass(frozen=True)
class Side:
    cell: str
    output: str
    start: dict           # every input pin: its level before the first step
    steps: tuple


def buffer_side(cell, pin, output, inverting):
    after = (0, 1) if inverting else (1, 0)
    return Side(cell, output, {pin: 0},
                (Step(pin, 1, after[0], f"{pin} rise"), Step(pin, 0, after[1], f"{pin} fall")))


# The hit latch starts in reset, so that its stored state is known. RST is then
# toggled with Q held at 0, HIT pulses to set Q, and RST pulses to clear it.
HITLAT = Side("ucHITLAT", "Q", {"HIT": 0, "RST": 1}, (
    Step("RST", 0, 0),
    Step("RST", 1, 0, "other rise", held=True),
    Step("RST", 0, 0, "other fall", held=True, state="Q=0"),
    Step("HIT", 1, 1, "set", pulse=True),
    Step("HIT", 0, 1, state="Q=1"),
    Step("RST", 1, 0, "reset", pulse=True),
))

# The kit latch starts transparent with D at 0. D is toggled with GATE low, a
# GATE pulse with D at 1 sets Q and a GATE pulse with D at 0 clears it.
DLHQ = Side("sg13g2_dlhq_1", "Q", {"GATE": 1, "D": 0}, (
    Step("GATE", 0, 0, state="Q=0"),
    Step("D", 1, 0, "other rise", held=True, state="Q=0"),
    Step("D", 0, 0, "other fall", held=True),
    Step("D", 1, 0),
    Step("GATE", 1, 1, "set", pulse=True),
    Step("GATE", 0, 1, state="Q=1"),
    Step("D", 0, 1, state="Q=1"),
    Step("GATE", 1, 0, "reset", pulse=True),
))

def or_side(cell, output):
    """Each input alone raises and drops the output; both are then high together. Every
    step names the input state it leaves, whose leakage is read after a long hold, since
    the node between the series pMOS settles for microseconds."""
    levels = {"A": 0, "B": 0}
    steps = []
    for pin, level, out, label in (("A", 1, 1, "A rise"), ("A", 0, 0, "A fall"),
                                   ("B", 1, 1, "B rise"), ("B", 0, 0, "B fall"),
                                   ("A", 1, 1, ""), ("B", 1, 1, ""), ("A", 0, 1, ""), ("B", 0, 0, "")):
        levels[pin] = level
        steps.append(Step(pin, level, out, label, state=f"A={levels['A']} B={levels['B']}"))
    return Side(cell, output, {"A": 0, "B": 0}, tuple(steps))


PAIRS = {
    "ucINV_X1": (buffer_side("ucINV_X1", "A", "Y", True), buffer_side("sg13g2_inv_1", "A", "Y", True)),
    "ucBUF_X2": (buffer_side("ucBUF_X2", "A", "X", False), buffer_side("sg13g2_buf_2", "A", "X", False)),
    "ucHITLAT": (HITLAT, DLHQ),
    "ucTH12":   (or_side("ucTH12", "Z"), or_side("sg13g2_or2_1", "X")),
}


@dataclass(frozen=True)
class Pulse:
    side: Side            # steps that leave the output low before the pulse
    pin: str              # input whose high pulse sets the output


PULSES = {
    "ucHITLAT": (Pulse(Side("ucHITLAT", "Q", {"HIT": 0, "RST": 1}, (Step("RST", 0, 0),)), "HIT"),
                 Pulse(Side("sg13g2_dlhq_1", "Q", {"GATE": 1, "D": 0},
                            (Step("GATE", 0, 0), Step("D", 1, 0))), "GATE")),
}


def check_plan(ours, kit):
    """Both sides measure the same steps and states by label, at least one step."""
    labels = [[step.label for step in side.steps if step.label] for side in (ours, kit)]
    if not labels[0]:
        raise CompareError(f"{ours.cell} has no measured step")
    if labels[0] != labels[1]:
        raise CompareError(f"{ours.cell} measures {' '.join(labels[0])} but {kit.cell} measures "
                           f"{' '.join(labels[1])}")
    states = [sorted({step.state for step in side.steps if step.state}) for side in (ours, kit)]
    if states[0] != states[1]:
        raise CompareError(f"{ours.cell} holds states {' '.join(states[0]) or 'none'} but {kit.cell} "
                           f"holds {' '.join(states[1]) or 'none'}")
    for side in (ours, kit):
        levels = dict(side.start)
        for index, step in enumerate(side.steps):
            if step.pin not in side.start:
                raise CompareError(f"{side.cell}: step on {step.pin}, which has no start level")
            following = side.steps[(index + 1) % len(side.steps)]
            if step.pulse and (following.pin != step.pin or following.level != levels[step.pin]):
                raise CompareError(f"{side.cell}: pulse {step.label} is not ended by the next step")
            levels[step.pin] = step.level
        if levels != side.start:
            raise CompareError(f"{side.cell}: the steps do not bring the inputs back to the start")


# ------------------------------------------------------------------------------
# netlists and areas
# ------------------------------------------------------------------------------

def subckt_ports(path, cell):
    """The ports of .subckt CELL in the netlist; a missing file or subcircuit fails."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"netlist {path} is missing")
    for _, line in cdl.logical_lines(path.read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise CompareError(f"{path} holds no .subckt {cell}")


def check_ports(side, ports, path):
    needed = {*side.start, side.output, "VDD", "VSS"}
    missing = sorted(needed - set(ports))
    if missing:
        raise CompareError(f"{path}: {side.cell} has no port {' '.join(missing)}")
    extra = sorted(set(ports) - needed)
    if extra:
        raise CompareError(f"{path}: {side.cell} has ports {' '.join(extra)} that the plan does not drive")


def lef_area(path, cell):
    """Width times height of MACRO CELL in a LEF file, in um2."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"LEF {path} is missing")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      path.read_text())
    if not macro:
        raise CompareError(f"{path} has no MACRO {cell}")
    size = re.search(rf"^\s*SIZE\s+({ch_number()})\s+BY\s+({ch_number()})\s*;", macro.group(1), re.M)
    if not size:
        raise CompareError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def ch_number():
    return r"[0-9]+(?:\.[0-9]*)?"


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    return Path(root) / KIT_LEF


# ------------------------------------------------------------------------------
# the deck
# ------------------------------------------------------------------------------

@dataclass
class Bench:
    corner: object
    slew: float            # s, 20 to 80 % of the input edge
    load: float            # F on the output
    options: dict
    ramp: float = 0.0      # s, rail to rail
    slot: float = 0.0      # s, one step and its settling
    lead: float = 0.0      # s, from the slot's start to its edge

    def __post_init__(self):
        if not (self.slew > 0 and math.isfinite(self.slew)):
            raise CompareError(f"the input slew {self.slew!r} is not above 0")
        if not (self.load > 0 and math.isfinite(self.load)):
            raise CompareError(f"the load {self.load!r} is not above 0")
        simulation = self.options["simulation"]
        self.ramp = ch.ramp(self.slew, self.options)
        self.lead = simulation["lead_ns"] * 1e-9
        self.slot = (self.lead + self.ramp + simulation["settle_ns"] * 1e-9
                     + simulation["settle_ns_per_pf"] * 1e-9 * self.load * 1e12)

    def edge(self, index):
        return index * self.slot + self.lead

    def end(self, index):
        return (index + 1) * self.slot


def node(side_name, pin):
    return f"{PREFIX[side_name]}_{pin.lower()}"


def side_lines(bench, name, side, netlist_ports, extra=None, tag=None):
    """Instance, supply, load and input sources; `extra` adds (s, V) points to a pin's source,
    `tag` names the elements and nodes of a further instance of the side."""
    vdd = bench.corner.vdd
    tag = tag or PREFIX[name]
    nodes = {pin: f"{tag}_{pin.lower()}" for pin in netlist_ports}
    nodes["VSS"] = "0"
    lines = [f"x{tag} {' '.join(nodes[port] for port in netlist_ports)} {side.cell}",
             f"v{tag}dd {nodes['VDD']} 0 {vdd:g}",
             f"c{tag}load {nodes[side.output]} 0 {bench.load:.6e}"]
    for pin, level in side.start.items():
        points = [f"0 {level * vdd:g}"]
        for index, step in enumerate(side.steps):
            if step.pin != pin:
                continue
            points += [f"{bench.edge(index):.6e} {level * vdd:g}",
                       f"{bench.edge(index) + bench.ramp:.6e} {step.level * vdd:g}"]
            level = step.level
        points += [f"{time:.6e} {volts:.6g}" for time, volts in (extra or {}).get(pin, ())]
        lines.append(f"v{tag}{pin.lower()} {nodes[pin]} 0 pwl({' '.join(points)})")
    return lines


def side_measures(bench, name, side):
    """Measure lines and their names: output level and supply current at every slot's end,
    and delay, slew, input and supply charge of every measured step."""
    vdd = bench.corner.vdd
    thresholds = bench.options["thresholds"]
    middle = vdd * thresholds["delay_pct"] / 100
    lower = vdd * thresholds["slew_lower_pct"] / 100
    upper = vdd * thresholds["slew_upper_pct"] / 100
    p = PREFIX[name]
    out = node(name, side.output)
    lines, names = [], []
    level = initial_output(side)
    for index, step in enumerate(side.steps):
        end = bench.end(index)
        lines += [f"meas tran km_{p}v{index} find v({out}) at={end:.6e}",
                  f"meas tran km_{p}i{index} avg i(v{p}dd) from={end - LEAK_NS * 1e-9:.6e} to={end:.6e}"]
        lines.append(f"meas tran km_qdd{p}{index} integ i(v{p}dd) from={bench.edge(index):.6e} to={end:.6e}")
        names += [f"km_{p}v{index}", f"km_{p}i{index}", f"km_qdd{p}{index}"]
        if step.held and level != step.output:
            raise CompareError(f"{side.cell}: step {step.label or index} is held but switches {side.output}")
        if step.label:
            start = bench.edge(index)
            tag = f"{p}{index}"
            lines.append(f"meas tran km_qin{tag} integ i(v{p}{step.pin.lower()}) from={start:.6e} to={end:.6e}")
            names.append(f"km_qin{tag}")
        if step.label and not step.held:
            if level == step.output:
                raise CompareError(f"{side.cell}: step {step.label} does not switch {side.output}")
            sense = "rise" if step.level else "fall"
            turn = "rise" if step.output else "fall"
            pin = node(name, step.pin)
            lines += [
                f"meas tran km_d{tag} trig v({pin}) val={middle:.6g} td={start:.6e} {sense}=1 "
                f"targ v({out}) val={middle:.6g} td={start:.6e} {turn}=1",
                f"meas tran km_lo{tag} when v({out})={lower:.6g} td={start:.6e} {turn}=1",
                f"meas tran km_hi{tag} when v({out})={upper:.6g} td={start:.6e} {turn}=1",
            ]
            names += [f"km_{kind}{tag}" for kind in ("d", "lo", "hi")]
        level = step.output
    return lines, names


def initial_output(side):
    """The output level before the first step: that after the last, since a plan is a cycle."""
    return side.steps[-1].output


def deck_head(bench, pair, netlists, title):
    corner = bench.corner
    return [f"* {title} {pair[0].cell} beside {pair[1].cell}, corner {corner.name}",
            *ch.model_lines(corner, bench.options),
            *(f'.include "{path}"' for path in dict.fromkeys(Path(netlists[name]).resolve() for name in SIDES)),
            f".temp {corner.temp:g}",
            f".option {bench.options['simulation']['options']}"]


def time_step(bench):
    simulation = bench.options["simulation"]
    output = simulation["edge_floor_ps"] * 1e-12 + simulation["edge_ohms"] * bench.load
    return max(simulation["least_step_ps"] * 1e-12, min(bench.ramp, output) / simulation["steps_per_edge"])


def run_end(last, step):
    """A run end past the last reading and off the grid of whole steps. On that grid ngspice
    (45) can end on a step of 1e-23 s and stop with a time step too small."""
    return last + 10.37 * step


def deck(bench, pair, netlists, ports):
    corner = bench.corner
    lines = deck_head(bench, pair, netlists, "kit comparison")
    names = []
    for name, side in zip(SIDES, pair):
        lines += side_lines(bench, name, side, ports[name])
    lines.append(".ic " + " ".join(f"v({node(name, side.output)})={initial_output(side) * corner.vdd:g}"
                                   for name, side in zip(SIDES, pair)))
    steps = max(len(side.steps) for side in pair)
    step = time_step(bench)
    lines += [".control", f"tran {step:.4e} {steps * bench.slot + bench.lead:.6e} 0 {step:.4e}"]
    for name, side in zip(SIDES, pair):
        more, found = side_measures(bench, name, side)
        lines += more
        names += found
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def parse(text, names):
    values = {}
    for line in text.splitlines():
        if ch.FAILURE.search(line):
            raise CompareError(f"ngspice: {line.strip()}")
        match = ch.VALUE.match(line)
        if match and match.group(1).startswith("km_"):
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise CompareError(f"ngspice printed no {' '.join(missing[:4])}")
    return values


@dataclass
class Figures:
    cell: str
    area: float                                   # um2
    delay: dict = field(default_factory=dict)     # label: s
    slew: dict = field(default_factory=dict)      # label: s, output 20 to 80 %
    capacitance: dict = field(default_factory=dict)   # label: F, input charge over the swing
    energy: dict = field(default_factory=dict)    # label: J from the supply, less leakage
    pulse: dict = field(default_factory=dict)     # label: J over a pulse's two edges, less leakage
    leakage: dict = field(default_factory=dict)   # state: W
    held: dict = field(default_factory=dict)      # state label: W after a long hold
    cycle: float = 0.0                            # J over every step, less leakage and the load's C V2
    least_pulse: dict = field(default_factory=dict)   # label: s, narrowest pulse that sets

    def mean_leakage(self):
        return sum(self.leakage.values()) / len(self.leakage)


def state_name(side, levels, output):
    return " ".join(f"{pin}={levels[pin]}" for pin in sorted(levels)) + f" {side.output}={output}"


def figures(bench, name, side, area, values):
    vdd = bench.corner.vdd
    p = PREFIX[name]
    found = Figures(side.cell, area)
    levels = dict(side.start)

    # every slot must end with its output settled at the planned level
    for index, step in enumerate(side.steps):
        levels[step.pin] = step.level
        level = values[f"km_{p}v{index}"]
        settled = vdd * bench.options["simulation"]["settled_pct"] / 100
        if abs(level - step.output * vdd) > settled:
            raise CompareError(f"{side.cell}: {side.output} is at {level:.4g} V after step {index} "
                               f"({step.pin}={step.level}), not at {step.output * vdd:g} V")
        found.leakage[state_name(side, levels, step.output)] = -values[f"km_{p}i{index}"] * vdd

    rises = 0
    energies = []
    for index, step in enumerate(side.steps):
        tag = f"{p}{index}"
        before = side.steps[index - 1].output
        rises += step.output > before
        leak = -(values[f"km_{p}i{index}"] + values[f"km_{p}i{(index - 1) % len(side.steps)}"]) / 2 * vdd
        energy = -values[f"km_qdd{tag}"] * vdd - leak * (bench.end(index) - bench.edge(index))
        energies.append(energy)
        found.cycle += energy
        if not step.label:
            continue
        charge = -values[f"km_qin{tag}"] if step.level else values[f"km_qin{tag}"]
        if charge <= 0:
            raise CompareError(f"{side.cell}: step {step.label} drew {charge:.4g} C from its input "
                               f"source, against the edge")
        found.capacitance[step.label] = charge / vdd
        found.energy[step.label] = energy
        if step.held:
            continue
        found.delay[step.label] = values[f"km_d{tag}"]
        found.slew[step.label] = values[f"km_hi{tag}"] - values[f"km_lo{tag}"] if step.output \
            else values[f"km_lo{tag}"] - values[f"km_hi{tag}"]
    for index, step in enumerate(side.steps):
        if step.pulse:
            found.pulse[step.label] = energies[index] + energies[(index + 1) % len(side.steps)]
    found.cycle -= rises * bench.load * vdd * vdd
    return found


def run(bench, pair, netlists, areas, folder):
    """Both cells of a pair in one ngspice run; {side: Figures}."""
    check_plan(*pair)
    ports = {}
    for name, side in zip(SIDES, pair):
        ports[name] = subckt_ports(netlists[name], side.cell)
        check_ports(side, ports[name], netlists[name])
    text, names = deck(bench, pair, netlists, ports)
    folder = Path(folder)
    try:
        output, _seconds = ch.run_ngspice(folder, text, bench.options)
    except ch.CharacteriseError as error:
        raise CompareError(str(error)) from None
    values = parse(output, names)
    found = {name: figures(bench, name, side, areas[name], values) for name, side in zip(SIDES, pair)}
    for name, held in held_leakage(bench, pair, netlists, ports, folder / "hold").items():
        found[name].held = held
    return found


# ------------------------------------------------------------------------------
# leakage of stored states
# ------------------------------------------------------------------------------

def hold_deck(bench, pair, netlists, ports):
    """A further instance of each side for every step that leaves a named state: the steps up
    to it write the state, which is then held. A stacked inner node of a latch charges through
    leakage for microseconds, so the supply current at the end of a slot is no leakage figure."""
    lines = deck_head(bench, pair, netlists, "stored state leakage")
    stop = HOLD_US * 1e-6
    window = stop / 20
    measures, names, states = [], [], {}
    for name, side in zip(SIDES, pair):
        for index, step in enumerate(side.steps):
            if not step.state:
                continue
            tag = f"{PREFIX[name]}h{index}"
            lines += side_lines(bench, name, Side(side.cell, side.output, side.start, side.steps[:index + 1]),
                                ports[name], tag=tag)
            for mark, end in (("half", stop / 2), ("end", stop)):
                measures.append(f"meas tran km_{tag}{mark} avg i(v{tag}dd) from={end - window:.6e} to={end:.6e}")
                names.append(f"km_{tag}{mark}")
            measures.append(f"meas tran km_{tag}q find v({tag}_{side.output.lower()}) at={stop - window:.6e}")
            names.append(f"km_{tag}q")
            states.setdefault(name, []).append((index, step, tag))
    step = HOLD_STEP_NS * 1e-9
    lines += [".control", f"tran {step:.4e} {run_end(stop, step):.6e} 0 {step:.4e}", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names, states


def held_leakage(bench, pair, netlists, ports, folder):
    """{side: {state label: W}}, the mean over the slots that leave each state."""
    vdd = bench.corner.vdd
    text, names, states = hold_deck(bench, pair, netlists, ports)
    if not states:
        return {}
    try:
        output, _seconds = ch.run_ngspice(Path(folder), text, bench.options)
    except ch.CharacteriseError as error:
        raise CompareError(str(error)) from None
    values = parse(output, names)
    found = {}
    for name, side in zip(SIDES, pair):
        powers = {}
        for index, step, tag in states.get(name, ()):
            level = values[f"km_{tag}q"]
            if abs(level - step.output * vdd) > vdd * bench.options["simulation"]["settled_pct"] / 100:
                raise CompareError(f"{side.cell}: {side.output} is at {level:.4g} V in held state {step.state}")
            half, end = -values[f"km_{tag}half"] * vdd, -values[f"km_{tag}end"] * vdd
            if not end > 0 or abs(half - end) > HOLD_AGREE * end:
                raise CompareError(f"{side.cell}: leakage of state {step.state} after step {index} has not "
                                   f"settled ({half:.4g} W at half the hold, {end:.4g} W at its end)")
            powers.setdefault(step.state, []).append(end)
        found[name] = {state: sum(watts) / len(watts) for state, watts in powers.items()}
    return found


# ------------------------------------------------------------------------------
# least pulse width
# ------------------------------------------------------------------------------

def pulse_points(start, width, ramp, vdd):
    """A high pulse `width` wide between its 50 % points, with edges of the bench's slope.
    Below one ramp the pulse is a triangle that peaks under the supply."""
    if width < 0:
        raise CompareError(f"a pulse of {width:.4g} s")
    if width > ramp:
        return [(start, 0.0), (start + ramp, vdd), (start + width, vdd), (start + width + ramp, 0.0)]
    peak = (ramp + width) / 2
    return [(start, 0.0), (start + peak, vdd * peak / ramp), (start + width + ramp, 0.0)]


def check_pulse(pulse):
    side = pulse.side
    if pulse.pin not in side.start:
        raise CompareError(f"{side.cell}: the pulse pin {pulse.pin} has no start level")
    levels = dict(side.start)
    for step in side.steps:
        if step.pin not in levels:
            raise CompareError(f"{side.cell}: step on {step.pin}, which has no start level")
        levels[step.pin] = step.level
    if levels[pulse.pin] != 0 or not side.steps or side.steps[-1].output != 0:
        raise CompareError(f"{side.cell}: the pulse on {pulse.pin} must start low with {side.output} low")


def pulse_deck(bench, pulses, netlists, ports, widths, longest):
    """Both cells, each with its own pulse width; the output is read before and long after."""
    vdd = bench.corner.vdd
    sides = [pulse.side for pulse in pulses]
    lines = deck_head(bench, sides, netlists, "least pulse width")
    start = bench.edge(max(len(side.steps) for side in sides))
    stop = start + longest + bench.ramp + PULSE_SETTLE_NS * 1e-9
    names = []
    measures = []
    for name, pulse in zip(SIDES, pulses):
        extra = {pulse.pin: pulse_points(start, widths[name], bench.ramp, vdd)}
        lines += side_lines(bench, name, pulse.side, ports[name], extra)
        out = node(name, pulse.side.output)
        p = PREFIX[name]
        measures += [f"meas tran km_{p}before find v({out}) at={start:.6e}",
                     f"meas tran km_{p}after find v({out}) at={stop:.6e}"]
        names += [f"km_{p}before", f"km_{p}after"]
    lines.append(".ic " + " ".join(f"v({node(name, side.output)})=0" for name, side in zip(SIDES, sides)))
    step = time_step(bench)
    lines += [".control", f"tran {step:.4e} {run_end(stop, step):.6e} 0 {step:.4e}", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def pulse_trial(bench, pulses, netlists, ports, widths, longest, folder):
    """{side: True where the pulse set the output}; an output not low before the pulse fails."""
    vdd = bench.corner.vdd
    text, names = pulse_deck(bench, pulses, netlists, ports, widths, longest)
    try:
        output, _seconds = ch.run_ngspice(Path(folder), text, bench.options)
    except ch.CharacteriseError as error:
        raise CompareError(str(error)) from None
    values = parse(output, names)
    settled = vdd * bench.options["simulation"]["settled_pct"] / 100
    result = {}
    for name, pulse in zip(SIDES, pulses):
        before = values[f"km_{PREFIX[name]}before"]
        if abs(before) > settled:
            raise CompareError(f"{pulse.side.cell}: {pulse.side.output} is at {before:.4g} V before the pulse, not at 0 V")
        result[name] = values[f"km_{PREFIX[name]}after"] >= vdd * SET_PCT / 100
    return result


def least_pulse(bench, pulses, netlists, folder, widest, steps):
    """Bisection in exactly `steps` trials between 0 and `widest`, after a trial at each end:
    {side: narrowest width tried that set the output}, to within widest / 2**steps."""
    if not (widest > 0 and math.isfinite(widest)):
        raise CompareError(f"the widest pulse {widest!r} is not above 0")
    if steps < 1:
        raise CompareError(f"{steps} bisection steps")
    ports = {}
    for name, pulse in zip(SIDES, pulses):
        check_pulse(pulse)
        ports[name] = subckt_ports(netlists[name], pulse.side.cell)
        check_ports(pulse.side, ports[name], netlists[name])
    folder = Path(folder)
    low = {name: 0.0 for name in SIDES}
    high = {name: widest for name in SIDES}

    # both ends must bracket the least width
    for label, widths, wanted in (("widest", high, True), ("zero", low, False)):
        found = pulse_trial(bench, pulses, netlists, ports, widths, widest, folder / label)
        for name, pulse in zip(SIDES, pulses):
            if found[name] != wanted:
                raise CompareError(f"{pulse.side.cell}: a {widths[name] * 1e12:g} ps pulse on {pulse.pin} "
                                   f"{'does not set' if wanted else 'sets'} {pulse.side.output}")

    for index in range(steps):
        middle = {name: (low[name] + high[name]) / 2 for name in SIDES}
        found = pulse_trial(bench, pulses, netlists, ports, middle, widest, folder / f"step{index}")
        for name in SIDES:
            if found[name]:
                high[name] = middle[name]
            else:
                low[name] = middle[name]
    return high


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

ROWS = (("area",        "um2", lambda f: {"": f.area},                1),
        ("delay",       "ps",  lambda f: f.delay,                     1e12),
        ("output slew", "ps",  lambda f: f.slew,                      1e12),
        ("input cap",   "fF",  lambda f: f.capacitance,               1e15),
        ("energy",      "fJ",  lambda f: f.energy,                    1e15),
        ("pulse energy", "fJ", lambda f: f.pulse,                     1e15),
        ("cycle energy less load", "fJ", lambda f: {"": f.cycle},     1e15),
        ("leakage",     "nW",  lambda f: {} if f.held else {"mean": f.mean_leakage()}, 1e9),
        ("leakage",     "nW",  lambda f: f.held,                      1e9),
        ("least pulse", "ps",  lambda f: f.least_pulse,               1e12))


def table(found):
    ours, kit = found["ours"], found["kit"]
    lines = [f"{'figure':<32}{ours.cell:>14}{kit.cell:>14}{'ratio':>8}"]
    for title, unit, pick, scale in ROWS:
        mine, theirs = pick(ours), pick(kit)
        for label in mine:
            name = f"{title} {label}".strip() + f" ({unit})"
            ratio = f"{mine[label] / theirs[label]:.2f}" if theirs[label] else "-"
            lines.append(f"{name:<32}{mine[label] * scale:>14.3f}{theirs[label] * scale:>14.3f}{ratio:>8}")
    return "\n".join(lines)


def input_ratios(found):
    """{label: ours / kit} of the input capacitance of every measured step."""
    ours, kit = found["ours"], found["kit"]
    if set(ours.capacitance) != set(kit.capacitance) or not ours.capacitance:
        raise CompareError(f"{ours.cell} and {kit.cell} have no common input capacitance to compare")
    return {label: ours.capacitance[label] / kit.capacitance[label] for label in ours.capacitance}


def check_input_ratio(found, most):
    """The largest input capacitance ratio, which must not exceed `most`."""
    ratios = input_ratios(found)
    label = max(ratios, key=ratios.get)
    if ratios[label] > most:
        raise CompareError(f"{found['ours'].cell}: input capacitance {label} is {ratios[label]:.4f} times "
                           f"that of {found['kit'].cell}, above {most:g}")
    return label, ratios[label]


def layout_sources(patterns):
    """The files matched by each glob; a glob that matches nothing fails."""
    found = []
    for pattern in patterns:
        matched = sorted(glob.glob(pattern))
        if not matched:
            raise CompareError(f"no layout source matches {pattern}")
        found += [Path(path) for path in matched]
    return found


def check_fresh(cell, gds, sources):
    """Refuse a layout older than any of its sources, since extraction would read a stale GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise CompareError(f"{gds} is missing; run make gds")
    for source in map(Path, sources):
        if not source.is_file():
            raise CompareError(f"{source} is missing")
        if gds.stat().st_mtime < source.stat().st_mtime:
            raise CompareError(f"{gds} is older than {source}; run make gds")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")


def extract(config, cells):
    result = subprocess.run(["signoff", "extract", str(config), *cells], capture_output=True, text=True)
    if result.returncode != 0:
        raise CompareError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-400:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="each cell beside its kit counterpart")
    parser.add_argument("cells", nargs="*", help=f"cells of ours, by default {' '.join(PAIRS)}")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default="signoff/core.limits.toml")
    parser.add_argument("--settings", default="tech/characterise.toml")
    parser.add_argument("--slew-ps", type=float, default=80.0)
    parser.add_argument("--load-ff", type=float, default=10.0)
    parser.add_argument("--config", default="signoff/ucslice.toml", help="sign-off configuration to extract with")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--no-extract", action="store_true", help="use the netlists as they are")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--cells-dir", default="cells", help="layout scripts and schematics")
    parser.add_argument("--layout-source", action="append",
                        help="further files every layout is built from, as globs; by default "
                             f"{' '.join(LAYOUT_SOURCES)}, as in the Makefile")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/kit_compare")
    parser.add_argument("--pulse-widest-ps", type=float, default=400.0)
    parser.add_argument("--pulse-steps", type=int, default=10)
    parser.add_argument("--most-input-ratio", type=float,
                        help="fail where an input capacitance exceeds this multiple of the kit cell's")
    args = parser.parse_args(argv)
    failures = []
    try:
        cells = args.cells or list(PAIRS)
        unknown = [cell for cell in cells if cell not in PAIRS]
        if unknown:
            raise CompareError(f"no kit counterpart is set for {' '.join(unknown)}")
        if args.most_input_ratio is not None and not args.most_input_ratio > 0:
            raise CompareError(f"--most-input-ratio {args.most_input_ratio:g} is not above 0")
        corner = ch.corner(args.limits, args.corner)
        bench = Bench(corner, args.slew_ps * 1e-12, args.load_ff * 1e-15, ch.settings(args.settings))
        shared = layout_sources(args.layout_source or LAYOUT_SOURCES)
        for cell in cells:
            check_fresh(cell, args.gds.format(cell=cell),
                        [Path(args.cells_dir) / f"{cell}.py", Path(args.cells_dir) / f"{cell}.cdl", *shared])
        if not args.no_extract:
            extract(args.config, [side.cell for cell in cells for side in PAIRS[cell]])
        print(f"kit comparison at corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
              f"input slew {args.slew_ps:g} ps (20 to 80 %), load {args.load_ff:g} fF, commit {commit()}")
        for cell in cells:
            pair = PAIRS[cell]
            netlists = {name: args.netlist.format(cell=side.cell) for name, side in zip(SIDES, pair)}
            areas = {"ours": lef_area(Path(args.lef) / f"{cell}.lef", cell),
                     "kit": lef_area(kit_lef(), pair[1].cell)}
            folder = Path(args.out) / corner.name / cell
            found = run(bench, pair, netlists, areas, folder)
            if cell in PULSES:
                widest = args.pulse_widest_ps * 1e-12
                least = least_pulse(bench, PULSES[cell], netlists, folder / "pulse", widest, args.pulse_steps)
                for name in SIDES:
                    found[name].least_pulse["set"] = least[name]
            print()
            print(table(found))
            if cell in PULSES:
                print(f"least pulse: narrowest set pulse found in {args.pulse_steps} bisection steps "
                      f"from 0 to {args.pulse_widest_ps:g} ps, to within "
                      f"{args.pulse_widest_ps / 2 ** args.pulse_steps:.2f} ps")
            if args.most_input_ratio is not None:
                try:
                    label, ratio = check_input_ratio(found, args.most_input_ratio)
                    print(f"input capacitance: largest ratio {ratio:.4f} ({label}), at most {args.most_input_ratio:g}")
                except CompareError as error:
                    failures.append(str(error))
    except (CompareError, ch.CharacteriseError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"kit_compare: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
