"""The 1 MOhm range: its leaf on and off, its noise groups, the TC runner's posts and the switching measurement."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
import post as post_script  # noqa: E402
import tc_run  # noqa: E402
from test_benches import ngspice  # noqa: E402
from test_measure import assert_fails, figures, garble, post_inline, write_wrdata  # noqa: E402,F401


# the leaf alone at tt

@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    netlist = ROOT / "build" / "subckt" / "davrin_range.spice"
    if not netlist.is_file():
        pytest.fail("run make subcircuits first")
    folder = tmp_path_factory.mktemp("range")
    deck = (CASES / "range_alone.sp").read_text()
    deck = deck.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = deck.replace("../../build/subckt/davrin_range.spice", str(netlist))
    (folder / "deck.sp").write_text(deck)
    ngspice(folder / "deck.sp", folder)
    return folder


def values(path, count):
    _, vectors = measure.read_wrdata(path, count, False, max_rows=1)
    return [vector[0] for vector in vectors]


def test_range_on_is_its_resistor_and_switch(alone):
    # R2 of two 166.65 um segments and the switch at 0.8 V
    (resistance,) = values(alone / "on_dc.dat", 1)
    assert resistance == pytest.approx(1.052e6, rel=0.02)


def test_range_on_switches_in_the_miller_capacitor(alone):
    (capacitance,) = values(alone / "on_ac.dat", 1)
    assert capacitance == pytest.approx(4.1e-12, rel=0.1)


def test_range_off_leaves_r2_floating(alone):
    leak_fb, leak_iin, floating = values(alone / "off_dc.dat", 3)
    assert abs(leak_fb) < 1e-9
    # 10 pA is 100 uV at the output; a middle node held anywhere but vref leaks nanoamperes
    assert abs(leak_iin) < 10e-12
    assert abs(floating) < 1e-3


def test_range_off_disconnects_the_miller_capacitor(alone):
    (capacitance,) = values(alone / "off_ac.dat", 1)
    assert capacitance < 0.02e-12


# noise groups

@pytest.mark.parametrize("name", [
    "onoise_r.xj_r2a.rplain",
    "onoise_r.xj_r2b.rplain",
    "onoise.m.xdut.xtia.xrange.xms1n.msky130_fd_pr__nfet_01v8_lvt",
    "onoise.m.xdut.xtia.xrange.xmm2p.msky130_fd_pr__pfet_01v8_lvt",
    "onoise_r.xdut.xtia.xrange.xr2a.x0.rend1",
])
def test_range_noise_is_the_networks(name):
    assert post_script.noise_group(name) == "network"


def test_unknown_range_resistor_source_fails():
    with pytest.raises(measure.MeasureError):
        post_script.noise_group("onoise_r.xj_r2c.rplain")


# the TC runner

def test_tc_runner_measures_the_range_loop_as_a_loop():
    assert tc_run.POSTS["loop_range"] == "loop"
    commands = post_script.parser()._subparsers._group_actions[0].choices
    assert set(tc_run.POSTS.values()) <= set(commands)


def test_tc_runner_refuses_an_unknown_bench():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "tc_run.py"), "square_range"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "usage" in done.stderr


# the switching bench's measurement

SWITCH_ARGS = ["--down", "200e-6", "--up", "601e-6", "--span", "100e-6", "--tol", "5e-3"]


def switch_wave(tau_down=2e-6, tau_up=1e-6, dark=0.3, high=0.8, low=0.35, back=None):
    """vout through a change into the 1 MOhm range at 200 us and back at 601 us."""
    time = np.arange(0.0, 1000e-6 + 1e-12, 0.05e-6)
    back = high if back is None else back
    vout = np.full(time.size, high)
    down = (time >= 200e-6) & (time < 601e-6)
    vout[down] = low - 0.3 * np.exp(-(time[down] - 200e-6) / tau_down)
    up = time >= 601e-6
    vout[up] = back - 0.45 * np.exp(-(time[up] - 601e-6) / tau_up)
    return time, vout, np.full(time.size, dark)


def make_switch(run, supply=-28e-6, **options):
    time, vout, vref = switch_wave(**options)
    write_wrdata(run / "switch.dat", time, [vout, vref, np.full(time.size, supply)])


def test_switch_known_answer(tmp_path, post_inline):
    make_switch(tmp_path)
    values = figures(post_inline(tmp_path, "switch", *SWITCH_ARGS))
    # an exponential from 0.3 V off reaches 5 mV after tau ln(0.3 / 0.005)
    assert values["settle_1m_us"] == pytest.approx(2 * math.log(0.3 / 0.005), abs=0.05)
    assert values["settle_10m_us"] == pytest.approx(1 * math.log(0.45 / 0.005), abs=0.05)
    assert values["zt_ratio"] == pytest.approx(0.1, rel=1e-4)


def test_switch_edges_in_both_orders(tmp_path, post_inline):
    make_switch(tmp_path, tau_down=1e-6, tau_up=3e-6)
    values = figures(post_inline(tmp_path, "switch", *SWITCH_ARGS))
    assert values["settle_1m_us"] == pytest.approx(math.log(0.3 / 0.005), abs=0.05)
    assert values["settle_10m_us"] == pytest.approx(3 * math.log(0.45 / 0.005), abs=0.05)


def test_switch_swapped_edges_fail(tmp_path, post_inline):
    make_switch(tmp_path)
    args = ["--down", "601e-6", "--up", "200e-6", "--span", "100e-6", "--tol", "5e-3"]
    assert_fails(post_inline(tmp_path, "switch", *args), "out of order")


def test_switch_output_below_vref_fails(tmp_path, post_inline):
    make_switch(tmp_path, high=0.2, low=0.29)
    assert_fails(post_inline(tmp_path, "switch", *SWITCH_ARGS), "not above vref")


def test_switch_still_moving_fails(tmp_path, post_inline):
    make_switch(tmp_path, tau_down=60e-6)
    assert_fails(post_inline(tmp_path, "switch", *SWITCH_ARGS), "still moves")


@pytest.mark.parametrize("options, message", [
    ({"back": 0.9}, "after the switch back"),
    ({"supply": -1e-6}, "supply current"),
    ({"dark": 0.05}, "vref"),
])
def test_switch_dead_or_stuck_circuit_is_not_measured(tmp_path, post_inline, options, message):
    make_switch(tmp_path, **options)
    result = post_inline(tmp_path, "switch", *SWITCH_ARGS)
    assert result.returncode == 0 and result.stdout.startswith("not measured") and message in result.stdout


@pytest.mark.parametrize("how", ["columns", "text", "nan"])
def test_switch_garbled_input_fails(tmp_path, post_inline, how):
    make_switch(tmp_path)
    garble(tmp_path / "switch.dat", how)
    assert_fails(post_inline(tmp_path, "switch", *SWITCH_ARGS))


def test_switch_missing_input_fails(tmp_path, post_inline):
    assert_fails(post_inline(tmp_path, "switch", *SWITCH_ARGS), "switch.dat")
