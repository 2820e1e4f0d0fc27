import numpy as np
import pytest

from mirail import oxide
from mirail.measure import MeasurementError

TIME = np.linspace(0.0, 4e-9, 5)

# a two-level cell: a thin-oxide inverter and a thick-oxide pull-down in a block, the block
# included from its own file
BLOCK = """\
* block
.subckt blk vdd a y vss
XP n a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ thin
XN n a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XR n y vss rppd w=1u l=2u b=0
.ends blk
"""
TOP = """\
* top
.include blk.spice
.subckt top vdd in out vss
XB vdd in mid vss blk
XM out mid vss
+ vss sg13_hv_nmos w=8u l=0.45u ng=2
XC out vss cap_cmim w=10u l=10u
.ends top
"""


@pytest.fixture
def cells(tmp_path):
    (tmp_path / "blk.spice").write_text(BLOCK)
    (tmp_path / "top.spice").write_text(TOP)
    return tmp_path


def top_devices(cells):
    return oxide.devices("top", "xtop", {"vdd": "vddd", "in": "a", "out": "b", "vss": "0"}, cells)


def waves(**levels):
    """Every node at 0 V but the named ones, each a triangle to its level at 2 ns."""
    shape = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    nodes = {name: np.zeros(TIME.size) for name in
             ("vddd", "a", "b", "0", "xtop.mid", "xtop.xb.n")}
    for name, level in levels.items():
        nodes[name.replace("__", ".")] = level * shape
    return nodes


# the device table

def test_devices_follow_blocks_and_ports(cells):
    devices = {device.name: device for device in top_devices(cells)}
    assert list(devices) == ["xtop.xb.xp", "xtop.xb.xn", "xtop.xm"]
    assert devices["xtop.xb.xp"] == oxide.Device(
        "xtop.xb.xp", "sg13_lv_pmos", "thin", "xtop.xb.n", "a", "vddd", "vddd")
    assert devices["xtop.xb.xn"].source == "0"
    assert devices["xtop.xm"] == oxide.Device("xtop.xm", "sg13_hv_nmos", "thick", "b", "xtop.mid", "0", "0")


def test_nodes_to_save(cells):
    assert oxide.nodes(top_devices(cells)) == ["a", "xtop.xb.n", "vddd", "0", "xtop.mid", "b"]


def test_level_shifter_from_its_cell():
    nets = {port: port for port in ("vddd", "gndd", "vdda", "gnda", "in", "out", "outb")}
    devices = {device.name: device for device in oxide.devices("level_shifter", "xls", nets)}
    assert {name for name, device in devices.items() if device.oxide == "thick"} == {
        "xls.xmnd", "xls.xmnu", "xls.xmpd", "xls.xmpu"}
    assert {name for name, device in devices.items() if device.oxide == "thin"} == {"xls.xmpi", "xls.xmni"}
    assert devices["xls.xmnu"][3:] == ("out", "xls.inb", "gnda", "gnda")


def test_esd12_clamp_names_nodes_as_ngspice_prints_them():
    devices = {device.name: device for device in
               oxide.devices("esd12_clamp", "xclamp12", {"vddd": "vddd_port", "gndd": "gndd_clamp"})}
    first = devices["xclamp12.xdrv.xmp1"]
    assert (first.oxide, first.drain, first.gate, first.source) == (
        "thin", "xclamp12.xdrv.n1", "xclamp12.det", "vddd_port")
    assert devices["xclamp12.xarr.xmn1"].oxide == "thick"
    assert devices["xclamp12.xarr.xmn1"].bulk == "xclamp12.body"


def test_gnd_is_ngspice_ground_even_as_a_port(cells):
    (cells / "top.spice").write_text(TOP.replace("vdd in out vss", "vdd in out gnd").replace(" vss", " gnd"))
    devices = oxide.devices("top", "xtop", {"vdd": "vddd", "in": "a", "out": "b", "gnd": "gnda"}, cells)
    assert devices[-1].source == devices[-1].bulk == "0"


def test_devices_of_a_deck_subcircuit(cells):
    deck = """\
.subckt chip tester extra=0
XT vddd in out 0 top
XCO out 0 cparasitic c={20f + extra}
XM2 q out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
.ends chip
"""
    devices = oxide.devices_in(deck, "chip", ("top",), cells)
    assert [device.name for device in devices] == ["xt.xb.xp", "xt.xb.xn", "xt.xm"]
    assert devices[2].drain == "out"


# worst oxide of known waveforms

def test_worst_of_known_waveform(cells):
    # XM's gate mid at 3 V, its source and bulk at 0
    found = oxide.worst(TIME, waves(xtop__mid=3.0), top_devices(cells), "thick")
    assert found == (pytest.approx(3.0), "xtop.xm", "xtop.mid", "b")
    assert oxide.worst(TIME, waves(xtop__mid=3.0), top_devices(cells), "thin").volts == pytest.approx(0.0)


def test_each_oxide_keeps_to_its_devices(cells):
    # 4 V on a thin device's gate, 2 V across the thick one's
    levels = waves(a=4.0, b=2.0)
    assert oxide.worst(TIME, levels, top_devices(cells), "thin") == (pytest.approx(4.0), "xtop.xb.xp", "a", "xtop.xb.n")
    assert oxide.worst(TIME, levels, top_devices(cells), "thick") == (pytest.approx(2.0), "xtop.xm", "xtop.mid", "b")


def test_larger_device_wins_in_either_order(cells):
    devices = top_devices(cells)
    thin = [device for device in devices if device.oxide == "thin"]
    # XP sees a to vddd, 2.5 V; XN sees a to the source at 0, 1.5 V
    levels = waves(a=1.5, vddd=-1.0)
    for order in (thin, thin[::-1]):
        found = oxide.worst(TIME, levels, order, "thin")
        assert found == (pytest.approx(2.5), "xtop.xb.xp", "a", "vddd")


def test_terminal_above_and_below_the_gate_count(cells):
    devices = top_devices(cells)
    assert oxide.worst(TIME, waves(b=5.0), devices, "thick") == (pytest.approx(5.0), "xtop.xm", "xtop.mid", "b")
    assert oxide.worst(TIME, waves(b=-5.0), devices, "thick").volts == pytest.approx(5.0)
    assert oxide.worst(TIME, waves(xtop__mid=-2.0), devices, "thick").volts == pytest.approx(2.0)


# inputs that must fail

def test_missing_node_fails(cells):
    levels = waves()
    del levels["xtop.mid"]
    with pytest.raises(MeasurementError, match="xtop.mid"):
        oxide.worst(TIME, levels, top_devices(cells), "thick")


def test_short_node_fails(cells):
    levels = waves()
    levels["b"] = levels["b"][:-1]
    with pytest.raises(MeasurementError, match="samples"):
        oxide.worst(TIME, levels, top_devices(cells), "thick")


def test_nan_fails(cells):
    levels = waves()
    levels["b"][2] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        oxide.worst(TIME, levels, top_devices(cells), "thick")


def test_no_device_of_the_oxide_fails(cells):
    thin = [device for device in top_devices(cells) if device.oxide == "thin"]
    with pytest.raises(MeasurementError, match="thick"):
        oxide.worst(TIME, waves(), thin, "thick")


def test_unknown_oxide_fails(cells):
    with pytest.raises(ValueError):
        oxide.worst(TIME, waves(), top_devices(cells), "medium")


def test_missing_cell_file_fails(cells):
    with pytest.raises(oxide.NetlistError, match="no such cell file"):
        oxide.devices("nowhere", "x1", {}, cells)


def test_missing_included_file_fails(cells):
    (cells / "blk.spice").unlink()
    with pytest.raises(oxide.NetlistError, match="blk.spice"):
        top_devices(cells)


@pytest.mark.parametrize("garble, message", [
    (("\n.ends top\n", "\n"), "no .ends"),
    (("XM out mid vss\n+ vss", "XM out mid vss"), "drain, gate, source and bulk"),
    (("XB vdd in mid vss blk", "XB vdd in mid blk"), "ports"),
    (("* top\n", "+ w=1u\n"), "continues nothing"),
    ((".subckt top vdd in out vss", ".subckt top vdd in out\n.subckt top2 a"), "inside"),
    ((".subckt top vdd in out vss", ".subckt toq vdd in out vss"), "no subcircuit top"),
])
def test_garbled_cell_fails(cells, garble, message):
    (cells / "top.spice").write_text(TOP.replace(*garble))
    with pytest.raises(oxide.NetlistError, match=message):
        top_devices(cells)


def test_ports_that_do_not_match_fail(cells):
    with pytest.raises(oxide.NetlistError, match="ports"):
        oxide.devices("top", "xtop", {"vdd": "vddd", "in": "a"}, cells)
