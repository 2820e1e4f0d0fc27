import os
from pathlib import Path

import klayout.db as db
import pytest

from mirail import diode_extraction as extraction

MAGIC = """* NGSPICE file created from reverse_diode_flat.ext - technology: ihp-sg13g2

.subckt reverse_diode_flat
C0 rail ground 53.3042f **FLOATING
C1 ground rail 1.5p
.ends
"""

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
M1, M2, TM1 = (8, 0), (10, 0), (126, 0)


def test_capacitors_with_prefixes():
    assert extraction.capacitors(MAGIC) == [("rail", "ground", pytest.approx(53.3042e-15)),
                                            ("ground", "rail", pytest.approx(1.5e-12))]


def test_netlist_keeps_devices_and_capacitance():
    text, total = extraction.netlist(MAGIC, ["XD1 rail rail ground diodevss_2kv"])
    lines = text.splitlines()
    assert lines[0] == ".subckt reverse_diode rail ground"
    assert lines[1] == "XD1 rail rail ground diodevss_2kv"
    assert lines[-1] == ".ends reverse_diode"
    assert total == pytest.approx(53.3042e-15 + 1.5e-12)


def test_capacitor_on_an_inner_node_fails():
    with pytest.raises(extraction.ExtractionError, match="a_12_7"):
        extraction.netlist("C0 rail a_12_7 3f\n", ["XD1 rail rail ground diodevss_2kv"])


def test_garbled_line_fails():
    with pytest.raises(extraction.ExtractionError, match="not a capacitor"):
        extraction.capacitors("C0 rail ground\nD1 rail ground dantenna\n")


def test_no_capacitance_fails():
    with pytest.raises(extraction.ExtractionError, match="no capacitance"):
        extraction.netlist("* empty\n.subckt x\n.ends\n", ["XD1 rail rail ground diodevss_2kv"])


def placed_diode(tmp_path, turned=False):
    """The kit cell with its PAD comb and VDD ring on one TopMetal1 plate and VSS on another."""
    source = db.Layout()
    source.read(str(KIT_GDS))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("reverse_diode")
    kit = layout.create_cell("diodevss_2kv")
    kit.copy_tree(source.cell("diodevss_2kv"))
    top.insert(db.CellInstArray(kit.cell_index(), db.Trans()))

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    # rail: Metal2 beside the PAD comb and over the ring's top side, one via a level up
    box(M2, -6, 0, -1.5, 37.05)
    box(M2, -6, 35.7, 9.6, 37.05)
    box(M1, 0, 35.7, 9.6, 37.05)
    box((19, 0), 3, 36.2, 3.19, 36.39)
    # ground: Metal2 beside the VSS comb
    box(M2, 10.5, 3.725, 16, 33.325)
    for side, x in (("left", -4), ("right", 13)):
        for metal, cut in (((30, 0), (29, 0)), ((50, 0), (49, 0)), ((67, 0), (66, 0)), (TM1, (125, 0))):
            box(metal, x - 1.5, 10, x + 1.5, 20)
            box(cut, x, 15, x + 0.42, 15.42)
        names = {"left": "ground" if turned else "rail", "right": "rail" if turned else "ground"}
        top.shapes(layout.layer(TM1[0], 25)).insert(db.DText(names[side], x, 15.5))
    path = tmp_path / "diode.gds"
    layout.write(str(path))
    return path


def test_devices_follow_the_drawn_pins(tmp_path):
    assert extraction.devices(placed_diode(tmp_path)) == ["XD1 rail rail ground diodevss_2kv"]


def test_devices_of_a_turned_diode(tmp_path):
    assert extraction.devices(placed_diode(tmp_path, turned=True)) == ["XD1 ground ground rail diodevss_2kv"]


def test_gds_without_the_kit_cell_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("reverse_diode")
    for text, x in (("rail", 0), ("ground", 10)):
        top.shapes(layout.layer(*TM1)).insert(db.DBox(x, 0, x + 5, 5))
        top.shapes(layout.layer(TM1[0], 25)).insert(db.DText(text, x + 1, 1))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(extraction.ExtractionError, match="no diodevss_2kv"):
        extraction.devices(path)


def test_missing_gds_fails(tmp_path):
    assert extraction.main([str(tmp_path / "none.gds"), str(tmp_path / "out.spice")]) == 1
