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
    assert post_script.noise_group(name, {"xdut.xtia.xcore.xota.xm1"}) == "network"


def test_unknown_range_resistor_source_fails():
    with pytest.raises(measure.MeasureError):
        post_script.noise_group("onoise_r.xj_r2c.rplain", {"xdut.xtia.xcore.xota.xm1"})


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

SWITCH_ARGS = ["--requests", "150e-6", "300e-6", "--span", "50e-6", "--tol", "5e-3"]
VDD = 1.8


def logic(time, edges, start_high):
    """A 0 to VDD wave that toggles at each time in edges, with 2 ns ramps."""
    wave = np.full(time.size, VDD if start_high else 0.0)
    level = start_high
    for at in edges:
        level = not level
        ramp = np.clip((time - at) / 2e-9, 0.0, 1.0)
        wave = wave + (ramp * VDD if level else -ramp * VDD)
    return wave


def switch_run(tau_down=2e-6, tau_up=1e-6, gap_down=4e-6, gap_up=4e-6, overlap=0.0, dark=0.3,
               high=0.8, low=0.35, back=None, ready_late=0.0):
    """Requests at 150 and 300 us; the sequencer opens 3 us later, closes a gap after, ready 65 us on."""
    time = np.arange(0.0, 450e-6 + 1e-12, 0.01e-6)
    back = high if back is None else back
    open_down, open_up = 153e-6, 303e-6
    close_down, close_up = open_down + gap_down - overlap, open_up + gap_up
    shunt = logic(time, [open_down, close_up], True)
    series = logic(time, [close_down, open_up], False)
    ready = logic(time, [150.3e-6, close_down + 65e-6 + ready_late, 300.3e-6, close_up + 65e-6], True)
    vout = np.full(time.size, high)
    down = (time >= close_down) & (time < close_up)
    vout[down] = low - 0.3 * np.exp(-(time[down] - close_down) / tau_down)
    up = time >= close_up
    vout[up] = back - 0.45 * np.exp(-(time[up] - close_up) / tau_up)
    return time, vout, np.full(time.size, dark), series, shunt, ready


def make_switch(run, supply=-28e-6, **options):
    time, vout, vref, series, shunt, ready = switch_run(**options)
    write_wrdata(run / "switch.dat", time, [vout, vref, np.full(time.size, supply), series, shunt, ready])


def switch_figures(post_inline, run):
    return figures(post_inline(run, "switch", *SWITCH_ARGS, SIGNOFF_VDD=str(VDD)))


def test_switch_known_answer(tmp_path, post_inline):
    make_switch(tmp_path)
    values = switch_figures(post_inline, tmp_path)
    # an exponential from 0.3 V off reaches 5 mV after tau ln(0.3 / 0.005)
    # timed from the opening, 4 us before the close
    assert values["settle_1m_us"] == pytest.approx(4 + 2 * math.log(0.3 / 0.005), abs=0.02)
    assert values["settle_10m_us"] == pytest.approx(4 + 1 * math.log(0.45 / 0.005), abs=0.02)
    assert values["ready_1m_us"] == pytest.approx(3 + 4 + 65, abs=0.01)
    assert values["ready_10m_us"] == pytest.approx(3 + 4 + 65, abs=0.01)
    assert values["gap_us"] == pytest.approx(4.0, abs=0.01)
    assert values["overlap_ns"] == 0
    assert values["error_mv"] < 1e-3
    assert values["zt_ratio"] == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("tau_down, tau_up", [(12e-6, 1e-6), (1e-6, 12e-6)])
def test_switch_error_at_ready_takes_the_worse_change(tmp_path, post_inline, tau_down, tau_up):
    make_switch(tmp_path, tau_down=tau_down, tau_up=tau_up)
    values = switch_figures(post_inline, tmp_path)
    # the residual 65 us after the close, of the step that settles slowly
    step = 0.3 if tau_down > tau_up else 0.45
    assert values["error_mv"] == pytest.approx(step * math.exp(-65 / 12) * 1e3, rel=0.05)
    assert values["error_mv"] == max(values["error_1m_mv"], values["error_10m_mv"])


@pytest.mark.parametrize("gap_down, gap_up", [(4e-6, 2e-6), (2e-6, 4e-6)])
def test_switch_gap_takes_the_shorter(tmp_path, post_inline, gap_down, gap_up):
    make_switch(tmp_path, gap_down=gap_down, gap_up=gap_up)
    assert switch_figures(post_inline, tmp_path)["gap_us"] == pytest.approx(2.0, abs=0.01)


def test_switch_overlap_is_timed(tmp_path, post_inline):
    # series closes 50 ns before the shunt has opened
    make_switch(tmp_path, gap_down=0.0, overlap=50e-9)
    values = switch_figures(post_inline, tmp_path)
    assert values["overlap_ns"] == pytest.approx(50, abs=3)
    assert values["gap_us"] == pytest.approx(-0.05, abs=0.003)


def test_switch_ready_in_the_settled_window_is_not_measured(tmp_path, post_inline):
    make_switch(tmp_path, ready_late=60e-6)
    result = post_inline(tmp_path, "switch", *SWITCH_ARGS, SIGNOFF_VDD=str(VDD))
    assert result.returncode == 0 and "inside the settled window" in result.stdout


def test_switch_requests_out_of_order_fail(tmp_path, post_inline):
    make_switch(tmp_path)
    args = ["--requests", "300e-6", "150e-6", "--span", "50e-6", "--tol", "5e-3"]
    assert_fails(post_inline(tmp_path, "switch", *args, SIGNOFF_VDD=str(VDD)), "settled window")


def test_switch_output_below_vref_fails(tmp_path, post_inline):
    make_switch(tmp_path, high=0.2, low=0.29)
    assert_fails(post_inline(tmp_path, "switch", *SWITCH_ARGS, SIGNOFF_VDD=str(VDD)), "not above vref")


def test_switch_still_moving_fails(tmp_path, post_inline):
    make_switch(tmp_path, tau_down=60e-6)
    assert_fails(post_inline(tmp_path, "switch", *SWITCH_ARGS, SIGNOFF_VDD=str(VDD)), "still moves")


@pytest.mark.parametrize("options, message", [
    ({"back": 0.9}, "after the change back"),
    ({"supply": -1e-6}, "supply current"),
    ({"dark": 0.05}, "vref"),
])
def test_switch_dead_or_stuck_circuit_is_not_measured(tmp_path, post_inline, options, message):
    make_switch(tmp_path, **options)
    result = post_inline(tmp_path, "switch", *SWITCH_ARGS, SIGNOFF_VDD=str(VDD))
    assert result.returncode == 0 and result.stdout.startswith("not measured") and message in result.stdout


@pytest.mark.parametrize("how", ["columns", "text", "nan"])
def test_switch_garbled_input_fails(tmp_path, post_inline, how):
    make_switch(tmp_path)
    garble(tmp_path / "switch.dat", how)
    assert_fails(post_inline(tmp_path, "switch", *SWITCH_ARGS, SIGNOFF_VDD=str(VDD)))


def test_switch_missing_input_fails(tmp_path, post_inline):
    assert_fails(post_inline(tmp_path, "switch", *SWITCH_ARGS, SIGNOFF_VDD=str(VDD)), "switch.dat")
