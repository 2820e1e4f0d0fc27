import math
from types import SimpleNamespace

import numpy as np
import pytest

from mirail import link_gds
from mirail.figures import glink
from mirail.measure import MeasurementError, WaveformError
from mirail.model import spice
from waves import grid, shape, write

TIME = grid((0, 82e-6, 0.25e-6))
WELLS = ("a1", "a2", "b1", "b2")

# substrate at GNDA: B1's well sits 0.3 V below it and the inner wells 0.15 V;
# substrate at GNDD: the wells above it are reversed
AT_GNDA = {"a1": 0.0, "a2": 80e-6, "b1": 6.5e-3, "b2": 81e-6}
AT_GNDD = {"a1": -1.03e-6, "a2": -1.02e-6, "b1": -2e-12, "b2": -1.02e-6}


def offset():
    return shape(TIME, [(0, 0), (1e-6, 0.3), (41e-6, 0.3), (42e-6, -0.3), (82e-6, -0.3)])


def glink_waves(folder, leak_pos=-1.5e-6, leak_neg=1.2e-6, drift=0.0, wells=True):
    current = shape(TIME, [(0, 0), (1e-6, leak_pos), (31e-6, leak_pos), (41e-6, leak_pos * (1 + drift)),
                           (42e-6, leak_neg), (82e-6, leak_neg)])
    write(folder / "glink.dat", TIME, {"v(gnda)": offset(), "i(vsense)": current})
    stress = shape(TIME, [(0, 0), (1e-6, 4.2), (2e-6, 4.2), (3e-6, 0), (82e-6, 0)])
    write(folder / "glink_stress.dat", TIME, {"v(pos)": stress, "v(neg)": 0.98 * stress})
    if wells:
        ramp = np.clip(TIME / 1e-6, 0, 1)
        columns = {f"i(vj{well})": AT_GNDA[well] * ramp for well in WELLS}
        columns.update({f"i(vk{well})": AT_GNDD[well] * ramp for well in WELLS})
        write(folder / "glink_wells.dat", TIME, columns)


def test_leakage_and_link_voltage(tmp_path):
    glink_waves(tmp_path)
    figures = glink.measure(tmp_path)
    assert figures["ileak_pos_ua"] == pytest.approx(1.5)
    assert figures["ileak_neg_ua"] == pytest.approx(1.2)
    assert figures["ileak_ua"] == pytest.approx(1.5)
    assert figures["vlink_pos_v"] == pytest.approx(4.2)
    assert figures["vlink_neg_v"] == pytest.approx(0.98 * 4.2)


def test_junction_of_each_well_with_the_substrate_at_each_ground(tmp_path):
    glink_waves(tmp_path)
    figures = glink.measure(tmp_path)
    for well in WELLS:
        assert figures[f"junction_{well}_sub_gnda_ua"] == pytest.approx(AT_GNDA[well] * 1e6)
        assert figures[f"junction_{well}_sub_gndd_ua"] == pytest.approx(AT_GNDD[well] * 1e6)
    assert figures["junctions_sub_gnda_ua"] == pytest.approx(sum(AT_GNDA.values()) * 1e6)
    assert figures["junctions_sub_gndd_ua"] == pytest.approx(sum(AT_GNDD.values()) * 1e6)


def test_unsettled_leakage_fails(tmp_path):
    glink_waves(tmp_path, drift=0.1)
    with pytest.raises(MeasurementError, match="not settled"):
        glink.measure(tmp_path)


def test_missing_wells_file_fails(tmp_path):
    glink_waves(tmp_path, wells=False)
    with pytest.raises(WaveformError):
        glink.measure(tmp_path)


# The kit's dsub_2kv_mod takes its area in um2: diodevdd_2kv hands it its own n-well of
# 224.96 um2 as sub_A. At tnom its forward current is is times area times (exp(V / Vt) - 1).

SATURATION_A_PER_UM2 = 1.7e-16
BOLTZMANN_OVER_Q = 8.617333262e-5


def test_well_junction_from_the_wells_file_in_the_kit_model(tmp_path):
    well = SimpleNamespace(area_um2=67513.7, perimeter_um=1039.38)
    include = tmp_path / "wells.spice"
    link_gds.write_wells(SimpleNamespace(wells={"B1": well}), include, tmp_path / "link.gds")

    esd = spice.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_esd.lib"
    body = "\n".join([
        "Vf sub 0 0.3",
        "Vs sub j 0",
        "D1 j 0 dsub_2kv_mod area={well_b1_area} pj={well_b1_perimeter}",
    ])
    text = spice.deck("well junction, kit model", f".include {include}\n.include {esd}\n.temp 27", body,
                      "dc vf 0.2 0.3 0.1\nwrdata junction.dat i(vs)")
    spice.run(text, tmp_path, "junction", kit=False)
    current = spice.table(tmp_path / "junction.dat", "v-sweep")["i(vs)"][-1]

    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    law = SATURATION_A_PER_UM2 * well.area_um2 * math.expm1(0.3 / thermal)
    assert current == pytest.approx(law, rel=0.01)
    assert 1e-6 < current < 2e-6
