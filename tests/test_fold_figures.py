import numpy as np
import pytest

from mirail.figures import fold
from mirail.measure import WaveformError


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def mn_rows(fold_at):
    """A smooth 100 mV-a-decade device, folding tenfold at the gate voltage given for each drain voltage."""
    rows = []
    for vds in (4.5, 5.0, 5.5):
        for vgs in np.arange(0, 1.0001, 0.01):
            current = 1e-7 * 10 ** (vgs / 0.1)
            if vds in fold_at and vgs >= fold_at[vds] - 1e-9:
                current *= 10
            rows.append((vgs, vds, vgs, current))
    return rows


def core_rows(fold_v=None):
    rows = []
    for vdda in np.arange(4.5, 6.0001, 0.005):
        current = 1e-6 * np.exp(vdda - 4.5)
        if fold_v is not None and vdda >= fold_v - 1e-9:
            current *= 5
        rows.append((vdda, current))
    return rows


def bench(tmp_path, fold_at, core_fold=None):
    write(tmp_path / "fold_mn.dat", ["v-sweep", "vds", "vgs", "id"], mn_rows(fold_at))
    write(tmp_path / "fold_core.dat", ["v-sweep", "icore"], core_rows(core_fold))
    return fold.measure(tmp_path)


def test_fold_found_at_its_drain_and_gate_voltage(tmp_path):
    figures = bench(tmp_path, {5.0: 0.5, 5.5: 0.4})
    assert figures["mn_folds"] == 2
    assert figures["mn_fold_vds_v"] == pytest.approx(5.0)
    assert figures["mn_fold_vgs_at_lowest_v"] == pytest.approx(0.5)
    assert figures["mn_fold_vgs_at_top_v"] == pytest.approx(0.4)
    # tenfold on top of 10 mV of a 100 mV-a-decade slope
    assert figures["mn_fold_jump_max"] == pytest.approx(10 * 10 ** 0.1, rel=1e-3)
    assert figures["core_folds"] == 0
    assert "core_fold_v" not in figures


def test_smooth_device_has_no_fold(tmp_path):
    figures = bench(tmp_path, {})
    assert figures["mn_folds"] == 0
    assert "mn_fold_vds_v" not in figures
    assert figures["mn_off_at_top_ua"] == pytest.approx(0.1, rel=1e-3)


def test_core_fold_found(tmp_path):
    figures = bench(tmp_path, {}, core_fold=5.2)
    assert figures["core_folds"] == 1
    assert figures["core_fold_v"] == pytest.approx(5.2)
    assert figures["core_at_top_ua"] == pytest.approx(5 * np.exp(1.5), rel=1e-3)


def test_missing_column_fails(tmp_path):
    write(tmp_path / "fold_mn.dat", ["v-sweep", "vds", "vgs"], [row[:3] for row in mn_rows({})])
    write(tmp_path / "fold_core.dat", ["v-sweep", "icore"], core_rows())
    with pytest.raises(WaveformError, match="no column id"):
        fold.measure(tmp_path)


def test_missing_core_sweep_fails(tmp_path):
    write(tmp_path / "fold_mn.dat", ["v-sweep", "vds", "vgs", "id"], mn_rows({}))
    with pytest.raises(WaveformError, match="no such waveform file"):
        fold.measure(tmp_path)
