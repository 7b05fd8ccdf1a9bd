"""Tests of scripts/gates.py on a small gate netlist in tests/cases."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gates  # noqa: E402
from gates import GatesError  # noqa: E402

NETLIST = (CASES / "gates_small.v").read_text()
CELLS = gates.read_cells(CASES / "gates_cells.spice")
OUTPUTS = gates.read_outputs(CASES / "gates_cells.lib")


def convert(text=NETLIST, cells=CELLS):
    return gates.convert(text, cells, OUTPUTS, "davrin_seq")


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_known_netlist():
    text, count, left_out, dangling = convert()
    lines = text.splitlines()
    assert lines[0] == ".subckt davrin_seq vdd vss clk rst_n range ready series_on shunt_on"
    assert lines[-1] == ".ends davrin_seq"
    assert (count, left_out, dangling) == (5, 1, 1)
    found = instance_lines(text)
    # pins in the library's order, supplies to vdd and vss, the assign merges net1 into shunt_on
    assert found["Xcount_3___DFF_PN0_"] == ["clk", "range", "rst_n", "vss", "vss", "vdd", "vdd",
                                            "count_3_", "sky130_fd_sc_hd__dfrtp_1"]
    assert found["X_10_"] == ["count_3_", "vss", "vss", "vdd", "vdd", "shunt_on", "sky130_fd_sc_hd__inv_1"]
    assert found["X_11_"] == ["shunt_on", "vdd", "vss", "vss", "vdd", "vdd", "ready",
                              "sky130_fd_sc_hd__nand2_1"]
    assert found["Xclkload0"][-2] == "unconnected_clkload0_X"
    assert "XTAP_1" not in found


def test_pin_order_comes_from_the_library():
    cells = dict(CELLS)
    cells["sky130_fd_sc_hd__inv_1"] = ["Y", "VPWR", "VPB", "VNB", "VGND", "A"]
    found = instance_lines(convert(cells=cells)[0])
    assert found["X_10_"] == ["shunt_on", "vdd", "vdd", "vss", "vss", "count_3_", "sky130_fd_sc_hd__inv_1"]


def test_unknown_cell_fails():
    with pytest.raises(GatesError, match="no subcircuit"):
        convert(NETLIST.replace("sky130_fd_sc_hd__inv_1 _12_", "sky130_fd_sc_hd__nokit_1 _12_"))


def test_physical_cell_left_out_only_by_its_name():
    cells = dict(CELLS)
    del cells["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    assert convert(cells=cells)[2] == 1
    with pytest.raises(GatesError, match="no subcircuit"):
        convert(NETLIST.replace("tapvpwrvgnd_1", "tapvpwrvgnd_9"), cells)


def test_unconnected_input_fails():
    with pytest.raises(GatesError, match="input A of sky130_fd_sc_hd__inv_1"):
        convert(NETLIST.replace("(.A(net1),\n    .Y(series_on))", "(.Y(series_on))"))


def test_unknown_pin_fails():
    with pytest.raises(GatesError, match="has no pin C"):
        convert(NETLIST.replace(".B(1'b1)", ".C(1'b1)"))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("endmodule", ""),
    lambda text: text.replace(".A(net1),\n    .Y(series_on));", ".A(net1,\n    .Y(series_on));"),
    lambda text: text.replace(" wire net1;", " wire [1:0] net1;"),
    lambda text: text.replace("    shunt_on);", "    shunt_on, spare);"),
    lambda text: text + "\nmodule other (a);\n input a;\nendmodule\n",
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(GatesError):
        convert(garble(NETLIST))


def test_script_writes_the_subcircuit(tmp_path):
    output = tmp_path / "davrin_seq.spice"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "gates.py"), str(CASES / "gates_small.v"),
                          str(output), "--cells", str(CASES / "gates_cells.spice"),
                          "--liberty", str(CASES / "gates_cells.lib")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert ".subckt davrin_seq vdd vss" in output.read_text()


def test_script_fails_on_a_missing_netlist(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "gates.py"), str(tmp_path / "none.v"),
                          str(tmp_path / "out.spice"), "--cells", str(CASES / "gates_cells.spice"),
                          "--liberty", str(CASES / "gates_cells.lib")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_kit_pin_order():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    cells = gates.read_cells(kit / "spice" / "sky130_fd_sc_hd.spice")
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cells["sky130_fd_sc_hd__tapvpwrvgnd_1"] == ["VGND", "VPWR"]
