"""Runs of a clamp's core from the netlist, extracted where it is drawn, through its ports and labelled nets."""

import os

import numpy as np

from mirail.model import fit as fitting
from mirail.model import spice
from mirail.model.clamps import VDDA

# supply step for the detector's RC: small, so the chain stays off
STEP_V = 0.2
RC_RECORD = 12e-6

# current ramp along Mn's own operating path, short against the detector's RC
PATH_PEAK_A = 1.5
PATH_RISE = 100e-9

# fast supply edge for the chain's lag
EDGE_A = 0.3
EDGE_RECORD = 30e-9


# the rail as the benches have it: decoupling, and the array wiring on both sides
def rail(clamp):
    return f"""XCDEC rail 0 cap_cmim w={clamp.decoupling} l={clamp.decoupling}
XRWA rail rail_clamp Rparasitic R=0.04
XRWG ground_clamp 0 Rparasitic R=0.04
Vclamp rail_clamp rail_port 0
XCLAMP rail_port ground_clamp {clamp.cell}
"""


def rc_deck(chip_lines, vdd, clamp=VDDA):
    body = f"""Vsup rail_port 0 pwl 0 {vdd} 1u {vdd} 1.001u {vdd + STEP_V}
XCLAMP rail_port 0 {clamp.cell}"""
    control = f"""tran 2n {1e-6 + RC_RECORD} 0 20n
wrdata rc.dat i(vsup) v(xclamp.det)"""
    return spice.deck(f"{clamp.cell}: supply step for the detector", chip_lines, body, control)


def path_deck(chip_lines, clamp=VDDA):
    body = f"""Iforce 0 rail pwl 0 0 {PATH_RISE} {PATH_PEAK_A}
{rail(clamp)}"""
    control = f"""tran 0.2n {PATH_RISE} 0 0.5n
wrdata path.dat v(rail_port) v(ground_clamp) v(xclamp.gate) i(vclamp)"""
    return spice.deck(f"{clamp.cell}: current ramp along Mn's operating path", chip_lines, body, control)


def edge_deck(chip_lines, clamp=VDDA):
    body = f"""Iforce 0 rail pwl 0 0 1n {EDGE_A}
{rail(clamp)}"""
    control = f"""tran 0.02n {EDGE_RECORD} 0 0.05n
wrdata edge.dat v(rail) v(xclamp.gate)"""
    return spice.deck(f"{clamp.cell}: fast supply edge", chip_lines, body, control)


def runs(folder, vdd, clamp=VDDA):
    """The core's runs on the netlist: supply step, current ramp, fast edge."""
    folder = os.fspath(folder)
    chip = spice.header_lines()
    curves = {}

    spice.run(rc_deck(chip, vdd, clamp), folder, "core_rc")
    data = spice.table(os.path.join(folder, "rc.dat"), "time")
    curves["rc"] = (data["time"], -data["i(vsup)"], data["v(xclamp.det)"])

    spice.run(path_deck(chip, clamp), folder, "core_path")
    data = spice.table(os.path.join(folder, "path.dat"), "time")
    curves["path"] = (data["v(rail_port)"] - data["v(ground_clamp)"],
                      data["v(xclamp.gate)"] - data["v(ground_clamp)"], data["i(vclamp)"])

    spice.run(edge_deck(chip, clamp), folder, "core_edge")
    data = spice.table(os.path.join(folder, "edge.dat"), "time")
    curves["edge"] = (data["time"], data["v(rail)"], data["v(xclamp.gate)"])
    return curves


def fit_rc(time, current, det, supply, step_at=1e-6, settle=2e-6):
    """R and C of the detector after the supply step: the time constant from det, R from the current.

    Once the driver has settled, the supply current is the detector's, (supply - det) / R, over a
    small idle current.
    """
    time, det = fitting.curve(time, det, "det after the step", least=20)
    _, current = fitting.curve(time, current, "supply current after the step", least=20)
    after = time >= step_at + 0.1e-6
    tau, _, _ = fitting.exponential_decay(time[after], det[after])

    late = time >= step_at + settle
    if np.count_nonzero(late) < 10:
        raise fitting.FitError("supply step: fewer than 10 points after the driver settles")
    across = supply - det[late]
    slope, _ = np.polyfit(across, current[late], 1)
    if slope <= 0:
        raise fitting.FitError("supply step: the current does not follow the detector")
    r = 1.0 / slope
    return {"r": float(r), "c": float(tau / r), "tau": float(tau)}


def gate_crossing(time, gate, level):
    """First time the gate passes level."""
    time, gate = fitting.curve(time, gate, "gate after the edge", least=10)
    above = np.nonzero(gate >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise fitting.FitError(f"edge: the gate never passes {level} V")
    i = above[0]
    return float(time[i - 1] + (level - gate[i - 1]) * (time[i] - time[i - 1]) / (gate[i] - gate[i - 1]))


def path_points(vd, vg, current, least_a=0.05):
    """The operating path above least_a, as Mn's drain and gate voltages and drain current."""
    vd = np.asarray(vd, dtype=float)
    keep = np.asarray(current, dtype=float) >= least_a
    if np.count_nonzero(keep) < 10:
        raise fitting.FitError("operating path: fewer than 10 points above the least current")
    return vd[keep], np.asarray(vg, dtype=float)[keep], np.asarray(current, dtype=float)[keep]
