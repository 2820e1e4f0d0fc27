import math
import shutil

import numpy as np
import pytest

from mirail.figures import loop
from mirail.measure import MeasurementError, WaveformError

FREQUENCY = np.logspace(3, 11, 401)
S = 2j * np.pi * FREQUENCY
CLEAN_LOG = "Note: Source stepping completed\nNo. of Data Rows : 81\n"


def sweep_folder(tmp_path, cases, points, log=CLEAN_LOG):
    """A run folder with one case a detector voltage; points are (vdet, case, rail, array share)."""
    lines = ["vdet rail array_share"]
    for vdet, name, rail, share in points:
        shutil.copy(cases / f"loop_{name}.dat", tmp_path / f"loop_{vdet}.dat")
        lines.append(f"{vdet} {rail} {share}")
    (tmp_path / "loop_sweep.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def run_folder(tmp_path, cases, name, log=CLEAN_LOG):
    return sweep_folder(tmp_path, cases, [("1.0", name, 1.65, 0.95)], log)


def degrees_atan(ratio):
    return math.degrees(math.atan(ratio))


# known loops, through the two probe runs


def test_single_pole(tmp_path, cases):
    figures = loop.measure(run_folder(tmp_path, cases, "single_pole"))
    crossing = 1e5 * math.sqrt(1000**2 - 1)
    assert figures["unity_gain_hz"] == pytest.approx(crossing, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 - degrees_atan(crossing / 1e5), abs=0.05)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * math.log10(1000 / math.hypot(1, 0.01)), abs=1e-3)


def two_pole_answer():
    # |T| = 1 is a quadratic in f squared
    low, high = 1e5, 50e6
    a, b, c = 1 / (low * high) ** 2, 1 / low**2 + 1 / high**2, 1 - 1000**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - degrees_atan(crossing / low) - degrees_atan(crossing / high)


@pytest.mark.parametrize("name", ["two_pole", "two_pole_reversed"])
def test_two_pole_either_probe_direction(tmp_path, cases, name):
    crossing, margin = two_pole_answer()
    figures = loop.measure(run_folder(tmp_path, cases, name))
    assert figures["unity_gain_hz"] == pytest.approx(crossing, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)


def test_three_pole_margin_is_negative(tmp_path, cases):
    crossing = 1e6 * math.sqrt(1000 ** (2 / 3) - 1)
    figures = loop.measure(run_folder(tmp_path, cases, "three_pole"))
    assert figures["unity_gain_hz"] == pytest.approx(crossing, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * degrees_atan(crossing / 1e6), abs=0.05)


def test_tian_gain_of_a_unilateral_two_port():
    # transconductance gm from b into a, G at a, C at b: T = gm / (G + sC)
    gm, conductance, capacitance = 0.05, 1e-3, 1e-12
    y11, y12, y21, y22 = conductance, gm, 0, S * capacitance
    total = y11 + y12 + y21 + y22
    gain = loop.tian_loop_gain((y11 + y21) / total, -(y11 * y22 - y12 * y21) / total,
                               1 / total, (y11 + y12) / total)
    assert np.allclose(gain, gm / (conductance + S * capacitance), rtol=1e-9)


# margins and crossings


def test_worst_of_several_crossings():
    # a resonance at 100 MHz lifts |T| above 1 again after the first crossing
    w0 = 2 * np.pi * 100e6
    gain = 20 / ((1 + S / (2 * np.pi * 1e6)) * (1 + S / (8 * w0) + (S / w0) ** 2))
    above = np.abs(gain) >= 1
    assert np.count_nonzero(above[:-1] != above[1:]) == 3

    dense = np.logspace(8, 8.5, 200001)
    s = 2j * np.pi * dense
    dense_gain = 20 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (8 * w0) + (s / w0) ** 2))
    last = np.flatnonzero(np.abs(dense_gain) >= 1)[-1]
    margin, crossing = loop.phase_margin(FREQUENCY, gain)
    assert crossing == pytest.approx(dense[last], rel=2e-3)
    assert margin == pytest.approx(180 + math.degrees(np.angle(dense_gain[last])) - 360, abs=2)


def test_flipped_sign_fails():
    gain = -1000 / (1 + S / (2 * np.pi * 1e5))
    with pytest.raises(MeasurementError, match="positive"):
        loop.phase_margin(FREQUENCY, gain)


def test_loop_below_unity_fails():
    gain = 0.5 / (1 + S / (2 * np.pi * 1e5))
    with pytest.raises(MeasurementError, match="stays below 1"):
        loop.phase_margin(FREQUENCY, gain)


def test_loop_above_unity_over_the_sweep_fails():
    gain = 1e9 / (1 + S / (2 * np.pi * 1e3))
    with pytest.raises(MeasurementError, match="stays above 1"):
        loop.phase_margin(FREQUENCY, gain)


def test_poles_in_right_half_plane_fail():
    # a lightly damped pair at 30 MHz mirrored into the right half-plane lifts the phase
    w0 = 2 * np.pi * 30e6
    gain = 300 / ((1 + S / (2 * np.pi * 5e6)) * (1 - S / (5 * w0) + (S / w0) ** 2) * (1 + S / (2 * np.pi * 1e8)))
    with pytest.raises(MeasurementError, match="right half-plane"):
        loop.phase_margin(FREQUENCY, gain)


def test_minimum_phase_of_a_stable_loop():
    gain = 1000 / ((1 + S / (2 * np.pi * 1e5)) * (1 + S / (2 * np.pi * 50e6)))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    assert np.max(np.abs(loop.minimum_phase_deg(FREQUENCY, gain) - phase)) < 2


# files


def test_garbled_file_fails(tmp_path, cases):
    folder = run_folder(tmp_path, cases, "two_pole")
    path = folder / "loop_1.0.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace("e-0", "e-x", 1)
    path.write_text("".join(lines))
    with pytest.raises(WaveformError, match="line 6"):
        loop.measure(folder)


def test_truncated_file_fails(tmp_path, cases):
    folder = run_folder(tmp_path, cases, "two_pole")
    path = folder / "loop_1.0.dat"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(WaveformError, match="truncated"):
        loop.measure(folder)


def test_transient_header_fails(tmp_path, cases):
    folder = run_folder(tmp_path, cases, "two_pole")
    path = folder / "loop_1.0.dat"
    path.write_text(path.read_text().replace("frequency", "time     ", 1))
    with pytest.raises(WaveformError, match="not frequency"):
        loop.measure(folder)


def test_missing_vector_fails(tmp_path, cases):
    folder = run_folder(tmp_path, cases, "two_pole")
    path = folder / "loop_1.0.dat"
    path.write_text(path.read_text().replace("i_iinj", "i_other"))
    with pytest.raises(WaveformError, match="i_iinj"):
        loop.measure(folder)


def test_missing_file_fails(tmp_path, cases):
    folder = run_folder(tmp_path, cases, "two_pole")
    (folder / "loop_1.0.dat").unlink()
    with pytest.raises(WaveformError, match="no such waveform file"):
        loop.measure(folder)


def test_missing_log_fails(tmp_path, cases):
    with pytest.raises(WaveformError, match="simulator log"):
        loop.measure(run_folder(tmp_path, cases, "two_pole", log=None))


def test_transient_operating_point_fails(tmp_path, cases):
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(MeasurementError, match="transient"):
        loop.measure(run_folder(tmp_path, cases, "two_pole", log=log))


# detector sweep


SINGLE_POLE_MARGIN = 180 - degrees_atan(math.sqrt(1000**2 - 1))


RAIL = {"0.6": 1.15, "2.0": 2.75}


@pytest.mark.parametrize("worse", ["0.6", "2.0"])
def test_worst_point_of_the_sweep(tmp_path, cases, worse):
    better = "2.0" if worse == "0.6" else "0.6"
    points = [(worse, "two_pole", RAIL[worse], 0.9), (better, "single_pole", RAIL[better], 0.9)]
    figures = loop.measure(sweep_folder(tmp_path, cases, points))
    _, margin = two_pole_answer()
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["worst_vdet_v"] == float(worse)
    assert figures["worst_rail_v"] == RAIL[worse]
    assert figures["gate_loop_points"] == 2
    assert figures[f"phase_margin_at_{int(float(worse) * 1000)}mv_deg"] == pytest.approx(margin, abs=0.05)
    assert figures[f"phase_margin_at_{int(float(better) * 1000)}mv_deg"] == pytest.approx(SINGLE_POLE_MARGIN, abs=0.05)


def test_point_without_a_gate_loop_is_left_out(tmp_path, cases):
    # inv3 carries 90% of the tail and |T| stays below 1
    points = [("1.0", "single_pole", 1.65, 0.95), ("3.2", "below_unity", 4.0, 0.1)]
    figures = loop.measure(sweep_folder(tmp_path, cases, points))
    assert figures["gate_loop_points"] == 1
    assert figures["phase_margin_deg"] == pytest.approx(SINGLE_POLE_MARGIN, abs=0.05)
    assert "phase_margin_at_3200mv_deg" not in figures


def test_no_gain_where_mn_carries_the_tail_fails(tmp_path, cases):
    points = [("1.0", "single_pole", 1.65, 0.95), ("1.6", "below_unity", 2.3, 0.75)]
    with pytest.raises(MeasurementError, match="det at 1.6 V.*stays below 1"):
        loop.measure(sweep_folder(tmp_path, cases, points))


def test_margin_is_judged_even_where_inv3_carries_the_tail(tmp_path, cases):
    points = [("1.0", "single_pole", 1.65, 0.95), ("2.8", "three_pole", 3.6, 0.1)]
    figures = loop.measure(sweep_folder(tmp_path, cases, points))
    assert figures["worst_vdet_v"] == 2.8
    assert figures["phase_margin_deg"] < 0


def test_sweep_without_a_gate_loop_fails(tmp_path, cases):
    points = [("3.2", "below_unity", 4.0, 0.1)]
    with pytest.raises(MeasurementError, match="no point"):
        loop.measure(sweep_folder(tmp_path, cases, points))


def test_false_operating_point_fails(tmp_path, cases):
    points = [("1.0", "single_pole", 1.65, 0.95), ("2.4", "single_pole", -5.97, -60.98)]
    with pytest.raises(MeasurementError, match="det at 2.4 V settled with the rail at -5.97 V"):
        loop.measure(sweep_folder(tmp_path, cases, points))


def test_listed_point_without_its_file_fails(tmp_path, cases):
    folder = sweep_folder(tmp_path, cases, [("1.0", "single_pole", 1.65, 0.95), ("2.0", "two_pole", 2.75, 0.6)])
    (folder / "loop_2.0.dat").unlink()
    with pytest.raises(WaveformError, match="loop_2.0.dat: no such waveform file"):
        loop.measure(folder)


def test_missing_sweep_list_fails(tmp_path, cases):
    folder = run_folder(tmp_path, cases, "single_pole")
    (folder / "loop_sweep.txt").unlink()
    with pytest.raises(WaveformError, match="no detector sweep list"):
        loop.measure(folder)


@pytest.mark.parametrize("text", [
    "vdet rail\n1.0 1.65\n",
    "vdet rail array_share\n1.0 1.65\n",
    "vdet rail array_share\n1.0 1.65 nan\n",
    "vdet rail array_share\n",
])
def test_garbled_sweep_list_fails(tmp_path, cases, text):
    folder = run_folder(tmp_path, cases, "single_pole")
    (folder / "loop_sweep.txt").write_text(text)
    with pytest.raises(WaveformError):
        loop.measure(folder)
