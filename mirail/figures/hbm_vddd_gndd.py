"""Figures of the +2 kV and -2 kV VDDD-to-GNDD stresses on the unpowered chip."""

from pathlib import Path

from mirail import oxide
from mirail.measure import MeasurementError, crossing_time, peak, read_waveform, value_at, value_at_peak, worst

STOP_S = 2e-6

# the copies of the chip: the +2 kV stress with its extra load on out and on outb, and -2 kV
POSITIVE = ("xout", "xoutb")
NEGATIVE = "xneg"

# devices whose oxide is measured, with the nets their ports sit on in the chip
PROBED = {
    ("level_shifter", "xls"): {"vddd": "vddd", "gndd": "gndd", "vdda": "vdda", "gnda": "gnda",
                               "in": "in", "out": "out", "outb": "outb"},
    ("esd12_clamp", "xclamp"): {"vddd": "vddd_port", "gndd": "gndd_clamp"},
}
SIGNALS = {"vddd_pad": "v({copy}.vddd_pad)", "vddd": "v({copy}.vddd)", "gndd": "v({copy}.gndd)",
           "stress": "i(v.{copy}.vhbm)", "iclamp": "i(v.{copy}.vclamp)", "idiode": "i(v.{copy}.vdiode)"}


def probed_devices():
    return oxide.probed(PROBED)


def read_copy(folder, copy, devices):
    nodes = oxide.nodes(devices)
    columns = {name: column.format(copy=copy) for name, column in SIGNALS.items()}
    columns |= {node: f"v({copy}.{node})" for node in nodes if node not in columns}
    wave = read_waveform(Path(folder) / f"hbm_vddd_gndd_{copy}.dat", list(columns.values()), stop=STOP_S)
    signals = {name: wave[column] for name, column in columns.items()}
    signals["stress"] = -signals["stress"]
    return wave["time"], signals


def turn_on(time, signals):
    """Time at which the clamp first carries half of the stress current, and the rail then."""
    at = crossing_time(time, signals["iclamp"] - signals["stress"] / 2, 0.0, "rise", start=0.1e-9)
    return at, value_at(time, signals["vddd"] - signals["gndd"], at)


def measure(folder, out=print):
    devices = probed_devices()
    copies = {copy: read_copy(folder, copy, devices) for copy in POSITIVE + (NEGATIVE,)}
    figures = {}

    # +2 kV: oxide, clamp current and turn-on, the worse copy
    positive = {copy: copies[copy] for copy in POSITIVE}
    for kind in ("thin", "thick"):
        found = {copy: oxide.worst(time, signals, devices, kind) for copy, (time, signals) in positive.items()}
        worse = worst({copy: sample.volts for copy, sample in found.items()})[0]
        figures[f"{kind}_oxide_max_v"] = found[worse].volts
        out(f"worst {kind} oxide: {found[worse].device}, {found[worse].gate} to {found[worse].other} (copy {worse})")

    at_peak = {copy: value_at_peak(time, signals["stress"], signals["iclamp"])
               for copy, (time, signals) in positive.items()}
    figures["iclamp_at_peak_a"] = worst(at_peak, largest=False)[1]
    for name, high in (("peak_v", "vddd_pad"), ("rail_peak_v", "vddd")):
        highest = {copy: peak(time, signals[high] - signals["gndd"])[1]
                   for copy, (time, signals) in positive.items()}
        figures[name] = worst(highest)[1]

    # A clamp that never takes half of the stress current has no turn-on time.
    try:
        turns = {copy: turn_on(time, signals) for copy, (time, signals) in positive.items()}
    except MeasurementError:
        figures["turned_on"] = 0.0
    else:
        later = worst({copy: at for copy, (at, _) in turns.items()})[0]
        figures |= {"turned_on": 1.0, "turn_on_ns": turns[later][0] * 1e9, "rail_at_turn_on_v": turns[later][1]}

    # -2 kV: the pads go negative, so the peak is the lowest pad voltage
    time, signals = copies[NEGATIVE]
    figures["negative_peak_v"] = -peak(time, signals["gndd"] - signals["vddd_pad"])[1]
    figures["negative_idiode_a"] = -peak(time, -signals["idiode"])[1]
    figures["negative_iclamp_a"] = value_at_peak(time, -signals["stress"], signals["iclamp"])
    for kind in ("thin", "thick"):
        found = oxide.worst(time, signals, devices, kind)
        figures[f"negative_{kind}_oxide_max_v"] = found.volts
        out(f"worst {kind} oxide at -2 kV: {found.device}, {found.gate} to {found.other}")
    return figures
