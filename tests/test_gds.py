import math

import klayout.db as db
import pytest

from mirail import gds

# one strap with 4 contacts, 3 vias a level and 2 TopVia1, a 10 by 0.5 um Metal1 strap,
# and a TopMetal1 bar running 22 um from its trunk, 2 um wide
STRAP_OHM = 22.0 / 4 + 4 * 20.0 / 3 + 4.0 / 2 + 0.110 * (10 / 0.5) / 3
BAR_OHM = 0.018 * 22 / (3 * 2)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        index = self.layout.layer(layer[0], gds.TEXT_DATATYPE)
        self.top.shapes(index).insert(db.DText(text, x, y))

    def cuts(self, layer, x0, y0, count, size=0.2, pitch=1.0):
        for k in range(count):
            self.box(layer, x0, y0 + k * pitch, x0 + size, y0 + k * pitch + size)

    def write(self, path):
        self.layout.write(str(path))
        return path


M = dict(gds.METALS)
V = dict(gds.CUTS)


def core(tmp_path, body_to_gnda=False, stripe_left_off=False, via3_left_off=False, topvia_twice=False,
         rail="vdda", ground="gnda"):
    drawing = Drawing()

    # p+ guard ring on GNDA
    for x0, y0, x1, y1 in ((0, 0, 40, 1), (0, 39, 40, 40), (0, 0, 1, 40), (39, 0, 40, 40)):
        for layer in (gds.ACTIV, gds.PSD, M["Metal1"]):
            drawing.box(layer, x0, y0, x1, y1)
    drawing.cuts(gds.CONT, 0.4, 5, 4, size=0.16)
    drawing.label(M["Metal1"], ground, 0.5, 20)

    # n+ strip with its strap up to TopMetal1
    drawing.box(gds.ACTIV, 10, 10, 12, 20)
    drawing.box(M["Metal1"], 10.5, 10, 11.0, 20)
    drawing.cuts(gds.CONT, 10.67, 10.5, 4, size=0.16, pitch=2.0)
    for level, (metal, cut) in enumerate(zip(["Metal2", "Metal3", "Metal4", "Metal5"], ["Via1", "Via2", "Via3", "Via4"])):
        drawing.box(M[metal], 10.5, 10, 11.0, 20)
        if not (via3_left_off and cut == "Via3"):
            drawing.cuts(V[cut], 10.65, 11 + 0.1 * level, 3)
    drawing.cuts(V["TopVia1"], 10.55, 14.6, 2, size=0.4, pitch=0.6)
    if topvia_twice:
        drawing.cuts(V["TopVia1"], 10.55, 14.6, 2, size=0.4, pitch=0.6)
    drawing.box(M["TopMetal1"], 5, 14, 30, 16)
    drawing.box(M["TopMetal1"], 5, 5, 8, 35)
    drawing.label(M["TopMetal1"], rail, 6.5, 30)

    # body stripe inside the ring, on Metal2 over the ring to Mb's drain outside
    if not stripe_left_off:
        for layer in (gds.ACTIV, gds.PSD, M["Metal1"]):
            drawing.box(layer, 20, 10, 21, 20)
        drawing.cuts(gds.CONT, 20.4, 11, 3, size=0.16)
        drawing.cuts(V["Via1"], 20.4, 19, 1)
        drawing.box(M["Metal2"], 20, 19, 21, 45)
    drawing.box(gds.NWELL, 18, 42, 26, 50)
    for layer in (gds.ACTIV, gds.PSD):
        drawing.box(layer, 20, 44, 22, 46)
    drawing.box(M["Metal1"], 20, 44, 22, 46)
    drawing.cuts(gds.CONT, 20.9, 44.5, 1, size=0.16)
    drawing.cuts(V["Via1"], 20.4, 44.4, 1)
    drawing.label(M["Metal1"], "body", 21, 45)
    if body_to_gnda:
        drawing.box(M["Metal2"], 20, 38.5, 39.5, 39.5)
        drawing.cuts(V["Via1"], 38, 38.8, 1)
    return drawing.write(tmp_path / "core.gds")


def test_wiring_counts_cuts_and_squares(tmp_path):
    figures = gds.wiring(gds.Core(core(tmp_path)), "vdda")
    assert figures["straps"] == 1
    assert figures["cuts"] == {"Cont": 4, "Via1": 3, "Via2": 3, "Via3": 3, "Via4": 3, "TopVia1": 2}
    assert figures["straps_ohm"] == pytest.approx(STRAP_OHM, rel=1e-6)
    assert figures["bars_ohm"] == pytest.approx(BAR_OHM, rel=1e-6)
    assert figures["ohm"] == pytest.approx(STRAP_OHM + BAR_OHM, rel=1e-6)


def test_cuts_drawn_twice_count_once(tmp_path):
    figures = gds.wiring(gds.Core(core(tmp_path, topvia_twice=True)), "vdda")
    assert figures["cuts"]["TopVia1"] == 2
    assert figures["ohm"] == pytest.approx(STRAP_OHM + BAR_OHM, rel=1e-6)


def test_strap_without_a_via_level_is_open(tmp_path):
    figures = gds.wiring(gds.Core(core(tmp_path, via3_left_off=True)), "vdda")
    assert figures["open_straps"] == 1
    assert math.isinf(figures["ohm"])


def test_body_clean(tmp_path):
    assert gds.body_problems(gds.Core(core(tmp_path))) == []


def test_body_strapped_to_gnda_fails(tmp_path):
    assert gds.body_problems(gds.Core(core(tmp_path, body_to_gnda=True))) == ["body metal touches GNDA metal"]


def test_body_without_stripes_fails(tmp_path):
    assert gds.body_problems(gds.Core(core(tmp_path, stripe_left_off=True))) == ["no body p+ stripe inside the guard ring"]


def test_lub_distance_of_a_long_diffusion(tmp_path):
    drawing = Drawing()
    for layer in (gds.ACTIV, gds.PSD):
        drawing.box(layer, 0, 0, 1, 2)
    drawing.box(gds.CONT, 0.4, 0.9, 0.56, 1.06)
    drawing.box(gds.ACTIV, 1, 0, 31, 2)
    distance, where = gds.lub_distance(gds.Core(drawing.write(tmp_path / "lub.gds")))
    # the far corner of a 30 by 2 um n+ area beside the tie
    assert distance == pytest.approx(30.0, abs=0.01)
    assert where[0] == pytest.approx(31.0, abs=0.01)


def test_wide_line_space(tmp_path):
    drawing = Drawing()
    drawing.box(M["Metal2"], 0, 0, 1, 5)
    drawing.box(M["Metal2"], 1.3, 0, 1.5, 5)
    drawing.box(M["Metal1"], 0, 0, 0.2, 5)
    drawing.box(M["Metal1"], 0.45, 0, 0.65, 5)
    figures = {(name, wide): space for name, wide, _, _, space in gds.wide_spacing(gds.Core(drawing.write(tmp_path / "wide.gds")))}
    assert figures[("Metal2", 0.39)] == pytest.approx(0.3, abs=1e-6)
    # Metal1 lines of 0.2 um are not wide, so their 0.25 um space is not judged
    assert figures[("Metal1", 0.3)] is None
    assert figures[("Metal2", 10.0)] is None


def test_missing_gds_fails(tmp_path):
    with pytest.raises(gds.LayoutError, match="no such GDS"):
        gds.Core(tmp_path / "none.gds")


def test_missing_label_fails(tmp_path):
    with pytest.raises(gds.LayoutError, match="label det"):
        gds.Core(core(tmp_path)).net("det")


def test_vddd_core_measured_by_its_own_labels(tmp_path):
    measured = gds.Core(core(tmp_path, rail="vddd", ground="gndd"))
    figures = gds.wiring(measured, "vddd", ("vddd", "gndd"))
    assert figures["ohm"] == pytest.approx(STRAP_OHM + BAR_OHM, rel=1e-6)
    assert gds.body_problems(measured, "gndd") == []


def test_vddd_body_strapped_to_gndd_fails(tmp_path):
    measured = gds.Core(core(tmp_path, body_to_gnda=True, rail="vddd", ground="gndd"))
    assert gds.body_problems(measured, "gndd") == ["body metal touches GNDD metal"]


def test_command_line_takes_the_supply_labels(tmp_path, capsys):
    path = core(tmp_path, rail="vddd", ground="gndd")
    # the one-strap case is far above the budget, so it fails on the wiring and nothing else
    assert gds.main([str(path), "--rail", "vddd", "--ground", "gndd"]) == 1
    printed = capsys.readouterr().out
    assert f"wiring vddd: {(STRAP_OHM + BAR_OHM) * 1e3:.1f} mohm" in printed
    assert "FAIL wiring vddd" in printed
    assert "body: metal joins every stripe to Mb's drain and stays apart from GNDD" in printed


def test_command_line_defaults_miss_vddd_labels(tmp_path, capsys):
    assert gds.main([str(core(tmp_path, rail="vddd", ground="gndd"))]) == 1
    assert "label vdda is on 0 metal nets" in capsys.readouterr().err


# build/gds/*.gds come from make gds, which make pytest runs first
@pytest.mark.parametrize("name, labels, ground", [
    ("esd_clamp", [], "GNDA"),
    ("esd12_clamp", ["--rail", "vddd", "--ground", "gndd"], "GNDD"),
])
def test_drawn_core(capsys, name, labels, ground):
    core_gds = gds.Path(__file__).resolve().parents[1] / "build" / "gds" / f"{name}.gds"
    status = gds.main([str(core_gds)] + labels)
    printed = capsys.readouterr()
    assert status == 0, printed.out + printed.err
    assert f"body: metal joins every stripe to Mb's drain and stays apart from {ground}" in printed.out


def test_stack_counts_each_level_in_series(tmp_path):
    drawing = Drawing()
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        drawing.box(M[metal], 0, 0, 10, 10)
    for count, cut in zip((4, 5, 8), ("Via2", "Via3", "Via4")):
        drawing.cuts(V[cut], 1, 1, count)
    drawing.cuts(V["TopVia1"], 5, 1, 2, size=0.4)
    drawing.label(M["TopMetal1"], "rail", 5, 9)
    counts, ohm = gds.stack_resistance(gds.Core(drawing.write(tmp_path / "stack.gds")), "rail")
    assert counts == {"Via2": 4, "Via3": 5, "Via4": 8, "TopVia1": 2}
    assert ohm == pytest.approx(20.0 / 4 + 20.0 / 5 + 20.0 / 8 + 4.0 / 2, rel=1e-9)


def test_stack_with_a_level_missing_is_open(tmp_path):
    drawing = Drawing()
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        drawing.box(M[metal], 0, 0, 10, 10)
    drawing.cuts(V["Via2"], 1, 1, 3)
    drawing.cuts(V["Via4"], 1, 1, 3)
    drawing.label(M["TopMetal1"], "rail", 5, 9)
    counts, ohm = gds.stack_resistance(gds.Core(drawing.write(tmp_path / "stack.gds")), "rail")
    assert counts["Via3"] == 0
    assert math.isinf(ohm)
