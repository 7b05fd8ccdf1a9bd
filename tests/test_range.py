"""The 1 MOhm range: its leaf on and off, its noise groups and the TC runner's posts."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
import post as post_script  # noqa: E402
import tc_run  # noqa: E402
from test_benches import ngspice  # noqa: E402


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
