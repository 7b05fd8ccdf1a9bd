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
    assert np.allclose(density, expected, rtol=0.01, atol=0)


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

KIT_RESISTOR = "sky130_fd_pr__res_xhigh_po_0p69"


def subcircuits(text):
    """Ports and device lines of every subcircuit in netlist text, xschem's commented leaf headers included."""
    found = {}
    current = None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        head = words[0].lower().lstrip("*")
        if head == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            found[current][1].append(words)
    return found


def resistor_pairs(definitions, cell, nets, prefix):
    """(pair of top-level nodes, length) of every res_xhigh_po below cell, its ports wired to nets."""
    ports, devices = definitions[cell]
    local = dict(zip(ports, nets))

    def node(name):
        return local.get(name, f"{prefix}{name}")
    found = []
    for words in devices:
        parameters = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        if model == KIT_RESISTOR:
            found.append((frozenset((node(plain[1]), node(plain[2]))), float(parameters["l"])))
        elif model in definitions:
            name = plain[0].lower()
            found += resistor_pairs(definitions, model, [node(net) for net in plain[1:-1]], f"{prefix}{name}.")
    return found


def johnson_pairs(text):
    found = []
    for match in re.finditer(r"(?im)^xj_\S+ (\S+) (\S+) johnson l=([\d.]+)\s*$", text):
        found.append((frozenset(match[i].lower() for i in (1, 2)), float(match[3])))
    return found


def design_pairs():
    netlists = sorted((ROOT / "build" / "xschem").glob("davrin_*.spice"))
    if not netlists:
        pytest.fail("run make netlists first")
    text = "\n".join(path.read_text() for path in netlists + [ROOT / "spice" / "davrin_tia.spice"])
    definitions = subcircuits(text)
    # the noise bench's instance: xdut vdd 0 iin vout davrin_tia
    pairs = resistor_pairs(definitions, "davrin_tia", ["vdd", "0", "iin", "vout"], "xdut.")
    return Counter((frozenset("0" if node == "xdut.xtia.vss" else node for node in pair), length)
                   for pair, length in pairs)


def test_noise_bench_adds_every_resistor_on_its_nodes():
    found = design_pairs()
    bench = Counter(johnson_pairs((ROOT / "benches" / "noise.sp").read_text()))
    assert sum(found.values()) == 26
    assert bench == found


def test_node_pairs_catch_a_source_on_the_wrong_nodes():
    # Rf's third and fourth segments have the same length; a source put across
    # the wrong one keeps every length and must still be found.
    text = (ROOT / "benches" / "noise.sp").read_text()
    wrong = text.replace("xj_rf3 xdut.xtia.xcore.r2 xdut.xtia.xcore.r3",
                         "xj_rf3 xdut.xtia.xcore.r3 xdut.xtia.xcore.r4")
    assert wrong != text
    assert Counter(johnson_pairs(wrong)) != design_pairs()
    assert Counter(length for _, length in johnson_pairs(wrong)) == Counter(
        length for _, length in design_pairs().elements())
