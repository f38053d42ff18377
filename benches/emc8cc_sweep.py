#!/usr/bin/env python3
# ==============================================================================
# emc8cc_sweep.py : width sweeps of the ucEMC8_CC write contests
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

ROOT   = Path(__file__).resolve().parent.parent
CELL   = "ucEMC8_CC"
OUTPUT = "Z"
KINDS  = ("set", "reset")
LOST   = "lost"

SUPPLY = {"tt": 1.20, "ss": 1.08, "sf": 1.08, "fs": 1.08, "ff": 1.32}

# name, swept device, contest, corner, temperature (C), widths (um)
SWEEPS = (
    ("write",    "MWN", "reset", "ss", -40, (0.74, 0.60, 0.50, 0.40, 0.30, 0.25, 0.22, 0.20, 0.15)),
    ("write_sf", "MWN", "reset", "sf", -40, (0.74, 0.60, 0.50, 0.45, 0.40, 0.35, 0.30, 0.25)),
    ("feedback", "MNF", "set",   "fs", -40, (0.74, 0.60, 0.55, 0.50, 0.45, 0.40, 0.30)),
)

# corners of the committed sizes
CHOSEN = (("tt", -40), ("ss", -40), ("sf", -40), ("fs", -40), ("ss", 125), ("ff", 125))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(set|reset)_ns = ({NUMBER})$")
DEFEAT = re.compile(r"^contest: \S+ (set|reset) contest lost: ")
WIDTH  = re.compile(r"\bw=[0-9.]+u")


class SweepError(Exception):
    pass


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

    @property
    def name(self):
        temp = f"{self.temp:g}".replace("-", "m")
        size = f"_{self.device}_{self.width:.2f}".replace(".", "p") if self.device else ""
        return f"{self.sweep}{size}_{self.corner}_{temp}"


def runs():
    found = []
    for name, device, _, corner, temp, widths in SWEEPS:
        found += [Run(name, device, width, corner, temp) for width in widths]
    found += [Run("chosen", None, None, corner, temp) for corner, temp in CHOSEN]
    return found


def resize(text, device, width):
    """The CDL text with `device` drawn `width` um wide."""
    lines, changed = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            line, count = WIDTH.subn(f"w={width:.2f}u", line)
            if count != 1:
                raise SweepError(f"{device} has {count} widths on its line")
            changed += 1
        lines.append(line)
    if changed != 1:
        raise SweepError(f"{device} is on {changed} lines of the CDL, not one")
    return "\n".join(lines) + "\n"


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


def execute(run, source, out):
    """Runs the contest bench on a resized copy of the CDL in the run's own folder."""
    folder = out / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    copy = folder / f"{CELL}.cdl"
    text = source.read_text()
    copy.write_text(resize(text, run.device, run.width) if run.device else text)
    command = [sys.executable, "-m", "ucslice.contest", "--cell", CELL, "--schematic", str(copy),
               "--output", OUTPUT, "--sigma", "0", "--models", f"mos_{run.corner}",
               "--vdd", f"{SUPPLY[run.corner]:.2f}", "--temp", f"{run.temp:g}",
               "--netlist", str(copy), "--dir", str(folder)]
    path = os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"PYTHONPATH": path})
    (folder / "contest.txt").write_text(result.stdout + result.stderr)
    return outcome(result.returncode, result.stdout, result.stderr, run.name)


def sweep(chosen, source, out, workers):
    """Every run in a pool; the first failed run stops the sweep."""
    results, stopped = {}, threading.Event()

    # A worker sets the stop itself, so that no queued run starts after a failure.
    def work(run):
        if stopped.is_set():
            return None
        try:
            return execute(run, source, out)
        except BaseException:
            stopped.set()
            raise

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, run): run for run in chosen}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except BaseException:
                for other in futures:
                    other.cancel()
                raise
    return results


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


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def figure(value):
    return value if value == LOST else f"{value:.3f}"


def width_table(title, device, rows):
    lines = [title, f"  {device + ' (um)':<10} {'set (ns)':>10} {'reset (ns)':>11}"]
    for width, found in sorted(rows, reverse=True):
        lines.append(f"  {width:<10.2f} {figure(found['set']):>10} {figure(found['reset']):>11}")
    return lines


def corner_table(results):
    lines = ["committed sizes",
             f"  {'corner':<7} {'vdd (V)':>8} {'temp (C)':>9} {'set (ns)':>10} {'reset (ns)':>11}"]
    for corner, temp in CHOSEN:
        found = results[corner, temp]
        lines.append(f"  {corner:<7} {SUPPLY[corner]:>8.2f} {temp:>9g} {figure(found['set']):>10} "
                     f"{figure(found['reset']):>11}")
    return lines


def width(value):
    return "none" if value is None else f"{value:.2f} um"


def report(results):
    """The tables and their findings; returns (lines, problems)."""
    lines, problems = [], []
    for label, device, kind, corner, temp, _ in SWEEPS:
        rows = [(run.width, found) for run, found in results.items() if run.sweep == label]
        lines += width_table(f"{label}: {device} at {corner}, {SUPPLY[corner]:.2f} V, {temp:g} C",
                             device, rows)
        try:
            widest, narrowest, widest_won, narrowest_won = bounds(rows, kind)
        except SweepError as error:
            problems.append(f"{label}: {error}")
            lines.append("")
            continue
        lines += [f"  widest {device} that loses the {kind}:    {width(widest)}",
                  f"  narrowest {device} that loses the {kind}: {width(narrowest)}",
                  f"  widest {device} that wins the {kind}:     {width(widest_won)}",
                  f"  narrowest {device} that wins the {kind}:  {width(narrowest_won)}", ""]
        if label == "write" and widest is None:
            problems.append(f"write: no {device} width loses the {kind} contest")

    chosen = {(run.corner, run.temp): found for run, found in results.items() if run.sweep == "chosen"}
    lines += corner_table(chosen)
    for (corner, temp), found in chosen.items():
        problems += [f"committed sizes lose the {kind} contest at {corner} and {temp:g} C"
                     for kind in KINDS if found[kind] == LOST]
    return lines, problems


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True)
    except FileNotFoundError:
        return "unknown (git is not installed)"
    return result.stdout.strip() if result.returncode == 0 else "unknown (not a git checkout)"


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="emc8cc_sweep")
    parser.add_argument("--cdl", default=str(ROOT / "cells" / f"{CELL}.cdl"))
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    source, out = Path(args.cdl).resolve(), Path(args.out).resolve()
    chosen = runs()
    try:
        if not source.is_file():
            raise SweepError(f"CDL {source} is missing")
        text = source.read_text()
        for device in {run.device for run in chosen if run.device}:
            resize(text, device, 1.0)
        print(f"date     {datetime.date.today().isoformat()}")
        print(f"commit   {revision()}")
        print(f"command  {shlex.join(['benches/emc8cc_sweep.py', *(sys.argv[1:] if argv is None else argv)])}")
        print(f"runs     {len(chosen)} at sigma 0 with {args.workers} workers")
        print()
        results = sweep(chosen, source, out, args.workers)
    except (SweepError, OSError, UnicodeDecodeError) as error:
        print(f"emc8cc_sweep: {error}", file=sys.stderr)
        return 1

    lines, problems = report(results)
    print("\n".join(lines))
    for problem in problems:
        print(f"emc8cc_sweep: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
