# ==============================================================================
# cdl.py : reader of the cells' hand-written CDL
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

FUNCTION = re.compile(r"[A-Za-z_0-9!&|^() \t]+")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    def um(self, key):
        """A size parameter in um."""
        if key not in self.params:
            raise CdlError(f"device {self.name} has no {key}")
        return round(value_si(self.params[key]) * 1e6, 4)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)
    storage: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)

    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            found.extend(device.nets)
        return list(dict.fromkeys(found))

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CdlError(f"{self.name} has no device {name}")


def value_si(text):
    """A SPICE number with its scale suffix; quotes around it are allowed."""
    match = re.fullmatch(r"'?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?'?", text.lower())
    if not match:
        raise CdlError(f"cannot read the value {text!r}")
    number = float(match.group(1))
    suffix = match.group(2)
    if suffix == "meg":
        return number * 1e6
    return number * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """(first line number, line) with each '+' continuation joined to its line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"CDL {path} is missing")
    cells = {}
    current = None
    storage = []
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == "*.STORAGE":
            if len(words) < 2:
                raise CdlError(f"{path}:{number}: a *.STORAGE line names no net")
            (current.storage if current is not None else storage).extend(words[1:])
        elif head == "*.PININFO":
            if current is None:
                raise CdlError(f"{path}:{number}: PININFO outside a subcircuit")
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                direction = direction.upper()
                if not pin or direction not in ("I", "O", "B"):
                    raise CdlError(f"{path}:{number}: PININFO entry {item!r} "
                                   "is not PIN:I, PIN:O or PIN:B")
                current.pininfo[pin] = direction
        elif head == "*.FUNCTION":
            if current is None:
                raise CdlError(f"{path}:{number}: FUNCTION outside a subcircuit")
            pin, sep, expression = line.split(None, 1)[1].partition("=") if len(words) > 1 else ("", "", "")
            pin, expression = pin.strip(), expression.strip()
            if not sep or not pin or not FUNCTION.fullmatch(expression):
                raise CdlError(f"{path}:{number}: a *.FUNCTION line is PIN = EXPRESSION in "
                               "Liberty's syntax (names, 0, 1, !, &, |, ^ and brackets)")
            current.functions[pin] = expression
        elif head.startswith("*"):
            continue
        elif head == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{path}:{number}: .SUBCKT {current.name} is not closed by .ENDS")
            if len(words) < 2:
                raise CdlError(f"{path}:{number}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:])
            current.storage.extend(storage)
            storage = []
        elif head == ".ENDS":
            if current is None:
                raise CdlError(f"{path}:{number}: .ENDS without .SUBCKT")
            cells[current.name] = current
            current = None
        elif head.startswith("M") and current is not None:
            nets = words[1:5]
            if len(words) < 6 or len(nets) < 4:
                raise CdlError(f"{path}:{number}: cannot read the device line")
            params = {}
            for item in words[6:]:
                key, sep, value = item.partition("=")
                if not sep:
                    raise CdlError(f"{path}:{number}: cannot read {item!r}")
                params[key.lower()] = value
            current.devices.append(Device(words[0], nets, words[5], params))
        elif head.startswith(".") or current is None:
            if head not in (".GLOBAL", ".PARAM", ".END"):
                raise CdlError(f"{path}:{number}: cannot read {line.strip()!r}")
        else:
            raise CdlError(f"{path}:{number}: cannot read {line.strip()!r}")
    if current is not None:
        raise CdlError(f"{path}: .SUBCKT {current.name} is not closed by .ENDS")
    if storage:
        raise CdlError(f"{path}: *.STORAGE {' '.join(storage)} belongs to no .SUBCKT")
    if name is None:
        name = path.stem
    if name not in cells:
        raise CdlError(f"{path}: no .SUBCKT {name}")
    cell = cells[name]
    known = {net.lower() for net in cell.nets()}
    for net in cell.storage:
        if net.lower() not in known:
            raise CdlError(f"{path}: storage net {net} is not a net of .SUBCKT {name}")
    cell.storage = list(dict.fromkeys(cell.storage))
    for pin, expression in cell.functions.items():
        if cell.pininfo.get(pin) != "O":
            raise CdlError(f"{path}: *.FUNCTION gives {pin}, which is not an output in PININFO")
        # an output named in a function is the state that the cell holds
        known = {port for port, direction in cell.pininfo.items() if direction in ("I", "O")}
        for word in re.findall(r"[A-Za-z_]\w*", expression):
            if word not in known:
                raise CdlError(f"{path}: the function of {pin} reads {word}, "
                               "which is neither an input nor an output")
    return cell
