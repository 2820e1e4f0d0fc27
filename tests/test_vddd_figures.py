import numpy as np
import pytest

from mirail import oxide
from mirail.figures import hbm_vddd_gndd, ramp_vddd, recovery_vddd, standby_vddd
from mirail.measure import WaveformError
from waves import grid, shape, write

TIME = grid((0, 20e-9, 0.1e-9), (20e-9, 2e-6, 10e-9))
STRESS = [(0, 0), (10e-9, 1.3), (1e-6, 0.01), (2e-6, 0)]


def hbm_copy(folder, copy, rail_peak, share, sign=1, points=STRESS):
    """One copy: the clamp takes up share of the stress current from 1 to 2 ns, the rail peaks at 10 ns."""
    stress = sign * shape(TIME, points)
    onset = shape(TIME, [(0, 0), (1e-9, 0), (2e-9, 1), (2e-6, 1)])
    rail = shape(TIME, [(0, 0), (10e-9, rail_peak), (2e-6, 0.1 * sign)])
    devices = hbm_vddd_gndd.probed_devices()
    signals = {f"v({copy}.{node})": np.zeros_like(TIME) for node in oxide.nodes(devices)}
    signals |= {
        f"v({copy}.vddd_pad)": 1.3 * rail,
        f"v({copy}.vddd)": rail,
        f"v({copy}.vddd_port)": rail,
        f"i(v.{copy}.vhbm)": -stress,
        f"i(v.{copy}.vclamp)": share * onset * stress if sign > 0 else np.full_like(TIME, -0.04),
        f"i(v.{copy}.vdiode)": np.zeros_like(TIME) if sign > 0 else 0.96 * stress,
    }
    write(folder / f"hbm_vddd_gndd_{copy}.dat", TIME, signals)


@pytest.fixture
def hbm_folder(tmp_path):
    hbm_copy(tmp_path, "xout", 2.0, 0.95)
    hbm_copy(tmp_path, "xoutb", 2.2, 0.9)
    hbm_copy(tmp_path, "xneg", -0.9, 0.0, sign=-1)
    return tmp_path


def test_vddd_stress_figures(hbm_folder):
    figures = hbm_vddd_gndd.measure(hbm_folder, out=lambda line: None)
    assert figures["thin_oxide_max_v"] == pytest.approx(2.2)
    assert figures["rail_peak_v"] == pytest.approx(2.2)
    assert figures["peak_v"] == pytest.approx(1.3 * 2.2)
    assert figures["iclamp_at_peak_a"] == pytest.approx(0.9 * 1.3)
    assert figures["turned_on"] == 1.0
    assert figures["turn_on_ns"] == pytest.approx(1 + 0.5 / 0.9, rel=5e-3)
    assert figures["rail_at_turn_on_v"] == pytest.approx(2.2 * (1 + 0.5 / 0.9) / 10, rel=5e-3)


def test_worse_copy_is_taken_in_either_order(tmp_path):
    hbm_copy(tmp_path, "xout", 2.2, 0.9)
    hbm_copy(tmp_path, "xoutb", 2.0, 0.95)
    hbm_copy(tmp_path, "xneg", -0.9, 0.0, sign=-1)
    figures = hbm_vddd_gndd.measure(tmp_path, out=lambda line: None)
    assert figures["thin_oxide_max_v"] == pytest.approx(2.2)
    assert figures["iclamp_at_peak_a"] == pytest.approx(0.9 * 1.3)
    assert figures["turn_on_ns"] == pytest.approx(1 + 0.5 / 0.9, rel=5e-3)


def test_negative_stress_keeps_its_sign(hbm_folder):
    figures = hbm_vddd_gndd.measure(hbm_folder, out=lambda line: None)
    assert figures["negative_peak_v"] == pytest.approx(-1.3 * 0.9)
    assert figures["negative_idiode_a"] == pytest.approx(-0.96 * 1.3)
    assert figures["negative_iclamp_a"] == pytest.approx(-0.04)
    assert figures["negative_thin_oxide_max_v"] == pytest.approx(0.9)


def test_worst_device_is_named(hbm_folder):
    lines = []
    hbm_vddd_gndd.measure(hbm_folder, out=lines.append)
    assert "worst thin oxide: xls.xmpi, in to vddd (copy xoutb)" in lines


def test_missing_copy_fails(hbm_folder):
    (hbm_folder / "hbm_vddd_gndd_xneg.dat").unlink()
    with pytest.raises(WaveformError):
        hbm_vddd_gndd.measure(hbm_folder, out=lambda line: None)


def test_garbled_copy_fails(hbm_folder):
    path = hbm_folder / "hbm_vddd_gndd_xoutb.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(WaveformError):
        hbm_vddd_gndd.measure(hbm_folder, out=lambda line: None)


# powered stress: the thin oxide of the inductive copy before and after the stress

def nodes_file(folder, switch_on_peak, stress_peak):
    time = grid((0, 15e-6, 0.1e-6), (15e-6, 15.1e-6, 1e-9), (15.1e-6, 40e-6, 0.1e-6))
    rail = shape(time, [(0, 0), (0.1e-6, switch_on_peak), (1e-6, 1.32), (15e-6, 1.32), (15.001e-6, stress_peak),
                        (15.05e-6, 1.32), (40e-6, 1.32)])
    devices = oxide.probed(recovery_vddd.PROBED)
    signals = {f"v(xlead.{node})": np.zeros_like(time) for node in oxide.nodes(devices) if node != "0"}
    signals |= {"v(xlead.vddd)": rail, "v(xlead.vddd_port)": rail, "v(xlead.vdda)": np.full_like(time, 3.3)}
    path = folder / "recovery_vddd_nodes.dat"
    write(path, time, signals)
    return path


@pytest.mark.parametrize("switch_on_peak, stress_peak", [(1.5, 2.4), (2.6, 2.1)])
def test_powered_oxide_is_split_at_the_stress(tmp_path, switch_on_peak, stress_peak):
    figures = recovery_vddd.powered_oxide(nodes_file(tmp_path, switch_on_peak, stress_peak), out=lambda line: None)
    assert figures["switch_on_thin_oxide_v"] == pytest.approx(switch_on_peak)
    assert figures["powered_thin_oxide_v"] == pytest.approx(stress_peak)


def test_powered_oxide_needs_every_node(tmp_path):
    path = nodes_file(tmp_path, 1.5, 2.4)
    path.write_text(path.read_text().replace("v(xlead.xclamp.gate)", "v(xlead.xclamp.gone)"))
    with pytest.raises(WaveformError):
        recovery_vddd.powered_oxide(path, out=lambda line: None)


# ramp and standby read the VDDD pad

def test_ramp_and_standby_read_the_vddd_pad(tmp_path):
    time = grid((0, 120e-6, 0.5e-6))
    pad = shape(time, [(0, 0), (100e-6, 1.32), (120e-6, 1.32)])
    clamp = shape(time, [(0, 0), (30e-6, 3e-6), (120e-6, 1e-9)])
    write(tmp_path / "ramp_vddd.dat", time, {"v(vddd_pad)": pad, "i(vclamp)": clamp})
    figures = ramp_vddd.measure(tmp_path)
    assert figures["iclamp_max_ua"] == pytest.approx(3.0)
    assert figures["vddd_at_max_v"] == pytest.approx(1.32 * 0.3)

    time = grid((0, 40e-6, 0.1e-6))
    write(tmp_path / "standby_vddd.dat", time, {"v(vddd_pad)": np.full_like(time, 1.2), "i(vclamp)": np.full_like(time, 4e-9)})
    figures = standby_vddd.measure(tmp_path)
    assert figures["idd_ua"] == pytest.approx(0.004)
    assert figures["vddd_v"] == pytest.approx(1.2)



def test_clamp_that_never_turns_on_keeps_its_other_figures(tmp_path):
    # the stress ends above zero, so that its tail cannot meet the clamp's
    hbm_copy(tmp_path, "xout", 0.9, 0.1, points=STRESS[:-1] + [(2e-6, 0.005)])
    hbm_copy(tmp_path, "xoutb", 0.9, 0.95)
    hbm_copy(tmp_path, "xneg", -0.9, 0.0, sign=-1)
    figures = hbm_vddd_gndd.measure(tmp_path, out=lambda line: None)
    assert figures["turned_on"] == 0.0
    assert "turn_on_ns" not in figures
    assert figures["iclamp_at_peak_a"] == pytest.approx(0.1 * 1.3)
