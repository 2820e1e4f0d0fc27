import pytest

from mirail.model import clamps, spice
from mirail.oxide import NetlistError

VDDD = clamps.VDDD


# body merged or apart

def test_schematic_core_keeps_its_body(cases):
    assert clamps.body_merged(VDDD, cases / "model" / "clamp_schematic.spice") is False


def test_extracted_core_has_its_body_on_the_ground(cases):
    assert clamps.body_merged(VDDD, cases / "model" / "clamp_extracted.spice") is True


def test_one_finger_apart_keeps_the_body_term(cases, tmp_path):
    # a single Mn instance off the ground is enough for the body term to stay on
    text = (cases / "model" / "clamp_extracted.spice").read_text()
    path = tmp_path / "mixed.spice"
    path.write_text(text.replace("xarr_xmn2 vddd gate gndd gndd", "xarr_xmn2 vddd gate gndd body"))
    assert clamps.body_merged(VDDD, path) is False
    path.write_text(text.replace("xarr_xmn1 vddd gate gndd gndd", "xarr_xmn1 vddd gate gndd body"))
    assert clamps.body_merged(VDDD, path) is False


def test_the_vdda_clamp_is_looked_up_by_its_own_name(cases):
    with pytest.raises(NetlistError, match="esd_clamp"):
        clamps.body_merged(clamps.VDDA, cases / "model" / "clamp_extracted.spice")


def test_a_core_without_mn_fails(cases, tmp_path):
    text = (cases / "model" / "clamp_extracted.spice").read_text()
    path = tmp_path / "no_mn.spice"
    path.write_text(text.replace("sg13_hv_nmos", "sg13_lv_nmos"))
    with pytest.raises(NetlistError, match="no hv NMOS"):
        clamps.body_merged(VDDD, path)


@pytest.mark.parametrize("change", [
    ("XARR vddd gate body gndd small_array", "XARR vddd gate body small_array"),
    (".subckt esd12_clamp vddd gndd", ".subckt esd12_clamp vddd gndd spare"),
    (".ends esd12_clamp", ""),
])
def test_a_garbled_core_fails(cases, tmp_path, change):
    text = (cases / "model" / "clamp_schematic.spice").read_text()
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(*change))
    with pytest.raises(NetlistError):
        clamps.body_merged(VDDD, path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        clamps.body_merged(VDDD, tmp_path / "none.spice")


# names and supplies

def test_card_names_follow_the_clamp():
    assert clamps.card_name(clamps.VDDA, "chain") == "esd_chain_m"
    assert clamps.card_name(VDDD, "mn") == "esd12_mn_m"


def test_corner_supply_of_each_clamp(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.32")
    assert clamps.corner_supply(clamps.VDDA) == 3.6
    assert clamps.corner_supply(VDDD) == 1.32


def test_corner_supply_missing_or_garbled_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(spice.SimulationError):
        clamps.corner_supply(VDDD)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2V")
    with pytest.raises(spice.SimulationError):
        clamps.corner_supply(VDDD)


def test_each_clamp_sweeps_past_its_own_supply_range():
    assert max(VDDD.transfer_supplies) > 1.32 and min(VDDD.transfer_supplies) < 0.6
    assert max(clamps.VDDA.transfer_supplies) >= 3.6
    assert max(VDDD.stage_supplies) < max(clamps.VDDA.stage_supplies)
