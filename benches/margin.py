#!/usr/bin/env python3
"""Vds - Vdsat of every device meant to be saturated, in the dark, at the top of the output range
and with the input clamp active, res_xhigh_po's temperature coefficient restored.

Vdsat is BSIM4's own, the instance's vdsat as the kit's level 54 models compute it. In weak
inversion it comes to about two thermal voltages, not to an overdrive.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import model
import post
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# Devices meant to be saturated in the dark and at the top of the range, by the
# schematic block that holds them. MB12 is left out there: it is the clamp's
# replica diode, whose current MDET takes in normal operation. MB3T and MB4T
# are the source ends of MB3 and MB4, in series under them, and work in triode. MR1 to MR4 are
# the tail filter's resistor and MCT its capacitor, so neither counts.
SATURATED = {
    "davrin_bias": ("MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MB11",
                    "MB13", "MC2"),
    "davrin_ota": ("MT", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "MD", "MDP"),
    "davrin_gain": ("M1", "M2", "M3", "M4"),
    "davrin_out": ("M1", "M2"),
}

# With the input clamp active the loop is open and the pair is steered wholly
# to M1. f1 then gets the whole tail current, of which its sink takes 5.9 uA,
# so f1 rises until M1 leaves saturation and M5, M7 and M9 carry nothing,
# while out1 falls to its rail and takes M6 and M4 out with it. What must stay
# saturated is the bias, the tail source, M1's sink and the sinks' bias, and
# the gain stage's sink, which the out2 clamp holds.
CLAMPED = {
    "davrin_bias": ("MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MB11",
                    "MB12", "MB13", "MC2"),
    "davrin_ota": ("MT", "M3", "MD", "MDP"),
    "davrin_gain": ("M4",),
}

# Every device in either table is measured in every condition, and those that
# a condition does not judge are printed in a note.
COUNTED = {"dark": SATURATED, "top": SATURATED, "clamp": CLAMPED}

# each cell's instance in the deck; its schematic is build/xschem/CELL.spice
CELLS = {
    "davrin_bias": "xdut.xtia.xbias",
    "davrin_core": "xdut.xtia.xcore",
    "davrin_gain": "xdut.xtia.xgain",
    "davrin_out": "xdut.xtia.xout",
}

NODES = {"vout": "v(vout)", "iin": "v(iin)", "vref": "v(xdut.xtia.vref)", "out1": "v(xdut.xtia.out1)",
         "out2": "v(xdut.xtia.out2)", "supply": "i(vsup)", "light": "@ilight[current]"}
RAIL_NODES = ("vout", "iin", "vref", "out1", "out2")

SETTLED_DRIFT_V = 1e-3
# The kit's res_xhigh_po admits false operating points hundreds of volts away.
RAIL_SLACK_V = 1.0

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class MarginError(MeasureError):
    pass


@dataclass(frozen=True)
class Mos:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    block: str

    @property
    def name(self):
        return self.path.rsplit(".", 1)[-1].upper().removeprefix("X")

    def signature(self):
        return self.model, self.gate, self.body, frozenset((self.drain, self.source))


@dataclass(frozen=True)
class Finger:
    """One simulated instance of a schematic device, and the sign that orients its vds to the schematic's."""
    instance: str
    model: str
    sign: int

    def vector(self, quantity):
        # the kit wraps each BSIM4 instance in a subcircuit of the device's name
        return f"@m.{self.instance}.m{self.model}[{quantity}]"


def measured(counted=COUNTED):
    """Every device of the tables in counted, by block, in the tables' order."""
    blocks = {}
    for table in counted.values():
        for block, names in table.items():
            have = blocks.setdefault(block, [])
            have += [name for name in names if name not in have]
    return {block: tuple(names) for block, names in blocks.items()}


# netlists

def subcircuits(text):
    """Ports and instances of every .subckt in a netlist, in lower case."""
    text = re.sub(r"\n\+", " ", text.lower())
    circuits, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            if len(words) < 2 or words[1] in circuits:
                raise MarginError(f"a .subckt with no name or a repeated one: {' '.join(words[:2])}")
            current = words[1]
            circuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            # parameters may hold quoted spaces, so the nets end at the first '='
            positional = []
            for word in words:
                if "=" in word:
                    break
                positional.append(word)
            if len(positional) < 3:
                raise MarginError(f"{current}: instance {words[0]} with no nets or subcircuit")
            circuits[current][1].append((positional[0], positional[1:-1], positional[-1]))
    return circuits


def flatten(circuits, cell):
    """Every MOS under cell, its nets named as Magic names them (xota_f1 for f1 in xota)."""
    if cell not in circuits:
        raise MarginError(f"no .subckt {cell}")
    devices = []

    def walk(name, path, nets, depth):
        if depth > 20:
            raise MarginError(f"{cell}: subcircuits nested too deep")
        for label, connections, reference in circuits[name][1]:
            local = f"{path}{label}"
            mapped = [nets.get(net, f"{path.replace('.', '_')}{net}") for net in connections]
            if reference in circuits:
                ports = circuits[reference][0]
                if len(ports) != len(mapped):
                    raise MarginError(f"{local}: {len(mapped)} nets for the {len(ports)} ports of {reference}")
                walk(reference, f"{local}.", dict(zip(ports, mapped)), depth + 1)
            elif MOS_MODEL.fullmatch(reference):
                if len(mapped) != 4:
                    raise MarginError(f"{local}: {len(mapped)} terminals on {reference}")
                devices.append(Mos(local, reference, *mapped, name))

    ports = circuits[cell][0]
    walk(cell, "", {port: port for port in ports}, 0)
    return devices


def uncommented(text):
    """An xschem netlist with its top .subckt, which xschem comments out, in force."""
    return re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)


def schematic_text(path):
    try:
        return uncommented(Path(path).read_text())
    except OSError as error:
        raise MarginError(f"{path}: cannot read ({error.strerror})") from None


def map_devices(reference, simulated, listed, instance):
    """The simulated fingers of each listed schematic device, matched by model and terminal nets.

    listed holds (block, NAME) pairs, and instance is the cell's instance in
    the deck. Drain and source match as a pair, since the extraction writes
    them either way round. Returns the fingers and the simulated instances that
    match no schematic device (dummies).
    """
    by_signature = {}
    for device in reference:
        by_signature.setdefault(device.signature(), []).append(device)
    known = {(device.block, device.name) for device in reference}
    missing = [f"{block} {name}" for block, name in listed if (block, name) not in known]
    if missing:
        raise MarginError(f"no schematic device {', '.join(missing)}")

    fingers = {key: [] for key in listed}
    unmatched = []
    for device in simulated:
        matches = by_signature.get(device.signature(), [])
        keys = [(match.block, match.name) for match in matches]
        if not matches:
            unmatched.append(device)
        elif len(matches) > 1 and any(key in fingers for key in keys):
            raise MarginError(f"{device.path} matches {len(matches)} schematic devices: "
                              f"{', '.join(' '.join(key) for key in keys)}")
        elif keys[0] in fingers:
            sign = 1 if device.drain == matches[0].drain else -1
            fingers[keys[0]].append(Finger(f"{instance}.{device.path}", device.model, sign))
    empty = [f"{block} {name}" for (block, name), found in fingers.items() if not found]
    if empty:
        raise MarginError(f"no simulated instance of {', '.join(empty)}")
    return fingers, unmatched


def device_tables(netlist_text, schematics):
    """The fingers of every measured device in the simulated netlist, and notes on the mapping."""
    circuits = subcircuits(netlist_text)
    listed = [(block, name) for block, names in measured().items() for name in names]
    fingers, notes = {}, []
    for cell, instance in CELLS.items():
        reference = flatten(subcircuits(schematic_text(Path(schematics) / f"{cell}.spice")), cell)
        blocks = {device.block for device in reference}
        simulated = flatten(circuits, cell)
        found, unmatched = map_devices(reference, simulated, [key for key in listed if key[0] in blocks],
                                       instance)
        fingers.update(found)
        # a drawn cell's instances are renamed and split into fingers
        same = {device.path for device in simulated} == {device.path for device in reference}
        notes.append(f"{cell} {'schematic' if same else 'extracted'}: "
                     f"{sum(len(item) for item in found.values())} instances of {len(found)} measured devices")
        if unmatched:
            notes.append(f"{cell}: {len(unmatched)} instances match no schematic device "
                         f"({', '.join(device.path for device in unmatched)})")
    absent = [f"{block} {name}" for block, name in listed if (block, name) not in fingers]
    if absent:
        raise MarginError(f"no cell of {', '.join(CELLS)} holds {', '.join(absent)}")
    return fingers, notes


def save_lines(fingers):
    return [f".save {finger.vector('vds')} {finger.vector('vdsat')}"
            for found in fingers.values() for finger in found]


# conditions

def crossing(time, values, level, start):
    """First time from start at which values rise through level, interpolated."""
    for index in np.nonzero(time > start)[0]:
        if index > 0 and values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise measure.CircuitFailure(f"vout never rises through {level:g} V after {start:.6g} s")


def settled(time, values, stop, window, name):
    """Fail unless values move less than SETTLED_DRIFT_V between the two halves of the window before stop."""
    middle = stop - 0.5 * window
    moved = (measure.window_mean(time, values, middle, stop)
             - measure.window_mean(time, values, stop - window, middle))
    if abs(moved) > SETTLED_DRIFT_V:
        raise measure.CircuitFailure(f"{name} still moves {moved * 1e3:.3g} mV in the {window * 1e6:g} us "
                                     f"before {stop * 1e6:g} us")


def instants(time, nodes, vdd, dark, top, clamp, window):
    """The time of each condition, once the circuit is shown to be in its working state there."""
    if not (time[0] <= dark - window and dark < clamp - window
            and clamp <= time[-1] + measure.TIME_SLACK):
        raise MarginError(f"dark at {dark:.6g} s and clamp at {clamp:.6g} s leave no settled window "
                          f"of {window:.6g} s in the run from {time[0]:.6g} to {time[-1]:.6g} s")
    for name in RAIL_NODES:
        if np.any(nodes[name] < -RAIL_SLACK_V) or np.any(nodes[name] > vdd + RAIL_SLACK_V):
            raise measure.CircuitFailure(f"{name} leaves the rails, a false operating point")

    def mean(name, stop):
        return measure.window_mean(time, nodes[name], stop - window, stop)

    # dark and settled
    measure.check_operating_point(mean("supply", dark), mean("vout", dark), mean("vref", dark))
    settled(time, nodes["vout"], dark, window, "vout in the dark")

    # vout at the top of the range, the loop still holding iin
    at_top = crossing(time, nodes["vout"], top, dark)
    if not at_top < clamp - window:
        raise MarginError(f"vout reaches {top:g} V at {at_top:.6g} s, inside the clamp's settled window")
    level = {name: float(np.interp(at_top, time, nodes[name])) for name in nodes}
    measure.check_linear_point(level["light"], level["supply"], level["vout"], level["iin"], level["vref"], vdd)

    # the clamp settled
    measure.check_bias(mean("supply", clamp), mean("vref", clamp), "with the input clamp active")
    for name in ("iin", "vout"):
        settled(time, nodes[name], clamp, window, f"{name} with the input clamp active")
    return {"dark": dark, "top": at_top, "clamp": clamp}


# margins

def margins_at(time, columns, fingers, at):
    """Each device's least Vds - Vdsat over its fingers at time at, in V.

    BSIM4's vds is scaled by the device type, so it is Vds of an NMOS and Vsd
    of a PMOS, between the instance's own drain and source, and its vdsat is
    positive for both. The finger's sign turns vds to the schematic's drain,
    so the margin is positive in saturation for either type and falls below
    -vdsat on a device that conducts backwards.
    """
    margins = {}
    for key, found in fingers.items():
        margins[key] = min(float(finger.sign * np.interp(at, time, columns[finger.vector("vds")])
                                 - np.interp(at, time, columns[finger.vector("vdsat")]))
                           for finger in found)
    return margins


def least(margins, counted):
    """The least margin among the counted devices, and its (block, NAME)."""
    keys = [(block, name) for block, names in counted.items() for name in names]
    missing = [f"{block} {name}" for block, name in keys if (block, name) not in margins]
    if missing:
        raise MarginError(f"no margin for {', '.join(missing)}")
    if not keys:
        raise MarginError("no device counted")
    worst = min(keys, key=lambda key: margins[key])
    return margins[worst], worst


def listing(margins, devices):
    return "; ".join(f"{block} " + ", ".join(f"{name} {margins[(block, name)] * 1e3:.1f}" for name in names)
                     for block, names in devices.items() if names)


def read_columns(path, fingers):
    names, values = measure.read_raw(path)
    # the rawfile writes a saved @ vector as v(@...) or i(@...)
    columns = {re.sub(r"^[vi]\((@.*)\)$", r"\1", name): column for name, column in zip(names, values.T)}
    needed = ["time"] + list(NODES.values()) + [finger.vector(part) for found in fingers.values()
                                                for finger in found for part in ("vds", "vdsat")]
    absent = [name for name in needed if name not in columns]
    if absent:
        raise MarginError(f"{path}: no vector {', '.join(absent[:3])}"
                          + (f" and {len(absent) - 3} more" if len(absent) > 3 else ""))
    time = columns["time"]
    if time.size < measure.MIN_TRAN_ROWS or np.any(np.diff(time) < 0) or not time[-1] > time[0]:
        raise MarginError(f"{path}: fewer than {measure.MIN_TRAN_ROWS} points, or time not rising")
    return time, columns


def figures(path, fingers, vdd, args, counted=COUNTED):
    """The figures and notes of one run, from its rawfile."""
    time, columns = read_columns(path, fingers)
    nodes = {name: columns[vector] for name, vector in NODES.items()}
    at = instants(time, nodes, vdd, args.dark, args.top, args.clamp, args.window)

    def node(name, condition):
        return float(np.interp(at[condition], time, nodes[name]))

    lines = [f"dark at {at['dark'] * 1e6:.1f} us; vout at {args.top:g} V at {at['top'] * 1e6:.1f} us, "
             f"{node('light', 'top') * 1e9:.1f} nA; clamp at {at['clamp'] * 1e6:.1f} us, "
             f"iin {node('iin', 'clamp'):.4g} V, out1 {node('out1', 'clamp'):.4g} V, "
             f"out2 {node('out2', 'clamp'):.4g} V, vout {node('vout', 'clamp'):.4g} V"]
    found, worst = [], None
    every = measured(counted)
    for condition, table in counted.items():
        margins = margins_at(time, columns, fingers, at[condition])
        value, (block, name) = least(margins, table)
        found.append((f"margin_{condition}_mv", value * 1e3))
        lines.append(f"least margin {value * 1e3:.1f} mV at {block} {name} ({condition})")
        lines.append(f"margins ({condition}, mV): {listing(margins, table)}")
        others = {block: tuple(name for name in names if name not in table.get(block, ()))
                  for block, names in every.items()}
        if any(others.values()):
            lines.append(f"not judged ({condition}, mV): {listing(margins, others)}")
        if worst is None or value < worst[0]:
            worst = (value, block, name, condition)
    value, block, name, condition = worst
    lines.append(f"least margin over the conditions {value * 1e3:.1f} mV at {block} {name} ({condition})")
    return found + [("margin_mv", value * 1e3)], lines


# run

def run_bench(args):
    run = Path(post.environment("SIGNOFF_DIR"))
    header = Path(post.environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(post.environment("SIGNOFF_NETLIST"))
    temp = post.environment_float("SIGNOFF_TEMP")
    vdd = post.environment_float("SIGNOFF_VDD")

    bench = model.Bench(run, header, netlist, temp)
    fingers, notes = device_tables(bench.netlist_text, ROOT / "build" / "xschem")
    deck = bench.bench_deck("margin")
    if not deck.endswith("\n.end\n"):
        raise MarginError("the margin deck does not end in .end")
    deck = deck[:-len(".end\n")] + "\n".join(save_lines(fingers)) + "\n.end\n"
    log = model.run_ngspice(run, "margin", deck)

    found, lines = figures(run / "margin.raw", fingers, vdd, args)
    notes = [f"res_xhigh_po's temperature coefficient of the combined models restored at {temp:g} C; "
             "Vdsat is BSIM4's own"] + notes + lines
    if re.search(r"(?i)transient op", log):
        notes.append("the transient started from ngspice's transient operating point; "
                     "the conditions are read in the transient and checked there")
    return found, notes


def parser():
    top = post.Parser(prog="margin.py")
    top.add_argument("--dark", type=float, required=True, help="end of the settled window in the dark, s")
    top.add_argument("--top", type=float, required=True, help="vout at the top of the output range, V")
    top.add_argument("--clamp", type=float, required=True, help="end of the settled window with the clamp active, s")
    top.add_argument("--window", type=float, required=True, help="length of each settled window, s")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if not all(math.isfinite(value) and value > 0 for value in vars(args).values()):
        sys.stderr.write("error: every argument must be positive and finite\n")
        return 2
    try:
        found, notes = run_bench(args)
        for name, value in found:
            if not math.isfinite(value):
                raise MarginError(f"{name} is not finite")
    except measure.CircuitFailure as failure:
        # a sound run whose circuit is not in its working state: no figure, so the rows fail
        print(f"not measured: {failure}")
        return 0
    except (MeasureError, OSError) as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
