#!/usr/bin/env python3
# ==============================================================================
# emc8_sweep.py : sizing studies of the m = 8 EMC gates
# ==============================================================================

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucslice import cdl, characterise, contest, kit, liberty, rules

ROOT   = Path(__file__).resolve().parent.parent
OUTPUT = "Z"
KINDS  = ("set", "reset")
LOST   = "lost"

SUPPLY = {"tt": 1.20, "ss": 1.08, "sf": 1.08, "fs": 1.08, "ff": 1.32}

# corners of the committed sizes, each at 0 and 5 sigma
CHOSEN   = (("tt", -40), ("ss", -40), ("sf", -40), ("fs", -40), ("ss", 125), ("ff", 125))
SIGMAS   = (0, 5)
CONTESTS = (("ss", -40), ("sf", -40), ("fs", -40), ("ss", 125), ("ff", 125))

# The write rule, stated in doc/emc8sa_sizing.rst before its sweeps were run.
RULE_SIGMA = 5
RULE_NS    = 1.0

NUMBER = contest.NUMBER
FIGURE = re.compile(rf"^(set|reset)_ns = ({NUMBER})$")
DEFEAT = re.compile(r"^contest: \S+ (set|reset) contest lost: ")
WIDTH  = re.compile(r"\bw=[0-9.]+u")
LENGTH = re.compile(r"\bl=[0-9.]+u")


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# per-cell tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    name: str
    device: str
    kind: str              # the contest that the device decides
    widths: tuple          # um
    corners: tuple         # (corner, temperature in C)
    sigmas: tuple = (0,)
    fixed: tuple = ()      # (device, width in um) drawn for the whole sweep
    role: str = ""         # "fault": a width must lose; "write": the write rule picks the width
    hold: bool = False     # every width also runs the mixed states at the hold corners


@dataclass(frozen=True)
class Point:
    mrn: tuple     # (w, l) um
    mrp: tuple

    @property
    def name(self):
        size = lambda pair: f"{pair[0]:.2f}x{pair[1]:.2f}".replace(".", "p")
        return f"mrn_{size(self.mrn)}_mrp_{size(self.mrp)}"


@dataclass(frozen=True)
class Design:
    cell: str
    sweeps: tuple
    ceiling_ua: float      # greatest mixed current at ff, 1.32 V, -40 C
    mrn_sizes: tuple
    mrp_sizes: tuple
    extracted: tuple = ()  # resistor points drawn and extracted
    hold_chosen: bool = False
    timed_by: str = "liberty"   # how a drawn point is timed: "liberty" (characterised) or "decks"


MRN_SIZES = ((0.15, 1.00), (0.15, 0.70), (0.15, 0.50), (0.15, 0.35), (0.15, 0.25), (0.15, 0.18),
             (0.15, 0.13))
MRP_SIZES = ((0.15, 0.50), (0.15, 0.35), (0.15, 0.25), (0.15, 0.18), (0.15, 0.13), (0.22, 0.13),
             (0.30, 0.13))

EMC8_CC = Design(
    cell="ucEMC8_CC",
    sweeps=(
        Sweep("write",       "MWN", "reset", (0.74, 0.60, 0.50, 0.40, 0.30, 0.25, 0.22, 0.20, 0.15),
              (("ss", -40),), role="fault"),
        Sweep("write_sf",    "MWN", "reset", (0.74, 0.60, 0.50, 0.45, 0.40, 0.35, 0.30, 0.25), (("sf", -40),)),
        Sweep("feedback",    "MNF", "set",   (0.74, 0.60, 0.55, 0.50, 0.45, 0.40, 0.30), (("fs", -40),)),
        Sweep("feedback_fs", "MNF", "set",   (0.45, 0.40, 0.35, 0.32, 0.30, 0.25, 0.20), (("fs", -40),), (5,)),
        Sweep("feedback_ss", "MNF", "set",   (0.45, 0.40, 0.35, 0.32, 0.30, 0.25, 0.20), (("ss", -40),), (5,)),
    ),
    ceiling_ua=80.0,
    mrn_sizes=MRN_SIZES,
    mrp_sizes=MRP_SIZES,
    # the chosen point, one step longer on each resistor, and the next shorter MRN
    extracted=(Point((0.15, 1.00), (0.15, 0.25)), Point((0.15, 0.70), (0.15, 0.35)),
               Point((0.15, 0.70), (0.15, 0.25)), Point((0.15, 0.50), (0.15, 0.25))),
)

SA_KEEPERS = (0.15, 0.20, 0.30, 0.40, 0.50)
SA_WRITES  = (0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.60, 0.74)

EMC8_SA = Design(
    cell="ucEMC8_SA",
    sweeps=(
        Sweep("set_mwp", "MWP", "set", (0.15, 0.20, 0.25, 0.30, 0.40, 0.50), CONTESTS, SIGMAS,
              role="write", hold=True),
        *(Sweep(f"reset_mpf_{width:.2f}".replace(".", "p"), "MWN", "reset", SA_WRITES, CONTESTS, SIGMAS,
                fixed=(("MPF", width),), role="write", hold=True) for width in SA_KEEPERS),
        Sweep("race_mnf", "MNF", "set", SA_KEEPERS + (0.74,), CONTESTS, SIGMAS, hold=True),
        Sweep("race_mns", "MNS", "set", SA_KEEPERS + (0.74,), CONTESTS, SIGMAS, hold=True),
    ),
    ceiling_ua=80.0,
    mrn_sizes=MRN_SIZES,
    mrp_sizes=MRP_SIZES,
    # the chosen point, the shorter MRP steps and the next shorter MRN
    extracted=tuple(Point(mrn, mrp) for mrn in ((0.15, 0.70), (0.15, 0.50))
                    for mrp in ((0.15, 0.50), (0.15, 0.35), (0.15, 0.25))),
    hold_chosen=True,
    timed_by="decks",
)

DESIGNS = {design.cell: design for design in (EMC8_CC, EMC8_SA)}


def least_width():
    """The kit's least active width in um, the narrowest step a sweep can take."""
    try:
        return rules.load().rule("Act.a")
    except rules.RuleError as error:
        raise SweepError(str(error)) from None


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    sweep: str
    device: str
    width: float
    corner: str
    temp: float
    sigma: float = 0
    fixed: tuple = ()

    @property
    def name(self):
        temp = f"{self.temp:g}".replace("-", "m")
        size = f"_{self.device}_{self.width:.2f}".replace(".", "p") if self.device else ""
        return f"{self.sweep}{size}_{self.corner}_{temp}_s{self.sigma:g}"

    @property
    def sizes(self):
        return self.fixed + (((self.device, self.width),) if self.device else ())


@dataclass(frozen=True)
class Hold:
    sweep: str
    device: str
    width: float
    fixed: tuple = ()

    @property
    def name(self):
        size = f"_{self.device}_{self.width:.2f}".replace(".", "p") if self.device else ""
        return f"hold_{self.sweep}{size}"

    @property
    def sizes(self):
        return self.fixed + (((self.device, self.width),) if self.device else ())


def runs(design):
    found = []
    for sweep in design.sweeps:
        found += [Run(sweep.name, sweep.device, width, corner, temp, sigma, sweep.fixed)
                  for sigma in sweep.sigmas for corner, temp in sweep.corners for width in sweep.widths]
    found += [Run("chosen", None, None, corner, temp, sigma) for sigma in SIGMAS for corner, temp in CHOSEN]
    return found


def holds(design):
    found = [Hold(sweep.name, sweep.device, width, sweep.fixed)
             for sweep in design.sweeps if sweep.hold for width in sweep.widths]
    return found + ([Hold("chosen", None, None)] if design.hold_chosen else [])


def resize(text, device, width, length=None):
    """The CDL text with `device` drawn `width` um wide and, if given, `length` um long."""
    lines, changed = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            for pattern, key, size in ((WIDTH, "w", width), (LENGTH, "l", length)):
                if size is None:
                    continue
                line, count = pattern.subn(f"{key}={size:.2f}u", line)
                if count != 1:
                    raise SweepError(f"{device} has {count} {('widths', 'lengths')[key == 'l']} on its line")
            changed += 1
        lines.append(line)
    if changed != 1:
        raise SweepError(f"{device} is on {changed} lines of the CDL, not one")
    return "\n".join(lines) + "\n"


def resized(text, sizes):
    for device, width in sizes:
        text = resize(text, device, width)
    return text


def outcome(status, stdout, stderr, where):
    """The time in ns of each contest, or LOST; anything else is a failed run."""
    if status != 0:
        last = stderr.strip().splitlines()[-1:] or ["no message"]
        raise SweepError(f"{where}: contest exited with {status}: {last[0]}")
    found = {}
    for text, pattern in ((stdout, FIGURE), (stderr, DEFEAT)):
        for line in text.splitlines():
            if not line.strip():
                continue
            match = pattern.match(line.strip())
            if not match:
                raise SweepError(f"{where}: unexpected line {line.strip()!r}")
            kind = match.group(1)
            if kind in found:
                raise SweepError(f"{where}: the {kind} contest is reported twice")
            if pattern is DEFEAT:
                found[kind] = LOST
                continue
            value = float(match.group(2))
            if not math.isfinite(value) or value <= 0:
                raise SweepError(f"{where}: {kind} time {value} is not a positive time")
            found[kind] = value
    missing = [kind for kind in KINDS if kind not in found]
    if missing:
        raise SweepError(f"{where}: no result for the {' and '.join(missing)} contest")
    return found


def execute(design, run, source, out):
    """Runs the contest bench on a resized copy of the CDL in the run's own folder."""
    folder = out / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    copy = folder / f"{design.cell}.cdl"
    copy.write_text(resized(source.read_text(), run.sizes))
    command = [sys.executable, "-m", "ucslice.contest", "--cell", design.cell, "--schematic", str(copy),
               "--output", OUTPUT, "--sigma", f"{run.sigma:g}", "--models", f"mos_{run.corner}",
               "--vdd", f"{SUPPLY[run.corner]:.2f}", "--temp", f"{run.temp:g}",
               "--netlist", str(copy), "--dir", str(folder)]
    path = os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"PYTHONPATH": path})
    (folder / "contest.txt").write_text(result.stdout + result.stderr)
    return outcome(result.returncode, result.stdout, result.stderr, run.name)


def execute_hold(design, hold, source, out):
    """{(corner, temp): greatest move of Z as a share of the supply} over the mixed states."""
    folder = out / hold.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    copy = folder / f"{design.cell}.cdl"
    copy.write_text(resized(source.read_text(), hold.sizes))
    try:
        netlist = contest.convert(copy, design.cell, folder / f"{design.cell}.spice")
    except contest.ContestError as error:
        raise SweepError(f"{hold.name}: {error}") from None
    moves = {}
    for corner, temp in HOLD_CORNERS:
        name = f"mixed_{corner_name(corner, temp)}"
        values = simulate(folder, name, mixed_deck(design.cell, netlist, corner, temp))
        _, _, moves[corner, temp] = mixed_figures(values, SUPPLY[corner], folder / f"{name}.log")
    return moves


def pool(items, work, workers):
    """work(item) for every item in a pool; the first failure stops the rest and is raised."""
    # A worker sets the stop itself, so that no queued run starts after a failure.
    results, stopped = {}, threading.Event()

    def guarded(item):
        if stopped.is_set():
            return None
        try:
            return work(item)
        except BaseException:
            stopped.set()
            raise

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(guarded, item): item for item in items}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except BaseException:
                for other in futures:
                    other.cancel()
                raise
    return results


def sweep(design, chosen, source, out, workers):
    def work(item):
        if isinstance(item, Hold):
            return execute_hold(design, item, source, out)
        return execute(design, item, source, out)
    return pool(chosen, work, workers)


# ------------------------------------------------------------------------------
# selection
# ------------------------------------------------------------------------------

def split(rows, kind):
    """Lost and won widths of `kind` over rows of (width, results)."""
    lost = [width for width, found in rows if found[kind] == LOST]
    won = [width for width, found in rows if found[kind] != LOST]
    return lost, won


def widest_lost(rows, kind):
    lost, _ = split(rows, kind)
    return max(lost, default=None)


def bounds(rows, kind):
    """Widest and narrowest lost and won widths; raises if lost and won widths interleave."""
    lost, won = split(rows, kind)
    if lost and won and not (max(lost) < min(won) or min(lost) > max(won)):
        raise SweepError(f"the {kind} contest is lost at {' '.join(f'{w:.2f}' for w in sorted(lost))} um "
                         f"and won at {' '.join(f'{w:.2f}' for w in sorted(won))} um, which interleave")
    return (max(lost, default=None), min(lost, default=None),
            max(won, default=None), min(won, default=None))


def write_rule(table, kind, corners, least):
    """(width, None) of the write rule over {width: {(corner, temp, sigma): results}}, or (None, reason).

    The width is the least that wins `kind` at RULE_SIGMA at every corner in
    under RULE_NS while the next narrower step of the sweep wins at every
    corner too. The narrowest step is taken alone only at the kit's least width.
    """
    if not table:
        raise SweepError("the sweep has no widths")
    columns = [(corner, temp, RULE_SIGMA) for corner, temp in corners]
    widths = sorted(table)

    times = {}
    for size in widths:
        missing = [f"{corner} {temp:g} C" for corner, temp, _ in columns if (corner, temp, RULE_SIGMA) not in table[size]]
        if missing:
            raise SweepError(f"{size:.2f} um has no {RULE_SIGMA:g} sigma run at {', '.join(missing)}")
        times[size] = [table[size][column][kind] for column in columns]

    def wins(size):
        return all(value != LOST for value in times[size])

    for at, width in enumerate(widths):
        if not all(value != LOST and value < RULE_NS for value in times[width]):
            continue
        if at == 0:
            if math.isclose(width, least, abs_tol=1e-9):
                return width, None
            return None, (f"the narrowest step, {width:.2f} um, already wins in under {RULE_NS:g} ns, "
                          f"so the sweep must start narrower")
        if wins(widths[at - 1]):
            return width, None
    return None, (f"no width wins in under {RULE_NS:g} ns at {RULE_SIGMA:g} sigma at every corner "
                  f"with the next narrower step winning")


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def figure(value):
    return value if value == LOST else f"{value:.3f}"


def width(value):
    return "none" if value is None else f"{value:.2f} um"


def column_name(corner, temp, sigma):
    return f"{corner}{temp:g}/{sigma:g}"


def width_table(title, device, rows):
    lines = [title, f"  {device + ' (um)':<10} {'set (ns)':>10} {'reset (ns)':>11}"]
    for size, found in sorted(rows, reverse=True):
        lines.append(f"  {size:<10.2f} {figure(found['set']):>10} {figure(found['reset']):>11}")
    return lines


def wide_table(title, device, table, columns, kind, moves):
    """One row a width, one column a corner and sigma, with the greatest hold move if it was run."""
    head = "".join(f" {column_name(*column):>10}" for column in columns)
    lines = [title, f"  {device + ' (um)':<10}{head}" + (f" {'hold (%)':>9}" if moves else "")]
    for size in sorted(table, reverse=True):
        cells = "".join(f" {figure(table[size][column][kind]) if column in table[size] else '-':>10}"
                        for column in columns)
        hold = ""
        if moves:
            found = moves.get(size)
            hold = f" {max(found.values()) * 100:>9.1f}" if found else f" {'-':>9}"
        lines.append(f"  {size:<10.2f}{cells}{hold}")
    return lines


def corner_table(results):
    lines = ["committed sizes",
             f"  {'corner':<7} {'vdd (V)':>8} {'temp (C)':>9} {'sigma':>6} {'set (ns)':>10} {'reset (ns)':>11}"]
    for sigma in SIGMAS:
        for corner, temp in CHOSEN:
            found = results[corner, temp, sigma]
            lines.append(f"  {corner:<7} {SUPPLY[corner]:>8.2f} {temp:>9g} {sigma:>6g} {figure(found['set']):>10} "
                         f"{figure(found['reset']):>11}")
    return lines


def hold_table(title, moves):
    lines = [title, f"  {'corner':<7} {'vdd (V)':>8} {'temp (C)':>9} {'move (%)':>9}"]
    for corner, temp in HOLD_CORNERS:
        lines.append(f"  {corner:<7} {SUPPLY[corner]:>8.2f} {temp:>9g} {moves[corner, temp] * 100:>9.1f}")
    return lines


def sweep_title(sweep):
    fixed = "".join(f" with {device} at {size:.2f} um" for device, size in sweep.fixed)
    return f"{sweep.name}: {sweep.device}{fixed}"


def report(design, results, held=None):
    """The tables and their findings; returns (lines, problems)."""
    lines, problems, held = [], [], held or {}
    for sweep in design.sweeps:
        table = {}
        for run, found in results.items():
            if run.sweep == sweep.name:
                table.setdefault(run.width, {})[run.corner, run.temp, run.sigma] = found
        if not table:
            continue
        columns = [(corner, temp, sigma) for sigma in sweep.sigmas for corner, temp in sweep.corners]
        moves = {hold.width: found for hold, found in held.items() if hold.sweep == sweep.name}
        if len(columns) == 1:
            corner, temp, sigma = columns[0]
            lines += width_table(f"{sweep_title(sweep)} at {corner}, {SUPPLY[corner]:.2f} V, {temp:g} C, "
                                 f"{sigma:g} sigma", sweep.device,
                                 [(size, found[columns[0]]) for size, found in table.items()])
        else:
            for kind in (sweep.kind, *(other for other in KINDS if other != sweep.kind)):
                lines += wide_table(f"{sweep_title(sweep)}, {kind} (ns) by corner, temperature (C) and sigma",
                                    sweep.device, table, columns, kind, moves)
        for column in columns:
            rows = [(size, found[column]) for size, found in table.items() if column in found]
            try:
                widest, narrowest, widest_won, narrowest_won = bounds(rows, sweep.kind)
            except SweepError as error:
                problems.append(f"{sweep.name} at {column_name(*column)}: {error}")
                continue
            if len(columns) == 1:
                lines += [f"  widest {sweep.device} that loses the {sweep.kind}:    {width(widest)}",
                          f"  narrowest {sweep.device} that loses the {sweep.kind}: {width(narrowest)}",
                          f"  widest {sweep.device} that wins the {sweep.kind}:     {width(widest_won)}",
                          f"  narrowest {sweep.device} that wins the {sweep.kind}:  {width(narrowest_won)}"]
            elif widest is not None:
                lines.append(f"  {column_name(*column)}: the {sweep.kind} is lost from {width(narrowest)} "
                             f"to {width(widest)}")
            if sweep.role == "fault" and widest is None:
                problems.append(f"{sweep.name}: no {sweep.device} width loses the {sweep.kind} contest")
        if sweep.role == "write":
            chosen, reason = write_rule(table, sweep.kind, sweep.corners, least_width())
            lines.append(f"  write rule: {sweep.device} {width(chosen)}" + (f" ({reason})" if reason else ""))
        lines.append("")

    chosen = {(run.corner, run.temp, run.sigma): found for run, found in results.items() if run.sweep == "chosen"}
    lines += corner_table(chosen)
    for (corner, temp, sigma), found in chosen.items():
        problems += [f"committed sizes lose the {kind} contest at {corner} and {temp:g} C at {sigma:g} sigma"
                     for kind in KINDS if found[kind] == LOST]
    committed = [found for hold, found in held.items() if hold.sweep == "chosen"]
    for moves in committed:
        lines += [""] + hold_table("committed sizes, greatest move of Z in the mixed states", moves)
        problems += [f"committed sizes move Z by {move * 100:.1f} % at {corner} {temp:g} C, over {HOLD_PCT:g} %"
                     for (corner, temp), move in moves.items() if move * 100 > HOLD_PCT]
    return lines, problems


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True)
    except FileNotFoundError:
        return "unknown (git is not installed)"
    return result.stdout.strip() if result.returncode == 0 else "unknown (not a git checkout)"


# ------------------------------------------------------------------------------
# resistor study
# ------------------------------------------------------------------------------

# Each point is run on the schematic with both active resistors resized. The
# ceiling and the hold bound are stated, with their reasons, in each cell's
# sizing document before any point was run.
HOLD_PCT     = 10.0       # greatest move of Z with inputs mixed, share of supply
LOAD_FF      = 5.0
SLEW_NS      = 0.08       # 20 to 80 %, the Liberty's second slew index
SPREAD_NS    = 0.5        # first to last input of a wave in the cycle run
OPTIONS      = "reltol=1e-4 abstol=1e-13 vntol=1e-7"

DELAY_CORNERS   = (("tt", 27), ("ss", 125))
CURRENT_CORNERS = (("tt", 27), ("ss", 125), ("ff", -40))
HOLD_CORNERS    = (("sf", -40), ("fs", -40), ("tt", 150), ("ss", 150))
CEILING_CORNER  = ("ff", -40)
GOAL_CORNER     = ("tt", 27)

HIGH    = (1, 4, 7)       # inputs at 1 while mixed, I1 upwards
MIXED_NS = (1.0, 21.0)    # inputs move at the first time; the run ends at the second
PHASES  = {"set": (1.0, 3.0), "reset": (7.0, 9.0)}   # first inputs, last input (ns)
STOP_NS = 13.0
SETTLED = 0.1          # share of the supply that counts as at a rail


def points(design):
    return [Point(mrn, mrp) for mrn in design.mrn_sizes for mrp in design.mrp_sizes]


def corner_name(corner, temp):
    return f"{corner}_{temp:g}".replace("-", "m")


def ramp_ns():
    """A straight ramp whose 20 to 80 % time is SLEW_NS."""
    return SLEW_NS / 0.6


def pwl(node, edges, vdd):
    """A source from 0 or vdd through (time ns, level) edges, each a ramp."""
    level = edges[0][1] if edges and edges[0][0] is None else 0
    words = [f"0 {level * vdd:g}"]
    for time, new in edges:
        if time is None:
            continue
        words += [f"{time:.4f}n {level * vdd:g}", f"{time + ramp_ns():.4f}n {new * vdd:g}"]
        level = new
    return f"v{node} {node} 0 pwl({' '.join(words)})"


def header(cell, netlists, corner, temp, title):
    netlists = [netlists] if isinstance(netlists, (str, Path)) else netlists
    return [f"* {cell} {title}, {corner} {temp:g} C", f'.lib "{kit.models()}" mos_{corner}',
            *(f'.include "{netlist}"' for netlist in netlists), f".temp {temp:g}",
            f".option {OPTIONS}", "vvss vss 0 0"]


def mixed_deck(cell, netlist, corner, temp):
    """Both stored states with 1, 4 and 7 inputs at 1, each with its own supply."""
    vdd = SUPPLY[corner]
    lines = header(cell, netlist, corner, temp, "mixed inputs")
    start, stop = MIXED_NS
    measures, ics = [], []
    for stored in (0, 1):
        for high in HIGH:
            tag = f"s{stored}h{high}"
            lines.append(f"vdd{tag} vdd{tag} 0 {vdd:g}")
            for at in range(1, 9):
                new = 1 if at <= high else 0
                edges = [(None, stored)] + ([(start, new)] if new != stored else [])
                lines.append(pwl(f"{tag}i{at}", edges, vdd))
            inputs = " ".join(f"{tag}i{at}" for at in range(1, 9))
            lines += [f"x{tag} {inputs} {tag}z {tag}zn vdd{tag} vss {cell}", f"c{tag} {tag}z 0 {LOAD_FF:g}f"]
            ics += [f"v({tag}z)={stored * vdd:g}", f"v({tag}zn)={(1 - stored) * vdd:g}"]
            extreme = ("max", "min")[stored]
            measures += [f"meas tran ucm_{tag}_z {extreme} v({tag}z) from={start}n to={stop}n",
                         f"meas tran ucm_{tag}_i avg i(vdd{tag}) from={stop - 1}n to={stop}n"]
    lines.append(".ic " + " ".join(ics))
    lines += [".control", f"tran 10p {stop}n", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timing_deck(cell, netlist, corner, temp, spread_ns=SPREAD_NS, load_ff=LOAD_FF):
    """Set and reset from the last input at 5 fF, and the charge of one NCL cycle."""
    vdd = SUPPLY[corner]
    lines = header(cell, netlist, corner, temp, "delay and cycle charge")
    lines += [f"vdd{tag} vdd{tag} 0 {vdd:g}" for tag in ("d", "c")]
    (set_first, set_last), (reset_first, reset_last) = PHASES["set"], PHASES["reset"]
    for at in range(1, 9):
        first, second = (set_last, reset_last) if at == 8 else (set_first, reset_first)
        lines.append(pwl(f"di{at}", [(first, 1), (second, 0)], vdd))
        offset = (at - 1) * spread_ns / 7
        lines.append(pwl(f"ci{at}", [(set_first + offset, 1), (reset_first + offset, 0)], vdd))
    for tag in ("d", "c"):
        inputs = " ".join(f"{tag}i{at}" for at in range(1, 9))
        lines += [f"x{tag} {inputs} {tag}z {tag}zn vdd{tag} vss {cell}", f"c{tag} {tag}z 0 {load_ff:g}f"]
    lines.append(".ic " + " ".join(f"v({tag}z)=0 v({tag}zn)={vdd:g}" for tag in ("d", "c")))
    middle = f"{vdd / 2:.6g}"
    lines += [".control", f"tran 5p {STOP_NS}n",
              f"meas tran ucm_set trig v(di8) val={middle} rise=1 targ v(dz) val={middle} rise=1",
              f"meas tran ucm_reset trig v(di8) val={middle} fall=1 targ v(dz) val={middle} fall=1",
              f"meas tran ucm_charge integ i(vddc) from=0.5n to={STOP_NS}n"]
    for tag in ("d", "c"):
        lines += [f"meas tran ucm_{tag}_high find v({tag}z) at={reset_first - 0.1:.4f}n",
                  f"meas tran ucm_{tag}_low find v({tag}z) at={STOP_NS}n"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck, allowed=()):
    """Runs a deck; returns its ucm_ values. Measures in `allowed` may fail."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        environment = os.environ | kit.start_up(folder)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except kit.KitError as error:
        raise SweepError(str(error)) from None
    except FileNotFoundError:
        raise SweepError("ngspice is not installed") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    where = folder / f"{name}.log"
    if result.returncode != 0:
        raise SweepError(f"{where}: ngspice exited with {result.returncode}")
    return measures(text, allowed, where)


def measures(text, allowed, where):
    try:
        return contest.printed(text, allowed)
    except contest.ContestError as error:
        raise SweepError(f"{where}: {error}") from None


def needed(values, keys, where):
    missing = [key for key in keys if key not in values]
    if missing:
        raise SweepError(f"{where}: ngspice printed no {missing[0]}")


def mixed_figures(values, vdd, where):
    """Greatest mixed current (A) with Z at 0 and at 1, and greatest move of Z (share of vdd)."""
    currents, moves = {0: [], 1: []}, []
    for stored in (0, 1):
        for high in HIGH:
            tag = f"s{stored}h{high}"
            needed(values, (f"ucm_{tag}_z", f"ucm_{tag}_i"), where)
            currents[stored].append(-values[f"ucm_{tag}_i"])
            z = values[f"ucm_{tag}_z"]
            moves.append(z / vdd if stored == 0 else 1 - z / vdd)
    if min(currents[0] + currents[1]) < 0:
        raise SweepError(f"{where}: a mixed state returns current to the supply")
    return max(currents[0]), max(currents[1]), max(moves)


def timing_figures(values, vdd, where):
    """Set and reset time (ns, or LOST) and cycle charge (C, None if the cycle did not switch)."""
    needed(values, ("ucm_charge", "ucm_d_high", "ucm_d_low", "ucm_c_high", "ucm_c_low"), where)
    high = lambda tag: values[f"ucm_{tag}_high"] >= (1 - SETTLED) * vdd
    low = lambda tag: values[f"ucm_{tag}_low"] <= SETTLED * vdd
    found = {"set": values.get("ucm_set") if high("d") else None,
             "reset": values.get("ucm_reset") if high("d") and low("d") else None}
    for kind, value in found.items():
        if value is not None and value <= 0:
            raise SweepError(f"{where}: {kind} time {value:.4g} s is not positive")
        found[kind] = LOST if value is None else value * 1e9
    found["charge"] = -values["ucm_charge"] if high("c") and low("c") else None
    return found


def study_point(design, point, source, out):
    """Every figure of one point, from its own folder."""
    folder = out / point.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    cell = design.cell
    text = resize(resize(source.read_text(), "MRN", *point.mrn), "MRP", *point.mrp)
    (folder / f"{cell}.cdl").write_text(text)
    try:
        netlist = contest.convert(folder / f"{cell}.cdl", cell, folder / f"{cell}.spice")
    except contest.ContestError as error:
        raise SweepError(f"{point.name}: {error}") from None
    figures = {}
    for corner, temp in sorted(set(CURRENT_CORNERS + HOLD_CORNERS)):
        name = f"mixed_{corner_name(corner, temp)}"
        values = simulate(folder, name, mixed_deck(cell, netlist, corner, temp))
        low, high, figures["move", corner, temp] = mixed_figures(values, SUPPLY[corner], folder / f"{name}.log")
        figures["current", corner, temp] = max(low, high)
        figures["current_z0", corner, temp], figures["current_z1", corner, temp] = low, high
    for corner, temp in sorted(set(DELAY_CORNERS + CURRENT_CORNERS)):
        name = f"timing_{corner_name(corner, temp)}"
        values = simulate(folder, name, timing_deck(cell, netlist, corner, temp), allowed=("ucm_set", "ucm_reset"))
        found = timing_figures(values, SUPPLY[corner], folder / f"{name}.log")
        for kind in ("set", "reset", "charge"):
            figures[kind, corner, temp] = found[kind]
    return figures


def usable(figures, design):
    """The reasons a point cannot be drawn; none if it can."""
    if design.ceiling_ua is None:
        raise SweepError(f"{design.cell} has no stated ceiling on its mixed current")
    reasons = []
    current = figures["current", *CEILING_CORNER]
    if current * 1e6 > design.ceiling_ua:
        reasons.append(f"mixed current {current * 1e6:.1f} uA over {design.ceiling_ua:g} uA")
    for corner, temp in HOLD_CORNERS:
        move = figures["move", corner, temp]
        if move * 100 > HOLD_PCT:
            reasons.append(f"Z moves {move * 100:.1f} % at {corner} {temp:g} C")
    for corner, temp in DELAY_CORNERS:
        reasons += [f"{kind} lost at {corner} {temp:g} C" for kind in KINDS if figures[kind, corner, temp] == LOST]
    for corner, temp in CURRENT_CORNERS:
        if figures["charge", corner, temp] is None:
            reasons.append(f"the cycle run did not switch at {corner} {temp:g} C")
    return reasons


def curve_table(results, design, resistor):
    """One resistor's sizes with the other at its longest: its write, the current of the state it
    conducts in, and the cycle charge."""
    own, other = ("mrn", "mrp") if resistor == "MRN" else ("mrp", "mrn")
    kind, state = ("set", "current_z0") if resistor == "MRN" else ("reset", "current_z1")
    sizes = design.mrn_sizes if resistor == "MRN" else design.mrp_sizes
    longest = (design.mrp_sizes if resistor == "MRN" else design.mrn_sizes)[0]
    rows = {getattr(point, own): figures for point, figures in results.items() if getattr(point, other) == longest}
    lines = [f"{resistor} with {other.upper()} at {longest[0]:.2f}/{longest[1]:.2f}: {kind}, and the current with Z at "
             f"{'0' if resistor == 'MRN' else '1'}",
             f"  {'w/l (um)':<10} {kind + ' tt':>9} {kind + ' ss':>9} {'I tt':>6} {'I ss':>6} {'I ff':>6} "
             f"{'Q tt':>6} {'Q ff':>6} {'move':>5}"]
    for size in sizes:
        if size not in rows:
            raise SweepError(f"no point has {resistor} {size[0]:.2f}/{size[1]:.2f} with {other.upper()} at its longest")
        figures = rows[size]
        move = max(figures["move", corner, temp] for corner, temp in HOLD_CORNERS)
        charge = lambda value: "-" if value is None else f"{value * 1e15:.1f}"
        lines.append(f"  {size[0]:.2f}/{size[1]:.2f}  {figure(figures[kind, 'tt', 27]):>9} "
                     f"{figure(figures[kind, 'ss', 125]):>9} "
                     + " ".join(f"{figures[state, corner, temp] * 1e6:>6.1f}" for corner, temp in CURRENT_CORNERS)
                     + f" {charge(figures['charge', 'tt', 27]):>6} {charge(figures['charge', 'ff', -40]):>6} "
                     f"{move * 100:>5.1f}")
    return lines


def longest_first(point):
    return (-point.mrn[1], point.mrn[0], -point.mrp[1], point.mrp[0])


def candidates(results, design):
    """Usable points, the longest resistors first."""
    found = [point for point, figures in results.items() if not usable(figures, design)]
    return sorted(found, key=longest_first)


def resistor_table(results, design):
    """The trade-off table, one row a point, and the usable points."""
    lines = ["resistor study: schematic, 5 fF on Z, 80 ps inputs",
             f"  {'MRN w/l':<10} {'MRP w/l':<10} {'set tt':>7} {'reset tt':>8} {'set ss':>7} {'reset ss':>8} "
             f"{'I tt':>6} {'I ss':>6} {'I ff':>6} {'Q tt':>6} {'Q ff':>6} {'move':>5}  usable",
             f"  {'(um)':<10} {'(um)':<10} {'(ns)':>7} {'(ns)':>8} {'(ns)':>7} {'(ns)':>8} "
             f"{'(uA)':>6} {'(uA)':>6} {'(uA)':>6} {'(fC)':>6} {'(fC)':>6} {'(%)':>5}"]
    size = lambda pair: f"{pair[0]:.2f}/{pair[1]:.2f}"
    charge = lambda value: "-" if value is None else f"{value * 1e15:.1f}"
    for point in sorted(results, key=longest_first):
        figures = results[point]
        move = max(figures["move", corner, temp] for corner, temp in HOLD_CORNERS)
        reasons = usable(figures, design)
        lines.append(
            f"  {size(point.mrn):<10} {size(point.mrp):<10} {figure(figures['set', 'tt', 27]):>7} "
            f"{figure(figures['reset', 'tt', 27]):>8} {figure(figures['set', 'ss', 125]):>7} "
            f"{figure(figures['reset', 'ss', 125]):>8} "
            + " ".join(f"{figures['current', corner, temp] * 1e6:>6.1f}" for corner, temp in CURRENT_CORNERS)
            + f" {charge(figures['charge', 'tt', 27]):>6} {charge(figures['charge', 'ff', -40]):>6} "
            f"{move * 100:>5.1f}  {'yes' if not reasons else '; '.join(reasons)}")
    return lines


# ------------------------------------------------------------------------------
# the staged gate on the schematic: two ucTH44 into a ucC2
# ------------------------------------------------------------------------------

STAGED = ("ucTH44", "ucC2")
STAGE_PINS = (("A", "B", "C", "D"), ("A", "B"))


def staged_deck(netlists, corner, temp, load_ff=LOAD_FF):
    """Each ucTH44 input moving last, into each ucC2 input, every other input one wave earlier."""
    vdd = SUPPLY[corner]
    lines = header("ucTH44 into ucC2", netlists, corner, temp, "staged gate")
    (set_first, set_last), (reset_first, reset_last) = PHASES["set"], PHASES["reset"]
    lines += [f"vdd vdd 0 {vdd:g}", pwl("early", [(set_first, 1), (reset_first, 0)], vdd),
              pwl("late", [(set_last, 1), (reset_last, 0)], vdd)]
    middle = f"{vdd / 2:.6g}"
    measures = []
    first, second = STAGE_PINS
    for pin in first:
        for receiver in second:
            tag = f"{pin}{receiver}".lower()
            inputs = " ".join("late" if name == pin else "early" for name in first)
            halves = {receiver: f"{tag}l", next(name for name in second if name != receiver): f"{tag}e"}
            lines += [f"x{tag}e early early early early {tag}e vdd vss {STAGED[0]}",
                      f"x{tag}l {inputs} {tag}l vdd vss {STAGED[0]}",
                      f"x{tag}c {' '.join(halves[name] for name in second)} {tag}z vdd vss {STAGED[1]}",
                      f"c{tag} {tag}z 0 {load_ff:g}f"]
            measures += [f"meas tran ucm_{tag}_set trig v(late) val={middle} rise=1 targ v({tag}z) val={middle} rise=1",
                         f"meas tran ucm_{tag}_reset trig v(late) val={middle} fall=1 "
                         f"targ v({tag}z) val={middle} fall=1"]
    lines += [".control", f"tran 5p {STOP_NS}n", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def staged_figures(values, where):
    """{kind: (ns, path)} of the slowest staged path of each write."""
    found = {}
    for pin in STAGE_PINS[0]:
        for receiver in STAGE_PINS[1]:
            tag = f"{pin}{receiver}".lower()
            needed(values, (f"ucm_{tag}_set", f"ucm_{tag}_reset"), where)
            for kind in KINDS:
                value = values[f"ucm_{tag}_{kind}"]
                if value <= 0:
                    raise SweepError(f"{where}: the {kind} of {pin} into {receiver} takes {value:.4g} s")
                if kind not in found or value * 1e9 > found[kind][0]:
                    found[kind] = (value * 1e9, f"{pin} of {STAGED[0]} into {receiver} of {STAGED[1]}")
    return found


def staged_reference(folder, netlists=None, corners=DELAY_CORNERS):
    """{(corner, temp): staged figures} at the corners, from the schematics unless netlists are given."""
    folder.mkdir(parents=True, exist_ok=True)
    if netlists is None:
        try:
            netlists = [contest.convert(ROOT / "cells" / f"{cell}.cdl", cell, folder / f"{cell}.spice")
                        for cell in STAGED]
        except contest.ContestError as error:
            raise SweepError(str(error)) from None
    found = {}
    for corner, temp in corners:
        name = f"staged_{corner_name(corner, temp)}"
        values = simulate(folder, name, staged_deck(netlists, corner, temp))
        found[corner, temp] = staged_figures(values, folder / f"{name}.log")
    return found


def faster(figures, staged, corner=GOAL_CORNER):
    """Whether a point's set and reset at the goal corner are no slower than the staged gate's."""
    return all(figures[kind, *corner] != LOST and figures[kind, *corner] <= staged[corner][kind][0] for kind in KINDS)


def staged_lines(staged, netlists="on the schematic"):
    lines = [f"staged gate {netlists}, 5 fF on Z, 80 ps inputs, slowest path"]
    for (corner, temp), found in staged.items():
        for kind in KINDS:
            lines.append(f"  {corner} {temp:g} C {kind:<6} {found[kind][0]:.3f} ns  {found[kind][1]}")
    return lines


# ------------------------------------------------------------------------------
# ucEMC8_SA beside ucEMC8_CC
# ------------------------------------------------------------------------------

COMPARED        = ("ucEMC8_CC", "ucEMC8_SA")
COMPARE_CORNERS = (("tt", 27), ("ss", 125))
STATED_FF       = 1.0      # the other output while one is timed, as in ucEMC8_CC's Liberty
OUTPUTS         = ("Z", "ZN")
EDGES           = {("Z", "set"): "rise", ("Z", "reset"): "fall", ("ZN", "set"): "fall", ("ZN", "reset"): "rise"}


def delay_deck(cell, netlist, corner, temp, other_ff=STATED_FF, load_ff=LOAD_FF):
    """Every input moving last, each output loaded in turn; the other output takes other_ff."""
    vdd = SUPPLY[corner]
    lines = header(cell, netlist, corner, temp, "delay from each input")
    (set_first, set_last), (reset_first, reset_last) = PHASES["set"], PHASES["reset"]
    lines += [f"vdd vdd 0 {vdd:g}", pwl("early", [(set_first, 1), (reset_first, 0)], vdd),
              pwl("late", [(set_last, 1), (reset_last, 0)], vdd)]
    middle = f"{vdd / 2:.6g}"
    ics, measures = [], []
    for last in range(1, 9):
        for output in OUTPUTS:
            tag = f"i{last}{output.lower()}"
            inputs = " ".join("late" if at == last else "early" for at in range(1, 9))
            loads = {name: load_ff if name == output else other_ff for name in OUTPUTS}
            lines.append(f"x{tag} {inputs} {tag}z {tag}zn vdd vss {cell}")
            lines += [f"c{tag}{name.lower()} {tag}{name.lower()} 0 {loads[name]:g}f"
                      for name in OUTPUTS if loads[name] > 0]
            ics += [f"v({tag}z)=0", f"v({tag}zn)={vdd:g}"]
            for kind, sense in (("set", "rise"), ("reset", "fall")):
                edge = EDGES[output, kind]
                measures.append(f"meas tran ucm_{tag}_{kind} trig v(late) val={middle} {sense}=1 "
                                f"targ v({tag}{output.lower()}) val={middle} {edge}=1")
            measures += [f"meas tran ucm_{tag}_high find v({tag}z) at={reset_first - 0.1:.4f}n",
                         f"meas tran ucm_{tag}_low find v({tag}z) at={STOP_NS}n"]
    lines.append(".ic " + " ".join(ics))
    lines += [".control", f"tran 5p {STOP_NS}n", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_figures(values, vdd, where):
    """{(output, edge): (ns, slowest input)} over every input moving last."""
    found = {}
    for last in range(1, 9):
        for output in OUTPUTS:
            tag = f"i{last}{output.lower()}"
            needed(values, [f"ucm_{tag}_{key}" for key in ("set", "reset", "high", "low")], where)
            if values[f"ucm_{tag}_high"] < (1 - SETTLED) * vdd or values[f"ucm_{tag}_low"] > SETTLED * vdd:
                raise SweepError(f"{where}: with I{last} last, Z ends the set at {values[f'ucm_{tag}_high']:.4g} V "
                                 f"and the reset at {values[f'ucm_{tag}_low']:.4g} V")
            for kind in KINDS:
                value = values[f"ucm_{tag}_{kind}"]
                if value <= 0:
                    raise SweepError(f"{where}: the {kind} of {output} from I{last} takes {value:.4g} s")
                key = (output, EDGES[output, kind])
                if key not in found or value * 1e9 > found[key][0]:
                    found[key] = (value * 1e9, f"I{last}")
    return found


def rest_deck(cell, netlist, corner, temp):
    """Supply current with every input 0 and with every input 1, at the operating point."""
    vdd = SUPPLY[corner]
    lines = header(cell, netlist, corner, temp, "rest current")
    prints = []
    for level in (0, 1):
        tag = f"r{level}"
        lines += [f"vdd{tag} vdd{tag} 0 {vdd:g}", f"vin{tag} in{tag} 0 {level * vdd:g}",
                  f"x{tag} {' '.join([f'in{tag}'] * 8)} {tag}z {tag}zn vdd{tag} vss {cell}",
                  f".nodeset v({tag}z)={level * vdd:g} v({tag}zn)={(1 - level) * vdd:g}"]
        prints += [f"let ucm_{tag}_i = -i(vdd{tag})", f"print ucm_{tag}_i",
                   f"let ucm_{tag}_z = v({tag}z)", f"print ucm_{tag}_z"]
    lines += [".control", "op", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rest_figures(values, vdd, where):
    """{level: supply current in A} with every input at that level."""
    found = {}
    for level in (0, 1):
        tag = f"r{level}"
        needed(values, (f"ucm_{tag}_i", f"ucm_{tag}_z"), where)
        if abs(values[f"ucm_{tag}_z"] - level * vdd) > SETTLED * vdd:
            raise SweepError(f"{where}: with every input at {level}, Z rests at {values[f'ucm_{tag}_z']:.4g} V")
        if not values[f"ucm_{tag}_i"] > 0:
            raise SweepError(f"{where}: the rest current with every input at {level} is "
                             f"{values[f'ucm_{tag}_i']:.4g} A, not positive")
        found[level] = values[f"ucm_{tag}_i"]
    return found


def schematic_size(path, cell):
    """(devices, summed W in um, summed W times L in um2) of a CDL."""
    try:
        schematic = cdl.read(path, cell)
        sizes = [(device.um("w"), device.um("l")) for device in schematic.devices]
    except cdl.CdlError as error:
        raise SweepError(str(error)) from None
    if not sizes:
        raise SweepError(f"{path}: {cell} holds no device")
    return len(sizes), sum(w for w, _ in sizes), sum(w * l for w, l in sizes)


def measure_cell(cell, netlist, folder):
    """Every figure of one cell at the comparison corners, from its own folder."""
    figures = {}
    for corner, temp in COMPARE_CORNERS + (CEILING_CORNER,):
        vdd, tag = SUPPLY[corner], corner_name(corner, temp)
        name = f"mixed_{tag}"
        values = simulate(folder, name, mixed_deck(cell, netlist, corner, temp))
        figures["mixed", corner, temp] = mixed_figures(values, vdd, folder / f"{name}.log")[:2]
        if (corner, temp) == CEILING_CORNER:
            continue
        name = f"delay_{tag}"
        figures["delay", corner, temp] = delay_figures(simulate(folder, name, delay_deck(cell, netlist, corner, temp)),
                                                       vdd, folder / f"{name}.log")
        name = f"rest_{tag}"
        figures["rest", corner, temp] = rest_figures(simulate(folder, name, rest_deck(cell, netlist, corner, temp)),
                                                     vdd, folder / f"{name}.log")
        name = f"timing_{tag}"
        found = timing_figures(simulate(folder, name, timing_deck(cell, netlist, corner, temp),
                                        allowed=("ucm_set", "ucm_reset")), vdd, folder / f"{name}.log")
        if found["charge"] is None:
            raise SweepError(f"{folder / name}.log: the cycle run did not switch")
        figures["energy", corner, temp] = found["charge"] * vdd
    return figures


def compare_table(sizes, figures, staged):
    """The comparison, one row a figure and one column a cell."""
    cells = list(figures)
    lines = [f"  {'figure':<34}" + "".join(f" {cell:>11}" for cell in cells) + f" {'staged':>11}"]
    row = lambda label, values, extra="": lines.append(f"  {label:<34}" + "".join(f" {value:>11}" for value in values)
                                                       + (f" {extra:>11}" if extra else ""))
    for label, at in (("devices", 0), ("summed W (um)", 1), ("summed W x L (um2)", 2)):
        row(label, [f"{sizes[cell][at]:.3f}" if at else f"{sizes[cell][at]}" for cell in cells])
    if all(len(sizes[cell]) > 3 for cell in cells):
        row("area (um2)", [f"{sizes[cell][3]:.2f}" for cell in cells])
    for corner, temp in COMPARE_CORNERS:
        where = f"{corner} {temp:g} C"
        for output in OUTPUTS:
            for edge in ("rise", "fall"):
                kind = next(kind for (name, kind), sense in EDGES.items() if name == output and sense == edge)
                extra = f"{staged[corner, temp][kind][0] * 1000:.1f}" if output == "Z" and staged else ""
                row(f"{where}, {output} {edge} (ps)",
                    [f"{figures[cell]['delay', corner, temp][output, edge][0] * 1000:.1f}" for cell in cells], extra)
        for level in (0, 1):
            row(f"{where}, rest, inputs at {level} (pA)",
                [f"{figures[cell]['rest', corner, temp][level] * 1e12:.1f}" for cell in cells])
    for corner, temp in COMPARE_CORNERS + (CEILING_CORNER,):
        for stored in (0, 1):
            row(f"{corner} {temp:g} C, mixed, Z at {stored} (uA)",
                [f"{figures[cell]['mixed', corner, temp][stored] * 1e6:.1f}" for cell in cells])
    for corner, temp in COMPARE_CORNERS:
        row(f"{corner} {temp:g} C, NCL cycle (fJ)", [f"{figures[cell]['energy', corner, temp] * 1e15:.1f}"
                                                     for cell in cells])
    return lines


def slowest_inputs(figures):
    lines = ["slowest input of each delay"]
    for cell, found in figures.items():
        for corner, temp in COMPARE_CORNERS:
            delays = found["delay", corner, temp]
            lines.append(f"  {cell} {corner} {temp:g} C: " + ", ".join(
                f"{output} {edge} {delays[output, edge][1]}" for output in OUTPUTS for edge in ("rise", "fall")))
    return lines


def extract_cells(cells, folder):
    """Draws each cell into build/gds and extracts them all into build/extracted with sign-off."""
    (ROOT / "build" / "gds").mkdir(parents=True, exist_ok=True)
    for cell in cells:
        script = ROOT / "cells" / f"{cell}.py"
        if not script.is_file():
            raise SweepError(f"{cell} has no layout script {script}")
        command([sys.executable, str(script), str(ROOT / "build" / "gds" / f"{cell}.gds")], ROOT,
                f"layout_{cell}", log_folder=folder)
    command(["signoff", "extract", "signoff/ucslice.toml", *cells], ROOT, "extract", log_folder=folder)
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise SweepError(f"signoff extract wrote no {missing[0]}")
    return netlists


def compare_study(design, args, argv, source, out):
    """ucEMC8_SA beside ucEMC8_CC from one run, on the schematics or, with --extracted, on the drawn cells."""
    folder = out.parent / "compare" / ("extracted" if args.extracted else "schematic")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    heading(argv, len(COMPARED) + 1, args.workers)
    sizes = {cell: schematic_size(ROOT / "cells" / f"{cell}.cdl", cell) for cell in COMPARED}
    if args.extracted:
        netlists = extract_cells(COMPARED + STAGED, folder)
        for cell in COMPARED:
            try:
                sizes[cell] += (characterise.boundary_area(ROOT / "build" / "gds" / f"{cell}.gds", cell),)
            except characterise.CharacteriseError as error:
                raise SweepError(str(error)) from None
    else:
        netlists = {}
        for cell in COMPARED + STAGED:
            try:
                netlists[cell] = contest.convert(ROOT / "cells" / f"{cell}.cdl", cell, folder / f"{cell}.spice")
            except contest.ContestError as error:
                raise SweepError(str(error)) from None

    def work(item):
        if item == STAGED:
            return staged_reference(folder / "staged", [netlists[cell] for cell in STAGED])
        return measure_cell(item, netlists[item], folder / item)

    results = pool([*COMPARED, STAGED], work, args.workers)
    figures = {cell: results[cell] for cell in COMPARED}
    kind = "extracted netlists" if args.extracted else "schematics"
    lines = [f"{' beside '.join(COMPARED[::-1])}, {kind}, {SLEW_NS * 1000:g} ps inputs, {LOAD_FF:g} fF on the "
             f"timed output and {STATED_FF:g} fF on the other"]
    lines += compare_table(sizes, figures, results[STAGED]) + [""] + slowest_inputs(figures)
    lines += [""] + staged_lines(results[STAGED], "extracted" if args.extracted else "on the schematic")
    return lines, []


# ------------------------------------------------------------------------------
# the EMC gate against a ucTH44 driving a ucC2, from Liberty
# ------------------------------------------------------------------------------

COPIED = ("cells", "signoff", "tech", "ucslice")
SLEW_AXIS = "input_net_transition"
LOAD_AXIS = "total_output_net_capacitance"


def lookup(table, slew, load, where):
    """Bilinear value of a slew-by-load table inside its index; slew and load in the table's units."""
    if sorted(table.variables) != sorted([SLEW_AXIS, LOAD_AXIS]) or len(table.indices) != 2:
        raise SweepError(f"{where}: table is indexed by {table.variables}, not slew and load")
    point = {SLEW_AXIS: slew, LOAD_AXIS: load}
    first, second = (point[name] for name in table.variables)
    rows, columns = table.indices

    def bracket(index, value, name):
        if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
            raise SweepError(f"{where}: {name} {value:.6g} lies outside the index {index[0]:g} to {index[-1]:g}")
        upper = next(at for at in range(1, len(index)) if value <= index[at] + 1e-12)
        share = (value - index[upper - 1]) / (index[upper] - index[upper - 1])
        return upper - 1, upper, share

    row0, row1, down = bracket(rows, first, table.variables[0])
    col0, col1, across = bracket(columns, second, table.variables[1])
    value = lambda row, column: table.values[row][column]
    near = value(row0, col0) * (1 - across) + value(row0, col1) * across
    far = value(row1, col0) * (1 - across) + value(row1, col1) * across
    return near * (1 - down) + far * down


def arcs_of(folder, cell):
    path = Path(folder) / f"{cell}.lib"
    try:
        library = liberty.read(path)
        group = liberty.cell(library, cell)
        pins = liberty.pins(group)
        time_scale, load_scale = liberty.time_unit(library), liberty.capacitive_load_unit(library)
    except liberty.LibertyError as error:
        raise SweepError(str(error)) from None
    return path, pins, time_scale, load_scale


def timing_tables(path, pins, output, related):
    found = [arc for arc in liberty.timing(pins[output]) if related in arc.related_pins and not arc.when]
    if len(found) != 1:
        raise SweepError(f"{path}: {len(found)} arcs from {related} to {output}, not one")
    tables = found[0].tables
    missing = [kind for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
               if kind not in tables]
    if missing:
        raise SweepError(f"{path}: the arc from {related} to {output} has no {' or '.join(missing)}")
    return tables


def inputs_of(pins):
    return [name for name, group in pins.items() if str(group.attributes.get("direction", "")) == "input"]


def emc_delays(folder, cell, slew_ns=SLEW_NS, load_pf=LOAD_FF / 1000):
    """{edge: (ns, slowest input)} from every input to Z of the EMC gate."""
    path, pins, time_scale, load_scale = arcs_of(folder, cell)
    found = {}
    for related in inputs_of(pins):
        tables = timing_tables(path, pins, OUTPUT, related)
        for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
            ns = lookup(tables[kind], slew_ns / time_scale, load_pf / load_scale,
                        f"{path} {related} {kind}") * time_scale
            if edge not in found or ns > found[edge][0]:
                found[edge] = (ns, related)
    if not found:
        raise SweepError(f"{path}: {cell} has no inputs")
    return found


def staged_delays(folder, slew_ns=SLEW_NS, load_pf=LOAD_FF / 1000):
    """{edge: (ns, path)}: the slowest input of ucTH44 through each input of the ucC2 it drives."""
    first = arcs_of(folder, STAGED[0])
    second = arcs_of(folder, STAGED[1])
    found = {}
    for receiver in inputs_of(second[1]):
        group = second[1][receiver]
        if "capacitance" not in group.attributes:
            raise SweepError(f"{second[0]}: pin {receiver} has no capacitance")
        load = float(group.attributes["capacitance"]) * second[3]
        out = timing_tables(second[0], second[1], OUTPUT, receiver)
        for related in inputs_of(first[1]):
            tables = timing_tables(first[0], first[1], OUTPUT, related)
            for edge, kind, slew_kind in (("rise", "cell_rise", "rise_transition"),
                                          ("fall", "cell_fall", "fall_transition")):
                where = f"{first[0]} {related} {kind}"
                at = lambda table, slew, cap, scales, name: lookup(
                    table, slew / scales[2], cap / scales[3], name) * scales[2]
                middle = at(tables[kind], slew_ns, load, first, where)
                slope = at(tables[slew_kind], slew_ns, load, first, where)
                ns = middle + at(out[kind], slope, load_pf, second, f"{second[0]} {receiver} {kind}")
                if edge not in found or ns > found[edge][0]:
                    found[edge] = (ns, f"{related} of {STAGED[0]} into {receiver} of {STAGED[1]}")
    return found


def compare_staged(folder, cell):
    """The lines of the comparison and whether the EMC gate is no slower on both edges."""
    emc, staged = emc_delays(folder, cell), staged_delays(folder)
    lines = [f"last input to Z at {SLEW_NS * 1000:g} ps and {LOAD_FF:g} fF, from {folder}",
             f"  {'edge':<5} {cell + ' (ps)':>16} {'staged (ps)':>12}  slowest staged path"]
    quicker = True
    for edge in ("rise", "fall"):
        lines.append(f"  {edge:<5} {emc[edge][0] * 1000:>16.1f} {staged[edge][0] * 1000:>12.1f}  {staged[edge][1]}")
        quicker &= emc[edge][0] <= staged[edge][0]
    lines.append(f"  {cell} is {'no slower' if quicker else 'slower'} than the staged gate")
    return lines, quicker


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def heading(argv, count, workers):
    print(f"date     {datetime.date.today().isoformat()}")
    print(f"commit   {revision()}")
    print(f"command  {shlex.join(['benches/emc8_sweep.py', *(sys.argv[1:] if argv is None else argv)])}")
    print(f"runs     {count} with {workers} workers")
    print()


def widths_study(design, args, argv, source, out):
    chosen = runs(design) + holds(design)
    if args.committed:
        chosen = [item for item in chosen if item.sweep == "chosen"]
    text = source.read_text()
    for device in {device for item in chosen for device, _ in item.sizes}:
        resize(text, device, 1.0)
    if any(item.role == "write" for item in design.sweeps):
        least_width()
    heading(argv, len(chosen), args.workers)
    results = sweep(design, chosen, source, out, args.workers)
    contests = {item: found for item, found in results.items() if isinstance(item, Run)}
    held = {item: found for item, found in results.items() if isinstance(item, Hold)}
    return report(design, contests, held)


def resistors_study(design, args, argv, source, out):
    if design.ceiling_ua is None:
        raise SweepError(f"{design.cell} has no stated ceiling on its mixed current; run the reference study "
                         "and state it first")
    chosen = points(design)
    text = source.read_text()
    for device in ("MRN", "MRP"):
        resize(text, device, 1.0, 1.0)
    heading(argv, len(chosen) + 1, args.workers)
    staged = staged_reference(out / "resistors" / "staged")
    results = pool(chosen, lambda point: study_point(design, point, source, out / "resistors"), args.workers)
    lines = staged_lines(staged) + [""] + resistor_table(results, design)
    lines += [""] + curve_table(results, design, "MRN") + [""] + curve_table(results, design, "MRP")
    size = lambda pair: f"{pair[0]:.2f}/{pair[1]:.2f}"
    found = candidates(results, design)
    lines += ["", "usable points, longest resistors first"]
    lines += [f"  MRN {size(point.mrn)}  MRP {size(point.mrp)}" for point in found] or ["  none"]
    goal = [point for point in found if faster(results[point], staged)]
    corner, temp = GOAL_CORNER
    lines += ["", f"usable points no slower than the staged gate at {corner} {temp:g} C, longest resistors first"]
    lines += [f"  MRN {size(point.mrn)}  MRP {size(point.mrp)}" for point in goal] or ["  none"]
    return lines, []


def reference_study(design, args, argv, source, out):
    """The charge of one cycle with every input together, from which the ceiling is set."""
    corner, temp = CEILING_CORNER
    heading(argv, 1, 1)
    folder = out / "reference" / design.cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        netlist = contest.convert(source, design.cell, folder / f"{design.cell}.spice")
    except contest.ContestError as error:
        raise SweepError(str(error)) from None
    name = f"timing_{corner_name(corner, temp)}"
    values = simulate(folder, name, timing_deck(design.cell, netlist, corner, temp, spread_ns=0.0),
                      allowed=("ucm_set", "ucm_reset"))
    found = timing_figures(values, SUPPLY[corner], folder / f"{name}.log")
    if found["charge"] is None:
        raise SweepError(f"{folder / name}.log: the cycle run did not switch")
    share = found["charge"] / (2 * SPREAD_NS * 1e-9)
    return [f"{design.cell}: cycle with every input together at {corner}, {SUPPLY[corner]:.2f} V, {temp:g} C, "
            f"{LOAD_FF:g} fF on Z",
            f"  charge from the supply         {found['charge'] * 1e15:.1f} fC",
            f"  over two waves of {SPREAD_NS:g} ns mixed    {share * 1e6:.1f} uA"], []


def command(words, folder, where, log_folder=None):
    """Runs one step in `folder`, a copy of the project or the project itself; its output goes to a log."""
    path = os.pathsep.join(filter(None, (str(folder), os.environ.get("PYTHONPATH"))))
    try:
        result = subprocess.run(words, cwd=folder, capture_output=True, text=True,
                                env=os.environ | {"PYTHONPATH": path})
    except FileNotFoundError:
        raise SweepError(f"{where}: {words[0]} is not installed") from None
    log = (log_folder or folder) / f"{where}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"{where} exited with {result.returncode}; see {log}")
    return result.stdout


def drawn_point(design, point, source, out, workers, project=ROOT):
    """The staged comparison of one point, drawn and extracted in a copy of the project."""
    cell = design.cell
    folder = out / point.name
    shutil.rmtree(folder, ignore_errors=True)
    for name in COPIED:
        shutil.copytree(Path(project) / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    text = resize(resize(source.read_text(), "MRN", *point.mrn), "MRP", *point.mrp)
    (folder / "cells" / f"{cell}.cdl").write_text(text)
    (folder / "build" / "gds").mkdir(parents=True)
    cells = (cell, *STAGED)
    for name in cells:
        command([sys.executable, f"cells/{name}.py", f"build/gds/{name}.gds"], folder, f"layout_{name}")
    command(["signoff", "extract", "signoff/ucslice.toml", *cells], folder, "extract")
    if design.timed_by == "decks":
        return compare_drawn(folder, cell)
    command([sys.executable, "-m", "ucslice.characterise", "--corner", "tt", "--limits", "signoff/core.limits.toml",
             "--workers", str(workers), "--out", "build/lib", *cells], folder, "characterise")
    return compare_staged(folder / "build" / "lib" / "tt", cell)


def compare_drawn(folder, cell, corner=GOAL_CORNER):
    """The lines of the comparison of the extracted cell with the extracted staged gate, from the decks."""
    extracted = {name: folder / "build" / "extracted" / f"{name}.spice" for name in (cell, *STAGED)}
    missing = [str(path) for path in extracted.values() if not path.is_file()]
    if missing:
        raise SweepError(f"signoff extract wrote no {missing[0]}")
    timed = folder / "timing"
    vdd, tag = SUPPLY[corner[0]], corner_name(*corner)
    values = simulate(timed, f"delay_{tag}", delay_deck(cell, extracted[cell], *corner))
    delays = delay_figures(values, vdd, timed / f"delay_{tag}.log")
    staged = staged_reference(timed / "staged", [extracted[name] for name in STAGED], (corner,))[corner]
    lines = [f"last input to Z at {SLEW_NS * 1000:g} ps and {LOAD_FF:g} fF, extracted, {corner[0]} {corner[1]:g} C",
             f"  {'edge':<5} {cell + ' (ps)':>16} {'staged (ps)':>12}  slowest input, slowest staged path"]
    quicker = True
    for edge, kind in (("rise", "set"), ("fall", "reset")):
        own, other = delays[OUTPUT, edge], staged[kind]
        lines.append(f"  {edge:<5} {own[0] * 1000:>16.1f} {other[0] * 1000:>12.1f}  {own[1]}, {other[1]}")
        quicker &= own[0] <= other[0]
    lines.append(f"  {cell} is {'no slower' if quicker else 'slower'} than the staged gate")
    return lines, quicker


def extracted_study(design, args, argv, source, out):
    if not design.extracted:
        raise SweepError(f"{design.cell} lists no resistor points to draw")
    project = Path(args.project or ROOT).resolve()
    heading(argv, len(design.extracted), args.workers)
    size = lambda pair: f"{pair[0]:.2f}/{pair[1]:.2f}"
    if design.timed_by == "decks":
        results = pool(design.extracted, lambda point: drawn_point(design, point, source, out / "extracted", 1,
                                                                   project), args.workers)
    else:
        results = {point: drawn_point(design, point, source, out / "extracted", args.workers, project)
                   for point in design.extracted}
    lines = [f"layouts from {project}"]
    for point in design.extracted:
        lines += [f"MRN {size(point.mrn)}  MRP {size(point.mrp)}", *results[point][0], ""]
    return lines, []


STUDIES = {"widths": widths_study, "resistors": resistors_study, "reference": reference_study,
           "extracted": extracted_study, "compare": compare_study}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emc8_sweep")
    parser.add_argument("--cell", choices=sorted(DESIGNS), default=EMC8_CC.cell)
    parser.add_argument("--study", choices=sorted(STUDIES), default="widths")
    parser.add_argument("--staged", metavar="LIBDIR",
                        help="compare the cell's Liberty in LIBDIR with ucTH44 into ucC2 and run nothing")
    parser.add_argument("--cdl", help="schematic of the cell (default cells/CELL.cdl)")
    parser.add_argument("--out", help="run folders (default build/sweep/CELL)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--extracted", action="store_true",
                        help="compare study: draw and extract both cells and the staged gate first")
    parser.add_argument("--committed", action="store_true",
                        help="widths study: run the committed sizes only, not the sweeps")
    parser.add_argument("--project", help="extracted study: the tree whose layout scripts draw the points "
                                          "(default this one)")
    args = parser.parse_args(argv)
    if args.extracted and args.study != "compare":
        parser.error("--extracted belongs to the compare study")
    if args.committed and args.study != "widths":
        parser.error("--committed belongs to the widths study")
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    design = DESIGNS[args.cell]

    if args.staged:
        try:
            lines, quicker = compare_staged(args.staged, design.cell)
        except SweepError as error:
            print(f"emc8_sweep: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0 if quicker else 3

    source = Path(args.cdl or ROOT / "cells" / f"{design.cell}.cdl").resolve()
    out = Path(args.out or ROOT / "build" / "sweep" / design.cell).resolve()
    try:
        if not source.is_file():
            raise SweepError(f"CDL {source} is missing")
        lines, problems = STUDIES[args.study](design, args, argv, source, out)
    except (SweepError, OSError, UnicodeDecodeError) as error:
        print(f"emc8_sweep: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    for problem in problems:
        print(f"emc8_sweep: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
