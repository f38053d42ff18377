# ==============================================================================
# mismatch.py : kit mismatch and device shifts against a write
# ==============================================================================

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ucslice import cdl

KIT_FILE = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
NUMBER   = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# kit parameter prefix and the level each device pulls towards
MODELS = {
    "sg13_lv_nmos": ("sg13g2_lv_nmos", 0),
    "sg13_lv_pmos": ("sg13g2_lv_pmos", 1),
}


class MismatchError(Exception):
    pass


# ------------------------------------------------------------------------------
# kit parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    """One-sigma area constants of a model: V and 1 over sqrt(um2)."""
    delvto: float
    factuo: float


def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set")
    return Path(root) / KIT_FILE


def read_kit(path=None):
    """{model: Spread} from the kit's .param lines of the mismatch constants."""
    path = Path(path) if path else kit_file()
    if not path.is_file():
        raise MismatchError(f"mismatch parameters {path} are missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S*)", line[len(".param"):]):
            name = name.lower()
            if not (name.endswith("_delvto_mm") or name.endswith("_factuo_mm")):
                continue
            if not NUMBER.fullmatch(value):
                raise MismatchError(f"{path}:{number}: {name} is {value!r}, not a number")
            if name in found:
                raise MismatchError(f"{path}:{number}: {name} is given twice")
            found[name] = float(value)
    spreads = {}
    for model, (prefix, _) in MODELS.items():
        keys = [f"{prefix}_delvto_mm", f"{prefix}_factuo_mm"]
        missing = [key for key in keys if key not in found]
        if missing:
            raise MismatchError(f"{path} has no {' or '.join(missing)}")
        if any(found[key] <= 0 for key in keys):
            raise MismatchError(f"{path}: {' and '.join(keys)} must be positive")
        spreads[model] = Spread(found[keys[0]], found[keys[1]])
    return spreads


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------

@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float          # m, every finger of the instance together
    l: float          # m
    m: int = 1

    @property
    def pull(self):
        return MODELS[self.model][1]


@dataclass
class Netlist:
    """A cell's transistors, with nets and ports in lower case as ngspice names them."""
    name: str
    ports: list
    devices: list = field(default_factory=list)
    joined: dict = field(default_factory=dict)     # net: the net a wire resistor joins it to


def value(text):
    try:
        return cdl.value_si(text)
    except cdl.CdlError as error:
        raise MismatchError(str(error)) from None


def read_netlist(path, cell):
    """The transistors of .subckt `cell` from an extracted or converted netlist.

    Instances of the kit's devices may be X (as ngspice runs them) or M lines;
    capacitors are skipped and resistors join their two nets.
    """
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"netlist {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"netlist {path} cannot be read: {error}") from None
    netlist, inside = None, False
    for number, line in cdl.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1].lower() == cell.lower():
                if netlist is not None:
                    raise MismatchError(f"{path}:{number}: .subckt {cell} is given twice")
                netlist, inside = Netlist(words[1], [port.lower() for port in words[2:]]), True
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        where = f"{path}:{number}"
        if head[0] in "xm":
            params = [word for word in words[1:] if "=" in word]
            nets = [word.lower() for word in words[1:] if "=" not in word]
            if len(nets) != 5:
                raise MismatchError(f"{where}: cannot read {line.strip()!r}")
            model = nets[4].lower()
            if model not in MODELS:
                raise MismatchError(f"{where}: {words[0]} is a {nets[4]}, which has no mismatch "
                                    f"model here ({', '.join(MODELS)})")
            sizes = {}
            for item in params:
                key, _, text = item.partition("=")
                sizes[key.lower()] = text
            for key in ("w", "l"):
                if key not in sizes:
                    raise MismatchError(f"{where}: {words[0]} has no {key}")
            size_w, size_l = value(sizes["w"]), value(sizes["l"])
            count = value(sizes.get("m", "1"))
            if size_w <= 0 or size_l <= 0 or count < 1 or count != int(count):
                raise MismatchError(f"{where}: {words[0]} has w={sizes['w']}, l={sizes['l']}, "
                                    f"m={sizes.get('m', '1')}")
            netlist.devices.append(Transistor(words[0], *nets[:4], model, size_w, size_l, int(count)))
        elif head[0] == "c":
            if len(words) < 4:
                raise MismatchError(f"{where}: cannot read {line.strip()!r}")
        elif head[0] == "r":
            if len(words) < 4:
                raise MismatchError(f"{where}: cannot read {line.strip()!r}")
            join(netlist, words[1].lower(), words[2].lower())
        else:
            raise MismatchError(f"{where}: cannot read {line.strip()!r}")
    if netlist is None:
        raise MismatchError(f"{path} holds no .subckt {cell}")
    if inside:
        raise MismatchError(f"{path}: .subckt {cell} is not closed")
    if not netlist.devices:
        raise MismatchError(f"{path}: .subckt {cell} holds no transistor")
    if netlist.joined:
        for device in netlist.devices:
            for part in ("drain", "gate", "source", "bulk"):
                setattr(device, part, root(netlist, getattr(device, part)))
    return netlist


def root(netlist, net):
    while netlist.joined.get(net, net) != net:
        net = netlist.joined[net]
    return net


def join(netlist, first, second):
    """Joins two nets; a port, else the name without a piece suffix, stands for both."""
    first, second = root(netlist, first), root(netlist, second)
    if first == second:
        return

    def rank(net):
        return (net not in netlist.ports, "__" in net, len(net), net)
    keep, other = sorted((first, second), key=rank)
    netlist.joined[other] = keep


# ------------------------------------------------------------------------------
# parallel fingers
# ------------------------------------------------------------------------------

@dataclass
class Group:
    """Parallel fingers: one model, gate and length between the same two nets."""
    devices: list

    @property
    def first(self):
        return self.devices[0]

    @property
    def channel(self):
        return frozenset((self.first.drain, self.first.source))

    @property
    def area_um2(self):
        return sum(device.m * device.w for device in self.devices) * self.first.l * 1e12

    @property
    def names(self):
        return [device.name for device in self.devices]


def groups(netlist):
    found = {}
    for device in netlist.devices:
        key = (device.model, device.gate, round(device.l * 1e12), frozenset((device.drain, device.source)))
        found.setdefault(key, []).append(device)
    return [Group(devices) for devices in found.values()]


def sigma(group, spreads):
    """One-sigma (delvto V, factuo) of a group, from its summed W as the kit's formula takes it.

    The kit divides by sqrt(m * l * w) with w the whole width of an instance,
    so the number of gate fingers (ng) does not enter.
    """
    spread = spreads[group.first.model]
    root_area = math.sqrt(group.area_um2)
    return spread.delvto / root_area, spread.factuo / root_area


# ------------------------------------------------------------------------------
# directions in a write
# ------------------------------------------------------------------------------

MARGIN   = 0.2      # share of the supply within which a node is at its rail
DEGRADED = 0.4      # share within which a degraded level may sit, short of mid-supply


def connections(found):
    channels, gates = {}, set()
    for group in found:
        for net in group.channel:
            channels.setdefault(net, []).append(group)
        gates.add(group.first.gate)
    return channels, gates


def driven(netlist, group, found=None, rails=("VDD", "VSS")):
    """The nets that a group drives, past the series nodes of its stack.

    A series node is not a port, drives no gate, and its channel connections
    (parallel fingers counted once) all belong to devices of one polarity. In a
    plain stack that is a net with exactly two channel connections; the polarity
    rule also walks through the inner nodes of series-parallel stacks.
    """
    found = found if found is not None else groups(netlist)
    channels, gates = connections(found)
    rails = {rail.lower() for rail in rails}

    def series(net):
        if net in netlist.ports or net in gates:
            return False
        return len({member.first.pull for member in channels[net]}) == 1

    ends, seen, queue = set(), {id(group)}, list(group.channel)
    visited = set()
    while queue:
        net = queue.pop()
        if net in visited:
            continue
        visited.add(net)
        if net in rails:
            continue
        if not series(net):
            ends.add(net)
            continue
        for member in channels[net]:
            if id(member) not in seen:
                seen.add(id(member))
                queue.extend(member.channel)
    if not ends:
        raise MismatchError(f"{netlist.name}: {'/'.join(group.names)} joins only rails, "
                            "so it drives no node in a write")
    return sorted(ends)


def volts(netlist, net, voltages, vdd):
    """A node's voltage after the write, refused when missing, garbled or off the supply."""
    value = voltages.get(net)
    if value is None:
        raise MismatchError(f"{netlist.name}: no voltage of {net} after the write")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MismatchError(f"{netlist.name}: the voltage of {net} is {value!r}, not a number")
    if not -MARGIN * vdd <= value <= (1 + MARGIN) * vdd:
        raise MismatchError(f"{netlist.name}: {net} is at {value:.4g} V after the write, "
                            f"off the {vdd:g} V supply")
    return value


def firm(value, vdd):
    """0 or 1 of a voltage within MARGIN of a rail, else None."""
    if value <= MARGIN * vdd:
        return 0
    if value >= (1 - MARGIN) * vdd:
        return 1
    return None


def level(netlist, net, voltages, vdd, found=None):
    """0 or 1 of a node after the write.

    An inner node off the margins but within DEGRADED of a rail is taken at a
    degraded level when every device on it is firmly off except on pass devices
    that pass the level badly (pMOS for 0, nMOS for 1) from a node firmly at it.
    The EMC gate leaves X so after a set, a pMOS threshold above ground through
    MRP, while a node at mid-supply, in a fight or fed from the other level is
    still refused.
    """
    value = volts(netlist, net, voltages, vdd)
    state = firm(value, vdd)
    if state is not None:
        return state
    refused = (f"{netlist.name}: {net} is at {value:.4g} V after the write, "
               f"not within {MARGIN:.0%} of a rail")
    if value <= DEGRADED * vdd:
        state = 0
    elif value >= (1 - DEGRADED) * vdd:
        state = 1
    else:
        raise MismatchError(f"{refused} nor within {DEGRADED:.0%}")
    if net in netlist.ports:
        raise MismatchError(f"{refused}, and a port must reach its rail")

    found = found if found is not None else groups(netlist)
    passes = []
    for group in found:
        if net not in group.channel:
            continue
        names = "/".join(group.names)
        gate = firm(volts(netlist, group.first.gate, voltages, vdd), vdd)
        if gate is None:
            raise MismatchError(f"{refused}, and the gate of {names} on it is not at a rail")
        if gate == group.first.pull:
            continue
        # on: the pass device of the poor polarity from a node firmly at the level
        other = next(iter(group.channel - {net}), net)
        if group.first.pull == state or firm(volts(netlist, other, voltages, vdd), vdd) != state:
            raise MismatchError(f"{refused}, and {names} is on between it and {other}, "
                                f"so it is not one threshold off level {state}")
        passes.append(names)
    if not passes:
        raise MismatchError(f"{refused}, and no pass device holds it one threshold off level {state}")
    return state


def directions(netlist, voltages, vdd, rails=("VDD", "VSS"), expected=None):
    """{device name: +1 made weaker, -1 made stronger} for a write that ends at `voltages`.

    A device that pulls towards the level its node holds after the write helps
    the write and is weakened; every other device works against it. `expected`
    holds levels that nets must have, to refuse a write that went wrong.
    """
    found = groups(netlist)
    for net, wanted in (expected or {}).items():
        got = level(netlist, net, voltages, vdd, found)
        if got != wanted:
            raise MismatchError(f"{netlist.name}: {net} is at level {got} after the write, not {wanted}")
    signs = {}
    for group in found:
        nets = driven(netlist, group, found, rails)
        levels = {net: level(netlist, net, voltages, vdd, found) for net in nets}
        if len(set(levels.values())) > 1:
            named = ", ".join(f"{net} at {value}" for net, value in levels.items())
            raise MismatchError(f"{netlist.name}: {'/'.join(group.names)} drives {named}, "
                                "so its side in the write is not defined")
        sign = 1 if group.first.pull == next(iter(levels.values())) else -1
        for name in group.names:
            signs[name] = sign
    return signs


def shifts(netlist, spreads, signs, count):
    """{device name: (delvto V, factuo)} at `count` sigma in the directions `signs`."""
    found = {}
    for group in groups(netlist):
        delvto, factuo = sigma(group, spreads)
        for device in group.devices:
            sign = signs[device.name]
            scale = 1 - sign * count * factuo
            if scale <= 0:
                raise MismatchError(f"{device.name}: factuo {scale:.3g} at {count:g} sigma is not positive")
            found[device.name] = (sign * count * delvto, scale)
    return found
