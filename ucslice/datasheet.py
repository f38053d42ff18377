# ==============================================================================
# datasheet.py : cell datasheets from Liberty, LEF, layout and sign-off
# ==============================================================================

import argparse
import hashlib
import itertools
import json
import re
import sys
import textwrap
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from ucslice import cdl, characterise, liberty, logic, rules, verilog

POSITION = verilog.POSITION
SLEW = verilog.SLEW
LOAD = verilog.LOAD
SUPPLIES = {"VDD", "VSS"}
CHECKS = ("drc", "lvs", "pex", "lef", "abutment", "original", "logic", "liberty", "arcs")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
STATUSES = ("pass", "fail", "error", "open", "n/a")
COMBINATIONAL = ("combinational", "combinational_rise", "combinational_fall")
EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))
POWER_UNITS = {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}
PG_TYPES = {"primary_power": "power", "primary_ground": "ground"}
LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PICTURE_LIMIT = 100_000
PIXELS_PER_UM = 150
MOST_PIXELS = 1000      # a wide cell is drawn smaller, so that its picture stays small
MARGIN_UM = 0.2
WIDTH = 78
RULE = ".. " + "=" * 76
SPECIAL = re.compile(r"([\\*`|_])")


LISTED_INPUTS = 4       # a wider stored-state cell is tabled in three rows

# timing checks
CHECK_NAMES = {"$width": "pulse width", "$recovery": "recovery", "$removal": "removal"}
EDGE_NAMES = {"posedge": "rising", "negedge": "falling"}
SETTINGS = Path("tech/characterise.toml")
RACES = {"$width": "pulse", "$recovery": "recovery", "$removal": "removal"}


class DatasheetError(Exception):
    pass


def figure(value, digits=4):
    """A number to `digits` significant figures, written without an exponent."""
    if value == 0:
        return "0"
    text = format(Decimal(f"{value:.{digits}g}"), "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


def plain(text):
    return SPECIAL.sub(r"\\\1", str(text))


def literal(path):
    text = str(path)
    if "`" in text:
        raise DatasheetError(f"path {text} holds a backquote")
    return f"``{text}``"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ------------------------------------------------------------------------------
# function
# ------------------------------------------------------------------------------

@dataclass
class Function:
    inputs: list
    outputs: list
    texts: dict
    stateful: bool
    header: list
    rows: list


def signal_pins(cell):
    pins = []
    for port in cell.ports:
        direction = cell.pininfo.get(port)
        if direction is None:
            raise DatasheetError(f"{cell.name}: port {port} has no direction in *.PININFO")
        if direction == "B" and port.upper() in SUPPLIES:
            continue
        pins.append((port, "O" if direction == "O" else "I"))
    return pins


def function(cell):
    pins = signal_pins(cell)
    inputs = [pin for pin, direction in pins if direction == "I"]
    outputs = [pin for pin, direction in pins if direction == "O"]
    if not outputs:
        raise DatasheetError(f"{cell.name}: the cell has no output, so it has no function")
    missing = [pin for pin in outputs if pin not in cell.functions]
    if missing:
        raise DatasheetError(f"{cell.name}: output {', '.join(missing)} has no *.FUNCTION in the CDL")
    texts = {pin: cell.functions[pin] for pin in outputs}
    try:
        behaviour = logic.Behaviour(inputs, texts)
        vectors = behaviour.vectors()
        if not behaviour.stateful:
            rows = [[*map(str, vector), *map(str, behaviour.settle(vector, dict.fromkeys(outputs, 0)))]
                    for vector in vectors]
            return Function(inputs, outputs, texts, False, inputs + outputs, rows)
        rows = [stateful_row(cell.name, behaviour, vector) for vector in vectors]
    except logic.LogicError as error:
        raise DatasheetError(f"{cell.name}: {error}") from None
    if len(inputs) > LISTED_INPUTS:
        return threshold_summary(cell.name, inputs, outputs, texts, rows)
    return Function(inputs, outputs, texts, True, inputs + outputs + ["Row"], rows)


def threshold_summary(name, inputs, outputs, texts, rows):
    """The rows of a wide THmm gate in three: every input 1, every input 0, and the inputs mixed."""
    width = len(inputs)
    classes = {"all 1": [], "all 0": [], "mixed": []}
    for row in rows:
        vector = row[:width]
        key = "all 1" if set(vector) == {"1"} else "all 0" if set(vector) == {"0"} else "mixed"
        classes[key].append(row[width:])
    summary = []
    for key, found in classes.items():
        if len({tuple(row) for row in found}) != 1:
            raise DatasheetError(f"{name}: with {width} inputs the table is written only for a THmm gate, "
                                 f"and the vectors '{key}' do not all act alike")
        summary.append([key, *found[0]])
    if summary[2][-1] != "hold" and not all(word.endswith("hold") for word in summary[2][-1].split(", ")):
        raise DatasheetError(f"{name}: with {width} inputs the table is written only for a THmm gate, which holds when mixed")
    return Function(inputs, outputs, texts, True, ["Inputs"] + outputs + ["Row"], summary)


def stateful_row(name, behaviour, vector):
    """Levels of a stored-state cell after `vector`, from every stored state it can hold."""
    outputs = behaviour.outputs
    held = sorted({side.outputs for side in behaviour.states()})
    starts = [dict(zip(outputs, start)) for start in held]
    ends = [dict(zip(outputs, behaviour.settle(vector, start))) for start in starts]
    levels, actions = [], []
    for pin in outputs:
        reached = {end[pin] for end in ends}
        if len(reached) == 1:
            level = reached.pop()
            levels.append(str(level))
            actions.append("set" if level else "reset")
        elif all(end[pin] == start[pin] for start, end in zip(starts, ends)):
            levels.append("no change")
            actions.append("hold")
        else:
            raise DatasheetError(f"{name}: inputs {vector} neither set, reset nor hold {pin}")
    if len(outputs) == 1:
        action = actions[0]
    else:
        action = ", ".join(f"{pin} {word}" for pin, word in zip(outputs, actions))
    return [*map(str, vector), *levels, action]


# ------------------------------------------------------------------------------
# Liberty function and statetable
# ------------------------------------------------------------------------------

def parse(text, where):
    try:
        return logic.Expression(str(text))
    except logic.LogicError as error:
        raise DatasheetError(f"{where}: cannot read the function: {error}") from None


def statetable(lib_cell, inputs):
    """(input names, node names, rows) of the cell's statetable, or None."""
    groups = lib_cell.children("statetable")
    if not groups:
        return None
    if len(groups) > 1:
        raise DatasheetError(f"{lib_cell.where()}: cell has more than one statetable")
    group = groups[0]
    if len(group.names) != 2:
        raise DatasheetError(f"{group.where()}: statetable names its inputs and its nodes")
    names, nodes = str(group.names[0]).split(), str(group.names[1]).split()
    strange = [name for name in names if name not in inputs]
    if strange or not nodes:
        raise DatasheetError(f"{group.where()}: statetable reads {strange or 'no node'}, "
                             "which is not an input of the cell")
    if "table" not in group.attributes:
        raise DatasheetError(f"{group.where()}: statetable has no table")
    rows = []
    for entry in str(group.attributes["table"]).split(","):
        parts = [part.split() for part in entry.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(names), len(nodes), len(nodes)]:
            raise DatasheetError(f"{group.where()}: cannot read the statetable row {entry.strip()!r}")
        for value in parts[0] + parts[1]:
            if value not in ("L", "H", "-", "L/H", "H/L"):
                raise DatasheetError(f"{group.where()}: statetable row {entry.strip()!r} holds "
                                     f"{value}; only level rows are read")
        for value in parts[2]:
            if value not in ("L", "H", "N"):
                raise DatasheetError(f"{group.where()}: statetable row {entry.strip()!r} gives "
                                     f"the next state {value}; only L, H and N are read")
        rows.append(parts)
    return names, nodes, rows


def matches(value, level):
    return value in ("-", "L/H", "H/L") or value == "LH"[level]


def next_state(table, where, levels, state):
    names, nodes, rows = table
    found = set()
    for given, current, following in rows:
        if all(matches(value, levels[name]) for value, name in zip(given, names)) \
                and all(matches(value, state[node]) for value, node in zip(current, nodes)):
            found.add(tuple(state[node] if value == "N" else int(value == "H")
                            for value, node in zip(following, nodes)))
    if len(found) != 1:
        said = "gives no row" if not found else "gives rows that disagree"
        raise DatasheetError(f"{where}: statetable {said} for {levels} with {state}")
    return dict(zip(nodes, found.pop()))


def agree(name, lib_cell, behaviour_texts, inputs, outputs):
    """Fails unless the Liberty's functions and statetable behave as the CDL function.

    Every stable state of the one model must have a partner in the other that shows
    the same outputs for the same inputs, and from every such pair each input vector
    must lead both models to the same outputs.
    """
    behaviour = logic.Behaviour(inputs, behaviour_texts)
    pins = liberty.pins(lib_cell)
    table = statetable(lib_cell, inputs)
    if behaviour.stateful and table is None:
        raise DatasheetError(f"{lib_cell.where()}: {name} holds state but has no statetable")
    if not behaviour.stateful and table is not None:
        raise DatasheetError(f"{lib_cell.where()}: {name} has a statetable but its CDL "
                             "function holds no state")
    nodes = list(table[1]) if table else []
    aliases = {}
    for pin_name, group in pins.items():
        if group.attributes.get("direction") == "internal":
            aliases[pin_name] = str(group.attributes.get("internal_node", pin_name))

    functions = {}
    for pin in outputs:
        group = pins[pin]
        given = [key for key in ("function", "state_function") if key in group.attributes]
        if len(given) > 1:
            raise DatasheetError(f"{group.where()}: pin {pin} has both function and state_function")
        if given:
            text = str(group.attributes[given[0]])
        elif "internal_node" in group.attributes:
            text = str(group.attributes["internal_node"])
        else:
            raise DatasheetError(f"{group.where()}: pin {pin} of {name} has no function")
        expression = parse(text, group.where())
        for word in expression.names():
            if word not in inputs and word not in nodes and aliases.get(word) not in nodes:
                raise DatasheetError(f"{group.where()}: the function of {pin} reads {word}, "
                                     "which is neither an input nor a statetable node")
        functions[pin] = expression

    where = lib_cell.where()

    def shown(levels, state):
        known = levels | state | {alias: state[node] for alias, node in aliases.items() if node in state}
        return tuple(functions[pin].value(known) for pin in outputs)

    def step(levels, state):
        return state if table is None else next_state(table, where, levels, state)

    try:
        vectors = behaviour.vectors()
        starts = [dict(zip(nodes, levels)) for levels in itertools.product((0, 1), repeat=len(nodes))]
        held = {}
        for side in behaviour.states():
            held.setdefault(side.inputs, set()).add(side.outputs)

        # stable states paired by what they show
        pairs = []
        for vector in vectors:
            levels = dict(zip(inputs, vector))
            reached = {tuple(step(levels, start).items()) for start in starts}
            shows = {}
            for state in reached:
                shows.setdefault(shown(levels, dict(state)), []).append(dict(state))
            for outputs_ in held.get(vector, set()) - set(shows):
                raise DatasheetError(f"{where}: {name} has no state that gives "
                                     f"{dict(zip(outputs, outputs_))} at inputs {levels}, "
                                     "which the CDL function can hold")
            for outputs_ in set(shows) - held.get(vector, set()):
                raise DatasheetError(f"{where}: {name} can give {dict(zip(outputs, outputs_))} "
                                     f"at inputs {levels}, which the CDL function never holds")
            pairs += [(levels, state, outputs_) for outputs_, states in shows.items() for state in states]

        # every input vector from every pair
        for levels, state, outputs_ in pairs:
            for vector in vectors:
                following = dict(zip(inputs, vector))
                stated = shown(following, step(following, state))
                expected = behaviour.settle(vector, dict(zip(outputs, outputs_)))
                if stated != expected:
                    raise DatasheetError(f"{where}: {name} gives {dict(zip(outputs, stated))} "
                                         f"for inputs {following} after {levels}, where the CDL "
                                         f"function gives {dict(zip(outputs, expected))}")
    except logic.LogicError as error:
        raise DatasheetError(f"{where}: {name}: {error}") from None


# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    path: Path
    temperature: float
    voltage: float
    pins: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)     # (check, ns, whether a table point)
    leakage: float = 0.0
    area: float = 0.0
    rests: tuple = None     # pW at every input 0 and every input 1 of a C-element
    mixed: list = None      # pW of its states with mixed inputs


def number(group, key, what):
    value = group.attributes.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{group.where()}: {what} has no {key} that reads as a number "
                             f"(found {value!r})")
    return float(value)


def power_unit(library):
    text = library.attributes.get("leakage_power_unit")
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", str(text)) if text is not None else None
    if (match is None or match.group(2).lower() not in POWER_UNITS
            or not liberty.NUMBER.fullmatch(match.group(1))):
        raise DatasheetError(f"{library.where()}: library leakage_power_unit {text!r} is not read "
                             "(expected e.g. \"1pW\")")
    return float(match.group(1)) * POWER_UNITS[match.group(2).lower()]


def rest_leakage(library, lib_cell, behaviour, stated):
    """(pW at every input 0 and at every input 1, [pW of each mixed state]) of a C-element,
    from its leakage_power groups; None for other cells.

    Each group's when is matched against every state the cell can hold, so it must meet
    one rest state alone or mixed states alone, and no state that another group meets.
    The cell's own figure must be the mean of the two rest states, as the sheet says.
    """
    rests = behaviour.rests()
    if not rests:
        return None
    name, scale = lib_cell.names[0], power_unit(library)
    pins = set(behaviour.inputs) | set(behaviour.outputs)
    states = [(side, dict(zip(behaviour.inputs, side.inputs)) | dict(zip(behaviour.outputs, side.outputs)))
              for side in behaviour.states()]
    found, seen = {0: [], 1: [], None: []}, set()
    for group in lib_cell.children("leakage_power"):
        if "when" not in group.attributes:
            raise DatasheetError(f"{group.where()}: a leakage_power group of {name} has no when")
        when = str(group.attributes["when"])
        expression = parse(when, group.where())
        strange = [word for word in expression.names() if word not in pins]
        if strange:
            raise DatasheetError(f"{group.where()}: when {when!r} of {name} reads {strange[0]}, "
                                 "which is neither an input nor an output")
        try:
            met = [side for side, levels in states if expression.value(levels)]
        except logic.LogicError as error:
            raise DatasheetError(f"{group.where()}: {error}") from None
        kinds = {rests.index(side) if side in rests else None for side in met}
        if len(kinds) != 1:
            said = "no state the cell can hold" if not met else "a rest state and other states"
            raise DatasheetError(f"{group.where()}: when {when!r} of {name} meets {said}")
        if seen & set(met):
            raise DatasheetError(f"{group.where()}: when {when!r} of {name} meets a state "
                                 "that another leakage_power group meets too")
        seen |= set(met)
        found[kinds.pop()].append(number(group, "value", "leakage_power") * scale)
    for rail in (0, 1):
        if not found[rail]:
            raise DatasheetError(f"{lib_cell.where()}: {name} has no leakage_power group "
                                 f"for its rest state at every input {rail}")
    if not found[None]:
        raise DatasheetError(f"{lib_cell.where()}: {name} has no leakage_power group of a mixed state")
    mean = (found[0][0] + found[1][0]) / 2
    if abs(stated - mean) > 1e-4 * mean:
        raise DatasheetError(f"{lib_cell.where()}: cell_leakage_power {stated / scale:g} of {name} is not "
                             f"the mean {mean / scale:g} of its two rest states")
    return (found[0][0], found[1][0]), found[None]


def conditions(library):
    chosen = library.attributes.get("default_operating_conditions")
    for group in library.children("operating_conditions"):
        if chosen is not None and str(chosen) in map(str, group.names):
            return (number(group, "temperature", "operating_conditions"),
                    number(group, "voltage", "operating_conditions"))
    raise DatasheetError(f"{library.where()}: library has no operating_conditions group named by "
                         f"default_operating_conditions ({chosen!r})")


def table_point(table, where, slew_scale, load_scale, time_scale):
    if len(table.indices) != 2 or sorted(map(str, table.variables)) != sorted([SLEW, LOAD]):
        raise DatasheetError(f"{where}: table {table.template} is not indexed by {SLEW} "
                             f"and {LOAD} (variables {table.variables})")
    slew_axis = table.variables.index(SLEW)
    if min(len(index) for index in table.indices) <= POSITION:
        raise DatasheetError(f"{where}: table has no entry at position {POSITION} of each index")
    return (table.indices[slew_axis][POSITION] * slew_scale,
            table.indices[1 - slew_axis][POSITION] * load_scale,
            table.values[POSITION][POSITION] * time_scale)


def arcs(library, lib_cell, pins, outputs):
    """{(related, output, when, edge): (slew ns, load pF, delay ns, output slew ns)}."""
    time_scale = liberty.time_unit(library)
    load_scale = liberty.capacitive_load_unit(library)
    found = {}
    for pin, group in pins.items():
        # the timing groups of inputs are constraints, read by timing_checks
        if pin not in outputs:
            continue
        for arc in liberty.timing(group):
            where = f"{library.path}:{arc.line}"
            if arc.timing_type not in COMBINATIONAL:
                raise DatasheetError(f"{where}: {lib_cell.names[0]} arc to {pin} is {arc.timing_type}; "
                                     "only combinational arcs are written")
            edges = 0
            for edge, delay_kind, slew_kind in EDGES:
                present = [kind in arc.tables for kind in (delay_kind, slew_kind)]
                if not any(present):
                    continue
                if not all(present):
                    raise DatasheetError(f"{where}: {lib_cell.names[0]} arc to {pin} has only one of "
                                         f"{delay_kind} and {slew_kind}")
                delay = table_point(arc.tables[delay_kind], where, time_scale, load_scale, time_scale)
                slew = table_point(arc.tables[slew_kind], where, time_scale, load_scale, time_scale)
                if delay[:2] != slew[:2]:
                    raise DatasheetError(f"{where}: {delay_kind} and {slew_kind} of {lib_cell.names[0]} "
                                         f"arc to {pin} have different indices at position {POSITION}")
                for related in arc.related_pins:
                    key = (related, pin, arc.when, edge)
                    if key in found:
                        raise DatasheetError(f"{where}: {lib_cell.names[0]} has two {edge} arcs "
                                             f"{related} to {pin}{' when ' + arc.when if arc.when else ''}")
                    found[key] = (delay[0], delay[1], delay[2], slew[2])
                edges += 1
            if not edges:
                raise DatasheetError(f"{where}: {lib_cell.names[0]} arc to {pin} has no delay tables")
    return found


def timing_checks(library, lib_cell, cell, arcs_):
    """Pulse widths, recovery and removal that the function asks for, as the Verilog model reads them."""
    try:
        ports = verilog.signal_ports(cell)
        _, states = verilog.behaviour(cell, ports)
        slews = list(dict.fromkeys(slew for slew, *_ in arcs_.values()))
        return verilog.limits(library, lib_cell, cell, ports, states, slews)
    except verilog.VerilogError as error:
        raise DatasheetError(str(error)) from None


def corner(name, path, cell, signals):
    library = liberty.read(path)
    lib_cell = liberty.cell(library, cell.name)
    temperature, voltage = conditions(library)
    found = Corner(name, Path(path), temperature, voltage)
    load_scale = liberty.capacitive_load_unit(library)

    pins = {pin: group for pin, group in liberty.pins(lib_cell).items()
            if group.attributes.get("direction") != "internal"}
    directions = dict(signals)
    missing = [pin for pin in directions if pin not in pins]
    extra = [pin for pin in pins if pin not in directions]
    if missing or extra:
        raise DatasheetError(f"{lib_cell.where()}: pins of {cell.name} differ between the CDL "
                             f"and the Liberty: missing from the Liberty {missing}, "
                             f"missing from the CDL {extra}")
    supplies = {}
    for group in lib_cell.children("pg_pin"):
        for pg_name in map(str, group.names):
            supplies[pg_name] = PG_TYPES.get(str(group.attributes.get("pg_type")),
                                             str(group.attributes.get("pg_type")))
    for port in cell.ports:
        if port in directions:
            stated = pins[port].attributes.get("direction")
            wanted = "output" if directions[port] == "O" else "input"
            if stated != wanted:
                raise DatasheetError(f"{pins[port].where()}: pin {port} of {cell.name} is {stated} "
                                     f"in the Liberty and {wanted} in the CDL")
            capacitance = None
            if wanted == "input":
                capacitance = number(pins[port], "capacitance", f"pin {port}") * load_scale
            found.pins[port] = (wanted, capacitance)
        elif port.upper() in SUPPLIES:
            if port not in supplies:
                raise DatasheetError(f"{lib_cell.where()}: {cell.name} has no pg_pin {port}")
            found.pins[port] = (supplies[port], None)

    outputs = [pin for pin, direction in signals if direction == "O"]
    found.arcs = arcs(library, lib_cell, pins, outputs)
    found.checks = timing_checks(library, lib_cell, cell, found.arcs)
    found.leakage = number(lib_cell, "cell_leakage_power", cell.name) * power_unit(library)
    found.area = number(lib_cell, "area", cell.name)
    inputs = [pin for pin, direction in signals if direction == "I"]
    agree(cell.name, lib_cell, {pin: cell.functions[pin] for pin in outputs}, inputs, outputs)
    behaviour = logic.Behaviour(inputs, {pin: cell.functions[pin] for pin in outputs})
    rests = rest_leakage(library, lib_cell, behaviour, found.leakage)
    if rests is not None:
        found.rests, found.mixed = rests
    return found


# ------------------------------------------------------------------------------
# LEF and layout
# ------------------------------------------------------------------------------

def lef_size(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"LEF {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not a text file") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if macro is None:
        raise DatasheetError(f"{path}: no MACRO {name} closed by END {name}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$", macro.group(1), re.M)
    if len(sizes) != 1 or not all(liberty.NUMBER.fullmatch(value) for value in sizes[0]):
        raise DatasheetError(f"{path}: MACRO {name} has {len(sizes)} SIZE lines that read as "
                             "SIZE WIDTH BY HEIGHT, not one")
    return float(sizes[0][0]), float(sizes[0][1])


def picture(gds, name, target):
    """Draws the cell with the kit's layer properties into target; returns its size in bytes."""
    import klayout.db as kdb
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"layout {gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(name):
        raise DatasheetError(f"{gds}: no cell {name}")
    box = layout.cell(name).dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: cell {name} is empty")
    box = box.enlarged(MARGIN_UM, MARGIN_UM)
    try:
        properties = rules.pdk_root() / LAYER_PROPERTIES
    except rules.RuleError as error:
        raise DatasheetError(str(error)) from None
    if not properties.is_file():
        raise DatasheetError(f"layer properties {properties} are missing")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    view.cellview(index).cell_name = name
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    scale = min(PIXELS_PER_UM, MOST_PIXELS / box.width())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.save_image_with_options(str(target), width, height, 0, 1, 0, box, False)
    if not Path(target).is_file():
        raise DatasheetError(f"{gds}: KLayout wrote no picture of {name}")
    size = Path(target).stat().st_size
    if size >= PICTURE_LIMIT:
        raise DatasheetError(f"picture of {name} is {size} bytes, not under {PICTURE_LIMIT}")
    return size


# ------------------------------------------------------------------------------
# sign-off report
# ------------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"sign-off report {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read as JSON ({error})") from None

    def garbled(what):
        return DatasheetError(f"{path}: garbled report: {what}")

    if not isinstance(data, dict):
        raise garbled("it is not an object")
    if data.get("verdict") not in VERDICTS:
        raise garbled(f"verdict {data.get('verdict')!r} is none of {', '.join(VERDICTS)}")
    for key in ("name", "version"):
        if not isinstance(data.get(key), str):
            raise garbled(f"{key} is not a string")
    checks = data.get("checks")
    if not isinstance(checks, dict):
        raise garbled("checks is not an object")
    for check, body in checks.items():
        if not isinstance(body, dict) or body.get("status") not in STATUSES:
            raise garbled(f"check {check} has no status of {', '.join(STATUSES)}")
        if not isinstance(body.get("items"), list):
            raise garbled(f"check {check} has no list of items")
        for item in body["items"]:
            if (not isinstance(item, dict) or not isinstance(item.get("name"), str)
                    or item.get("status") not in STATUSES or not isinstance(item.get("text"), str)):
                raise garbled(f"an item of check {check} is not a name, a status and a text: {item!r}")
    inputs = data.get("inputs")
    if not isinstance(inputs, dict) or not all(isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value)
                                               for value in inputs.values()):
        raise garbled("inputs is not a map of files to SHA-256 sums")
    not_run = data.get("not_run", [])
    if not isinstance(not_run, list):
        raise garbled("not_run is not a list")
    return data


def signoff_rows(report, path, name):
    rows, total = [], 0
    for check in CHECKS:
        body = report["checks"].get(check)
        if body is None:
            said = " (listed as not run)" if check in report.get("not_run", []) else ""
            raise DatasheetError(f"{path}: the report has no check {check}{said}")
        own = [item for item in body["items"]
               if item["name"] == name or item["name"].startswith(name + "/")]
        total += len(own)
        passed = sum(item["status"] == "pass" for item in own)
        others = ", ".join(f"{plain(item['name'])} ({item['status']})"
                           for item in own if item["status"] != "pass")
        rows.append([check, body["status"], str(len(own)), str(passed), others or "-"])
    if total == 0:
        raise DatasheetError(f"{path}: no item of the checks {', '.join(CHECKS)} names {name}")
    return rows


def tie_inputs(report, path, name, files):
    """Fails unless every file of the sheet is, byte for byte, one the run judged."""
    for kind, file in files:
        listed = {key: value for key, value in report["inputs"].items()
                  if Path(key).name == Path(file).name}
        if not listed:
            raise DatasheetError(f"{path}: the run did not judge {kind} {Path(file).name} of {name}")
        if sha256(file) not in listed.values():
            raise DatasheetError(f"{path}: {kind} {file} of {name} differs from the "
                                 f"{', '.join(listed)} the run judged")


# ------------------------------------------------------------------------------
# text
# ------------------------------------------------------------------------------

def simple_table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(entry) for entry in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(entries):
        return "  ".join(entry.ljust(width) for entry, width in zip(entries, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), WIDTH, break_on_hyphens=False) + [""]


def render(name, sources, function_, corners, size, report_path, report, signoff, notes=None,
           definitions=(), settings_path=None):
    lines = [f".. Generated by ucslice.datasheet from {', '.join(map(str, sources[:-1]))} "
             f"and {sources[-1]}; do not edit.",
             RULE, f".. {name}.rst : datasheet of {name}", RULE, "",
             "=" * len(name), name, "=" * len(name), "",
             f".. image:: {name}.png", f"   :alt: layout of {name}", ""]

    # function
    lines += heading("1. Function")
    lines += ["::", ""] + [f"   {pin} = {function_.texts[pin]}" for pin in function_.outputs] + [""]
    if function_.stateful:
        lines += paragraph("The function table below gives the rows that set, reset and hold",
                           "the stored state. In a hold row the output keeps the level it had.")
    elif function_.inputs:
        lines += paragraph("The function table below gives the output levels for every input vector.")
    else:
        lines += paragraph("The cell has no input. Its output level is given below.")
    lines += simple_table(function_.header, function_.rows) + [""]

    # corners
    lines += heading("2. Corners")
    lines += paragraph("The figures are taken from the Liberty of the corners below.")
    lines += simple_table(["Corner", "Liberty", "Temperature (C)", "Supply (V)"],
                          [[c.name, literal(c.path), figure(c.temperature), figure(c.voltage)]
                           for c in corners]) + [""]

    # pins
    lines += heading("3. Pins")
    lines += paragraph("The pins and the capacitance of each input are listed below.")
    rows = [[pin, direction] + ["-" if c.pins[pin][1] is None else figure(c.pins[pin][1] * 1e3)
                                for c in corners]
            for pin, (direction, _) in corners[0].pins.items()]
    lines += simple_table(["Pin", "Direction"] + [f"Capacitance {c.name} (fF)" for c in corners],
                          rows) + [""]

    # timing
    lines += heading("4. Timing")
    keys = list(corners[0].arcs)
    for c in corners[1:]:
        if set(c.arcs) != set(keys):
            raise DatasheetError(f"{name}: the arcs of corner {c.name} differ from those of "
                                 f"{corners[0].name}")
    if keys:
        lines += paragraph(f"Each arc below is read from its Liberty tables at index position {POSITION}",
                           "(counted from 0) of the input slew and of the load, the point that the",
                           "Verilog models take. The edge is that of the output, and the output slew",
                           "is the Liberty's rise_transition or fall_transition.")
        when = any(key[2] for key in keys)
        header = (["From", "To"] + (["When"] if when else []) +
                  ["Edge", "Corner", "Input slew (ps)", "Load (fF)", "Delay (ps)", "Output slew (ps)"])
        rows = []
        for key in keys:
            for c in corners:
                slew, load, delay, output_slew = c.arcs[key]
                rows.append([key[0], key[1]] + ([plain(key[2]) or "-"] if when else []) +
                            [key[3], c.name, figure(slew * 1e3), figure(load * 1e3),
                             figure(delay * 1e3), figure(output_slew * 1e3)])
        lines += simple_table(header, rows) + [""]
    else:
        lines += paragraph("The Liberty holds no timing arc for this cell.")
    if corners[0].checks:
        lines += check_tables(corners, definitions, settings_path)

    # leakage and area
    lines += heading("5. Leakage and area")
    lines += paragraph("The leakage below is the Liberty's cell_leakage_power, and the area is",
                       "the Liberty's area.")
    rows = [["Leakage", "pW"] + [figure(c.leakage) for c in corners],
            ["Area", "um2"] + [figure(c.area, 6) for c in corners]]
    lines += simple_table(["Figure", "Unit"] + [c.name for c in corners], rows) + [""]
    lines += paragraph("The LEF gives the cell the size below.")
    lines += simple_table(["Width (um)", "Height (um)", "Area (um2)"],
                          [[figure(size[0], 6), figure(size[1], 6), figure(size[0] * size[1], 6)]]) + [""]
    if corners[0].rests is not None:
        lines += rest_currents(name, corners)

    # sign-off
    lines += heading("6. Sign-off")
    signed = "signed off" if report["verdict"] == "PASS" else "not signed off"
    lines += paragraph("The schematic, LEF and layout of this sheet are the files that the",
                       f"sign-off run {plain(report['name'])} judged, with the SHA-256 sums that its",
                       "report lists. The run is given below.")
    lines += simple_table(["Report", "Sign-off version", "Run", "Verdict"],
                          [[literal(report_path), plain(report["version"]), plain(report["name"]),
                            f"{report['verdict']} ({signed})"]]) + [""]
    lines += paragraph(f"The items of each check that name {name} are counted below, and those",
                       "that did not pass are listed. The status is that of the whole check.")
    lines += simple_table(["Check", "Status", "Items", "Passed", "Not passed"], signoff) + [""]
    empty = [row[0] for row in signoff if row[2] == "0"]
    if empty:
        listed = empty[0] if len(empty) == 1 else f"{', '.join(empty[:-1])} or {empty[-1]}"
        lines += paragraph(f"No item of {listed} names {name}.")

    # design notes, as written beside the schematic
    if notes is not None:
        lines += heading("7. Notes")
        lines += notes.rstrip().splitlines() + [""]
    return "\n".join(lines[:-1]) + "\n"


def check_definitions(settings_path, checks):
    """The characteriser's definition of each check, with the limits of its settings."""
    try:
        limits = characterise.constraint_settings(characterise.settings(settings_path))
    except characterise.CharacteriseError as error:
        raise DatasheetError(str(error)) from None
    return [characterise.DEFINITIONS[RACES[check.task]].format(
                output=check.output, after=check.after, pin=check.pin, related=check.related,
                pushout=limits["pushout_pct"], moved=limits["moved_pct"], guard=limits["pulse_guard"])
            for check, *_ in checks]


def check_tables(corners, definitions, settings_path):
    """Pulse widths, recovery and removal per corner, and what each one means."""
    # every corner asks the same checks of its Liberty, since the function asks them
    lines = paragraph("The timing checks below are read from the Liberty's constraint tables at the",
                      "input slew of the delays above, on the constrained and on the related pin,",
                      "as the Verilog model takes them. A slew between two of a table's slews is",
                      "interpolated linearly, and such a figure is marked with an asterisk.")
    rows = []
    for at, (check, *_) in enumerate(corners[0].checks):
        for c in corners:
            _, value, exact = c.checks[at]
            slew = next(iter(c.arcs.values()))[0]
            rows.append([CHECK_NAMES[check.task], *check_edges(check), c.name,
                         figure(slew * 1e3), figure(value * 1e3) + ("" if exact else " \\*")])
    lines += simple_table(["Check", "Pin", "Edge", "Related", "Related edge", "Corner",
                           "Slew (ps)", "Value (ps)"], rows) + [""]

    lines += paragraph("Each timing check is defined below as the characteriser measures it, with the",
                       f"limits of {literal(settings_path)}. Every pulse and gap is taken between the",
                       "inputs' 50 % crossings.")
    rows = [[CHECK_NAMES[check.task], check.pin, text]
            for (check, *_), text in zip(corners[0].checks, definitions)]
    return lines + simple_table(["Check", "Pin", "Definition"], rows) + [""]


def check_edges(check):
    """(pin, its edge, related pin, its edge) of a check as the sheet names them."""
    if check.task == "$width":
        level = "high pulse" if check.table == "rise_constraint" else "low pulse"
        return [check.pin, level, "-", "-"]
    pin_edge, related_edge = (event.split()[0] for event in check.events.split(", "))
    return [check.pin, EDGE_NAMES[pin_edge], check.related, EDGE_NAMES[related_edge]]


def rest_currents(name, corners):
    """Supply current of a C-element at rest and with mixed inputs, per corner."""
    counts = {len(c.mixed) for c in corners}
    if len(counts) != 1 or any(c.rests is None for c in corners):
        raise DatasheetError(f"{name}: the leakage states of the corners differ")
    count = counts.pop()
    lines = paragraph(f"{name} is a C-element, and the leakage above is the mean of its two rest",
                      "states, every input 0 and every input 1. The supply current of each state",
                      "below is the Liberty's leakage_power of that state over the supply. The",
                      "mixed columns give the least and the greatest current of the",
                      f"{count} {'state' if count == 1 else 'states'} with mixed inputs that the Liberty lists.")
    rows = []
    for c in corners:
        # pW over V is pA
        currents = [watts / c.voltage * 1e-3 for watts in (*c.rests, min(c.mixed), max(c.mixed))]
        rows.append([c.name, *map(figure, currents)])
    header = ["Corner", "Every input 0 (nA)", "Every input 1 (nA)", "Mixed, least (nA)", "Mixed, greatest (nA)"]
    return lines + simple_table(header, rows) + [""]


# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

def sheet(name, cells, lib_pattern, corner_names, lef_dir, gds_dir, report_path, report, settings_path):
    cdl_path = Path(cells) / f"{name}.cdl"
    try:
        cell = cdl.read(cdl_path)
    except cdl.CdlError as error:
        raise DatasheetError(str(error)) from None
    function_ = function(cell)
    signals = signal_pins(cell)
    lib_paths = [Path(lib_pattern.format(corner=corner_name)) for corner_name in corner_names]
    corners = [corner(corner_name, path, cell, signals) for corner_name, path in zip(corner_names, lib_paths)]
    lef_path = Path(lef_dir) / f"{name}.lef"
    size = lef_size(lef_path, name)
    gds_path = Path(gds_dir) / f"{name}.gds"
    if not gds_path.is_file():
        raise DatasheetError(f"layout {gds_path} is missing")
    tie_inputs(report, report_path, name, [("schematic", cdl_path), ("LEF", lef_path), ("layout", gds_path)])
    signoff = signoff_rows(report, report_path, name)
    notes_path = Path(cells) / f"{name}.notes.rst"
    notes = notes_path.read_text() if notes_path.is_file() else None
    if notes is not None and not notes.strip():
        raise DatasheetError(f"{notes_path} is empty")
    definitions = check_definitions(settings_path, corners[0].checks) if corners[0].checks else []
    sources = [cdl_path, *([notes_path] if notes is not None else []), *lib_paths, lef_path, gds_path,
               *([settings_path] if definitions else []), report_path]
    return render(name, sources, function_, corners, size, report_path, report, signoff, notes,
                  definitions, settings_path), gds_path


def build(names, cells, lib_pattern, corner_names, lef_dir, gds_dir, report_path, out, settings_path=SETTINGS):
    if not names:
        raise DatasheetError("no cells given")
    if not corner_names:
        raise DatasheetError("no corner given")
    if "{corner}" not in lib_pattern and len(corner_names) > 1:
        raise DatasheetError(f"--lib {lib_pattern} has no {{corner}} field for {len(corner_names)} corners")
    report = read_report(report_path)
    texts = {name: sheet(name, cells, lib_pattern, corner_names, lef_dir, gds_dir, report_path, report, settings_path)
             for name in names}

    # every sheet and picture is made before the first file is replaced
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    drafts = []
    try:
        for name, (_, gds_path) in texts.items():
            draft = out / f".{name}.draft.png"
            drafts.append(draft)
            picture(gds_path, name, draft)
    except Exception:
        for draft in drafts:
            draft.unlink(missing_ok=True)
        raise
    written = []
    for (name, (text, _)), draft in zip(texts.items(), drafts):
        draft.replace(out / f"{name}.png")
        (out / f"{name}.rst").write_text(text)
        written += [out / f"{name}.rst", out / f"{name}.png"]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucslice.datasheet",
                                     description="Write the datasheets of ucslice cells.")
    parser.add_argument("--cells", type=Path, default=Path("cells"))
    parser.add_argument("--lib", default="lib/ucslice_{corner}.lib",
                        help="Liberty of each corner, with {corner} in its path")
    parser.add_argument("--corner", action="append", dest="corners", default=[])
    parser.add_argument("--lef", type=Path, default=Path("lef"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--settings", type=Path, default=SETTINGS,
                        help="characteriser settings, for the definitions of timing checks")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheets"))
    parser.add_argument("names", nargs="*", metavar="NAME")
    args = parser.parse_args(argv)

    try:
        written = build(args.names, args.cells, args.lib, args.corners, args.lef, args.gds,
                        args.report, args.out, args.settings)
    except (DatasheetError, liberty.LibertyError) as error:
        print(f"ucslice.datasheet: error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
