# ==============================================================================
# contest.py : write and pulse contests at k-sigma mismatch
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

from ucslice import cdl, kit, liberty, logic, mismatch

OPTIONS       = "reltol=1e-4 abstol=1e-13 vntol=1e-7"
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE   = re.compile(rf"^\s*(ucm_\w+)\s*=\s*({NUMBER})(?:\s|$)")
VOLTAGE = re.compile(rf"^\s*v\(([^)]+)\)\s*=\s*({NUMBER})(?:\s|$)", re.I)
ALTERED = re.compile(rf"^\s*@n\.xdut\.([^.\s]+)\.n\w+\[(delvto|factuo)\]\s*=\s*({NUMBER})(?:\s|$)", re.I)
FAILURE = re.compile(r"(?i)^\s*(error|warning)\b|failed!|timestep too small|aborted|"
                     r"no such|unknown|could not|cannot|singular matrix")

# input level at the end of each contest
KINDS   = {"set": 1, "reset": 0}
SETTLED = 0.1         # share of the supply that counts as at a rail
DRAWN   = 0.2e-12     # s, drawn pulse width against the one asked for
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
    preset: str = None  # pulse contests: input high from the start, which writes the old level


def chosen_output(schematic, outputs, output):
    """The named output, or the only one; it must have a *.FUNCTION."""
    if output is None:
        if len(outputs) != 1:
            raise ContestError(f"{schematic.name} has outputs {' '.join(outputs) or 'none'}; name one with --output")
        output = outputs[0]
    if output not in outputs or output not in schematic.functions:
        raise ContestError(f"{schematic.name} has no output {output} with a *.FUNCTION")
    return output


def plan(schematic, kind, output=None, last=None):
    """Inputs from every one at the old level to every one at the new, `last` moving last."""
    inputs = [pin for pin in schematic.ports if schematic.pininfo.get(pin) == "I"]
    outputs = [pin for pin in schematic.ports if schematic.pininfo.get(pin) == "O"]
    if not inputs:
        raise ContestError(f"{schematic.name} has no inputs")
    output = chosen_output(schematic, outputs, output)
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


def pulse_plan(schematic, pin, preset, output=None):
    """A high pulse on `pin` with every other input low, from the level that a pulse on `preset` writes."""
    inputs = [name for name in schematic.ports if schematic.pininfo.get(name) == "I"]
    outputs = [name for name in schematic.ports if schematic.pininfo.get(name) == "O"]
    for name in (pin, preset):
        if name not in inputs:
            raise ContestError(f"{schematic.name} has no input {name}")
    if pin == preset:
        raise ContestError(f"{pin} cannot both write the contest and preset the old level")
    output = chosen_output(schematic, outputs, output)
    behaviour = logic.Behaviour(inputs, {name: schematic.functions[name] for name in outputs})
    at = behaviour.outputs.index(output)

    def vector(high):
        return tuple(int(name == high) for name in inputs)

    def settle(levels, level):
        return behaviour.settle(levels, {name: level for name in outputs})[at]

    rest = vector(None)
    preset_levels = {settle(vector(preset), level) for level in (0, 1)}
    if len(preset_levels) != 1:
        raise ContestError(f"{schematic.name}: {preset} high does not fix {output}")
    before = preset_levels.pop()
    after = settle(vector(pin), before)
    if after == before or settle(rest, before) != before or settle(rest, after) != after:
        raise ContestError(f"{schematic.name}: a pulse on {pin} does not move {output} from {before} "
                           f"and leave it there, with {preset} first writing {before}")
    kind = "set" if after == 1 else "reset"
    return Plan(kind, inputs, output, pin, dict(zip(inputs, rest)), dict(zip(inputs, vector(pin))),
                before, after, preset)


@dataclass
class Pulse:
    width: float      # s, 50 % to 50 %
    rise: float       # s, rising edge, rail to rail
    fall: float       # s, falling edge, rail to rail


def attribute(library, name):
    value = library.attributes.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ContestError(f"{library.path}: library {name} is {value!r}, not a number")
    return float(value)


def liberty_pulse(path, cell, pin):
    """The min_pulse_width of a high pulse on `pin`, at the first (least) transition of its table.

    The edges are that transition taken to rail to rail by the library's slew
    thresholds and derate.
    """
    try:
        library = liberty.read(path)
        group = liberty.pins(liberty.cell(library, cell)).get(pin)
        if group is None:
            raise ContestError(f"{path}: cell {cell} has no pin {pin}")
        found = [(timing, child) for timing in group.children("timing")
                 if str(timing.attributes.get("timing_type", "")) == "min_pulse_width"
                 for child in timing.children("rise_constraint")]
        if len(found) != 1:
            raise ContestError(f"{path}: pin {pin} of {cell} has {len(found)} min_pulse_width "
                               "rise_constraint tables, not one")
        timing, constraint = found[0]
        related = str(timing.attributes.get("related_pin", ""))
        if related.split() != [pin]:
            raise ContestError(f"{path}: the min_pulse_width of pin {pin} of {cell} has related_pin "
                               f"{related!r}, not {pin}")
        table = constraint.table
        if table is None or len(table.indices) != 1:
            raise ContestError(f"{path}: the min_pulse_width of pin {pin} of {cell} is no table of one index")
        unit = liberty.time_unit(library) * 1e-9
        slew, width = table.indices[0][0] * unit, table.values[0][0] * unit
        for name in ("input_threshold_pct_rise", "input_threshold_pct_fall"):
            if attribute(library, name) != 50:
                raise ContestError(f"{path}: library {name} is not 50, where the bench measures widths")
        derate = attribute(library, "slew_derate_from_library")
        edges = []
        for sense in ("rise", "fall"):
            share = (attribute(library, f"slew_upper_threshold_pct_{sense}")
                     - attribute(library, f"slew_lower_threshold_pct_{sense}")) / 100
            if not 0 < share <= 1:
                raise ContestError(f"{path}: library slew thresholds of the {sense} span {share:.0%}")
            edges.append(slew * derate / share)
    except liberty.LibertyError as error:
        raise ContestError(str(error)) from None
    if not (slew > 0 and derate > 0 and width > 0):
        raise ContestError(f"{path}: the min_pulse_width of pin {pin} of {cell} is {width:.4g} s "
                           f"at a transition of {slew:.4g} s, derate {derate:g}")
    return Pulse(width, *edges)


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
    lines += shift_lines(netlist, shifted, "alter")
    step = options.step_ps * 1e-12
    out, sense = node(contest.output), ("fall", "rise")[contest.after]
    edge = ("fall", "rise")[contest.end[contest.last]]
    # the run goes one step past the last measure, which ngspice misses when it falls on the stop time
    lines += [f"tran {step:.4e} {stop + step:.6e} 0 {step:.4e}",
              f"meas tran ucm_delay trig v({node(contest.last)}) val={middle:.6g} td={last:.6e} {edge}=1 "
              f"targ v({out}) val={middle:.6g} td={last:.6e} {sense}=1",
              f"meas tran ucm_before find v({out}) at={last:.6e}",
              f"meas tran ucm_end find v({out}) at={stop:.6e}"]
    lines += shift_lines(netlist, shifted, "print")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shift_lines(netlist, shifted, command):
    """alter (to the shifts) or print lines of each shifted device's delvto and factuo."""
    models = {device.name: device.model for device in netlist.devices}
    lines = []
    for name, (delvto, factuo) in shifted.items():
        path = f"@n.xdut.{name.lower()}.n{models[name]}"
        if command == "alter":
            lines += [f"alter {path}[delvto] = {delvto:.9e}", f"alter {path}[factuo] = {factuo:.9e}"]
        else:
            lines += [f"print {path}[delvto]", f"print {path}[factuo]"]
    return lines


def pulse_times(pulse, options):
    """Fall of the preset input, rise of the pulse, start of its fall and the stop time, in s."""
    if pulse.width < (pulse.rise + pulse.fall) / 2:
        raise ContestError(f"a pulse of {pulse.width * 1e12:.4g} ps is shorter than its edges of "
                           f"{pulse.rise * 1e12:.4g} and {pulse.fall * 1e12:.4g} ps")
    preset = pulse.fall
    rise = preset + pulse.fall + options.settle_ns * 1e-9
    fall = rise + pulse.rise / 2 + pulse.width - pulse.fall / 2
    return preset, rise, fall, fall + pulse.fall + options.window_ns * 1e-9


def pulse_deck(setup, schematic, netlist, contest, shifted, pulse, options):
    vdd, middle = setup.vdd, setup.vdd / 2
    preset, rise, fall, stop = pulse_times(pulse, options)
    lines = [f"* {netlist.name} {contest.kind} contest, {pulse.width * 1e12:.4g} ps pulse on {contest.last}",
             f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             f".option {OPTIONS}", dut(schematic, netlist), *supplies(vdd)]
    for pin in contest.inputs:
        if pin == contest.last:
            points = f"{rise:.6e} 0 {rise + pulse.rise:.6e} {vdd:g} {fall:.6e} {vdd:g} {fall + pulse.fall:.6e} 0"
            lines.append(f"vin{node(pin)} {node(pin)} 0 pwl(0 0 {points})")
        elif pin == contest.preset:
            lines.append(f"vin{node(pin)} {node(pin)} 0 pwl(0 {vdd:g} {preset:.6e} {vdd:g} {preset + pulse.fall:.6e} 0)")
        else:
            lines.append(f"vin{node(pin)} {node(pin)} 0 0")
    lines.append(f"cload {node(contest.output)} 0 {options.load_ff:g}f")
    lines.append(".control")
    lines += shift_lines(netlist, shifted, "alter")
    step = min(options.step_ps * 1e-12, pulse.rise / 10, pulse.fall / 10)
    out, sense = node(contest.output), ("fall", "rise")[contest.after]
    lines += [f"tran {step:.4e} {stop + step:.6e} 0 {step:.4e}",
              f"meas tran ucm_delay trig v({node(contest.last)}) val={middle:.6g} td={rise:.6e} rise=1 "
              f"targ v({out}) val={middle:.6g} td={rise:.6e} {sense}=1",
              f"meas tran ucm_width trig v({node(contest.last)}) val={middle:.6g} td={rise:.6e} rise=1 "
              f"targ v({node(contest.last)}) val={middle:.6g} td={rise:.6e} fall=1",
              f"meas tran ucm_before find v({out}) at={rise:.6e}",
              f"meas tran ucm_end find v({out}) at={stop:.6e}"]
    lines += shift_lines(netlist, shifted, "print")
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


def contest(setup, schematic, netlist, spreads, kind, options, pulse=None, chosen=None):
    """The time from the last input edge to the output edge, in ns; a lost contest raises ContestLost.

    A pulse contest passes its Pulse and its plan from pulse_plans().
    """
    chosen = chosen or plan(schematic, kind, options.output, options.last)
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

    if pulse:
        deck = pulse_deck(setup, schematic, netlist, chosen, shifted, pulse, options)
        window = pulse.width * 1e9 + options.window_ns
    else:
        deck, window = tran_deck(setup, schematic, netlist, chosen, shifted, options), options.window_ns
    text = run_deck(setup, kind, deck)
    where = f"{netlist.name} {kind} contest"
    try:
        values = printed(text, allowed=("ucm_delay",))
    except ContestError as error:
        raise ContestError(f"{where}: {error}; see {setup.folder / kind}.log") from None
    check_shifts(text, shifted, where)
    if pulse:
        check_width(values, pulse, where)
    return judge(values, chosen, setup.vdd, window, where)


def check_width(values, pulse, where):
    """The pulse that ngspice drew must be as wide as asked, within DRAWN."""
    drawn = values.get("ucm_width")
    if drawn is None:
        raise ContestError(f"{where}: ngspice printed no ucm_width")
    if abs(drawn - pulse.width) > DRAWN:
        raise ContestError(f"{where}: the pulse is {drawn * 1e12:.4g} ps wide, not {pulse.width * 1e12:.4g} ps")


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


def pulse_plans(schematic, pins, output=None):
    """{kind: plan} of the two pulse inputs, each preset by the other."""
    if len(pins) != 2:
        raise ContestError(f"a pulse contest takes two inputs, one that sets and one that resets, not {' '.join(pins)}")
    plans = {}
    for pin, preset in (pins, pins[::-1]):
        chosen = pulse_plan(schematic, pin, preset, output)
        if chosen.kind in plans:
            raise ContestError(f"pulses on {' and '.join(pins)} both {chosen.kind} {chosen.output}")
        plans[chosen.kind] = chosen
    return plans


def least_width(setup, schematic, netlist, spreads, chosen, options, low, high, steps):
    """The least width in s, within (high - low) / 2**steps, of a pulse that wins; None if `high` loses.

    `low` must lose; the search halves the range a fixed number of times.
    """
    ramp = options.ramp_ns * 1e-9

    def wins(width):
        try:
            contest(setup, schematic, netlist, spreads, chosen.kind, options, Pulse(width, ramp, ramp), chosen)
        except ContestLost:
            return False
        return True

    if not wins(high):
        return None
    if wins(low):
        raise ContestError(f"{chosen.kind}: a pulse of {low * 1e12:.4g} ps already wins; start lower")
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if wins(middle) else (middle, high)
    return high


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
    pulses = parser.add_argument_group("pulse contests")
    pulses.add_argument("--pulse", action="append", metavar="PIN",
                        help="twice: the inputs whose high pulses set and reset the output")
    pulses.add_argument("--lib", help="Liberty with the min_pulse_width of each, {corner} for SIGNOFF_CORNER")
    standalone = parser.add_argument_group("standalone runs, outside sign-off")
    standalone.add_argument("--models", help="section of cornerMOSlv.lib, such as mos_sf")
    standalone.add_argument("--vdd", type=float)
    standalone.add_argument("--temp", type=float)
    standalone.add_argument("--netlist", help="netlist with .subckt CELL; a .cdl is converted")
    standalone.add_argument("--dir", help="run folder (default build/contest/CELL_MODELS_TEMP)")
    standalone.add_argument("--width-ps", type=float, help="pulse width in place of the Liberty's, edges of --ramp-ns")
    standalone.add_argument("--least-ps", type=float, nargs=2, metavar=("LOW", "HIGH"),
                            help="search the least pulse width that wins, from a losing LOW and a winning HIGH")
    standalone.add_argument("--steps", type=int, default=6, help="halvings of the search range")
    args = parser.parse_args(argv)
    for name in ("load_ff", "ramp_ns", "settle_ns", "window_ns", "step_ps"):
        if not getattr(args, name) > 0:
            parser.error(f"--{name.replace('_', '-')} must be positive")
    if args.sigma < 0:
        parser.error("--sigma must not be negative")
    if args.width_ps is not None and not args.width_ps > 0:
        parser.error("--width-ps must be positive")
    if args.least_ps and not 0 < args.least_ps[0] < args.least_ps[1]:
        parser.error("--least-ps needs 0 < LOW < HIGH")
    if args.steps < 1:
        parser.error("--steps must be at least 1")
    if not args.pulse and (args.lib or args.width_ps is not None or args.least_ps):
        parser.error("--lib, --width-ps and --least-ps belong to pulse contests (--pulse)")
    if not args.models and (args.width_ps is not None or args.least_ps):
        parser.error("--width-ps and --least-ps are for standalone runs; under sign-off the Liberty gives the width")
    return args


def widths(args, plans):
    """{kind: Pulse} from --width-ps or from the Liberty of the running corner."""
    if args.width_ps is not None:
        ramp = args.ramp_ns * 1e-9
        return {kind: Pulse(args.width_ps * 1e-12, ramp, ramp) for kind in plans}
    if not args.lib:
        raise ContestError("no pulse width: give --lib (or --width-ps in a standalone run)")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if "{corner}" in args.lib and not corner:
        raise ContestError("--lib has {corner} in it, and SIGNOFF_CORNER is not set")
    path = args.lib.format(corner=corner)
    return {kind: liberty_pulse(path, args.cell, chosen.last) for kind, chosen in plans.items()}


def main(argv=None):
    args = arguments(argv)
    try:
        schematic = cdl.read(args.schematic or f"cells/{args.cell}.cdl", args.cell)
        plans = pulse_plans(schematic, args.pulse, args.output) if args.pulse else None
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
        pulses = widths(args, plans) if plans and not args.least_ps else {}
    except (ContestError, cdl.CdlError, mismatch.MismatchError, logic.LogicError) as error:
        print(f"contest: {error}", file=sys.stderr)
        return 1
    status = 0
    for kind in KINDS:
        try:
            if args.least_ps:
                low, high = (value * 1e-12 for value in args.least_ps)
                found = least_width(setup, schematic, netlist, spreads, plans[kind], args, low, high, args.steps)
                if found is None:
                    print(f"contest: {kind}: a pulse of {args.least_ps[1]:g} ps loses", file=sys.stderr)
                    status = 1
                else:
                    print(f"{kind}_least_ps = {found * 1e12:.6g}", flush=True)
                continue
            if plans:
                print(f"{kind}_width_ps = {pulses[kind].width * 1e12:.6g}", flush=True)
            value = contest(setup, schematic, netlist, spreads, kind, args, pulses.get(kind),
                            plans[kind] if plans else None)
            print(f"{kind}_ns = {value:.6g}", flush=True)
        except ContestLost as error:
            # A lost contest prints no figure, so that its row fails; the simulation itself ran.
            print(f"contest: {error}", file=sys.stderr)
        except (ContestError, mismatch.MismatchError, logic.LogicError) as error:
            print(f"contest: {kind}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
