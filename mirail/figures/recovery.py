"""Figures of the release bench: supply switched on, then a 2 kV stress at 15 us, on a stiff and on an inductive supply."""

from mirail.measure import MeasurementError, average, crossing_time, peak, read_waveform, release_time, value_at, window_max, worst

STRESS = 15e-6
STOP = 40e-6
QUIET = 20e-6

# the clamp's draw after the switch-on, averaged over its first microsecond
SWITCH_ON_WINDOW = 1e-6

# The stress is over 2 us after its edge, 13 time constants of the HBM network.
WINDOW = 2e-6

# The turn-on search starts once the stress current has reached this, so that leakage
# around zero before the edge cannot pass for a crossing.
STRESS_STARTED = 10e-3

# pad, clamp current and HBM source current of each copy
COPIES = {
    "stiff": ("v(stiff_pad)", "i(v.xstiff.vclamp)", "i(vhbms)"),
    "inductive": ("v(lead_pad)", "i(v.xlead.vclamp)", "i(vhbml)"),
}


def turn_on_time(time, clamp, stress):
    """Time from the stress edge until the clamp carries half of the stress current, within the stress window."""
    start = crossing_time(time, stress, STRESS_STARTED, "rise", start=STRESS, stop=STRESS + WINDOW)
    share = clamp - stress / 2
    if value_at(time, share, start) >= 0:
        return start - STRESS
    return crossing_time(time, share, 0.0, "rise", start=start, stop=STRESS + WINDOW) - STRESS


def recovery_figures(path):
    """Release, stress and switch-on figures of the two copies in one recovery record."""
    names = [name for signals in COPIES.values() for name in signals]
    wave = read_waveform(path, names, stop=STOP)
    time = wave["time"]
    copies = {copy: (wave[pad], wave[clamp], -wave[source]) for copy, (pad, clamp, source) in COPIES.items()}

    # release from 10 us after the stress, the worse copy
    after = {copy: window_max(time, clamp, STRESS + 10e-6, STOP) * 1e6 for copy, (_, clamp, _) in copies.items()}
    worse, worse_ua = worst(after)
    figures = {
        "iclamp_after_10us_ua": worse_ua,
        "iclamp_after_10us_stiff_ua": after["stiff"],
        "iclamp_after_10us_inductive_ua": after["inductive"],
        "worse_release_inductive": float(worse == "inductive"),
    }

    # stress on the stiff supply
    pad, clamp, _ = copies["stiff"]
    figures["stress_iclamp_peak_a"] = peak(time, clamp, STRESS, STRESS + WINDOW)[1]
    figures["stress_peak_v"] = peak(time, pad, STRESS, STRESS + WINDOW)[1]

    # stress on the inductive supply, taken by the clamp
    pad, clamp, stress = copies["inductive"]
    figures["powered_peak_v"] = peak(time, pad, STRESS, STOP)[1]
    figures["powered_iclamp_peak_a"] = peak(time, clamp, STRESS, STRESS + WINDOW)[1]
    figures["powered_turn_on_ns"] = turn_on_time(time, clamp, stress) * 1e9

    # draw after switch-on, the larger copy
    draw = {copy: average(time, clamp, 0.0, SWITCH_ON_WINDOW) for copy, (_, clamp, _) in copies.items()}
    figures["switch_on_iclamp_a"] = worst(draw)[1]

    # release after switch-on, before the stress arrives, the later copy
    before = time <= STRESS
    try:
        release = {copy: release_time(time[before], clamp[before], QUIET) for copy, (_, clamp, _) in copies.items()}
    except MeasurementError:
        figures["switch_on_released"] = 0.0
    else:
        figures["switch_on_release_us"] = worst(release)[1] * 1e6
    return figures


def measure(folder):
    return recovery_figures(folder / "recovery.dat")
