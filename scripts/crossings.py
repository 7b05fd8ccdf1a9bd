#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings and tabulate what signoff sim printed."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/davrin_crossings.toml"
CORNERS = ["ss_1v7_m40", "ff_1v7_85", "ss_rc_low", "ff_rc_high"]

# each block's shortest bench
BENCHES = [
    "startup",    # davrin_bias
    "ota",        # davrin_ota
    "loop",       # davrin_core with the loop closed
    "ac",         # davrin_fbnet in the loop
    "noise",      # the whole circuit
    "square",     # the whole circuit
    "overload",   # davrin_gain and its clamp
    "linearity",  # davrin_out
    "loop_range", # davrin_range, its loop
    "ac_range",   # davrin_range behind the photodiode
]


def run(bench, corner, log):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    log.write(f"$ signoff sim {CONFIG} {bench} --corner {corner}\n{done.stdout}{done.stderr}"
              f"exit {done.returncode}\n\n")
    figures = [line for line in done.stdout.splitlines() if re.match(rf"{bench} {corner}\b", line)]
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    missed = [line for line in rows if " missed " in line or "not measured" in line]
    # signoff sim exits 1 when a row is missed, so only a run with no figure failed
    if not figures:
        return "failed to run", missed
    # keep what signoff puts between the corner and the figures, such as cin=30p
    labelled = []
    for figure in figures:
        head, values = figure.split(": ", 1)
        where = head[len(f"{bench} {corner}"):].strip()
        labelled.append(f"{where}: {values}" if where else values)
    return "; ".join(labelled), missed


def main():
    out = ROOT / "build" / "crossings"
    out.mkdir(parents=True, exist_ok=True)
    failures = broken = 0
    with open(out / "run.log", "w") as log, open(out / "table.rst", "w") as table:
        table.write(".. list-table::\n   :header-rows: 1\n\n   * - Bench\n     - Corner\n"
                    "     - Figures\n     - Rows missed\n")
        for bench in BENCHES:
            for corner in CORNERS:
                figures, missed = run(bench, corner, log)
                failures += bool(missed)
                broken += figures == "failed to run"
                print(f"{bench} {corner}: {figures}" + "".join(f"\n  {line}" for line in missed), flush=True)
                table.write(f"   * - {bench}\n     - {corner}\n     - {figures}\n"
                            f"     - {'; '.join(line[4:] for line in missed) or 'none'}\n")
    print(f"{failures} bench runs missed a row and {broken} failed to run; log in {out / 'run.log'}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
