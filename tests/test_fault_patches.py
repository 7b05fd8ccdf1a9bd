"""The planted layout faults, written from the Magic script."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fault_patches  # noqa: E402


def test_committed_patches_are_current():
    assert fault_patches.main(["--check"]) == 0


def test_planted_edits():
    lines = ["a\n", "via mcon $fb_x $ring_bottom\n", "set fb_xs [list $fb_x]\n", "b\n"]
    assert fault_patches.planted(lines, fault_patches.FAULTS["rf_well_open"]) == [lines[0], lines[2], lines[3]]
    on_vss = fault_patches.planted(lines, fault_patches.FAULTS["rf_well_on_vss"])
    assert on_vss[:2] == [lines[0], lines[2]] and on_vss[-1] == "b\n"
    assert on_vss[2:-1] == [line + "\n" for line in fault_patches.FAULTS["rf_well_on_vss"]["after"][lines[2].strip()]]


@pytest.mark.parametrize("lines", [["a\n"], ["via mcon $fb_x $ring_bottom\n"] * 2])
def test_missing_or_repeated_anchor_fails(lines):
    with pytest.raises(fault_patches.FaultError):
        fault_patches.planted(lines, fault_patches.FAULTS["rf_well_open"])


def test_patches_say_they_are_test_bugs():
    for name in fault_patches.FAULTS:
        first = (ROOT / "tests" / "faults" / f"{name}.patch").read_text().split("\n")[0]
        assert first.startswith("Deliberate test bug")
