#!/usr/bin/env python3
"""Logic bench of the range sequencer: Icarus testbench and reset test on the
RTL and on the flow's gate netlist, and the RTL in d_cosim against the
Verilog-A model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "davrin_seq.sv"
TESTBENCH = ROOT / "rtl" / "davrin_seq_tb.sv"
RESET_TEST = ROOT / "rtl" / "davrin_seq_reset_tb.sv"
MODEL_DECK = ROOT / "benches" / "logic_model.sp"
MODEL_OSDI = ROOT / "build" / "model" / "davrin_tia.osdi"
GATE_NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "davrin_seq" / "base" / "6_final.v"

# The gate netlist runs on the kit's functional cell models with a unit delay
# in every cell, so its outputs are checked 20 ns after an edge.
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
GATE_CHECK_NS = 20

# Settled means within one step of a 10-bit converter across the 1.15 V
# output span, from the rise of ready to the next change of the request.
SETTLE_BAND_V = 1.1e-3
LOGIC_THRESHOLD_V = 0.9
READY_FALL_MAX_S = 50e-9
FINAL_WINDOW_S = 10e-6

# the deck's light and the two ranges
LIGHT_A = 50e-9
RANGE_STEP_OHM = 10e6 - 1e6
RANGE_STEP_TOLERANCE = 0.1

VVP_TIMEOUT_S = 120
NGSPICE_TIMEOUT_S = 600


class BenchError(Exception):
    pass


# logs

def read_count(text, name):
    """The one "name = N" line of a log, N a whole number."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N' in the log, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def compile_icarus(sources, binary, label, options=()):
    compile_run = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), *map(str, sources)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed {label}:\n{compile_run.stderr}")


def run_icarus(sources, folder, name, options=()):
    """Compile and run one testbench, and return its log."""
    binary = folder / f"{name}.vvp"
    compile_icarus(sources, binary, f"on {name}", options)
    try:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                             timeout=VVP_TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish in {VVP_TIMEOUT_S} s") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or "$finish called" not in log:
        raise BenchError(f"{name} did not reach $finish (exit {run.returncode}); see {folder / name}.log")
    return log


# settling against the model

def read_model_data(path):
    """Time with vout, ready, series_on, shunt_on and range from wrdata."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    if table.shape[1] != 10 or table.shape[0] < 100:
        raise BenchError(f"{path}: expected 10 columns and at least 100 rows, got {table.shape}")
    time = table[:, 0]
    for column in range(2, 10, 2):
        if not np.array_equal(table[:, column], time):
            raise BenchError(f"{path}: the time columns differ")
    # ngspice can write one time point twice where events meet
    if np.any(np.diff(time) < 0) or time[-1] <= time[0] or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: time runs backwards, or a value is not finite")
    return time, table[:, 1], table[:, 3], table[:, 5], table[:, 7], table[:, 9]


def crossings(time, signal, rising):
    high = signal > LOGIC_THRESHOLD_V
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0] + 1
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    return time[index]


def settling(time, vout, ready, series_on, shunt_on, request):
    """Check every change of the request. Returns the failures found, the
    worst distance of vout from its final value while ready was high, and
    one line for each change."""
    failures = 0
    lines = []

    both = (series_on > LOGIC_THRESHOLD_V) & (shunt_on > LOGIC_THRESHOLD_V)
    if np.any(both):
        failures += 1
        lines.append(f"series_on and shunt_on both high at {time[np.argmax(both)] * 1e6:.3f} us")

    changes = sorted([(t, 1) for t in crossings(time, request, True)]
                     + [(t, 0) for t in crossings(time, request, False)])
    if len(changes) < 2:
        raise BenchError(f"the request changed {len(changes)} times; the deck must change it both ways")

    rises = crossings(time, ready, True)
    falls = crossings(time, ready, False)
    worst = 0.0
    slowest = 0.0
    finals = {}
    for number, (start, level) in enumerate(changes):
        stop = changes[number + 1][0] if number + 1 < len(changes) else time[-1]
        name = f"change {number + 1} to {'1M' if level else '10M'} at {start * 1e6:.1f} us"

        was_ready = ready[max(np.searchsorted(time, start) - 1, 0)] > LOGIC_THRESHOLD_V
        fall = falls[(falls >= start) & (falls < stop)]
        if was_ready and (fall.size == 0 or fall[0] - start > READY_FALL_MAX_S):
            failures += 1
            lines.append(f"{name}: ready did not fall within {READY_FALL_MAX_S * 1e9:.0f} ns")

        rise = rises[(rises > start) & (rises < stop)]
        if rise.size == 0:
            failures += 1
            lines.append(f"{name}: ready never rose")
            continue

        tail = (time >= stop - FINAL_WINDOW_S) & (time < stop)
        window = (time >= rise[0]) & (time < stop)
        if np.count_nonzero(tail) < 2 or np.count_nonzero(window) < 2:
            raise BenchError(f"{name}: too few points after ready")
        final = float(np.mean(vout[tail]))
        error = float(np.max(np.abs(vout[window] - final)))
        worst = max(worst, error)
        span = (time >= start) & (time < stop)
        outside = np.nonzero(np.abs(vout[span] - final) > SETTLE_BAND_V)[0]
        settled_after = time[span][outside[-1]] - start if outside.size else 0.0
        slowest = max(slowest, settled_after)
        finals[level] = final
        verdict = "ok" if error <= SETTLE_BAND_V else "FAIL"
        if error > SETTLE_BAND_V:
            failures += 1
        lines.append(f"{name}: vout {final:.4f} V, in the band after {settled_after * 1e6:.1f} us, "
                     f"ready after {(rise[0] - start) * 1e6:.1f} us, "
                     f"{error * 1e3:.3f} mV off while ready, {verdict}")

    # The two ranges must differ by the light times 9 MOhm, so a swapped
    # or stuck range shows even when vout settles.
    if 0 in finals and 1 in finals:
        step = finals[0] - finals[1]
        expected = LIGHT_A * RANGE_STEP_OHM
        if abs(step - expected) > RANGE_STEP_TOLERANCE * expected:
            failures += 1
            lines.append(f"vout moved {step * 1e3:.1f} mV between the ranges, not {expected * 1e3:.0f} mV")
    return failures, worst, slowest, lines


def run_model(folder, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    compile_icarus([RTL], folder / "davrin_seq.vvp", "for d_cosim")
    shutil.copyfile(osdi, folder / "davrin_tia.osdi")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    data = folder / "logic_model.dat"
    data.unlink(missing_ok=True)
    try:
        run = subprocess.run(["ngspice", "-b", str(MODEL_DECK)], capture_output=True, text=True,
                             cwd=folder, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish in {NGSPICE_TIMEOUT_S} s") from None
    log = run.stdout + run.stderr
    (folder / "logic_model.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed (exit {run.returncode}); see {folder / 'logic_model.log'}")
    return read_model_data(data)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osdi", type=Path, default=MODEL_OSDI)
    parser.add_argument("--netlist", type=Path, default=GATE_NETLIST, help="the flow's gate netlist")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()

    try:
        for tool in ("iverilog", "vvp", "ngspice"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")
        cell_models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
        gate_sources = [cell_models / "primitives.v", cell_models / "sky130_fd_sc_hd.v", args.netlist]
        for source in (RTL, TESTBENCH, RESET_TEST, MODEL_DECK, args.osdi, *gate_sources):
            if not source.is_file():
                raise BenchError(f"{source} is missing")
        folder = args.folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        log = run_icarus([RTL, TESTBENCH], folder, "testbench")
        testbench_failures = read_count(log, "failures")
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(line)

        log = run_icarus([RTL, RESET_TEST], folder, "reset")
        reset_failures = read_count(log, "failures")
        unknown = read_count(log, "unknown_outputs")

        # the same testbench and reset test on the flow's gate netlist
        options = [*GATE_DEFINES, f"-I{cell_models}"]
        log = run_icarus([*gate_sources, TESTBENCH], folder, "gate_testbench",
                         [*options, f"-Pdavrin_seq_tb.CHECK={GATE_CHECK_NS}"])
        gate_failures = read_count(log, "failures")
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"gates: {line}")
        log = run_icarus([*gate_sources, RESET_TEST], folder, "gate_reset", options)
        gate_failures += read_count(log, "failures")
        unknown += read_count(log, "unknown_outputs")

        data = run_model(folder / "model", args.osdi)
        settle_failures, worst, slowest, lines = settling(*data)
        for line in lines:
            print(line)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"testbench_failures = {testbench_failures}")
    print(f"reset_failures = {reset_failures}")
    print(f"gate_failures = {gate_failures}")
    print(f"settle_failures = {settle_failures}")
    print(f"settle_error_mv = {worst * 1e3:.4f}")
    print(f"settle_time_us = {slowest * 1e6:.2f}")
    print(f"failures = {testbench_failures + reset_failures + gate_failures + settle_failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
