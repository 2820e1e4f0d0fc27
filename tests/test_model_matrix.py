import numpy as np
import pytest

from mirail.measure import MeasurementError, WaveformError
from mirail.model import matrix
import matrix_cases
from matrix_cases import elements as pads_of

# The synthetic stress rises to its peak at 10 ns and decays with 150 ns. Every signal is
# a level times that shape, so each figure is the level of its worst copy.

# A VDDA-to-GNDD stress as the transistors see it. With the extra load on out, outb sits
# at 5.5 V against the gate of XMND at GNDD. With it on outb, out reaches 5.9 V against the
# gate of XMNU.
LATCH_OUTB_HIGH = {"vdda_pad": 7.0, "vdda": 6.0, "gnda": 4.0, "gndd": 0.0, "vddd_pad": 0.1, "vddd": 0.1,
                   "in": 0.0, "xls.inb": 0.0, "out": 4.5, "outb": 5.5,
                   "iclamp": 1.29, "idiode": -0.002, "ilink": 1.25}
LATCH_OUT_HIGH = LATCH_OUTB_HIGH | {"vdda_pad": 7.2, "vdda": 6.2, "out": 5.9, "outb": 4.5,
                                    "iclamp": 1.27, "idiode": -0.003, "ilink": 1.28}


def write_case(folder, case, first, second, sign=1):
    matrix_cases.write_case(folder, case, first, second, matrix.CHIP, sign)


# figures of known waveforms

def test_positive_stress_takes_the_worse_copy(tmp_path):
    write_case(tmp_path, "vdda_gndd_pos", LATCH_OUTB_HIGH, LATCH_OUT_HIGH)
    figures = matrix.measure(tmp_path, "vdda_gndd_pos")
    assert figures["peak_v"] == pytest.approx(7.2)
    assert figures["vdda_gnda_peak_v"] == pytest.approx(2.2)
    assert figures["gnda_gndd_peak_v"] == pytest.approx(4.0)
    assert figures["iclamp_peak_a"] == pytest.approx(1.29)
    assert figures["idiode_peak_a"] == pytest.approx(-0.003)
    assert figures["ilink_peak_a"] == pytest.approx(1.28)
    assert figures["ls_vox_max_v"] == pytest.approx(5.9)
    assert "thin_oxide_v" not in figures


def test_worse_copy_is_taken_in_either_order(tmp_path):
    write_case(tmp_path, "vdda_gndd_pos", LATCH_OUT_HIGH, LATCH_OUTB_HIGH)
    figures = matrix.measure(tmp_path, "vdda_gndd_pos")
    assert figures["peak_v"] == pytest.approx(7.2)
    assert figures["vdda_gnda_peak_v"] == pytest.approx(2.2)
    assert figures["iclamp_peak_a"] == pytest.approx(1.29)
    assert figures["ilink_peak_a"] == pytest.approx(1.28)
    assert figures["ls_vox_max_v"] == pytest.approx(5.9)


def test_negative_stress_keeps_its_sign(tmp_path):
    write_case(tmp_path, "vdda_gndd_neg", LATCH_OUTB_HIGH, LATCH_OUT_HIGH, sign=-1)
    figures = matrix.measure(tmp_path, "vdda_gndd_neg")
    assert figures["peak_v"] == pytest.approx(-7.2)
    assert figures["vdda_gnda_peak_v"] == pytest.approx(-2.2)
    assert figures["iclamp_peak_a"] == pytest.approx(-1.29)
    assert figures["ilink_peak_a"] == pytest.approx(-1.28)
    assert figures["ls_vox_max_v"] == pytest.approx(5.9)


def test_peak_is_between_the_stressed_pads(tmp_path):
    # GNDA to GNDD: the pad voltage is GNDA's 4 V, whatever VDDA does
    write_case(tmp_path, "gnda_gndd_pos", LATCH_OUTB_HIGH, LATCH_OUTB_HIGH)
    assert matrix.measure(tmp_path, "gnda_gndd_pos")["peak_v"] == pytest.approx(4.0)

    # VDDA to GNDA: the VDDA pad over GNDA, 7 V less 4 V
    write_case(tmp_path, "vdda_gnda_pos", LATCH_OUTB_HIGH, LATCH_OUTB_HIGH)
    assert matrix.measure(tmp_path, "vdda_gnda_pos")["peak_v"] == pytest.approx(3.0)


def test_currents_keep_the_sign_of_their_largest_swing(tmp_path):
    time, pulse = matrix_cases.shape()
    ringing = 0.3 * pulse - 0.9 * np.exp(-((time - 1e-6) / 50e-9) ** 2)
    levels = LATCH_OUTB_HIGH | {"ilink": ringing}
    write_case(tmp_path, "vdda_gndd_pos", levels, levels)
    assert matrix.measure(tmp_path, "vdda_gndd_pos")["ilink_peak_a"] == pytest.approx(-0.9, abs=1e-3)


def test_stress_the_wrong_way_fails(tmp_path):
    write_case(tmp_path, "vdda_gndd_pos", LATCH_OUTB_HIGH, LATCH_OUT_HIGH, sign=-1)
    with pytest.raises(MeasurementError, match="direction"):
        matrix.measure(tmp_path, "vdda_gndd_pos")


# inputs that must fail

@pytest.fixture
def run_folder(tmp_path):
    write_case(tmp_path, "vdda_gndd_pos", LATCH_OUTB_HIGH, LATCH_OUT_HIGH)
    return tmp_path


def test_missing_copy_fails(run_folder):
    (run_folder / "vdda_gndd_pos_outb.dat").unlink()
    with pytest.raises(WaveformError, match="no such waveform file"):
        matrix.measure(run_folder, "vdda_gndd_pos")


def test_empty_file_fails(run_folder):
    (run_folder / "vdda_gndd_pos_out.dat").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        matrix.measure(run_folder, "vdda_gndd_pos")


def test_short_record_fails(run_folder):
    path = run_folder / "vdda_gndd_pos_out.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-20]))
    with pytest.raises(WaveformError, match="truncated"):
        matrix.measure(run_folder, "vdda_gndd_pos")


def test_row_cut_mid_line_fails(run_folder):
    path = run_folder / "vdda_gndd_pos_outb.dat"
    path.write_text(path.read_text()[:-30])
    with pytest.raises(WaveformError):
        matrix.measure(run_folder, "vdda_gndd_pos")


def test_garbled_value_fails(run_folder):
    path = run_folder / "vdda_gndd_pos_out.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace("e", "#", 1)
    path.write_text("".join(lines))
    with pytest.raises(WaveformError, match="not a finite number"):
        matrix.measure(run_folder, "vdda_gndd_pos")


def test_missing_column_fails(run_folder):
    path = run_folder / "vdda_gndd_pos_outb.dat"
    path.write_text(path.read_text().replace("i(v.xoutb.vlink)", "i(v.xoutb.vlnk)"))
    with pytest.raises(WaveformError, match="vlink"):
        matrix.measure(run_folder, "vdda_gndd_pos")


def test_unknown_case_fails(run_folder):
    with pytest.raises(ValueError):
        matrix.measure(run_folder, "vddd_gndd_pos")


# decks

STRESSES = {
    "vdda_gnda_pos": ("vdda_pad", "gnda", 2000),
    "vdda_gnda_neg": ("vdda_pad", "gnda", -2000),
    "vdda_gndd_pos": ("vdda_pad", "gndd", 2000),
    "vdda_gndd_neg": ("vdda_pad", "gndd", -2000),
    "gnda_gndd_pos": ("gnda", "gndd", 2000),
    "gnda_gndd_neg": ("gnda", "gndd", -2000),
}


def test_six_cases():
    assert list(matrix.CASES) == list(STRESSES)


@pytest.mark.parametrize("case", STRESSES)
def test_source_sits_between_the_stressed_pads(case):
    zap, reference, level = STRESSES[case]
    elements = pads_of(matrix.deck(case, "* cells"))

    # HBM network from the tester to the zapped pad, its return from the other pad
    assert elements["vhbm"][:2] == ["hbm", "tester"]
    assert elements["vhbm"][2:] == ["pwl", "0", "0", "10n", str(level)]
    assert elements["rhbm"] == ["hbm_c", zap, "1500"]
    assert elements["vreturn"] == [reference, "tester", "0"]


@pytest.mark.parametrize("case", STRESSES)
def test_no_supply_source(case):
    elements = pads_of(matrix.deck(case, "* cells"))
    assert not [name for name in elements if name[0] == "i"]

    # every other V source is a 0 V ammeter, and only the stress touches the tester
    sources = {name: nodes for name, nodes in elements.items() if name[0] == "v"}
    assert set(sources) == {"vhbm", "vreturn", "vclamp", "vdiode", "vlink"}
    for name in ("vreturn", "vclamp", "vdiode", "vlink"):
        assert sources[name][2:] == ["0"]
    touching = [name for name, nodes in elements.items() if "tester" in nodes[:2]]
    assert sorted(touching) == ["vhbm", "vreturn"]


def test_deck_records_and_writes_both_copies():
    text = matrix.deck("gnda_gndd_neg", "* cells", record=1e-6)
    assert "tran 0.1n 1e-06 0 1n" in text
    assert "wrdata gnda_gndd_neg_out.dat" in text
    assert "wrdata gnda_gndd_neg_outb.dat" in text
    assert "XOUT 0 stressed_chip extra_out=10f" in text
    assert "XOUTB 0 stressed_chip extra_outb=10f" in text


def test_deck_rejects_an_unknown_case():
    with pytest.raises(ValueError):
        matrix.deck("vdda_vddd_pos", "* cells")


def test_chip_has_the_vdda_reverse_diode_and_no_vddd_clamp():
    text = matrix.deck("vdda_gndd_pos", "* cells").lower()
    assert "xdiode vdda_diode_port gnda_diode reverse_diode" in text
    assert "esd12_clamp" not in text
    assert "xdiode12" not in text
