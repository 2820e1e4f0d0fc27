"""Waveform files and shapes for the figure tests."""

import numpy as np


def write(path, time, signals):
    names = ["time", *signals]
    columns = [time, *signals.values()]
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def shape(time, points):
    """Piecewise-linear signal through (time, value) points."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def grid(*pieces):
    """Sample times: each piece is (start, stop, step); breakpoints fall on samples."""
    return np.unique(np.round(np.concatenate([np.arange(start, stop + step / 2, step) for start, stop, step in pieces]), 15))
