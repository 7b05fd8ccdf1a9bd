#!/usr/bin/env python3
"""Supply rejection with chosen coupling paths moved to a quiet copy of vdd.

Runs signoff's psrr_tc bench at the corners given, then reruns each of its
run folders with the netlist edited so that a path's vdd terminal sits on
vdd_q, an ideal source at the same voltage, and prints the figures of each.
A path that stays on vdd keeps its coupling; one on vdd_q keeps its loading.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/davrin.toml"
BENCH = "psrr_tc"
FIGURES = ("psrr_1khz_db", "psrr_10khz_db", "psrr_min_db", "psrr_min_khz", "ripple_10khz_pa")


def subckt_span(lines, name):
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise SystemExit(f"error: no .subckt {name} in the netlist")
    end = next(i for i in range(start, len(lines)) if re.match(r"\.ends", lines[i], re.I))
    return start, end


def device_lines(lines, name):
    """Indices of the joined device lines of one subcircuit (continuations folded in)."""
    start, end = subckt_span(lines, name)
    return [i for i in range(start + 1, end) if lines[i][:1].lower() in "xcm"]


def move_well(lines):
    # the core's low-Vt PMOS, the input pair and its dummies, body on vdd
    moved = 0
    for i in device_lines(lines, "davrin_core"):
        tokens = lines[i].split()
        if len(tokens) > 5 and "pfet_01v8_lvt" in tokens[5] and tokens[4] == "vdd":
            tokens[4] = "vdd_q"
            lines[i] = " ".join(tokens)
            moved += 1
    return moved


def move_wire(lines):
    # the core's extracted wiring capacitance between iin and vdd
    moved = 0
    for i in device_lines(lines, "davrin_core"):
        tokens = lines[i].split()
        if tokens[0].lower().startswith("c") and sorted(tokens[1:3]) == ["iin", "vdd"]:
            tokens[1:3] = ["iin", "vdd_q"]
            lines[i] = " ".join(tokens)
            moved += 1
    return moved


def move_switch(lines):
    # the range's PMOS switch devices, whose wells sit on vdd
    moved = 0
    for i in device_lines(lines, "davrin_range"):
        tokens = lines[i].split()
        if len(tokens) > 5 and "pfet" in tokens[5] and tokens[4] == "vdd" and "vdd" not in tokens[1:4]:
            tokens[4] = "vdd_q"
            lines[i] = " ".join(tokens)
            moved += 1
    return moved


PATHS = {"well": move_well, "wire": move_wire, "switch": move_switch}
VARIANTS = (("as drawn", ()), ("no well", ("well",)), ("no wire", ("wire",)),
            ("no switch", ("switch",)), ("none of the three", ("well", "wire", "switch")))


def unfold(text):
    # continuation lines joined, so each device is one line
    return re.sub(r"\n\+", " ", text).split("\n")


def rerun(folder, paths):
    variant = folder / ("paths_" + ("_".join(paths) or "none"))
    if variant.exists():
        shutil.rmtree(variant)
    variant.mkdir()
    lines = unfold((folder / "cells.spice").read_text())
    for path in paths:
        if PATHS[path](lines) == 0:
            # the path is not in this circuit, as the pair's well once on vdd
            return None
    (variant / "cells.spice").write_text("\n".join(lines))
    # signoff's start-up file (model checks, HSPICE behaviour), which its runs read
    init = folder.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise SystemExit(f"error: no {init}")
    shutil.copy(init, variant / ".spiceinit")
    for name in ("tc_models_resistors.spice", "header.spice"):
        if (folder / name).exists():
            shutil.copy(folder / name, variant / name)
    deck = (folder / f"{BENCH.removesuffix('_tc')}_tc.sp").read_text().replace(str(folder), str(variant))
    title, rest = deck.split("\n", 1)
    deck = f"{title}\n.global vdd_q\nvquiet vdd_q 0 dc {{vdd}}\n{rest}"
    (variant / "psrr_tc.sp").write_text(deck)
    with open(variant / "psrr_tc.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "psrr_tc.sp"], cwd=variant, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode or re.search(r"(?m)^Error", (variant / "psrr_tc.log").read_text(errors="replace")):
        raise SystemExit(f"error: ngspice failed in {variant}")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "psrr"], cwd=ROOT,
                          capture_output=True, text=True, env={**__import__("os").environ, "SIGNOFF_DIR": str(variant)})
    if post.returncode:
        raise SystemExit(f"error: post.py psrr failed in {variant}: {post.stderr.strip()}")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args()
    print("| corner | range | paths on vdd | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 3) + "|")
    for corner in args.corners:
        for range1m in (0, 1):
            done = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner,
                                   "--at", f"range1m={range1m}"], cwd=ROOT, capture_output=True, text=True)
            folder = ROOT / "build" / "signoff" / f"davrin.sim.{BENCH}" / "spec" / BENCH / f"{corner}_range1m_{range1m}.0"
            if done.returncode or not folder.is_dir():
                raise SystemExit(f"error: signoff sim {BENCH} at {corner} failed:\n{done.stdout}{done.stderr}")
            span = "1 MOhm" if range1m else "10 MOhm"
            for label, paths in VARIANTS:
                values = rerun(folder, paths)
                if values is None:
                    print(f"| {corner} | {span} | {label} | " + " | ".join("absent" for _ in FIGURES) + " |", flush=True)
                    continue
                print(f"| {corner} | {span} | {label} | " + " | ".join(values.get(f, "-") for f in FIGURES) + " |",
                      flush=True)


if __name__ == "__main__":
    main()
