import pytest

from mirail import matrix as transistors
from mirail.measure import WaveformError
from mirail.model import matrix, spice
from mirail.oxide import NetlistError, Worst
import matrix_cases

LIMITS = {"thick": 8.0, "thin": 2.9}

# A +2 kV VDDD-to-GNDA stress as the model's chip sees it. In both copies VDDD stands 1.8 V above
# in at GNDD (thin, XMPI), and the clamp's det is 1.65 V below VDDD at its port (thin, XMP1 as
# far as the model has it). With the extra load on outb the latch has out high, and its gate
# outb at GNDA sits 6.7 V below VDDA (thick, XMPU).
OUTB_HIGH = {"vddd_pad": 2.3, "vddd": 1.8, "gndd": 0.0, "gnda": -0.5, "vdda": 1.0, "vdda_pad": 1.0,
             "vddd_port": 1.75, "gndd_clamp": 0.05, "xclamp12.gate": 1.7, "xclamp12.det": 0.1,
             "in": 0.0, "xls.inb": 1.8, "out": -0.5, "outb": 1.0,
             "iclamp12": 1.2, "idiode12": 0.001, "ilink": -1.27, "iclamp": 0.0, "idiode": 0.0}
OUT_HIGH = OUTB_HIGH | {"vddd_pad": 2.4, "vdda": 6.2, "vdda_pad": 6.2, "out": 6.1, "outb": -0.5,
                        "iclamp12": 1.25}


# nodes of the model

MODEL_TEXT = """* two cells
.subckt esd12_clamp vddd gndd
NDET vddd det gndd esd12_detector_m
NCHAIN vddd det gate gndd on esd12_chain_m
.ends esd12_clamp

.subckt level_shifter vddd gndd vdda gnda in out outb
NLS vddd gndd vdda gnda in out outb inb level_shifter_m
.ends level_shifter
"""


def test_model_nodes_are_ports_and_inner_nodes(tmp_path):
    path = tmp_path / "model.spice"
    path.write_text(MODEL_TEXT)
    nodes = matrix.model_nodes(path)
    assert nodes["esd12_clamp"] == {"vddd", "gndd", "det", "gate", "on"}
    assert nodes["level_shifter"] == {"vddd", "gndd", "vdda", "gnda", "in", "out", "outb", "inb"}


def test_the_project_model_has_both_clamps_and_the_shifter():
    nodes = matrix.model_nodes()
    assert {"det", "gate", "body", "on"} <= nodes["esd12_clamp"]
    assert {"det", "gate", "body", "on"} <= nodes["esd_clamp"]
    assert "inb" in nodes["level_shifter"]


@pytest.mark.parametrize("line", ["+ more nodes", "R1 a b 1k", "NDET esd12_detector_m"])
def test_model_nodes_refuse_a_line_they_cannot_read(tmp_path, line):
    path = tmp_path / "model.spice"
    path.write_text(MODEL_TEXT.replace(".ends esd12_clamp", f"{line}\n.ends esd12_clamp"))
    with pytest.raises(NetlistError):
        matrix.model_nodes(path)


def test_model_nodes_of_a_missing_file_fail(tmp_path):
    with pytest.raises(NetlistError):
        matrix.model_nodes(tmp_path / "none.spice")


# the model's chip

def test_model_chip_measures_what_the_model_has():
    chip = matrix.MODEL
    names = {device.name for device in chip.devices}

    # the level shifter whole, Mn of the VDDD clamp, XMP1 and XMN1 from det to their other terminals
    assert {"xls.xmpi", "xls.xmni", "xls.xmnd", "xls.xmnu", "xls.xmpd", "xls.xmpu"} <= names
    assert "xclamp12.xarr.xmn1" in names and "xclamp12.xarr.xmn48" in names
    partly = {device.name: device for device in chip.partly_measured}
    assert set(partly) == {"xclamp12.xdrv.xmp1", "xclamp12.xdrv.xmn1"}
    assert partly["xclamp12.xdrv.xmp1"].drain == "xclamp12.det"
    assert partly["xclamp12.xdrv.xmp1"].source == "vddd_port"
    assert partly["xclamp12.xdrv.xmn1"].source == "xclamp12.det"
    assert partly["xclamp12.xdrv.xmn1"].bulk == "gndd_clamp"

    # the driver's devices gated by n1, n2 and fd
    assert {device.name for device in chip.left_out} == {
        "xclamp12.xdrv.xmp2", "xclamp12.xdrv.xmn2", "xclamp12.xdrv.xmc2", "xclamp12.xdrv.xmk",
        "xclamp12.xdrv.xmp3", "xclamp12.xdrv.xmn3", "xclamp12.xdrv.xmb"}
    assert not [node for node in chip.nodes if ".xdrv." in node]


def test_model_chip_without_the_vddd_clamp_in_the_model_fails(tmp_path):
    path = tmp_path / "model.spice"
    path.write_text(MODEL_TEXT.replace("esd12_clamp", "other_clamp"))
    chip = matrix.ModelChip(netlist=path, currents=matrix.TRANSISTORS.currents, rails=matrix.TRANSISTORS.rails,
                            probed=matrix.TRANSISTORS.probed)
    with pytest.raises(NetlistError, match="esd12_clamp"):
        chip.devices


def test_model_case_is_measured_on_the_model_nodes(tmp_path):
    matrix_cases.write_case(tmp_path, "vddd_gnda_pos", OUTB_HIGH, OUT_HIGH, matrix.MODEL)
    figures, oxides = transistors.measure(tmp_path, "vddd_gnda_pos", matrix.MODEL)
    assert figures["peak_v"] == pytest.approx(2.9)
    assert figures["iclamp12_peak_a"] == pytest.approx(1.25)
    assert figures["thin_oxide_v"] == pytest.approx(1.8)
    assert oxides["thin"] == (Worst(pytest.approx(1.8), "xls.xmpi", "in", "xls.inb"), "out")
    assert figures["thick_oxide_v"] == pytest.approx(6.7)
    assert oxides["thick"] == (Worst(pytest.approx(6.7), "xls.xmpu", "outb", "vdda"), "outb")


def test_model_case_with_a_driver_node_in_place_of_a_model_node_fails(tmp_path):
    matrix_cases.write_case(tmp_path, "vddd_gnda_pos", OUTB_HIGH, OUT_HIGH, matrix.MODEL)
    path = tmp_path / "vddd_gnda_pos_out.dat"
    path.write_text(path.read_text().replace("v(xout.xclamp12.gate)", "v(xout.xclamp12.xdrv.n2)"))
    with pytest.raises(WaveformError, match="gate"):
        transistors.measure(tmp_path, "vddd_gnda_pos", matrix.MODEL)


# the oxide each case is judged on

def test_thick_oxide_judges_a_vdda_case():
    assert matrix.limiting_oxide({"thick_oxide_v": 6.4, "thin_oxide_v": 0.45}, LIMITS) == "thick"


def test_thin_oxide_judges_a_vddd_case():
    assert matrix.limiting_oxide({"thick_oxide_v": 1.8, "thin_oxide_v": 1.8}, LIMITS) == "thin"


def test_the_nearer_limit_wins_in_both_orders():
    # 6.1 V is 0.76 of 8.0 V, 1.84 V is 0.63 of 2.9 V; the other way round thin comes nearer
    assert matrix.limiting_oxide({"thick_oxide_v": 6.1, "thin_oxide_v": 1.84}, LIMITS) == "thick"
    assert matrix.limiting_oxide({"thick_oxide_v": 4.5, "thin_oxide_v": 2.5}, LIMITS) == "thin"


@pytest.mark.parametrize("figures", [{"thick_oxide_v": 6.1}, {"thick_oxide_v": 6.1, "thin_oxide_v": float("nan")}])
def test_a_missing_oxide_figure_fails(figures):
    with pytest.raises(ValueError):
        matrix.limiting_oxide(figures, LIMITS)


def test_limits_come_from_the_matrix_rows():
    assert matrix.oxide_limits() == LIMITS


ROWS = """
[[spec]]
name = "matrix_thick_oxide"
figure = "matrix.thick_oxide_max_v"
max = 8.0

[[spec]]
name = "matrix_thin_oxide"
figure = "matrix.thin_oxide_max_v"
max = 2.9
"""


def test_limits_follow_the_rows(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text(ROWS.replace("max = 2.9", "max = 2.5"))
    assert matrix.oxide_limits(path) == {"thick": 8.0, "thin": 2.5}


@pytest.mark.parametrize("text", [
    ROWS.replace('name = "matrix_thin_oxide"', 'name = "other"'),
    ROWS + ROWS,
    ROWS.replace("max = 8.0", 'max = "8.0"'),
    ROWS.replace("[[spec]]", "[[spec]", 1),
])
def test_limits_of_missing_doubled_or_garbled_rows_fail(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        matrix.oxide_limits(path)


# both latch states

def run(peak, iclamp, thick, thin):
    figures = {"peak_v": peak, "iclamp_peak_a": iclamp, "thick_oxide_v": thick, "thin_oxide_v": thin}
    oxides = {"thick": (Worst(thick, "xls.xmnd", "in", "outb"), "out"),
              "thin": (Worst(thin, "xls.xmpi", "in", "vddd"), "outb")}
    return figures, oxides


def test_worse_state_is_taken_figure_by_figure():
    runs = {"outb high": run(-3.0, 1.2, 6.1, 1.2), "outb low": run(-3.1, -1.1, 6.6, 1.1)}
    figures, oxides = matrix.worse_of(runs)
    assert figures == {"peak_v": -3.1, "iclamp_peak_a": 1.2, "thick_oxide_v": 6.6, "thin_oxide_v": 1.2}
    assert oxides["thick"] == (Worst(6.6, "xls.xmnd", "in", "outb"), "out", "outb low")
    assert oxides["thin"] == (Worst(1.2, "xls.xmpi", "in", "vddd"), "outb", "outb high")


def test_worse_state_in_the_other_order():
    runs = {"outb low": run(-3.1, -1.1, 6.6, 1.1), "outb high": run(-3.0, 1.2, 6.1, 1.2)}
    figures, oxides = matrix.worse_of(runs)
    assert figures["peak_v"] == -3.1 and figures["thick_oxide_v"] == 6.6 and figures["thin_oxide_v"] == 1.2
    assert oxides["thick"][2] == "outb low" and oxides["thin"][2] == "outb high"


def test_worse_state_of_unlike_runs_fails():
    first = run(3.0, 1.2, 6.1, 1.2)
    second = run(3.1, 1.1, 6.6, 1.1)
    del second[0]["iclamp_peak_a"]
    with pytest.raises(ValueError):
        matrix.worse_of({"outb high": first, "outb low": second})
    with pytest.raises(ValueError):
        matrix.worse_of({})


def test_an_unknown_case_fails(tmp_path):
    with pytest.raises(ValueError):
        matrix.run_case("vdda_vdda_pos", tmp_path, "* cells")


# the model's decks

def test_model_deck_starts_from_zero_when_asked():
    text = matrix.deck("vddd_gndd_neg", "* cells", matrix.MODEL, initial_zero=True)
    assert text.count("\ntran 0.1n 2e-06 0 1n uic\n") == 1
    assert " uic" not in matrix.deck("vddd_gndd_neg", "* cells", matrix.MODEL)


def test_model_deck_saves_no_driver_node():
    text = matrix.deck("vdda_vddd_pos", "* cells", matrix.MODEL, initial_zero=True)
    assert "v(xout.xclamp12.det)" in text and "v(xoutb.xls.inb)" in text
    assert ".xdrv." not in text.split(".control")[1]


def test_model_deck_with_another_transient_fails(monkeypatch):
    monkeypatch.setattr(transistors, "deck", lambda *args: "* chip\n.control\ntran 0.1n 1u\n.endc\n")
    with pytest.raises(spice.SimulationError):
        matrix.deck("vdda_vddd_pos", "* cells", matrix.MODEL, initial_zero=True)
