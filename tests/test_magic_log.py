"""Magic's log in the layout build."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import magic_log  # noqa: E402


def test_clean_log_passes():
    assert magic_log.problems((CASES / "magic_clean.log").read_text(), "davrin_core") == []
    assert magic_log.main([str(CASES / "magic_clean.log"), "--cell", "davrin_core"]) == 0


def test_every_failed_call_is_found():
    text = (CASES / "magic_failed.log").read_text()
    found = magic_log.problems(text)
    failed = ["must be at least 0.26um", "must be >= 0.42", "must be an integer", "named \"unit3\"", "metal9",
              "must be >= 2.00", "can't be more than", "exact copy", "drawn 2.0 x 2.0"]
    assert len(found) == len(failed)
    for line, part in zip(found, failed):
        assert part in line and "not known to be harmless" not in line
    assert magic_log.main([str(CASES / "magic_failed.log")]) == 1


def test_log_without_the_top_cell_fails():
    text = (CASES / "magic_clean.log").read_text()
    assert magic_log.problems(text, "davrin_core") == []
    assert magic_log.problems(text.replace("cell davrin_core", "cell other"), "davrin_core") == [
        "Magic wrote no output for davrin_core"]


def test_unknown_line_fails():
    text = (CASES / "magic_clean.log").read_text() + "Warning: Fingers may need to be reduced\n"
    found = magic_log.problems(text, "davrin_core")
    assert len(found) == 1 and "not known to be harmless" in found[0]


@pytest.mark.parametrize("content", [None, "", "\n\n"])
def test_missing_or_empty_log_fails(tmp_path, content):
    log = tmp_path / "magic.log"
    if content is not None:
        log.write_text(content)
    assert magic_log.main([str(log), "--cell", "davrin_core"]) == 1
