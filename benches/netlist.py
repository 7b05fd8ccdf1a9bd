"""Subcircuits of a SPICE netlist as xschem and Magic write them, and their flat devices."""

import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
TOKEN = re.compile(r"[^\s=]+=(?:'[^']*'|\{[^}]*\}|[^\s'{}]+)|[^\s'{}=]+")
# the least count of names, nets and model (or value) on an element's line
LEAST = {"x": 3, "c": 4, "r": 4, "l": 4, "d": 4, "m": 6}
DEPTH = 20


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    kind: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)
    line: int = 0


@dataclass
class Cell:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined, and their first line's number.

    xschem comments out the top level's .subckt and .ends, so those two are read
    as if they stood bare.
    """
    lines = []
    for number_, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if re.match(r"\*\*\.(subckt|ends)\b", line, re.I):
            line = line[2:]
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: a continuation with nothing before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number_, line])
    return lines


def element(line, number_):
    tokens = TOKEN.findall(line)
    if "".join(tokens).replace(" ", "") != re.sub(r"\s+", "", line):
        raise NetlistError(f"line {number_}: cannot read '{line}'")
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"line {number_}: '{token}' follows the parameters in '{line}'")
        else:
            positional.append(token)
    kind = positional[0][0].lower()
    if kind not in LEAST:
        raise NetlistError(f"line {number_}: unknown element '{positional[0]}'")
    if len(positional) < LEAST[kind]:
        raise NetlistError(f"line {number_}: too few nodes in '{line}'")
    if kind in "crl":
        nets, model = positional[1:3], positional[3]
        number(model)
    else:
        nets, model = positional[1:-1], positional[-1]
    return Element(positional[0], kind, [net.lower() for net in nets], model.lower(), params, number_)


def read(text):
    """Every subcircuit of a netlist by its name. Elements outside them are refused."""
    cells = {}
    cell = None
    for number_, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"line {number_}: .subckt inside {cell.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number_}: .subckt with no name")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cell = Cell(words[1].lower(), ports)
        elif keyword == ".ends":
            if cell is None:
                raise NetlistError(f"line {number_}: .ends outside a subcircuit")
            cells[cell.name] = cell
            cell = None
        elif keyword.startswith("."):
            if cell is not None and keyword != ".param":
                raise NetlistError(f"line {number_}: {keyword} inside {cell.name}")
        elif cell is None:
            raise NetlistError(f"line {number_}: an element outside any subcircuit")
        else:
            cell.elements.append(element(line, number_))
    if cell is not None:
        raise NetlistError(f"{cell.name} has no .ends")
    return cells


def flatten(cells, top):
    """The leaf devices of top, with nets named as in an extraction (xota/s3 becomes xota_s3)."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def expand(cell, prefix, path, mapping, depth):
        if depth > DEPTH:
            raise NetlistError(f"subcircuits nested deeper than {DEPTH} at {path}")
        for item in cell.elements:
            nets = [mapping.get(net, net if net == "0" else prefix + net) for net in item.nets]
            name = path + item.name
            if item.kind == "x" and item.model in cells:
                child = cells[item.model]
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{name} gives {len(nets)} nets to {child.name}'s {len(child.ports)} ports")
                expand(child, f"{prefix}{item.name.lower()}_", f"{name}/", dict(zip(child.ports, nets)), depth + 1)
            else:
                devices.append(Element(name, item.kind, nets, item.model, item.params, item.line))

    cell = cells[top]
    expand(cell, "", "", {port: port for port in cell.ports}, 0)
    return devices


def nets(cell_ports, devices):
    found = set(cell_ports)
    for device in devices:
        found.update(device.nets)
    return found
