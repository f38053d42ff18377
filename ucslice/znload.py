# ==============================================================================
# znload.py : ZN load bench of the cross-coupled EMC gates
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ucslice import cdl, contest, liberty

OPTIONS   = "reltol=1e-4 abstol=1e-13 vntol=1e-7"
NUMBER    = contest.NUMBER
SETTLED   = 0.1       # share of the supply that counts as at a rail
AGREE_S   = 1e-12     # the replay must cross where the first pass did

# input level at the end of each write
KINDS = {"set": 1, "reset": 0}

# standalone corners of the search: model section, supply, temperature
SEARCH_CORNERS = (("mos_tt", 1.20, -40), ("mos_tt", 1.20, 125), ("mos_ss", 1.08, -40), ("mos_ss", 1.08, 125))
SEARCH_LOADS_FF = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 20, 40, 80, 160, 300)


class ZnLoadError(Exception):
    pass


class WriteLost(ZnLoadError):
    pass


# ------------------------------------------------------------------------------
# circuit
# ------------------------------------------------------------------------------

@dataclass
class Circuit:
    cell: str
    ports: list
    inputs: list
    output: str        # the stored output, which drives the receiver
    loaded: str        # the output loaded to its max_capacitance
    withdrawn: str     # the input that moves back after the write
    receiver: str
    receiver_ports: list
    receiver_in: str
    receiver_out: str
    load: float        # F on the loaded output


def pins(schematic, direction):
    return [pin for pin in schematic.ports if schematic.pininfo.get(pin) == direction]


def circuit(schematic, receiver, load, output="Z", loaded="ZN", withdrawn=None):
    inputs, outputs = pins(schematic, "I"), pins(schematic, "O")
    for pin, what in ((output, "output"), (loaded, "loaded output")):
        if pin not in outputs:
            raise ZnLoadError(f"{schematic.name} has no output {pin} for the {what}")
    if output == loaded:
        raise ZnLoadError(f"the output that drives the receiver and the loaded output are both {output}")
    if not inputs:
        raise ZnLoadError(f"{schematic.name} has no inputs")
    # one of the inputs that moved first, since withdrawing the last, which has only just
    # moved, lets Z dip less
    withdrawn = withdrawn or inputs[0]
    if withdrawn not in inputs:
        raise ZnLoadError(f"{schematic.name} has no input {withdrawn}")
    receiver_in, receiver_out = pins(receiver, "I"), pins(receiver, "O")
    if len(receiver_in) != 1 or len(receiver_out) != 1:
        raise ZnLoadError(f"the receiver {receiver.name} needs one input and one output")
    for name, ports in ((schematic.name, schematic.ports), (receiver.name, receiver.ports)):
        if not {"VDD", "VSS"} <= set(ports):
            raise ZnLoadError(f"{name} has no VDD and VSS ports")
    if not (isinstance(load, float) and math.isfinite(load) and load > 0):
        raise ZnLoadError(f"the load on {loaded} is {load!r}, not a capacitance above 0")
    return Circuit(schematic.name, list(schematic.ports), inputs, output, loaded, withdrawn,
                   receiver.name, list(receiver.ports), receiver_in[0], receiver_out[0], load)


def liberty_load(path, cell, pin):
    """The max_capacitance of the cell's pin in F, as the Liberty states it."""
    try:
        library = liberty.read(path)
        group = liberty.pins(liberty.cell(library, cell)).get(pin)
        if group is None:
            raise ZnLoadError(f"{path}: cell {cell} has no pin {pin}")
        value = group.attributes.get("max_capacitance")
        if value is None:
            raise ZnLoadError(f"{path}: pin {pin} of {cell} has no max_capacitance")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ZnLoadError(f"{path}: max_capacitance {value!r} of {cell} pin {pin} is no capacitance above 0")
        return float(value) * liberty.capacitive_load_unit(library) * 1e-12
    except liberty.LibertyError as error:
        raise ZnLoadError(str(error)) from None


def check_ports(netlists, circuit_):
    for cell, ports in ((circuit_.cell, circuit_.ports), (circuit_.receiver, circuit_.receiver_ports)):
        found = subckt_ports(netlists, cell)
        if found != [port.lower() for port in ports]:
            raise ZnLoadError(f"ports {' '.join(found)} of {cell} in the netlist differ from the "
                              f"schematic's {' '.join(ports)}")


def subckt_ports(paths, cell):
    """The ports of .subckt CELL, lower case, from the first of the files that holds it."""
    for path in paths:
        for _, line in cdl.logical_lines(Path(path).read_text()):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                return [word.lower() for word in words[2:] if "=" not in word]
    raise ZnLoadError(f"no .subckt {cell} in {' '.join(map(str, paths))}")


# ------------------------------------------------------------------------------
# where the decks run
# ------------------------------------------------------------------------------

@dataclass
class Setup:
    header: Path
    netlists: list
    folder: Path
    vdd: float
    environment: dict


def signoff_setup():
    """The run that sign-off asks for, as the contest bench reads it."""
    try:
        found = contest.signoff_setup()
    except contest.ContestError as error:
        raise ZnLoadError(str(error)) from None
    return Setup(found.header, [found.netlist], found.folder, found.vdd, found.environment)


def standalone_setup(section, vdd, temp, netlists, folder, cells):
    """A run at a model section of the kit, outside sign-off; a .cdl netlist is converted."""
    if not netlists:
        raise ZnLoadError("no netlist of the cell and the receiver was given")
    found = []
    for netlist in map(Path, netlists):
        if not netlist.is_file():
            raise ZnLoadError(f"netlist {netlist} is missing")
        names = cells[:1]
        if netlist.suffix.lower() == ".cdl":
            names = [cell for cell in cells if re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist.read_text())]
            if len(names) != 1:
                raise ZnLoadError(f"{netlist} holds {len(names)} of the cells {' '.join(cells)}, not one")
        try:
            setup = contest.standalone_setup(section, vdd, temp, netlist, folder, names[0])
        except contest.ContestError as error:
            raise ZnLoadError(str(error)) from None
        found.append(setup.netlist)
    return Setup(setup.header, found, setup.folder, vdd, setup.environment)


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

@dataclass
class Timing:
    ramp: float        # s, every input edge, 0 to 100 %
    settle: float      # s, from the first inputs to the last
    write: float       # s, from the last input to the end of the first pass
    hold: float        # s, from the withdrawal to the end of the replay
    step: float        # s, largest time step

    def check(self):
        for name in ("ramp", "settle", "write", "hold", "step"):
            if not getattr(self, name) > 0:
                raise ZnLoadError(f"the {name} time must be positive")
        if self.settle < 4 * self.ramp:
            raise ZnLoadError("the first inputs need at least four ramps to settle before the last moves")

    def first(self):
        return self.ramp

    def last(self):
        return self.first() + self.ramp + self.settle


def node(pin):
    return pin.lower()


def source(pin, points, vdd):
    """PWL of an input from [(time, level)]."""
    words = [f"{time:.6e} {level * vdd:g}" for time, level in points]
    return f"vin{node(pin)} {node(pin)} 0 pwl(0 {points[0][1] * vdd:g} {' '.join(words)})"


def input_points(circuit_, pin, kind, timing, withdraw_at):
    new = KINDS[kind]
    start = timing.last() if pin == circuit_.inputs[-1] else timing.first()
    points = [(start, 1 - new), (start + timing.ramp, new)]
    if withdraw_at is not None and pin == circuit_.withdrawn:
        points += [(withdraw_at, new), (withdraw_at + timing.ramp, 1 - new)]
    return points


def connect(ports, names, which):
    """Bench nets of the ports of a subcircuit, in its order."""
    nets = []
    for port in ports:
        if port.lower() not in names:
            raise ZnLoadError(f"port {port} of {which} is not connected by the bench")
        nets.append(names[port.lower()])
    return nets


def deck(setup, circuit_, kind, timing, withdraw_at=None):
    """The write of one kind; with withdraw_at, the replay that moves the withdrawn input back then."""
    vdd, middle, new = setup.vdd, setup.vdd / 2, KINDS[kind]
    last = timing.last()
    stop = withdraw_at + timing.ramp + timing.hold if withdraw_at is not None else last + timing.write
    dut = {pin.lower(): node(pin) for pin in circuit_.ports} | {"vss": "vss", "vdd": "vdd"}
    receiver = {circuit_.receiver_in.lower(): node(circuit_.output), circuit_.receiver_out.lower(): "receiver",
                "vdd": "vdd", "vss": "vss"}
    title = "replay" if withdraw_at is not None else "first pass"
    lines = [f"* {circuit_.cell} {kind} with {circuit_.load * 1e15:g} fF on {circuit_.loaded}, {title}",
             f'.include "{setup.header}"', *(f'.include "{path}"' for path in setup.netlists),
             f".option {OPTIONS}",
             f"xdut {' '.join(connect(circuit_.ports, dut, circuit_.cell))} {circuit_.cell}",
             f"xreceiver {' '.join(connect(circuit_.receiver_ports, receiver, circuit_.receiver))} {circuit_.receiver}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             f"cload {node(circuit_.loaded)} 0 {circuit_.load:.6e}"]
    lines += [source(pin, input_points(circuit_, pin, kind, timing, withdraw_at), vdd) for pin in circuit_.inputs]
    lines.append(f".ic v({node(circuit_.output)})={(1 - new) * vdd:g} v({node(circuit_.loaded)})={new * vdd:g}")
    rising, falling = ("rise", "fall") if new else ("fall", "rise")
    out = node(circuit_.output)
    lines += [".control",
              # past the stop, where ngspice may end a rounding short of it
              f"tran {timing.step:.4e} {stop + 2 * timing.step:.6e} 0 {timing.step:.4e}",
              f"meas tran ucm_input when v({node(circuit_.inputs[-1])})={middle:.6g} td={last:.6e} {rising}=1",
              f"meas tran ucm_output when v({out})={middle:.6g} td={last:.6e} {rising}=1",
              f"meas tran ucm_receiver when v(receiver)={middle:.6g} td={last:.6e} {falling}=1",
              f"meas tran ucm_before find v({out}) at={last:.6e}",
              f"meas tran ucm_end find v({out}) at={stop:.6e}",
              f"meas tran ucm_stop find v(vdd) at={stop:.6e}"]
    if withdraw_at is not None:
        lines += ["set wr_singlescale", f"wrdata {kind}_wave.txt v({out})"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def run_deck(setup, name, text):
    (setup.folder / f"{name}.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise ZnLoadError("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=setup.folder, capture_output=True, text=True,
                            env=setup.environment)
    output = result.stdout + result.stderr
    (setup.folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise ZnLoadError(f"ngspice exited with {result.returncode}; see {setup.folder / name}.log")
    return output


# ------------------------------------------------------------------------------
# measures
# ------------------------------------------------------------------------------

def measures(text, where, allowed=("ucm_output", "ucm_receiver")):
    """{name: value} of the measures; a failure line, other than of an allowed measure, raises."""
    try:
        found = contest.printed(text, allowed)
    except contest.ContestError as error:
        raise ZnLoadError(f"{where}: {error}") from None
    missing = [name for name in ("ucm_input", "ucm_before", "ucm_end", "ucm_stop") if name not in found]
    if missing:
        raise ZnLoadError(f"{where}: ngspice printed no {' '.join(missing)}")
    return found


def wave(path, where):
    """(times, volts) of a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ZnLoadError(f"{where}: ngspice wrote no waveform {path.name}")
    times, volts = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise ZnLoadError(f"{where}: {path.name}:{number}: cannot read {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)) or (times and time < times[-1]):
            raise ZnLoadError(f"{where}: {path.name}:{number}: {line.strip()!r} is out of order or not a number")
        times.append(time)
        volts.append(value)
    if len(times) < 2:
        raise ZnLoadError(f"{where}: {path.name} holds {len(times)} points")
    return times, volts


def hold_pct(times, volts, start, stop, vdd, new):
    """How far the output went back towards its old rail after crossing half supply at `start`, in % of vdd.

    That is the largest fall below the highest level reached so far (capped at the rail), or after a
    reset the mirror of it, and at least the distance from the new rail at `stop`."""
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise ZnLoadError(f"the waveform spans {times[0]:.4g} to {times[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    sign = 1 if new else -1
    rail = new * vdd
    best, worst = None, 0.0
    for time, value in zip(times, volts):
        if time < start:
            continue
        level = sign * value
        best = level if best is None else max(best, level)
        worst = max(worst, min(best, sign * rail) - level)
    ending = abs(rail - volts[-1])
    return 100 * max(worst, ending) / vdd


@dataclass
class Write:
    kind: str
    delay: float          # s, last input to the output at half supply
    receiver: float       # s, output to the receiver at half supply
    withdraw_at: float    # s
    hold: float           # % of vdd


def write(setup, circuit_, kind, timing):
    """The write of one kind, then its replay with the withdrawal; a lost write raises WriteLost."""
    where = f"{circuit_.cell} {kind}"
    vdd, new = setup.vdd, KINDS[kind]
    text, stop = deck(setup, circuit_, kind, timing)
    first = measures(run_deck(setup, f"{kind}_first", text), f"{where}, first pass")
    check_levels(first, circuit_, kind, vdd, where)
    if "ucm_output" not in first:
        raise WriteLost(f"{where} lost: {circuit_.output} never crossed half supply in "
                        f"{timing.write * 1e9:g} ns and ends at {first['ucm_end']:.4g} V")
    if abs(first["ucm_end"] - new * vdd) > SETTLED * vdd:
        raise WriteLost(f"{where} lost: {circuit_.output} crossed half supply but ends at {first['ucm_end']:.4g} V")
    if "ucm_receiver" not in first:
        raise ZnLoadError(f"{where}: the receiver never crossed half supply, though {circuit_.output} did")
    withdraw_at = first["ucm_receiver"]

    text, stop = deck(setup, circuit_, kind, timing, withdraw_at)
    name = f"{kind}_replay"
    replay = measures(run_deck(setup, name, text), f"{where}, replay")
    check_levels(replay, circuit_, kind, vdd, where)
    for key in ("ucm_output", "ucm_receiver"):
        if key not in replay:
            raise ZnLoadError(f"{where}: the replay printed no {key}, though the first pass did")
        if abs(replay[key] - first[key]) > AGREE_S:
            raise ZnLoadError(f"{where}: {key} is {replay[key]:.6e} s in the replay and {first[key]:.6e} s "
                              "in the first pass, so the replay is no replay")
    times, volts = wave(setup.folder / f"{kind}_wave.txt", where)
    delay = replay["ucm_output"] - replay["ucm_input"]
    if delay <= 0:
        raise ZnLoadError(f"{where}: time {delay:.4g} s from the last input to {circuit_.output} is not positive")
    return Write(kind, delay, replay["ucm_receiver"] - replay["ucm_output"], withdraw_at,
                 hold_pct(times, volts, replay["ucm_output"], stop, vdd, new))


def check_levels(values, circuit_, kind, vdd, where):
    if abs(values["ucm_stop"] - vdd) > 1e-6 * vdd:
        raise ZnLoadError(f"{where}: the supply is {values['ucm_stop']:.6g} V at the end, not {vdd:g} V")
    old = 1 - KINDS[kind]
    if abs(values["ucm_before"] - old * vdd) > SETTLED * vdd:
        raise ZnLoadError(f"{where}: {circuit_.output} is at {values['ucm_before']:.4g} V before the last edge, "
                          f"not at its level {old}")


def bench(setup, circuit_, timing, say=print, tell=None):
    """Prints the figures of both writes; returns False where a simulation failed."""
    tell = tell or (lambda text: print(text, file=sys.stderr))
    ok = True
    for kind in KINDS:
        try:
            found = write(setup, circuit_, kind, timing)
        except WriteLost as error:
            # a lost write prints no figure, so that its rows fail; the simulation itself ran
            tell(f"znload: {error}")
            continue
        except ZnLoadError as error:
            tell(f"znload: {kind}: {error}")
            ok = False
            continue
        say(f"{kind}_ns = {found.delay * 1e9:.6g}")
        say(f"{kind}_hold_pct = {found.hold:.6g}")
        tell(f"znload: {kind}: receiver {found.receiver * 1e12:.1f} ps, {circuit_.withdrawn} back at "
             f"{found.withdraw_at * 1e9:.4f} ns, {circuit_.load * 1e15:g} fF on {circuit_.loaded}")
    return ok


# ------------------------------------------------------------------------------
# search of the largest load
# ------------------------------------------------------------------------------

def row_limits(config, bench_name):
    """{figure: max} of the rows of a sign-off configuration that read the bench."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ZnLoadError(f"cannot read {config}: {error}") from None
    found = {}
    for row in table.get("spec", []):
        bench_, _, figure = str(row.get("figure", "")).partition(".")
        if bench_ == bench_name:
            if not isinstance(row.get("max"), (int, float)) or isinstance(row.get("max"), bool):
                raise ZnLoadError(f"{config}: row {row.get('name')} has no max")
            found[figure] = float(row["max"])
    wanted = [f"{kind}_{suffix}" for kind in KINDS for suffix in ("ns", "hold_pct")]
    missing = [figure for figure in wanted if figure not in found]
    if missing:
        raise ZnLoadError(f"{config} has no row of {bench_name} for {' '.join(missing)}")
    return found


def judge(figures, limits):
    """Whether every figure is printed and within its row's max."""
    return all(name in figures and figures[name] <= limit for name, limit in limits.items())


def largest_passing(loads, verdicts):
    """The largest load up to which every load passes at every corner, or None."""
    found = None
    for load in sorted(loads):
        if not all(verdicts[load]):
            break
        found = load
    return found


def search_one(arguments):
    schematic, receiver, load_ff, (section, vdd, temp), netlists, folder, timing, wiring = arguments
    setup = standalone_setup(section, vdd, temp, netlists, folder, [schematic.name, receiver.name])
    circuit_ = circuit(schematic, receiver, load_ff * 1e-15, *wiring)
    check_ports(setup.netlists, circuit_)
    figures, notes = {}, []

    def say(text):
        name, _, value = text.partition(" = ")
        figures[name] = float(value)

    ok = bench(setup, circuit_, timing, say=say, tell=notes.append)
    if not ok:
        raise ZnLoadError(f"{load_ff:g} fF at {section} {temp:g} C: {'; '.join(notes)}")
    return figures


def search(schematic, receiver, loads_ff, netlists, folder, timing, limits, workers, withdrawn=None,
           output="Z", loaded="ZN"):
    """Figures of every load at every standalone corner; prints the table and the largest load that passes."""
    cases = [(load, corner_) for load in loads_ff for corner_ in SEARCH_CORNERS]
    jobs = [(schematic, receiver, load, corner_, netlists,
             Path(folder) / f"{load:g}fF_{corner_[0]}_{corner_[2]:g}C".replace("-", "m"), timing,
             (output, loaded, withdrawn))
            for load, corner_ in cases]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(search_one, jobs))
    names = list(limits)
    print(f"{'load_ff':>8}  {'corner':<14}  " + "  ".join(f"{name:>14}" for name in names) + "  verdict")
    verdicts = {load: [] for load in loads_ff}
    for (load, (section, vdd, temp)), figures in zip(cases, results):
        passed = judge(figures, limits)
        verdicts[load].append(passed)
        cells = "  ".join(f"{figures[name]:>14.4g}" if name in figures else f"{'lost':>14}" for name in names)
        print(f"{load:>8g}  {section + ' ' + format(temp, 'g') + ' C':<14}  {cells}  {'pass' if passed else 'FAIL'}")
    best = largest_passing(loads_ff, verdicts)
    print(f"largest_passing_ff = {best:g}" if best is not None else "znload: no load passes at every corner")
    return best


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="ucslice.znload")
    parser.add_argument("--cell", default="ucEMC8_CC")
    parser.add_argument("--schematic", help="CDL with the cell's pins and function (default cells/CELL.cdl)")
    parser.add_argument("--receiver", default="ucINV_X1", help="cell whose input loads the output")
    parser.add_argument("--output", default="Z", help="the output that drives the receiver")
    parser.add_argument("--loaded", default="ZN", help="the output loaded to its max_capacitance")
    parser.add_argument("--withdraw", help="the input moved back after the write (default: the first input)")
    parser.add_argument("--lib", help="Liberty of the cell, {corner} for SIGNOFF_CORNER")
    parser.add_argument("--ramp-ps", type=float, default=20.0, help="input edge, 0 to 100 %%")
    parser.add_argument("--settle-ns", type=float, default=1.0, help="from the first inputs to the last")
    parser.add_argument("--write-ns", type=float, default=5.0, help="first pass, after the last input")
    parser.add_argument("--hold-ns", type=float, default=10.0, help="replay, after the withdrawal")
    parser.add_argument("--step-ps", type=float, default=2.0, help="largest time step")
    standalone = parser.add_argument_group("standalone runs, outside sign-off")
    standalone.add_argument("--models", help="section of cornerMOSlv.lib, such as mos_ss")
    standalone.add_argument("--vdd", type=float)
    standalone.add_argument("--temp", type=float)
    standalone.add_argument("--netlist", action="append", help="netlist of the cell or the receiver; a .cdl is converted")
    standalone.add_argument("--load-ff", type=float, help="load in place of the Liberty's max_capacitance")
    standalone.add_argument("--dir", help="run folder")
    search_ = parser.add_argument_group("search of the largest load at the four corners")
    search_.add_argument("--search", nargs="*", type=float, metavar="FF",
                         help=f"loads in fF (default {' '.join(map(str, SEARCH_LOADS_FF))})")
    search_.add_argument("--config", default="signoff/core.toml", help="the rows whose max each run must meet")
    search_.add_argument("--bench", default="emc8cc_zn_load", help="the bench name of those rows")
    search_.add_argument("--workers", type=int, default=2)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        timing = Timing(args.ramp_ps * 1e-12, args.settle_ns * 1e-9, args.write_ns * 1e-9,
                        args.hold_ns * 1e-9, args.step_ps * 1e-12)
        timing.check()
        schematic = cdl.read(args.schematic or f"cells/{args.cell}.cdl", args.cell)
        receiver = cdl.read(f"cells/{args.receiver}.cdl", args.receiver)
        if args.search is not None:
            netlists = args.netlist or [f"build/extracted/{args.cell}.spice", f"build/extracted/{args.receiver}.spice"]
            best = search(schematic, receiver, args.search or SEARCH_LOADS_FF, netlists,
                          args.dir or f"build/znload/search_{args.cell}", timing,
                          row_limits(args.config, args.bench), args.workers, args.withdraw,
                          args.output, args.loaded)
            return 0 if best is not None else 1
        if args.models:
            missing = [flag for flag in ("vdd", "temp", "netlist") if getattr(args, flag) is None]
            if missing:
                raise ZnLoadError(f"--models needs {' '.join('--' + flag for flag in missing)}")
            temp = f"{args.temp:g}".replace("-", "m")
            folder = args.dir or f"build/znload/{args.cell}_{args.models}_{temp}"
            setup = standalone_setup(args.models, args.vdd, args.temp, args.netlist, folder,
                                     [args.cell, args.receiver])
        else:
            if args.load_ff is not None:
                raise ZnLoadError("--load-ff is for standalone runs; under sign-off the Liberty gives the load")
            setup = signoff_setup()
        if args.load_ff is not None:
            load = args.load_ff * 1e-15
        elif args.lib:
            corner_ = os.environ.get("SIGNOFF_CORNER", "")
            if "{corner}" in args.lib and not corner_:
                raise ZnLoadError("--lib has {corner} in it, and SIGNOFF_CORNER is not set")
            load = liberty_load(args.lib.format(corner=corner_), args.cell, args.loaded)
        else:
            raise ZnLoadError("no load: give --lib (or --load-ff in a standalone run)")
        circuit_ = circuit(schematic, receiver, load, args.output, args.loaded, args.withdraw)
        check_ports(setup.netlists, circuit_)
    except (ZnLoadError, cdl.CdlError) as error:
        print(f"znload: {error}", file=sys.stderr)
        return 1
    print(f"load_ff = {circuit_.load * 1e15:.6g}")
    return 0 if bench(setup, circuit_, timing) else 1


if __name__ == "__main__":
    sys.exit(main())
