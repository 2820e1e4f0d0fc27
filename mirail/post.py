"""Post step of a bench: reads the waveforms in $SIGNOFF_DIR and prints its figures for signoff."""

import argparse
import importlib
import math
import os
import sys
from pathlib import Path

from mirail.measure import MeasurementError, WaveformError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.post")
    parser.add_argument("bench")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    folder = run_folder(options, "post")
    if not folder:
        return 2
    try:
        module = importlib.import_module(f"mirail.figures.{options.bench}")
    except ModuleNotFoundError as error:
        # A figures module that fails on its own imports must not read as a missing bench.
        if error.name != f"mirail.figures.{options.bench}":
            raise
        print(f"post: no figures module for bench {options.bench}", file=sys.stderr)
        return 2

    try:
        figures = module.measure(Path(folder))
    except (WaveformError, MeasurementError) as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1

    return report(figures, f"post {options.bench}")


def run_folder(options, label):
    """The run folder, --dir or else $SIGNOFF_DIR; None, with a message, when neither is given."""
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{label}: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
    return folder


def command_main(prog, label, run, errors, argv=None):
    """main() of a command bench: run(folder) in the run folder, its figures printed for signoff,
    and a non-zero status when a simulation or measurement fails."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    folder = run_folder(parser.parse_args(argv), label)
    if not folder:
        return 2
    try:
        figures = run(folder)
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return report(figures, label)


def report(figures, label):
    """Print the figures as signoff reads them; 1 when one is not a finite number, a failed measurement."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{label}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
