"""Figures of the VDDD release bench: supply switched on, then a 2 kV stress at 15 us, on a stiff and on an inductive supply."""

import numpy as np

from mirail import oxide
from mirail.figures.recovery import STOP, STRESS, recovery_figures
from mirail.measure import read_waveform

# devices of the inductive copy whose oxide is measured, with the nets their ports sit on
PROBED = {
    ("level_shifter", "xls"): {"vddd": "vddd", "gndd": "0", "vdda": "vdda", "gnda": "0",
                               "in": "in", "out": "out", "outb": "outb"},
    ("esd12_clamp", "xclamp"): {"vddd": "vddd_port", "gndd": "gndd_clamp"},
}


def powered_oxide(path, out=print):
    """Worst thin-oxide voltage of the inductive copy, before the stress and from its edge on."""
    devices = oxide.probed(PROBED)
    nodes = [node for node in oxide.nodes(devices) if node != "0"]
    wave = read_waveform(path, [f"v(xlead.{node})" for node in nodes], stop=STOP)
    time = wave["time"]
    waves = {node: wave[f"v(xlead.{node})"] for node in nodes} | {"0": np.zeros_like(time)}

    figures = {}
    for name, window in (("switch_on_thin_oxide_v", time < STRESS), ("powered_thin_oxide_v", time >= STRESS)):
        found = oxide.worst(time[window], {node: values[window] for node, values in waves.items()}, devices, "thin")
        figures[name] = found.volts
        out(f"{name}: {found.device}, {found.gate} to {found.other}")
    return figures


def measure(folder):
    return recovery_figures(folder / "recovery_vddd.dat") | powered_oxide(folder / "recovery_vddd_nodes.dat")
