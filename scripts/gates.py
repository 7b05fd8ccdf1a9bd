#!/usr/bin/env python3
"""Write the flow's gate netlist as a SPICE subcircuit of the kit's sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

PORTS = ["vdd", "vss", "clk", "rst_n", "range", "ready", "series_on", "shunt_on"]
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'h0": "vss", "1'b1": "vdd", "1'h1": "vdd"}

# Physical-only cells: well taps and fill hold no devices, and the decoupling
# cells only load the supply. These are left out; any other cell must have a
# subcircuit in the kit's library.
PHYSICAL_CELLS = {
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__tap_1",
    "sky130_fd_sc_hd__tap_2",
    "sky130_fd_sc_hd__fill_1",
    "sky130_fd_sc_hd__fill_2",
    "sky130_fd_sc_hd__fill_4",
    "sky130_fd_sc_hd__fill_8",
    "sky130_fd_sc_hd__decap_3",
    "sky130_fd_sc_hd__decap_4",
    "sky130_fd_sc_hd__decap_6",
    "sky130_fd_sc_hd__decap_8",
    "sky130_fd_sc_hd__decap_12",
    "sky130_ef_sc_hd__decap_12",
}

_IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_NET = re.compile(rf"^({_IDENTIFIER})\s*(\[\s*\d+\s*\])?$")
_PIN = re.compile(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)")


class GatesError(Exception):
    pass


def read_cells(path):
    """Pin order of every subcircuit in a SPICE library."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            if len(tokens) < 2:
                raise GatesError(f"{path}: a .subckt line with no name")
            pins = [token for token in tokens[2:] if "=" not in token]
            cells[tokens[1]] = pins
    if not cells:
        raise GatesError(f"{path}: no subcircuits")
    return cells


def read_outputs(path):
    """Output pins of every cell in a Liberty file."""
    outputs = {}
    cell = pin = None
    cell_line = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_line = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    direction_line = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as liberty:
        for line in liberty:
            match = cell_line.match(line)
            if match:
                cell, pin = match.group(1), None
                outputs.setdefault(cell, set())
                continue
            match = pin_line.match(line)
            if match:
                pin = match.group(1)
                continue
            match = direction_line.match(line)
            if match and cell and pin and match.group(1) == "output":
                outputs[cell].add(pin)
    if not outputs:
        raise GatesError(f"{path}: no cells")
    return outputs


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(text):
    text = text.strip()
    if text in CONSTANTS:
        return CONSTANTS[text]
    match = _NET.match(text)
    if not match:
        raise GatesError(f"cannot read the net '{text}'")
    name = match.group(1)
    if name.startswith("\\"):
        name = name[1:]
    if match.group(2):
        name += match.group(2).replace(" ", "")
    return name


def read_netlist(text):
    """Ports, instances and assignments of the one module in a gate netlist."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1 or len(re.findall(r"\bmodule\b", text)) != 1:
        raise GatesError("expected exactly one module ending in endmodule")
    name, port_list, body = modules[0]
    ports = [net_name(port) for port in port_list.split(",") if port.strip()]

    instances = []
    assigns = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            if re.search(r"\[\s*\d+\s*:\s*\d+\s*\]", statement):
                raise GatesError(f"bus declarations are not supported: '{statement}'")
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
            if not match:
                raise GatesError(f"cannot read '{statement}'")
            assigns.append((net_name(match.group(1)), net_name(match.group(2))))
            continue
        match = re.fullmatch(rf"(\S+)\s+({_IDENTIFIER})\s*\((.*)\)", statement)
        if not match or statement.count("(") != statement.count(")"):
            raise GatesError(f"cannot read '{statement[:80]}'")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, net in _PIN.findall(connections):
            if pin in pins:
                raise GatesError(f"{instance}: pin {pin} connected twice")
            pins[pin] = net_name(net) if net.strip() else None
        if len(pins) != connections.count("."):
            raise GatesError(f"{instance}: cannot read its connections")
        instances.append((cell, instance.lstrip("\\"), pins))
    return name, ports, instances, assigns


class Nodes:
    """SPICE node names for Verilog nets; assignments merge nets."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)
        self.names = {}
        self.used = set(ports)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def merge(self, left, right):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if left in self.ports and right in self.ports:
            raise GatesError(f"ports {left} and {right} are tied together")
        if right in self.ports:
            left, right = right, left
        self.parent[right] = left

    def node(self, net):
        net = self.find(net)
        if net in self.ports:
            return net
        if net not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net)
            if not re.match(r"[A-Za-z]", base):
                base = "n" + base
            name, count = base, 1
            while name in self.used:
                count += 1
                name = f"{base}_{count}"
            self.used.add(name)
            self.names[net] = name
        return self.names[net]


def convert(netlist_text, cells, outputs, top):
    name, ports, instances, assigns = read_netlist(netlist_text)
    if name != top:
        raise GatesError(f"the netlist's module is {name}, not {top}")
    signals = [port for port in PORTS if port not in ("vdd", "vss")]
    if sorted(ports) != sorted(signals):
        raise GatesError(f"the module's ports {ports} are not {signals}")

    nodes = Nodes(PORTS)
    for left, right in assigns:
        nodes.merge(left, right)

    lines = [f".subckt {top} {' '.join(PORTS)}"]
    left_out = 0
    dangling = 0
    for cell, instance, pins in instances:
        if cell in PHYSICAL_CELLS:
            left_out += 1
            continue
        if cell not in cells:
            raise GatesError(f"{instance}: cell {cell} has no subcircuit in the library")
        order = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise GatesError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        connected = []
        for pin in order:
            if pin in POWER:
                if pin in pins:
                    raise GatesError(f"{instance}: supply pin {pin} in the gate netlist")
                connected.append(POWER[pin])
            elif pin not in pins or pins[pin] is None:
                if pin not in outputs.get(cell, ()):
                    raise GatesError(f"{instance}: input {pin} of {cell} is not connected")
                dangling += 1
                connected.append(nodes.node(f"unconnected_{instance}_{pin}"))
            else:
                connected.append(nodes.node(pins[pin]))
        element = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"{element} {' '.join(connected)} {cell}")
    lines.append(f".ends {top}")

    elements = [line.split()[0] for line in lines[1:-1]]
    if len(set(elements)) != len(elements):
        raise GatesError("two instances map to one SPICE name")
    if len(elements) == 0:
        raise GatesError("no cells to write")
    return "\n".join(lines) + "\n", len(elements), left_out, dangling


def main():
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="gate-level Verilog (the flow's 6_final.v)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cells", type=Path, default=library / "spice" / "sky130_fd_sc_hd.spice",
                        help="the kit's SPICE cell library")
    parser.add_argument("--liberty", type=Path,
                        default=library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
                        help="Liberty of the same cells, for their output pins")
    parser.add_argument("--top", default="davrin_seq")
    args = parser.parse_args()

    try:
        for path in (args.netlist, args.cells, args.liberty):
            if not path.is_file():
                raise GatesError(f"{path} is missing")
        cells = read_cells(args.cells)
        outputs = read_outputs(args.liberty)
        text, count, left_out, dangling = convert(args.netlist.read_text(), cells, outputs, args.top)
    except GatesError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    args.output.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* {args.top} from {args.netlist.name}, cells of {args.cells.name}\n")
    args.output.write_text(header + text)
    print(f"{args.output}: {count} cells, {left_out} physical cells left out, "
          f"{dangling} unconnected outputs")


if __name__ == "__main__":
    main()
