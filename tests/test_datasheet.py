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
    prefix = "extracted_vdda_gndd_pos_"
    figures = {("model", corner): {f"{prefix}vdda_gnda_peak_v": 2.4, f"{prefix}gnda_gndd_peak_v": 4.0,
                                   f"{prefix}iclamp_peak_a": 1.25} for corner in datasheet.CORNERS}
    figures |= {("hbm_vdda_gndd", corner): {"ls_vox_max_v": 6.1} for corner in datasheet.CORNERS}
    row = datasheet.budget(figures).splitlines()[2]
    assert row == "| tt | 2.40 | 0.10 | 4.00 | 6.40 | 0.62 | 6.10 | 8.0 | 1.90 |"


def test_a_template_asking_for_an_unknown_part_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "read_figures", lambda run: {("ramp", "tt"): {"iclamp_max_ua": 1.0}})
    for name in ("plot_hbm", "plot_ramp", "plot_recovery"):
        monkeypatch.setattr(datasheet, name, lambda run, target: None)
    template = tmp_path / "template.md"
    template.write_text("{{results}}\n{{nothing_like_it}}\n")
    assert datasheet.main([str(tmp_path), str(template), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()
