"""Tests of the bench measurements and post.py, on synthetic wrdata files."""

import math
import shutil
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import post as post_script  # noqa: E402
from measure import MeasureError  # noqa: E402

RNET = 10e6
SQUARE_ARGS = ["--period", "200e-6", "--step", "20e-9", "--start", "400e-6",
               "--network", "600e-6", "700e-6", "1100e-6", "1200e-6", "--network-step", "0.2"]
STARTUP_ARGS = ["--origin", "0", "--final-from", "1.0e-3", "--tol", "5e-3"]
DIP_ARGS = ["--origin", "1.0e-3", "--final-from", "2.0e-3", "--tol", "5e-3"]
OVERLOAD_ARGS = ["--on", "100e-6", "--off", "300e-6", "--tol", "5e-3"]
LINEARITY_ARGS = ["--at", "30e-9", "--span", "5e-9", "--top", "1.45"]


# file writers

def write_wrdata(path, scale, vectors):
    """Write vectors the way ngspice wrdata does, scale before every vector."""
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    table = np.column_stack(columns)
    lines = [" ".join(f"{value: .8e}" for value in row) + " " for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def write_value(path, value):
    write_wrdata(path, np.array([0.0]), [np.array([value])])


def write_op(run, supply=-25e-6, vout=0.301, vref=0.300):
    write_wrdata(run / "op.dat", np.array([0.0]),
                 [np.array([supply]), np.array([vout]), np.array([vref])])


def sweep(low=10.0, high=1e9, per_decade=100, offset=0.003):
    # offset in decades keeps grid points off the profile corners
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return 10.0 ** (np.linspace(math.log10(low), math.log10(high), count) + offset)


def log_profile(freq, nodes):
    """Piecewise-linear values over log frequency through (log10 f, value) nodes."""
    x, y = zip(*nodes)
    return np.interp(np.log10(freq), x, y)


def garble(path, how):
    lines = path.read_text().splitlines()
    row = len(lines) // 2
    tokens = lines[row].split()
    if how == "columns":
        tokens = tokens[:-1]
    elif how == "text":
        tokens[1] = "0.3V"
    elif how == "nan":
        tokens[1] = "nan"
    elif how == "inf":
        tokens[1] = "-inf"
    elif how == "scale":
        tokens[0] = f"{float(tokens[0]) * 1.01:.8e}"
    if how == "rows":
        # a one-row value file gets a second row instead
        lines = lines[:1] * 2 if len(lines) == 1 else lines[:5]
    else:
        lines[row] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")


# circuit models

def second_order(freq, zeta, natural):
    u = freq / natural
    return 1.0 / (1.0 - u ** 2 + 2j * zeta * u)


def two_pole(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def probe(gain, driver, load):
    """va, vb of the voltage injection and ip of the current injection."""
    vb = 1.0 / (1.0 + gain + driver / load)
    va = vb - 1.0
    ip = 1.0 / (1.0 + driver / ((1.0 + gain) * load))
    return va, vb, ip


def two_pole_margin(dc_gain, first, second):
    # |T| = 1 as a quadratic in f^2
    b = first ** 2 + second ** 2
    c = (first * second) ** 2 * (1 - dc_gain ** 2)
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return margin, crossover


def settle(time, target, tau):
    """First-order response to a sampled target."""
    vout = np.empty_like(target)
    vout[0] = target[0]
    for index in range(1, time.size):
        alpha = 1.0 - math.exp(-(time[index] - time[index - 1]) / tau)
        vout[index] = vout[index - 1] + alpha * (target[index] - vout[index - 1])
    return vout


# run folders

LOOP_GAIN = 1e4
LOOP_POLES = (100.0, 1e6)
LOOP_DRIVER = 20e3
LOOP_LOAD = 80e3
FB_POLE = 2e6


def loop_freq():
    # 300 kHz is a grid point
    return 3e5 * 10.0 ** (np.arange(-450, 351) / 100)


def make_ac(run, zeta=0.3, natural=50e3):
    write_op(run)
    freq = sweep()
    write_wrdata(run / "ac.dat", freq, [RNET * second_order(freq, zeta, natural)])


def supply_gain(freq, flat=0.01, corner=1e3):
    # flat below the corner, then rising at 20 dB a decade
    return flat * (1 + 1j * freq / corner)


def supply_zt(freq, resistance=1e7, pole=50e3):
    return resistance / (1 + 1j * freq / pole)


def make_psrr(run, flat=0.01, corner=1e3, gain=None):
    write_op(run)
    freq = sweep(high=1e7)
    supply = supply_gain(freq, flat, corner) if gain is None else gain(freq)
    write_wrdata(run / "psrr.dat", freq, [supply, supply_zt(freq)])


def make_loop(run, dc_gain=LOOP_GAIN):
    write_op(run)
    freq = loop_freq()
    gain = two_pole(freq, dc_gain, *LOOP_POLES)
    va, vb, ip = probe(gain, LOOP_DRIVER, LOOP_LOAD)
    shelf = (1 + 1j * freq / 1e3) / (1 + 1j * freq / 1e2)
    vfb = vb * shelf / (1 + 1j * freq / FB_POLE)
    write_wrdata(run / "loop1.dat", freq, [va, vb, vfb])
    write_wrdata(run / "loop2.dat", freq, [ip])


def write_raw(path, freq, vectors):
    """A real rawfile as ngspice's write command leaves it with filetype=ascii."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: * noise", "Date: Wed Dec 23 05:36:12  2026", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {freq.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(freq.size):
        lines.append(f" {point}\t{freq[point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


# input-referred densities of each group's generators, in fA/rtHz, named as ngspice names them
NOISE_GENERATORS = {
    "onoise.m.xdut.xtia.xcore.xota.xm1.msky130_fd_pr__pfet_01v8": ("pair", 24.0),
    "onoise.m.xdut.xtia.xcore.xota.xm2.msky130_fd_pr__pfet_01v8": ("pair", 18.0),
    "onoise.m.xdut.xtia.xcore.xota.xm3.msky130_fd_pr__nfet_01v8": ("ota", 12.0),
    "onoise.m.xdut.xtia.xcore.xota.xmt.msky130_fd_pr__pfet_01v8": ("ota", 0.0),
    "onoise_r.xdut.xtia.xcore.xota.xrs3.x0.rbody": ("ota", 5.0),
    "onoise.m.xdut.xtia.xbias.xmb1.msky130_fd_pr__nfet_01v8": ("vref", 6.0),
    "onoise_r.xj_rfil.rplain": ("vref", 8.0),
    "onoise_r.xj_rf1.rplain": ("rf", 30.0),
    "onoise_r.xj_rf2.rplain": ("rf", 40.0),
    "onoise_r.xj_rc.rplain": ("network", 3.0),
    "onoise_r.xdut.xtia.xcore.xfb.xrz.x0.rend1": ("network", 4.0),
    "onoise.m.xdut.xtia.xout.xm1.msky130_fd_pr__nfet_01v8": ("rest", 1.0),
    "onoise_rsup": ("rest", 0.0),
}
NOISE_EXPECTED_FA = {"pair": 30.0, "ota": 13.0, "vref": 10.0, "rf": 50.0, "network": 5.0, "rest": 1.0}


def noise_vectors(freq, generators=NOISE_GENERATORS, skew=1.0):
    """Each generator's output density with two parts of its own, and the two spectra."""
    vectors = {}
    power = np.zeros(freq.size)
    for name, (_, density) in generators.items():
        total = np.full(freq.size, density * 1e-15 * RNET)
        vectors[name] = total
        separator = "_" if name.startswith("onoise_") else "."
        vectors[name + separator + "thermal"] = total * 0.6
        vectors[name + separator + "1overf"] = total * 0.8
        power += total ** 2
    vectors["onoise_spectrum"] = np.sqrt(power) * skew
    vectors["inoise_spectrum"] = np.sqrt(power) / RNET
    return vectors


def make_noise(run, high=1e6, cells="noise_cells_schematic.spice", **options):
    write_op(run)
    if cells:
        shutil.copy(CASES / cells, run / "cells.spice")
    freq = sweep(10.0, high, 20)
    write_raw(run / "noise.raw", freq, noise_vectors(freq, **options))


def square_wave(zt=RNET, swapped=False, stop=1.25e-3):
    time = np.arange(0, stop + 1e-12, 0.5e-6)
    into = (time % 200e-6) < 100e-6
    if swapped:
        into = ~into
    current = np.where(into, 10e-9, -10e-9) + 5e-9
    vout = settle(time, 0.35 - zt * current, 5e-6)
    # junk before start and after the last whole period
    vout[time < 400e-6] = 1.0
    vout[time > 1.2e-3] = -1.0
    return time, vout


def network_step(time, resistance=10.1e6, step_at=705e-6):
    """The current into the second network's source as its voltage steps from 0.5 to 0.7 V."""
    voltage = np.where(time < step_at, 0.5, 0.7)
    return settle(time, -(voltage - 0.3) / resistance + 30e-12, 3e-6)


def make_square(run, resistance=10.1e6, **options):
    time, vout = square_wave(**options)
    write_wrdata(run / "square.dat", time, [vout, network_step(time, resistance)])


STARTUP_TAU = 20e-6


def startup_wave(stop=1.5e-3, glitches=(), dip=None, drift=0.0):
    time = np.arange(0, stop + 1e-12, 0.1e-6)
    vout = 0.3 * (1 - np.exp(-time / STARTUP_TAU))
    if dip is not None:
        # vout falls to zero during the dip and starts afresh at its end
        begin, end = dip
        vout[(time >= begin) & (time < end)] = 0.0
        after = time >= end
        vout[after] = 0.3 * (1 - np.exp(-(time[after] - end) / STARTUP_TAU))
    for center, height in glitches:
        vout += height * np.clip(1 - np.abs(time - center) / 2e-6, 0, None)
    vout += drift * time / stop
    return time, vout


def make_startup(run, final_vout=0.3, supply=-22e-6, **options):
    time, vout = startup_wave(**options)
    vout = vout * final_vout / 0.3
    vref = np.full(time.size, 0.3)
    current = np.full(time.size, supply)
    write_wrdata(run / "startup.dat", time, [vout, vref, current])


OVERLOAD_TAU = 10e-6


def overload_wave(stop=600e-6, sign=1.0, bump=0.0, ring=()):
    time = np.arange(0, stop + 1e-12, 0.2e-6)
    dark = 0.3
    excess = np.where(time >= 100e-6, 1 - np.exp(-(time - 100e-6) / 2e-6), 0.0)
    release = np.exp(-np.clip(time - 300e-6, 0, None) / OVERLOAD_TAU)
    vout = dark + sign * 1.2 * excess * release
    vout += bump * np.clip(1 - np.abs(time - 450e-6) / 5e-6, 0, None)
    # (centre, height) triangles 4 us wide, on top of the return
    for centre, height in ring:
        vout += height * np.clip(1 - np.abs(time - centre) / 2e-6, 0, None)
    return time, vout


OVERLOAD_DROP = 0.2


def make_overload(run, drop=OVERLOAD_DROP, **options):
    time, vout = overload_wave(**options)
    vref = np.full(time.size, 0.3)
    # held through off, back within 5 us
    iin = vref - drop * np.clip((time - 100e-6) / 1e-6, 0, 1) * np.clip(1 - (time - 300e-6) / 5e-6, 0, 1)
    write_wrdata(run / "overload.dat", time, [vout, iin, vref])


def make_offset(run, offset=1.5e-3, supply=-26e-6, vout=0.302):
    time = np.linspace(0, 100e-6, 501)
    vref = np.full(time.size, 0.3)
    iin = vref + offset + 0.2 * np.exp(-time / 2e-6) * (time < 40e-6)
    write_wrdata(run / "offset.dat", time, [iin, vref, np.full(time.size, vout),
                                            np.full(time.size, supply)])


LINEAR_ZT = 10e6


def linearity_curve(curvature=0.0, zt=LINEAR_ZT, rail=1.7):
    """vout = 0.3 V + zt i + curvature i^2 on a 5 nA grid, flat at the rail beyond."""
    light = np.arange(33) * 5e-9
    vout = np.minimum(0.3 + zt * light + curvature * light ** 2, rail)
    return light, vout


def expected_linearity(curvature, zt=LINEAR_ZT, at=30e-9, top=1.45):
    if curvature == 0:
        full_scale = (top - 0.3) / zt
    else:
        full_scale = (-zt + math.sqrt(zt ** 2 + 4 * curvature * (top - 0.3))) / (2 * curvature)
    local = zt + 2 * curvature * at
    chord = zt + curvature * (at + full_scale)
    return chord / local - 1, full_scale, local


def make_linearity(run, curvature=0.0, zt=LINEAR_ZT, supply=-25e-6, iin_error=None,
                   vout_at=None):
    light, vout = linearity_curve(curvature, zt)
    vref = np.full(light.size, 0.3)
    iin = vref + 20e-6
    # saturated beyond full scale: iin leaves vref, which must not count there
    iin[vout >= 1.7] = 0.25
    if iin_error is not None:
        index, error = iin_error
        iin[index] = vref[index] + error
    if vout_at is not None:
        index, value = vout_at
        vout[index] = value
    supply = np.full(light.size, supply)
    write_wrdata(run / "linearity.dat", np.full(light.size, 1.8), [light, vout, iin, vref, supply])


def make_power(run, supply=-20e-6, vout=0.301, vref=0.3):
    time = np.linspace(0, 100e-6, 501)
    current = np.where(time < 40e-6, -1e-3, supply)
    write_wrdata(run / "power.dat", time, [current, np.full(time.size, vout), np.full(time.size, vref)])


def ota_response(gm=80e-6, capacitance=1.1e-12):
    # integrator driven by gm into the Miller capacitance, a second pole at 200 MHz
    freq = sweep(low=1e3, high=1e9)
    s = 2j * np.pi * freq
    held = np.full(freq.size, gm, dtype=complex) / (1 + s / (2 * np.pi * 200e6))
    free = gm / (s * capacitance) / (1 + s / (2 * np.pi * 200e6))
    return freq, held, free


def make_ota(run, **options):
    freq, held, free = ota_response(**options)
    write_wrdata(run / "ota.dat", freq, [held, free])


BENCHES = {
    "ac": (make_ac, [], ["op.dat", "ac.dat"]),
    "loop": (make_loop, [], ["op.dat", "loop1.dat", "loop2.dat"]),
    "noise": (make_noise, [], ["op.dat", "noise.raw"]),
    "square": (make_square, SQUARE_ARGS, ["square.dat"]),
    "startup": (make_startup, STARTUP_ARGS, ["startup.dat"]),
    "overload": (make_overload, OVERLOAD_ARGS, ["overload.dat"]),
    "offset": (make_offset, [], ["offset.dat"]),
    "power": (make_power, ["--vdd", "1.8"], ["power.dat"]),
    "ota": (make_ota, [], ["ota.dat"]),
    "linearity": (make_linearity, LINEARITY_ARGS, ["linearity.dat"]),
    "psrr": (make_psrr, [], ["op.dat", "psrr.dat"]),
}


# post.py runners

def bench_environment(run, overrides):
    # one BLAS thread, so two post.py processes stay on two cores
    env = dict(SIGNOFF_DIR=str(run), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8",
               OPENBLAS_NUM_THREADS="1")
    env.update(overrides)
    return env


def post(run, bench, *args, **overrides):
    env = dict(os.environ)
    for name, value in bench_environment(run, overrides).items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([sys.executable, str(POST), bench, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def post_all(calls):
    """Run (run, bench, args, overrides) calls two at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda call: post(call[0], call[1], *call[2], **call[3]), calls))


@pytest.fixture
def post_inline(monkeypatch, capsys):
    """post.py main() in this process, for the figures."""
    def run(folder, bench, *args, **overrides):
        for name, value in bench_environment(folder, overrides).items():
            if value is None:
                monkeypatch.delenv(name, raising=False)
            else:
                monkeypatch.setenv(name, value)
        code = post_script.main([bench, *args])
        out, err = capsys.readouterr()
        return subprocess.CompletedProcess([bench, *args], code, out, err)
    return run


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, text=""):
    context = f"{result.args[1:]}: {result.stderr!r}"
    assert result.returncode != 0, context
    assert result.stdout == "", context
    lines = result.stderr.splitlines()
    assert len(lines) == 1, context
    assert lines[0].startswith("error:"), context
    assert text in lines[0], context


# reader

def test_reader_real_and_complex(tmp_path):
    scale = np.array([1.0, 2.0, 3.0])
    write_wrdata(tmp_path / "r.dat", scale, [scale * 2, -scale])
    read_scale, (first, second) = measure.read_wrdata(tmp_path / "r.dat", 2, False)
    assert np.array_equal(read_scale, scale)
    assert np.array_equal(first, scale * 2) and np.array_equal(second, -scale)

    write_wrdata(tmp_path / "c.dat", scale, [scale + 1j * scale, 1j * scale])
    _, (first, second) = measure.read_wrdata(tmp_path / "c.dat", 2, True)
    assert np.array_equal(first, scale + 1j * scale)
    assert np.array_equal(second, 1j * scale)

    # six columns pass the count as three real vectors, the scale check catches it
    with pytest.raises(MeasureError, match="scale"):
        measure.read_wrdata(tmp_path / "c.dat", 3, False)
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(tmp_path / "r.dat", 1, True)


def test_reader_ngspice_file():
    # RC low-pass of 1 kohm and 1 nF written by ngspice
    freq, (response,) = measure.read_sweep(CASES / "measure_rc_ac.dat", 1, True)
    assert freq[0] == 10.0 and freq.size == 141
    assert measure.bandwidth(freq, response) == pytest.approx(1 / (2 * math.pi * 1e-6), rel=1e-3)
    assert measure.peaking_db(response) == 0.0


@pytest.mark.parametrize("how, message", [
    ("columns", "columns"),
    ("text", "not a number"),
    ("nan", "nan"),
    ("inf", "inf"),
    ("scale", "scale"),
])
def test_reader_garbled(tmp_path, how, message):
    scale = np.linspace(1, 10, 10)
    write_wrdata(tmp_path / "g.dat", scale, [scale * 2, scale * 3])
    garble(tmp_path / "g.dat", how)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(tmp_path / "g.dat", 2, False)


def test_reader_missing_and_short(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.dat", 1, False)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasureError, match="rows"):
        measure.read_wrdata(tmp_path / "empty.dat", 1, False)
    scale = np.arange(5.0) + 1
    write_wrdata(tmp_path / "short.dat", scale, [scale])
    with pytest.raises(MeasureError, match="rows"):
        measure.read_sweep(tmp_path / "short.dat", 1, False)
    with pytest.raises(MeasureError, match="rows"):
        measure.read_value(tmp_path / "short.dat")


# ac

def test_second_order_bandwidth_and_peaking():
    zeta = 0.3
    freq = sweep(per_decade=200)
    response = RNET * second_order(freq, zeta, 50e3)
    w = (2 - 4 * zeta ** 2 + math.sqrt((4 * zeta ** 2 - 2) ** 2 + 4)) / 2
    assert measure.bandwidth(freq, response) == pytest.approx(50e3 * math.sqrt(w), rel=1e-3)
    peak = 1 / (2 * zeta * math.sqrt(1 - zeta ** 2))
    assert measure.peaking_db(response) == pytest.approx(20 * math.log10(peak), abs=0.01)

    # no peaking at all reads as zero, never negative
    assert measure.peaking_db(second_order(freq, 1.0, 50e3)) == 0.0


def test_bandwidth_takes_first_crossing():
    freq = sweep(offset=0)
    profile = log_profile(freq, [(1, 0), (3.1, -6), (3.5, 0), (5, 0), (5.4, -6), (9, -60)])
    half_power_db = 20 * math.log10(math.sqrt(2))
    expected = 10 ** (1 + 2.1 * half_power_db / 6)
    assert measure.bandwidth(freq, 10 ** (profile / 20)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_peaking_takes_highest_peak(first, second):
    freq = sweep(offset=0)
    profile = log_profile(freq, [(1, 0), (3, first), (4, 0), (5, second), (6, 0), (9, -60)])
    assert measure.peaking_db(10 ** (profile / 20)) == pytest.approx(5.0, abs=1e-6)


def test_post_ac(tmp_path):
    make_ac(tmp_path)
    values = figures(post(tmp_path, "ac"))
    assert values["bw_khz"] == pytest.approx(72.685, rel=1e-3)
    assert values["peaking_db"] == pytest.approx(4.846, abs=0.01)
    assert values["zt_dc_mohm"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("supply, vout, vref, message", [
    (-1e-9, 0.300, 0.300, "supply current"),
    (+25e-6, 0.300, 0.300, "supply current"),
    (-90e-6, 0.300, 0.300, "supply current"),
    (-2e-6, 0.300, 0.300, "supply current"),
    (-25e-6, 0.325, 0.300, "vout"),
    (-25e-6, 0.275, 0.300, "vout"),
    (-25e-6, 0.100, 0.100, "vref"),
    (-25e-6, 0.500, 0.500, "vref"),
])
def test_operating_point_bounds(supply, vout, vref, message):
    with pytest.raises(MeasureError, match=message):
        measure.check_operating_point(supply, vout, vref)


# loop

def test_double_injection_recovers_loop_gain():
    freq = loop_freq()
    gain = two_pole(freq, LOOP_GAIN, *LOOP_POLES)
    driver = LOOP_DRIVER / (1 + 1j * freq / 5e6)
    load = LOOP_LOAD / (1 + 1j * freq / 3e5) + 1e3
    expected = gain * load / (driver + load)
    recovered = measure.loop_gain(*probe(gain, driver, load))
    assert np.max(np.abs(recovered / expected - 1)) < 1e-9

    # neither injection alone is the loop gain when the network loads the driver
    va, vb, ip = probe(gain, driver, load)
    assert np.max(np.abs(-va / vb / expected - 1)) > 0.1
    assert np.max(np.abs(ip / (1 - ip) / expected - 1)) > 0.1


def test_two_pole_phase_margin():
    freq = loop_freq()
    divider = LOOP_LOAD / (LOOP_DRIVER + LOOP_LOAD)
    gain = two_pole(freq, LOOP_GAIN, *LOOP_POLES)
    margin, crossover = measure.phase_margin(freq, gain * divider)
    expected_margin, expected_crossover = two_pole_margin(LOOP_GAIN * divider, *LOOP_POLES)
    assert 40 < expected_margin < 70
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)


@pytest.mark.parametrize("first, second", [(120.0, 150.0), (150.0, 120.0)])
def test_phase_margin_takes_worst_crossing(first, second):
    # |T| falls through 1 at 10^3.15, rises at 10^3.9 and falls for good at 10^4.75
    freq = sweep()
    magnitude_db = log_profile(freq, [(1, 40), (2.9, 10), (3.4, -10), (4.4, 10), (5.1, -10),
                                      (9, -80)])
    phase = log_profile(freq, [(1, 0), (2.5, -first), (3.8, -first), (4.2, -second),
                               (9, -second)])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = measure.phase_margin(freq, gain)
    assert margin == pytest.approx(180 - max(first, second), abs=1e-6)
    assert crossover == pytest.approx(10 ** 4.75, rel=1e-6)
    crossings = measure.unity_crossings(freq, gain)
    assert [math.log10(f) for f, _ in crossings] == pytest.approx([3.15, 3.9, 4.75], abs=1e-6)


def test_phase_margin_at_a_rising_crossing():
    # the gain rises back through 1 where the phase is already past -180
    freq = sweep()
    magnitude_db = log_profile(freq, [(1, 40), (3, -10), (4, -5), (5, 5), (6, -40), (9, -80)])
    phase = log_profile(freq, [(1, -90), (3, -120), (4.5, -200), (5.5, -120), (9, -120)])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, _ = measure.phase_margin(freq, gain)
    # rising crossing at 10^4.5, phase -200 there; the grid misses the corner a little
    assert margin == pytest.approx(-20, abs=0.5)


@pytest.mark.parametrize("dip, expected", [(-170.0, 10.0), (-176.0, 4.0), (-190.0, -10.0)])
def test_phase_clearance_below_crossover(dip, expected):
    # the phase dips towards -180 at 10^4 while |T| is still 20 dB, and goes
    # past it at 10^6, where |T| is already below 1, which must not count
    freq = sweep()
    magnitude_db = log_profile(freq, [(1, 80), (4, 20), (5.3, 0), (9, -80)])
    phase = log_profile(freq, [(1, -90), (4, dip), (5, -120), (5.3, -130), (6, -200), (9, -200)])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    # taken on the sweep's points, which miss the corner at 10^4 by a little
    assert measure.phase_clearance(freq, gain) == pytest.approx(expected, abs=0.3)
    assert measure.phase_margin(freq, gain)[0] == pytest.approx(50, abs=0.3)


def test_phase_margin_refuses_a_phase_that_turned_up():
    # a second loop makes the phase rise by a full turn below the crossover
    freq = sweep()
    magnitude_db = log_profile(freq, [(1, 80), (5, 20), (6, -20), (9, -80)])
    phase = log_profile(freq, [(1, -90), (3, -90), (4, 250), (9, 250)])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    with pytest.raises(MeasureError, match="positive feedback"):
        measure.phase_margin(freq, gain)


def test_phase_clearance_fails_without_loop_gain():
    freq = sweep()
    with pytest.raises(MeasureError, match="below 1"):
        measure.phase_clearance(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(MeasureError, match="negative feedback"):
        measure.phase_clearance(freq, -two_pole(freq, 1e4, 100.0, 1e6))


def test_phase_margin_unwraps_past_180():
    freq = sweep()
    gain = 1e4 / (1 + 1j * freq / 1e3) ** 3
    margin, _ = measure.phase_margin(freq, gain)
    crossover = 1e3 * math.sqrt(1e4 ** (2 / 3) - 1)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / 1e3)), abs=0.1)
    assert margin < 0


def test_phase_margin_fails_without_crossing():
    freq = sweep()
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(freq, 1e5 / (1 + 1j * freq / 1e12))
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(MeasureError, match="negative feedback"):
        measure.phase_margin(freq, -two_pole(freq, 1e4, 100.0, 1e6))


def test_phase_margin_of_integrating_loop():
    # dominant pole far below the sweep, second pole at 1 MHz: crossover at 1 MHz
    freq = sweep()
    gain = 1e6 / (1j * freq) / (1 + 1j * freq / 1e6) * math.sqrt(2)
    margin, crossover = measure.phase_margin(freq, gain)
    assert crossover == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(45.0, abs=0.1)
    with pytest.raises(MeasureError, match="negative feedback"):
        measure.phase_margin(freq, -gain)


def test_post_loop(tmp_path, post_inline):
    make_loop(tmp_path)
    values = figures(post_inline(tmp_path, "loop"))
    divider = LOOP_LOAD / (LOOP_DRIVER + LOOP_LOAD)
    margin, crossover = two_pole_margin(LOOP_GAIN * divider, *LOOP_POLES)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.1)
    # the last point above unity sits just below the crossover
    assert values["clear_deg"] == pytest.approx(margin, abs=0.5)
    assert values["clear_deg"] >= values["pm_deg"]
    assert values["fc_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    # the shelf below 1 kHz must not count, the reference is 300 kHz
    reference = 0.3 / (FB_POLE / 1e6)
    expected_pole = FB_POLE / 1e6 * math.sqrt(2 * (1 + reference ** 2) - 1)
    assert values["fbpole_mhz"] == pytest.approx(expected_pole, rel=1e-3)


# noise

def test_band_rms_white_and_flicker():
    freq = sweep(10.0, 1e6, 50)
    white = np.full(freq.size, 50e-15)
    assert measure.band_rms(freq, white, 100, 50e3) == pytest.approx(
        50e-15 * math.sqrt(50e3 - 100), rel=1e-9)
    flicker = np.sqrt(1e-24 / freq)
    assert measure.band_rms(freq, flicker, 100, 50e3) == pytest.approx(
        math.sqrt(1e-24 * math.log(500)), rel=1e-3)
    with pytest.raises(MeasureError, match="cover"):
        measure.band_rms(freq[freq < 40e3], white[freq < 40e3], 100, 50e3)
    with pytest.raises(MeasureError, match="cover"):
        measure.band_rms(freq[freq > 200], white[freq > 200], 100, 50e3)


def test_thermal_floor():
    floor = measure.thermal_current_noise(10e6, 27.0, 100, 50e3)
    assert floor * 1e12 == pytest.approx(9.094757, rel=1e-6)
    assert measure.thermal_current_noise(10e6, 127.0, 100, 50e3) > floor


def test_post_noise(tmp_path, post_inline):
    make_noise(tmp_path)
    values = figures(post_inline(tmp_path, "noise"))
    band = math.sqrt(50e3 - 100) * 1e-3
    total = math.sqrt(sum(value ** 2 for value in NOISE_EXPECTED_FA.values()))
    assert values["in_rms_pa"] == pytest.approx(total * band, rel=1e-5)
    assert values["rf_floor_pa"] == pytest.approx(9.094757, rel=1e-5)
    assert values["ota_pa"] == pytest.approx(math.hypot(30, 13) * band, rel=1e-5)
    for group in ("pair", "vref", "rf", "network", "rest"):
        assert values[f"{group}_pa"] == pytest.approx(NOISE_EXPECTED_FA[group] * band, rel=1e-5)
    assert figures(post_inline(tmp_path, "noise", SIGNOFF_TEMP="-40"))["rf_floor_pa"] < 9.0


def test_post_noise_floor_leaves_out_a_series_resistance(tmp_path, post_inline):
    # 1 MOhm of the network's 10 MOhm in series: the floor is that of 9 MOhm
    make_noise(tmp_path)
    write_wrdata(tmp_path / "series.dat", np.array([1.0]), [np.array([1e6])])
    values = figures(post_inline(tmp_path, "noise", "--series", "series.dat"))
    assert values["rf_floor_pa"] == pytest.approx(9.094757 * math.sqrt(10 / 9), rel=1e-5)
    assert values["floor_ratio"] == pytest.approx(values["in_rms_pa"] / values["rf_floor_pa"], rel=1e-5)


@pytest.mark.parametrize("content", [None, "1 2e7\n", "1 -5\n", "1 abc\n"])
def test_post_noise_series_must_be_sound(tmp_path, post_inline, content):
    make_noise(tmp_path)
    if content is not None:
        (tmp_path / "series.dat").write_text(content)
    result = post_inline(tmp_path, "noise", "--series", "series.dat")
    assert result.returncode != 0 and "series.dat" in result.stderr or "series resistance" in result.stderr


def test_noise_groups_of_extracted_names():
    # an extracted core has no xota or xfb level, and its devices are renumbered
    pair = post_script.pair_devices((CASES / "noise_cells_extracted.spice").read_text())
    assert pair == {"xdut.xtia.xcore.x2", "xdut.xtia.xcore.x4"}
    group = lambda name: post_script.noise_group(name, pair)
    assert group("onoise.m.xdut.xtia.xcore.x7.msky130_fd_pr__nfet_01v8") == "ota"
    assert group("onoise.m.xdut.xtia.xcore.x2.msky130_fd_pr__pfet_01v8") == "pair"
    assert group("onoise.m.xdut.xtia.xcore.x4.msky130_fd_pr__pfet_01v8") == "pair"
    # the tail source and a dummy share the pair's model and well
    assert group("onoise.m.xdut.xtia.xcore.x3.msky130_fd_pr__pfet_01v8") == "ota"
    assert group("onoise.m.xdut.xtia.xcore.x9.msky130_fd_pr__pfet_01v8") == "ota"
    assert group("onoise_r.xdut.xtia.xcore.x31.x0.rend2") == "network"
    assert group("onoise_r.xdut.xtia.xcore.x40.x0.rhead") == "ota"
    assert group("onoise.m.xdut.xtia.xbias.xmb4.msky130_fd_pr__pfet_01v8") == "vref"
    assert group("onoise_r.xj_rz.rplain") == "network"
    assert group("onoise_r.xj_rf16.rplain") == "rf"
    assert group("onoise_d.xnet.xdnw.dsky130_fd_pr__photodiode") == "rest"


def test_pair_of_the_schematic():
    pair = post_script.pair_devices((CASES / "noise_cells_schematic.spice").read_text())
    assert pair == {"xdut.xtia.xcore.xota.xm1", "xdut.xtia.xcore.xota.xm2"}


@pytest.mark.parametrize("text, message", [
    (".subckt davrin_core vdd vss iin vref\nX1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n", "no input pair"),
    (".subckt davrin_core vdd vss iin vref\nX1 a iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n", "no .ends"),
    ("* nothing here\n", "0 definitions"),
])
def test_pair_fails_without_one(text, message):
    with pytest.raises(MeasureError, match=message):
        post_script.pair_devices(text)


def test_noise_fails_without_a_netlist(tmp_path, post_inline):
    make_noise(tmp_path, cells=None)
    result = post_inline(tmp_path, "noise")
    assert result.returncode != 0 and "cells.spice" in result.stderr


@pytest.mark.parametrize("label, options, text", [
    ("unknown", {"generators": NOISE_GENERATORS | {"onoise_r.xj_rbogus.rplain": ("vref", 2.0)}},
     "belongs to no group"),
    ("skewed", {"skew": 1.01}, "add up"),
    ("missing", {"generators": {name: value for name, value in NOISE_GENERATORS.items()
                                if value[0] != "network"}}, "group network"),
])
def test_post_noise_breakdown_refuses(tmp_path, label, options, text):
    make_noise(tmp_path, **options)
    assert_fails(post(tmp_path, "noise"), text)


@pytest.mark.parametrize("how, text", [
    ("binary", "flags"),
    ("count", "values"),
    ("word", "not a number"),
    ("nan", "not a number"),
    ("order", "out of order"),
    ("novalues", "Values"),
])
def test_read_raw_garbled(tmp_path, how, text):
    freq = sweep(10.0, 1e6, 5)
    write_raw(tmp_path / "n.raw", freq, {"inoise_spectrum": freq * 0 + 1e-14, "onoise_spectrum": freq * 0 + 1e-7})
    raw = (tmp_path / "n.raw").read_text()
    if how == "binary":
        raw = raw.replace("Flags: real", "Flags: complex")
    elif how == "count":
        raw = raw.replace("No. Points: 26", "No. Points: 27")
    elif how == "word":
        raw = raw.replace("\t1.000000000000000e-07", "\t1.0e-07V", 1)
    elif how == "nan":
        raw = raw.replace("\t1.000000000000000e-07", "\tnan", 1)
    elif how == "order":
        raw = raw.replace("\n 1\t", "\n 7\t", 1)
    elif how == "novalues":
        raw = raw.replace("Values:", "Data:")
    assert raw != (tmp_path / "n.raw").read_text()
    (tmp_path / "n.raw").write_text(raw)
    with pytest.raises(MeasureError, match=text):
        measure.read_raw(tmp_path / "n.raw")


def test_read_raw_ngspice_names(tmp_path):
    freq = sweep(10.0, 1e6, 5)
    write_raw(tmp_path / "n.raw", freq, {"a": freq * 2, "b.c": -freq})
    names, values = measure.read_raw(tmp_path / "n.raw")
    assert names == ["frequency", "a", "b.c"]
    assert np.allclose(values[:, 0], freq) and np.allclose(values[:, 1], 2 * freq)
    assert np.allclose(values[:, 2], -freq)
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_raw(tmp_path / "absent.raw")


def test_device_totals_leave_parts_out():
    names = ["frequency", "onoise_spectrum", "onoise_r.xj_rf1.rplain", "onoise_r.xj_rf1.rplain_thermal",
             "onoise_r.xj_rf10.rplain", "onoise.m.x1.msky130_fd_pr__nfet_01v8",
             "onoise.m.x1.msky130_fd_pr__nfet_01v8.id", "onoise_rsup", "onoise_rsup_1overf"]
    assert measure.device_totals(names, "onoise") == [
        "onoise_spectrum", "onoise_r.xj_rf1.rplain", "onoise_r.xj_rf10.rplain",
        "onoise.m.x1.msky130_fd_pr__nfet_01v8", "onoise_rsup"]


# square

def test_square_transimpedance():
    time, vout = square_wave()
    assert measure.square_transimpedance(time, vout, 200e-6, 20e-9, 400e-6) == pytest.approx(
        RNET, rel=1e-4)
    time, vout = square_wave(swapped=True)
    assert measure.square_transimpedance(time, vout, 200e-6, 20e-9, 400e-6) == pytest.approx(
        -RNET, rel=1e-4)
    with pytest.raises(MeasureError, match="whole period"):
        measure.square_transimpedance(time[time < 550e-6], vout[time < 550e-6],
                                      200e-6, 20e-9, 400e-6)


def test_post_square(tmp_path, post_inline):
    make_square(tmp_path, zt=9.9e6)
    values = figures(post_inline(tmp_path, "square", *SQUARE_ARGS))
    assert values["zt_mohm"] == pytest.approx(9.9, rel=1e-4)
    assert values["zt_error_pct"] == pytest.approx(abs(9.9 / 10.1 - 1) * 100, rel=1e-3)

    make_square(tmp_path, swapped=True)
    values = figures(post_inline(tmp_path, "square", *SQUARE_ARGS))
    assert values["zt_mohm"] == pytest.approx(-10.0, rel=1e-4)
    assert values["zt_error_pct"] == pytest.approx((10 / 10.1 + 1) * 100, rel=1e-3)


# startup

def test_ready_time():
    time, vout = startup_wave()
    expected = STARTUP_TAU * math.log(0.3 / 5e-3)
    assert measure.ready_time(time, vout, 1.0e-3, 5e-3) == pytest.approx(expected, abs=0.05e-6)


@pytest.mark.parametrize("glitches", [
    [(300e-6, 20e-3), (600e-6, 8e-3)],
    [(300e-6, 8e-3), (600e-6, 20e-3)],
    [(300e-6, 20e-3), (600e-6, -8e-3)],
])
def test_ready_time_takes_last_exit(glitches):
    time, vout = startup_wave(glitches=glitches)
    height = abs(glitches[-1][1])
    expected = 600e-6 + 2e-6 * (1 - 5e-3 / height)
    assert measure.ready_time(time, vout, 1.0e-3, 5e-3) == pytest.approx(expected, abs=0.05e-6)


def test_post_startup(tmp_path, post_inline):
    make_startup(tmp_path)
    values = figures(post_inline(tmp_path, "startup", *STARTUP_ARGS))
    assert values["ready_us"] == pytest.approx(20 * math.log(60), abs=0.05)


@pytest.mark.parametrize("options", [{"final_vout": 0.1}, {"supply": -1e-9}])
def test_post_startup_fails_on_dead_final_state(tmp_path, options):
    make_startup(tmp_path, **options)
    assert_no_figure(post(tmp_path, "startup", *STARTUP_ARGS), "operating point")


def test_ready_time_from_origin():
    time, vout = startup_wave(stop=2.5e-3, dip=(980e-6, 1.0e-3), glitches=[(500e-6, 20e-3)])
    expected = STARTUP_TAU * math.log(0.3 / 5e-3)
    assert measure.ready_time(time, vout, 2.0e-3, 5e-3, origin=1.0e-3) == pytest.approx(
        expected, abs=0.05e-6)
    assert measure.ready_time(time, vout, 2.0e-3, 5e-3) == pytest.approx(
        1.0e-3 + expected, abs=0.05e-6)


def test_ready_time_ignores_what_comes_before_the_origin():
    time, vout = startup_wave(glitches=[(300e-6, 20e-3)])
    assert measure.ready_time(time, vout, 1.0e-3, 5e-3, origin=400e-6) == 0.0
    expected = 300e-6 + 2e-6 * (1 - 5e-3 / 20e-3) - 200e-6
    assert measure.ready_time(time, vout, 1.0e-3, 5e-3, origin=200e-6) == pytest.approx(
        expected, abs=0.05e-6)


@pytest.mark.parametrize("origin", [1.0e-3, 1.2e-3, -10e-6])
def test_ready_time_rejects_origin_outside_the_run(origin):
    time, vout = startup_wave()
    with pytest.raises(MeasureError, match="origin"):
        measure.ready_time(time, vout, 1.0e-3, 5e-3, origin=origin)


@pytest.mark.parametrize("drift", [4e-3, -4e-3])
def test_ready_time_refuses_final_value_still_moving(drift):
    time, vout = startup_wave(drift=drift)
    with pytest.raises(MeasureError, match="still moves"):
        measure.ready_time(time, vout, 1.0e-3, 5e-3)
    # a tenth of that drift counts as settled, and moves the answer a little
    time, vout = startup_wave(drift=drift / 10)
    assert measure.ready_time(time, vout, 1.0e-3, 5e-3) == pytest.approx(
        STARTUP_TAU * math.log(0.3 / 5e-3), rel=0.03)


def test_post_startup_after_dip(tmp_path, post_inline):
    make_startup(tmp_path, stop=2.5e-3, dip=(980e-6, 1.0e-3))
    values = figures(post_inline(tmp_path, "startup", *DIP_ARGS))
    assert values["ready_us"] == pytest.approx(20 * math.log(60), abs=0.05)
    args = ["--origin", "0"] + DIP_ARGS[2:]
    assert figures(post_inline(tmp_path, "startup", *args))["ready_us"] == pytest.approx(
        1000 + 20 * math.log(60), abs=0.05)


@pytest.mark.parametrize("options", [{"final_vout": 0.1}, {"supply": -1e-9}])
def test_post_startup_after_dip_fails_on_dead_final_state(tmp_path, options):
    make_startup(tmp_path, stop=2.5e-3, dip=(980e-6, 1.0e-3), **options)
    assert_no_figure(post(tmp_path, "startup", *DIP_ARGS), "operating point")


@pytest.mark.parametrize("how", ["missing", "text", "columns", "nan"])
def test_post_startup_after_dip_fails_on_broken_file(tmp_path, how):
    make_startup(tmp_path, stop=2.5e-3, dip=(980e-6, 1.0e-3))
    if how == "missing":
        (tmp_path / "startup.dat").unlink()
    else:
        garble(tmp_path / "startup.dat", how)
    assert_fails(post(tmp_path, "startup", *DIP_ARGS), "startup.dat")


def test_ready_time_fails_when_flat_or_unsettled():
    time = np.linspace(0, 1.5e-3, 1501)
    with pytest.raises(MeasureError, match="never outside"):
        measure.ready_time(time, np.zeros(time.size), 1.0e-3, 5e-3)
    with pytest.raises(MeasureError, match="end of the run"):
        measure.ready_time(time, np.sin(time * 2e5), 1.0e-3, 5e-3)


# overload

def test_overload_recovery():
    time, vout = overload_wave()
    recovery, polarity_ok = measure.overload_recovery(time, vout, 100e-6, 300e-6, 5e-3)
    assert recovery == pytest.approx(OVERLOAD_TAU * math.log(1.2 / 5e-3), abs=0.05e-6)
    assert polarity_ok

    time, vout = overload_wave(sign=-1.0)
    recovery, polarity_ok = measure.overload_recovery(time, vout, 100e-6, 300e-6, 5e-3)
    assert recovery == pytest.approx(OVERLOAD_TAU * math.log(1.2 / 5e-3), abs=0.05e-6)
    assert not polarity_ok


@pytest.mark.parametrize("bump", [20e-3, -20e-3])
def test_overload_recovery_takes_last_exit(bump):
    time, vout = overload_wave(bump=bump)
    recovery, _ = measure.overload_recovery(time, vout, 100e-6, 300e-6, 5e-3)
    assert recovery == pytest.approx(150e-6 + 5e-6 * 0.75, abs=0.05e-6)


# Past the dark level from 340 us: the exponential return is 0.11 mV above it there.
RING = [(380e-6, -0.040), (395e-6, 0.012), (410e-6, -0.003)]


def test_overload_ring():
    time, vout = overload_wave()
    assert measure.overload_ring(time, vout, 100e-6, 300e-6, 5e-3) == (0.0, 0)

    time, vout = overload_wave(ring=RING)
    excursion, count = measure.overload_ring(time, vout, 100e-6, 300e-6, 5e-3)
    assert excursion == pytest.approx(0.040, abs=0.5e-3)
    assert count == 2
    # a band tighter than the last dip counts it too
    assert measure.overload_ring(time, vout, 100e-6, 300e-6, 2e-3)[1] == 3


@pytest.mark.parametrize("first, second", [(-0.040, -0.015), (-0.015, -0.040)])
def test_overload_ring_takes_largest_dip(first, second):
    time, vout = overload_wave(ring=[(380e-6, first), (420e-6, second)])
    excursion, count = measure.overload_ring(time, vout, 100e-6, 300e-6, 5e-3)
    assert excursion == pytest.approx(0.040, abs=0.5e-3)
    # two dips on the same side are one excursion
    assert count == 1


def test_overload_ring_follows_the_overload_side():
    # an overload that drives vout low has its far side above the dark level
    time, vout = overload_wave(sign=-1.0, ring=[(380e-6, 0.030), (395e-6, -0.010)])
    excursion, count = measure.overload_ring(time, vout, 100e-6, 300e-6, 5e-3)
    assert excursion == pytest.approx(0.030, abs=0.5e-3)
    assert count == 2

    # the same shape after a high overload is a rebound on its own side
    time, vout = overload_wave(ring=[(380e-6, 0.030), (395e-6, -0.010)])
    excursion, count = measure.overload_ring(time, vout, 100e-6, 300e-6, 5e-3)
    assert excursion == pytest.approx(0.010, abs=0.5e-3)
    assert count == 1


def test_overload_ring_counts_a_long_ring():
    time, vout = overload_wave()
    start = 400e-6
    ring = 0.2 * np.exp(-(time - start) / 40e-6) * np.sin(2 * math.pi * (time - start) / 20e-6)
    vout = vout - np.where(time > start, ring, 0.0)
    excursion, count = measure.overload_ring(time, vout, 100e-6, 300e-6, 5e-3)
    # peaks every 10 us from 4.75 us on, 0.177 V at first and falling by exp(-1/4)
    # each: the 15th is the last above 5 mV
    assert count == 15
    assert excursion == pytest.approx(0.2 * math.exp(-4.75 / 40) * math.sin(math.atan(4 * math.pi)),
                                      rel=0.01)


def test_overload_ring_fails_without_an_overload():
    time = np.arange(0, 600e-6, 0.2e-6)
    with pytest.raises(MeasureError, match="dark level"):
        measure.overload_ring(time, np.full(time.size, 0.3), 100e-6, 300e-6, 5e-3)
    with pytest.raises(MeasureError, match="too short"):
        measure.overload_ring(time, np.full(time.size, 0.3), 100e-6, 110e-6, 5e-3)


def test_post_overload(tmp_path, post_inline):
    make_overload(tmp_path)
    values = figures(post_inline(tmp_path, "overload", *OVERLOAD_ARGS))
    assert values["recovery_us"] == pytest.approx(10 * math.log(240), abs=0.05)
    assert values["polarity_ok"] == 1
    assert values["ring_mv"] == 0 and values["ring_count"] == 0
    assert values["iin_drop_mv"] == pytest.approx(200, rel=1e-6)

    make_overload(tmp_path, ring=RING, drop=0.15)
    values = figures(post_inline(tmp_path, "overload", *OVERLOAD_ARGS))
    assert values["ring_mv"] == pytest.approx(40, abs=0.5)
    assert values["ring_count"] == 2
    assert values["iin_drop_mv"] == pytest.approx(150, rel=1e-6)

    make_overload(tmp_path, sign=-1.0)
    assert figures(post_inline(tmp_path, "overload", *OVERLOAD_ARGS))["polarity_ok"] == 0


# linearity

BEND = 5.9e11


def test_linearity_of_a_straight_line():
    light, vout = linearity_curve()
    error, full_scale, local = measure.linearity(light, vout, 30e-9, 5e-9, 1.45)
    assert abs(error) < 1e-9
    assert full_scale == pytest.approx(115e-9, rel=1e-9)
    assert local == pytest.approx(LINEAR_ZT, rel=1e-9)


@pytest.mark.parametrize("curvature", [BEND, -BEND])
def test_linearity_of_a_bent_line(curvature):
    light, vout = linearity_curve(curvature)
    error, full_scale, local = measure.linearity(light, vout, 30e-9, 5e-9, 1.45)
    expected_error, expected_full_scale, expected_local = expected_linearity(curvature)
    # about 0.5 %, rising for an expanding line and falling for a compressing one
    assert 4e-3 < abs(expected_error) < 6e-3
    assert math.copysign(1, error) == math.copysign(1, curvature)
    assert error == pytest.approx(expected_error, rel=1e-3)
    assert full_scale == pytest.approx(expected_full_scale, rel=1e-5)
    assert local == pytest.approx(expected_local, rel=1e-9)


def test_linearity_fails():
    light, vout = linearity_curve()
    with pytest.raises(MeasureError, match="never reaches"):
        measure.linearity(light, vout * 0.5, 30e-9, 5e-9, 1.45)
    with pytest.raises(MeasureError, match="below"):
        measure.linearity(light, vout, 30e-9, 5e-9, 0.55)
    with pytest.raises(MeasureError, match="not rising"):
        bent = vout.copy()
        bent[[10, 11]] = bent[[11, 10]]
        measure.linearity(light, bent, 30e-9, 5e-9, 1.45)
    with pytest.raises(MeasureError, match="not increasing"):
        measure.linearity(light[::-1], vout[::-1], 30e-9, 5e-9, 1.45)
    with pytest.raises(MeasureError, match="miss"):
        measure.linearity(light[8:], vout[8:], 30e-9, 5e-9, 1.45)


@pytest.mark.parametrize("curvature", [BEND, -BEND])
def test_post_linearity(tmp_path, post_inline, curvature):
    make_linearity(tmp_path, curvature)
    values = figures(post_inline(tmp_path, "linearity", *LINEARITY_ARGS))
    error, full_scale, local = expected_linearity(curvature)
    assert values["error_pct"] == pytest.approx(abs(error) * 100, rel=1e-3)
    assert values["full_scale_na"] == pytest.approx(full_scale * 1e9, rel=1e-5)
    assert values["zt_local_mohm"] == pytest.approx(local / 1e6, rel=1e-6)


@pytest.mark.parametrize("options, text", [
    ({"iin_error": (10, 8e-3)}, "iin - vref"),
    ({"iin_error": (20, -8e-3)}, "iin - vref"),
    ({"vout_at": (21, 1.95)}, "rails"),
    ({"supply": -1e-9}, "operating point"),
])
def test_post_linearity_refuses_a_false_point(tmp_path, options, text):
    make_linearity(tmp_path, **options)
    assert_no_figure(post(tmp_path, "linearity", *LINEARITY_ARGS), text)


def test_post_linearity_takes_a_ramp(tmp_path, post_inline):
    # a transient's samples: uneven, with levels that wrdata repeats
    curvature = -2e12
    light = np.sort(np.concatenate((np.linspace(0, 160e-9, 700) ** 1.1 / 160e-9 ** 0.1, [50e-9, 50e-9])))
    vout = np.minimum(0.3 + LINEAR_ZT * light + curvature * light ** 2, 1.7)
    iin = np.where(vout >= 1.7, 0.25, 0.3 + 20e-6)
    flat = np.full(light.size, 0.3)
    write_wrdata(tmp_path / "linearity.dat", np.arange(light.size) * 1e-6,
                 [light, vout, iin, flat, np.full(light.size, -25e-6)])
    error, full_scale, _ = expected_linearity(curvature)
    values = figures(post_inline(tmp_path, "linearity", *LINEARITY_ARGS))
    assert values["error_pct"] == pytest.approx(abs(error) * 100, rel=2e-3)
    assert values["full_scale_na"] == pytest.approx(full_scale * 1e9, rel=1e-4)

    light[300] = light[299] - 1e-12
    write_wrdata(tmp_path / "linearity.dat", np.arange(light.size) * 1e-6,
                 [light, vout, iin, flat, np.full(light.size, -25e-6)])
    assert_fails(post(tmp_path, "linearity", *LINEARITY_ARGS), "not rising")


def test_post_linearity_ignores_points_past_full_scale(tmp_path, post_inline):
    make_linearity(tmp_path, iin_error=(30, 50e-3))
    assert figures(post_inline(tmp_path, "linearity", *LINEARITY_ARGS))["error_pct"] < 1e-6


# offset and power

@pytest.mark.parametrize("offset", [1.5e-3, -0.7e-3])
def test_post_offset(tmp_path, post_inline, offset):
    make_offset(tmp_path, offset)
    values = figures(post_inline(tmp_path, "offset"))
    assert values["vos_mv"] == pytest.approx(offset * 1e3, rel=1e-6)


def test_post_power(tmp_path, post_inline):
    make_power(tmp_path)
    assert figures(post_inline(tmp_path, "power"))["power_uw"] == pytest.approx(36.0, rel=1e-6)
    assert figures(post_inline(tmp_path, "power", "--vdd", "1.62"))["power_uw"] == pytest.approx(
        32.4, rel=1e-6)


# broken inputs

def test_post_missing_file(tmp_path):
    calls, names = [], []
    for bench, (make, args, files) in BENCHES.items():
        for name in files:
            run = tmp_path / f"{bench}_{name}"
            run.mkdir()
            make(run)
            (run / name).unlink()
            calls.append((run, bench, args, {}))
            names.append(name)
    for result, name in zip(post_all(calls), names):
        assert_fails(result, name)


GARBLED = [
    ("ac", "ac.dat", "columns"),
    ("loop", "loop1.dat", "text"),
    ("loop", "loop1.dat", "scale"),
    ("noise", "op.dat", "text"),
    ("square", "square.dat", "columns"),
    ("startup", "startup.dat", "text"),
    ("overload", "overload.dat", "nan"),
    ("overload", "overload.dat", "columns"),
    ("offset", "offset.dat", "rows"),
    ("power", "power.dat", "rows"),
    ("ac", "op.dat", "nan"),
    ("linearity", "linearity.dat", "columns"),
    ("linearity", "linearity.dat", "text"),
    ("psrr", "psrr.dat", "columns"),
    ("psrr", "psrr.dat", "nan"),
]


def test_post_garbled_file(tmp_path):
    calls = []
    for bench, name, how in GARBLED:
        make, args, _ = BENCHES[bench]
        run = tmp_path / f"{name}_{how}"
        run.mkdir()
        make(run)
        garble(run / name, how)
        calls.append((run, bench, args, {}))
    for result, (_, name, _) in zip(post_all(calls), GARBLED):
        assert_fails(result, name)


def assert_no_figure(result, text):
    context = f"{result.args[1:]}: {result.stdout!r} {result.stderr!r}"
    assert result.returncode == 0, context
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("not measured:"), context
    assert " = " not in lines[0] and text in lines[0], context


@pytest.mark.parametrize("make, bench, args", [(make_offset, "offset", []), (make_power, "power", [])])
@pytest.mark.parametrize("options", [{"supply": -2e-12}, {"supply": 20e-6}, {"vout": 0.0}, {"vout": 1.79}])
def test_post_settled_state_refuses_a_dead_circuit(tmp_path, make, bench, args, options):
    make(tmp_path, **options)
    assert_no_figure(post(tmp_path, bench, *args), "operating point")


@pytest.mark.parametrize("bench", ["ac", "loop", "noise", "psrr"])
@pytest.mark.parametrize("supply, vout, vref", [
    (-2e-12, 0.0, 0.0),
    (-25e-6, 0.35, 0.30),
    (-25e-6, 0.25, 0.30),
    (-25e-6, 1.79, 1.80),
])
def test_post_dead_operating_point(tmp_path, bench, supply, vout, vref):
    make, args, _ = BENCHES[bench]
    make(tmp_path)
    write_op(tmp_path, supply=supply, vout=vout, vref=vref)
    assert_no_figure(post(tmp_path, bench, *args), "operating point")


def test_post_rejects(tmp_path):
    calls, texts = [], []

    def case(label, bench, args=(), text="", **overrides):
        run = tmp_path / label
        run.mkdir()
        calls.append((run, bench, args, overrides))
        texts.append(text)
        return run

    make_loop(case("no_crossing", "loop", text="never falls"), dc_gain=0.5)
    run = case("grid", "loop", text="grid")
    make_loop(run)
    freq = loop_freq()[:-1]
    write_wrdata(run / "loop2.dat", freq, [np.full(freq.size, 0.5 + 0j)])

    make_noise(case("band", "noise", text="cover"), high=40e3)
    make_noise(case("temp", "noise", text="SIGNOFF_TEMP", SIGNOFF_TEMP=None))
    make_noise(case("temp_text", "noise", text="SIGNOFF_TEMP", SIGNOFF_TEMP="27C"))
    make_square(case("network_sign", "square", SQUARE_ARGS, "not positive"), resistance=-10e6)
    make_square(case("network_window", "square", SQUARE_ARGS[:6] + ["--network", "600e-6", "700e-6",
                                                                    "1100e-6", "1300e-6", "--network-step", "0.2"],
                     "outside the run"))

    make_square(case("no_period", "square", ["--period", "200e-6", "--step", "20e-9",
                                             "--start", "1.2e-3"] + SQUARE_ARGS[6:], "whole period"))
    make_startup(case("startup_short", "startup", STARTUP_ARGS, "need 200 us"), stop=1.15e-3)
    make_startup(case("startup_late_origin", "startup", ["--origin", "1.1e-3"] + STARTUP_ARGS[2:],
                      "origin"))
    case("startup_no_origin", "startup", STARTUP_ARGS[2:], "required")
    make_overload(case("overload_short", "overload", OVERLOAD_ARGS, "too short"), stop=360e-6)
    make_power(case("vdd", "power", text="SIGNOFF_VDD", SIGNOFF_VDD=None))

    make_offset(case("no_dir", "offset", text="SIGNOFF_DIR", SIGNOFF_DIR=None))
    calls.append((tmp_path / "absent", "offset", (), {}))
    texts.append("SIGNOFF_DIR")
    case("usage", "square", ["--period", "200e-6"], "required")
    case("bench", "bogus", text="invalid choice")

    for result, text in zip(post_all(calls), texts):
        assert_fails(result, text)


# ota

@pytest.mark.parametrize("gm, capacitance", [(80e-6, 1.1e-12), (40e-6, 2.2e-12), (160e-6, 1.1e-12)])
def test_ota_transconductance_and_ft(gm, capacitance):
    freq, held, free = ota_response(gm, capacitance)
    assert measure.transconductance(freq, held, 10e3) == pytest.approx(gm, rel=1e-6)
    expected = gm / (2 * math.pi * capacitance)
    # the 200 MHz pole lowers the crossing by a little
    assert measure.unity_crossing(freq, free) == pytest.approx(expected, rel=0.01)


def test_post_ota(tmp_path, post_inline):
    make_ota(tmp_path)
    values = figures(post_inline(tmp_path, "ota"))
    assert values["gm1_us"] == pytest.approx(80.0, rel=1e-6)
    assert values["ft_mhz"] == pytest.approx(80e-6 / (2 * math.pi * 1.1e-12) / 1e6, rel=0.01)


def test_ota_fails_outside_the_sweep():
    freq, held, free = ota_response()
    with pytest.raises(MeasureError, match="does not reach"):
        measure.transconductance(freq[150:], held[150:], 10e3)
    with pytest.raises(MeasureError, match="never falls"):
        measure.unity_crossing(freq, free * 1e6)


# supply rejection

@pytest.mark.parametrize("flat, corner", [(0.01, 1e3), (0.001, 20e3)])
def test_post_psrr(tmp_path, post_inline, flat, corner):
    make_psrr(tmp_path, flat, corner)
    values = figures(post_inline(tmp_path, "psrr"))
    for label, at in (("1khz", 1e3), ("10khz", 10e3)):
        gain = flat * math.hypot(1, at / corner)
        assert values[f"psrr_{label}_db"] == pytest.approx(-20 * math.log10(gain), abs=0.01)
        current = 10e-3 * gain / abs(supply_zt(at))
        assert values[f"ripple_{label}_pa"] == pytest.approx(current * 1e12, rel=1e-3)
    # rising to the band's top, where the last grid point sits just under 1 MHz
    top = 1e6 * 10 ** -0.007
    assert values["psrr_min_khz"] == pytest.approx(top / 1e3, rel=1e-3)
    assert values["psrr_min_db"] == pytest.approx(-20 * math.log10(flat * math.hypot(1, top / corner)), abs=0.01)


def resonance(freq, peak_hz, depth=0.5, q=4.0):
    # a supply path that peaks at peak_hz over a floor of 0.01
    s = 1j * freq / peak_hz
    return 0.01 + depth * (s / q) / (1 + s / q + s * s)


@pytest.mark.parametrize("peak_hz", [3e3, 300e3])
def test_psrr_least_finds_the_peak(tmp_path, post_inline, peak_hz):
    make_psrr(tmp_path, gain=lambda freq: resonance(freq, peak_hz))
    values = figures(post_inline(tmp_path, "psrr"))
    assert values["psrr_min_khz"] == pytest.approx(peak_hz / 1e3, rel=0.03)
    peak = abs(resonance(np.array([peak_hz]), peak_hz)[0])
    assert values["psrr_min_db"] == pytest.approx(-20 * math.log10(peak), abs=0.05)
    current = 10e-3 * peak / abs(supply_zt(peak_hz))
    assert values["ripple_min_pa"] == pytest.approx(current * 1e12, rel=0.03)


def test_psrr_least_below_the_band_is_not_counted(tmp_path, post_inline):
    # falling from a large gain at 10 Hz: the least inside the band is at 100 Hz
    make_psrr(tmp_path, gain=lambda freq: 0.01 * (1 + 1e3 / (1j * freq)))
    values = figures(post_inline(tmp_path, "psrr"))
    assert 0.1 <= values["psrr_min_khz"] <= 0.1025
    assert values["psrr_min_db"] == pytest.approx(-20 * math.log10(0.01 * math.hypot(1, 1e3 / 100)), abs=0.1)


def test_psrr_fails_outside_the_sweep(tmp_path, post_inline):
    make_psrr(tmp_path)
    for low, high in ((1e3, 1e7), (10.0, 5e5)):
        freq = sweep(low=low, high=high)
        write_wrdata(tmp_path / "psrr.dat", freq, [supply_gain(freq), supply_zt(freq)])
        result = post_inline(tmp_path, "psrr")
        assert result.returncode != 0 and "does not reach" in result.stderr
