# ==============================================================================
# verilog.py : Verilog models with specify delays from Liberty
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ucslice import cdl, liberty, logic, rules

SUPPLIES = {"VDD", "VSS"}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
BINARY = ("|", "&", "^")
POSITION = 1
MOST_STATE_INPUTS = 9
NEXT = {0: "0", 1: "1", None: "-"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
RULE = "// " + "=" * 78

# A THmm gate of more than PRIMITIVE_THMM_INPUTS inputs, or one with a complement output,
# is written as a state module with its width as parameter M. Every other stored output,
# including the THmm gates ucC2 and ucTH44, is written as a sequential primitive.
PRIMITIVE_THMM_INPUTS = 4
SENSES = {"positive_unate": "+=>", "negative_unate": "-=>"}

EDGE_TABLES = {1: "cell_rise", 0: "cell_fall"}
EDGE_WORDS = {1: "rise", 0: "fall"}
CHECK_EDGES = {1: "rising", 0: "falling"}
VERILOG_EDGES = {1: "posedge", 0: "negedge"}
CONSTRAINT_TABLES = {1: "rise_constraint", 0: "fall_constraint"}
PULSE = "min_pulse_width"
CONSTRAINED = "constrained_pin_transition"
RELATED = "related_pin_transition"


class VerilogError(Exception):
    pass


@dataclass
class State:
    """A stored output, its inputs, and its primitive table or None for the state module."""
    pin: str
    inputs: list
    rows: list = None
    complements: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# ports and function
# ------------------------------------------------------------------------------

def signal_ports(cell):
    ports = []
    for port in cell.ports:
        direction = cell.pininfo.get(port)
        if direction is None:
            raise VerilogError(f"{cell.name}: port {port} has no direction in *.PININFO")
        if direction == "B" and port.upper() in SUPPLIES:
            continue
        if not IDENTIFIER.fullmatch(port):
            raise VerilogError(f"{cell.name}: port {port} is not a plain Verilog name")
        ports.append((port, direction))
    return ports


def parse_function(text):
    """The function as ucslice.logic parses it, in Liberty's operator order."""
    try:
        return logic.Expression(text)
    except logic.LogicError as error:
        # Liberty reads a space between two operands as AND; the CDL is asked to spell it out.
        raise VerilogError(f"{error}; write & between operands") from None


def emit(node):
    if isinstance(node, int):
        return f"1'b{node}"
    if isinstance(node, str):
        return node
    if node[0] == "!":
        inner = emit(node[1])
        return "~" + (f"({inner})" if isinstance(node[1], tuple) and node[1][0] in BINARY else inner)

    # Liberty binds ^ tighter than &, Verilog the other way round, so mixed operators are bracketed
    parts = []
    for operand in node[1:]:
        text = emit(operand)
        mixed = isinstance(operand, tuple) and operand[0] in BINARY and operand[0] != node[0]
        parts.append(f"({text})" if mixed else text)
    return f" {node[0]} ".join(parts)


def inputs_of(cell):
    return [port for port, direction in cell.pininfo.items()
            if direction == "I" or (direction == "B" and port.upper() not in SUPPLIES)]


def read_function(cell, pin):
    if pin not in cell.functions:
        raise VerilogError(f"{cell.name}: output {pin} has no *.FUNCTION in the CDL")
    try:
        return parse_function(cell.functions[pin])
    except VerilogError as error:
        raise VerilogError(f"{cell.name}: {error}") from None


def stored_outputs(cell):
    """Outputs whose own function reads them; the cell may hold one."""
    outputs = [port for port, direction in cell.pininfo.items() if direction == "O"]
    found = [pin for pin in outputs
             if pin in cell.functions and pin in read_function(cell, pin).names()]
    if len(found) > 1:
        raise VerilogError(f"{cell.name}: outputs {', '.join(found)} each hold a state; "
                           "a model is written for one stored output only")
    return found


def check_names(cell, pin, own):
    """The names the function of pin reads, refusing any but inputs and, if own, pin itself."""
    text = cell.functions.get(pin)
    names = read_function(cell, pin).names()
    inputs = inputs_of(cell)
    outputs = [port for port, direction in cell.pininfo.items() if direction == "O"]
    for name in names:
        if own and name == pin:
            continue
        if name in outputs or name in cell.storage:
            raise VerilogError(f"{cell.name}: the function of {pin} ({text}) reads {name}, "
                               "a stored state; a function may read only its own output "
                               "as state")
        if name not in inputs:
            raise VerilogError(f"{cell.name}: the function of {pin} reads {name}, "
                               "which is not an input")
    return names


def expression(cell, pin):
    check_names(cell, pin, own=False)
    return emit(read_function(cell, pin).tree)


def state_table(cell, pin):
    """The inputs the function of pin reads, and per input vector its next level (None holds)."""
    text = cell.functions.get(pin)
    names = check_names(cell, pin, own=True)
    inputs = [port for port in inputs_of(cell) if port in names]
    if len(inputs) > MOST_STATE_INPUTS:
        raise VerilogError(f"{cell.name}: the function of {pin} reads {len(inputs)} inputs; a "
                           f"sequential primitive is written for at most {MOST_STATE_INPUTS}")
    function = read_function(cell, pin)

    try:
        rows = logic.next_levels(function, pin, inputs)
    except logic.Toggle as error:
        raise VerilogError(f"{cell.name}: the function of {pin} ({text}) {error}; "
                           "only set, reset and hold are modelled") from None
    decided = {level for _, level in rows}
    for level, word in ((1, "sets"), (0, "resets")):
        if level not in decided:
            raise VerilogError(f"{cell.name}: no input vector {word} {pin} in its function ({text})")
    return inputs, rows


# ------------------------------------------------------------------------------
# stored outputs
# ------------------------------------------------------------------------------

def flatten(node, operator):
    if isinstance(node, tuple) and node[0] == operator:
        return [leaf for child in node[1:] for leaf in flatten(child, operator)]
    return [node]


def same_names(nodes, names):
    return all(isinstance(node, str) for node in nodes) and sorted(nodes) == sorted(names)


def written_as_threshold(tree, pin, inputs):
    """Whether tree reads as I1&...&Im | pin&(I1|...|Im), operands in any order."""
    terms = flatten(tree, "|")
    if len(terms) != 2:
        return False
    for every, some in (terms, terms[::-1]):
        factors = flatten(some, "&")
        if len(factors) != 2 or factors.count(pin) != 1:
            continue
        (either,) = [factor for factor in factors if factor != pin]
        if same_names(flatten(every, "&"), inputs) and same_names(flatten(either, "|"), inputs):
            return True
    return False


def threshold(cell, pin, inputs):
    """Whether pin follows equation (1) of its inputs: set by all 1, reset by all 0, else held."""
    if written_as_threshold(read_function(cell, pin).tree, pin, inputs):
        return True
    if len(inputs) > MOST_STATE_INPUTS:
        return False
    _, rows = state_table(cell, pin)
    return all(level == (vector[0] if len(set(vector)) == 1 else None) for vector, level in rows)


def complement_outputs(cell, pin):
    """Outputs whose function is exactly !pin."""
    return [port for port, direction in cell.pininfo.items()
            if direction == "O" and port != pin and port in cell.functions
            and read_function(cell, port).tree == ("!", pin)]


def stored_state(cell, pin, complements):
    names = check_names(cell, pin, own=True)
    inputs = [port for port in inputs_of(cell) if port in names]
    if threshold(cell, pin, inputs) and (len(inputs) > PRIMITIVE_THMM_INPUTS or complements):
        if pin in ("I", "M"):
            raise VerilogError(f"{cell.name}: a stored output named {pin} clashes with the "
                               "state module's own names I and M")
        return State(pin, inputs, None, complements)
    if complements:
        raise VerilogError(f"{cell.name}: {', '.join(complements)} is the complement of {pin}, "
                           f"whose function ({cell.functions[pin]}) is not a THmm gate; a "
                           "complement output is written for THmm gates only")
    if len(inputs) > MOST_STATE_INPUTS:
        raise VerilogError(f"{cell.name}: the function of {pin} reads {len(inputs)} inputs and "
                           f"is not written as a THmm gate (all inputs ANDed | {pin} & all inputs "
                           f"ORed); a sequential primitive is written for at most "
                           f"{MOST_STATE_INPUTS} inputs")
    inputs, rows = state_table(cell, pin)
    return State(pin, inputs, rows)


def primitive(cell, pin, inputs, rows):
    widths = [len(name) for name in inputs]
    lines = [f"primitive {cell.name}_state ({pin}, {', '.join(inputs)});",
             f"    output {pin};", f"    input  {', '.join(inputs)};", f"    reg    {pin};", "",
             f"    initial {pin} = 1'bx;", "", "    table",
             f"        // {' '.join(inputs)} : {pin} : next"]
    for vector, level in rows:
        levels = " ".join(f"{value:<{width}}" for value, width in zip(vector, widths))
        lines.append(f"           {levels} : {'?':<{len(pin)}} : {NEXT[level]};")
    return lines + ["    endtable", "endprimitive", ""]


def state_module(cell, state):
    """Equation (1) at width M; an unknown input makes the state unknown, as in a primitive."""
    pin = state.pin
    return [f"module {cell.name}_state #(parameter M = {len(state.inputs)}) "
            f"(input [M-1:0] I, output reg {pin});", "",
            f"    initial {pin} = 1'bx;", "",
            "    // an unknown input leaves the state unknown, as a primitive's table does",
            "    always @(I)",
            "        if (^I === 1'bx)",
            f"            {pin} = 1'bx;",
            "        else if (&I)",
            f"            {pin} = 1'b1;",
            "        else if (~|I)",
            f"            {pin} = 1'b0;",
            "endmodule", ""]


def instance(cell, state):
    pin = state.pin
    if state.rows is not None:
        return [f"    {cell.name}_state state ({pin}, {', '.join(state.inputs)});"]
    lines = [f"    {cell.name}_state #(.M({len(state.inputs)})) state "
             f"(.I({{{', '.join(state.inputs)}}}), .{pin}({pin}));"]
    return lines + [f"    assign {port} = ~{pin};" for port in state.complements]


def behaviour(cell, ports):
    """Outputs given by an assign, and the stored output with its model."""
    stored = stored_outputs(cell)
    complements = {pin: complement_outputs(cell, pin) for pin in stored}
    held = set(stored).union(*complements.values())
    assigns = [(port, expression(cell, port)) for port, direction in ports
               if direction == "O" and port not in held]
    return assigns, [stored_state(cell, pin, complements[pin]) for pin in stored]


def senses(states):
    """Liberty timing_sense wanted of the arcs into the outputs of each state module."""
    wanted = {}
    for state in states:
        if state.rows is None:
            wanted[state.pin] = "positive_unate"
            wanted |= {port: "negative_unate" for port in state.complements}
    return wanted


# ------------------------------------------------------------------------------
# timing
# ------------------------------------------------------------------------------

def table_point(table, where):
    """Input slew, load and value at POSITION on both axes."""
    if len(table.indices) != 2 or sorted(map(str, table.variables)) != sorted([SLEW, LOAD]):
        raise VerilogError(f"{where}: table {table.template} is not indexed by {SLEW} "
                           f"and {LOAD} (variables {table.variables})")
    slew_axis = table.variables.index(SLEW)
    load_axis = 1 - slew_axis
    if min(len(index) for index in table.indices) <= POSITION:
        raise VerilogError(f"{where}: table has no entry at position {POSITION} of each index")
    return (table.indices[slew_axis][POSITION], table.indices[load_axis][POSITION],
            table.values[POSITION][POSITION])


def delays(library, lib_cell, cell, ports, wanted=None):
    """Path delays of the cell, (slew ns, load pF, source, output, rise ns, fall ns, path).

    An output named in wanted must have arcs of that timing_sense only, and its paths
    carry the polarity; every other path is written without one.
    """
    wanted = wanted or {}
    time_scale = liberty.time_unit(library)
    load_scale = liberty.capacitive_load_unit(library)
    directions = dict(ports)
    lib_pins = {name: group for name, group in liberty.pins(lib_cell).items()
                if group.attributes.get("direction") != "internal"}

    # pins
    missing = [port for port in directions if port not in lib_pins]
    extra = [name for name in lib_pins if name not in directions]
    if missing or extra:
        raise VerilogError(f"{cell.name}: pins differ between the CDL and {library.path}: "
                           f"missing from the Liberty {missing}, missing from the CDL {extra}")
    for port, direction in directions.items():
        stated = lib_pins[port].attributes.get("direction")
        if stated != DIRECTIONS[direction]:
            raise VerilogError(f"{lib_pins[port].where()}: pin {port} of {cell.name} is "
                               f"{stated} in the Liberty and {DIRECTIONS[direction]} in the CDL")

    # arcs, each with the edges that its source can make by the function
    behaviour = cell_behaviour(cell, ports)
    found = []
    seen = set()
    for port, direction in ports:
        if direction != "O":
            continue
        for arc in liberty.timing(lib_pins[port]):
            where = f"{library.path}:{arc.line}"
            if arc.timing_type != "combinational" or arc.when:
                raise VerilogError(f"{where}: {cell.name} arc to {port} is {arc.timing_type}"
                                   f"{' when ' + arc.when if arc.when else ''}; only plain "
                                   "combinational arcs are written")
            points = {}
            for edge, table in EDGE_TABLES.items():
                if table in arc.tables:
                    points[edge] = table_point(arc.tables[table], where)
            if not points:
                raise VerilogError(f"{where}: {cell.name} arc to {port} has neither cell_rise "
                                   "nor cell_fall")
            if len({point[:2] for point in points.values()}) > 1:
                raise VerilogError(f"{where}: cell_rise and cell_fall of {cell.name} arc to "
                                   f"{port} have different indices at position {POSITION}")
            if any(point[2] < 0 for point in points.values()):
                raise VerilogError(f"{where}: {cell.name} arc to {port} has a negative delay")
            if port in wanted and arc.timing_sense != wanted[port]:
                raise VerilogError(f"{where}: {cell.name} arc to {port} is "
                                   f"{arc.timing_sense or 'without timing_sense'}; the "
                                   f"state module asks for {wanted[port]}")
            path = SENSES[wanted[port]] if port in wanted else "=>"
            slew, load, _ = next(iter(points.values()))
            rise, fall = (points[edge][2] * time_scale if edge in points else None for edge in (1, 0))
            for source in arc.related_pins:
                if directions.get(source) not in ("I", "B"):
                    raise VerilogError(f"{where}: related_pin {source} of {cell.name} is not "
                                       "an input of the CDL")
                if (source, port) in seen:
                    raise VerilogError(f"{where}: {cell.name} has two arcs {source} to {port}")
                seen.add((source, port))
                for edge, table in EDGE_TABLES.items():
                    if edge not in points and behaviour.sides(port, source, edge):
                        raise VerilogError(f"{where}: {cell.name} arc to {port} has no {table}, "
                                           f"and by the function {source} makes {port} "
                                           f"{EDGE_WORDS[edge]}")
                found.append((slew * time_scale, load * load_scale, source, port, rise, fall, path))
    return found


def cell_behaviour(cell, ports):
    outputs = [port for port, direction in ports if direction == "O"]
    try:
        return logic.Behaviour(inputs_of(cell), {pin: cell.functions[pin] for pin in outputs})
    except logic.LogicError as error:
        raise VerilogError(f"{cell.name}: {error}") from None


# ------------------------------------------------------------------------------
# timing checks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    """A timing check that a stored state asks of the Liberty, and its Verilog form."""
    pin: str
    timing_type: str
    related: str
    table: str
    task: str
    events: str
    output: str = ""    # the stored output, and the level it ends at where the cell works
    after: int = None


def pulse(pin, level, output, after):
    return Check(pin, PULSE, pin, CONSTRAINT_TABLES[level], "$width", f"{VERILOG_EDGES[level]} {pin}",
                 output, after)


def timing_checks(state):
    """Pulse widths, recovery and removal that the table of a stored state asks for.

    An input that decides the state alone at one level (a reset) asks for its pulse
    width. Every input whose pulse changes the state while the reset is released then
    races it: the reset's release against the edge that ends that pulse, and that
    pulse's width too. A THmm gate has no such input and asks for nothing.
    """
    if state.rows is None:
        return []
    following = dict(state.rows)
    found = {}
    for at, pin in enumerate(state.inputs):
        for level in (0, 1):
            decided = {level_ for vector, level_ in state.rows if vector[at] == level}
            if len(decided) != 1 or None in decided:
                continue
            (forced,) = decided
            released = 1 - level
            found.setdefault(pulse(pin, level, state.pin, forced), None)
            for other_at, other in enumerate(state.inputs):
                for active in (0, 1):
                    if other_at == at or not any(
                            vector[at] == released and vector[other_at] == active
                            and level_ == 1 - forced and following[flipped(vector, other_at)] is None
                            for vector, level_ in state.rows):
                        continue
                    found.setdefault(pulse(other, active, state.pin, 1 - forced), None)
                    ending = 1 - active
                    for kind, after in (("recovery", 1 - forced), ("removal", forced)):
                        found.setdefault(Check(pin, f"{kind}_{CHECK_EDGES[ending]}", other,
                                               CONSTRAINT_TABLES[released], f"${kind}",
                                               f"{VERILOG_EDGES[released]} {pin}, "
                                               f"{VERILOG_EDGES[ending]} {other}",
                                               state.pin, after), None)
    order = {"$width": 0, "$recovery": 1, "$removal": 2}
    return sorted(found, key=lambda check: (order[check.task], state.inputs.index(check.pin)))


def flipped(vector, at):
    return vector[:at] + (1 - vector[at],) + vector[at + 1:]


def constraint_point(table, slew, where, time_scale):
    """The table's figure at slew (ns) on its constrained and related pin axes, in ns.

    A slew between two of a table's slews is interpolated linearly on that axis; one
    outside them is refused. The second item says whether every axis held it.
    """
    variables = list(map(str, table.variables))
    axes = [CONSTRAINED] if len(table.indices) == 1 else [CONSTRAINED, RELATED]
    if sorted(variables) != sorted(axes):
        raise VerilogError(f"{where}: table {table.template} is not indexed by "
                           f"{' and '.join(axes)} (variables {table.variables})")
    weights = []
    for variable, index in zip(variables, table.indices):
        scaled = [value * time_scale for value in index]
        exact = [at for at, value in enumerate(scaled) if math.isclose(value, slew, rel_tol=1e-6)]
        if exact:
            weights.append({exact[0]: 1.0})
            continue
        above = [at for at, value in enumerate(scaled) if value > slew]
        if not above or above[0] == 0 or any(b <= a for a, b in zip(scaled, scaled[1:])):
            raise VerilogError(f"{where}: {variable} of table {table.template} does not span "
                               f"{slew:g} ns, the input slew of the path delays "
                               f"(index {', '.join(f'{value:g}' for value in index)})")
        high = above[0]
        share = (slew - scaled[high - 1]) / (scaled[high] - scaled[high - 1])
        weights.append({high - 1: 1 - share, high: share})
    if len(weights) == 1:
        value = sum(weight * table.values[0][at] for at, weight in weights[0].items())
    else:
        value = sum(row_weight * column_weight * table.values[row][column]
                    for row, row_weight in weights[0].items()
                    for column, column_weight in weights[1].items())
    return value * time_scale, all(len(axis) == 1 for axis in weights)


def limits(library, lib_cell, cell, ports, states, slews):
    """[(check, Liberty figure ns, whether a table point)] of every timing check the stored
    states ask for.

    Each figure is read at the slew of the path delays, on both axes of a race table.
    Any other constraint group on an input is refused.
    """
    needed = {(check.pin, check.timing_type, check.related): check
              for state in states for check in timing_checks(state)}
    time_scale = liberty.time_unit(library)
    lib_pins = liberty.pins(lib_cell)
    found = {}
    for port, direction in ports:
        if direction == "O":
            continue
        for arc in liberty.timing(lib_pins[port]):
            where = f"{library.path}:{arc.line}"
            if arc.when:
                raise VerilogError(f"{where}: {cell.name} has a {arc.timing_type} group on "
                                   f"{port} when {arc.when}; conditional checks are not written")
            for related in arc.related_pins:
                key = (port, arc.timing_type, related)
                check = needed.get(key)
                if check is None:
                    raise VerilogError(f"{where}: {cell.name} has a {arc.timing_type} group on "
                                       f"{port} related to {related}, which its function does "
                                       "not ask for")
                if key in found:
                    raise VerilogError(f"{where}: {cell.name} has two {arc.timing_type} groups "
                                       f"on {port} related to {related}")
                others = sorted(set(arc.tables) - {check.table})
                if others:
                    raise VerilogError(f"{where}: the {arc.timing_type} group of {cell.name} on "
                                       f"{port} has {', '.join(others)}, and its function asks "
                                       f"for {check.table} alone")
                if check.table not in arc.tables:
                    raise VerilogError(f"{where}: the {arc.timing_type} group of {cell.name} on "
                                       f"{port} has no {check.table}")
                if len(slews) != 1:
                    raise VerilogError(f"{where}: {cell.name} has path delays at "
                                       f"{len(slews)} input slews, and its timing checks are "
                                       "read at the one slew of its path delays")
                found[key] = (check, *constraint_point(arc.tables[check.table], slews[0], where,
                                                       time_scale))
    for key, check in needed.items():
        if key not in found:
            related = "" if check.related == check.pin else f" related to {check.related}"
            raise VerilogError(f"{library.path}: {cell.name} has no {check.timing_type} group "
                               f"on {check.pin}{related} with a {check.table}, which its "
                               "function asks for")
    return [found[key] for key in needed]


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

SKIPPED_CHECK = re.compile(r"(?P<path>.+):(?P<line>\d+): warning: Timing checks are not supported\.")
TIMING_CHECK = re.compile(r"\s*\$(width|recovery|removal)\s*\(")


def icarus_complaints(output):
    """Lines of Icarus output other than its note on each timing check it skips.

    Icarus 13 parses timing checks under -gspecify without running them, and warns once
    for each. A warning is dropped only where its file and line hold such a check.
    """
    kept = []
    for line in output.splitlines():
        match = SKIPPED_CHECK.fullmatch(line.strip())
        if match:
            try:
                text = Path(match["path"]).read_text().splitlines()
            except (OSError, UnicodeDecodeError):
                text = []
            at = int(match["line"]) - 1
            if 0 <= at < len(text) and TIMING_CHECK.match(text[at]):
                continue
        if line.strip():
            kept.append(line)
    return "\n".join(kept)


# ------------------------------------------------------------------------------
# text
# ------------------------------------------------------------------------------

def render(cell, cdl_path, lib_path, library, lib_cell):
    ports = signal_ports(cell)
    if not ports:
        # a cell of rails alone takes nothing from Liberty, which holds no group for it
        return "\n".join([f"// Generated by ucslice.verilog from {cdl_path}; do not edit.",
                          RULE, f"// {cell.name}.v : no signal pins", RULE, "",
                          "`timescale 1ns / 1ps", "`celldefine",
                          f"module {cell.name} ();", "endmodule", "`endcelldefine", ""])
    assigns, states = behaviour(cell, ports)
    arcs = delays(library, lib_cell, cell, ports, senses(states))
    timed = {(source, port) for _, _, source, port, *_ in arcs}
    reads = [(port, parse_function(cell.functions[port]).names(), port) for port, _ in assigns]
    for state in states:
        reads += [(port, state.inputs, state.pin) for port in [state.pin, *state.complements]]
    for port, sources, pin in reads:
        for source in sources:
            if source != port and (source, port) not in timed:
                raise VerilogError(f"{library.path}: {cell.name} has no arc from {source} "
                                   f"to {port}, which the function of {pin} reads")
    slews = list(dict.fromkeys(slew for slew, *_ in arcs))
    checks = limits(library, lib_cell, cell, ports, states, slews)
    if not ports:
        description = "no signal pins"
    elif checks:
        description = "stored state, path delays and timing checks"
    elif states:
        description = "stored state and path delays"
    elif arcs:
        description = "function and path delays"
    else:
        description = "function only, no timing arcs"

    lines = [f"// Generated by ucslice.verilog from {cdl_path} and {lib_path}; do not edit.",
             RULE, f"// {cell.name}.v : {description}", RULE, "",
             "`timescale 1ns / 1ps"]
    for state in states:
        if state.rows is None:
            lines += ["", *state_module(cell, state)]
        else:
            lines += ["", *primitive(cell, state.pin, state.inputs, state.rows)]
    lines.append("`celldefine")
    if not ports:
        lines += [f"module {cell.name} ();", "endmodule", "`endcelldefine", ""]
        return "\n".join(lines)

    lines.append(f"module {cell.name} ({', '.join(port for port, _ in ports)});")
    for port, direction in ports:
        lines.append(f"    {DIRECTIONS[direction]:<6} {port};")
    lines.append("")
    for port, text in assigns:
        lines.append(f"    assign {port} = {text};")
    for state in states:
        lines += instance(cell, state)

    if arcs:
        lines += ["", "    specify"]
        points = list(dict.fromkeys((slew, load) for slew, load, *_ in arcs))
        for slew, load in points:
            lines.append(f"        // {library.names[0]} Liberty, input slew {slew:.6g} ns, "
                         f"load {load:.6g} pF")
            for arc_slew, arc_load, source, port, rise, fall, path in arcs:
                if (arc_slew, arc_load) != (slew, load):
                    continue
                if rise is not None and fall is not None:
                    lines.append(f"        ({source} {path} {port}) = ({rise:.4f}, {fall:.4f});")
                    continue
                word = "rise" if fall is None else "fall"
                lines += [f"        // {source} to {port}: the Liberty gives the {word} alone, "
                          "written for every edge",
                          f"        ({source} {path} {port}) = {rise if fall is None else fall:.4f};"]
        if checks:
            lines += ["", f"        // {library.names[0]} Liberty, constrained and related pin "
                          f"slew {slews[0]:.6g} ns as for the path delays"]
        if not all(exact for *_, exact in checks):
            lines.append("        // interpolated linearly between the slews of a table that "
                         "lacks this one")
        for check, value, _ in checks:
            if value < 0:
                lines.append(f"        // {check.timing_type} of {check.pin} is {value:.4f} ns in "
                             "the Liberty; a Verilog limit is never negative, so 0 is written")
            lines.append(f"        {check.task}({check.events}, {max(value, 0.0):.4f});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def build(cells, lib_path, out, names):
    if not names:
        raise VerilogError("no cells given")
    library = liberty.read(lib_path)
    texts = {}
    for name in names:
        cdl_path = Path(cells) / f"{name}.cdl"
        cell = cdl.read(cdl_path)
        behaviour(cell, signal_ports(cell))
        lib_cell = liberty.cell(library, name) if signal_ports(cell) else None
        texts[name] = render(cell, cdl_path, lib_path, library, lib_cell)

    # every cell is checked before the first file is written
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucslice.verilog",
                                     description="Write Verilog models of ucslice cells.")
    parser.add_argument("--cells", type=Path, default=rules.ROOT / "cells")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=rules.ROOT / "build" / "verilog")
    parser.add_argument("names", nargs="*", metavar="NAME")
    args = parser.parse_args(argv)

    try:
        written = build(args.cells, args.lib, args.out, args.names)
    except (VerilogError, liberty.LibertyError, cdl.CdlError) as error:
        print(f"ucslice.verilog: error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
