import pytest

from mirail import datasheet


def write_run(root, bench, folder, log, text):
    path = root / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / log).write_text(text)


def test_figures_by_bench_and_corner(tmp_path):
    write_run(tmp_path, "hbm_vdda_gnda", "tt", "post.log", "peak_v = 2.96\nturn_on_ns = 1.4\n")
    write_run(tmp_path, "ramp", "ff_hot_vdd_3.6", "post.log", "iclamp_max_ua = 3.37\n")
    write_run(tmp_path, "ramp", "tt_vdd_3.6_sample_1", "post.log", "iclamp_max_ua = 9.9\n")
    write_run(tmp_path, "model", "ss_hot", "command.log", "source k: schematic\npeak_error_pct = 0.37\n")
    figures = datasheet.read_figures(tmp_path)
    assert figures[("hbm_vdda_gnda", "tt")] == {"peak_v": 2.96, "turn_on_ns": 1.4}
    assert figures[("ramp", "ff_hot")] == {"iclamp_max_ua": 3.37}
    assert ("ramp", "tt") not in figures
    assert figures[("model", "ss_hot")] == {"peak_error_pct": 0.37}


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(tmp_path)


def test_a_run_that_printed_nothing_fails(tmp_path):
    write_run(tmp_path, "hbm_vdda_gnda", "tt", "post.log", "post hbm_vdda_gnda: no such waveform file\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(tmp_path)


def test_a_figure_not_run_says_so():
    figures = {("ramp", "tt"): {"iclamp_max_ua": 1.39}}
    assert datasheet.value(figures, "ramp", "tt", "iclamp_max_ua") == 1.39
    assert datasheet.number(datasheet.value(figures, "ramp", "ss_hot", "iclamp_max_ua")) == "not run"


def test_budget_adds_clamp_and_link_and_takes_the_margin_from_the_oxide():
    prefix = "vdda_gndd_pos_"
    figures = {("matrix", corner): {f"{prefix}vdda_gnda_peak_v": 2.4, f"{prefix}gnda_gndd_peak_v": 4.0,
                                   f"{prefix}iclamp_peak_a": 1.25} for corner in datasheet.CORNERS}
    figures |= {("hbm_vdda_gndd", corner): {"ls_vox_max_v": 6.1} for corner in datasheet.CORNERS}
    row = datasheet.budget(figures).splitlines()[2]
    assert row == "| tt | 2.40 | 0.10 | 4.00 | 6.40 | 0.62 | 6.10 | 8.0 | 1.90 |"


def test_a_template_asking_for_an_unknown_part_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "read_figures", lambda run: {("ramp", "tt"): {"iclamp_max_ua": 1.0}})
    for name in ("plot_hbm", "plot_hbm_vddd", "plot_ramp", "plot_recovery"):
        monkeypatch.setattr(datasheet, name, lambda run, target: None)
    monkeypatch.setattr(datasheet, "areas", lambda folder: "")
    template = tmp_path / "template.md"
    template.write_text("{{results}}\n{{nothing_like_it}}\n")
    assert datasheet.main([str(tmp_path), str(template), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_each_supply_of_a_bench_is_kept_apart(tmp_path):
    write_run(tmp_path, "standby_vddd", "ff_hot_vddd_1.2", "post.log", "idd_ua = 2.1\n")
    write_run(tmp_path, "standby_vddd", "ff_hot_vddd_1.32", "post.log", "idd_ua = 4.2\n")
    figures = datasheet.read_figures(tmp_path)
    assert datasheet.bench_value(figures, "standby_vddd", "ff_hot", ("vddd_1.32", "idd_ua")) == 4.2
    assert datasheet.bench_value(figures, "standby_vddd", "ff_hot", ("vddd_1.2", "idd_ua")) == 2.1
    assert datasheet.bench_value(figures, "standby_vddd", "tt", ("vddd_1.2", "idd_ua")) is None


def test_thin_budget_sets_the_rail_against_the_limit():
    clamp = {("hbm_vddd_clamp", corner): {"clamp_peak_v": 1.85, "rail_peak_v": 1.95, "iclamp_at_peak_a": 1.25}
             for corner in datasheet.CORNERS}
    whole = {("hbm_vddd_gndd", "tt"): {"thin_oxide_max_v": 1.94}}
    lines = datasheet.thin_budget(clamp, whole).splitlines()
    assert lines[2] == "| tt | 1.250 | 1.850 | 0.100 | 1.950 | 1.94 | 2.9 | 0.95 |"
    assert lines[3].startswith("| ss_cold | 1.250 |") and "not run" in lines[3]


def test_thin_budget_of_a_corner_not_run_says_so():
    assert datasheet.thin_budget({}, {}).splitlines()[2] == "| tt |" + " not run |" * 7


def test_ramp_ratios_take_each_clamp_by_its_own_lowest_ratio():
    figures = {}
    for corner, low in zip(datasheet.CORNERS, (0.3, 0.5, 0.6, 1.8)):
        figures[("model", corner)] = {"ramp_100us_model_to_extracted_ratio": low, "model_ramp_1ms_iclamp_max_ua": 2.1,
                                      "vddd_ramp_100us_model_to_transistors_ratio": 0.5,
                                      "model_vddd_ramp_1ms_iclamp_max_ua": 4.0}
    assert datasheet.ramp_ratios(figures) == ("0.30", "1.80", "8")
    del figures[("model", "ss_hot")]["vddd_ramp_100us_model_to_transistors_ratio"]
    assert datasheet.ramp_ratios(figures) == ("not run", "not run", "not run")


def test_a_model_case_outside_its_bound_is_marked():
    figures = {("model", "tt"): {"vddd_gndd_pos_peak_error_pct": 317.0, "vddd_gndd_pos_limiting_oxide_error_pct": 6.0,
                                 "transistors_vddd_gndd_pos_peak_v": 2.59, "model_vddd_gndd_pos_peak_v": 10.8}}
    row = next(line for line in datasheet.matrix(figures).splitlines() if line.startswith("| VDDD to GNDD, +2 kV"))
    assert "| 2.59 / 10.8 | 317, over | 6 |" in row
    assert row.count("not run") == 12


def test_junctions_list_every_well_at_both_grounds():
    names = {f"junction_{well}_sub_{ground}_ua": 1.0 for well in datasheet.WELLS for ground in ("gnda", "gndd")}
    figures = {("glink", "ff_hot"): names | {"junctions_sub_gnda_ua": 4.0, "junctions_sub_gndd_ua": 4.0,
                                             "ileak_pos_ua": 1.8}}
    lines = datasheet.junctions(figures).splitlines()
    assert lines[8] == "| ff_hot | GNDA | 1 | 1 | 1 | 1 | 4 | 1.8 |"
    assert lines[9] == "|  | GNDD | 1 | 1 | 1 | 1 | 4 | 1.8 |"
    assert lines[2].startswith("| tt | GNDA | not run |")


def test_areas_from_each_drawn_block(tmp_path, monkeypatch):
    import klayout.db as db

    for block, width in zip(datasheet.DRAWN, (10, 20, 30, 40)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(block)
        cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, width * 1000, 5000))
        layout.write(str(tmp_path / f"{block}.gds"))
    lines = datasheet.areas(tmp_path).splitlines()
    assert lines[2] == "| esd_clamp | 10.0 | 5.0 | 50 |"
    assert lines[5] == "| reverse_diode | 40.0 | 5.0 | 200 |"
    (tmp_path / "ground_link.gds").unlink()
    with pytest.raises(datasheet.DatasheetError, match="ground_link.gds"):
        datasheet.areas(tmp_path)
