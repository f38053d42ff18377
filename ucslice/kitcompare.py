# ==============================================================================
# kitcompare.py : each cell beside its kit counterpart, both extracted
# ==============================================================================

import argparse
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
SIDES   = ("ours", "kit")
PREFIX  = {"ours": "o", "kit": "k"}
LEAK_NS = 0.3       # end of each slot over which the supply current is averaged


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


PAIRS = {
    "ucINV_X1": (buffer_side("ucINV_X1", "A", "Y", True), buffer_side("sg13g2_inv_1", "A", "Y", True)),
    "ucBUF_X2": (buffer_side("ucBUF_X2", "A", "X", False), buffer_side("sg13g2_buf_2", "A", "X", False)),
}


def check_plan(ours, kit):
    """Both sides measure the same steps by label, at least one."""
    labels = [[step.label for step in side.steps if step.label] for side in (ours, kit)]
    if not labels[0]:
        raise CompareError(f"{ours.cell} has no measured step")
    if labels[0] != labels[1]:
        raise CompareError(f"{ours.cell} measures {' '.join(labels[0])} but {kit.cell} measures "
                           f"{' '.join(labels[1])}")
    for side in (ours, kit):
        for step in side.steps:
            if step.pin not in side.start:
                raise CompareError(f"{side.cell}: step on {step.pin}, which has no start level")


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


def side_lines(bench, name, side, netlist_ports):
    vdd = bench.corner.vdd
    nodes = {pin: node(name, pin) for pin in netlist_ports}
    nodes["VSS"] = "0"
    lines = [f"x{PREFIX[name]} {' '.join(nodes[port] for port in netlist_ports)} {side.cell}",
             f"v{PREFIX[name]}dd {nodes['VDD']} 0 {vdd:g}",
             f"c{PREFIX[name]}load {nodes[side.output]} 0 {bench.load:.6e}"]
    for pin, level in side.start.items():
        points = [f"0 {level * vdd:g}"]
        for index, step in enumerate(side.steps):
            if step.pin != pin:
                continue
            points += [f"{bench.edge(index):.6e} {level * vdd:g}",
                       f"{bench.edge(index) + bench.ramp:.6e} {step.level * vdd:g}"]
            level = step.level
        lines.append(f"v{PREFIX[name]}{pin.lower()} {nodes[pin]} 0 pwl({' '.join(points)})")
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
        if step.label:
            if level == step.output:
                raise CompareError(f"{side.cell}: step {step.label} does not switch {side.output}")
            start = bench.edge(index)
            sense = "rise" if step.level else "fall"
            turn = "rise" if step.output else "fall"
            pin = node(name, step.pin)
            tag = f"{p}{index}"
            lines += [
                f"meas tran km_d{tag} trig v({pin}) val={middle:.6g} td={start:.6e} {sense}=1 "
                f"targ v({out}) val={middle:.6g} td={start:.6e} {turn}=1",
                f"meas tran km_lo{tag} when v({out})={lower:.6g} td={start:.6e} {turn}=1",
                f"meas tran km_hi{tag} when v({out})={upper:.6g} td={start:.6e} {turn}=1",
                f"meas tran km_qin{tag} integ i(v{p}{step.pin.lower()}) from={start:.6e} to={end:.6e}",
            ]
            names += [f"km_{kind}{tag}" for kind in ("d", "lo", "hi", "qin")]
        level = step.output
    return lines, names


def initial_output(side):
    """The output level before the first step: that after the last, since a plan is a cycle."""
    return side.steps[-1].output


def deck(bench, pair, netlists, ports):
    corner = bench.corner
    lines = [f"* kit comparison {pair[0].cell} beside {pair[1].cell}, corner {corner.name}",
             *ch.model_lines(corner, bench.options),
             *(f'.include "{path}"' for path in dict.fromkeys(Path(netlists[name]).resolve() for name in SIDES)),
             f".temp {corner.temp:g}",
             f".option {bench.options['simulation']['options']}"]
    names = []
    for name, side in zip(SIDES, pair):
        lines += side_lines(bench, name, side, ports[name])
    lines.append(".ic " + " ".join(f"v({node(name, side.output)})={initial_output(side) * corner.vdd:g}"
                                   for name, side in zip(SIDES, pair)))
    steps = max(len(side.steps) for side in pair)
    simulation = bench.options["simulation"]
    output = simulation["edge_floor_ps"] * 1e-12 + simulation["edge_ohms"] * bench.load
    step = max(simulation["least_step_ps"] * 1e-12, min(bench.ramp, output) / simulation["steps_per_edge"])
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
    leakage: dict = field(default_factory=dict)   # state: W
    cycle: float = 0.0                            # J over every step, less leakage and the load's C V2

    def mean_leakage(self):
        return sum(self.leakage.values()) / len(self.leakage)


def state_name(side, levels):
    return " ".join(f"{pin}={levels[pin]}" for pin in sorted(levels))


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
        found.leakage[state_name(side, levels)] = -values[f"km_{p}i{index}"] * vdd
    rises = 0
    for index, step in enumerate(side.steps):
        tag = f"{p}{index}"
        before = side.steps[index - 1].output
        rises += step.output > before
        leak = -(values[f"km_{p}i{index}"] + values[f"km_{p}i{(index - 1) % len(side.steps)}"]) / 2 * vdd
        energy = -values[f"km_qdd{tag}"] * vdd - leak * (bench.end(index) - bench.edge(index))
        found.cycle += energy
        if not step.label:
            continue
        charge = -values[f"km_qin{tag}"] if step.level else values[f"km_qin{tag}"]
        if charge <= 0:
            raise CompareError(f"{side.cell}: step {step.label} drew {charge:.4g} C from its input "
                               f"source, against the edge")
        found.capacitance[step.label] = charge / vdd
        found.delay[step.label] = values[f"km_d{tag}"]
        found.slew[step.label] = values[f"km_hi{tag}"] - values[f"km_lo{tag}"] if step.output \
            else values[f"km_lo{tag}"] - values[f"km_hi{tag}"]
        found.energy[step.label] = energy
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
    return {name: figures(bench, name, side, areas[name], values)
            for name, side in zip(SIDES, pair)}


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

ROWS = (("area",        "um2", lambda f: {"": f.area},                1),
        ("delay",       "ps",  lambda f: f.delay,                     1e12),
        ("output slew", "ps",  lambda f: f.slew,                      1e12),
        ("input cap",   "fF",  lambda f: f.capacitance,               1e15),
        ("energy",      "fJ",  lambda f: f.energy,                    1e15),
        ("cycle energy less load", "fJ", lambda f: {"": f.cycle},     1e15),
        ("leakage",     "nW",  lambda f: {"mean": f.mean_leakage()},  1e9))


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
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/kit_compare")
    args = parser.parse_args(argv)
    try:
        cells = args.cells or list(PAIRS)
        unknown = [cell for cell in cells if cell not in PAIRS]
        if unknown:
            raise CompareError(f"no kit counterpart is set for {' '.join(unknown)}")
        corner = ch.corner(args.limits, args.corner)
        bench = Bench(corner, args.slew_ps * 1e-12, args.load_ff * 1e-15, ch.settings(args.settings))
        if not args.no_extract:
            extract(args.config, [side.cell for cell in cells for side in PAIRS[cell]])
        print(f"kit comparison at corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
              f"input slew {args.slew_ps:g} ps (20 to 80 %), load {args.load_ff:g} fF, commit {commit()}")
        for cell in cells:
            pair = PAIRS[cell]
            netlists = {name: args.netlist.format(cell=side.cell) for name, side in zip(SIDES, pair)}
            areas = {"ours": lef_area(Path(args.lef) / f"{cell}.lef", cell),
                     "kit": lef_area(kit_lef(), pair[1].cell)}
            found = run(bench, pair, netlists, areas, Path(args.out) / corner.name / cell)
            print()
            print(table(found))
    except (CompareError, ch.CharacteriseError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
