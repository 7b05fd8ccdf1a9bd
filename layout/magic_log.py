#!/usr/bin/env python3
"""Fails the layout build on any line of Magic's log that is not known to be harmless."""

import argparse
import re
import sys
from pathlib import Path

# what Magic and the kit print when a call fails; Magic goes on after each of these
FAILED = [
    (r"^Error parsing ", "a Tcl error stopped the script"),
    (r"must be |can't be more than", "the kit's generator or draw procedure refused a value"),
    (r"^Couldn't find a cell use", "a cell use is missing"),
    (r"^Unrecognized layer|^Unknown layer", "an unknown layer"),
    (r"^Can't place a cell|isn't a child of the edit cell", "a cell was not placed"),
    (r"^No import routine", "no such device in the kit"),
    (r"may need to be reduced to prevent tap distance|to avoid tap spacing violation", "a tap rule at risk"),
]

# start-up, the snap setting's notice, the generators' diagnostics and gds write
HARMLESS = [
    r"$",
    r"Magic \d+\.\d+ revision \d+ - Compiled on ",
    r"Starting magic under Tcl interpreter$",
    r"Using the terminal as the console\.$",
    r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues",
    r"Using NULL graphics device\.$",
    r"Processing system \.magicrc file$",
    r"Switching to \w+ tool\.$",
    r"Sourcing design \.magicrc for technology \S+ \.\.\.$",
    r"\d+ Magic internal units = \d+ Lambda$",
    r"Input style \S+: scaleFactor=\d+, multiplier=\d+$",
    r"The following types are not handled by extraction and will be treated as non-electrical types:$",
    r"    ubm\s*$",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling$",
    r"Loading \S+ Device Generator Menu \.\.\.$",
    r'Loading "[^"]+" from command line\.$',
    r"Warning:  snap setting is also changing units\.  This usage is deprecated$",
    r'and may be removed in the future\.  Use "units" to change units, and$',
    r"change units before setting snap to keep this message from appearing\.$",
    r"Diagnostic: Device bounding box e( -?\d+(\.\d+)?(e-?\d+)?){4} \(um\)$",
    r"   Generating output for cell \S+$",
    r'Using technology "\S+", version \S+$',
]


def problems(text, cell=None):
    """Each line that fails, with its number and what it means; empty when the log is clean."""
    found = []
    written = False
    for number, line in enumerate(text.split("\n"), 1):
        line = line.rstrip("\r")
        if cell and line == f"   Generating output for cell {cell}":
            written = True
        failed = next((what for pattern, what in FAILED if re.search(pattern, line)), None)
        if failed:
            found.append(f"line {number}: {failed}: {line.strip()}")
        elif not any(re.match(pattern, line) for pattern in HARMLESS):
            found.append(f"line {number}: a line not known to be harmless: {line.strip()}")
    if cell and not written:
        found.append(f"Magic wrote no output for {cell}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--cell", help="the top cell, whose gds write must be in the log")
    args = parser.parse_args(argv)
    try:
        text = Path(args.log).read_text(errors="replace")
    except OSError as error:
        print(f"error: cannot read {args.log}: {error}", file=sys.stderr)
        return 1
    if not text.strip():
        print(f"error: {args.log} is empty", file=sys.stderr)
        return 1
    found = problems(text, args.cell)
    for line in found:
        print(f"error: {args.log}, {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
