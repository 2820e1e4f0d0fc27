import pytest

from mirail.figures import hbm_vddd_clamp
from mirail.measure import MeasurementError, WaveformError
from waves import grid, shape, write

TIME = grid((0, 20e-9, 0.1e-9), (20e-9, 2e-6, 10e-9))


def stress_wave(tmp_path, flip=False):
    time = TIME
    stress = shape(time, [(0, 0), (10e-9, 1.3), (1e-6, 0.01), (2e-6, 0)])
    clamp = shape(time, [(0, 0), (1e-9, 0), (1.1e-9, 0.2), (10e-9, 1.25), (1e-6, 0.01), (2e-6, 0)])
    pad = shape(time, [(0, 0), (10e-9, 2.8), (2e-6, 0.5)])
    rail = shape(time, [(0, 0), (10e-9, 2.1), (2e-6, 0.4)])
    port = shape(time, [(0, 0), (10e-9, 2.05), (2e-6, 0.4)])
    ground = shape(time, [(0, 0), (10e-9, 0.05), (2e-6, 0)])
    write(tmp_path / "hbm_vddd_clamp.dat", time, {
        "v(vddd_pad)": pad, "v(vddd)": rail, "i(vhbm)": stress if flip else -stress, "i(vclamp)": clamp,
        "v(vddd_port)": port, "v(gndd_clamp)": ground})


def test_figures(tmp_path):
    stress_wave(tmp_path)
    figures = hbm_vddd_clamp.measure(tmp_path)
    assert figures["rail_peak_v"] == pytest.approx(2.1)
    # across the clamp's own ports, its ground side lifted by the wiring
    assert figures["clamp_peak_v"] == pytest.approx(2.0)
    assert figures["peak_v"] == pytest.approx(2.8)
    assert figures["iclamp_at_peak_a"] == pytest.approx(1.25)
    # clamp minus half the stress: -0.065 at 1.0 ns, 0.2 - 0.0715 at 1.1 ns
    assert figures["turn_on_ns"] == pytest.approx(1.0 + 0.1 * 0.065 / (0.065 + 0.1285), rel=1e-6)


def test_flipped_stress_sign_fails(tmp_path):
    stress_wave(tmp_path, flip=True)
    with pytest.raises(MeasurementError):
        hbm_vddd_clamp.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        hbm_vddd_clamp.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    stress_wave(tmp_path)
    path = tmp_path / "hbm_vddd_clamp.dat"
    path.write_text(path.read_text().replace("v(gndd_clamp)", "v(gnd_clamp)"))
    with pytest.raises(WaveformError, match="no column v\\(gndd_clamp\\)"):
        hbm_vddd_clamp.measure(tmp_path)
