"""Figures of the +2 kV VDDD-to-GNDD stress on the VDDD clamp core alone."""

from mirail.measure import crossing_time, peak, read_waveform, value_at_peak

STOP = 2e-6
SIGNALS = ["v(vddd_pad)", "v(vddd)", "i(vhbm)", "i(vclamp)", "v(vddd_port)", "v(gndd_clamp)"]


def measure(folder):
    wave = read_waveform(folder / "hbm_vddd_clamp.dat", SIGNALS, stop=STOP)
    time = wave["time"]
    clamp = wave["i(vclamp)"]
    stress = -wave["i(vhbm)"]
    return {
        "rail_peak_v": peak(time, wave["v(vddd)"])[1],
        "clamp_peak_v": peak(time, wave["v(vddd_port)"] - wave["v(gndd_clamp)"])[1],
        "peak_v": peak(time, wave["v(vddd_pad)"])[1],
        "iclamp_at_peak_a": value_at_peak(time, stress, clamp),
        "turn_on_ns": crossing_time(time, clamp - stress / 2, 0.0, "rise", start=0.1e-9) * 1e9,
    }
