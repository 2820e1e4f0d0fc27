import pytest

from layout.drawing import check_counts, check_table

NETLIST = """* driver
.subckt driver vddd in out gndd
XMP out in vddd vddd sg13_lv_pmos w=20u l=0.13u ng=2 $ thin oxide
XMN out in gndd gndd sg13_lv_nmos w=10u l=0.13u ng=1
XMC gndd out gndd gndd sg13_hv_nmos w=40u l=10u ng=4
XRSUB out gndd ptap1 R=100
XCW out gndd cparasitic c=5f
.ends driver
"""

TABLE = {
    "XMP": ("pmos", {"w": "20u", "l": "0.13u", "ng": 2}, "out in vddd vddd"),
    "XMN": ("nmos", {"w": "10u", "l": "0.13u", "ng": 1}, "out in gndd gndd"),
    "XMC": ("nmosHV", {"w": "40u", "l": "10u", "ng": 4}, "gndd out gndd gndd"),
}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "driver.spice"
    path.write_text(NETLIST)
    return path


def test_counts_of_drawn_devices(netlist):
    check_counts(netlist, {"p": ("pmos", {"w": "20u", "l": "0.13u", "ng": 2}, 1),
                           "n": ("nmos", {"w": "10u", "l": "0.13u", "ng": 1}, 1),
                           "c": ("nmosHV", {"w": "40u", "l": "10u", "ng": 4}, 1)})


@pytest.mark.parametrize("wanted", [
    # a thick-oxide PCell where the netlist has thin oxide
    {"p": ("pmosHV", {"w": "20u", "l": "0.13u", "ng": 2}, 1), "n": ("nmos", {"w": "10u", "l": "0.13u", "ng": 1}, 1),
     "c": ("nmosHV", {"w": "40u", "l": "10u", "ng": 4}, 1)},
    # one device too many, and one left out
    {"p": ("pmos", {"w": "20u", "l": "0.13u", "ng": 2}, 2), "n": ("nmos", {"w": "10u", "l": "0.13u", "ng": 1}, 1),
     "c": ("nmosHV", {"w": "40u", "l": "10u", "ng": 4}, 1)},
    {"p": ("pmos", {"w": "20u", "l": "0.13u", "ng": 2}, 1), "n": ("nmos", {"w": "10u", "l": "0.13u", "ng": 1}, 1)},
])
def test_counts_that_differ_fail(netlist, wanted):
    with pytest.raises(SystemExit, match="update the layout script"):
        check_counts(netlist, wanted)


def test_table_with_thin_oxide_devices(tmp_path):
    # the driver's table holds every device of its netlist, which then has no tie or wire load
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("\n".join(line for line in NETLIST.splitlines() if "ptap1" not in line and "cparasitic" not in line))
    check_table(TABLE, drawn)
    swapped = dict(TABLE, XMN=("nmos", {"w": "10u", "l": "0.13u", "ng": 1}, "in out gndd gndd"))
    with pytest.raises(SystemExit, match="differ in XMN"):
        check_table(swapped, drawn)
