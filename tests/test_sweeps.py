import shutil

import pytest

from mirail import sweeps

CASES = sweeps.Path(__file__).parent / "cases" / "sweeps"


def test_crossings_marks_each_miss_in_its_own_column():
    text, misses = sweeps.crossings_document(CASES / "crossings", "make crossings")

    # ss_hot_wcs comes before fs_cold in the corner order, whichever folder is read first
    assert "| row | limit | ss_hot_wcs | fs_cold |" in text
    assert "| Peak at 2 kV | at most 5 V | 5.25 **missed** | 3.1 |" in text
    assert "| Ramp current | at most 20 uA | 1.5 | 24 **missed** |" in text
    assert len(misses) == 2
    assert "peak_v=5.25" in text and "row peak" not in text


def test_crossings_without_a_table_fail(tmp_path):
    shutil.copytree(CASES / "crossings", tmp_path / "crossings")
    (tmp_path / "crossings" / "fs_cold" / "spec" / "table.md").unlink()
    with pytest.raises(sweeps.SweepError, match="missing"):
        sweeps.crossings_document(tmp_path / "crossings", "make crossings")


def test_crossings_without_figures_fail(tmp_path):
    shutil.copytree(CASES / "crossings", tmp_path / "crossings")
    (tmp_path / "crossings" / "fs_cold.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(sweeps.SweepError, match="no bench printed"):
        sweeps.crossings_document(tmp_path / "crossings", "make crossings")


def test_garbled_table_fails(tmp_path):
    shutil.copytree(CASES / "crossings", tmp_path / "crossings")
    table = tmp_path / "crossings" / "ss_hot_wcs" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Worst |", "| Value |"))
    with pytest.raises(sweeps.SweepError, match="header"):
        sweeps.crossings_document(tmp_path / "crossings", "make crossings")


def test_mismatch_spread_and_worst_sample():
    text, misses = sweeps.mismatch_document(CASES / "mismatch", "make mismatch")

    # 3.2, 3.4, 3.6: mean 3.4, sample sigma 0.2
    assert "| Peak under mismatch | tt | 3 | 3.2 | 3.6 | 3.4 | 0.2 | tt sample 3 | at most 5 V |" in text
    # the worst ratio is the least one, sample 1
    assert "| Ratio under mismatch **missed** | tt | 3 | 0.69 | 0.75 | 0.72 | 0.03 | tt sample 1 |" in text
    assert len(misses) == 1
    assert "| Peak at 2 kV |" not in text


def test_mismatch_value_that_is_no_number_fails(tmp_path):
    shutil.copytree(CASES / "mismatch", tmp_path / "mismatch")
    values = tmp_path / "mismatch" / "tt" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("3.4,V", "nan?,V"))
    with pytest.raises(sweeps.SweepError, match="no number"):
        sweeps.mismatch_document(tmp_path / "mismatch", "make mismatch")


def test_mismatch_without_samples_fails(tmp_path):
    shutil.copytree(CASES / "mismatch", tmp_path / "mismatch")
    values = tmp_path / "mismatch" / "tt" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\npeak,tt,3.5,V,schematic\n")
    with pytest.raises(sweeps.SweepError, match="no mismatch samples"):
        sweeps.mismatch_document(tmp_path / "mismatch", "make mismatch")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="no run folders"):
        sweeps.crossings_document(tmp_path, "make crossings")
