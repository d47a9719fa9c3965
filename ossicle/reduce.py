"""Merge the parallel units of a flat extracted netlist into grouped instances."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")


class ReduceError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    @property
    def mos(self):
        return "fet" in self.model.lower()

    def count(self):
        counts = {key: self.params[key] for key in COUNTS if key in self.params}
        if len(set(counts.values())) > 1:
            raise ReduceError(f"{self.name}: m and mult differ")
        count = next(iter(counts.values()), 1.0)
        if count < 1 or count != int(count):
            raise ReduceError(f"{self.name}: count {count:g} is not a whole number")
        return int(count)


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    elements: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ReduceError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    words = line.replace(" = ", "=").split()
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words[len(positional):]:
        if "=" not in word:
            raise ReduceError(f"a node follows the parameters: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = number(value)
    if len(positional) < 4:
        raise ReduceError(f"too few nodes: {line}")
    device = Device(positional[0], positional[1:-1], positional[-1], params)
    if device.mos and len(device.nets) != 4:
        raise ReduceError(f"a MOSFET needs four nodes: {line}")
    return device


def parse(text):
    """The one subcircuit of a flat netlist: its kit devices and its plain capacitors and resistors."""
    netlist = None
    ended = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if netlist is not None:
                raise ReduceError("more than one subcircuit")
            parts = line.split()
            if len(parts) < 3:
                raise ReduceError(f"subcircuit without ports: {line}")
            netlist = Netlist(parts[1], parts[2:])
        elif word == ".ends":
            if netlist is None or ended:
                raise ReduceError(".ends without its .subckt")
            ended = True
        elif netlist is None or ended:
            raise ReduceError(f"line outside the subcircuit: {line}")
        elif word[0] == "x":
            netlist.devices.append(parse_device(line))
        elif word[0] in "cr":
            parts = line.split()
            if len(parts) != 4:
                raise ReduceError(f"an element needs two nodes and a value: {line}")
            number(parts[3])
            netlist.elements.append(line)
        else:
            raise ReduceError(f"unknown line: {line}")
    if netlist is None:
        raise ReduceError("no subcircuit")
    if not ended:
        raise ReduceError(f"{netlist.name} has no .ends")
    if not netlist.devices:
        raise ReduceError(f"{netlist.name} has no devices")
    return netlist


def size(value):
    return f"{value:.9g}"


def group_key(device):
    """Model, size and nets that parallel units share; a MOSFET's drain and source may trade places."""
    sizes = tuple(sorted((key, size(value)) for key, value in device.params.items()
                         if key not in COUNTS and not (device.mos and key in AREAS)))
    if device.mos:
        drain, gate, source, body = device.nets
        nets = (gate, body, tuple(sorted((drain, source))))
    else:
        nets = tuple(device.nets)
    return device.model.lower(), nets, sizes


def shorted(device):
    return len(set(device.nets)) == 1


@dataclass
class Group:
    first: Device
    count: int = 0
    areas: dict = field(default_factory=lambda: dict.fromkeys(AREAS, 0.0))


def reduce(netlist, names=None):
    """Grouped netlist text; names maps a group key to the schematic's instance name."""
    groups = {}
    dropped = 0
    for device in netlist.devices:
        if shorted(device):
            dropped += 1
            continue
        key = group_key(device)
        group = groups.setdefault(key, Group(device))
        count = device.count()
        group.count += count
        if device.mos:
            drain, source = ("ad", "pd"), ("as", "ps")
            if device.nets[0] != group.first.nets[0]:
                drain, source = source, drain
            for mine, theirs in zip(drain + source, ("ad", "pd", "as", "ps")):
                group.areas[theirs] += device.params.get(mine, 0.0) * count

    used = {device.name.lower() for device in netlist.devices}
    lines = [f"* {netlist.name}, extracted by Magic, parallel units merged by ossicle/reduce.py",
             f"* {len(netlist.devices)} devices in, {len(groups)} out, {dropped} with every node on one net dropped",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for key, group in groups.items():
        device = group.first
        name = device.name
        if names and key in names and names[key].lower() not in used:
            name = names[key]
            used.add(name.lower())
        params = {key: value for key, value in device.params.items() if key not in COUNTS}
        if device.mos:
            for area in AREAS:
                params[area] = group.areas[area] / group.count
        words = [name, *device.nets, device.model] + [f"{key}={size(value)}" for key, value in params.items()]
        if group.count > 1:
            words += [f"m={group.count}", f"mult={group.count}"]
        lines.append(" ".join(words))
    lines += netlist.elements
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def schematic_names(netlist):
    """Instance names of the schematic by group key, where one instance alone has that key."""
    names = {}
    for device in netlist.devices:
        key = group_key(device)
        names[key] = None if key in names else device.name
    return {key: name for key, name in names.items() if name}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flat", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, help="take instance names from the schematic where they match")
    args = parser.parse_args(argv)
    try:
        netlist = parse(args.flat.read_text())
        names = None
        if args.schematic:
            schematic = parse(args.schematic.read_text())
            if schematic.name != netlist.name or schematic.ports != netlist.ports:
                raise ReduceError(f"{args.schematic} is not {netlist.name} with the same ports")
            names = schematic_names(schematic)
        text = reduce(netlist, names)
    except (OSError, ReduceError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}: {text.splitlines()[1][2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
