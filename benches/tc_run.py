#!/usr/bin/env python3
"""Run a bench deck with res_xhigh_po's temperature coefficient put back, then its post."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESISTORS = "models_resistors.spice"
SUBCIRCUIT = "sky130_fd_pr__res_xhigh_po"


# the post.py measurement of each deck that the runner takes
POSTS = {"ac": "ac", "loop": "loop", "loop_range": "loop", "noise": "noise", "overload": "overload"}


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


def main(bench, post_args=()):
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = os.environ["SIGNOFF_TEMP"]

    includes = re.findall(rf"(?m)^\.include\s+(\S*/{RESISTORS})\s*$", header)
    if len(includes) != 1:
        raise TcError(f"the header includes {RESISTORS} {len(includes)} times, not once")
    models = Path(includes[0]).read_text()
    copy = run / f"tc_{RESISTORS}"
    copy.write_text(corrected(models, temp))
    header = header.replace(includes[0], str(copy))

    deck_path = ROOT / "benches" / f"{bench}.sp"
    # without its title line
    body = deck_lines(deck_path.read_text().split("\n")[1:], deck_path,
                      frozenset(subcircuit_names(netlist.read_text())))
    deck = run / f"{bench}_tc.sp"
    # The last .param wins, so the corner's own come again after the deck's defaults,
    # and the noise bench's Johnson sources take the body's factor too.
    params = re.findall(r"(?m)^\.param .*$", header) + [f".param johnson_tc = {{{body_factor(models, temp)}}}"]
    deck.write_text(f"* {bench} with the resistor temperature coefficient restored\n{header}"
                    f".include {netlist}\n" + "\n".join(body + params) + "\n.end\n")

    with open(run / f"{bench}_tc.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / f"{bench}_tc.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^Error", text):
        raise TcError(f"ngspice failed on {deck.name}; see {run / (bench + '_tc.log')}")

    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), POSTS[bench], *post_args],
                          cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    sys.stderr.write(post.stderr)
    return post.returncode


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in POSTS:
        sys.exit(f"error: usage: tc_run.py {'|'.join(POSTS)} [post.py arguments]")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2:]))
    except (TcError, KeyError, OSError) as error:
        sys.exit(f"error: {error}")
