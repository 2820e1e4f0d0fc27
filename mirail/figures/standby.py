"""Figures of the standby bench."""

from mirail.measure import average, read_waveform

SETTLED = 20e-6
STOP = 40e-6


def standby_figures(path, rail):
    """Idle clamp current and the rail's pad voltage, averaged once the supply has settled."""
    pad = f"v({rail}_pad)"
    wave = read_waveform(path, [pad, "i(vclamp)"], stop=STOP)
    time = wave["time"]
    return {
        "idd_ua": average(time, wave["i(vclamp)"], SETTLED, STOP) * 1e6,
        f"{rail}_v": average(time, wave[pad], SETTLED, STOP),
    }


def measure(folder):
    return standby_figures(folder / "standby.dat", "vdda")
