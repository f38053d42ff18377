# ==============================================================================
# kept.py : netlist instances against a routed block's DEF
# ==============================================================================

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

PLACED       = {"PLACED", "FIXED", "COVER"}
SOURCES      = {"NETLIST", "DIST", "USER", "TIMING"}
ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
DECLARATIONS = {"input", "output", "inout", "wire"}
KEYWORDS     = DECLARATIONS | {
    "module", "endmodule", "assign", "reg", "tri", "wand", "wor", "supply0", "supply1",
    "parameter", "localparam", "defparam", "generate", "endgenerate", "always", "initial",
    "function", "task", "specify", "primitive",
}


class KeptError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass
class Netlist:
    module: str
    ports: set
    instances: dict


@dataclass
class Component:
    name: str
    cell: str
    line: int
    status: str = ""


@dataclass
class Layout:
    design: str
    components: dict
    nets: dict


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KeptError(f"cannot read {path}: {error.strerror}") from None


# ------------------------------------------------------------------------------
# structural Verilog
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"\s+|(?P<token>[A-Za-z_][A-Za-z0-9_$]*|\d+|[()\[\]:,;.])")


def verilog_tokens(path, text):
    # comments become blanks of the same lines, so that line numbers hold
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text,
                  flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("`"):
            if line.split()[0] != "`timescale":
                raise KeptError(f"{path} line {number}: directive {line.split()[0]} is not read")
            continue
        position = 0
        while position < len(line):
            match = TOKEN.match(line, position)
            if match is None:
                raise KeptError(f"{path} line {number}: cannot parse '{line.strip()}'")
            if match.group("token"):
                tokens.append((match.group("token"), number))
            position = match.end()
    return tokens


class Tokens:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def line(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return self.tokens[-1][1] if self.tokens else 0

    def fail(self, what):
        found = self.peek()
        found = "the end of the file" if found is None else f"'{found}'"
        raise KeptError(f"{self.path} line {self.line()}: expected {what}, found {found}")

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            self.fail(f"'{expected}'" if expected else "more text")
        self.position += 1
        return token

    def name(self):
        token = self.peek()
        if token is None or not re.match(r"[A-Za-z_]", token):
            self.fail("a name")
        self.position += 1
        return token

    def number(self):
        token = self.peek()
        if token is None or not token.isdigit():
            self.fail("a number")
        self.position += 1
        return token


def net_reference(tokens):
    """A scalar net or one bit of a vector, or None for an open pin."""
    if tokens.peek() == ")":
        return None
    net = tokens.name()
    if tokens.peek() == "[":
        tokens.take("[")
        net += f"[{tokens.number()}]"
        tokens.take("]")
    return net


def read_instance(tokens, cell):
    instance = Instance(tokens.name(), cell)
    tokens.take("(")
    while tokens.peek() != ")":
        if instance.pins:
            tokens.take(",")
        if tokens.peek() != ".":
            tokens.fail("a named connection '.PIN(net)'")
        tokens.take(".")
        pin = tokens.name()
        if pin in instance.pins:
            raise KeptError(f"{tokens.path} line {tokens.line()}: pin {pin} of "
                            f"{instance.name} is connected twice")
        tokens.take("(")
        instance.pins[pin] = net_reference(tokens)
        tokens.take(")")
    tokens.take(")")
    tokens.take(";")
    return instance


def read_netlist(path):
    """The flat module of a structural netlist: ports and instances by name."""
    tokens = Tokens(path, verilog_tokens(path, read_text(path)))
    if tokens.peek() is None:
        raise KeptError(f"{path}: no module")

    tokens.take("module")
    module = tokens.name()
    if tokens.peek() == "(":
        tokens.take("(")
        tokens.name()
        while tokens.peek() == ",":
            tokens.take(",")
            tokens.name()
        tokens.take(")")
    tokens.take(";")

    ports, instances = set(), {}
    while tokens.peek() != "endmodule":
        line = tokens.line()
        word = tokens.name()
        if word in DECLARATIONS:
            if tokens.peek() == "[":
                tokens.take("[")
                tokens.number()
                tokens.take(":")
                tokens.number()
                tokens.take("]")
            while True:
                declared = tokens.name()
                if word != "wire":
                    ports.add(declared)
                if tokens.peek() != ",":
                    break
                tokens.take(",")
            tokens.take(";")
        elif word in KEYWORDS:
            raise KeptError(f"{path} line {line}: '{word}' is not read; the netlist must be "
                            "declarations and cell instances only")
        else:
            instance = read_instance(tokens, word)
            if instance.name in instances:
                raise KeptError(f"{path} line {line}: instance {instance.name} is named twice")
            instances[instance.name] = instance
    tokens.take("endmodule")

    if tokens.peek() is not None:
        raise KeptError(f"{path} line {tokens.line()}: a second module or more text follows "
                        f"{module}; only a flat netlist of one module is compared")
    if not instances:
        raise KeptError(f"{path}: module {module} has no instance")
    return Netlist(module, ports, instances)


# ------------------------------------------------------------------------------
# DEF
# ------------------------------------------------------------------------------

def section_count(path, number, words):
    if len(words) != 3 or words[2] != ";" or not words[1].isdigit():
        raise KeptError(f"{path} line {number}: cannot parse '{' '.join(words)}'")
    return int(words[1])


def read_component(path, number, words):
    if len(words) < 4 or words[0] != "-" or words[-1] != ";":
        raise KeptError(f"{path} line {number}: cannot parse component '{' '.join(words)}'")
    component = Component(words[1], words[2], number)
    rest = words[3:-1]
    while rest:
        if rest[0] != "+" or len(rest) < 2:
            raise KeptError(f"{path} line {number}: cannot parse component '{' '.join(words)}'")
        key, rest = rest[1], rest[2:]
        if key == "SOURCE" and rest and rest[0] in SOURCES:
            rest = rest[1:]
        elif key in PLACED and len(rest) >= 5 and rest[0] == "(" and rest[3] == ")" \
                and all(re.fullmatch(r"-?\d+", value) for value in rest[1:3]) \
                and rest[4] in ORIENTATIONS:
            component.status, rest = key, rest[5:]
        elif key == "UNPLACED":
            component.status = key
        elif key == "WEIGHT" and rest and rest[0].isdigit():
            rest = rest[1:]
        else:
            raise KeptError(f"{path} line {number}: cannot parse component '{' '.join(words)}'")
    return component


def read_net(path, number, words):
    """The connections of a net, up to its first attribute or route."""
    if len(words) < 3 or words[0] != "-" or words[-1] != ";":
        raise KeptError(f"{path} line {number}: cannot parse net '{' '.join(words)}'")
    connections, rest = [], words[2:-1]
    while rest and rest[0] != "+":
        if rest[0] == "MUSTJOIN":
            rest = rest[1:]
        if len(rest) >= 4 and rest[0] == "(" and rest[3] == ")":
            connections.append((rest[1], rest[2]))
            rest = rest[4:]
        elif len(rest) >= 6 and rest[0] == "(" and rest[3:6] == ["+", "SYNTHESIZED", ")"]:
            connections.append((rest[1], rest[2]))
            rest = rest[6:]
        else:
            raise KeptError(f"{path} line {number}: cannot parse net '{' '.join(words)}'")
        if connections[-1][0] == "*":
            raise KeptError(f"{path} line {number}: net {words[1]} has a wildcard connection, "
                            "which is not read")
    return words[1], connections


def read_statements(path, lines, start, section, reader):
    """Statements of one section from the line after its header, to its END line."""
    statements, words, first = [], [], start
    for number in range(start, len(lines)):
        line = lines[number]
        split = line.split()
        if not split:
            continue
        if split == ["END", section]:
            if words:
                raise KeptError(f"{path} line {first + 1}: statement not ended by ';'")
            return statements, number + 1
        if words and split[0] == "-":
            raise KeptError(f"{path} line {first + 1}: statement not ended by ';'")
        if not words:
            if split[0] != "-":
                raise KeptError(f"{path} line {number + 1}: cannot parse '{line.strip()}'")
            first = number
        words += split
        if words[-1] == ";":
            statements.append(reader(path, first + 1, words))
            words = []
    raise KeptError(f"{path}: section {section} has no END {section}")


def read_def(path):
    """DESIGN, COMPONENTS and the connections of NETS of a DEF."""
    lines = read_text(path).splitlines()
    design, components, nets, ended = None, None, None, False
    number = 0
    while number < len(lines):
        words = lines[number].split()
        number += 1
        if not words:
            continue
        if ended:
            raise KeptError(f"{path} line {number}: text after END DESIGN")

        if words[0] == "DESIGN":
            if len(words) != 3 or words[2] != ";":
                raise KeptError(f"{path} line {number}: cannot parse '{' '.join(words)}'")
            design = words[1]
        elif words[0] in ("COMPONENTS", "NETS"):
            section = words[0]
            if (components if section == "COMPONENTS" else nets) is not None:
                raise KeptError(f"{path} line {number}: a second {section} section")
            count = section_count(path, number, words)
            reader = read_component if section == "COMPONENTS" else read_net
            statements, number = read_statements(path, lines, number, section, reader)
            if len(statements) != count:
                raise KeptError(f"{path}: {section} announces {count} and holds "
                                f"{len(statements)}")
            names = Counter(statement.name if section == "COMPONENTS" else statement[0]
                            for statement in statements)
            twice = sorted(name for name, seen in names.items() if seen > 1)
            if twice:
                raise KeptError(f"{path}: {section} names {twice[0]} more than once")
            if section == "COMPONENTS":
                components = {component.name: component for component in statements}
            else:
                nets = dict(statements)
        elif words == ["END", "DESIGN"]:
            ended = True

    for missing, what in ((design, "DESIGN line"), (components, "COMPONENTS section"),
                          (nets, "NETS section")):
        if missing is None:
            raise KeptError(f"{path}: no {what}")
    if not ended:
        raise KeptError(f"{path}: no END DESIGN, so the file is cut short")
    if not components:
        raise KeptError(f"{path}: COMPONENTS is empty")
    return Layout(design, components, nets)


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------

@dataclass
class Result:
    compared: int = 0
    kept: int = 0
    problems: list = field(default_factory=list)
    replaced: list = field(default_factory=list)
    added: Counter = field(default_factory=Counter)


def port_name(net, ports):
    base = net.split("[")[0]
    return net if base in ports else None


def replacement(instance, pin, netlist, layout):
    """Added ties that stand for a tie of the netlist, or the reason there are none.

    A tie counts as replaced when every load of its net in the netlist is on a
    net of the DEF that an added instance of the same cell drives from the same
    pin, as the flow's tie repair leaves it.
    """
    net = instance.pins.get(pin)
    if net is None:
        return None, f"its pin {pin} has no net in the netlist"
    loads = [(other.name, other_pin) for other in netlist.instances.values()
             for other_pin, other_net in other.pins.items()
             if other_net == net and other is not instance]
    if port_name(net, netlist.ports):
        loads.append(("PIN", port_name(net, netlist.ports)))
    if not loads:
        return None, f"its net {net} has no load in the netlist"

    where = {connection: name for name, connections in layout.nets.items()
             for connection in connections}
    ties = []
    for load in loads:
        def_net = where.get(load)
        drivers = [] if def_net is None else [
            name for name, driver_pin in layout.nets[def_net]
            if name not in netlist.instances and driver_pin == pin
            and name in layout.components and layout.components[name].cell == instance.cell]
        if not drivers:
            return None, f"load {' '.join(load)} is not driven by an added {instance.cell}"
        ties += [name for name in drivers if name not in ties]
    return sorted(ties), None


def compare(netlist, layout, tie_pins):
    result = Result()
    if layout.design != netlist.module:
        result.problems.append(f"the DEF is of design {layout.design}, the netlist of "
                               f"{netlist.module}")
        return result

    for instance in netlist.instances.values():
        result.compared += 1
        component = layout.components.get(instance.name)
        if component is None and instance.cell in tie_pins:
            ties, reason = replacement(instance, tie_pins[instance.cell], netlist, layout)
            if ties:
                result.replaced.append((instance.name, instance.cell, ties))
            else:
                result.problems.append(f"{instance.name} ({instance.cell}) is missing from the "
                                       f"DEF, and {reason}")
        elif component is None:
            result.problems.append(f"{instance.name} ({instance.cell}) is missing from the DEF")
        elif component.cell != instance.cell:
            result.problems.append(f"{instance.name} is a {instance.cell} in the netlist and a "
                                   f"{component.cell} in the DEF (line {component.line})")
        elif component.status not in PLACED:
            result.problems.append(f"{instance.name} ({instance.cell}) is not placed in the DEF "
                                   f"(line {component.line})")
        else:
            result.kept += 1

    result.added = Counter(component.cell for name, component in layout.components.items()
                           if name not in netlist.instances)
    return result


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kept.py",
        description="fail when a routed block has lost or changed an instance of its netlist")
    parser.add_argument("--netlist", required=True, help="the structural Verilog the flow reads")
    parser.add_argument("--def", dest="def_path", required=True, help="the final DEF")
    parser.add_argument("--tie", nargs=2, action="append", default=[], metavar=("CELL", "PIN"),
                        help="a tie cell that the flow may replace by new instances")
    args = parser.parse_args(argv)

    try:
        netlist = read_netlist(args.netlist)
        layout = read_def(args.def_path)
    except KeptError as error:
        print(f"kept: {error}")
        print("kept: FAIL, nothing compared")
        return 1

    result = compare(netlist, layout, dict(args.tie))
    for problem in result.problems:
        print(f"kept: {problem}")
    for name, cell, ties in result.replaced:
        print(f"kept: tie {name} ({cell}) was replaced by the flow's {', '.join(ties)}")

    added = ", ".join(f"{count} {cell}" for cell, count in sorted(result.added.items()))
    summary = (f"{result.compared} instances of {netlist.module} compared: {result.kept} kept, "
               f"{len(result.replaced)} ties replaced, {sum(result.added.values())} added "
               f"({added or 'none'})")
    if result.problems:
        problems = len(result.problems)
        print(f"kept: FAIL with {problems} problem{'s' if problems > 1 else ''}, {summary}")
        return 1
    print(f"kept: PASS, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
