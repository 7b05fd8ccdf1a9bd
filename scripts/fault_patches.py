#!/usr/bin/env python3
"""Writes the planted faults of the drawn core as patches of layout/davrin_core.tcl as it now stands."""

import argparse
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "layout/davrin_core.tcl"
WELL_TIE = "via mcon $fb_x $ring_bottom"
NOTE = "Written by scripts/fault_patches.py from layout/davrin_core.tcl (make fault-patches)."

FAULTS = {
    "rf_well_on_vss": {
        "header": """\
Deliberate test bug: the ring of the n-well under Rf is tied to the vss bus
instead of to fb, so every segment's body sits on vss and Rf becomes a delay
line over a grounded well. LVS passes, since signoff does not compare the
body terminals of resistors. The body check (benches/bodies.py, row
resistor_bodies) must find all 16 segments off fb.
""",
        "delete": [WELL_TIE],
        "after": {"set fb_xs [list $fb_x]": [
            "set well_x [lindex $segment_x end]",
            "vwire m1 $well_x $ring_bottom $vss_y $stub_width",
            "via via1 $well_x $vss_y",
            "lappend vss_xs $well_x",
        ]},
    },
    "rf_well_open": {
        "header": """\
Deliberate test bug: the contact that ties the ring of the n-well under Rf
to fb is left out, so the well and the two dummy segments on it float. LVS
passes, since signoff does not compare the body terminals of resistors and
drops shorted dummies. The body check (benches/bodies.py, row
resistor_bodies) must find all 16 segments and both dummies on a net that
the schematic does not have.
""",
        "delete": [WELL_TIE],
        "after": {},
    },
}


class FaultError(Exception):
    pass


def planted(lines, fault):
    """The script's lines with the fault's lines deleted and inserted; each anchor must stand exactly once."""
    out = list(lines)
    for anchor in fault["delete"] + list(fault["after"]):
        if out.count(anchor + "\n") != 1:
            raise FaultError(f"'{anchor}' stands {out.count(anchor + chr(10))} times in {SCRIPT}, not once")
    for anchor, added in fault["after"].items():
        index = out.index(anchor + "\n") + 1
        out[index:index] = [line + "\n" for line in added]
    for anchor in fault["delete"]:
        out.remove(anchor + "\n")
    return out


def patch(text, name):
    fault = FAULTS[name]
    lines = text.splitlines(keepends=True)
    diff = difflib.unified_diff(lines, planted(lines, fault), f"a/{SCRIPT}", f"b/{SCRIPT}")
    return fault["header"] + NOTE + "\n\n" + "".join(diff)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="only compare with the patches in tests/faults")
    args = parser.parse_args(argv)
    text = (ROOT / SCRIPT).read_text()
    stale = []
    try:
        for name in FAULTS:
            path = ROOT / "tests" / "faults" / f"{name}.patch"
            written = patch(text, name)
            if args.check:
                if not path.is_file() or path.read_text() != written:
                    stale.append(str(path.relative_to(ROOT)))
            else:
                path.write_text(written)
    except FaultError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if stale:
        print(f"error: not as {SCRIPT} now gives: {', '.join(stale)}; run make fault-patches", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
