"""The model bench's fits and measurements, and the compiled Verilog-A model against its own equations."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "model" / "davrin_tia.osdi"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
FREQ = np.logspace(0, 7, 141)


def write_complex(path, freq, vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def run_model_deck(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not OSDI.is_file():
        pytest.fail("run make model first")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?m)^Error|unrecognized parameter", log), log[-2000:]


def card_parameters(text):
    card = re.search(r"(?ms)^\.model known davrin_tia_model(.*?)^\.temp", text)[1]
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", card)}


# fits on responses with a known answer

AMPLIFIER = {"a0": 2e8, "f1": 0.07, "f0": 25e6, "q": 0.75, "fz": 14e6}


def test_amplifier_fit_recovers_its_parameters():
    gain = model.amplifier_gain(FREQ, *AMPLIFIER.values())
    fitted, error = model.fit_amplifier(FREQ, gain)
    assert error < 1e-6
    for name, value in AMPLIFIER.items():
        assert fitted[name] == pytest.approx(value, rel=0.01), name


def test_amplifier_fit_sees_a_second_pole_moved():
    moved = dict(AMPLIFIER, f0=12.5e6)
    fitted, _ = model.fit_amplifier(FREQ, model.amplifier_gain(FREQ, *moved.values()))
    assert fitted["f0"] == pytest.approx(12.5e6, rel=0.01)


def test_amplifier_fit_refuses_a_gain_without_a_dominant_pole():
    flat = np.full(FREQ.shape, 1000.0 + 0j)
    with pytest.raises(MeasureError, match="dominant pole"):
        model.fit_amplifier(FREQ, flat)
    with pytest.raises(MeasureError, match="dominant pole"):
        model.fit_amplifier(FREQ, -model.amplifier_gain(FREQ, *AMPLIFIER.values()))


NETWORK = {"rf": 9.9e6, "cw": 0.22e-12, "cx": 0.28e-12, "rc": 48e3, "rz": 97e3, "cc": 23.5e-12,
           "cfb": 0.47e-12, "cin": 1.9e-12}


def test_network_fit_recovers_its_elements():
    admittances = model.network_admittances(FREQ, *NETWORK.values())
    fitted, error = model.fit_network(FREQ, *admittances)
    assert error < 1e-4
    for name, value in NETWORK.items():
        assert fitted[name] == pytest.approx(value, rel=0.01), name


def test_network_fit_sees_cc_doubled_and_cx_halved():
    changed = dict(NETWORK, cc=47e-12, cx=0.14e-12)
    fitted, _ = model.fit_network(FREQ, *model.network_admittances(FREQ, *changed.values()))
    assert fitted["cc"] == pytest.approx(47e-12, rel=0.01)
    assert fitted["cx"] == pytest.approx(0.14e-12, rel=0.01)


def test_line_is_rf_with_its_share_of_cw_at_low_frequency():
    freq = np.array([1.0, 1e3])
    line = model.line_admittance(freq, 10e6, 0.6e-12)
    assert line.real == pytest.approx(1e-7, rel=1e-4)
    # 15 inner nodes of cw/16 at k/16 of the way from fb: 1240/4096 of cw, near a third
    share = 1240 / 4096
    assert line.imag == pytest.approx(2 * np.pi * freq * share * 0.6e-12, rel=1e-3)
    assert model.effective_capacitance(0.6e-12, 0.3e-12) == pytest.approx(0.3e-12 + share * 0.6e-12)


def test_flicker_fit_recovers_white_and_corner():
    freq = np.logspace(1, 5, 81)
    density = np.sqrt(20e-9 ** 2 + 2e-6 ** 2 / freq)
    white, flicker = model.fit_flicker(freq, density)
    assert white == pytest.approx(20e-9, rel=0.01)
    assert flicker == pytest.approx(2e-6, rel=0.01)


def test_lowpass_flicker_fit_recovers_its_pole():
    freq = np.logspace(1, 4, 61)
    density = model.lowpass_noise(freq, 0.9e-6, 30e-6, 57.5)
    white, flicker, pole, error = model.fit_lowpass_flicker(freq, density)
    assert pole == pytest.approx(57.5, rel=0.02)
    assert white == pytest.approx(0.9e-6, rel=0.02)
    assert flicker == pytest.approx(30e-6, rel=0.02)
    assert error < 0.01


def test_noise_fits_refuse_a_zero_density():
    freq = np.logspace(1, 4, 31)
    density = np.full(freq.shape, 1e-8)
    density[5] = 0
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_flicker(freq, density)


def test_range_fit_recovers_r2_c2_and_ron():
    admittance = model.range_admittance(FREQ * 10, 1.061e6, 3.3e-12, 3e3)
    fitted, _ = model.fit_range(FREQ * 10, admittance)
    assert fitted["r2"] == pytest.approx(1.061e6, rel=0.01)
    assert fitted["c2"] == pytest.approx(3.3e-12, rel=0.01)
    assert fitted["ron"] == pytest.approx(3e3, rel=0.01)


# the two injections

def test_two_injections_separate_gain_and_output_impedance(tmp_path):
    s = 2j * np.pi * FREQ
    gain = model.amplifier_gain(FREQ, *AMPLIFIER.values())
    output = 20 + s * 1e-4
    # two runs with unlike input and load: vout = A d - Zo io, io = s Cl vout - probe
    runs = {"open_voltage": (1e-6 * (1 + s * 1e-6), 2e-6 * np.ones_like(s)),
            "open_current": (3e-7 * np.ones_like(s), -5e-6 * (1 + s * 1e-7))}
    for name, (difference, current) in runs.items():
        vout = gain * difference - output * current
        probe = s * model.LOAD_FARAD * vout - current
        iin = -difference
        write_complex(tmp_path / f"{name}.dat", FREQ, [vout, iin, np.zeros_like(s), probe])
    freq, found_gain, found_output = model.amplifier_response(tmp_path)
    assert np.allclose(found_gain, gain, rtol=1e-6)
    assert np.allclose(found_output, output, rtol=1e-6)


def test_two_injections_refuse_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        model.amplifier_response(tmp_path)
    shutil.copy(CASES / "model_garbled.dat", tmp_path / "open_voltage.dat")
    shutil.copy(CASES / "model_garbled.dat", tmp_path / "open_current.dat")
    with pytest.raises(MeasureError):
        model.amplifier_response(tmp_path)


# figures

def test_percent_error_in_both_orders():
    assert model.percent_error(110.0, 100.0) == pytest.approx(10.0)
    assert model.percent_error(90.0, 100.0) == pytest.approx(10.0)
    assert model.percent_error(50.0, 100.0) == pytest.approx(50.0)
    assert model.percent_error(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        model.percent_error(1.0, 0.0)


# deck pieces

def test_ports_and_instances_by_name():
    text = ".subckt davrin_core vdd vss iin vref out1 vout rc\n+ fb vbp\n.ends\n"
    ports = model.subcircuit_ports(text, "davrin_core")
    assert ports == ["vdd", "vss", "iin", "vref", "out1", "vout", "rc", "fb", "vbp"]
    nodes = dict(zip(ports, ["a", "0", "b", "c", "d", "e", "f", "g", "h"]))
    assert model.instance("x1", "davrin_core", ports, nodes) == "x1 a 0 b c d e f g h davrin_core"
    del nodes["fb"]
    with pytest.raises(MeasureError, match="no node for port fb"):
        model.instance("x1", "davrin_core", ports, nodes)
    with pytest.raises(MeasureError, match="no port series_on"):
        model.instance("x1", "davrin_core", ports, dict(nodes, fb="g", series_on="0"))
    assert "series_on" not in model.instance("x1", "davrin_core", ports, dict(nodes, fb="g", series_on="0"),
                                             optional=("series_on",))


def test_two_cores_keep_their_own_fb():
    class Netlist:
        def ports(self, cell):
            return ["vdd", "vss", "iin", "vref", "out1", "vout", "rc", "fb", "vbp", "vcp", "vcn", "vcl"]
    first = model.core_nodes(Netlist(), iin="in", rc="in", out1="out1", vout="0").split()
    second = model.core_nodes(Netlist(), "xheld", iin="held", rc="held", out1="out1b", vout="0").split()
    assert first[0] == "xcore" and second[0] == "xheld"
    assert first[8] == "fb_xcore" and second[8] == "fb_xheld"


def test_ports_of_a_missing_or_repeated_cell_fail():
    with pytest.raises(MeasureError, match="0 definitions"):
        model.subcircuit_ports(".subckt other a b\n.ends\n", "davrin_core")
    with pytest.raises(MeasureError, match="2 definitions"):
        model.subcircuit_ports(".subckt davrin_core a\n.ends\n.subckt davrin_core a\n.ends\n", "davrin_core")


def test_model_card_round_trips():
    card = model.model_card("davrin", {"rf": 9.91414e6, "miller": 5.0})
    assert card == ".model davrin davrin_tia_model rf=9.91414e+06 miller=5"


# the compiled model against its own equations

def test_model_follows_its_equations(tmp_path):
    run_model_deck(CASES / "model_known.sp", tmp_path)
    parameters = card_parameters((CASES / "model_known.sp").read_text())

    vout, iin = measure.read_wrdata(tmp_path / "op.dat", 2, False, max_rows=1)[1]
    assert vout[0] == pytest.approx(0.3, abs=1e-6)
    assert iin[0] == pytest.approx(0.3, abs=1e-6)

    freq, (opened,) = measure.read_sweep(tmp_path / "open.dat", 1, True)
    gain = model.amplifier_gain(freq, *(parameters[name] for name in model.AMPLIFIER_NAMES))
    assert np.allclose(-opened, gain, rtol=1e-6)

    # closed loop from the fit's own network admittances, as the bench's sums are made
    freq, (zt,) = measure.read_sweep(tmp_path / "closed.dat", 1, True)
    gain = model.amplifier_gain(freq, *(parameters[name] for name in model.AMPLIFIER_NAMES))
    _, y21, y22 = model.network_admittances(freq, *(parameters[name] for name in model.NETWORK_NAMES))
    expected = -gain / (2j * np.pi * freq * 10e-12 + y22 + gain * y21)
    assert np.allclose(zt, expected, rtol=1e-3)
    assert measure.bandwidth(freq, zt) == pytest.approx(measure.bandwidth(freq, expected), rel=1e-3)


def test_model_johnson_noise_at_its_temperature(tmp_path):
    run_model_deck(CASES / "model_known.sp", tmp_path)
    freq, (density,) = measure.read_sweep(tmp_path / "noise.dat", 1, False)
    # at 10 Hz the network is its resistance, Rf + Rc, at the deck's 85 C
    floor = math.sqrt(4 * BOLTZMANN * (85 + 273.15) / 10e6 + 4 * BOLTZMANN * (85 + 273.15) * 50e3 / 10.05e6 ** 2)
    assert density[0] == pytest.approx(floor, rel=0.01)
    cold = math.sqrt(4 * BOLTZMANN * (27 + 273.15) / 10e6)
    assert abs(density[0] / cold - 1) > 0.05


def test_model_vref_noise_is_filtered_by_its_pole(tmp_path):
    run_model_deck(CASES / "model_vref_noise.sp", tmp_path)
    text = (CASES / "model_vref_noise.sp").read_text()
    card = re.search(r"(?ms)^\.model vrefonly davrin_tia_model(.*?)^vsup", text)[1]
    parameters = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", card)}
    freq, (density,) = measure.read_sweep(tmp_path / "noise.dat", 1, False)
    gain = np.abs(model.amplifier_gain(freq, *(parameters[name] for name in model.AMPLIFIER_NAMES)))
    expected = model.lowpass_noise(freq, 1e-6, 0.0, 100.0)
    assert np.allclose(density / gain, expected, rtol=0.01)


def test_model_ranges_follow_their_controls(tmp_path):
    run_model_deck(CASES / "model_known.sp", tmp_path)
    low, high, gap = (value[0] - 0.3 for value in measure.read_wrdata(tmp_path / "ranges.dat", 3, False,
                                                                        max_rows=1)[1])
    # 10 MOhm range: Rf + Rc; 1 MOhm range: Rf in parallel with R2 + Ron, then Rc; the gap holds Rf alone
    r2_path = model.RANGE_DEFAULTS["r2"] + model.RANGE_DEFAULTS["ron"]
    assert low == pytest.approx(100e-9 * 10.05e6, rel=1e-4)
    assert high == pytest.approx(100e-9 * (1 / (1 / 10e6 + 1 / r2_path) + 50e3), rel=1e-4)
    assert gap == pytest.approx(low, rel=1e-4)


class StandInBench:
    """The parts of model.Bench that the range's run uses, on a netlist of passive stand-ins."""

    def __init__(self, netlist):
        self.header = ".param vdd=1.8\n"
        self.netlist = netlist
        self.netlist_text = netlist.read_text()
        self.params = []
        self.top_lines = []

    deck = model.Bench.deck

    def ports(self, cell):
        return model.subcircuit_ports(self.netlist_text, cell)


def test_range_run_recovers_a_known_stand_in(tmp_path, monkeypatch):
    # the block run is seeded by a power-up at the corner's supply
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    bench = StandInBench(CASES / "range_standin.spice")
    old = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(tmp_path)
    try:
        elements, error = model.range_elements(bench, tmp_path / "range", 0.3)
    finally:
        if old is None:
            del os.environ["SPICE_USERINIT_DIR"]
        else:
            os.environ["SPICE_USERINIT_DIR"] = old
    assert error < 1e-3
    assert elements["r2"] == pytest.approx(1.05e6, rel=0.01)
    assert elements["c2"] == pytest.approx(3.4e-12, rel=0.01)
    assert elements["ron"] == pytest.approx(4e3, rel=0.01)
