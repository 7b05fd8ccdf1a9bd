"""The MIM overlap taken out of the extracted core: the rule, the plates, the corrected netlist and the worst case."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import mim_overlap  # noqa: E402
from mim_overlap import OverlapError  # noqa: E402

TECH = (CASES / "overlap.tech").read_text()
EXTRACTED = (CASES / "bodies_clean.spice").read_text().replace("subckt core ", "subckt davrin_core ")
SCHEMATIC = """\
**.subckt davrin_core iin fb nz vss
xnet iin fb nz vss net
**.ends
.subckt net iin fb nz vss
XCFX iin fb sky130_fd_pr__cap_mim_m3_1 W=11.25 L=11.25 MF=1 m=1
XCC1 nz vss sky130_fd_pr__cap_mim_m3_1 W=20 L=10 MF=2 m=1
XCC2 vss nz sky130_fd_pr__cap_mim_m3_1 W=20 L=10 MF=1 m=1
.ends
"""


def test_rule_of_the_default_variant():
    assert mim_overlap.overlap_per_um2(TECH) == pytest.approx(84.03e-18, rel=1e-12)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(" variants (lo)\n", " variants (),(lo)\n"),
    lambda text: text.replace("allm3 metal3 84.03", "allm2 metal2 84.03"),
])
def test_rule_not_found_once_fails(edit):
    with pytest.raises(OverlapError):
        mim_overlap.overlap_per_um2(edit(TECH))


def test_plates_by_net_pair():
    areas = mim_overlap.plates(SCHEMATIC)
    assert areas == {frozenset({"iin", "fb"}): pytest.approx(126.5625), frozenset({"nz", "vss"}): pytest.approx(600)}


def test_other_mim_is_refused():
    with pytest.raises(OverlapError):
        mim_overlap.plates(SCHEMATIC.replace("XCC2 vss nz sky130_fd_pr__cap_mim_m3_1", "XCC2 vss nz sky130_fd_pr__cap_mim_m3_2"))


def test_overlap_comes_out_of_the_wiring_capacitor():
    text, changes = mim_overlap.corrected(EXTRACTED, {frozenset({"iin", "fb"}): 126.5625}, 84.03e-18)
    assert "Cw0 fb iin 2.37005e-15" in text.split("\n")
    assert "Cw1 fb vss 4.6487e-13" in text.split("\n")
    assert changes == [("Cw0", ["fb", "iin"], 126.5625, pytest.approx(1.30051e-14), pytest.approx(2.37005e-15))]
    assert len(text.split("\n")) == len(EXTRACTED.split("\n"))


@pytest.mark.parametrize("areas", [
    {frozenset({"iin", "fb"}): 200.0},
    {frozenset({"iin", "vss"}): 10.0},
])
def test_too_little_or_no_capacitor_fails(areas):
    with pytest.raises(OverlapError):
        mim_overlap.corrected(EXTRACTED, areas, 84.03e-18)


def test_two_capacitors_on_one_pair_fail():
    with pytest.raises(OverlapError):
        mim_overlap.corrected(EXTRACTED.replace(".ends", "Cw9 iin fb 1e-15\n.ends"), {frozenset({"iin", "fb"}): 1.0},
                              84.03e-18)


def test_scratch_configuration():
    config = '[library]\ncells = ["davrin_core"]\n\n[[cell]]\nname = "davrin_core"\nlayout = "x.gds"\n'
    written = mim_overlap.scratch_config(config, "build/overlap/davrin_core.spice")
    assert written.count('extracted = "build/overlap/davrin_core.spice"\n') == 1
    assert '[[cell]]\nname = "davrin_core"\nextracted = "build/overlap/davrin_core.spice"\nlayout' in written
    with pytest.raises(OverlapError):
        mim_overlap.scratch_config(config.replace("[[cell]]\n", ""), "x")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [{"where": "tt", "value": "55.0"}, {"where": "ff_hot", "value": "54.0"}][::order]
    assert mim_overlap.worst(rows, "min")["where"] == "ff_hot"
    assert mim_overlap.worst(rows, "max")["where"] == "tt"


def test_worst_tie_takes_the_first():
    rows = [{"where": "tt", "value": "0"}, {"where": "ss_cold", "value": "0"}]
    assert mim_overlap.worst(rows, "max")["where"] == "tt"


def test_table_gives_the_change():
    lines = mim_overlap.table([("pm", "ff_hot cin=30p", 55.59, 54.99, "deg")]).split("\n")
    assert lines[3].split() == ["pm", "ff_hot", "cin=30p", "55.59", "54.99", "-0.6", "deg"]
