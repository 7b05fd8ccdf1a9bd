#!/usr/bin/env python3
"""The stamp that every generated figure and results file carries: its commit, and a modified tree."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The generated files themselves are left out of the check, so that make
# datasheet, make records and make plots can run one after another on one
# commit (and make datasheet redraws the core's picture through make all).
GENERATED = (
    "doc/datasheet_*.png",
    "doc/datasheet_*.rst",
    "doc/transimpedance.png",
    "doc/loop_gain.png",
    "doc/records_*.png",
    "doc/records.rst",
    "doc/davrin_core_layout.png",
)

# footer of a picture
FOOTER_INCH = 0.18
FOOTER_POINTS = 7
FOOTER_COLOUR = "0.35"


class StampError(Exception):
    pass


def git(root, *args):
    try:
        done = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    except OSError as error:
        raise StampError(f"git does not run: {error}") from None
    if done.returncode != 0:
        raise StampError(f"git {' '.join(args)} in {root}: {done.stderr.strip() or 'failed'}")
    return done.stdout


def stamp(root=ROOT):
    """'made at 1a2b3c4', with ', tree modified' when anything but the generated files differs."""
    root = Path(root).resolve()
    top = git(root, "rev-parse", "--show-toplevel").strip()
    if Path(top).resolve() != root:
        raise StampError(f"{root} is not the top of a git repository (that is {top})")
    commit = git(root, "rev-parse", "--short=7", "--verify", "HEAD").strip()
    if not commit:
        raise StampError(f"git gave no commit in {root}")
    excluded = [f":(exclude,glob){pattern}" for pattern in GENERATED]
    changes = git(root, "status", "--porcelain", "--untracked-files=all", "--", ".", *excluded)
    return f"made at {commit}" + (", tree modified" if changes.strip() else "")


def footer(figure, text):
    """Lay a matplotlib figure out above a small footer that carries text."""
    height = figure.get_figheight()
    figure.tight_layout(rect=(0, FOOTER_INCH / height, 1, 1))
    figure.text(0.995, 0.03 / height, text, ha="right", va="bottom", fontsize=FOOTER_POINTS,
                color=FOOTER_COLOUR)


def footer_picture(source, target, text, dpi=100):
    """A copy of a PNG made elsewhere, pixel for pixel, with a footer below it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image
    from matplotlib.figure import Figure

    image = matplotlib.image.imread(source)
    rows, columns = image.shape[:2]
    band = round(FOOTER_INCH * dpi)
    figure = Figure(figsize=(columns / dpi, (rows + band) / dpi), dpi=dpi, facecolor="white")
    figure.figimage(image, xo=0, yo=band, origin="upper")
    figure.text(1 - 4 / columns, 3 / (rows + band), text, ha="right", va="bottom", fontsize=FOOTER_POINTS,
                color=FOOTER_COLOUR)
    figure.savefig(target, dpi=dpi, metadata={"Description": text})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stamp.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("show", help="print the stamp")
    picture = commands.add_parser("picture", help="copy a PNG with the stamp in a footer")
    picture.add_argument("source")
    picture.add_argument("target")
    picture.add_argument("--what", default="", help="what made the picture, put before the stamp")
    args = parser.parse_args(argv)
    try:
        text = stamp()
        if args.command == "show":
            print(text)
        else:
            footer_picture(args.source, args.target, f"{args.what}, {text}" if args.what else text)
    except (StampError, OSError) as error:
        sys.exit(f"error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
