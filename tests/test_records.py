"""The long records' noise generator and band measurement, and the records' refusals."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import records  # noqa: E402

RATE = 400e3
FREQ = np.logspace(0, 6, 241)


def test_flat_density_gives_its_band_rms():
    current = records.shaped_noise(FREQ, np.full(FREQ.shape, 10e-15), RATE, 1.0, 1)
    # The samples carry the density divided by sinc^2, which the source's
    # linear interpolation takes back out.
    band = np.linspace(100, 50e3, 10001)
    expected = 10e-15 * math.sqrt(np.mean(np.sinc(band / RATE) ** -4) * (50e3 - 100))
    found = records.band_rms_of_record(current, RATE, 100, 50e3)
    assert found == pytest.approx(expected, rel=0.01)
    assert abs(found / (10e-15 * math.sqrt(50e3 - 100)) - 1) > 0.01


def test_flicker_density_gives_its_band_rms():
    density = 1e-12 / np.sqrt(FREQ)
    current = records.shaped_noise(FREQ, density, RATE, 2.0, 2)
    expected = 1e-12 * math.sqrt(math.log(50e3 / 100))
    assert records.band_rms_of_record(current, RATE, 100, 50e3) == pytest.approx(expected, rel=0.02)


def test_band_rms_of_a_sine_and_outside_the_band():
    times = np.arange(int(RATE)) / RATE
    sine = 2e-3 * np.sin(2 * np.pi * 1e3 * times)
    assert records.band_rms_of_record(sine, RATE, 100, 50e3) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-3)
    assert records.band_rms_of_record(sine, RATE, 2e3, 50e3) < 1e-9
    assert records.band_rms_of_record(2 * sine, RATE, 100, 50e3) == pytest.approx(2 * 2e-3 / math.sqrt(2), rel=1e-3)


def test_seeded_records_repeat_and_seeds_differ():
    density = np.full(FREQ.shape, 1e-15)
    first = records.shaped_noise(FREQ, density, RATE, 0.1, 7)
    assert np.array_equal(first, records.shaped_noise(FREQ, density, RATE, 0.1, 7))
    assert not np.array_equal(first, records.shaped_noise(FREQ, density, RATE, 0.1, 8))


def test_flame_light_is_dark_then_tens_of_na():
    times = np.arange(0, 2.0, 20e-6)
    light = records.flame_light(times, 1)
    assert np.all(light[times < records.FLAME_DARK_SECONDS] == 0)
    lit = light[times >= records.FLAME_DARK_SECONDS]
    assert 10e-9 < lit.min() and lit.max() < 70e-9
    assert lit.max() - lit.min() > 20e-9


def test_a_card_without_a_model_line_fails(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text("* no model here\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "records.py"), str(card)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error:" in done.stderr
