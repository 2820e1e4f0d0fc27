"""Figures of the -2 kV VDDD-to-GNDD stress through the reverse diode alone."""

from mirail.measure import MeasurementError, peak, read_waveform, value_at_peak

STOP = 400e-9
SIGNALS = ["v(vddd_pad)", "v(vddd)", "i(vhbm)", "i(vdiode)"]


def measure(folder):
    wave = read_waveform(folder / "hbm_reverse_diode.dat", SIGNALS, stop=STOP)
    time = wave["time"]

    # the stress drives the rail below GNDD, so every figure is taken reversed
    stress = wave["i(vhbm)"]
    diode = -wave["i(vdiode)"]
    stress_peak = peak(time, stress)[1]
    if stress_peak <= 0:
        raise MeasurementError("the stress current never flows from GNDD to the VDDD pad")
    return {
        "rail_reverse_max_v": peak(time, -wave["v(vddd)"])[1],
        "pad_reverse_max_v": peak(time, -wave["v(vddd_pad)"])[1],
        "stress_peak_a": stress_peak,
        "idiode_at_peak_a": value_at_peak(time, stress, diode),
    }
