"""Tests of the wrdata reader and the waveform measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from bidrow.waveform import MeasureError, crossing, read_table, value_at, window_average

CASES = Path(__file__).parent / "cases"
HEADER = " time            v(a)            v(b)            i_x\n"


def write(tmp_path, text, name="t.dat"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_read_table_returns_requested_columns(tmp_path):
    path = write(
        tmp_path,
        HEADER
        + " 0.00000000e+00  0.00000000e+00  1.00000000e+00 -0.00000000e+00\n"
        + " 1.00000000e-09  5.00000000e-01  2.00000000e+00 -1.50000000e-06\n"
        + " 3.00000000e-09  1.80000000e+00  3.00000000e+00  2.00000000e-06\n",
    )
    table = read_table(path, ["i_x", "v(a)"])
    assert sorted(table) == ["i_x", "time", "v(a)"]
    np.testing.assert_array_equal(table["time"], [0.0, 1e-9, 3e-9])
    np.testing.assert_array_equal(table["v(a)"], [0.0, 0.5, 1.8])
    np.testing.assert_array_equal(table["i_x"], [0.0, -1.5e-6, 2e-6])


def test_read_table_ngspice_dc_file():
    # Written by ngspice 45 from the deck beside it (a DC sweep: first column v-sweep).
    path = str(CASES / "butterfly_tanh.dat")
    table = read_table(path, ["v(vout_l)", "v(vout_r)"], first=None)
    assert sorted(table) == ["sweep", "v(vout_l)", "v(vout_r)"]
    assert table["sweep"][0] == 0.0 and table["sweep"][-1] == pytest.approx(1.8)
    with pytest.raises(MeasureError, match="first column"):
        read_table(path, ["v(vout_l)"])  # asks for time, file has v-sweep


def test_read_table_decreasing_sweep_allowed_but_not_time(tmp_path):
    text = " v-sweep v(a)\n 2 0\n 1 1\n 0 2\n"
    path = write(tmp_path, text)
    assert list(read_table(path, ["v(a)"], first=None)["sweep"]) == [2.0, 1.0, 0.0]
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text.replace("v-sweep", "time"), "u.dat"), ["v(a)"])


@pytest.mark.parametrize(
    "body, message",
    [
        (" 0 0 0 0\n 1e-9 0.1 0.2\n", "fields"),  # truncated row
        (" 0 0 0 0\n 1e-9 0.1 abc 0\n", "not a number"),  # text token
        (" 0 0 0 0\n 1e-9 nan 0 0\n", "not a number"),  # NaN
        (" 0 0 0 0\n 1e-9 inf 0 0\n", "not a number"),
        (" 0 0 0 0\n 1e-9 1_0 0 0\n", "not a number"),
        (" 0 0 0 0\n 0 1 1 1\n", "not increasing"),  # repeated time
        (" 0 0 0 0\n 2e-9 1 1 1\n 1e-9 2 2 2\n", "not increasing"),
        (" 0 0 0 0\n", "at least 2"),  # a single row
        ("", "at least 2"),  # header only
    ],
)
def test_read_table_rejects_garbled_data(tmp_path, body, message):
    path = write(tmp_path, HEADER + body)
    with pytest.raises(MeasureError, match=message):
        read_table(path, ["v(a)", "v(b)"])


def test_read_table_rejects_missing_file_column_and_header(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_table(str(tmp_path / "absent.dat"), ["v(a)"])
    path = write(tmp_path, HEADER + " 0 0 0 0\n 1 1 1 1\n")
    with pytest.raises(MeasureError, match="no column 'v\\(c\\)'"):
        read_table(path, ["v(a)", "v(c)"])
    with pytest.raises(MeasureError, match="header"):
        read_table(write(tmp_path, " 0 0 0 0\n 1 1 1 1\n", "n.dat"), ["v(a)"])
    with pytest.raises(MeasureError, match="empty"):
        read_table(write(tmp_path, "", "e.dat"), ["v(a)"])
    dup = write(tmp_path, " time v(a) v(a)\n 0 0 0\n 1 1 1\n", "d.dat")
    with pytest.raises(MeasureError, match="2 times"):
        read_table(dup, ["v(a)"])


def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, -2.0])
    assert value_at(t, y, 0.5) == pytest.approx(1.0)
    assert value_at(t, y, 2.0) == pytest.approx(0.0)
    assert value_at(t, y, 3.0) == pytest.approx(-2.0)
    np.testing.assert_allclose(value_at(t, y, [0.25, 2.5]), [0.5, -1.0])
    for bad in (-0.1, 3.1, math.nan):
        with pytest.raises(MeasureError):
            value_at(t, y, bad)
    with pytest.raises(MeasureError):
        value_at([0.0, 1.0], [0.0, math.nan], 0.5)
    with pytest.raises(MeasureError):
        value_at([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5)


def test_crossing_edges_and_after():
    # A triangle wave: rises through 0.5 at 0.5 and 2.5, falls through it at 1.5 and 3.5.
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(t, y, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(t, y, 0.5, "fall") == pytest.approx(1.5)
    assert crossing(t, y, 0.5, "rise", after=0.6) == pytest.approx(2.5)
    assert crossing(t, y, 0.5, "fall", after=1.6) == pytest.approx(3.5)
    assert crossing(t, y, 0.25, "rise", after=2.1) == pytest.approx(2.25)
    # Starting inside a segment that crosses later in the same segment.
    assert crossing(t, y, 0.8, "rise", after=2.3) == pytest.approx(2.8)
    with pytest.raises(MeasureError, match="no rise"):
        crossing(t, y, 0.5, "rise", after=2.6)
    with pytest.raises(MeasureError, match="no fall"):
        crossing(t, y, 1.5, "fall")
    with pytest.raises(MeasureError, match="outside"):
        crossing(t, y, 0.5, "rise", after=-1.0)
    with pytest.raises(MeasureError, match="unknown edge"):
        crossing(t, y, 0.5, "up")


def test_window_average_non_uniform():
    # y = t on uneven samples: the mean over [a, b] is (a + b) / 2.
    t = np.array([0.0, 0.1, 0.15, 0.7, 2.0, 2.05, 4.0])
    assert window_average(t, t, 0.0, 4.0) == pytest.approx(2.0)
    assert window_average(t, t, 0.12, 3.0) == pytest.approx(1.56)
    # A pulse of height 3 over [1, 2] within [0, 4], sampled unevenly, has mean 0.75;
    # a plain mean of the samples would give another figure.
    t = np.array([0.0, 0.999999, 1.0, 1.5, 1.6, 1.7, 2.0, 2.000001, 4.0])
    y = np.array([0.0, 0.0, 3.0, 3.0, 3.0, 3.0, 3.0, 0.0, 0.0])
    assert window_average(t, y, 0.0, 4.0) == pytest.approx(0.75, rel=1e-5)
    assert window_average(t, y, 1.25, 1.75) == pytest.approx(3.0)


def test_window_average_refuses_bad_windows():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([1.0, 1.0, 1.0])
    for t0, t1 in ((-0.5, 1.0), (0.5, 2.5), (1.0, 1.0), (1.5, 0.5)):
        with pytest.raises(MeasureError):
            window_average(t, y, t0, t1)
