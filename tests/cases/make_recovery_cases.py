"""Writes the release bench cases, a stiff and an inductive copy of the chip, in the layout of ngspice wrdata.

Run with python3 tests/cases/make_recovery_cases.py, which rewrites the recovery_*.dat files beside it.
"""

from pathlib import Path

import numpy as np

# Every breakpoint lies on the time grid, so the sampled file is exactly the
# piecewise-linear signal: 0.1 us steps up to the stress at 15 us, 0.25 ns steps
# through its edge and 0.05 us steps to the end of the record.
PIECES = [(0, 15e-6, 0.1e-6), (15e-6, 15.05e-6, 0.25e-9), (15.05e-6, 40e-6, 0.05e-6)]

# HBM source current of either copy, the stress with its sign flipped
STRESS = [(0, 0), (15e-6, 0), (15.01e-6, 1.3), (16e-6, 0.01), (40e-6, 0)]


def stiff(release_us, spike_a):
    """Pad and clamp of the copy on a stiff supply: the clamp fires on switch-on and barely on the stress."""
    pad = [(0, 0), (0.1e-6, 3.6), (15e-6, 3.6), (15.05e-6, 4.9), (15.5e-6, 3.6), (40e-6, 3.6)]
    clamp = [(0, 0), (0.1e-6, 1.0), (release_us * 1e-6, 1.0), (release_us * 1e-6 + 0.1e-6, 1e-9), (15e-6, 1e-9),
             (15.05e-6, 0.5), (15.5e-6, 1e-9), (29.95e-6, 3e-7), (30e-6, spike_a), (30.05e-6, 3e-7), (40e-6, 3e-7)]
    return pad, clamp


def inductive(release_us, spike_a):
    """Pad and clamp of the copy behind the supply lead: the clamp takes the stress from 1 ns into the edge."""
    pad = [(0, 0), (0.1e-6, 3.6), (15e-6, 3.6), (15.0015e-6, 6.2), (15.005e-6, 3.0), (15.2e-6, 4.5), (16e-6, 3.6),
           (40e-6, 3.6)]
    clamp = [(0, 0), (0.1e-6, 1.0), (release_us * 1e-6, 1.0), (release_us * 1e-6 + 0.1e-6, 1e-9), (15e-6, 1e-9),
             (15.001e-6, 0), (15.01e-6, 1.25), (16e-6, 0.01), (25e-6, 2e-7), (31.95e-6, 2e-7), (32e-6, spike_a),
             (32.05e-6, 2e-7), (40e-6, 2e-7)]
    return pad, clamp


CASES = {
    # the old single-copy waveform as the stiff copy, which releases later and spikes higher
    "stiff_worse": (stiff(4.9, 4e-6), inductive(3.9, 2.5e-6)),
    "inductive_worse": (stiff(4.9, 4e-6), inductive(5.9, 9e-6)),
}


def held_on():
    """The stiff copy's clamp still conducts when the stress arrives."""
    pad, _ = stiff(4.9, 4e-6)
    clamp = [(0, 0), (0.1e-6, 1.0), (15e-6, 1.0), (15.05e-6, 0.5), (15.5e-6, 1e-9), (40e-6, 3e-7)]
    return pad, clamp


def write_case(path, stiff_copy, inductive_copy):
    time = np.unique(np.round(np.concatenate(
        [np.arange(start, stop + step / 2, step) for start, stop, step in PIECES]), 15))
    signals = {
        "v(stiff_pad)": stiff_copy[0],
        "i(v.xstiff.vclamp)": stiff_copy[1],
        "i(vhbms)": [(t, -value) for t, value in STRESS],
        "v(lead_pad)": inductive_copy[0],
        "i(v.xlead.vclamp)": inductive_copy[1],
        "i(vhbml)": [(t, -value) for t, value in STRESS],
    }
    columns = [time] + [np.interp(time, *zip(*points)) for points in signals.values()]
    with open(path, "w") as file:
        file.write("".join(f" {name:<18}" for name in ["time", *signals]) + "\n")
        for row in zip(*columns):
            file.write("".join(f"{value: .10e} " for value in row) + "\n")


if __name__ == "__main__":
    folder = Path(__file__).parent
    for name, copies in CASES.items():
        write_case(folder / f"recovery_{name}.dat", *copies)
    write_case(folder / "recovery_held_on.dat", held_on(), inductive(5.9, 9e-6))
