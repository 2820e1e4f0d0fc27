import numpy as np
import pytest

from mirail.measure import MeasurementError, WaveformError
from mirail.model import bench, spice, stress

# decks of the benches

def test_both_cell_includes_give_way_to_the_chip():
    deck = stress.bench_deck("hbm_vddd_gndd", "* the chip")
    assert deck.count("* the chip") == 1
    assert ".include ../cells" not in deck
    assert deck.index("* the chip") < deck.index(".subckt stressed_chip")


def test_vddd_deck_records_pads_and_currents_alone():
    deck = stress.vddd_deck("* the chip")
    assert deck.count(".control") == 1 and deck.count(".endc") == 1
    assert "xclamp.xdrv" not in deck and "xclamp.det" not in deck
    assert "\ntran 0.1n 2u 0 1n\n" in deck
    for copy in ("xout", "xoutb", "xneg"):
        assert (f"wrdata hbm_vddd_gndd_{copy}.dat v({copy}.vddd_pad) v({copy}.gndd) i(v.{copy}.vhbm) "
                f"i(v.{copy}.vclamp)") in deck
    # the circuit is the bench's own: the -2 kV copy and the VDDA clamp stay
    assert "XNEG 0 stressed_chip level=-2k extra_out=10f" in deck
    assert "XCLAMPA vdda_clamp gnda_clamp esd_clamp" in deck


BENCH = """* a bench
.include ../cells/esd12_clamp.spice
R1 a 0 1
XOUT 0 stressed_chip
XOUTB 0 stressed_chip
XNEG 0 stressed_chip level=-2k
.control
tran 0.1n 2u 0 1n
.endc
.end
"""


@pytest.mark.parametrize("change", [
    (".control\ntran 0.1n 2u 0 1n\n.endc\n", ""),
    ("tran 0.1n 2u 0 1n\n", "tran 0.1n 2u 0 1n\ntran 0.1n 1u\n"),
    ("XNEG 0 stressed_chip level=-2k\n", ""),
])
def test_vddd_deck_without_its_control_run_or_copies_fails(tmp_path, monkeypatch, change):
    monkeypatch.setattr(stress, "BENCHES", tmp_path)
    (tmp_path / "hbm_vddd_gndd.sp").write_text(BENCH.replace(*change))
    with pytest.raises(spice.SimulationError):
        stress.vddd_deck("* the chip")


def test_vddd_deck_of_the_small_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(stress, "BENCHES", tmp_path)
    (tmp_path / "hbm_vddd_gndd.sp").write_text(BENCH)
    assert "wrdata hbm_vddd_gndd_xneg.dat" in stress.vddd_deck("* the chip")


def test_ramp_decks_rise_to_their_own_top():
    deck = stress.ramp_deck("* the chip", 1e-3, "ramp_vddd")
    assert "Vsup sup 0 pwl 0 0 0.001 1.32" in deck
    assert ".tran 1e-07 0.0012 0 1e-06" in deck
    assert "pwl 0 0 100u {vddd}" not in deck
    assert "Vsup sup 0 pwl 0 0 0.0001 3.6" in stress.ramp_deck("* the chip", 1e-4, "ramp")


def test_ramp_deck_of_an_unknown_bench_fails():
    with pytest.raises(ValueError):
        stress.ramp_deck("* the chip", 1e-3, "ramp_vdda")


@pytest.mark.parametrize("text", [".param vdd=3.3\n", ".param vddd=1.32\n.param vddd=1.2\n", ".param vddd=high\n"])
def test_ramp_top_missing_doubled_or_garbled_fails(text):
    with pytest.raises(spice.SimulationError):
        stress.ramp_top("ramp_vddd", f"* ramp\n{text}")


def test_ramp_top_is_read_from_the_deck():
    assert stress.ramp_top("ramp_vddd", "* ramp\n.param vddd=1.32\n") == 1.32
    assert stress.ramp_top("ramp", "* ramp\n.param vdd=3.0\n") == 3.0


# figures of the VDDD stress

TIME = np.linspace(0, 2e-6, 401)
SHAPE = np.where(TIME < 10e-9, TIME / 10e-9, np.exp(-(TIME - 10e-9) / 150e-9))


def write_copy(folder, copy, pad, gndd=0.0, stress_a=1.3, clamp_a=1.28):
    columns = {f"v({copy}.vddd_pad)": pad * SHAPE, f"v({copy}.gndd)": gndd * SHAPE,
               f"i(v.{copy}.vhbm)": -stress_a * SHAPE, f"i(v.{copy}.vclamp)": clamp_a * SHAPE}
    header = " ".join(["time"] + list(columns))
    rows = "\n".join(" ".join(f"{value:.7e}" for value in row) for row in np.column_stack([TIME, *columns.values()]))
    (folder / f"hbm_vddd_gndd_{copy}.dat").write_text(f"{header}\n{rows}\n")


def test_vddd_figures_take_the_worse_positive_copy(tmp_path):
    write_copy(tmp_path, "xout", 2.4, clamp_a=1.27)
    write_copy(tmp_path, "xoutb", 2.6, gndd=0.1, clamp_a=1.25)
    write_copy(tmp_path, "xneg", -1.6, stress_a=-1.3, clamp_a=-0.01)
    figures = stress.vddd_figures(tmp_path)
    assert figures["peak_v"] == pytest.approx(2.5)
    assert figures["iclamp_at_peak_a"] == pytest.approx(1.25)
    assert figures["negative_peak_v"] == pytest.approx(-1.6)


def test_vddd_figures_in_the_other_order(tmp_path):
    write_copy(tmp_path, "xout", 2.6, gndd=0.1, clamp_a=1.25)
    write_copy(tmp_path, "xoutb", 2.4, clamp_a=1.27)
    write_copy(tmp_path, "xneg", -1.6, stress_a=-1.3)
    figures = stress.vddd_figures(tmp_path)
    assert figures["peak_v"] == pytest.approx(2.5)
    assert figures["iclamp_at_peak_a"] == pytest.approx(1.25)


@pytest.fixture
def vddd_run(tmp_path):
    for copy, pad in (("xout", 2.4), ("xoutb", 2.5), ("xneg", -1.6)):
        write_copy(tmp_path, copy, pad)
    return tmp_path


def test_vddd_figures_missing_copy_fails(vddd_run):
    (vddd_run / "hbm_vddd_gndd_xneg.dat").unlink()
    with pytest.raises(WaveformError, match="no such waveform file"):
        stress.vddd_figures(vddd_run)


def test_vddd_figures_short_record_fails(vddd_run):
    path = vddd_run / "hbm_vddd_gndd_xoutb.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-40]))
    with pytest.raises(WaveformError, match="truncated"):
        stress.vddd_figures(vddd_run)


def test_vddd_figures_garbled_value_fails(vddd_run):
    path = vddd_run / "hbm_vddd_gndd_xout.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[10] = lines[10].replace("e", "#", 1)
    path.write_text("".join(lines))
    with pytest.raises(WaveformError):
        stress.vddd_figures(vddd_run)


# the bench's comparisons

def test_error_and_ratio_of_the_model():
    assert bench.error_pct(2.42, 2.45) == pytest.approx(1.2245, rel=1e-3)
    assert bench.error_pct(-1.58, -1.59) == pytest.approx(0.629, rel=1e-3)
    assert bench.ratio(0.43e-6, 1.39e-6, "ramp") == pytest.approx(0.3094, rel=1e-3)
    assert bench.ratio(6.1e-6, 3.4e-6, "ramp") == pytest.approx(1.794, rel=1e-3)


@pytest.mark.parametrize("reference", [0.0, -1e-9, float("nan")])
def test_ratio_against_no_current_fails(reference):
    with pytest.raises(MeasurementError):
        bench.ratio(1e-6, reference, "ramp")
