#!/usr/bin/env python3
"""Resistor bodies and series chains of the extracted core against its schematic."""

import argparse
import os
import sys
from pathlib import Path

import netlist
from netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
RESISTOR = "sky130_fd_pr__res_"
LENGTH_TOLERANCE = 0.01


def resistors(devices):
    found = []
    for device in devices:
        if not device.model.startswith(RESISTOR):
            continue
        if len(device.nets) != 3 or "l" not in device.params:
            raise NetlistError(f"line {device.line}: resistor {device.name} needs two ends, a body and l")
        device.length = netlist.number(device.params["l"])
        found.append(device)
    return found


def match(drawn, schematic, fits):
    """Pairs of drawn and schematic resistors, by augmenting paths; fits(d, s) orders the candidates."""
    candidates = [[index for index, item in sorted(enumerate(schematic), key=lambda pair: -fits(device, pair[1]))
                   if fits(device, item)] for device in drawn]
    owner = {}

    def place(index, seen):
        for other in candidates[index]:
            if other in seen:
                continue
            seen.add(other)
            if other not in owner or place(owner[other], seen):
                owner[other] = index
                return True
        return False

    for index in range(len(drawn)):
        place(index, set())
    return {index: other for other, index in owner.items()}


def faults(extracted_cell, extracted, schematic_cell, schematic):
    """What differs, a line each: bodies off their net, segments missing, out of order or extra."""
    drawn = resistors(extracted)
    wanted = resistors(schematic)
    if not wanted:
        raise NetlistError(f"the schematic's {schematic_cell.name} has no resistors")
    drawn_nets = netlist.nets(extracted_cell.ports, extracted)
    schematic_nets = netlist.nets(schematic_cell.ports, schematic)
    found = []

    # The nets named at the top level are labelled in the layout, so they must
    # come through. Inner nets of a block (xota_d1) may come out unnamed.
    top = netlist.nets(schematic_cell.ports, schematic_cell.elements)
    for net in sorted({net for item in wanted for net in item.nets} & top - drawn_nets):
        found.append(f"net {net} of the schematic is not in the extracted netlist")

    def same(drawn_net, schematic_net):
        return drawn_net == schematic_net or (drawn_net not in schematic_nets and schematic_net not in drawn_nets)

    # 2 where the body agrees as well, so such a pairing is tried first
    def fits(device, item):
        if device.model != item.model or abs(device.length - item.length) > LENGTH_TOLERANCE * item.length:
            return 0
        (a, b), (c, d) = device.nets[:2], item.nets[:2]
        if not ((same(a, c) and same(b, d)) or (same(a, d) and same(b, c))):
            return 0
        return 2 if same(device.nets[2], item.nets[2]) else 1

    dummies = [device for device in drawn if device.nets[0] == device.nets[1]]
    live = [device for device in drawn if device.nets[0] != device.nets[1]]
    pairs = match(live, wanted, fits)

    drawn_of = {other: index for index, other in pairs.items()}
    for index, item in enumerate(wanted):
        if index not in drawn_of:
            found.append(f"{item.name} ({item.nets[0]} to {item.nets[1]}, {item.length:g} um) has no drawn counterpart")
            continue
        device = live[drawn_of[index]]
        body, expected = device.nets[2], item.nets[2]
        if not same(body, expected):
            where = "a net that the schematic does not have" if body not in schematic_nets else "a net of the schematic"
            found.append(f"body of {item.name} (drawn {device.name}) is on {body}, {where}, not on {expected}")
    for index, device in enumerate(live):
        if index not in pairs:
            found.append(f"drawn {device.name} ({device.nets[0]} to {device.nets[1]}, {device.length:g} um) "
                         "matches no resistor of the schematic")
    for device in dummies:
        if device.nets[2] not in schematic_nets:
            found.append(f"dummy {device.name} (both ends on {device.nets[0]}) has its body on {device.nets[2]}, "
                         "a net that the schematic does not have")
    return found


def load(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    cells = netlist.read(text)
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in {path}")
    return cells[cell], netlist.flatten(cells, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--schematic", default=str(ROOT / "build" / "xschem" / "davrin_core.spice"))
    parser.add_argument("--cell", default="davrin_core")
    args = parser.parse_args(argv)
    try:
        if not args.extracted:
            raise NetlistError("no extracted netlist: give --extracted or set SIGNOFF_NETLIST")
        extracted_cell, extracted = load(args.extracted, args.cell)
        schematic_cell, schematic = load(args.schematic, args.cell)
        found = faults(extracted_cell, extracted, schematic_cell, schematic)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"note: {line}")
    print(f"faults = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
