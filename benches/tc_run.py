#!/usr/bin/env python3
"""Run a bench deck from an operating point seeded by a power-up transient, then its post.

The kit's res_xhigh_po admits false operating points hundreds of volts away,
which Newton, source stepping and gmin stepping can each land on. So the
circuit is first powered up in a transient, whose settled state becomes the
nodesets of the deck's own operating point. With --tc, res_xhigh_po's
temperature coefficient is put back in a run-time copy of the kit's models.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESISTORS = "models_resistors.spice"
SUBCIRCUIT = "sky130_fd_pr__res_xhigh_po"


# the post.py measurement of each deck that the runner takes
POSTS = {"ac": "ac", "ac_range": "ac", "loop": "loop", "loop_range": "loop", "noise": "noise",
         "noise_range": "noise", "overload": "overload", "sweep_ac": "ac", "sweep_noise": "noise", "psrr": "psrr"}

# The power-up that seeds the operating point, and the window in which vout
# must have come to rest by its end. vref still creeps through its 2 ms filter
# there, which Newton then takes up, so the seed need only be near the point.
SEED_TRAN = "tran 0.1u 400u 0 0.1u uic"
SEED_SETTLED = ("350u", "400u")
SEED_SETTLED_V = 10e-3
# a node this far outside the supply is in one of res_xhigh_po's false states
SEED_RAIL_SLACK_V = 1.0


class TcError(Exception):
    pass


def body_factor(models, temp):
    """The factor that res_xhigh_po's own tc1 and tc2 give its body at temp, as an expression.

    The models hold the coefficients of the combined models, tc1 = -1.47e-3 -
    5e-7 rs, which is -2.47e-3/K at 2000 Ohm/sq. The model under libs.ref scales
    the second term by the process variation and gives -1.47e-3/K at nominal;
    we keep the larger one, because it is the pessimistic case for the
    bandwidth at -40 C.
    """
    block = _block(models)
    model = re.search(r"(?m)^\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)\s*$", block[0])
    if not model:
        raise TcError(f"the .model resbody in {SUBCIRCUIT} has an unknown form")
    tc1, tc2, tnom = (part.strip("{}") for part in model.groups())
    # written out as a product, since ngspice's ** is undefined for a negative base
    delta = f"({float(temp):g} - {tnom})"
    return f"(1 + ({tc1})*{delta} + ({tc2})*{delta}*{delta})"


def _block(models):
    block = re.search(rf"(?ms)^\.subckt\s+{SUBCIRCUIT}\s.*?^\.ends\s+{SUBCIRCUIT}\s*$", models)
    if not block:
        raise TcError(f"no .subckt {SUBCIRCUIT} in the resistor models")
    return block


def corrected(models, temp):
    """The kit's resistor models with the body of res_xhigh_po scaled by body_factor at temp.

    ngspice drops the coefficients of a resistor whose value is an expression, and
    the kit's sheet resistance can't be overridden by a parameter, so the body's
    expression itself is multiplied out.
    """
    factor = body_factor(models, temp)
    block = _block(models)
    text = block[0]
    body = re.search(r"(?m)^(rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{)", text)
    if not body:
        raise TcError(f"the body in {SUBCIRCUIT} has an unknown form")
    text = text[:body.end()] + factor + "*" + text[body.end():]
    return models[:block.start()] + text + models[block.end():]


def subcircuit_names(text):
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))


def deck_lines(lines, path, supplied=frozenset()):
    """A deck's lines less .end, with the project's own includes read in from path's folder.

    An include that defines a cell in supplied is left out, as signoff leaves
    out the deck's own copies of the cells that it supplies.
    """
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            other = (path.parent / match[1]).resolve()
            if not other.is_file():
                raise TcError(f"{other} is missing")
            text = other.read_text()
            if subcircuit_names(text) & supplied:
                continue
            out += deck_lines(text.split("\n"), other, supplied)
        elif line.strip().lower() != ".end":
            out.append(line)
    return out


def without_control(lines):
    """A deck's lines less its .control block."""
    out, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            out.append(line)
    return out


def nodesets(text, vdd):
    """The .ic lines that wrnodev writes, as nodesets, once every node is checked against the rails."""
    found = re.findall(r"(?m)^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", text)
    if not found:
        raise TcError("the power-up wrote no node voltages")
    lines = []
    for node, value in found:
        try:
            volts = float(value)
        except ValueError:
            raise TcError(f"the power-up left {node} at {value!r}") from None
        if not -SEED_RAIL_SLACK_V <= volts <= vdd + SEED_RAIL_SLACK_V:
            raise TcError(f"the power-up left {node} at {volts:.4g} V, outside the supply")
        lines.append(f".nodeset v({node})={volts:.9g}")
    return lines


def ngspice(run, deck_name, text):
    (run / deck_name).write_text(text)
    log_path = run / (Path(deck_name).stem + ".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^Error", log_text):
        raise TcError(f"ngspice failed on {deck_name}; see {log_path}")
    return log_text


def seed(run, head, body, vdd, node="v(vout)"):
    """Nodesets from the settled end of a power-up transient of the deck's circuit.

    node is the one that must have come to rest; a block run with its ends held
    by sources, which has no vout, passes None and is checked against the rails only.
    """
    early, late = SEED_SETTLED
    # Capacitors leave the DC state alone, so the largest photodiode is taken
    # down to 10 pF here: at 30 pF iin takes Rf's 300 us to come back to vref
    # from where the power-up leaves it.
    body = without_control(body) + [".param cin=10p"]
    measures = [] if node is None else [f"meas tran seed_early find {node} at={early}",
                                        f"meas tran seed_late find {node} at={late}"]
    control = [".control", SEED_TRAN, *measures, "wrnodev seed.ic", ".endc"]
    log = ngspice(run, "seed.sp", head + "\n".join(body + control) + "\n.end\n")
    if node is not None:
        values = dict(re.findall(r"(?m)^(seed_early|seed_late)\s*=\s*(\S+)", log))
        if set(values) != {"seed_early", "seed_late"}:
            raise TcError(f"the power-up measured no {node}; see {run / 'seed.log'}")
        drift = abs(float(values["seed_late"]) - float(values["seed_early"]))
        if drift > SEED_SETTLED_V:
            raise TcError(f"{node} still moved {drift * 1e3:.3g} mV at the end of the power-up")
    seed_file = run / "seed.ic"
    if not seed_file.is_file():
        raise TcError("the power-up wrote no seed.ic")
    return nodesets(seed_file.read_text(errors="replace"), vdd)


def main(bench, post_args=(), restore=True):
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = os.environ["SIGNOFF_TEMP"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    includes = re.findall(rf"(?m)^\.include\s+(\S*/{RESISTORS})\s*$", header)
    if len(includes) != 1:
        raise TcError(f"the header includes {RESISTORS} {len(includes)} times, not once")
    models = Path(includes[0]).read_text()
    params = re.findall(r"(?m)^\.param .*$", header)
    if restore:
        copy = run / f"tc_{RESISTORS}"
        copy.write_text(corrected(models, temp))
        header = header.replace(includes[0], str(copy))
        # the noise bench's Johnson sources take the body's factor too
        params.append(f".param johnson_tc = {{{body_factor(models, temp)}}}")
        title = f"* {bench} with the resistor temperature coefficient restored\n"
    else:
        title = f"* {bench} from a seeded operating point\n"

    deck_path = ROOT / "benches" / f"{bench}.sp"
    # without its title line
    body = deck_lines(deck_path.read_text().split("\n")[1:], deck_path,
                      frozenset(subcircuit_names(netlist.read_text())))
    # The last .param wins, so the corner's own come again after the deck's defaults.
    body += params
    head = f"{title}{header}.include {netlist}\n"

    seeded = seed(run, head, body, vdd)
    name = f"{bench}_tc.sp" if restore else f"{bench}_seeded.sp"
    ngspice(run, name, head + "\n".join(body + seeded) + "\n.end\n")

    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), POSTS[bench], *post_args],
                          cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    sys.stderr.write(post.stderr)
    return post.returncode


if __name__ == "__main__":
    arguments = sys.argv[1:]
    restore = not (arguments[:1] == ["--plain"])
    if not restore:
        arguments = arguments[1:]
    if not arguments or arguments[0] not in POSTS:
        sys.exit(f"error: usage: tc_run.py [--plain] {'|'.join(POSTS)} [post.py arguments]")
    try:
        sys.exit(main(arguments[0], arguments[1:], restore))
    except (TcError, KeyError, OSError, ValueError) as error:
        sys.exit(f"error: {error}")
