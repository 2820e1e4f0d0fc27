"""Figures of the 0.1 ms VDDA power-up ramp."""

from mirail.measure import peak, read_waveform, value_at

STOP = 120e-6


def ramp_figures(path, rail):
    """Highest clamp current over the ramp record, with the rail's pad voltage then and at the end."""
    pad = f"v({rail}_pad)"
    wave = read_waveform(path, [pad, "i(vclamp)"], stop=STOP)
    time, clamp = wave["time"], wave["i(vclamp)"]
    at, highest = peak(time, clamp)
    return {
        "iclamp_max_ua": highest * 1e6,
        f"{rail}_at_max_v": value_at(time, wave[pad], at),
        f"{rail}_end_v": value_at(time, wave[pad], STOP),
    }


def measure(folder):
    return ramp_figures(folder / "ramp.dat", "vdda")
