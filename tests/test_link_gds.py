import re

import klayout.db as db
import pytest

from mirail import gds, link_gds
from mirail.sizing import ground_link as sizing

M = dict(gds.METALS)
V = dict(gds.CUTS)
ROOT = link_gds.ROOT

# A link of two instances a device. Each well is 20 by 18 um with a 1 by 16 um n+ tap; string B
# lies at y = 0 and string A at y = 20, the left wells at x = 0 and the right ones at x = 30.
# Trunks run from x = -15 to -5 and from 55 to 65; every bar is 3 um wide on TopMetal1 and 2.
WELL_X = {0: 0.0, 1: 30.0}
STRING_Y = {"B": 0.0, "A": 20.0}
PLACES = {"A1": (0, "A"), "A2": (1, "A"), "B2": (0, "B"), "B1": (1, "B")}
LOWER, UPPER = (2.0, 5.0), (12.0, 15.0)
TAP_OHM = 1 / sizing.tap_siemens(16.0, 34.0)


def bar_ohm(length):
    return 1 / (3.0 / (0.018 * length) + 3.0 / (0.011 * length))


# tie side: 3 tap contacts and one cut a level; drain side: 4 contacts and one cut a level
TIE_OHM = 22.0 / 3 + 4 * 20.0 + 4.0 + 2.2 / 2 + bar_ohm(20) / 3
DRAIN_OHM = 22.0 / 4 + 4 * 20.0 + 4.0 + 2.2 / 2 + bar_ohm(20) / 3
PATH_OHM = 2 * (TIE_OHM + DRAIN_OHM + TAP_OHM) + 2 * bar_ohm(5) + bar_ohm(10)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("link")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def cut(self, layer, x, y, size=0.2):
        self.box(layer, x, y, x + size, y + size)

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(M["TopMetal1"][0], gds.TEXT_DATATYPE)).insert(db.DText(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def stack(drawing, x, y0, y1, bar, drop=()):
    """A Metal2 to Metal5 column from y0 to y1 with its Via1 at y0, one cut a level up to a bar."""
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        drawing.box(M[metal], x, y0, x + 1, y1)
    for cut in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        if cut not in drop:
            drawing.cut(V[cut], x + 0.3, y0 + 0.2 if cut == "Via1" else bar[0] + 1.0, 0.4)


def device(drawing, name, drop=()):
    column, string = PLACES[name]
    x, y = WELL_X[column], STRING_Y[string]
    _, drain, _, tie = next(entry for entry in sizing.DEVICES if entry[0] == name)
    drawing.box(gds.NWELL, x, y, x + 20, y + 18)

    # n+ tap and its Metal1, joined to both sources
    drawing.box(gds.ACTIV, x + 1, y + 1, x + 2, y + 17)
    drawing.box(M["Metal1"], x + 1, y + 1, x + 2, y + 17)
    for k in range(3):
        drawing.cut(gds.CONT, x + 1.4, y + 4 + 4 * k, 0.16)
    drawing.box(M["Metal1"], x + 1, y + 1, x + 12, y + 2)

    # two instances, a poly gate across each active area
    for start in (x + 5, x + 11):
        drawing.box(gds.ACTIV, start, y + 6, start + 3, y + 10)
        drawing.box(gds.PSD, start - 0.2, y + 5.8, start + 3.2, y + 10.2)
        drawing.box(gds.GATPOLY, start + 1, y + 5, start + 2, y + 11)
        drawing.box(M["Metal1"], start, y + 1, start + 1, y + 10)
        drawing.box(M["Metal1"], start + 2, y + 6, start + 3, y + 11.5)
        for strip in (start + 0.4, start + 2.4):
            for k in range(2):
                if not ("Cont" in drop and strip > x + 13 and k):
                    drawing.cut(gds.CONT, strip, y + 7 + 2 * k, 0.16)
    drawing.box(M["Metal1"], x + 7, y + 10.5, x + 17, y + 11.5)

    outer = ("gnda", "gndd")
    tie_bar = LOWER if tie in outer else UPPER
    drain_bar = LOWER if drain in outer else UPPER
    stack(drawing, x + 1, y + 1, y + 16, (y + tie_bar[0], y + tie_bar[1]))
    stack(drawing, x + 16, y + 1, y + 16, (y + drain_bar[0], y + drain_bar[1]), drop)
    drawing.box(M["Metal1"], x + 16, y + 1, x + 17, y + 11.5)
    for bar in (LOWER, UPPER):
        for k in range(0 if "TopVia2" in drop else 1 if "half TopVia2" in drop else 2):
            drawing.cut(V["TopVia2"], x + 5 + 8 * k, y + bar[0] + 1.0, 0.9)


def link(tmp_path, drop=None, labels=("gnda", "gndd", "mid_a", "mid_b")):
    drop = drop or {}
    drawing = Drawing()
    for name in PLACES:
        device(drawing, name, drop.get(name, ()))
    for x0, x1 in ((-15, -5), (55, 65)):
        for metal in ("TopMetal1", "TopMetal2"):
            drawing.box(M[metal], x0, 0, x1, 40)
    for y in STRING_Y.values():
        for metal in ("TopMetal1", "TopMetal2"):
            drawing.box(M[metal], -3, y + UPPER[0], 53, y + UPPER[1])
            drawing.box(M[metal], -15, y + LOWER[0], 23, y + LOWER[1])
            drawing.box(M[metal], 27, y + LOWER[0], 65, y + LOWER[1])
    positions = {"gnda": (-10, 20), "gndd": (60, 20), "mid_a": (25, 33.5), "mid_b": (25, 13.5)}
    for text in labels:
        drawing.label(text, *positions[text])
    return drawing.write(tmp_path / "link.gds")


@pytest.fixture
def loose(monkeypatch):
    """A budget far above the test link's single cuts, for the tests that are not about it."""
    monkeypatch.setattr(link_gds, "LINK_BUDGET_OHM", 1000.0)


def cell(instances=2, tap=TAP_OHM):
    text = sizing.link_subckt("ground_link", sizing.Size(10.0 * instances, 1.75, 1, instances))
    return re.sub(r"ntap1 R=\S+", f"ntap1 R={tap:.6g}", text)


def test_paths_add_cuts_bars_leads_and_taps(tmp_path, loose):
    found = link_gds.measure(link(tmp_path), cell())
    assert found.failures == []
    for string in ("A", "B"):
        devices, parts = found.paths[string]
        assert sum(parts.values()) == pytest.approx(PATH_OHM, rel=1e-6)
    assert found.paths["B"][0] == ("B2", "B1")
    assert found.paths["A"][0] == ("A2", "A1")
    assert found.wells["B2"].drain == "gnda" and found.wells["B2"].tie == "mid_b"
    assert found.wells["A1"].tap_ohm == pytest.approx(TAP_OHM)
    assert found.wells["A1"].area_um2 == pytest.approx(360.0)
    assert found.wells["A1"].perimeter_um == pytest.approx(76.0)


def test_inner_net_runs_from_well_to_well(tmp_path, loose):
    found = link_gds.measure(link(tmp_path), cell())
    assert found.nets["mid_a"] == pytest.approx(TIE_OHM + bar_ohm(10) + DRAIN_OHM, rel=1e-6)


def test_outer_net_takes_the_worse_device(tmp_path, loose):
    # gnda feeds A1's taps (three contacts) and B2's drains (four): A1's side is the worse
    found = link_gds.measure(link(tmp_path), cell())
    assert found.nets["gnda"] == pytest.approx(TIE_OHM + bar_ohm(5), rel=1e-6)

    # one drain contact and one TopVia2 a bar fewer in B2 make B2's side the worse
    found = link_gds.measure(link(tmp_path, drop={"B2": ("Cont", "half TopVia2")}), cell())
    raised = 22.0 / 3 + 4 * 20.0 + 4.0 + 2.2 + bar_ohm(20) / 3
    assert raised > TIE_OHM
    assert found.nets["gnda"] == pytest.approx(raised + bar_ohm(5), rel=1e-6)


def test_a_missing_topvia2_fails_its_path(tmp_path, loose):
    found = link_gds.measure(link(tmp_path, drop={"B1": ("TopVia2",)}), cell())
    assert [failure[:8] for failure in found.failures] == ["string B"]


def test_an_open_via_fails(tmp_path, loose):
    with pytest.raises(gds.LayoutError, match="p\\+ strips on \\['gndd'\\]"):
        link_gds.measure(link(tmp_path, drop={"B1": ("Via3",)}), cell())


def test_the_budget_is_twice_a_side(tmp_path, monkeypatch):
    monkeypatch.setattr(link_gds, "LINK_BUDGET_OHM", PATH_OHM / 2 * 0.99)
    found = link_gds.measure(link(tmp_path), cell())
    assert len(found.failures) == 2
    monkeypatch.setattr(link_gds, "LINK_BUDGET_OHM", PATH_OHM / 2 * 1.01)
    assert link_gds.measure(link(tmp_path), cell()).failures == []


def test_taps_other_than_the_cell_fail(tmp_path, loose):
    found = link_gds.measure(link(tmp_path), cell(tap=2 * TAP_OHM))
    assert len(found.failures) == 4 and all("taps of" in failure for failure in found.failures)


def test_instance_count_must_be_the_cell(tmp_path, loose):
    with pytest.raises(gds.LayoutError, match="3 asks|the cell asks 3"):
        link_gds.measure(link(tmp_path), cell(instances=3))


def test_a_missing_label_fails(tmp_path, loose):
    with pytest.raises(gds.LayoutError, match="mid_b"):
        link_gds.measure(link(tmp_path, labels=("gnda", "gndd", "mid_a")), cell())


def test_a_missing_file_fails(tmp_path, loose):
    with pytest.raises(gds.LayoutError, match="no such GDS"):
        link_gds.measure(tmp_path / "none.gds", cell())


def test_wells_include_names_every_well(tmp_path, loose):
    found = link_gds.measure(link(tmp_path), cell())
    target = tmp_path / "wells.spice"
    link_gds.write_wells(found, target, ROOT / "build" / "gds" / "ground_link.gds")
    text = target.read_text()
    for name in ("a1", "a2", "b1", "b2"):
        assert f".param well_{name}_area=360 well_{name}_perimeter=76" in text


def test_command_line_writes_the_wells_of_a_link_that_passes(tmp_path, monkeypatch):
    gds_path, netlist = link(tmp_path), tmp_path / "link.spice"
    netlist.write_text(cell())
    target = tmp_path / "wells.spice"
    arguments = [str(gds_path), "--cell", str(netlist), "--wells", str(target)]

    monkeypatch.setattr(link_gds, "LINK_BUDGET_OHM", PATH_OHM / 2 * 0.99)
    assert link_gds.main(arguments) == 1
    assert not target.exists()

    monkeypatch.setattr(link_gds, "LINK_BUDGET_OHM", PATH_OHM / 2 * 1.01)
    assert link_gds.main(arguments) == 0
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* ") and "um2 and um" in lines[0]
    assert lines[1:] == [f".param well_{name}_area=360 well_{name}_perimeter=76" for name in ("a1", "a2", "b1", "b2")]


# build/gds/ground_link_wells.spice comes from make gds, which make pytest runs first
def test_built_wells_are_the_drawn_meshes():
    from layout import ground_link as drawn

    include = ROOT / "build" / "gds" / "ground_link_wells.spice"
    size = sizing.cell_size(sizing.CELL.read_text())
    width, height = (side + 2 * drawn.WELL_MARGIN for side in sizing.mesh_um(size))
    found = dict(re.findall(r"(well_\w+)=(\S+)", include.read_text()))
    assert len(found) == 8
    for name in ("a1", "a2", "b1", "b2"):
        assert float(found[f"well_{name}_area"]) == pytest.approx(width * height, rel=1e-5)
        assert float(found[f"well_{name}_perimeter"]) == pytest.approx(2 * (width + height), rel=1e-5)


def test_benches_carry_the_budget_on_both_sides():
    budget = f"R={link_gds.LINK_BUDGET_OHM:g}"
    for bench in ("glink", "hbm_vdda_gndd", "hbm_vddd_gndd", "scheme"):
        lines = [line.split() for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
                 if line[:1] and line[:1] in "xX"]
        links = [words for words in lines if words[-1] == "ground_link"]
        assert links, bench
        for words in links:
            for port in words[1:3]:
                beside = [other for other in lines if other[-2:] == ["Rparasitic", budget] and port in other[1:3]]
                assert len(beside) == 1, f"{bench}: {words[0]} port {port}"
