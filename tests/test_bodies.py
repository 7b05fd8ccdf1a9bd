"""The check of resistor bodies and Rf's chain in an extracted netlist, and its netlist reader."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import bodies  # noqa: E402
import netlist  # noqa: E402
from netlist import NetlistError  # noqa: E402

SCHEMATIC = CASES / "bodies_schematic.spice"


def run(case, *extra):
    """Exit code, the notes and the printed figure of bodies.py on a case against the small schematic."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bodies.py"), "--extracted", str(CASES / case),
                           "--schematic", str(SCHEMATIC), "--cell", "core", *extra],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    notes = [line for line in done.stdout.splitlines() if line.startswith("note: ")]
    figures = [line for line in done.stdout.splitlines() if line.startswith("faults = ")]
    return done.returncode, notes, figures


def test_clean_core_has_no_fault():
    code, notes, figures = run("bodies_clean.spice")
    assert (code, notes, figures) == (0, [], ["faults = 0"])


def test_bodies_on_a_wrong_net():
    code, notes, figures = run("bodies_wrong_net.spice")
    assert code == 0 and figures == ["faults = 2"]
    assert any("xnet/XRF3" in note and "on vss" in note and "not on fb" in note for note in notes)
    assert any("xamp/XRD1" in note and "on fb" in note and "not on vss" in note for note in notes)


def test_floating_well_counts_every_segment_and_dummy():
    code, notes, figures = run("bodies_floating.spice")
    assert code == 0 and figures == ["faults = 6"]
    assert sum("does not have, not on fb" in note for note in notes) == 4
    assert sum(note.startswith("note: dummy") for note in notes) == 2


def test_chain_out_of_order():
    # iin - r1 - r3 - r2 - fb keeps two of the four segments in place
    code, notes, figures = run("bodies_order.spice")
    assert code == 0 and figures == ["faults = 4"]
    assert sum("no drawn counterpart" in note for note in notes) == 2
    assert any("X4 (r3 to r1" in note for note in notes)
    assert any("X5 (r2 to fb" in note for note in notes)


def test_missing_segment():
    code, notes, figures = run("bodies_missing.spice")
    assert code == 0 and figures == ["faults = 1"]
    assert "xnet/XRF3 (r3 to r2" in notes[0]


def test_inner_node_without_its_label():
    code, notes, figures = run("bodies_unlabelled.spice")
    assert code == 0 and figures == ["faults = 1"]
    assert notes == ["note: net r2 of the schematic is not in the extracted netlist"]


@pytest.mark.parametrize("case", ["bodies_garbled.spice", "no_such_netlist.spice"])
def test_unreadable_input_fails(case):
    code, notes, figures = run(case)
    assert code != 0 and figures == []


def test_garbled_schematic_fails(tmp_path):
    broken = tmp_path / "schematic.spice"
    broken.write_text(SCHEMATIC.read_text().replace("XRF2 r2 r1 fb", "XRF2 r2 r1 fb L='197.4"))
    code, _, figures = run("bodies_clean.spice", "--schematic", str(broken))
    assert code != 0 and figures == []


def test_other_cell_fails():
    code, _, figures = run("bodies_clean.spice", "--cell", "davrin_core")
    assert code != 0 and figures == []


def test_no_netlist_given_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bodies.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "faults" not in done.stdout


# netlist reader

def test_flatten_names_inner_nets_as_an_extraction_does():
    cells = netlist.read(SCHEMATIC.read_text())
    devices = {device.name: device for device in netlist.flatten(cells, "core")}
    assert devices["xamp/XRD1"].nets == ["xamp_d1", "xamp_sd", "vss"]
    assert devices["xnet/XRF1"].nets == ["r1", "iin", "fb"]
    assert devices["xamp/XM1"].params["ps"].startswith("'2*int")
    assert len(devices) == 10


@pytest.mark.parametrize("text, value", [("1.5p", 1.5e-12), ("2meg", 2e6), ("3.3e-3", 3.3e-3), ("10k", 1e4)])
def test_number(text, value):
    assert netlist.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", [
    ".subckt a x\nV1 x 0 1\n.ends\n",
    ".subckt a x\nX1 x\n.ends\n",
    ".subckt a x\nX1 x y model w=1 z\n.ends\n",
    ".subckt a x\nC1 x 0 big\n.ends\n",
    ".subckt a x\nX1 x y model\n",
    "X1 x y model\n",
])
def test_reader_refuses(text):
    with pytest.raises(NetlistError):
        netlist.read(text)


def test_resistor_without_length_is_refused():
    cells = netlist.read(".subckt a x y\nX1 x y y sky130_fd_pr__res_xhigh_po_0p69 w=0.69\n.ends\n")
    with pytest.raises(NetlistError):
        bodies.resistors(netlist.flatten(cells, "a"))
