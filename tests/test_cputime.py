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
    table, _ = collect(tmp_path)
    assert table[("snm", "tt")] == (4.0, 2)
    assert table[("snm", "ss_cold")] == (4.0, 1)
    assert table[("function", "tt")] == (120.0, 1)


def test_two_analyses_in_one_log_add(tmp_path):
    text = "Total analysis time (seconds) = 3\nTotal analysis time (seconds) = 9\n"
    write_log(tmp_path, "sa_offset", "ff_hot", text)
    assert collect(tmp_path)[0][("sa_offset", "ff_hot")] == (12.0, 1)


def test_table_gives_minutes(tmp_path):
    write_log(tmp_path, "function", "tt", "Total analysis time (seconds) = 120\n")
    text = markdown(collect(tmp_path)[0])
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


def test_command_bench_adds_its_own_ngspice_logs(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model: done\n")
    (folder / "read.log").write_text("Total analysis time (seconds) = 60\n")
    (folder / "cell.log").write_text("Total analysis time (seconds) = 6\n")
    (folder / "notes.log").write_text("no simulation here\n")
    write_log(tmp_path, "access", "tt", "Total analysis time (seconds) = 30\n")
    table, without = collect(tmp_path)
    assert table[("model", "tt")] == (66.0, 1)
    assert table[("access", "tt")] == (30.0, 1)
    assert without == []


def test_command_bench_without_ngspice_is_listed_apart(tmp_path):
    folder = tmp_path / "bist" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("failures = 0\n")
    (folder / "bist_tb.log").write_text("PASS\n")
    write_log(tmp_path, "access", "tt", "Total analysis time (seconds) = 30\n")
    table, without = collect(tmp_path)
    assert ("bist", "tt") not in table
    assert without == ["bist"]
