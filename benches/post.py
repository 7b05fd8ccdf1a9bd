#!/usr/bin/env python3
"""Figures of a Davrin signoff bench from the wrdata files in SIGNOFF_DIR."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

LINEARITY_STEP_A = 1e-9
NOISE_LOW_HZ = 100.0
NOISE_HIGH_HZ = 50e3
OTA_GM_HZ = 10e3
OVERLOAD_SETTLE = 20e-6


def environment(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise MeasureError(f"{name} is not set")
    return value


def environment_float(name):
    value = environment(name)
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{name}={value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}={value!r} is not a number")
    return number


def operating_point(run):
    _, (supply, vout, vref) = measure.read_wrdata(run / "op.dat", 3, False, max_rows=1)
    measure.check_operating_point(supply[0], vout[0], vref[0])


# benches

def bench_ac(run, args):
    operating_point(run)
    freq, (zt,) = measure.read_sweep(run / "ac.dat", 1, True)
    return [
        ("bw_khz", measure.bandwidth(freq, zt) / 1e3),
        ("peaking_db", measure.peaking_db(zt)),
        ("zt_dc_mohm", abs(zt[0]) / 1e6),
    ]


def bench_loop(run, args):
    operating_point(run)
    freq, (va, vb, vfb) = measure.read_sweep(run / "loop1.dat", 3, True)
    freq_current, (ip,) = measure.read_sweep(run / "loop2.dat", 1, True)
    if freq_current.shape != freq.shape or not np.allclose(freq_current, freq, rtol=1e-9, atol=0):
        raise MeasureError("loop1.dat and loop2.dat have different frequency grids")

    gain = measure.loop_gain(va, vb, ip)
    margin, crossover = measure.phase_margin(freq, gain)
    return [
        ("pm_deg", margin),
        ("clear_deg", measure.phase_clearance(freq, gain)),
        ("fc_mhz", crossover / 1e6),
        ("fbpole_mhz", measure.feedback_pole(freq, vfb, vb) / 1e6),
    ]


# groups of the noise breakdown: "ota" is the OTA less its input pair
NOISE_GROUPS = ("pair", "ota", "vref", "rf", "network", "rest")

# Johnson sources of the noise bench, by the resistors that they copy
JOHNSON_GROUPS = (
    ("rf", re.compile(r"xj_rf\d+")),
    ("network", re.compile(r"xj_(r[cz]|r2[ab])")),
    ("vref", re.compile(r"xj_(rb|rcn|rcp|rv|rfil|rcl)")),
)


def subcircuit_lines(text, name):
    """The device lines of one .subckt in a netlist, continuations joined."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"the netlist holds {len(start)} definitions of {name}")
    end = next((i for i in range(start[0], len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise MeasureError(f"{name} has no .ends")
    return [line.split() for line in lines[start[0] + 1:end] if line[:1].lower() == "x"]


def pair_devices(netlist):
    """Instance paths of the input pair: the core's PMOS whose gates are iin and vref.

    The pair is found by its gates, because the extracted core renumbers its
    devices and splits them into fingers. In the schematic the pair sits in
    davrin_ota, where iin and vref are its ports inp and inn.
    """
    pair = set()
    for words in subcircuit_lines(netlist, "davrin_core"):
        if len(words) > 5 and "pfet" in words[5] and words[2] in ("iin", "vref"):
            pair.add(f"xdut.xtia.xcore.{words[0].lower()}")
        elif words[-1] == "davrin_ota":
            for inner in subcircuit_lines(netlist, "davrin_ota"):
                if len(inner) > 5 and "pfet" in inner[5] and inner[2] in ("inp", "inn"):
                    pair.add(f"xdut.xtia.xcore.{words[0].lower()}.{inner[0].lower()}")
    if not pair:
        raise MeasureError("no input pair in the netlist: no PMOS of davrin_core has its gate on iin or vref")
    return pair


def noise_group(name, pair):
    """The group of one noise generator of the noise bench, from its instance path."""
    path = re.sub(r"^onoise[._]", "", name)
    johnson = re.fullmatch(r"r\.(xj_\w+)\.rplain", path)
    if johnson:
        for group, pattern in JOHNSON_GROUPS:
            if pattern.fullmatch(johnson[1]):
                return group
        raise MeasureError(f"Johnson source {johnson[1]} belongs to no group")
    if ".xdut.xtia.xbias." in f".{path}":
        return "vref"
    if ".xdut.xtia.xrange." in f".{path}":
        return "network"
    if ".xdut.xtia.xcore." in f".{path}":
        # res_xhigh_po's heads are the network's; the core keeps no other one
        if ".xcore.xfb." in path or re.search(r"\.rend[12]$", path):
            return "network"
        device = re.fullmatch(r"m\.(\S+)\.msky130_fd_pr__\w+", path)
        return "pair" if device and device[1] in pair else "ota"
    return "rest"


def bench_noise(run, args):
    operating_point(run)
    names, values = measure.read_raw(run / "noise.raw")
    columns = dict(zip(names, values.T))
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in columns:
            raise MeasureError(f"{run / 'noise.raw'}: no vector {needed}")
    freq = columns["frequency"]
    measure.check_frequencies(run / "noise.raw", freq)
    inoise, onoise = columns["inoise_spectrum"], columns["onoise_spectrum"]
    contributions = {name: columns[name] for name in measure.device_totals(names, "onoise")
                     if name != "onoise_spectrum"}
    try:
        netlist = (run / "cells.spice").read_text()
    except OSError as error:
        raise MeasureError(f"{run / 'cells.spice'}: cannot read ({error.strerror})") from None
    pair = pair_devices(netlist)
    groups = measure.noise_groups(freq, inoise, onoise, contributions, lambda name: noise_group(name, pair),
                                  NOISE_LOW_HZ, NOISE_HIGH_HZ)

    # the network's resistance is the transimpedance at the sweep's lowest
    # frequency, where the loop gain is highest and the capacitors are open,
    # less a resistance in series with it that the floor leaves out
    resistance = onoise[0] / inoise[0]
    if args.series is not None:
        _, (series,) = measure.read_wrdata(run / args.series, 1, False, max_rows=1)
        if not 0 <= series[0] < resistance:
            raise MeasureError(f"series resistance {series[0]:.4g} ohm is not below the network's {resistance:.4g} ohm")
        resistance -= series[0]
    temp_c = environment_float("SIGNOFF_TEMP")
    noise = measure.band_rms(freq, inoise, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    floor = measure.thermal_current_noise(resistance, temp_c, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    missing = sorted(set(NOISE_GROUPS) - set(groups))
    if missing:
        raise MeasureError(f"no noise contribution in group {', '.join(missing)}")
    return [
        ("in_rms_pa", noise * 1e12),
        ("rf_floor_pa", floor * 1e12),
        ("floor_ratio", noise / floor),
        ("ota_pa", math.hypot(groups["pair"], groups["ota"]) * 1e12),
    ] + [(f"{group}_pa", groups[group] * 1e12) for group in NOISE_GROUPS if group != "ota"]


# supply rejection: at 1 and 10 kHz, and the least over the band, each with
# the input current that 10 mV of ripple stands for
PSRR_HZ = (("1khz", 1e3), ("10khz", 10e3))
PSRR_BAND_HZ = (100.0, 1e6)
PSRR_RIPPLE_V = 10e-3


def bench_psrr(run, args):
    operating_point(run)
    freq, (gain, zt) = measure.read_sweep(run / "psrr.dat", 2, True)
    figures = []
    for label, at in PSRR_HZ:
        figures += [(f"psrr_{label}_db", -20.0 * math.log10(measure.magnitude_at(freq, gain, at))),
                    (f"ripple_{label}_pa", measure.ripple_current(freq, gain, zt, at, PSRR_RIPPLE_V) * 1e12)]
    least, where = measure.least_rejection(freq, gain, *PSRR_BAND_HZ)
    return figures + [
        ("psrr_min_db", least),
        ("psrr_min_khz", where / 1e3),
        ("ripple_min_pa", measure.ripple_current(freq, gain, zt, where, PSRR_RIPPLE_V) * 1e12),
    ]


def bench_ota(run, args):
    freq, (held, free) = measure.read_sweep(run / "ota.dat", 2, True)
    return [
        ("gm1_us", measure.transconductance(freq, held, OTA_GM_HZ) * 1e6),
        ("ft_mhz", measure.unity_crossing(freq, free) / 1e6),
    ]


def bench_square(run, args):
    # the current into the positive end of the network's source, negative
    # while it drives the network
    time, (vout, network) = measure.read_transient(run / "square.dat", 2)
    low, high = (measure.window_mean(time, network, start, stop)
                 for start, stop in (args.network[:2], args.network[2:]))
    resistance = args.network_step / (low - high)
    if not resistance > 0:
        raise MeasureError(f"the network's resistance {resistance:.4g} ohm is not positive")
    zt = measure.square_transimpedance(time, vout, args.period, args.step, args.start)
    return [
        ("zt_mohm", zt / 1e6),
        ("zt_error_pct", abs(zt / resistance - 1.0) * 100.0),
    ]


def bench_startup(run, args):
    time, (vout, vref, supply) = measure.read_transient(run / "startup.dat", 3)

    # A dead circuit also settles, so the final state must be the working one.
    settled_state(time, supply, vout, vref, args.final_from)

    ready = measure.ready_time(time, vout, args.final_from, args.tol, origin=args.origin)
    return [("ready_us", ready * 1e6)]


def bench_overload(run, args):
    time, (vout, iin, vref) = measure.read_transient(run / "overload.dat", 3)
    recovery, polarity_ok = measure.overload_recovery(time, vout, args.on, args.off, args.tol)
    ring, reversals = measure.overload_ring(time, vout, args.on, args.off, args.tol)
    drop = measure.window_mean(time, vref - iin, args.on + OVERLOAD_SETTLE, args.off)
    return [
        ("recovery_us", recovery * 1e6),
        ("polarity_ok", int(polarity_ok)),
        ("ring_mv", ring * 1e3),
        ("ring_count", reversals),
        ("iin_drop_mv", drop * 1e3),
    ]


def bench_linearity(run, args):
    vdd = environment_float("SIGNOFF_VDD")
    _, (light, vout, iin, vref, supply) = measure.read_wrdata(run / "linearity.dat", 5, False,
                                                          min_rows=measure.MIN_SWEEP_ROWS)
    measure.check_operating_point(supply[0], vout[0], vref[0])

    # Every sample up to the first at the top must be a working state, since
    # the kit's resistor admits false operating points.
    above = np.nonzero(vout >= args.top)[0]
    last = above[0] if above.size else light.size - 1
    for index in range(last + 1):
        measure.check_linear_point(light[index], supply[index], vout[index], iin[index],
                                   vref[index], vdd)

    # A ramp of light, taken at every whole nanoampere. wrdata's nine digits can
    # repeat a level, which is dropped.
    if np.any(np.diff(light) < 0):
        raise MeasureError(f"{run / 'linearity.dat'}: light not rising")
    new = np.concatenate(([True], np.diff(light) > 0))
    levels = np.arange(0.0, light[new][-1], LINEARITY_STEP_A)
    vout = np.interp(levels, light[new], vout[new])

    error, full_scale, local = measure.linearity(levels, vout, args.at, args.span, args.top)
    return [
        ("error_pct", abs(error) * 100.0),
        ("full_scale_na", full_scale * 1e9),
        ("zt_local_mohm", local / 1e6),
    ]


def settled_state(time, supply, vout, vref, start=None):
    """The operating-point check on a transient from start (default: its middle) to its end."""
    if start is None:
        start = 0.5 * (time[0] + time[-1])

    def late(values):
        return measure.window_mean(time, values, start, time[-1])
    measure.check_operating_point(late(supply), late(vout), late(vref))


def bench_offset(run, args):
    time, (iin, vref, vout, supply) = measure.read_transient(run / "offset.dat", 4)
    settled_state(time, supply, vout, vref)
    return [("vos_mv", measure.last_half_mean(time, iin - vref) * 1e3)]


def bench_power(run, args):
    vdd = args.vdd if args.vdd is not None else environment_float("SIGNOFF_VDD")
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd:g} V not positive")
    time, (supply, vout, vref) = measure.read_transient(run / "power.dat", 3)
    settled_state(time, supply, vout, vref)
    return [("power_uw", -measure.last_half_mean(time, supply) * vdd * 1e6)]


def bench_switch(run, args):
    vdd = environment_float("SIGNOFF_VDD")
    time, (vout, vref, supply, series, shunt, ready) = measure.read_transient(run / "switch.dat", 6)
    into, back = args.requests
    if not (time[0] < into - args.span and into < back - args.span and back < time[-1] - args.span):
        raise MeasureError(f"requests at {into:.6g} and {back:.6g} s leave no settled window of "
                           f"{args.span:.6g} s in the run")
    threshold = 0.5 * vdd

    # the 10 MOhm range before the request, with its bias alive
    measure.check_bias(measure.window_mean(time, supply, into - args.span, into),
                       measure.window_mean(time, vref, into - args.span, into), "before the request")
    dark = measure.window_mean(time, vref, into - args.span, into)
    before = measure.window_mean(time, vout, into - args.span, into)
    if not before - dark > 0:
        raise MeasureError(f"vout {before:.4g} V before the request is not above vref {dark:.4g} V")

    # each change: the closed device opens, a gap, the other closes, ready rises
    figures, gaps, errors = [], [], []
    for label, request, opening, closing, end in (("1m", into, shunt, series, back),
                                                  ("10m", back, series, shunt, time[-1])):
        opened = measure.first_edge(time, opening, threshold, request, -1, "the closed control")
        closed = measure.first_edge(time, closing, threshold, request, +1, "the open control")
        dropped = measure.first_edge(time, ready, threshold, request, -1, "ready")
        if dropped > opened:
            raise measure.CircuitFailure(f"ready fell at {dropped:.6g} s, after the switch opened")
        raised = measure.first_edge(time, ready, threshold, max(opened, closed), +1, "ready")
        if raised > end - args.span:
            raise measure.CircuitFailure(f"ready rose at {raised:.6g} s, inside the settled window")
        # vout starts to move when the closed device opens, so its settling
        # is timed from there
        settle, final = measure.switch_settling(time, vout, opened, end - args.span, end, args.tol)
        error = abs(np.interp(raised, time, vout) - final)
        gaps.append(closed - opened)
        errors.append(error)
        figures += [(f"ready_{label}_us", (raised - request) * 1e6),
                    (f"settle_{label}_us", settle * 1e6),
                    (f"error_{label}_mv", error * 1e3)]
        if label == "1m":
            low = final
        else:
            returned = final
    if abs(returned - before) > args.tol:
        raise measure.CircuitFailure(f"vout {returned:.4g} V after the change back, {before:.4g} V before")

    return figures + [
        ("error_mv", max(errors) * 1e3),
        ("gap_us", min(gaps) * 1e6),
        ("overlap_ns", measure.overlap_time(time, series, shunt, threshold) * 1e9),
        ("zt_ratio", (low - dark) / (before - dark)),
    ]


# command line

class Parser(argparse.ArgumentParser):
    # one-line message, same form as the measurement errors
    def error(self, message):
        sys.stderr.write(f"error: {message}\n")
        sys.exit(2)


def parser():
    top = Parser(prog="post.py")
    benches = top.add_subparsers(dest="bench", required=True, parser_class=Parser)

    for name, handler in (("ac", bench_ac), ("loop", bench_loop), ("offset", bench_offset),
                          ("ota", bench_ota), ("psrr", bench_psrr)):
        benches.add_parser(name).set_defaults(handler=handler)

    noise = benches.add_parser("noise")
    noise.add_argument("--series", help="file in SIGNOFF_DIR with a resistance in series with the network, left out of its floor")
    noise.set_defaults(handler=bench_noise)

    square = benches.add_parser("square")
    square.add_argument("--period", type=float, required=True)
    square.add_argument("--step", type=float, required=True)
    square.add_argument("--start", type=float, required=True)
    square.add_argument("--network", type=float, nargs=4, required=True,
                        metavar=("LOW_FROM", "LOW_TO", "HIGH_FROM", "HIGH_TO"),
                        help="windows of the second network's current before and after its voltage step")
    square.add_argument("--network-step", type=float, required=True)
    square.set_defaults(handler=bench_square)

    startup = benches.add_parser("startup")
    startup.add_argument("--origin", type=float, required=True, help="time from which ready_us counts")
    startup.add_argument("--final-from", type=float, required=True)
    startup.add_argument("--tol", type=float, required=True)
    startup.set_defaults(handler=bench_startup)

    overload = benches.add_parser("overload")
    overload.add_argument("--on", type=float, required=True)
    overload.add_argument("--off", type=float, required=True)
    overload.add_argument("--tol", type=float, required=True)
    overload.set_defaults(handler=bench_overload)

    linear = benches.add_parser("linearity")
    linear.add_argument("--at", type=float, required=True)
    linear.add_argument("--span", type=float, required=True)
    linear.add_argument("--top", type=float, required=True)
    linear.set_defaults(handler=bench_linearity)

    switch = benches.add_parser("switch")
    switch.add_argument("--requests", type=float, nargs=2, required=True, metavar=("INTO", "BACK"),
                        help="times of the request into the 1 MOhm range and back")
    switch.add_argument("--span", type=float, required=True, help="length of each settled window")
    switch.add_argument("--tol", type=float, required=True)
    switch.set_defaults(handler=bench_switch)

    power = benches.add_parser("power")
    power.add_argument("--vdd", type=float, help="supply voltage, default SIGNOFF_VDD")
    power.set_defaults(handler=bench_power)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    for name, value in vars(args).items():
        values = value if isinstance(value, list) else [value]
        if any(isinstance(item, float) and not math.isfinite(item) for item in values):
            sys.stderr.write(f"error: --{name.replace('_', '-')} is not finite\n")
            return 2

    try:
        run = Path(environment("SIGNOFF_DIR"))
        if not run.is_dir():
            raise MeasureError(f"SIGNOFF_DIR {run} is not a folder")
        figures = args.handler(run, args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except measure.CircuitFailure as failure:
        # The run itself was sound, so the bench reports no figure and its
        # rows fail, rather than the check breaking off.
        print(f"not measured: {failure}")
        return 0
    except MeasureError as error:
        sys.stderr.write(f"error: {error}\n")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
