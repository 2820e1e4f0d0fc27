"""Figures of the fold bench: where the drain current of Mn, alone and in the core, jumps."""

import numpy as np

from mirail.measure import MeasurementError, WaveformError, read_table

# A 10 mV gate step multiplies a smooth subthreshold current by 1.5 at most (60 mV a decade),
# and a 5 mV drain step far less, so a factor of 2 between neighbours is a fold.
FOLD_RATIO = 2.0

# below this the currents are junction leakage and their ratios mean nothing
FLOOR_A = 1e-6


def columns(path, names):
    header, data = read_table(path, "v-sweep")
    lowered = [name.lower() for name in header]
    missing = [name for name in names if name not in lowered]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in header '{' '.join(header)}'")
    return [data[:, lowered.index(name)] for name in names]


def jumps(current):
    """Indices i where current[i + 1] is more than FOLD_RATIO times current[i], above the floor."""
    low, high = current[:-1], current[1:]
    return np.nonzero((np.abs(low) > FLOOR_A) & (np.abs(high) > FOLD_RATIO * np.abs(low)))[0]


def measure(folder):
    vds, vgs, drain = columns(folder / "fold_mn.dat", ["vds", "vgs", "id"])
    drains = np.unique(np.round(vds, 6))
    if len(drains) < 2:
        raise MeasurementError("the Mn sweep has fewer than two drain voltages")

    figures = {}
    folded = {}
    for voltage in drains:
        step = np.isclose(vds, voltage, atol=1e-6)
        order = np.argsort(vgs[step])
        gate, current = vgs[step][order], drain[step][order]
        found = jumps(current)
        if len(found):
            first = found[0]
            folded[voltage] = (gate[first + 1], current[first + 1] / current[first])
    figures["mn_folds"] = float(len(folded))
    if folded:
        lowest, highest = min(folded), max(folded)
        figures["mn_fold_vds_v"] = float(lowest)
        figures["mn_fold_vgs_at_lowest_v"] = float(folded[lowest][0])
        figures["mn_fold_vgs_at_top_v"] = float(folded[highest][0])
        figures["mn_fold_jump_max"] = float(max(ratio for _, ratio in folded.values()))

    top = np.isclose(vds, drains[-1], atol=1e-6)
    figures["mn_off_at_top_ua"] = float(drain[top][np.argmin(vgs[top])]) * 1e6

    vdda, core = columns(folder / "fold_core.dat", ["v-sweep", "icore"])
    if np.any(np.diff(vdda) <= 0):
        raise WaveformError(f"{folder / 'fold_core.dat'}: the supply sweep is not increasing")
    core_jumps = jumps(core)
    figures["core_folds"] = float(len(core_jumps))
    if len(core_jumps):
        figures["core_fold_v"] = float(vdda[core_jumps[0] + 1])
    figures["core_at_top_ua"] = float(core[-1]) * 1e6
    return figures
