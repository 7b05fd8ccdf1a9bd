#!/usr/bin/env python3
"""Long records on the Verilog-A model: seconds of output noise and the response to a flickering flame.

Writes doc/records.rst and its two plots (doc/records_noise.png, doc/records_flame.png,
made here with matplotlib) from the model card that the model bench fitted.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import stamp  # noqa: E402

OSDI = ROOT / "build" / "model" / "davrin_tia.osdi"
NOISE_LOW_HZ = 100.0
NOISE_HIGH_HZ = 50e3
SEED = 20261
NOISE_SECONDS = 2.0
NOISE_RATE = 400e3
FLAME_SECONDS = 2.0
FLAME_STEP = 20e-6
FLAME_DARK_SECONDS = 0.05


class RecordError(Exception):
    pass


def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (folder / f"{name}.sp").write_text(text)
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^Error|unrecognized parameter", log):
        raise RecordError(f"ngspice failed on {folder / name}.sp; see {name}.log")
    return time.monotonic() - start


def deck(card, temp, body):
    return "\n".join([f"* Davrin model record at {temp:g} C", card, f".temp {temp:g}",
                      "vsup vdd 0 1.8", "ndut iin vout 0 vdd vdd 0 davrin", "cpd iin 0 9p",
                      "cdrv iin 0 1p", "cl vout 0 2p", *body, ".end", ""])


# noise

def shaped_noise(freq, density, rate, seconds, seed):
    """A seeded current record whose one-sided spectrum follows density (A/rtHz), sampled at rate."""
    count = int(round(rate * seconds))
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    spectrum = np.fft.rfft(white)
    bins = np.fft.rfftfreq(count, 1 / rate)
    shape = np.interp(np.log(np.maximum(bins, freq[0])), np.log(freq), density)
    shape[0] = 0.0
    # The source interpolates linearly between samples, which weights the
    # spectrum by sinc^2 (5 % down at 50 kHz for 400 kS/s), so that is divided out.
    shape /= np.sinc(bins / rate) ** 2
    # unit white samples have a one-sided density of sqrt(2 / rate)
    return np.fft.irfft(spectrum * shape / math.sqrt(2 / rate), count)


def band_rms_of_record(values, rate, low, high):
    spectrum = np.fft.rfft(values - values.mean())
    bins = np.fft.rfftfreq(values.size, 1 / rate)
    inside = (bins >= low) & (bins <= high)
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / values.size


def noise_record(card, temp, folder):
    seconds = run_ngspice(folder, "noise", deck(card, temp, [
        "isig 0 iin dc 0 ac 1",
        ".control", "noise v(vout) isig dec 40 1 1meg", "setplot previous",
        "wrdata noise.dat inoise_spectrum onoise_spectrum", ".endc"]))
    freq, (inoise, onoise) = measure.read_sweep(folder / "noise.dat", 2, False)
    in_rms = measure.band_rms(freq, inoise, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    out_rms = measure.band_rms(freq, onoise, NOISE_LOW_HZ, NOISE_HIGH_HZ)

    current = shaped_noise(freq, inoise, NOISE_RATE, NOISE_SECONDS, SEED)
    times = np.arange(current.size) / NOISE_RATE
    np.savetxt(folder / "current.txt", np.column_stack((times, current)), fmt="%.9e")
    step = 1 / NOISE_RATE
    seconds += run_ngspice(folder, "record", deck(card, temp, [
        "anoise [%i(iin)] source",
        ".model source filesource (file=\"current.txt\" amploffset=[0] amplscale=[1] timeoffset=0"
        " timescale=1 timerelative=false amplstep=false)",
        ".control", f"tran {step:g} {NOISE_SECONDS:g} 0 {step:g}",
        f"linearize v(vout)", "wrdata record.dat v(vout)", ".endc"]))
    time_axis, (vout,) = measure.read_transient(folder / "record.dat", 1)
    rate = 1 / np.median(np.diff(time_axis))
    record_rms = band_rms_of_record(vout, rate, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    return {"in_rms_pa": in_rms * 1e12, "out_rms_uv": out_rms * 1e6, "record_uv": record_rms * 1e6,
            "error_pct": abs(record_rms / out_rms - 1) * 100, "seconds": seconds,
            "time": time_axis, "vout": vout, "freq": freq, "inoise": inoise}


# flame flicker

def flame_light(times, seed):
    """Tens of nA of light with a flicker from 1 Hz to 300 Hz, amplitudes falling as 1/f, seeded phases."""
    generator = np.random.default_rng(seed)
    tones = np.logspace(0, math.log10(300), 24)
    phases = generator.uniform(0, 2 * np.pi, tones.size)
    flicker = sum(np.sin(2 * np.pi * tone * times + phase) / tone for tone, phase in zip(tones, phases))
    flicker = flicker / np.max(np.abs(flicker))
    light = 40e-9 + 25e-9 * flicker
    light[times < FLAME_DARK_SECONDS] = 0.0
    return light


def flame_record(card, temp, folder, zt_dc):
    times = np.arange(0, FLAME_SECONDS + FLAME_STEP / 2, FLAME_STEP)
    light = flame_light(times, SEED)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "light.txt", np.column_stack((times, light)), fmt="%.9e")
    # photocurrent leaves iin: XSPICE's current output draws it out of the node
    seconds = run_ngspice(folder, "flame", deck(card, temp, [
        "aflame [%i(iin)] flame",
        ".model flame filesource (file=\"light.txt\" amploffset=[0] amplscale=[1] timeoffset=0"
        " timescale=1 timerelative=false amplstep=false)",
        ".control", f"tran {FLAME_STEP:g} {FLAME_SECONDS:g} 0 {FLAME_STEP:g}",
        f"linearize v(vout)", "wrdata flame.dat v(vout)", ".endc"]))
    time_axis, (vout,) = measure.read_transient(folder / "flame.dat", 1)
    dark = measure.window_mean(time_axis, vout, 0.01, FLAME_DARK_SECONDS)
    expected = dark + zt_dc * np.interp(time_axis, times, light)
    late = time_axis > FLAME_DARK_SECONDS + 0.01
    error = vout[late] - expected[late]
    return {"dark_v": dark, "top_v": float(vout.max()), "swing_mv": float(np.ptp(vout[late])) * 1e3,
            "error_mv": float(np.max(np.abs(error))) * 1e3, "seconds": seconds,
            "time": time_axis, "vout": vout, "light": np.interp(time_axis, times, light)}


def plots(noise, flame, made):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(noise["time"] * 1e3, (noise["vout"] - noise["vout"].mean()) * 1e6, linewidth=0.3)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("vout noise (uV)")
    axis.set_xlim(0, 50)
    stamp.footer(figure, f"scripts/records.py, model, {made}")
    figure.savefig(ROOT / "doc" / "records_noise.png", dpi=100)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.plot(flame["time"], flame["light"] * 1e9, linewidth=0.5)
    top.set_ylabel("light (nA)")
    bottom.plot(flame["time"], flame["vout"], linewidth=0.5)
    bottom.set_ylabel("vout (V)")
    bottom.set_xlabel("time (s)")
    stamp.footer(figure, f"scripts/records.py, model, {made}")
    figure.savefig(ROOT / "doc" / "records_flame.png", dpi=100)


def table(rows):
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = f"{'=' * width}  {'=' * value_width}"
    lines = [rule, f"{'Figure':<{width}}  Value", rule]
    lines += [f"{name:<{width}}  {value}" for name, value in rows]
    return "\n".join(lines + [rule])


def write_document(card_path, card, corner, temp, rows, failures, made):
    command = f"python3 scripts/records.py {card_path.relative_to(ROOT) if card_path.is_absolute() else card_path}"
    failed = "".join(f"\nThe {name} record failed: {message}\n" for name, message in failures)
    text = f"""Long records
============

Generated by scripts/records.py, {made}.

These records run on the Verilog-A model (model/davrin_tia.va), not on the transistors. Its parameters are the ones that the model bench fitted at {corner} ({temp:g} C) from block runs of the transistors with the core extracted and res_xhigh_po's temperature coefficient restored. ``make records`` ran ``signoff sim signoff/davrin.toml model --corner {corner}`` and then ``{command}``, which wrote this file and the two plots.

The model's noise sources act only in .noise, because ngspice devices are silent in a transient. The noise record therefore drives ``iin`` with a seeded current (numpy, seed {SEED}) whose spectrum is the model's own input-referred .noise behind 10 pF, white and 1/f parts included, at {NOISE_RATE / 1e3:g} kS/s for {NOISE_SECONDS:g} s. Its output, integrated from 100 Hz to 50 kHz, is held against the output noise that .noise gives over the same band.

The flame record is 40 nA of light with a flicker of up to 25 nA either way, 24 tones from 1 Hz to 300 Hz with amplitudes falling as 1/f and seeded phases, after 50 ms of dark. Its output is held against (Rf + Rc) times the light.
{failed}
{table(rows)}

.. image:: records_noise.png

.. image:: records_flame.png

The model card used::

    {card}
"""
    (ROOT / "doc" / "records.rst").write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("card", type=Path, help="model card written by the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args()
    made = stamp.stamp()
    if not OSDI.is_file():
        raise RecordError("build/model/davrin_tia.osdi is missing; run make model")
    card = [line for line in args.card.read_text().split("\n") if line.startswith(".model")]
    if len(card) != 1:
        raise RecordError(f"{args.card}: {len(card)} .model lines, expected one")
    card = card[0]
    parameters = dict(re.findall(r"(\w+)=(\S+)", card))
    zt_dc = float(parameters["rf"]) + float(parameters["rc"])

    folder = ROOT / "build" / "records"
    rows = []
    failures = []
    noise = flame = None
    try:
        noise = noise_record(card, args.temp, folder / "noise")
        rows += [
            ("Output noise, 100 Hz to 50 kHz, from .noise", f"{noise['out_rms_uv']:.2f} uV rms"),
            ("Output noise, 100 Hz to 50 kHz, from the record", f"{noise['record_uv']:.2f} uV rms"),
            ("Record against .noise", f"{noise['error_pct']:.2f} %"),
            ("Input-referred noise, 100 Hz to 50 kHz, .noise", f"{noise['in_rms_pa']:.2f} pA rms"),
            ("Noise record, ngspice time on one thread", f"{noise['seconds']:.0f} s"),
        ]
    except (RecordError, measure.MeasureError) as error:
        failures.append(("noise", str(error)))
    try:
        flame = flame_record(card, args.temp, folder / "flame", zt_dc)
        rows += [
            ("Flame: dark level", f"{flame['dark_v']:.4f} V"),
            ("Flame: highest vout", f"{flame['top_v']:.4f} V"),
            ("Flame: peak-to-peak swing", f"{flame['swing_mv']:.1f} mV"),
            ("Flame: largest departure from (Rf + Rc) times the light", f"{flame['error_mv']:.3f} mV"),
            ("Flame record, ngspice time on one thread", f"{flame['seconds']:.0f} s"),
        ]
    except (RecordError, measure.MeasureError) as error:
        failures.append(("flame", str(error)))
    if noise and flame:
        plots(noise, flame, made)
    if not rows:
        rows = [("No record", "ran")]
    write_document(args.card, card, args.corner, args.temp, rows, failures, made)
    for name, value in rows:
        print(f"{name}: {value}")
    for name, message in failures:
        print(f"error: the {name} record failed: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, measure.MeasureError, stamp.StampError, OSError, KeyError) as error:
        sys.exit(f"error: {error}")
