"""Figures of the glink bench: ground link leakage at +-0.3 V, link voltage at 1.29 A, and the
substrate junctions of the drawn wells at the +0.3 V offset."""

from pathlib import Path

from mirail.measure import MeasurementError, average, read_waveform

OFFSET_V = 0.3
STOP_S = 82e-6
LEAK_WINDOWS_S = {"pos": (31e-6, 41e-6), "neg": (72e-6, 82e-6)}
STRESS_WINDOW_S = (1.5e-6, 2e-6)

# the two halves of a leakage window must agree to this fraction, or the link has not settled
SETTLE_TOLERANCE = 0.02

# sense source of each well's junction, by the ground the substrate sits on
WELLS = ("a1", "a2", "b1", "b2")
JUNCTIONS = {"gnda": {well: f"i(vj{well})" for well in WELLS},
             "gndd": {well: f"i(vk{well})" for well in WELLS}}


def settled_current(time, voltage, current, window, sign):
    start, stop = window
    offset = average(time, voltage, start, stop)
    expected = OFFSET_V if sign == "pos" else -OFFSET_V
    if abs(offset - expected) > 0.01 * OFFSET_V:
        raise MeasurementError(f"link at {offset:.4g} V from {start:g} to {stop:g} s, not {expected:g} V")

    middle = (start + stop) / 2
    early = average(time, current, start, middle)
    late = average(time, current, middle, stop)
    if abs(late - early) > SETTLE_TOLERANCE * abs(late) + 1e-12:
        raise MeasurementError(
            f"leakage at {expected:g} V has not settled: {early * 1e6:.4g} uA then {late * 1e6:.4g} uA")
    return abs(average(time, current, start, stop)) * 1e6


def junctions(folder):
    """Current from the substrate into each well in uA, forward positive, at GNDA 0.3 V above GNDD."""
    names = [name for sources in JUNCTIONS.values() for name in sources.values()]
    waves = read_waveform(Path(folder) / "glink_wells.dat", names, stop=STOP_S)
    start, stop = LEAK_WINDOWS_S["pos"]
    figures = {}
    for ground, sources in JUNCTIONS.items():
        for well, name in sources.items():
            figures[f"junction_{well}_sub_{ground}_ua"] = average(waves["time"], waves[name], start, stop) * 1e6
        figures[f"junctions_sub_{ground}_ua"] = sum(figures[f"junction_{well}_sub_{ground}_ua"] for well in WELLS)
    return figures


def measure(folder):
    folder = Path(folder)

    # leakage
    waves = read_waveform(folder / "glink.dat", ["v(gnda)", "i(vsense)"], stop=STOP_S)
    time, voltage, current = waves["time"], waves["v(gnda)"], waves["i(vsense)"]
    ileak = {sign: settled_current(time, voltage, current, window, sign)
             for sign, window in LEAK_WINDOWS_S.items()}

    # stress
    stress = read_waveform(folder / "glink_stress.dat", ["v(pos)", "v(neg)"], stop=STOP_S)
    start, stop = STRESS_WINDOW_S
    vlink_pos = average(stress["time"], stress["v(pos)"], start, stop)
    vlink_neg = average(stress["time"], stress["v(neg)"], start, stop)

    return {
        "ileak_ua": max(ileak.values()),
        "ileak_pos_ua": ileak["pos"],
        "ileak_neg_ua": ileak["neg"],
        "vlink_pos_v": vlink_pos,
        "vlink_neg_v": vlink_neg,
        **junctions(folder),
    }
