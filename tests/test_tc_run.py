"""The run-time copy of the kit's resistor models with res_xhigh_po's temperature coefficient."""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import tc_run  # noqa: E402
from test_benches import ngspice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
RESISTORS = KIT / "continuous" / "models_resistors.spice"


def factor(temp, sheet):
    tc1 = -1.47e-3 - 5e-7 * sheet
    return 1 + tc1 * (temp - 25) + 2.7e-6 * (temp - 25) ** 2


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


@pytest.mark.parametrize("temp, section, sheet", [(-40, "tt", 2000), (85, "tt", 2000), (-40, "hh", 2300)])
def test_corrected_copy_restores_the_coefficient(tmp_path, temp, section, sheet):
    (tmp_path / "tc_models_resistors.spice").write_text(tc_run.corrected(RESISTORS.read_text(), str(temp)))
    library = (KIT / "sky130.lib.spice").read_text()
    lines = re.search(rf"(?ms)^\.lib {section}\s*$(.*?)^\.endl", library)[1]
    plain = "\n".join(re.sub(r"^\.include\s+", f".include {KIT}/", line)
                      for line in lines.split("\n") if line.startswith((".include", ".param")))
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
    for name, models in (("kit", plain), ("copy", plain.replace(str(RESISTORS), str(tmp_path / "tc_models_resistors.spice")))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "deck.sp").write_text(deck.replace("{models}", models))
        ngspice(folder / "deck.sp", folder)
        values[name] = float((folder / "rdc.dat").read_text().split()[-1])
    # the two head resistors keep their own small coefficient, so 0.5% is allowed
    assert values["copy"] / values["kit"] == pytest.approx(factor(temp, sheet), rel=5e-3)
