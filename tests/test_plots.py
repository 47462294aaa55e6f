"""Tests of the datasheet plots' parsing and measuring code."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from bidrow import plots
from bidrow.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
MODEL_VALUES = CASES / "model_values.csv"
SHORT_STIM = CASES / "pin_timing_short.stim"


def pwl_line(pin, points):
    words = " ".join(f"{at:.3f}n {{{level}*vdd}}" for at, level in points)
    return f"V{pin.lower()}_in {pin.lower()}_in 0 pwl({words})"


# ---------------------------------------------------------------- timing diagram


def test_timing_of_the_short_stimulus():
    timing = plots.applied_timing(plots.read_pwl(SHORT_STIM))
    assert timing["setup_ns"] == pytest.approx(1.2)
    assert timing["hold_ns"] == pytest.approx(0.3)
    assert timing["clk_to_sleep_ns"] == pytest.approx(35.0)
    assert timing["sleep_to_clk_ns"] == pytest.approx(22.5)
    assert timing["period_ns"] == pytest.approx(20.0)


def test_timing_takes_the_least_in_both_orders():
    clock = [(0, 0), (9.95, 0), (10.05, 1), (19.95, 1), (20.05, 0), (29.95, 0), (30.05, 1)]
    sleep = [(0, 0), (100, 0)]
    # the short setup and long hold first, then the other way round
    early = [(0, 0), (8.7, 0), (8.8, 1), (11.0, 1), (11.1, 0), (27.9, 0), (28.0, 1), (30.2, 1), (30.3, 0)]
    late = [(0, 0), (7.9, 0), (8.0, 1), (10.2, 1), (10.3, 0), (28.7, 0), (28.8, 1), (31.0, 1), (31.1, 0)]
    for points in (early, late):
        timing_points = {"CLK": clock, "A0": points, "SLEEP": sleep}
        with pytest.raises(MeasureError, match="clk_to_sleep_ns"):
            plots.applied_timing(timing_points)
        timing = plots.applied_timing(timing_points | {"SLEEP": [(0, 1), (2.0, 1), (2.1, 0), (40, 0), (40.1, 1)]})
        assert timing["setup_ns"] == pytest.approx(1.2)
        assert timing["hold_ns"] == pytest.approx(0.2)
        assert timing["sleep_to_clk_ns"] == pytest.approx(7.9)
        assert timing["clk_to_sleep_ns"] == pytest.approx(10.0)


def test_function_stimulus_applies_the_generator_times():
    # the committed function bench stimulus, as the timing diagram reads it
    timing = plots.applied_timing(plots.read_pwl(plots.ROOT / "benches" / "function.stim"))
    assert timing["setup_ns"] == pytest.approx(plots.SETUP_NS)
    assert timing["hold_ns"] == pytest.approx(plots.HOLD_NS)
    assert timing["period_ns"] == pytest.approx(plots.PERIOD_NS)
    assert timing["clk_to_sleep_ns"] == pytest.approx(40.0)
    assert timing["sleep_to_clk_ns"] == pytest.approx(19.9)


def test_timing_refuses_a_bad_stimulus(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        plots.read_pwl(tmp_path / "missing.stim")
    empty = tmp_path / "empty.stim"
    empty.write_text("* nothing here\n")
    with pytest.raises(MeasureError, match="no pin sources"):
        plots.read_pwl(empty)
    garbled = tmp_path / "garbled.stim"
    garbled.write_text(SHORT_STIM.read_text().replace("8.800n {1*vdd}", "8.800n {x*vdd}"))
    with pytest.raises(MeasureError, match="not a time and level"):
        plots.read_pwl(garbled)
    backwards = tmp_path / "backwards.stim"
    backwards.write_text(pwl_line("CLK", [(0, 0), (5, 0), (4, 1)]) + "\n")
    with pytest.raises(MeasureError, match="backwards"):
        plots.read_pwl(backwards)
    other = tmp_path / "other.stim"
    other.write_text("R1 a b 1k\n")
    with pytest.raises(MeasureError, match="not a pin source"):
        plots.read_pwl(other)
    with pytest.raises(MeasureError, match="no SLEEP source"):
        plots.applied_timing({"CLK": [(0, 0), (1, 1)], "A0": [(0, 0), (1, 1)]})
    with pytest.raises(MeasureError, match="CLK never rises"):
        plots.applied_timing({"CLK": [(0, 0), (1, 0)], "A0": [(0, 0), (1, 1)], "SLEEP": [(0, 0)]})


def test_timing_plot_is_written(tmp_path):
    out = tmp_path / "timing.png"
    assert plots.main(["timing", "--stim", str(plots.ROOT / "benches" / "function.stim"), "--out", str(out)]) == 0
    assert 5_000 < out.stat().st_size < plots.MAX_PNG_BYTES
    assert plots.main(["timing", "--stim", str(SHORT_STIM), "--out", str(tmp_path / "short.png")]) == 1


# ---------------------------------------------------------------- values.csv


def test_model_rows_per_corner():
    rows = plots.values_rows(MODEL_VALUES)
    model, netlist = plots.per_corner(rows, "model_bl_diff_mv", plots.CORNERS)
    transistors, _ = plots.per_corner(rows, "tran_bl_diff_mv", plots.CORNERS)
    assert model == {"tt": [512.5], "ss_cold": [690.0], "ff_hot": [480.0], "sf_cold": [850.0], "fs_hot": [330.0]}
    assert transistors["sf_cold"] == [792.0]
    assert netlist == "schematic"


def test_model_plot_from_a_small_csv(tmp_path, capsys):
    out = tmp_path / "model.png"
    assert plots.main(["model", str(MODEL_VALUES), "--out", str(out)]) == 0
    assert 5_000 < out.stat().st_size < plots.MAX_PNG_BYTES
    err = capsys.readouterr().err
    assert "sf_cold, model 850 mV, transistors 792 mV" in err


def test_model_plot_refuses_bad_values(tmp_path):
    text = MODEL_VALUES.read_text()
    cases = {
        "missing.csv": None,
        "empty.csv": "",
        "header.csv": text.replace("row,where", "name,where"),
        "number.csv": text.replace("690.0", "6 90"),
        "corner.csv": "\n".join(line for line in text.splitlines() if "fs_hot" not in line or "model" in line),
        "unit.csv": text.replace("640.0,mV", "0.64,V"),
        "fields.csv": text.replace("503.0,mV,schematic", "503.0,mV"),
        "where.csv": text.replace("tt,512.5", "tt sample 1,512.5"),
    }
    for name, content in cases.items():
        path = tmp_path / name
        if content is not None:
            path.write_text(content)
        assert plots.main(["model", str(path), "--out", str(tmp_path / "model.png")]) == 1, name
    assert not (tmp_path / "model.png").exists()
    with pytest.raises(MeasureError, match="no tran_bl_diff_mv values"):
        plots.per_corner([("model_bl_diff_mv", "tt", 1.0, "mV", "schematic")], "tran_bl_diff_mv", ("tt",))


def test_worst_sample_in_both_orders():
    rows = [
        ("read_snm", "tt sample 1", 390.0, "mV", "schematic"),
        ("read_snm", "sf_cold sample 1", 320.0, "mV", "schematic"),
        ("read_snm", "sf_cold sample 2", 306.0, "mV", "schematic"),
        ("read_snm", "tt sample 2", 380.0, "mV", "schematic"),
        ("other", "ff_hot sample 1", 1.0, "mV", "schematic"),
    ]
    for ordered in (rows, rows[::-1]):
        assert plots.worst_sample(ordered) == ("sf_cold", 2, 306.0, 2)
    with pytest.raises(MeasureError, match="not 'CORNER sample N'"):
        plots.worst_sample([("read_snm", "tt", 390.0, "mV", "schematic")])
    with pytest.raises(MeasureError, match="no read_snm values"):
        plots.worst_sample(rows[-1:])


# ---------------------------------------------------------------- read at tt


def ramp(t, start, stop, rising=True, vdd=1.8, width=0.1e-9):
    """A level that switches at `start` and back at `stop`, with linear edges."""
    up = np.clip((t - start) / width, 0, 1) - np.clip((t - stop) / width, 0, 1)
    return vdd * (up if rising else 1 - up)


def test_read_events_of_a_known_read():
    t = np.linspace(0, 20e-9, 20001)
    table = {"time": t}
    names = plots.ACCESS_SIGNALS
    table[names["clk"]] = ramp(t, 9.95e-9, 15e-9)
    table["v(xdut.wl14)"] = np.zeros_like(t)
    table["v(xdut.wl15)"] = ramp(t, 10.95e-9, 11.45e-9)
    table[names["sae"]] = ramp(t, 11.25e-9, 13e-9)
    table[names["q"]] = ramp(t, 11.75e-9, 30e-9, rising=False)
    events, wordline = plots.read_events(table, 1.8, 10.0)
    assert wordline == "v(xdut.wl15)"
    assert events["clk"] == pytest.approx(10.0, abs=1e-3)
    assert events["wl_rise"] == pytest.approx(11.0, abs=1e-3)
    assert events["wl_fall"] == pytest.approx(11.5, abs=1e-3)
    assert events["sae"] == pytest.approx(11.3, abs=1e-3)
    assert events["q"] == pytest.approx(11.8, abs=1e-3)

    # no wordline rises
    table["v(xdut.wl15)"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="no wordline rises"):
        plots.read_events(table, 1.8, 10.0)


def test_read_window_counts_from_one():
    reads = plots.ROOT / "benches" / "access.reads.csv"
    assert plots.read_window(reads, 1) == (10.0, 30.0)
    assert plots.read_window(reads, 3) == (50.0, 70.0)
    with pytest.raises(MeasureError, match="read 7 asked for"):
        plots.read_window(reads, 7)


def test_netlist_text_names_the_extracted_cells(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench access\n* col_slice, extracted by Magic\n* sram6t\n")
    assert plots.netlist_text(tmp_path) == "extracted col_slice (capacitance only), the rest schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench snm\n* sram6t\n")
    assert plots.netlist_text(tmp_path) == "schematic"
    shutil.rmtree(tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        plots.netlist_text(tmp_path)


# ---------------------------------------------------------------- standby against temperature


def standby_inputs(tmp_path, settle="0.001"):
    tmp_path.mkdir(exist_ok=True)
    table = tmp_path / "standby_temp.csv"
    lines = ["corner,vdd,temp,i_standby_ua,settle_pct,held_bits"]
    for corner, vdd, scale in (("tt", 1.8, 1.0), ("ff_hot", 1.98, 3.0)):
        for temp, current in ((-40, 0.0006), (27, 0.0007), (85, 0.008)):
            lines.append(f"{corner},{vdd},{temp},{current * scale:g},{settle},32")
    table.write_text("\n".join(lines) + "\n")
    manifest = tmp_path / "sweep.json"
    manifest.write_text('{"command": "signoff sim sweep", "commit": "abc1234", "gmin": "1e-15"}\n')
    point = tmp_path / "sweep" / "spec" / "standby_temp" / "tt_temp_27.0"
    point.mkdir(parents=True)
    (point / "cells.spice").write_text("* The cells of bench standby_temp\n* col_slice, extracted by Magic\n")
    return ["standby", "--table", str(table), "--manifest", str(manifest), "--sweep", str(tmp_path / "sweep"),
            "--out", str(tmp_path / "standby.png")]


def test_standby_plot_from_a_small_table(tmp_path):
    assert plots.main(standby_inputs(tmp_path)) == 0
    assert 5_000 < (tmp_path / "standby.png").stat().st_size < plots.MAX_PNG_BYTES


def test_standby_plot_refuses_an_unsettled_point_or_a_missing_record(tmp_path):
    arguments = standby_inputs(tmp_path, settle="3.5")
    assert plots.main(arguments) == 1
    arguments = standby_inputs(tmp_path / "again")
    (tmp_path / "again" / "sweep.json").write_text('{"command": "signoff sim sweep", "commit": "abc1234"}\n')
    assert plots.main(arguments) == 1
    (tmp_path / "again" / "sweep.json").unlink()
    assert plots.main(arguments) == 1
    assert not (tmp_path / "standby.png").exists() and not (tmp_path / "again" / "standby.png").exists()


def model_logs(tmp_path, values):
    for corner, (model, transistors) in values.items():
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"model: done\nmodel_bl_diff_mv = {model}\ntran_bl_diff_mv = {transistors}\n"
            "bl_diff_error_pct = 1\n")
    return tmp_path


def test_model_rows_from_the_bench_logs(tmp_path):
    values = {c: (100.0 + i, 200.0 + i) for i, c in enumerate(plots.CORNERS)}
    rows = plots.command_rows(model_logs(tmp_path, values))
    model, _ = plots.per_corner(rows, "model_bl_diff_mv", plots.CORNERS)
    transistors, netlist = plots.per_corner(rows, "tran_bl_diff_mv", plots.CORNERS)
    assert model["sf_cold"] == [103.0] and transistors["sf_cold"] == [203.0]
    assert "extracted" in netlist


def test_model_plot_from_the_bench_logs(tmp_path, capsys):
    values = {c: (300.0, 310.0) for c in plots.CORNERS}
    out = tmp_path / "model.png"
    assert plots.main(["model", str(model_logs(tmp_path / "run", values)), "--out", str(out)]) == 0
    assert out.stat().st_size > 0


def test_model_logs_missing_a_corner_or_garbled_fail(tmp_path):
    values = {c: (300.0, 310.0) for c in plots.CORNERS if c != "fs_hot"}
    rows = plots.command_rows(model_logs(tmp_path / "short", values))
    with pytest.raises(plots.MeasureError, match="fs_hot"):
        plots.per_corner(rows, "model_bl_diff_mv", plots.CORNERS)
    garbled = model_logs(tmp_path / "garbled", {"tt": ("fast", 310.0)})
    with pytest.raises(plots.MeasureError, match="not a number"):
        plots.command_rows(garbled)
    with pytest.raises(plots.MeasureError, match="no command.log"):
        plots.command_rows(tmp_path / "empty")
