"""Tests of benches/logic.py: log counts and the settling check."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402

VDD = 1.8
DARK = 0.30
HIGH = DARK + 10e6 * 50e-9
LOW = DARK + 1e6 * 50e-9


def test_read_count():
    text = (CASES / "logic_testbench.log").read_text()
    assert logic.read_count(text, "failures") == 2


@pytest.mark.parametrize("text", [
    "",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1\nfailures = 0\n",
    "failure = 0\n",
])
def test_read_count_garbled_fails(text):
    with pytest.raises(BenchError):
        logic.read_count(text, "failures")


def trace(taus, ready_delay=70e-6, levels=(LOW, HIGH), ready_fall=10e-9, overlap=False):
    """vout after two changes of the request, each settling with its own tau."""
    time = np.arange(0, 850e-6, 50e-9)
    changes = [250e-6, 550e-6]
    request = np.where((time >= changes[0]) & (time < changes[1]), VDD, 0.0)
    vout = np.full_like(time, HIGH)
    ready = np.zeros_like(time)
    ready[(time >= 70e-6) & (time < changes[0] + ready_fall)] = VDD
    previous = HIGH
    for number, (start, tau, level) in enumerate(zip(changes, taus, levels)):
        after = time >= start
        vout[after] = level + (previous - level) * np.exp(-(time[after] - start) / tau)
        stop = changes[number + 1] if number + 1 < len(changes) else time[-1] + 1
        ready[(time >= start + ready_delay) & (time < stop + ready_fall)] = VDD
        previous = level
    series = np.where(request > 0, VDD, 0.0)
    shunt = VDD - series
    if overlap:
        shunt[(time > 300e-6) & (time < 301e-6)] = VDD
    return time, vout, ready, series, shunt, request


def test_known_settling_error():
    failures, worst, slowest, lines = logic.settling(*trace([20e-6, 5e-6]))
    expected = (HIGH - LOW) * math.exp(-70e-6 / 20e-6)
    assert worst == pytest.approx(expected, rel=0.02)
    assert failures == 1
    # time to 1.1 mV: tau ln(450 mV / 1.1 mV)
    assert slowest == pytest.approx(20e-6 * math.log((HIGH - LOW) / logic.SETTLE_BAND_V), rel=0.02)


def test_settled_passes():
    failures, worst, slowest, lines = logic.settling(*trace([5e-6, 5e-6]))
    assert failures == 0
    assert worst < 1e-6


@pytest.mark.parametrize("taus", [(18e-6, 14e-6), (14e-6, 18e-6)])
def test_worst_in_both_orders(taus):
    failures, worst, slowest, lines = logic.settling(*trace(list(taus)))
    assert worst == pytest.approx((HIGH - LOW) * math.exp(-70e-6 / 18e-6), rel=0.02)
    assert failures == 2


def test_swapped_ranges_fail():
    failures, worst, slowest, lines = logic.settling(*trace([5e-6, 5e-6], levels=(HIGH + 0.45, HIGH)))
    assert failures == 1
    assert any("between the ranges" in line for line in lines)


def test_ready_that_never_rises_fails():
    failures, *_ = logic.settling(*trace([5e-6, 5e-6], ready_delay=400e-6))
    assert failures == 2


def test_ready_that_falls_late_fails():
    failures, *_ = logic.settling(*trace([5e-6, 5e-6], ready_fall=1e-6))
    assert failures == 2


def test_overlap_fails():
    failures, *_ = logic.settling(*trace([5e-6, 5e-6], overlap=True))
    assert failures == 1


def write_data(path, columns):
    time = columns[0]
    table = np.column_stack([value for column in columns[1:] for value in (time, column)])
    np.savetxt(path, table)


def test_model_data_round_trip(tmp_path):
    data = trace([5e-6, 5e-6])
    write_data(tmp_path / "ok.dat", data)
    read = logic.read_model_data(tmp_path / "ok.dat")
    assert np.allclose(read[1], data[1], rtol=0, atol=1e-12)


@pytest.mark.parametrize("garble", [
    lambda table: table[:, :8],
    lambda table: table[:50],
    lambda table: np.where(np.isclose(table, table[10, 1]), np.nan, table),
    lambda table: table[::-1],
])
def test_garbled_model_data_fails(tmp_path, garble):
    data = trace([5e-6, 5e-6])
    table = np.column_stack([value for column in data[1:] for value in (data[0], column)])
    np.savetxt(tmp_path / "bad.dat", garble(table))
    with pytest.raises(BenchError):
        logic.read_model_data(tmp_path / "bad.dat")


def test_repeated_time_point_is_read(tmp_path):
    data = trace([5e-6, 5e-6])
    table = np.column_stack([value for column in data[1:] for value in (data[0], column)])
    np.savetxt(tmp_path / "repeat.dat", np.insert(table, 200, table[200], axis=0))
    assert logic.read_model_data(tmp_path / "repeat.dat")[0].size == table.shape[0] + 1


def test_missing_model_data_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.read_model_data(tmp_path / "none.dat")


def test_bench_fails_without_the_model(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--osdi",
                          str(tmp_path / "none.osdi"), "--folder", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures =" not in run.stdout
