"""Bench pieces that need ngspice: the loop probe, the added Johnson noise, the noise bench's resistor list."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

BOLTZMANN = 1.380649e-23


def ngspice(deck, folder):
    """Run a deck in its own folder with one thread; a failed run fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?m)^Error", log), log[-2000:]
    return log


# loop probe

def test_double_injection_on_known_loop(tmp_path):
    ngspice(CASES / "loop_known.sp", tmp_path)
    freq, (va, vb, _) = measure.read_sweep(tmp_path / "loop1.dat", 3, True)
    _, (ip,) = measure.read_sweep(tmp_path / "loop2.dat", 1, True)
    gain = measure.loop_gain(va, vb, ip)

    s = 2j * np.pi * freq
    expected = 1000 * 0.5 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    assert np.allclose(gain, expected, rtol=1e-4)

    margin, crossover = measure.phase_margin(freq, gain)
    # |T| = 1 where (1 + y)(1 + y / 1e6) = 500^2, with y = (f / 1 kHz)^2
    y = (-(1 + 1e-6) + math.sqrt((1 + 1e-6) ** 2 + 4e-6 * (500 ** 2 - 1))) / 2e-6
    x = math.sqrt(y)
    analytic = 180 - math.degrees(math.atan(x) + math.atan(x / 1000))
    assert crossover == pytest.approx(x * 1e3, rel=2e-3)
    assert margin == pytest.approx(analytic, abs=0.2)


# added Johnson noise

@pytest.mark.parametrize("section", ["tt", "hh", "ll"])
def test_johnson_source_gives_thermal_noise(tmp_path, section):
    deck = (CASES / "johnson_lone.sp").read_text().replace("SECTION", section)
    deck = deck.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = deck.replace("../../benches/johnson.spice", str(ROOT / "benches" / "johnson.spice"))
    (tmp_path / "deck.sp").write_text(deck)
    ngspice(tmp_path / "deck.sp", tmp_path)

    resistance = measure.read_value(tmp_path / "rdc.dat")
    _, (density,) = measure.read_sweep(tmp_path / "noise.dat", 1, False)
    expected = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * resistance)
    # the resistor's own pole is far above 100 kHz, so the density is flat
    assert resistance == pytest.approx(622e3 * {"tt": 1, "hh": 1.15, "ll": 0.85}[section], rel=0.03)
    assert np.allclose(density, expected, rtol=0.01)


def test_kit_resistor_is_silent_without_the_source(tmp_path):
    deck = (CASES / "johnson_lone.sp").read_text().replace("SECTION", "tt")
    deck = deck.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = deck.replace(".include ../../benches/johnson.spice\n", "").replace("xj p 0 johnson l=197.4\n", "")
    (tmp_path / "deck.sp").write_text(deck)
    ngspice(tmp_path / "deck.sp", tmp_path)
    resistance = measure.read_value(tmp_path / "rdc.dat")
    _, (density,) = measure.read_sweep(tmp_path / "noise.dat", 1, False)
    assert np.all(density < 0.1 * math.sqrt(4 * BOLTZMANN * 300.15 * resistance))


# the noise bench's list

def resistor_lengths(text):
    return Counter(float(length) for length in
                   re.findall(r"(?im)^x\S+ .*sky130_fd_pr__res_xhigh_po_0p69\s.*?\bl=([\d.]+)", text))


def test_noise_bench_adds_every_resistor():
    netlists = sorted((ROOT / "build" / "xschem").glob("davrin_*.spice"))
    assert netlists, "run make netlists first"
    # davrin_core carries the feedback network, so davrin_fbnet is counted once
    text = "\n".join(path.read_text() for path in netlists)
    found = resistor_lengths(text)
    bench = Counter(float(length) for length in
                    re.findall(r"(?im)^xj_\S+ .* johnson l=([\d.]+)\s*$", (ROOT / "benches" / "noise.sp").read_text()))
    assert sum(found.values()) == 24
    assert bench == found
