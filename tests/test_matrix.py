import pytest

from mirail import matrix
from mirail.measure import MeasurementError, WaveformError
from mirail.oxide import Worst
import matrix_cases
from matrix_cases import elements

CHIP = matrix.WHOLE_CHIP

# A +2 kV VDDA-to-VDDD stress. Every node of the chip sits at 0 V unless named here, and each
# level is reached at 10 ns. With the extra load on out, outb is 6.0 V above the gate of XMND
# on in (thick), and in is 2.0 V above VDDD (thin, XMPI). With it on outb, out reaches 7.0 V
# against the gate of XMNU on inb at 0 V (thick), and the VDDD clamp's det sits 2.6 V below
# n1 (thin, XMP1's gate against its drain).
OUTB_HIGH = {"vdda_pad": 9.0, "vdda": 8.0, "gnda": 4.0, "gndd": 0.5, "vddd_pad": -1.5, "vddd": -1.5,
             "outb": 6.5, "out": 4.0, "in": 0.5,
             "iclamp": 1.27, "idiode": 0.01, "ilink": 1.27, "iclamp12": -0.02, "idiode12": -1.25}
OUT_HIGH = OUTB_HIGH | {"vdda_pad": 9.4, "out": 7.0, "outb": 4.0, "in": 0.0,
                        "xclamp12.xdrv.n1": 1.1, "xclamp12.det": -1.5,
                        "iclamp": 1.28, "ilink": 1.26, "idiode12": -1.26}


def write_copy(folder, case, copy, levels, sign=1):
    matrix_cases.write_copy(folder, case, copy, levels, CHIP, sign)


def write_case(folder, case, first, second, sign=1):
    matrix_cases.write_case(folder, case, first, second, CHIP, sign)


# cases

PAD_PAIRS = {
    "vdda_gnda": ("vdda_pad", "gnda"), "vdda_gndd": ("vdda_pad", "gndd"), "gnda_gndd": ("gnda", "gndd"),
    "vddd_gndd": ("vddd_pad", "gndd"), "vddd_gnda": ("vddd_pad", "gnda"), "vdda_vddd": ("vdda_pad", "vddd_pad"),
}


def test_twelve_cases_every_pair_both_ways():
    assert len(matrix.CASES) == 12
    for pair, (zap, reference) in PAD_PAIRS.items():
        assert matrix.CASES[f"{pair}_pos"] == (zap, reference, 1)
        assert matrix.CASES[f"{pair}_neg"] == (zap, reference, -1)


def test_link_cases_are_the_cross_domain_ones():
    crossing = {case for case in matrix.CASES if matrix.crosses_link(case)}
    assert crossing == set(matrix.CASES) - {"vdda_gnda_pos", "vdda_gnda_neg", "vddd_gndd_pos", "vddd_gndd_neg"}


def test_describe():
    assert matrix.describe("vddd_gnda_neg") == "VDDD to GNDA, -2 kV"


# decks

@pytest.mark.parametrize("case", list(matrix.CASES))
def test_source_sits_between_the_stressed_pads(case):
    zap, reference, sign = matrix.CASES[case]
    found = elements(matrix.deck(case, "* cells"))
    assert found["vhbm"] == ["hbm", "tester", "pwl", "0", "0", "10n", str(2000 * sign)]
    assert found["rhbm"] == ["hbm_c", zap, "1500"]
    assert found["vreturn"] == [reference, "tester", "0"]


def test_no_supply_and_an_ammeter_for_each_current():
    found = elements(matrix.deck("vdda_vddd_pos", "* cells"))
    sources = {name: nodes for name, nodes in found.items() if name[0] in "vi"}
    assert set(sources) == {"vhbm", "vreturn", "vclamp", "vdiode", "vlink", "vclamp12", "vdiode12"}
    for name in set(sources) - {"vhbm"}:
        assert sources[name][2:] == ["0"]
    assert sorted(name for name, nodes in found.items() if "tester" in nodes[:2]) == ["vhbm", "vreturn"]


def test_each_clamp_and_diode_sits_behind_its_ammeter():
    text = matrix.deck("vddd_gndd_pos", "* cells").lower()
    for line in ("vclamp vdda_clamp vdda_port 0", "xclamp vdda_port gnda_clamp esd_clamp",
                 "vdiode vdda_diode vdda_diode_port 0", "xdiode vdda_diode_port gnda_diode reverse_diode",
                 "vclamp12 vddd_clamp vddd_port 0", "xclamp12 vddd_port gndd_clamp esd12_clamp",
                 "vdiode12 vddd_diode vddd_diode_port 0", "xdiode12 vddd_diode_port gndd_diode reverse_diode",
                 "vlink gnda gnda_link 0", "xlink link_gnda link_gndd ground_link"):
        assert line in text


def test_deck_is_the_bench_chip_with_the_stress_moved():
    bench = matrix.BENCH.read_text()
    deck = matrix.deck("vdda_gndd_pos", "* cells", record=1e-6)
    assert matrix.CHIP_SUBCIRCUIT.search(bench).group(0).replace("10n 2k", "10n 2000") in deck
    assert "tran 0.1n 1e-06 0 1n" in deck
    assert "wrdata vdda_gndd_pos_out.dat" in deck and "wrdata vdda_gndd_pos_outb.dat" in deck


def test_deck_saves_every_probed_node():
    deck = matrix.deck("vdda_gnda_pos", "* cells")
    for copy in matrix.COPIES:
        for vector in ("v(xout.xclamp12.xdrv.n1)", "v(xout.xls.inb)", "i(v.xout.vdiode12)"):
            vector = vector.replace("xout", matrix.COPIES[copy])
            assert vector in CHIP.vectors(copy)
            assert deck.count(vector) == 2


def test_probed_devices_are_the_shifter_and_the_vddd_clamp():
    names = [device.name for device in CHIP.devices]
    assert "xclamp12.xdrv.xmp1" in names and "xls.xmnd" in names
    # esd_clamp is extracted, and the next stage is not ours
    assert {name.split(".")[0] for name in names} == {"xls", "xclamp12"}


def test_leaving_out_a_paragraph(tmp_path):
    chip = matrix.Chip(currents={}, rails=(), probed=("level_shifter",), leave_out="* VDDD clamp")
    assert "esd12_clamp" not in chip.text and "XLS vddd" in chip.text
    missing = matrix.Chip(currents={}, rails=(), probed=(), leave_out="* no such part")
    with pytest.raises(matrix.spice.SimulationError, match="no such part"):
        missing.text


def test_bench_without_its_chip_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* empty bench\n.end\n")
    with pytest.raises(matrix.spice.SimulationError, match="0 stressed_chip"):
        matrix.Chip(currents={}, rails=(), probed=(), bench=bench).text


def test_stress_element_missing_or_doubled_fails():
    text = CHIP.text
    with pytest.raises(matrix.spice.SimulationError, match="0 elements vreturn"):
        matrix.stressed(text.replace("Vreturn", "* Vreturn"), "vdda_gnda_pos")
    with pytest.raises(matrix.spice.SimulationError, match="2 elements rhbm"):
        matrix.stressed(text + "\nRhbm a b 1", "vdda_gnda_pos")


def test_unknown_case_fails():
    with pytest.raises(ValueError):
        matrix.deck("vdda_vdda_pos", "* cells")


# figures of known waveforms

def test_case_figures_take_the_worse_copy(tmp_path):
    write_case(tmp_path, "vdda_vddd_pos", OUTB_HIGH, OUT_HIGH)
    figures, oxides = matrix.measure(tmp_path, "vdda_vddd_pos")
    assert figures["peak_v"] == pytest.approx(10.9)
    assert figures["vdda_gnda_peak_v"] == pytest.approx(4.0)
    assert figures["gnda_gndd_peak_v"] == pytest.approx(3.5)
    assert figures["vddd_gndd_peak_v"] == pytest.approx(-2.0)
    assert figures["iclamp_peak_a"] == pytest.approx(1.28)
    assert figures["ilink_peak_a"] == pytest.approx(1.27)
    assert figures["idiode12_peak_a"] == pytest.approx(-1.26)
    assert figures["iclamp12_peak_a"] == pytest.approx(-0.02)
    assert figures["idiode_peak_a"] == pytest.approx(0.01)

    # thick: out at 7.0 V against inb at 0 V on XMNU, in the copy with the load on outb
    assert figures["thick_oxide_v"] == pytest.approx(7.0)
    assert oxides["thick"] == (Worst(pytest.approx(7.0), "xls.xmnu", "xls.inb", "out"), "outb")

    # thin: det at -1.5 V against n1 at 1.1 V on XMP1, in the same copy, above in at 0.5 V
    # against VDDD at -1.5 V (2.0 V) in the other
    assert figures["thin_oxide_v"] == pytest.approx(2.6)
    assert oxides["thin"] == (Worst(pytest.approx(2.6), "xclamp12.xdrv.xmp1", "xclamp12.det",
                                    "xclamp12.xdrv.n1"), "outb")


def test_worse_copy_in_either_order(tmp_path):
    write_case(tmp_path, "vdda_vddd_pos", OUT_HIGH, OUTB_HIGH)
    figures, oxides = matrix.measure(tmp_path, "vdda_vddd_pos")
    assert figures["peak_v"] == pytest.approx(10.9)
    assert figures["thick_oxide_v"] == pytest.approx(7.0)
    assert figures["thin_oxide_v"] == pytest.approx(2.6)
    assert oxides["thick"][1] == oxides["thin"][1] == "out"
    assert figures["idiode12_peak_a"] == pytest.approx(-1.26)


def test_negative_stress_keeps_its_sign(tmp_path):
    write_case(tmp_path, "vdda_vddd_neg", OUTB_HIGH, OUT_HIGH, sign=-1)
    figures, _ = matrix.measure(tmp_path, "vdda_vddd_neg")
    assert figures["peak_v"] == pytest.approx(-10.9)
    assert figures["idiode12_peak_a"] == pytest.approx(1.26)
    assert figures["thick_oxide_v"] == pytest.approx(7.0)


def test_stress_the_wrong_way_fails(tmp_path):
    write_case(tmp_path, "vdda_vddd_pos", OUTB_HIGH, OUT_HIGH, sign=-1)
    with pytest.raises(MeasurementError, match="direction"):
        matrix.measure(tmp_path, "vdda_vddd_pos")


def test_missing_column_fails(tmp_path):
    write_case(tmp_path, "vdda_vddd_pos", OUTB_HIGH, OUT_HIGH)
    path = tmp_path / "vdda_vddd_pos_outb.dat"
    path.write_text(path.read_text().replace("v(xoutb.xclamp12.xdrv.n1)", "v(xoutb.xclamp12.xdrv.n2x)"))
    with pytest.raises(WaveformError, match="n1"):
        matrix.measure(tmp_path, "vdda_vddd_pos")


def test_missing_copy_fails(tmp_path):
    write_copy(tmp_path, "vdda_vddd_pos", "out", OUTB_HIGH)
    with pytest.raises(WaveformError, match="no such waveform file"):
        matrix.measure(tmp_path, "vdda_vddd_pos")


# the bench's figures over all cases

def fake_case(values):
    """A run_case that returns set oxide voltages (thick, thin) and peaks for each case."""
    def run_case(case, folder, chip_lines):
        thick, thin, peak = values[case]
        figures = {"peak_v": peak, "thick_oxide_v": thick, "thin_oxide_v": thin}
        sample = {"thick": (Worst(thick, "xls.xmnd", "in", "outb"), "out"),
                  "thin": (Worst(thin, "xclamp12.xdrv.xmp3", "xclamp12.xdrv.n2", "vddd_port"), "outb")}
        return figures, sample
    return run_case


def test_overall_figures(monkeypatch, tmp_path):
    values = {case: (1.0, 0.5, 3.0 if case.endswith("pos") else -2.0) for case in matrix.CASES}
    values["vdda_gnda_pos"] = (7.5, 0.4, 3.5)      # thick, but no link current
    values["vdda_gndd_pos"] = (6.8, 0.6, 7.2)      # worst thick across the link
    values["vdda_vddd_neg"] = (0.6, 2.95, -11.0)   # worst thin and worst peak
    monkeypatch.setattr(matrix.spice, "header_lines", lambda: "* cells")
    monkeypatch.setattr(matrix, "run_case", fake_case(values))
    lines = []
    figures = matrix.run(tmp_path, out=lines.append)

    assert figures["thick_oxide_max_v"] == pytest.approx(7.5)
    assert figures["link_thick_oxide_max_v"] == pytest.approx(6.8)
    assert figures["thin_oxide_max_v"] == pytest.approx(2.95)
    assert figures["peak_max_v"] == pytest.approx(11.0)
    assert figures["vdda_vddd_neg_peak_v"] == pytest.approx(-11.0)
    assert "link_thick_oxide_max_v from vdda_gndd_pos" in lines
    assert "thin_oxide_max_v from vdda_vddd_neg" in lines
    assert ("vdda_vddd_neg thin oxide 2.95 V: xoutb.xclamp12.xdrv.xmp3, "
            "gate v(xoutb.xclamp12.xdrv.n2) against v(xoutb.vddd_port)") in lines
    assert not [line for line in lines if "=" in line]


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert matrix.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_HEADER" in captured.err
    assert "oxide_max_v" not in captured.out


def test_failed_measurement_exits_non_zero(monkeypatch, tmp_path, capsys):
    def broken(case, folder, chip_lines):
        raise WaveformError(f"{folder}/{case}_out.dat: truncated")
    monkeypatch.setattr(matrix.spice, "header_lines", lambda: "* cells")
    monkeypatch.setattr(matrix, "run_case", broken)
    assert matrix.main(["--dir", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err
