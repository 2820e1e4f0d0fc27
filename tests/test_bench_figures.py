import re
import shutil

import numpy as np
import pytest

from mirail.figures import hbm_vdda_gnda, ramp, recovery, scheme, standby
from mirail.measure import MeasurementError, WaveformError
from waves import grid, shape, write


# HBM, VDDA to GNDA

HBM_TIME = grid((0, 20e-9, 0.1e-9), (20e-9, 2e-6, 10e-9))


def hbm_wave(tmp_path, released=True, flip=False):
    time = HBM_TIME
    stress = shape(time, [(0, 0), (10e-9, 1.3), (1e-6, 0.01), (2e-6, 0)])
    clamp = shape(time, [(0, 0), (2e-9, 0), (2.1e-9, 0.2), (10e-9, 1.25), (1e-6, 0.01), (2e-6, 0)])
    pad = shape(time, [(0, 0), (10e-9, 3.0), (0.5e-6, 1.0), (1.4e-6, 1.5), (2e-6, 1.2)])
    rail = shape(time, [(0, 0), (10e-9, 2.6), (1.2e-6, 1.0), (2e-6, 1.0)])
    gate = rail.copy()
    if released:
        gate = shape(time, [(0, 0), (10e-9, 2.5), (1.2e-6, 1.0), (1.3e-6, 0.0), (2e-6, 0.0)])
    current = stress if flip else -stress
    write(tmp_path / "hbm_vdda_gnda.dat", time, {
        "v(vdda_pad)": pad, "i(vhbm)": current, "i(vclamp)": clamp,
        "v(xclamp.gate)": gate, "v(vdda)": rail})


def test_hbm_figures(tmp_path):
    hbm_wave(tmp_path)
    figures = hbm_vdda_gnda.measure(tmp_path)
    assert figures["peak_v"] == pytest.approx(3.0)
    assert figures["stress_peak_a"] == pytest.approx(1.3)
    assert figures["iclamp_at_peak_a"] == pytest.approx(1.25)
    assert figures["rail_after_500ns_v"] == pytest.approx(1.5)
    # clamp minus half the stress: -0.13 at 2.0 ns, 0.2 - 0.1365 at 2.1 ns
    assert figures["turn_on_ns"] == pytest.approx(2.0 + 0.1 * 0.13 / (0.13 + 0.0635), rel=1e-6)
    # gate 0.5 V under a 1.0 V rail halfway down its fall
    assert figures["released"] == 1.0
    assert figures["release_us"] == pytest.approx(1.25)
    clamp_there = np.interp(1.25e-6, [1e-6, 2e-6], [0.01, 0])
    assert figures["iclamp_at_release_ma"] == pytest.approx(clamp_there * 1e3)


def test_hbm_without_release(tmp_path):
    hbm_wave(tmp_path, released=False)
    figures = hbm_vdda_gnda.measure(tmp_path)
    assert figures["released"] == 0.0
    assert "release_us" not in figures


def test_hbm_flipped_stress_sign_fails(tmp_path):
    hbm_wave(tmp_path, flip=True)
    with pytest.raises(MeasurementError):
        hbm_vdda_gnda.measure(tmp_path)


def test_hbm_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        hbm_vdda_gnda.measure(tmp_path)


# ramp

def test_ramp_figures(tmp_path):
    time = grid((0, 120e-6, 0.5e-6))
    vdda = shape(time, [(0, 0), (100e-6, 3.6), (120e-6, 3.6)])
    clamp = shape(time, [(0, 0), (20e-6, 0.2e-6), (50e-6, 2e-6), (60e-6, 0.5e-6), (120e-6, 0.5e-6)])
    write(tmp_path / "ramp.dat", time, {"v(vdda_pad)": vdda, "i(vclamp)": clamp})
    figures = ramp.measure(tmp_path)
    assert figures["iclamp_max_ua"] == pytest.approx(2.0)
    assert figures["vdda_at_max_v"] == pytest.approx(1.8)
    assert figures["vdda_end_v"] == pytest.approx(3.6)


def test_ramp_truncated(tmp_path):
    time = grid((0, 60e-6, 0.5e-6))
    write(tmp_path / "ramp.dat", time, {"v(vdda_pad)": time, "i(vclamp)": time})
    with pytest.raises(WaveformError):
        ramp.measure(tmp_path)


# release with the supply on, stiff and inductive copies

RELEASE_AT_20_UA = 0.1 * (1 - 20e-6) / (1 - 1e-9)


def recovery_case(tmp_path, cases, name):
    shutil.copy(cases / f"recovery_{name}.dat", tmp_path / "recovery.dat")
    return tmp_path


def test_recovery_stiff_copy_worse(tmp_path, cases):
    figures = recovery.measure(recovery_case(tmp_path, cases, "stiff_worse"))
    assert figures["iclamp_after_10us_ua"] == pytest.approx(4.0)
    assert figures["iclamp_after_10us_stiff_ua"] == pytest.approx(4.0)
    assert figures["iclamp_after_10us_inductive_ua"] == pytest.approx(2.5)
    assert figures["worse_release_inductive"] == 0.0
    assert figures["stress_iclamp_peak_a"] == pytest.approx(0.5)
    assert figures["stress_peak_v"] == pytest.approx(4.9)
    assert figures["switch_on_release_us"] == pytest.approx(4.9 + RELEASE_AT_20_UA, rel=1e-6)


def test_recovery_inductive_copy_worse(tmp_path, cases):
    figures = recovery.measure(recovery_case(tmp_path, cases, "inductive_worse"))
    assert figures["iclamp_after_10us_ua"] == pytest.approx(9.0)
    assert figures["iclamp_after_10us_stiff_ua"] == pytest.approx(4.0)
    assert figures["iclamp_after_10us_inductive_ua"] == pytest.approx(9.0)
    assert figures["worse_release_inductive"] == 1.0
    assert figures["switch_on_release_us"] == pytest.approx(5.9 + RELEASE_AT_20_UA, rel=1e-6)


def test_recovery_powered_stress(tmp_path, cases):
    figures = recovery.measure(recovery_case(tmp_path, cases, "inductive_worse"))
    assert figures["powered_peak_v"] == pytest.approx(6.2)
    assert figures["powered_iclamp_peak_a"] == pytest.approx(1.25)
    # clamp 1.25 (t - 1) / 9 A against half of 0.13 t A, t in ns from the stress
    assert figures["powered_turn_on_ns"] == pytest.approx((1.25 / 9) / (1.25 / 9 - 0.065), rel=1e-6)


def test_recovery_switch_on_draw(tmp_path, cases):
    figures = recovery.measure(recovery_case(tmp_path, cases, "inductive_worse"))
    # 0 to 1 A over the first 0.1 us, then 1 A, in both copies
    assert figures["switch_on_iclamp_a"] == pytest.approx(0.95, rel=1e-6)


def test_recovery_clamp_still_on_before_the_stress(tmp_path, cases):
    figures = recovery.measure(recovery_case(tmp_path, cases, "held_on"))
    assert figures["switch_on_released"] == 0.0
    assert "switch_on_release_us" not in figures


@pytest.mark.parametrize("column", ["i(v.xlead.vclamp)", "i(vhbml)", "v(stiff_pad)"])
def test_recovery_missing_column(tmp_path, cases, column):
    path = recovery_case(tmp_path, cases, "inductive_worse") / "recovery.dat"
    path.write_text(path.read_text().replace(column, "v(other)", 1))
    with pytest.raises(WaveformError, match=re.escape(column)):
        recovery.measure(tmp_path)


def test_recovery_turn_on_needs_the_clamp(tmp_path, cases):
    path = recovery_case(tmp_path, cases, "inductive_worse") / "recovery.dat"
    header, *rows = path.read_text().splitlines(keepends=True)
    index = header.split().index("i(v.xlead.vclamp)")
    kept = []
    for row in rows:
        fields = row.split()
        if float(fields[0]) > 15e-6:
            fields[index] = f"{min(float(fields[index]), 1e-3):.10e}"
        kept.append(" ".join(fields) + "\n")
    path.write_text(header + "".join(kept))
    with pytest.raises(MeasurementError, match="no rise crossing"):
        recovery.measure(tmp_path)


# standby

def test_standby_averages_after_20_us(tmp_path):
    time = grid((0, 40e-6, 0.1e-6))
    clamp = shape(time, [(0, 0), (10e-6, 5e-9), (19.9e-6, 5e-9), (20e-6, 1e-9), (30e-6, 3e-9), (40e-6, 1e-9)])
    write(tmp_path / "standby.dat", time, {"v(vdda_pad)": np.full_like(time, 3.3), "i(vclamp)": clamp})
    figures = standby.measure(tmp_path)
    assert figures["idd_ua"] == pytest.approx(0.002)
    assert figures["vdda_v"] == pytest.approx(3.3)


# whole circuit

def scheme_wave(tmp_path, shares=(0.98, 0.97), ramp_peaks=(2e-6, 0.3e-6)):
    time = grid((0, 20e-9, 0.1e-9), (20e-9, 2e-6, 10e-9), (2e-6, 120e-6, 0.5e-6))
    stress = shape(time, [(0, 0), (10e-9, 1.3), (1e-6, 0.01), (2e-6, 0)])
    write(tmp_path / "scheme.dat", time, {
        "v(s_vdda)": shape(time, [(0, 0), (10e-9, 3.0), (2e-6, 0.5)]),
        "i(vhbm)": -stress,
        "i(v.xs.vclamp)": shares[0] * stress,
        "v(d_vddd)": shape(time, [(0, 0), (10e-9, 2.4), (2e-6, 0.3)]),
        "i(vhbmd)": -stress,
        "i(v.xd.vclamp12)": shares[1] * stress,
        "v(r_vdda)": shape(time, [(0, 0), (100e-6, 3.3), (120e-6, 3.3)]),
        "i(v.xr.vclamp)": shape(time, [(0, 0), (50e-6, ramp_peaks[0]), (120e-6, 1e-9)]),
        "v(r_vddd)": shape(time, [(0, 0), (100e-6, 1.2), (120e-6, 1.2)]),
        "i(v.xr.vclamp12)": shape(time, [(0, 0), (60e-6, ramp_peaks[1]), (120e-6, 1e-9)]),
    })


def test_scheme_works(tmp_path):
    scheme_wave(tmp_path)
    figures = scheme.measure(tmp_path)
    assert figures["works"] == 1.0
    assert figures["vdda_iclamp_at_stress_peak_a"] == pytest.approx(0.98 * 1.3)
    assert figures["vddd_iclamp_at_stress_peak_a"] == pytest.approx(0.97 * 1.3)
    assert figures["vdda_ramp_iclamp_max_ua"] == pytest.approx(2.0)
    assert figures["vddd_ramp_iclamp_max_ua"] == pytest.approx(0.3)
    assert figures["vddd_stress_peak_v"] == pytest.approx(2.4)
    assert figures["vddd_ramp_end_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("shares, ramp_peaks, failed", [
    ((0.5, 0.97), (2e-6, 0.3e-6), "vdda"),
    ((0.98, 0.5), (2e-6, 0.3e-6), "vddd"),
    ((0.98, 0.97), (30e-6, 0.3e-6), "vdda"),
    ((0.98, 0.97), (2e-6, 30e-6), "vddd"),
])
def test_scheme_fails_when_either_clamp_misses_either_half(tmp_path, shares, ramp_peaks, failed):
    scheme_wave(tmp_path, shares, ramp_peaks)
    figures = scheme.measure(tmp_path)
    assert figures["works"] == 0.0
    assert figures[f"{failed}_works"] == 0.0
    other = {"vdda": "vddd", "vddd": "vdda"}[failed]
    assert figures[f"{other}_works"] == 1.0
