"""Tests of the standby sweep's post-processing and table."""

from pathlib import Path

import numpy as np
import pytest

from bidrow import standby_temp
from bidrow.waveform import MeasureError

VDD = 1.98
GOOD_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nInitial Transient Solution\n"


def table_file(path, time, current, flip=None):
    """A wrdata table with i_vdd and the read-back cells at their preset levels."""
    names = ["i_vdd"] + [standby_temp.cell_column(row, column) for row, column in standby_temp.CELLS]
    columns = [current]
    for index, (row, column) in enumerate(standby_temp.CELLS):
        level = standby_temp.preset_level(row, column)
        if index == flip:
            level = 1 - level
        columns.append(np.full_like(time, level * VDD))
    lines = [" time " + " ".join(names)]
    for k, t in enumerate(time):
        lines.append(f" {t:.8e} " + " ".join(f"{column[k]:.8e}" for column in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, current, log=GOOD_LOG, flip=None):
    time = np.linspace(0, 3e-6, 301)
    table_file(tmp_path / "standby_temp.dat", time, current(time), flip)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def post(folder, capsys):
    status = standby_temp.main(["post", "--dir", str(folder), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


def test_preset_levels_match_the_preset_file():
    # word 0 is 0xE0, so cell (0, 0) holds bit 0 (0) and cell (0, 10) bit 5 (1); word 31 is 0x1F
    assert standby_temp.preset_level(0, 0) == 0
    assert standby_temp.preset_level(0, 10) == 1
    assert standby_temp.preset_level(15, 15) == 0
    assert standby_temp.preset_level(15, 1) == 1
    preset = (standby_temp.ROOT / "benches" / "standby.preset").read_text()
    for row, column in standby_temp.CELLS:
        level = standby_temp.preset_level(row, column)
        assert f".ic v(xdut.xarray.xr{row}c{column}.q)={{{level}*vdd}}" in preset


def test_post_of_a_settled_current(tmp_path, capsys):
    # 30 nA, with a 10 nA step that has ended before the first window at 1 us
    folder = run_folder(tmp_path, lambda t: 30e-9 + 10e-9 * (t < 0.5e-6))
    status, figures = post(folder, capsys)
    assert status == 0
    assert figures["i_standby_ua"] == pytest.approx(0.030, rel=1e-6)
    assert figures["settle_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["held_bits"] == len(standby_temp.CELLS)


def test_post_of_a_drifting_current(tmp_path, capsys):
    # 20 nA in the first window and 25 nA in the second: 25 nA, 20 % apart
    folder = run_folder(tmp_path, lambda t: np.where(t < 2e-6, 20e-9, 25e-9), flip=3)
    status, figures = post(folder, capsys)
    assert status == 0
    assert figures["i_standby_ua"] == pytest.approx(0.025, rel=2e-3)
    assert figures["settle_pct"] == pytest.approx(20.0, rel=1e-2)
    assert figures["held_bits"] == len(standby_temp.CELLS) - 1


@pytest.mark.parametrize(
    "log, message",
    [
        (GOOD_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n", "transient operating point"),
        ("Operating point simulation skipped by 'uic',\nInitial Transient Solution\n", "skipped"),
        ("Note: Starting dynamic gmin stepping\n", "no initial transient solution"),
    ],
    ids=["transient op", "uic", "cut short"],
)
def test_post_refuses_a_run_without_an_operating_point(tmp_path, capsys, log, message):
    folder = run_folder(tmp_path, lambda t: 30e-9 + 0 * t, log=log)
    status, figures = post(folder, capsys)
    assert status == 1 and not figures
    with pytest.raises(MeasureError, match=message):
        standby_temp.check_log(folder / "run.log")


def test_post_refuses_missing_or_garbled_data(tmp_path, capsys):
    folder = run_folder(tmp_path, lambda t: 30e-9 + 0 * t)
    (folder / "standby_temp.dat").unlink()
    assert post(folder, capsys) == (1, {})
    folder = run_folder(tmp_path, lambda t: -30e-9 + 0 * t)
    assert post(folder, capsys) == (1, {})
    text = (folder / "standby_temp.dat").read_text().splitlines()
    text[5] = text[5].replace("e-08", "e-0x", 1)
    (folder / "standby_temp.dat").write_text("\n".join(text) + "\n")
    assert post(folder, capsys) == (1, {})
    (folder / "standby_temp.dat").write_text("")
    assert post(folder, capsys) == (1, {})


def post_logs(base, values):
    for (corner, temp), (current, settle, held) in values.items():
        folder = standby_temp.point_folder(base, corner, temp)
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            f"standby_temp: reading {folder}\ni_standby_ua = {current}\nsettle_pct = {settle}\nheld_bits = {held}\n"
        )


def test_collect_table_and_misses(tmp_path):
    values = {
        ("tt", -40): (0.0012, 0.1, 32),
        ("tt", 85): (0.011, 0.01, 32),
        ("ff_hot", -40): (0.0030, 3.5, 32),
        ("ff_hot", 85): (0.0270, 0.0, 31),
    }
    post_logs(tmp_path, values)
    rows = standby_temp.collect(tmp_path, ("tt", "ff_hot"), (-40, 85), {"tt": "1.8", "ff_hot": "1.98"})
    assert [(row["corner"], row["temp"], row["i_standby_ua"]) for row in rows] == [
        ("tt", -40, 0.0012), ("tt", 85, 0.011), ("ff_hot", -40, 0.0030), ("ff_hot", 85, 0.0270)]
    found = standby_temp.misses(rows)
    assert found == ["ff_hot at -40 C: windows 3.5 % apart, over 2 %", "ff_hot at 85 C: 31 of 32 cells hold"]

    # the table reads back as written
    path = tmp_path / "sweep.csv"
    standby_temp.write_table(rows, path)
    again = standby_temp.read_sweep(path)
    assert [(row["corner"], row["temp"], row["i_standby_ua"], row["vdd"]) for row in again] == [
        ("tt", -40.0, 0.0012, 1.8), ("tt", 85.0, 0.011, 1.8), ("ff_hot", -40.0, 0.003, 1.98), ("ff_hot", 85.0, 0.027, 1.98)]


def test_collect_refuses_a_missing_point_or_figure(tmp_path):
    post_logs(tmp_path, {("tt", -40): (0.0012, 0.1, 32)})
    with pytest.raises(MeasureError, match="not found"):
        standby_temp.collect(tmp_path, ("tt",), (-40, 0))
    log = standby_temp.point_folder(tmp_path, "tt", -40) / "post.log"
    log.write_text("i_standby_ua = 0.0012\nsettle_pct = 0.1\n")
    with pytest.raises(MeasureError, match="0 values of held_bits"):
        standby_temp.collect(tmp_path, ("tt",), (-40,))
    log.write_text("i_standby_ua = 0.0012\ni_standby_ua = 0.0013\nsettle_pct = 0.1\nheld_bits = 32\n")
    with pytest.raises(MeasureError, match="2 values of i_standby_ua"):
        standby_temp.collect(tmp_path, ("tt",), (-40,))
    log.write_text("i_standby_ua = lots\nsettle_pct = 0.1\nheld_bits = 32\n")
    with pytest.raises(MeasureError, match="not a number"):
        standby_temp.collect(tmp_path, ("tt",), (-40,))


def test_read_sweep_refuses_garbled_tables(tmp_path):
    header = ",".join(standby_temp.TABLE_COLUMNS)
    cases = {
        "empty": "",
        "header only": header + "\n",
        "bad header": header.replace("temp", "temperature") + "\ntt,1.8,27,0.005,0.1,32\n",
        "short row": header + "\ntt,1.8,27,0.005,0.1\n",
        "not a number": header + "\ntt,1.8,hot,0.005,0.1,32\n",
        "negative": header + "\ntt,1.8,27,-0.005,0.1,32\n",
    }
    for name, text in cases.items():
        path = tmp_path / "sweep.csv"
        path.write_text(text)
        with pytest.raises(MeasureError):
            standby_temp.read_sweep(path)
    with pytest.raises(MeasureError, match="not found"):
        standby_temp.read_sweep(tmp_path / "missing.csv")
