"""The run-time copy of the kit's resistor models with res_xhigh_po's temperature coefficient."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
import tc_run  # noqa: E402
from test_benches import ngspice  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT = PDK / "libs.tech" / "combined"
RESISTORS = KIT / "continuous" / "models_resistors.spice"
REFERENCE = PDK / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__res_xhigh_po.model.spice"
BOLTZMANN = 1.380649e-23
FLOAT = r"(-?\d+(?:\.\d+)?(?:e-?\d+)?)"


# the kit's coefficients, read here apart from tc_run

def kit_coefficients():
    """tc1 as (constant, slope against the sheet resistance), tc2 and tnom of the combined models."""
    text = RESISTORS.read_text()
    block = text[text.index(".subckt  sky130_fd_pr__res_xhigh_po "):]
    block = block[:block.index(".ends")]
    found = re.search(rf"\.model resbody r tc1 = \{{{FLOAT}-{FLOAT}\*sw_sky130_fd_pr__res_xhigh_po_rs\}}"
                      rf" tc2 = {FLOAT} tnom = (\d+)", block)
    assert found, "the combined models' resbody line has changed"
    constant, slope, tc2, tnom = (float(value) for value in found.groups())
    return (constant, -slope), tc2, tnom


def reference_tc1():
    """tc1 of the libs.ref model at nominal, where its process variation is zero."""
    found = re.search(rf"\.model resbody r tc1 = \{{{FLOAT}-{FLOAT}\*sky130_fd_pr__res_xhigh_po__var_mult\*rsheet\}}",
                      REFERENCE.read_text())
    assert found, "the libs.ref resbody line has changed"
    return float(found[1])


def sheet_resistance(section):
    """res_xhigh_po's sheet resistance at a section of the combined library."""
    library = (KIT / "sky130.lib.spice").read_text()
    lines = re.search(rf"(?ms)^\.lib {section}\s*$(.*?)^\.endl", library)[1]
    name = re.search(r"continuous/(parameters_res_\w+\.spice)", lines)[1]
    found = re.search(r"\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{([\d.]+)\+corner_factor\*(-?[\d.]+)\}",
                      (KIT / "continuous" / name).read_text())
    corner_factor = float(re.search(r"\.param corner_factor=([\d.]+)", lines)[1])
    return float(found[1]) + corner_factor * float(found[2])


def expected_factor(temp, section):
    (constant, slope), tc2, tnom = kit_coefficients()
    tc1 = constant + slope * sheet_resistance(section)
    return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2


def test_kit_coefficients_read_as_published():
    # -2.47e-3/K at 2000 Ohm/sq in the combined models, -1.47e-3/K in libs.ref
    (constant, slope), tc2, tnom = kit_coefficients()
    assert constant + slope * sheet_resistance("tt") == pytest.approx(-2.47e-3, rel=1e-9)
    assert sheet_resistance("hh") == pytest.approx(2300) and sheet_resistance("ll") == pytest.approx(1700)
    assert tc2 == pytest.approx(2.7e-6) and tnom == 25
    assert reference_tc1() == pytest.approx(-1.47e-3)


def test_pessimistic_coefficient_is_kept():
    # The larger slope makes Rf higher at -40 C, which is the bandwidth's worst
    # case; test_corrected_copy_restores_the_coefficient shows that it is the one applied.
    (constant, slope), _, _ = kit_coefficients()
    for section in ("tt", "hh", "ll"):
        assert abs(constant + slope * sheet_resistance(section)) > abs(reference_tc1())


def test_only_the_xhigh_body_changes():
    kit = RESISTORS.read_text()
    copy = tc_run.corrected(kit, "-40")
    changed = [(a, b) for a, b in zip(kit.split("\n"), copy.split("\n")) if a != b]
    assert len(changed) == 1
    before, after = changed[0]
    assert before.startswith("rbody t1 t2 resbody r = {rbody*")
    assert "(-40 - 25)*(-40 - 25)" in after
    block = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", copy)[0]
    assert after in block


@pytest.mark.parametrize("text", [
    "* no resistors here\n",
    ".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub\nrbody t1 t2 resbody r = {rbody}\n.ends sky130_fd_pr__res_xhigh_po\n",
])
def test_unknown_model_text_fails(text):
    with pytest.raises(tc_run.TcError):
        tc_run.corrected(text, "27")


def library_lines(section, models):
    """The includes and parameters of a section of the kit's library, with models for the resistor file."""
    library = (KIT / "sky130.lib.spice").read_text()
    lines = re.search(rf"(?ms)^\.lib {section}\s*$(.*?)^\.endl", library)[1]
    out = []
    for line in lines.split("\n"):
        if line.startswith(".include"):
            path = KIT / line.split()[1]
            out.append(f".include {models if path == RESISTORS else path}")
        elif line.startswith(".param"):
            out.append(line)
    return "\n".join(out)


@pytest.mark.parametrize("temp, section", [(-40, "tt"), (85, "tt"), (-40, "hh")])
def test_corrected_copy_restores_the_coefficient(tmp_path, temp, section):
    (tmp_path / "tc_models_resistors.spice").write_text(tc_run.corrected(RESISTORS.read_text(), str(temp)))
    deck = f"""Resistor temperature coefficient
{{models}}
.temp {temp}
xres p 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=197.4
isig 0 p dc 1u
.control
op
let rdc = v(p)/1e-6
wrdata rdc.dat rdc
.endc
.end
"""
    values = {}
    for name, models in (("kit", RESISTORS), ("copy", tmp_path / "tc_models_resistors.spice")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "deck.sp").write_text(deck.replace("{models}", library_lines(section, models)))
        ngspice(folder / "deck.sp", folder)
        values[name] = measure.read_value(folder / "rdc.dat")
    # the two head resistors keep their own small coefficient, so 0.5% is allowed
    assert values["copy"] / values["kit"] == pytest.approx(expected_factor(temp, section), rel=5e-3)


@pytest.mark.parametrize("temp", [-40, 85])
def test_johnson_source_follows_the_coefficient(tmp_path, temp):
    # The restored resistor and its Johnson source in parallel give sqrt(4kTR)
    # only when the source carries the same factor as the body.
    models = RESISTORS.read_text()
    (tmp_path / "tc_models_resistors.spice").write_text(tc_run.corrected(models, str(temp)))
    deck = f"""Johnson source with the coefficient restored
{library_lines("tt", tmp_path / "tc_models_resistors.spice")}
.include {ROOT / "benches" / "johnson.spice"}
.param johnson_tc = {{{tc_run.body_factor(models, str(temp))}}}
.temp {temp}
xres p 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=197.4
xj p 0 johnson l=197.4
isig 0 p dc 1u ac 1
.control
op
let rdc = v(p)/1e-6
wrdata rdc.dat rdc
noise v(p) isig dec 5 100 100k
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    ngspice(tmp_path / "deck.sp", tmp_path)
    resistance = measure.read_value(tmp_path / "rdc.dat")
    _, (density,) = measure.read_sweep(tmp_path / "noise.dat", 1, False)
    assert resistance == pytest.approx(622e3 * expected_factor(temp, "tt"), rel=0.03)
    expected = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)
    assert np.allclose(density, expected, rtol=0.01, atol=0)


def test_deck_lines_leave_out_supplied_cells(tmp_path):
    (tmp_path / "block.spice").write_text(".subckt davrin_bias a b\nr1 a b 1k\n.ends davrin_bias\n")
    (tmp_path / "other.spice").write_text("* probes\n.nodeset v(a)=0.3\n")
    (tmp_path / "deck.sp").write_text(".include block.spice\n.include other.spice\nv1 a 0 1\n.end\n")
    lines = tc_run.deck_lines((tmp_path / "deck.sp").read_text().split("\n"), tmp_path / "deck.sp",
                              frozenset({"davrin_bias", "davrin_core"}))
    assert ".nodeset v(a)=0.3" in lines and "v1 a 0 1" in lines
    assert not any("subckt" in line for line in lines) and ".end" not in lines
    lines = tc_run.deck_lines((tmp_path / "deck.sp").read_text().split("\n"), tmp_path / "deck.sp")
    assert ".subckt davrin_bias a b" in lines
    (tmp_path / "deck.sp").write_text(".include absent.spice\n")
    with pytest.raises(tc_run.TcError, match="missing"):
        tc_run.deck_lines([".include absent.spice"], tmp_path / "deck.sp")


# the power-up that seeds the operating point

SEED_TEXT = """* Intermediate Transient Solution
* Circuit: * run at tt, 1.8 v, 27 c
* Recorded at simulation time: 0.0004
.ic v(sup) = 1.8
.ic v(vdd) = 1.79968
.ic v(xdut.xtia.xcore.r7) = 0.3071
.ic v(iin) = 0.306
"""


def test_seed_nodesets_from_wrnodev():
    lines = tc_run.nodesets(SEED_TEXT, 1.8)
    assert lines == [".nodeset v(sup)=1.8", ".nodeset v(vdd)=1.79968",
                     ".nodeset v(xdut.xtia.xcore.r7)=0.3071", ".nodeset v(iin)=0.306"]


@pytest.mark.parametrize("value", ["412.7", "-3.2"])
def test_seed_refuses_a_node_off_the_rails(value):
    # res_xhigh_po's false states sit hundreds of volts away
    with pytest.raises(tc_run.TcError, match="outside the supply"):
        tc_run.nodesets(SEED_TEXT.replace("= 0.3071", f"= {value}"), 1.8)


def test_seed_refuses_a_garbled_or_empty_file():
    with pytest.raises(tc_run.TcError, match="left xdut"):
        tc_run.nodesets(SEED_TEXT.replace("= 0.3071", "= 0.30x71"), 1.8)
    with pytest.raises(tc_run.TcError, match="no node voltages"):
        tc_run.nodesets("* Intermediate Transient Solution\n", 1.8)


def test_seed_deck_drops_the_control_block():
    lines = ["vsup sup 0 {vdd}", ".control", "op", "ac dec 10 1 1meg", ".endc", "cl vout 0 2p"]
    assert tc_run.without_control(lines) == ["vsup sup 0 {vdd}", "cl vout 0 2p"]
