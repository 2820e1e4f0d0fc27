"""Stress-matrix waveform files and deck elements for the matrix tests."""

import numpy as np

from mirail import matrix

STEPS = 401
PEAK_S = 10e-9


def shape():
    time = np.linspace(0.0, matrix.RECORD_S, STEPS)
    return time, np.where(time < PEAK_S, time / PEAK_S, np.exp(-(time - PEAK_S) / 150e-9))


def write_copy(folder, case, copy, levels, chip, sign=1):
    """One copy's file: each level scales a 10 ns rise and 150 ns decay, an array is taken as it is,
    and a node or current with no level stays at 0."""
    time, pulse = shape()
    columns = [time]
    for key in chip.nodes + list(chip.currents):
        level = levels.get(key, 0.0)
        columns.append(sign * level * pulse if np.isscalar(level) else np.asarray(level))
    header = " ".join(["time"] + chip.vectors(copy))
    rows = "\n".join(" ".join(f"{value:.7e}" for value in row) for row in np.column_stack(columns))
    (folder / f"{case}_{copy}.dat").write_text(f"{header}\n{rows}\n")


def write_case(folder, case, first, second, chip, sign=1):
    write_copy(folder, case, "out", first, chip, sign)
    write_copy(folder, case, "outb", second, chip, sign)


def elements(deck_text):
    """Nodes of each V, R and I element of a deck, by lower-case name."""
    found = {}
    for line in deck_text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "VvRrIi":
            found[fields[0].lower()] = fields[1:]
    return found
