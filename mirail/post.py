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

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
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
