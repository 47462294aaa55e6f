"""Tests of the CPU time table."""

import pytest

from bidrow.cputime import collect, main, markdown
from bidrow.waveform import MeasureError


def write_log(root, bench, folder, text):
    path = root / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_samples_are_summed_per_corner(tmp_path):
    write_log(tmp_path, "snm", "tt_sample_1", "x\nTotal analysis time (seconds) = 2.5\n")
    write_log(tmp_path, "snm", "tt_sample_2", "Total analysis time (seconds) = 1.5\n")
    write_log(tmp_path, "snm", "ss_cold_sample_1", "Total analysis time (seconds) = 4\n")
    write_log(tmp_path, "function", "tt", "Total analysis time (seconds) = 120\n")
    table = collect(tmp_path)
    assert table[("snm", "tt")] == (4.0, 2)
    assert table[("snm", "ss_cold")] == (4.0, 1)
    assert table[("function", "tt")] == (120.0, 1)


def test_two_analyses_in_one_log_add(tmp_path):
    text = "Total analysis time (seconds) = 3\nTotal analysis time (seconds) = 9\n"
    write_log(tmp_path, "sa_offset", "ff_hot", text)
    assert collect(tmp_path)[("sa_offset", "ff_hot")] == (12.0, 1)


def test_table_gives_minutes(tmp_path):
    write_log(tmp_path, "function", "tt", "Total analysis time (seconds) = 120\n")
    text = markdown(collect(tmp_path))
    assert "| function | tt | 1 | 2.0 |" in text
    assert text.splitlines()[-1] == "| all | | 1 | 2.0 |"


def test_log_without_time_fails(tmp_path):
    write_log(tmp_path, "access", "tt", "doAnalyses: TRAN: Timestep too small\n")
    with pytest.raises(MeasureError):
        collect(tmp_path)


def test_garbled_time_fails(tmp_path):
    write_log(tmp_path, "access", "tt", "Total analysis time (seconds) = fast\n")
    with pytest.raises(MeasureError):
        collect(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        collect(tmp_path)
    assert main([str(tmp_path)]) == 1
