#!/usr/bin/env python3
"""The extracted small-signal rows at their worst case, with and without the metal3 to metal4 overlap across each MIM."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import netlist  # noqa: E402
from netlist import NetlistError  # noqa: E402

CONFIG = "signoff/davrin.toml"
CORE_CONFIG = "signoff/davrin_core.toml"
CELL = "davrin_core"
SCHEMATIC = "build/xschem/davrin_core.spice"
EXTRACTED = "build/extracted/davrin_core.spice"
OUT = "build/overlap"
BENCHES = ["ac", "loop", "noise", "ac_range", "loop_range"]
MIM = "sky130_fd_pr__cap_mim_m3_1"
# Magic's extraction rule for metal4 over metal3, in aF/um2, read from the kit's
# tech file (extract style ngspice, its default variant), where it stands as
#   defaultoverlap allm4 metal4 allm3 metal3 84.03
TECH = "sky130A/libs.tech/magic/sky130A.tech"
OVERLAP = re.compile(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)\s*$")


class OverlapError(Exception):
    pass


def overlap_per_um2(tech):
    """The default variant's metal4 to metal3 area capacitance in the extract section, in F/um2."""
    found = []
    section = False
    variants = None
    for line in tech.split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "extract" and len(words) == 1:
            section = True
        elif section and words[0] == "end":
            break
        elif section and words[0] == "variants":
            variants = None if words[1] == "*" else set("".join(words[1:]).split(","))
        elif section and (variants is None or "()" in variants):
            match = OVERLAP.match(line)
            if match:
                found.append(float(match[1]))
    if len(found) != 1:
        raise OverlapError(f"{len(found)} metal4 to metal3 overlap rules in the default extract style, not one")
    return found[0] * 1e-18


def plates(schematic_text):
    """The MIMs' plate area (um2) between each pair of nets of the flattened schematic."""
    cells = netlist.read(schematic_text)
    areas = {}
    for device in netlist.flatten(cells, CELL):
        if "cap_mim" not in device.model:
            continue
        if device.model != MIM:
            raise OverlapError(f"{device.name} is a {device.model}, whose plates lie on other metals")
        try:
            size = [netlist.number(device.params.get(key, "1")) for key in ("w", "l", "mf", "m")]
        except NetlistError as error:
            raise OverlapError(f"{device.name}: {error}")
        pair = frozenset(device.nets[:2])
        areas[pair] = areas.get(pair, 0.0) + size[0] * size[1] * size[2] * size[3]
    if not areas:
        raise OverlapError(f"no {MIM} in the schematic")
    return areas


def corrected(extracted_text, areas, per_um2):
    """The extracted netlist with each plate pair's overlap taken out of its wiring capacitor."""
    cells = netlist.read(extracted_text)
    if CELL not in cells:
        raise OverlapError(f"no subcircuit {CELL} in the extracted netlist")
    lines = extracted_text.split("\n")
    changes = []
    for pair, area in sorted(areas.items(), key=lambda item: sorted(item[0])):
        found = [item for item in cells[CELL].elements if item.kind == "c" and frozenset(item.nets) == pair]
        if len(found) != 1:
            raise OverlapError(f"{len(found)} capacitors between {' and '.join(sorted(pair))}, not one")
        item = found[0]
        before = netlist.number(item.model)
        after = before - area * per_um2
        if after < 0:
            raise OverlapError(f"{item.name} holds {before:.4g} F, less than the overlap of {area:g} um2")
        if lines[item.line - 1].split()[:3] != [item.name, *item.nets]:
            raise OverlapError(f"{item.name} is not on one line")
        lines[item.line - 1] = f"{item.name} {item.nets[0]} {item.nets[1]} {after:.6g}"
        changes.append((item.name, sorted(pair), area, before, after))
    return "\n".join(lines), changes


def scratch_config(config_text, extracted):
    """The configuration with the core's cell entry pointed at the corrected netlist."""
    entry = re.compile(rf'(?m)^\[\[cell\]\]\nname = "{CELL}"\n')
    if len(entry.findall(config_text)) != 1:
        raise OverlapError(f"{CONFIG} has no single [[cell]] entry for {CELL}")
    return entry.sub(lambda match: match[0] + f'extracted = "{extracted}"\n', config_text)


def limits(config_path):
    """min or max of every row with a limit, from a configuration and what it includes."""
    rows = {}
    data = tomllib.loads((ROOT / config_path).read_text())
    parts = [data]
    if "include" in data:
        parts.insert(0, tomllib.loads((ROOT / data["include"]).read_text()))
    for part in parts:
        for row in part.get("spec", []):
            for side in ("min", "max"):
                if side in row and not row.get("stretch"):
                    rows[row["name"]] = (row["figure"], side)
    return rows


def values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise OverlapError(f"signoff wrote no {path}")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def signoff_sim(config, benches, folder, corners=None):
    command = ["signoff", "sim", config, *benches, "-j", "2", "--out", str(folder)]
    if corners:
        command += ["--corner", corners]
    log = folder.parent / f"{folder.name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        raise OverlapError(f"{' '.join(command)} failed; see {log}")
    return values(folder)


def worst(rows, side):
    """The worst of a row's values, the first one on a tie."""
    best = None
    for row in rows:
        value = float(row["value"])
        if best is None or (value < float(best["value"]) if side == "min" else value > float(best["value"])):
            best = row
    return best


def table(results):
    """A reStructuredText table of the rows at their worst case."""
    heads = ["Row", "Where", "With overlap", "Without", "Change", "Unit"]
    body = [[name, where, f"{with_:.4g}", f"{without:.4g}", f"{without - with_:+.3g}", unit]
            for name, where, with_, without, unit in results]
    widths = [max(len(cell) for cell in column) for column in zip(heads, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    out = ROOT / OUT
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise OverlapError("PDK_ROOT is not set")
        per_um2 = overlap_per_um2((Path(pdk) / TECH).read_text())

        done = subprocess.run(["signoff", "extract", CORE_CONFIG, CELL], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise OverlapError(f"signoff extract failed: {done.stdout}{done.stderr}")
        text, changes = corrected((ROOT / EXTRACTED).read_text(), plates((ROOT / SCHEMATIC).read_text()), per_um2)
        (out / f"{CELL}.spice").write_text(text)
        config = out / "davrin_overlap.toml"
        config.write_text(scratch_config((ROOT / CONFIG).read_text(), f"{OUT}/{CELL}.spice"))
        print(f"overlap of metal4 on metal3: {per_um2 * 1e18:g} aF/um2 ({TECH} under $PDK_ROOT)")
        for name, pair, area, before, after in changes:
            print(f"{name} ({pair[0]} to {pair[1]}): {area:g} um2 of plates, {before * 1e15:.2f} fF to {after * 1e15:.2f} fF")

        rows = {name: spec for name, spec in limits(CONFIG).items() if spec[0].split(".")[0] in BENCHES}
        normal = signoff_sim(CONFIG, BENCHES, out / "with")

        # the worst corner of each row, for each input capacitance where it has several
        picks = []
        for name, (figure, side) in sorted(rows.items(), key=lambda item: BENCHES.index(item[1][0].split(".")[0])):
            cases = {}
            for row in normal:
                if row["row"] == name:
                    cases.setdefault(tuple(row["where"].split()[1:]), []).append(row)
            if not cases:
                raise OverlapError(f"the normal run gave no value for {name}")
            picks += [(name, figure.split(".")[0], worst(found, side)) for found in cases.values()]

        runs = {}
        for bench in BENCHES:
            corners = sorted({found["where"].split()[0] for _, other, found in picks if other == bench})
            if corners:
                runs[bench] = signoff_sim(str(config.relative_to(ROOT)), [bench], out / f"without.{bench}",
                                          ",".join(corners))
        results = []
        for name, bench, found in picks:
            match = [row for row in runs[bench] if row["row"] == name and row["where"] == found["where"]]
            if len(match) != 1:
                raise OverlapError(f"the run without the overlap gave no single value for {name} at {found['where']}")
            results.append((name, found["where"], float(found["value"]), float(match[0]["value"]), found["unit"]))
    except (OverlapError, NetlistError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(results)
    (out / "table.rst").write_text(text + "\n")
    print()
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
