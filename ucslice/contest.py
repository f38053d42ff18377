# ==============================================================================
# contest.py : write contest of a C-element at k-sigma mismatch
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ucslice import cdl, kit, logic, mismatch

OPTIONS       = "reltol=1e-4 abstol=1e-13 vntol=1e-7"
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE   = re.compile(rf"^\s*(ucm_\w+)\s*=\s*({NUMBER})(?:\s|$)")
VOLTAGE = re.compile(rf"^\s*v\(([^)]+)\)\s*=\s*({NUMBER})(?:\s|$)", re.I)
ALTERED = re.compile(rf"^\s*@n\.xdut\.([^.\s]+)\.n\w+\[(delvto|factuo)\]\s*=\s*({NUMBER})(?:\s|$)", re.I)
FAILURE = re.compile(r"(?i)^\s*(error|warning)\b|failed!|timestep too small|aborted|"
                     r"no such|unknown|could not|cannot|singular matrix")

# input level at the end of each contest
KINDS   = {"set": 1, "reset": 0}
SETTLED = 0.1     # share of the supply that counts as at a rail
LOST    = "lost"


class ContestError(Exception):
    pass


class ContestLost(ContestError):
    pass


# ------------------------------------------------------------------------------
# where the decks run
# ------------------------------------------------------------------------------

@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    environment: dict


def number(text, name):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ContestError(f"{name} is {text!r}, not a number") from None


def signoff_setup():
    """The run that sign-off asks for, from its SIGNOFF_* variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ContestError(f"{' '.join(missing)} not set; outside sign-off, give --models, --vdd, "
                           "--temp and --netlist")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise ContestError("SPICE_USERINIT_DIR is not set, so ngspice would load no compiled models")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for kind, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise ContestError(f"sign-off {kind} {path} is missing")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(header.resolve(), netlist.resolve(), folder.resolve(),
                 number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"), os.environ | {"OMP_NUM_THREADS": "1"})


def standalone_setup(section, vdd, temp, netlist, folder, cell):
    """A run at a model section of the kit that sign-off's corners may not hold."""
    try:
        models = kit.models()
        sections = re.findall(r"(?im)^\s*\.lib\s+(\w+)\s*$", models.read_text())
        if section.lower() not in (name.lower() for name in sections):
            raise ContestError(f"{models} has no section {section} (it holds {', '.join(sections)})")
        netlist = Path(netlist)
        if not netlist.is_file():
            raise ContestError(f"netlist {netlist} is missing")
        folder = Path(folder).resolve()
        environment = os.environ | kit.start_up(folder)
    except kit.KitError as error:
        raise ContestError(str(error)) from None
    if netlist.suffix.lower() == ".cdl":
        netlist = convert(netlist, cell, folder / f"{cell}.spice")
    header = folder / "header.spice"
    header.write_text(f'.lib "{models}" {section}\n.temp {temp:g}\n.param vdd={vdd:g}\n')
    return Setup(header, netlist.resolve(), folder, vdd, environment)


def convert(schematic, cell, target):
    """The CDL's subcircuit with the kit's devices called as X instances, as ngspice needs."""
    text = Path(schematic).read_text()
    lines, inside = [f"* {cell} from {schematic}, M lines called as X instances"], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside and words and not line.startswith("*"):
            lines.append("X" + line if words[0][0] in "Mm" else line)
        if inside and words and words[0].lower().startswith(".ends"):
            inside = False
    if len(lines) == 1:
        raise ContestError(f"{schematic} holds no .subckt {cell}")
    target.write_text("\n".join(lines) + "\n")
    return target


# ------------------------------------------------------------------------------
# the contest
# ------------------------------------------------------------------------------

@dataclass
class Plan:
    kind: str
    inputs: list
    output: str
    last: str
    start: dict       # pin: level before the first edge
    end: dict         # pin: level after the last edge
    before: int       # output level before the last edge
    after: int        # output level after it


def plan(schematic, kind, output=None, last=None):
    """Inputs from every one at the old level to every one at the new, `last` moving last."""
    inputs = [pin for pin in schematic.ports if schematic.pininfo.get(pin) == "I"]
    outputs = [pin for pin in schematic.ports if schematic.pininfo.get(pin) == "O"]
    if not inputs:
        raise ContestError(f"{schematic.name} has no inputs")
    if output is None:
        if len(outputs) != 1:
            raise ContestError(f"{schematic.name} has outputs {' '.join(outputs) or 'none'}; name one with --output")
        output = outputs[0]
    if output not in outputs or output not in schematic.functions:
        raise ContestError(f"{schematic.name} has no output {output} with a *.FUNCTION")
    last = last or inputs[-1]
    if last not in inputs:
        raise ContestError(f"{schematic.name} has no input {last}")
    behaviour = logic.Behaviour(inputs, {pin: schematic.functions[pin] for pin in outputs})
    new = KINDS[kind]
    at = behaviour.outputs.index(output)
    start = tuple(1 - new for _ in inputs)
    held = behaviour.settle(start, {pin: 1 - new for pin in outputs})
    middle = tuple(new if pin != last else 1 - new for pin in inputs)
    waiting = behaviour.settle(middle, dict(zip(outputs, held)))
    final = behaviour.settle(tuple(new for _ in inputs), dict(zip(outputs, waiting)))
    if held[at] != waiting[at] or waiting[at] == final[at]:
        raise ContestError(f"{schematic.name}: {output} goes {held[at]}, {waiting[at]}, {final[at]} over the "
                           f"{kind} sequence, so it does not switch on the last edge, of {last}")
    return Plan(kind, inputs, output, last, dict(zip(inputs, start)), dict(zip(inputs, (new,) * len(inputs))),
                waiting[at], final[at])


def node(pin):
    return pin.lower()


def dut(schematic, netlist):
    if [port.lower() for port in schematic.ports] != netlist.ports:
        raise ContestError(f"ports {' '.join(netlist.ports)} of the netlist differ from the schematic's "
                           f"{' '.join(schematic.ports)}")
    return f"xdut {' '.join(node(port) for port in schematic.ports)} {netlist.name}"


def supplies(vdd):
    return [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]


def op_deck(setup, schematic, netlist, contest):
    """Operating point of the written state, to tell each device's side."""
    vdd = setup.vdd
    nets = sorted({net for device in netlist.devices for net in (device.drain, device.gate, device.source)})
    lines = [f"* {netlist.name} {contest.kind} contest, written state",
             f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             f".option {OPTIONS}", dut(schematic, netlist), *supplies(vdd)]
    lines += [f"vin{node(pin)} {node(pin)} 0 {contest.end[pin] * vdd:g}" for pin in contest.inputs]
    lines.append(f".nodeset v({node(contest.output)})={contest.after * vdd:g}")
    lines += [".control", "op"]
    for net in nets:
        lines.append(f"print v({net if net in netlist.ports else 'xdut.' + net})")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def times(options):
    """Start of the first edges and of the last edge, and the stop time, in s."""
    ramp = options.ramp_ns * 1e-9
    first = ramp
    last = first + ramp + options.settle_ns * 1e-9
    return first, last, last + ramp + options.window_ns * 1e-9


def source(pin, contest, vdd, edge, ramp):
    old, new = contest.start[pin] * vdd, contest.end[pin] * vdd
    return f"vin{node(pin)} {node(pin)} 0 pwl(0 {old:g} {edge:.6e} {old:g} {edge + ramp:.6e} {new:g})"


def tran_deck(setup, schematic, netlist, contest, shifted, options):
    vdd, middle = setup.vdd, setup.vdd / 2
    first, last, stop = times(options)
    lines = [f"* {netlist.name} {contest.kind} contest, last edge {contest.last}",
             f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             f".option {OPTIONS}", dut(schematic, netlist), *supplies(vdd)]
    for pin in contest.inputs:
        lines.append(source(pin, contest, vdd, last if pin == contest.last else first, options.ramp_ns * 1e-9))
    lines.append(f"cload {node(contest.output)} 0 {options.load_ff:g}f")
    lines.append(f".ic v({node(contest.output)})={contest.before * vdd:g}")
    lines.append(".control")
    devices = {device.name: device for device in netlist.devices}
    for name, (delvto, factuo) in shifted.items():
        path = f"@n.xdut.{name.lower()}.n{devices[name].model}"
        lines += [f"alter {path}[delvto] = {delvto:.9e}", f"alter {path}[factuo] = {factuo:.9e}"]
    step = options.step_ps * 1e-12
    out, sense = node(contest.output), ("fall", "rise")[contest.after]
    edge = ("fall", "rise")[contest.end[contest.last]]
    # the run goes one step past the last measure, which ngspice misses when it falls on the stop time
    lines += [f"tran {step:.4e} {stop + step:.6e} 0 {step:.4e}",
              f"meas tran ucm_delay trig v({node(contest.last)}) val={middle:.6g} td={last:.6e} {edge}=1 "
              f"targ v({out}) val={middle:.6g} td={last:.6e} {sense}=1",
              f"meas tran ucm_before find v({out}) at={last:.6e}",
              f"meas tran ucm_end find v({out}) at={stop:.6e}"]
    for name in shifted:
        path = f"@n.xdut.{name.lower()}.n{devices[name].model}"
        lines += [f"print {path}[delvto]", f"print {path}[factuo]"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(setup, name, deck):
    (setup.folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=setup.folder, capture_output=True,
                                text=True, env=setup.environment)
    except FileNotFoundError:
        raise ContestError("ngspice is not installed") from None
    text = result.stdout + result.stderr
    (setup.folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise ContestError(f"ngspice exited with {result.returncode}; see {setup.folder / name}.log")
    return text


def failures(text, allowed=()):
    """Failure lines of a log, less those that name a measure in `allowed`."""
    found = []
    for line in text.splitlines():
        if FAILURE.search(line) and not any(re.search(rf"\b{name}\b", line) for name in allowed):
            found.append(line.strip())
    return found


def printed(text, allowed=()):
    """{name: value} of the ucm_ measures of a log.

    A failure line, other than of a measure in `allowed`, a name printed twice
    or a value that is no finite number raises ContestError.
    """
    bad = failures(text, allowed=allowed)
    if bad:
        raise ContestError(bad[0])
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in found:
                raise ContestError(f"{name} was printed twice")
            if not math.isfinite(value):
                raise ContestError(f"{name} is {value}")
            found[name] = value
    return found


def voltages(setup, text, name):
    bad = failures(text)
    if bad:
        raise ContestError(f"operating point: {bad[0]}; see {setup.folder / name}.log")
    found = {}
    for line in text.splitlines():
        match = VOLTAGE.match(line)
        if match:
            net = match.group(1).lower()
            found[net[len("xdut."):] if net.startswith("xdut.") else net] = float(match.group(2))
        elif re.match(r"\s*v\(", line, re.I):
            raise ContestError(f"operating point: cannot read {line.strip()!r}; see {setup.folder / name}.log")
    return found


def check_shifts(text, shifted, where):
    printed = {}
    for line in text.splitlines():
        match = ALTERED.match(line)
        if match:
            printed[match.group(1).lower(), match.group(2).lower()] = float(match.group(3))
    for name, wanted in shifted.items():
        for key, value in zip(("delvto", "factuo"), wanted):
            got = printed.get((name.lower(), key))
            if got is None or not math.isclose(got, value, rel_tol=1e-5, abs_tol=1e-9):
                raise ContestError(f"{where}: {name} holds {key} {got}, not the {value:.6g} altered in")


def contest(setup, schematic, netlist, spreads, kind, options):
    """The time from the last input edge to the output edge, in ns; a lost contest raises ContestLost."""
    chosen = plan(schematic, kind, options.output, options.last)
    if options.sigma:
        text = run_deck(setup, f"{kind}_op", op_deck(setup, schematic, netlist, chosen))
        found = voltages(setup, text, f"{kind}_op")
        written = {node(pin): level for pin, level in chosen.end.items()} | {node(chosen.output): chosen.after}
        signs = mismatch.directions(netlist, found, setup.vdd, expected=written)
    else:
        # with no shift, no device needs a direction
        signs = {name: 1 for group in mismatch.groups(netlist) for name in group.names}
    shifted = mismatch.shifts(netlist, spreads, signs, options.sigma)
    rows = [f"{'device':<10} {'side':<9} {'delvto_v':>12} {'factuo':>10}"]
    for name, (delvto, factuo) in shifted.items():
        rows.append(f"{name:<10} {('stronger', 'weaker')[signs[name] > 0]:<9} {delvto:>12.6f} {factuo:>10.6f}")
    (setup.folder / f"{kind}_shifts.txt").write_text("\n".join(rows) + "\n")

    text = run_deck(setup, kind, tran_deck(setup, schematic, netlist, chosen, shifted, options))
    where = f"{netlist.name} {kind} contest"
    try:
        values = printed(text, allowed=("ucm_delay",))
    except ContestError as error:
        raise ContestError(f"{where}: {error}; see {setup.folder / kind}.log") from None
    check_shifts(text, shifted, where)
    return judge(values, chosen, setup.vdd, options.window_ns, where)


def judge(values, chosen, vdd, window_ns, where):
    """The contest's time in ns from its measures, or the reason it has none."""
    for name in ("ucm_before", "ucm_end"):
        if name not in values:
            raise ContestError(f"{where}: ngspice printed no {name}")
    out = chosen.output
    if abs(values["ucm_before"] - chosen.before * vdd) > SETTLED * vdd:
        raise ContestError(f"{where}: {out} is at {values['ucm_before']:.4g} V before the last edge, "
                           f"not at its level {chosen.before}")
    if "ucm_delay" not in values:
        raise ContestLost(f"{where} lost: {out} never crossed half supply in {window_ns:g} ns "
                          f"and ends at {values['ucm_end']:.4g} V")
    if abs(values["ucm_end"] - chosen.after * vdd) > SETTLED * vdd:
        raise ContestLost(f"{where} lost: {out} crossed half supply but ends at {values['ucm_end']:.4g} V")
    if values["ucm_delay"] <= 0:
        raise ContestError(f"{where}: time {values['ucm_delay']:.4g} s is not positive")
    return values["ucm_delay"] * 1e9


def devices(setup, cell):
    """The kit's spreads and the netlist's transistors, checked to run in ngspice."""
    spreads = mismatch.read_kit()
    netlist = mismatch.read_netlist(setup.netlist, cell)
    running = [device.name for device in netlist.devices if device.name[0] not in "Xx"]
    if running:
        raise ContestError(f"{setup.netlist}: {' '.join(running)} are M lines, which ngspice cannot "
                           "run with the kit's subcircuit models")
    if shutil.which("ngspice") is None:
        raise ContestError("ngspice is not installed")
    return spreads, netlist


def standalone(cell, schematic, section, vdd, temp, folder, netlist=None, sigma=5.0, output=None):
    """{kind: time in ns, or LOST} of both contests outside sign-off, for sweeps.

    Anything but a lost contest that keeps a time from being measured raises
    ContestError.
    """
    if not sigma >= 0:
        raise ContestError(f"sigma {sigma} must not be negative")
    options = arguments(["--cell", cell, "--sigma", f"{sigma:g}"] + (["--output", output] if output else []))
    try:
        subckt = cdl.read(schematic, cell)
        setup = standalone_setup(section, vdd, temp, netlist or schematic, folder, cell)
        spreads, found = devices(setup, cell)
        results = {}
        for kind in KINDS:
            try:
                results[kind] = contest(setup, subckt, found, spreads, kind, options)
            except ContestLost:
                results[kind] = LOST
    except (cdl.CdlError, mismatch.MismatchError, logic.LogicError) as error:
        raise ContestError(str(error)) from None
    return results


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="ucslice.contest")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", help="CDL with the cell's pins and function (default cells/CELL.cdl)")
    parser.add_argument("--sigma", type=float, default=5.0, help="shift of every device against the write")
    parser.add_argument("--output", help="the output that the contest writes (default: the only one)")
    parser.add_argument("--last", help="the input that moves last (default: the last input pin)")
    parser.add_argument("--load-ff", type=float, default=10.0)
    parser.add_argument("--ramp-ns", type=float, default=0.1, help="input edge, rail to rail")
    parser.add_argument("--settle-ns", type=float, default=2.0, help="from the other inputs to the last edge")
    parser.add_argument("--window-ns", type=float, default=20.0, help="after the last edge")
    parser.add_argument("--step-ps", type=float, default=2.0, help="largest time step")
    standalone = parser.add_argument_group("standalone runs, outside sign-off")
    standalone.add_argument("--models", help="section of cornerMOSlv.lib, such as mos_sf")
    standalone.add_argument("--vdd", type=float)
    standalone.add_argument("--temp", type=float)
    standalone.add_argument("--netlist", help="netlist with .subckt CELL; a .cdl is converted")
    standalone.add_argument("--dir", help="run folder (default build/contest/CELL_MODELS_TEMP)")
    args = parser.parse_args(argv)
    for name in ("load_ff", "ramp_ns", "settle_ns", "window_ns", "step_ps"):
        if not getattr(args, name) > 0:
            parser.error(f"--{name.replace('_', '-')} must be positive")
    if args.sigma < 0:
        parser.error("--sigma must not be negative")
    return args


def main(argv=None):
    args = arguments(argv)
    try:
        schematic = cdl.read(args.schematic or f"cells/{args.cell}.cdl", args.cell)
        if args.models:
            missing = [flag for flag in ("vdd", "temp", "netlist") if getattr(args, flag) is None]
            if missing:
                raise ContestError(f"--models needs {' '.join('--' + flag for flag in missing)}")
            temp = f"{args.temp:g}".replace("-", "m")
            folder = args.dir or f"build/contest/{args.cell}_{args.models}_{temp}"
            setup = standalone_setup(args.models, args.vdd, args.temp, args.netlist, folder, args.cell)
        else:
            setup = signoff_setup()
        spreads, netlist = devices(setup, args.cell)
    except (ContestError, cdl.CdlError, mismatch.MismatchError) as error:
        print(f"contest: {error}", file=sys.stderr)
        return 1
    status = 0
    for kind in KINDS:
        try:
            print(f"{kind}_ns = {contest(setup, schematic, netlist, spreads, kind, args):.6g}", flush=True)
        except ContestLost as error:
            # A lost contest prints no figure, so that its row fails; the simulation itself ran.
            print(f"contest: {error}", file=sys.stderr)
        except (ContestError, mismatch.MismatchError, logic.LogicError) as error:
            print(f"contest: {kind}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
