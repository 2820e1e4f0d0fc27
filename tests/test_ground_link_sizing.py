import re

import numpy as np
import pytest

from mirail.measure import WaveformError
from mirail.sizing import ground_link
from mirail.sizing.ground_link import (
    CELL,
    STRESS_STEPS,
    Size,
    SweepError,
    area_um2,
    budget_v,
    cell_size,
    cell_text,
    choose,
    link_subckt,
    mesh,
    mesh_um,
    read_table,
    refusal,
    report,
    report_multiplier,
    size_for,
    stress_curves,
    tap_ohm,
    tap_resistance,
    write_table,
)


def row(width, leakage, cold, hot=None, length=2.0, fingers=1, finger=10.0, area=2e5):
    instances = round(width / (fingers * finger))
    return {
        "width_um": width, "length_um": length, "fingers": fingers, "instances": instances,
        "finger_um": width / (fingers * instances), "tap_ohm": 0.02, "area_um2": area,
        "ileak_pos_ua": leakage, "ileak_neg_ua": leakage * 0.9,
        "vlink_ss_cold_v": cold, "vlink_ss_hot_v": cold - 0.3 if hot is None else hot,
    }


def netlist(text):
    """Element lines without comments, for comparing netlists."""
    lines = []
    for line in text.splitlines():
        body = line.split(" $ ")[0].strip()
        if body and not body.startswith("*"):
            lines.append(body)
    return lines


def connections(text):
    devices = {}
    for line in netlist(text):
        words = line.split()
        if "sg13_hv_pmos" in words:
            devices.setdefault(words[0].split("_")[0], set()).add(tuple(words[1:5]))
    return devices


# sizes

def test_size_for_uses_fingers_of_10_um():
    assert size_for(22000, 4.0, 1) == Size(22000, 4.0, 1, 2200)
    assert size_for(10500, 2.0, 2) == Size(10500, 2.0, 2, 525)
    assert size_for(10500, 2.0, 1, finger=5.0) == Size(10500, 2.0, 1, 2100)


# tap resistance

def test_tap_formula_gives_the_kit_default():
    # ntap1 defaults to w = l = 0.78 um and R = 262.8 ohm
    assert tap_ohm(0.78, 0.78) == pytest.approx(262.8, rel=1e-3)


def test_one_cell_of_the_mesh():
    # 6.68 by 14 um outside, a 4.68 by 12 um hole: 37.36 um2 and 74.72 um of edge
    size = Size(10, 2.0, 1, 1)
    assert mesh(size) == (1, 1)
    assert mesh_um(size) == pytest.approx((6.68, 14.0))
    assert tap_resistance(size) == pytest.approx(8.744, rel=1e-3)
    assert area_um2(size) == pytest.approx(4 * 6.68 * 14.0)


def test_more_cells_lower_the_tap():
    # neighbours share their stripes, so 100 cells give between a 40th and a 100th of one
    single = tap_resistance(Size(10, 2.0, 1, 1))
    many = tap_resistance(Size(1000, 2.0, 1, 100))
    assert single / 100 < many < single / 40


def test_mesh_is_near_square_and_holds_every_instance():
    size = Size(22000, 4.0, 1, 2200)
    columns, rows = mesh(size)
    width, height = mesh_um(size)
    assert columns * rows >= 2200
    assert 0.8 < width / height < 1.25


# area

def test_area_of_a_mesh_of_single_fingers():
    # 909 cells of 5.43 by 13 um laid out 47 by 20, a 1 um stripe closing each side
    size = Size(9090, 1.75, 1, 909)
    assert mesh(size) == (47, 20)
    assert mesh_um(size) == pytest.approx((256.21, 261.0))
    assert area_um2(size) == pytest.approx(4 * 256.21 * 261.0)


def test_area_of_a_mesh_of_two_fingers():
    # an instance of two fingers at L = 2 um spans 2 x 2 + 0.38 + 2 x 0.34 = 5.06 um
    size = Size(200, 2.0, 2, 10)
    assert mesh(size) == (4, 3)
    assert mesh_um(size) == pytest.approx((4 * 8.06 + 1, 3 * 13 + 1))
    assert area_um2(size) == pytest.approx(4 * 33.24 * 40.0)


# oxide budget

def test_budget_is_the_oxide_limit_less_the_rest_of_the_path():
    assert budget_v("ss_cold") == pytest.approx(7.0 - 2.17 - 0.22 - 0.1)
    assert budget_v("ss_hot") == pytest.approx(7.0 - 2.45 - 0.32 - 0.1)
    with pytest.raises(KeyError):
        budget_v("tt")


def test_refusal_names_the_corner_over_its_budget():
    assert refusal(row(9000, 1.7, 4.40, 4.10)) is None
    assert "ss_hot" in refusal(row(9000, 1.7, 4.40, 4.20))
    assert "ss_cold" in refusal(row(9000, 1.7, 4.60, 4.10))
    # both over: the larger excess is named
    assert "ss_cold" in refusal(row(9000, 1.7, 4.80, 4.20))
    assert "ss_hot" in refusal(row(9000, 1.7, 4.55, 4.40))


def test_refusal_names_the_leakage_of_the_worse_polarity():
    leaky = row(9000, 1.7, 4.40, 4.10)
    leaky["ileak_neg_ua"] = 1.85
    assert "leaks 1.8500 uA" in refusal(leaky)


# choice

def test_choose_takes_the_smallest_area():
    small, large = row(9000, 1.75, 4.45, 4.12, area=2.6e5), row(10500, 1.78, 4.35, 4.05, area=3.2e5)
    assert choose([small, large])["width_um"] == 9000
    assert choose([large, small])["width_um"] == 9000


def test_choose_passes_over_a_smaller_row_that_leaks_too_much():
    leaky, good = row(9200, 1.82, 4.38, 4.09, area=2.6e5), row(10500, 1.78, 4.35, 4.05, area=3.2e5)
    assert choose([leaky, good])["width_um"] == 10500
    assert choose([good, leaky])["width_um"] == 10500


def test_choose_passes_over_a_smaller_row_above_the_budget():
    cold, good = row(9000, 1.70, 4.60, 4.05, area=2.6e5), row(10500, 1.78, 4.35, 4.05, area=3.2e5)
    hot = row(9100, 1.70, 4.40, 4.20, area=2.5e5)
    assert choose([cold, hot, good])["width_um"] == 10500
    assert choose([good, hot, cold])["width_um"] == 10500


def test_choose_takes_the_lower_voltage_between_equal_areas():
    higher, lower = row(9090, 1.78, 4.45, 4.12, area=2.6e5), row(9190, 1.79, 4.40, 4.09, area=2.6e5)
    assert choose([higher, lower])["width_um"] == 9190
    assert choose([lower, higher])["width_um"] == 9190


def test_choose_keeps_to_the_card_range():
    rows = [row(9000, 1.7, 4.3, finger=131.0, area=1e5), row(9000, 1.7, 4.4), row(9000, 1.7, 4.3, finger=0.2)]
    assert choose(rows)["finger_um"] == 10.0
    with pytest.raises(ValueError):
        choose(rows[:1])


def test_choose_refuses_when_no_row_is_inside_both_limits():
    with pytest.raises(ValueError, match="oxide budget"):
        choose([row(11000, 1.9, 4.4), row(8000, 1.6, 4.8)])


def test_choice_from_sweep_rows(cases):
    # rows of the sweep around its choice: narrower rows miss the ss_hot budget, a wider one leaks
    rows = read_table(cases / "ground_link" / "sweep_rows.csv")
    expected = (9090.0, 1.75, 1, 909)
    for order in (rows, rows[::-1]):
        chosen = choose(order)
        assert (chosen["width_um"], chosen["length_um"], chosen["fingers"], chosen["instances"]) == expected
    verdicts = {(row["width_um"], row["length_um"], row["fingers"]): refusal(row) for row in rows}
    assert "ss_hot" in verdicts[(8790, 1.7, 1)] and "ss_hot" in verdicts[(8990, 1.75, 1)]
    assert "ss_hot" in verdicts[(9090, 1.75, 3)]
    assert "leaks" in verdicts[(9190, 1.75, 1)]
    assert verdicts[(9290, 1.8, 1)] is None and verdicts[(10300, 2.0, 1)] is None


def test_report_brackets_the_choice(cases, capsys):
    rows = read_table(cases / "ground_link" / "sweep_rows.csv")
    report(rows, choose(rows))
    out = capsys.readouterr().out
    assert "oxide budget of the link at 1.29 A: 4.51 V at ss_cold, 4.13 V at ss_hot" in out
    assert "chosen: W = 9090 um, L = 1.75 um, 909 single-finger instances of 10 um, 0.267 mm2" in out
    assert "nothing at L = 1.7 um is accepted" in out
    assert "refused: 899 single-finger instances, W = 8990 um, 0.262 mm2, 4.146 V at ss_hot" in out


# table

def test_table_round_trip(tmp_path):
    rows = [row(5000, 1.0, 6.0), row(9000, 1.55, 4.8, 4.6, fingers=2)]
    path = tmp_path / "ground_link.csv"
    write_table(rows, path)
    assert read_table(path) == rows


def test_table_with_an_empty_figure_is_refused(tmp_path):
    path = tmp_path / "ground_link.csv"
    write_table([row(5000, 1.0, 6.0)], path)
    lines = path.read_text().splitlines()
    lines[1] = lines[1].rsplit(",", 1)[0] + ","
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="vlink_ss_hot_v"):
        read_table(path)


def test_table_with_a_text_figure_is_refused(tmp_path):
    path = tmp_path / "ground_link.csv"
    write_table([row(5000, 1.0, 6.0)], path)
    lines = path.read_text().splitlines()
    lines[1] = lines[1].rsplit(",", 1)[0] + ",ss_hot"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_table(path)


def test_table_without_the_instance_column_is_refused(tmp_path):
    path = tmp_path / "ground_link.csv"
    path.write_text("width_um,length_um,fingers,finger_um,tap_ohm,area_um2,ileak_pos_ua,ileak_neg_ua,"
                    "vlink_ss_cold_v,vlink_ss_hot_v\n"
                    "9500,2,20,475,0.23,2e5,1.59,1.59,8.26,8.02\n")
    with pytest.raises(ValueError, match="instances"):
        read_table(path)


# netlist

def test_link_subckt_writes_each_device_once_with_the_kit_multiplier():
    text = link_subckt("link0", Size(1000, 0.4, 2, 50))
    devices = [line for line in netlist(text) if "sg13_hv_pmos" in line]
    taps = [line for line in netlist(text) if "ntap1" in line]
    assert len(devices) == 4 and len(taps) == 4
    assert all(line.endswith("w=20u l=0.4u ng=2 m=50") for line in devices)
    assert text.splitlines()[0] == ".subckt link0 gnda gndd" and text.splitlines()[-1] == ".ends link0"


def test_link_subckt_repeats_the_instances_on_request():
    text = link_subckt("link0", Size(1000, 0.4, 2, 50), repeat=True)
    devices = [line for line in netlist(text) if "sg13_hv_pmos" in line]
    assert len(devices) == 200
    assert all(line.endswith("w=20u l=0.4u ng=2") for line in devices)
    assert " m=" not in text


def test_link_subckt_keeps_the_string_connections():
    expected = {
        "XA1": {("mid_a", "mid_a", "gnda", "well_a1")},
        "XA2": {("gndd", "gndd", "mid_a", "well_a2")},
        "XB1": {("mid_b", "mid_b", "gndd", "well_b1")},
        "XB2": {("gnda", "gnda", "mid_b", "well_b2")},
    }
    assert connections(link_subckt("link0", Size(30, 0.4, 1, 3))) == expected
    assert connections(link_subckt("link0", Size(30, 0.4, 1, 3), repeat=True)) == expected


def test_cell_matches_the_generator_for_its_own_size():
    text = CELL.read_text()
    assert "Generated by python3 -m mirail.sizing.ground_link" in text
    assert "hand-written" not in text.lower()
    first = re.search(r"^XA1 .* w=(\S+)u l=(\S+)u ng=(\d+) m=(\d+)$", "\n".join(netlist(text)), re.MULTILINE)
    width, length, fingers, instances = (float(first.group(1)), float(first.group(2)),
                                         int(first.group(3)), int(first.group(4)))
    size = Size(width * instances, length, fingers, instances)
    assert cell_size(text) == size
    assert netlist(text) == netlist(link_subckt("ground_link", size))


def test_cell_devices_are_inside_the_card():
    for line in netlist(CELL.read_text()):
        if "sg13_hv_pmos" in line:
            width = float(re.search(r" w=(\S+)u", line).group(1))
            fingers = int(re.search(r" ng=(\d+)", line).group(1))
            assert 0.3 <= width / fingers <= 10.0
            assert int(re.search(r" m=(\d+)", line).group(1)) >= 20


def test_cell_text_refuses_fingers_outside_the_card():
    with pytest.raises(ValueError, match="outside"):
        cell_text(row(9500, 1.6, 4.8, finger=131.0))
    assert "outside" not in cell_text(row(400, 0.1, 9.0))


def test_cell_text_gives_both_corners_against_their_budgets():
    text = cell_text(row(9090, 1.798, 4.41, 4.117, length=1.75, area=267483))
    assert "give 4.41 V (ss_cold) and 4.12 V (ss_hot) at 1.29 A" in text
    assert "oxide budgets of 4.51 V and 4.13 V" in text and "0.267 mm2" in text


def test_cell_size_refuses_a_cell_without_multiplier():
    with pytest.raises(ValueError):
        cell_size("XA1_1 mid_a mid_a gnda well_a1 sg13_hv_pmos w=262.5u l=2u ng=2\n")


# multiplier check

def curves(pos, neg=None):
    current = np.linspace(0, 1.29, STRESS_STEPS + 1)
    neg = pos if neg is None else neg
    return {"pos": (current, pos(current)), "neg": (current, neg(current))}


def test_equal_forms_pass_the_multiplier_check(capsys):
    form = curves(lambda amps: 2.0 + 1.6 * amps)
    assert report_multiplier(Size(400, 4.0, 1, 40), {"multiplier": form, "instances": form}, "curves.csv")
    assert "1.29 A: 4.06400 V with m, 4.06400 V as instances" in capsys.readouterr().out


def test_forms_apart_by_1_mv_fail_the_multiplier_check():
    # at 4 V the solver's tolerance is 0.41 mV
    with_m = curves(lambda amps: 2.0 + 1.6 * amps)
    separate = curves(lambda amps: 2.0 + 1.6 * amps, lambda amps: 2.001 + 1.6 * amps)
    assert not report_multiplier(Size(400, 4.0, 1, 40), {"multiplier": with_m, "instances": separate}, "c.csv")


def test_forms_over_different_currents_are_refused():
    with_m = curves(lambda amps: 2.0 + amps)
    current, voltage = with_m["pos"]
    shifted = {"pos": (current * 0.5, voltage), "neg": with_m["neg"]}
    with pytest.raises(SweepError):
        report_multiplier(Size(400, 4.0, 1, 40), {"multiplier": with_m, "instances": shifted}, "c.csv")


def write_curve(path, sign, points=STRESS_STEPS + 1, stop=1.29, name=None):
    lines = [f" i-sweep        {name or f'v({sign})'}"]
    for amps in np.linspace(0, stop, points):
        lines.append(f" {amps:.7e}  {2 + amps:.7e}")
    path.write_text("\n".join(lines) + "\n")


def test_stress_curves_read_both_polarities(tmp_path):
    for sign in ("pos", "neg"):
        write_curve(tmp_path / f"stress_{sign}.dat", sign)
    read = stress_curves(tmp_path)
    assert read["neg"][1][-1] == pytest.approx(3.29)
    assert len(read["pos"][0]) == STRESS_STEPS + 1


@pytest.mark.parametrize("fault", ["short", "wrong column", "missing"])
def test_stress_curves_refuse_a_bad_sweep(tmp_path, fault):
    write_curve(tmp_path / "stress_pos.dat", "pos")
    if fault == "short":
        write_curve(tmp_path / "stress_neg.dat", "neg", points=60, stop=0.6)
    elif fault == "wrong column":
        write_curve(tmp_path / "stress_neg.dat", "neg", name="v(pos)")
    with pytest.raises((SweepError, WaveformError)):
        stress_curves(tmp_path)


# failures

def test_sweep_fails_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert ground_link.main(["--out", str(tmp_path / "table.csv")]) != 0
    assert not (tmp_path / "table.csv").exists()


def test_multiplier_check_fails_without_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert ground_link.main(["--check-multiplier", "20"]) != 0


def test_multiplier_check_needs_two_instances():
    assert ground_link.main(["--check-multiplier", "1"]) != 0


def test_missing_table_fails(tmp_path):
    assert ground_link.main(["--from-table", "--out", str(tmp_path / "none.csv")]) != 0
