"""Writes the loop-gain cases in the layout of ngspice wrdata for an AC plot.

Run with python3 tests/cases/make_loop_cases.py, which rewrites the loop_*.dat files beside it.
"""

from pathlib import Path

import numpy as np

FREQUENCY = np.logspace(3, 11, 81)

# Each case is the two-port seen across the broken wire: a conductance at the driver
# side a, a capacitance at the array side b, and a transadmittance from b to a
# chosen so that the loop gain is exactly the case's T. The files hold what the two
# runs of the bench would read for that two-port.
CONDUCTANCE = 1e-3
CAPACITANCE = 1e-12


def single_pole(s):
    return 1000 / (1 + s / (2 * np.pi * 1e5))


def two_pole(s):
    return 1000 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 50e6)))


def three_pole(s):
    return 1000 / (1 + s / (2 * np.pi * 1e6)) ** 3


def below_unity(s):
    return 0.3 / (1 + s / (2 * np.pi * 1e5))


CASES = {
    "single_pole": (single_pole, False),
    "two_pole": (two_pole, False),
    "two_pole_reversed": (two_pole, True),
    "three_pole": (three_pole, False),
    "below_unity": (below_unity, False),
}


def probe_readings(loop_gain, reversed_probe=False):
    """v and i of the Tian probe in both runs, i into the + terminal of the voltage probe."""
    s = 2j * np.pi * FREQUENCY
    y11 = CONDUCTANCE + 0 * s
    y22 = s * CAPACITANCE
    y12 = loop_gain(s) * (y11 + y22)
    y21 = 0 * s
    if reversed_probe:
        y11, y22, y12, y21 = y22, y11, y21, y12
    total = y11 + y12 + y21 + y22
    return {
        "v_vinj": (y11 + y21) / total,
        "i_vinj": -(y11 * y22 - y12 * y21) / total,
        "v_iinj": 1 / total,
        "i_iinj": (y11 + y12) / total,
    }


def write_case(path, vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [FREQUENCY]
    for values in vectors.values():
        columns += [values.real, values.imag]
    with open(path, "w") as file:
        file.write("".join(f" {name:<14}" for name in names) + "\n")
        for row in zip(*columns):
            file.write("".join(f"{value: .7e} " for value in row) + "\n")


if __name__ == "__main__":
    folder = Path(__file__).parent
    for name, (loop_gain, reversed_probe) in CASES.items():
        write_case(folder / f"loop_{name}.dat", probe_readings(loop_gain, reversed_probe))
