import pytest

from mirail.fold import FoldError, fold, main, number


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "xX"}


def parameter(words, key):
    return number(next(word.split("=", 1)[1] for word in words if word.startswith(f"{key}=")))


@pytest.fixture
def folded(cases):
    return fold(cases / "fold" / "schematic.spice", cases / "fold" / "extracted.spice", "top")


def test_fingers_become_the_schematic_instances(folded):
    found = devices(folded)
    assert sorted(found) == ["xa_xm1", "xa_xm2", "xp", "xt"]
    assert found["xa_xm1"][1:6] == ["vdda", "gate", "gnda", "gnda", "sg13_hv_nmos"]
    assert parameter(found["xa_xm1"], "w") == pytest.approx(30e-6)
    assert parameter(found["xa_xm1"], "ng") == 3
    assert found["xp"][1:6] == ["gate", "in", "vdda", "vdda", "sg13_hv_pmos"]


def test_junction_areas_are_shared_out_by_width(folded):
    found = devices(folded)
    assert parameter(found["xa_xm2"], "ad") == pytest.approx(6e-12)
    assert parameter(found["xa_xm2"], "as") == pytest.approx(3e-12)
    assert parameter(found["xa_xm2"], "pd") == pytest.approx(30e-6)
    assert parameter(found["xp"], "ad") == pytest.approx(6e-12)
    assert parameter(found["xp"], "as") == pytest.approx(8e-12)


def test_a_net_merged_through_the_substrate_keeps_its_name(folded):
    # Magic puts the array's bulk on gnda; body comes back on the schematic's tie alone
    found = devices(folded)
    assert found["xt"] == ["xt", "body", "gnda", "ptap1", "R=100"]
    assert found["xa_xm1"][4] == "gnda"
    assert sum(" body " in f" {line} " for line in folded.splitlines()) == 1


def test_capacitances_are_kept(folded):
    assert "C0 gate gnda 2e-15" in folded
    assert "C1 vdda gnda 1.5e-13" in folded
    assert folded.rstrip().endswith(".ends top")


def test_a_missing_finger_fails(cases, tmp_path):
    text = (cases / "fold" / "extracted.spice").read_text()
    short = tmp_path / "extracted.spice"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X5 ")))
    with pytest.raises(FoldError, match="50.00 um drawn, 60.00 um"):
        fold(cases / "fold" / "schematic.spice", short, "top")


def test_a_finger_on_other_nets_fails(cases, tmp_path):
    text = (cases / "fold" / "extracted.spice").read_text().replace("X5 gnda gate vdda", "X5 gnda in vdda")
    other = tmp_path / "extracted.spice"
    other.write_text(text)
    with pytest.raises(FoldError, match="no schematic instance"):
        fold(cases / "fold" / "schematic.spice", other, "top")


def test_a_garbled_device_fails(cases, tmp_path):
    text = (cases / "fold" / "extracted.spice").read_text().replace("X0 vdda gate gnda gnda", "X0 vdda gate gnda")
    garbled = tmp_path / "extracted.spice"
    garbled.write_text(text)
    with pytest.raises(FoldError, match="four nodes"):
        fold(cases / "fold" / "schematic.spice", garbled, "top")


def test_missing_inputs_fail(cases, tmp_path):
    assert main([str(cases / "fold" / "schematic.spice"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--top", "top"]) == 1
    assert main([str(tmp_path / "none.spice"), str(cases / "fold" / "extracted.spice"), str(tmp_path / "out.spice"), "--top", "top"]) == 1
    assert not (tmp_path / "out.spice").exists()


# the kit's multiplier: three and two fingers become one line each with m

def test_fingers_become_one_line_with_m(cases, tmp_path):
    target = tmp_path / "link_folded.spice"
    assert main([str(cases / "fold" / "link.spice"), str(cases / "fold" / "link_extracted.spice"), str(target)]) == 0
    found = devices(target.read_text())
    # the wells' ntap1 ties stay as lines that keep the schematic's well names
    assert sorted(found) == ["xa1", "xa2", "xt1", "xt2"]
    assert found["xt1"][1:4] == ["well1", "a", "ntap1"]
    assert found["xa1"][1:6] == ["mid", "mid", "a", "a", "sg13_hv_pmos"]
    assert parameter(found["xa1"], "m") == 3
    assert parameter(found["xa1"], "w") == pytest.approx(10e-6)
    assert parameter(found["xa2"], "m") == 2


def test_junction_areas_are_one_copy_each(cases):
    found = devices(fold(cases / "fold" / "link.spice", cases / "fold" / "link_extracted.spice", "link"))
    # 3, 4 and 5 um2 of drain area shared by three copies
    assert parameter(found["xa1"], "ad") == pytest.approx(4e-12)
    assert parameter(found["xa1"], "as") == pytest.approx(4e-12)
    assert parameter(found["xa2"], "ad") == pytest.approx(2e-12)
    assert parameter(found["xa2"], "ps") == pytest.approx(30e-6)


def test_a_copy_short_fails(cases, tmp_path):
    text = (cases / "fold" / "link_extracted.spice").read_text()
    short = tmp_path / "extracted.spice"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X2 ")))
    with pytest.raises(FoldError, match="20.00 um drawn, 30.00 um"):
        fold(cases / "fold" / "link.spice", short, "link")


def test_copies_are_counted_exactly(cases, tmp_path):
    text = fold(cases / "fold" / "link.spice", cases / "fold" / "link_extracted.spice", "link")
    assert "* xa1: 3 fingers as m=3" in text and "* xa2: 2 fingers as m=2" in text

    # four copies asked and three fingers drawn, one twice as wide, so the width agrees and the count does not
    schematic = tmp_path / "link.spice"
    schematic.write_text((cases / "fold" / "link.spice").read_text().replace("m=3", "m=4"))
    extracted = tmp_path / "extracted.spice"
    extracted.write_text((cases / "fold" / "link_extracted.spice").read_text().replace(
        "X2 mid mid a a sg13_hv_pmos ad=5p pd=20u as=5p ps=20u w=10u", "X2 mid mid a a sg13_hv_pmos ad=5p pd=20u as=5p ps=20u w=20u"))
    with pytest.raises(FoldError, match="3 fingers drawn, 4 in the schematic"):
        fold(schematic, extracted, "link")


def test_a_fractional_m_fails(cases, tmp_path):
    schematic = tmp_path / "link.spice"
    schematic.write_text((cases / "fold" / "link.spice").read_text().replace("m=3", "m=2.5"))
    with pytest.raises(FoldError, match="whole number"):
        fold(schematic, cases / "fold" / "link_extracted.spice", "link")


def test_thin_oxide_fingers_fold_apart_from_thick_oxide(cases, tmp_path):
    # no --top: the cell is named by the schematic's file
    output = tmp_path / "folded.spice"
    assert main([str(cases / "fold" / "lv_core.spice"), str(cases / "fold" / "lv_core_extracted.spice"), str(output)]) == 0
    found = devices(output.read_text())
    assert sorted(found) == ["xc", "xn", "xp"]
    assert found["xp"][1:6] == ["out", "in", "vddd", "vddd", "sg13_lv_pmos"]
    assert parameter(found["xp"], "w") == pytest.approx(20e-6)
    assert parameter(found["xp"], "ad") == pytest.approx(2e-12)
    assert parameter(found["xp"], "as") == pytest.approx(4e-12)
    assert found["xn"][5] == "sg13_lv_nmos"
    assert parameter(found["xn"], "w") == pytest.approx(10e-6)
    assert found["xc"][5] == "sg13_hv_nmos"
    assert parameter(found["xc"], "w") == pytest.approx(20e-6)
    assert parameter(found["xc"], "ad") == pytest.approx(4e-12)


def test_a_thin_oxide_finger_extracted_as_thick_fails(cases, tmp_path):
    text = (cases / "fold" / "lv_core_extracted.spice").read_text().replace("gndd sg13_lv_nmos", "gndd sg13_hv_nmos")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(text)
    with pytest.raises(FoldError, match="sg13_hv_nmos with gate in"):
        fold(cases / "fold" / "lv_core.spice", extracted, "lv_core")


def test_nets_inside_a_block_take_the_schematic_names(tmp_path):
    schematic = tmp_path / "chain.spice"
    schematic.write_text(".subckt inverters a y vdd vss\n"
                         "XP1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1\n"
                         "XN1 mid a vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
                         "XP2 y mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1\n"
                         "XN2 y mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
                         ".ends inverters\n"
                         ".subckt chain a y vdd vss\nXI a y vdd vss inverters\n.ends chain\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt chain a y vdd vss\n"
                         "C0 xi_mid vss 1e-15\n"
                         "X0 xi_mid a vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
                         "X1 xi_mid a vss vss sg13_lv_nmos w=1u l=0.13u\n"
                         "X2 y xi_mid vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
                         "X3 y xi_mid vss vss sg13_lv_nmos w=1u l=0.13u\n"
                         ".ends chain\n")
    folded = fold(schematic, extracted, "chain")
    assert "C0 xi.mid vss 1e-15" in folded
    assert devices(folded)["xi_xp2"][1:3] == ["y", "xi.mid"]
    assert "xi_mid" not in folded
