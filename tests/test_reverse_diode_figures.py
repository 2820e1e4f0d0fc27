import pytest

from mirail.figures import hbm_reverse_diode
from mirail.measure import MeasurementError, WaveformError
from waves import grid, shape, write

TIME = grid((0, 20e-9, 0.1e-9), (20e-9, 400e-9, 5e-9))


def reverse_wave(tmp_path, flip=False, stop=400e-9):
    time = TIME[TIME <= stop]
    stress = shape(time, [(0, 0), (10e-9, 1.29), (400e-9, 0.1)])
    diode = shape(time, [(0, 0), (2e-9, 0.2), (10e-9, 1.25), (400e-9, 0.1)])
    rail = shape(time, [(0, 0), (3e-9, -1.2), (10e-9, -1.0), (400e-9, -0.6)])
    pad = shape(time, [(0, 0), (10e-9, -1.65), (400e-9, -0.7)])
    sign = -1 if flip else 1
    write(tmp_path / "hbm_reverse_diode.dat", time, {
        "v(vddd_pad)": sign * pad, "v(vddd)": sign * rail, "i(vhbm)": sign * stress, "i(vdiode)": -sign * diode})


def test_reverse_figures(tmp_path):
    reverse_wave(tmp_path)
    figures = hbm_reverse_diode.measure(tmp_path)
    # the rail's edge overshoot, not its value at the current peak
    assert figures["rail_reverse_max_v"] == pytest.approx(1.2)
    assert figures["pad_reverse_max_v"] == pytest.approx(1.65)
    assert figures["stress_peak_a"] == pytest.approx(1.29)
    assert figures["idiode_at_peak_a"] == pytest.approx(1.25)


def test_positive_stress_fails(tmp_path):
    reverse_wave(tmp_path, flip=True)
    with pytest.raises(MeasurementError, match="never flows"):
        hbm_reverse_diode.measure(tmp_path)


def test_truncated_record_fails(tmp_path):
    reverse_wave(tmp_path, stop=200e-9)
    with pytest.raises(WaveformError, match="truncated"):
        hbm_reverse_diode.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        hbm_reverse_diode.measure(tmp_path)
