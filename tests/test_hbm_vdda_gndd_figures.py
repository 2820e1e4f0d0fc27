import shutil

import numpy as np
import pytest

from mirail import oxide, post
from mirail.figures import hbm_vdda_gndd
from mirail.figures.hbm_vdda_gndd import measure
from mirail.measure import WaveformError

# In tests/cases/hbm_vdda_gndd the worst sample is at 0.5 us in both runs. With the extra
# load on out, outb is at 6.9 V and the gate of XMND at 0.2 V, so 6.7 V. With it on outb,
# out is at 6.9 V and the gate of XMNU at -0.3 V, so 7.2 V. GNDD sits at 0.5 V there.
OXIDE_OUT_V = 6.7
OXIDE_OUTB_V = 7.2


@pytest.fixture
def run_folder(cases, tmp_path):
    for run in hbm_vdda_gndd.RUNS:
        shutil.copy(cases / "hbm_vdda_gndd" / f"hbm_vdda_gndd_{run}.dat", tmp_path)
    return tmp_path


def swap_runs(folder):
    out = (folder / "hbm_vdda_gndd_out.dat").read_text()
    outb = (folder / "hbm_vdda_gndd_outb.dat").read_text()
    (folder / "hbm_vdda_gndd_out.dat").write_text(outb.replace("xoutb.", "xout."))
    (folder / "hbm_vdda_gndd_outb.dat").write_text(out.replace("xout.", "xoutb."))


def thick_oxide(**levels):
    """Worst thick oxide of the level shifter with each named node at its level for one sample."""
    nodes = {name: np.zeros(3) for name in hbm_vdda_gndd.NODES}
    for name, level in levels.items():
        nodes[name.replace("inb", "xls.inb")] = np.array([0.0, level, 0.0])
    return oxide.worst(np.array([0.0, 1e-9, 2e-9]), nodes, hbm_vdda_gndd.SHIFTER, "thick").volts


# figures of the known case

def test_each_run_gives_its_own_oxide_voltage(run_folder):
    figures = measure(run_folder)
    assert figures["ls_vox_out_v"] == pytest.approx(OXIDE_OUT_V)
    assert figures["ls_vox_outb_v"] == pytest.approx(OXIDE_OUTB_V)
    assert figures["ls_vox_max_v"] == pytest.approx(OXIDE_OUTB_V)


def test_worse_run_is_taken_in_either_order(run_folder):
    swap_runs(run_folder)
    figures = measure(run_folder)
    assert figures["ls_vox_out_v"] == pytest.approx(OXIDE_OUTB_V)
    assert figures["ls_vox_outb_v"] == pytest.approx(OXIDE_OUT_V)
    assert figures["ls_vox_max_v"] == pytest.approx(OXIDE_OUTB_V)


def test_bound_latch_and_clamp_figures(run_folder):
    figures = measure(run_folder)
    assert figures["vdda_minus_gndd_max_v"] == pytest.approx(6.5)
    assert figures["out_latch_v"] == pytest.approx(1.2)
    assert figures["outb_latch_v"] == pytest.approx(2.0)
    assert figures["iclamp_peak_a"] == pytest.approx(1.25)


# terminals of each device

def test_gate_to_drain_counts_either_sign():
    assert thick_oxide(outb=5.0) == pytest.approx(5.0)
    assert thick_oxide(inb=-4.0) == pytest.approx(4.0)


def test_gate_to_source_and_bulk_count():
    # NMOS source and bulk on gnda, gates on in and inb
    assert thick_oxide(gnda=3.0) == pytest.approx(3.0)
    # PMOS source and bulk on vdda, gates on out and outb
    assert thick_oxide(vdda=6.0) == pytest.approx(6.0)


def test_thin_oxide_devices_are_left_out():
    # vddd sits only on the input inverter, whose oxide is thin
    assert thick_oxide(vddd=3.0) == pytest.approx(0.0)


# inputs that must fail

def test_missing_column_fails(run_folder):
    path = run_folder / "hbm_vdda_gndd_outb.dat"
    path.write_text(path.read_text().replace("v(xoutb.xls.inb)", "v(xoutb.xls.inx)"))
    with pytest.raises(WaveformError, match="xls.inb"):
        measure(run_folder)


def test_missing_run_fails(run_folder, capsys):
    (run_folder / "hbm_vdda_gndd_out.dat").unlink()
    assert post.main(["hbm_vdda_gndd", "--dir", str(run_folder)]) != 0
    captured = capsys.readouterr()
    assert "ls_vox_max_v" not in captured.out
    assert "hbm_vdda_gndd_out.dat" in captured.err


def test_short_record_fails(run_folder):
    path = run_folder / "hbm_vdda_gndd_out.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(WaveformError, match="truncated"):
        measure(run_folder)
