"""Figures of the loop bench: loop gain of the tail regulation loop by Tian's method, and its worst phase margin over the detector sweep."""

from pathlib import Path

import numpy as np

from mirail.measure import NUMBER, MeasurementError, WaveformError, read_table

COLUMNS = ["v_vinj", "i_vinj", "v_iinj", "i_iinj"]

# detector voltages of the sweep, the rail at each and Mn's share of the tail, one loop_VDET.dat a point
SWEEP = "loop_sweep.txt"
SWEEP_HEADER = ["vdet", "rail", "array_share"]

# below this share of the tail in Mn, a point may have no loop through the gate
GATE_LOOP_SHARE = 0.5

# A phase this far ahead of the minimum-phase value means poles in the right half-plane.
RHP_LEAD_DEG = 90.0

# Bode's integral runs this far past each end of the sweep
PAD_DECADES = 6


def read_ac(path, names):
    """Frequency and complex vectors from an ngspice wrdata file of an AC plot.

    wrdata writes the frequency once, then the real and imaginary parts of each
    vector under its name repeated.
    """
    header, data = read_table(path, "frequency")
    pairs = [name.lower() for name in header[1:]]
    if len(pairs) % 2 or pairs[0::2] != pairs[1::2]:
        raise WaveformError(f"{path}: header '{' '.join(header)}' is not frequency and re/im pairs")
    vectors = pairs[0::2]
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} in header '{' '.join(header)}'")

    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: frequency is not positive and increasing")
    columns = {}
    for name in names:
        index = 1 + 2 * vectors.index(name.lower())
        columns[name] = data[:, index] + 1j * data[:, index + 1]
    return frequency, columns


def tian_loop_gain(v_vinj, i_vinj, v_iinj, i_iinj):
    """Loop gain T from the two runs of a Tian probe, positive for negative feedback.

    v is the voltage at the probe's + node and i the current into the + terminal
    of the series voltage source, in the run with 1 V in series (vinj) and in the
    run with 1 A into the + node (iinj). Tian's T does not depend on which way the
    probe faces.
    """
    x = 2 * (i_vinj * v_iinj - v_vinj * i_iinj) + v_vinj + i_iinj
    return x / (1 - x)


def minimum_phase_deg(frequency, gain):
    """Phase in degrees that a stable minimum-phase function with magnitude gain has (Bode's gain-phase integral)."""
    u = np.log(frequency)
    level = np.log(np.abs(gain))

    # ends extended along their slopes
    step = np.median(np.diff(u))
    pad = np.arange(1, int(PAD_DECADES * np.log(10) / step) + 1) * step
    span = min(5, len(u) - 1)
    low_slope = (level[span] - level[0]) / (u[span] - u[0])
    high_slope = (level[-1] - level[-1 - span]) / (u[-1] - u[-1 - span])
    u_all = np.concatenate((u[0] - pad[::-1], u, u[-1] + pad))
    level_all = np.concatenate((level[0] - low_slope * pad[::-1], level, level[-1] + high_slope * pad))

    middle = (u_all[1:] + u_all[:-1]) / 2
    slope = np.diff(level_all) / np.diff(u_all)
    kernel = np.log(1 / np.tanh(np.abs(middle[None, :] - u[:, None]) / 2))
    return np.degrees(kernel @ (slope * np.diff(u_all)) / np.pi)


def phase_margin(frequency, gain):
    """Smallest phase margin over the unity-gain crossings of gain, with its frequency."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(
            f"T has a phase of {phase[0]:.0f} deg at {frequency[0]:.3g} Hz: the feedback is positive, "
            "or the probe's sign is flipped")

    # Poles in the right half-plane come from a loop inside the loop that is unstable
    # on its own. They lift the phase, and a margin read from it would look healthy.
    lead = phase - minimum_phase_deg(frequency, gain)
    if np.max(lead) > RHP_LEAD_DEG:
        index = int(np.argmax(lead > RHP_LEAD_DEG))
        raise MeasurementError(
            f"T leads the minimum-phase phase of its magnitude by {lead[index]:.0f} deg at "
            f"{frequency[index]:.3g} Hz: T has poles in the right half-plane, so the loop is at best "
            "conditionally stable and no phase margin applies")

    # crossings, interpolated in log frequency
    level = np.log10(np.abs(gain))
    above = level >= 0
    hits = np.flatnonzero(above[:-1] != above[1:])
    if not hits.size:
        side = "above" if above[0] else "below"
        raise MeasurementError(
            f"|T| stays {side} 1 from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, so there is no unity-gain crossing")
    fraction = -level[hits] / (level[hits + 1] - level[hits])
    logf = np.log10(frequency)
    crossings = 10 ** (logf[hits] + fraction * (logf[hits + 1] - logf[hits]))
    margins = 180 + phase[hits] + fraction * (phase[hits + 1] - phase[hits])
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(crossings[worst])


def read_sweep(folder):
    """Points of the detector sweep as the deck wrote them: (label, vdet, rail, array share)."""
    path = Path(folder) / SWEEP
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no detector sweep list") from None
    if not lines or lines[0].split() != SWEEP_HEADER:
        raise WaveformError(f"{path}: no header '{' '.join(SWEEP_HEADER)}'")

    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(SWEEP_HEADER) or not all(NUMBER.fullmatch(field) for field in fields):
            raise WaveformError(f"{path}: line {number} is not {', '.join(SWEEP_HEADER)}: '{line}'")
        label = fields[0]
        vdet, rail, share = (float(field) for field in fields)

        # The loop holds the rail at det over the first stage's ratio, which is below 1.
        if not rail > vdet:
            raise MeasurementError(
                f"{path}: det at {label} V settled with the rail at {rail:g} V, not above det, "
                "so the operating point is not the regulating one")
        points.append((label, vdet, rail, share))
    if not points:
        raise WaveformError(f"{path}: the sweep has no points")
    return points


def point_gain(folder, label):
    frequency, columns = read_ac(Path(folder) / f"loop_{label}.dat", COLUMNS)
    return frequency, tian_loop_gain(*(columns[name] for name in COLUMNS))


def measure(folder):
    folder = Path(folder)

    # operating points
    log = folder / "run.log"
    if not log.is_file():
        raise WaveformError(f"{log}: no simulator log, so the operating point cannot be checked")
    if "transient op" in log.read_text(encoding="utf-8", errors="replace").lower():
        raise MeasurementError(f"{log}: an operating point fell back to a transient one")

    # margin at each detector voltage
    results = {}
    for label, vdet, rail, share in read_sweep(folder):
        frequency, gain = point_gain(folder, label)

        # Where the driver's own inv3 carries most of the tail, the gate sits below Mn's
        # threshold and no loop closes through it. Such a point is left out only if |T|
        # stays below 1 there, since a margin that can be read is always judged.
        if share < GATE_LOOP_SHARE and np.max(np.abs(gain)) < 1:
            continue
        try:
            margin, crossing = phase_margin(frequency, gain)
        except MeasurementError as error:
            raise MeasurementError(f"det at {label} V: {error}") from None
        results[vdet] = (rail, margin, crossing, float(20 * np.log10(np.abs(gain[0]))))
    if not results:
        raise MeasurementError(f"{folder}: no point of the sweep has a loop through the gate")

    # the worst point
    worst_vdet = min(results, key=lambda vdet: results[vdet][1])
    rail, margin, crossing, dc_gain = results[worst_vdet]
    figures = {
        "phase_margin_deg": margin,
        "worst_vdet_v": worst_vdet,
        "worst_rail_v": rail,
        "unity_gain_hz": crossing,
        "dc_loop_gain_db": dc_gain,
        "gate_loop_points": float(len(results)),
    }
    for vdet, (_, margin, _, _) in sorted(results.items()):
        figures[f"phase_margin_at_{round(vdet * 1000)}mv_deg"] = margin
    return figures
