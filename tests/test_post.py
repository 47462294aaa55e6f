"""Tests of the bench post scripts on small data files with known figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bidrow import post

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.8
LINE = re.compile(r"^([a-z_]+) = (\S+)$")


# ---------------------------------------------------------------- helpers


def table_file(path, first, scale, columns):
    """Write an ngspice-style wrdata table: a header of names, then rows of numbers."""
    cols = {first: np.asarray(scale, dtype=float)}
    cols.update({k: np.asarray(v, dtype=float) for k, v in columns.items()})
    names = list(cols)
    data = np.column_stack([cols[k] for k in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def run(capsys, *argv):
    """Run a subcommand in-process; return (status, figures as a list of (name, value))."""
    status = post.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    sys.stderr.write(err)  # shown by pytest when a test fails
    figures = []
    for line in out.splitlines():
        match = LINE.match(line)
        assert match, f"unexpected output line {line!r}"
        figures.append((match.group(1), float(match.group(2))))
    return status, figures


def as_dict(figures):
    result = dict(figures)
    assert len(result) == len(figures), "a figure printed twice"
    return result


def checker(word):
    return 0x55 if word % 2 == 0 else 0xAA


UNIQUE = [(w * 37 + 11) & 0xFF for w in range(32)]
DATA = [(1, 0x55), (2, 0x33), (3, 0x0F), (1, 0x33)]


def function_reads():
    """(pattern, word, expected) of a full function run: 4 passes and 4 data reads."""
    reads = [("unique", w, UNIQUE[w]) for w in range(32)]
    reads += [("checker", w, checker(w)) for w in range(32)]
    reads += [("inverse", w, 0xFF ^ checker(w)) for w in range(32)]
    reads += [("data", w, v) for w, v in DATA]
    return reads


def q_knots(reads, start_ns, step_ns, high, faults=None):
    """Strobe rows and knots of piecewise-linear Q waveforms that hold each read's value for
    1 ns either side of its strobe. `faults` maps a read index to {bit: voltage}."""
    faults = faults or {}
    strobes = []
    times = [0.0]
    volts = []
    for k, (pattern, word, expected) in enumerate(reads):
        t = start_ns + k * step_ns
        strobes.append((t, pattern, word, expected))
        v = [high * ((expected >> b) & 1) for b in range(8)]
        for bit, value in faults.get(k, {}).items():
            v[bit] = value
        if not volts:
            volts.append(v)
        times += [t - 1.0, t + 1.0]
        volts += [v, v]
    return strobes, np.array(times) * 1e-9, np.array(volts)


def write_strobes(path, strobes):
    lines = ["time_ns,pattern,word,expected"]
    lines += [f"{t:g},{p},{w},{e}" for t, p, w, e in strobes]
    Path(path).write_text("\n".join(lines) + "\n")


def function_case(tmp_path, reads=None, faults=None, high=VDD):
    strobes, times, volts = q_knots(reads or function_reads(), 10.0, 10.0, high, faults)
    table_file(
        tmp_path / "function.dat",
        "time",
        times,
        {f"v(q{b})": volts[:, b] for b in range(8)},
    )
    write_strobes(tmp_path / "strobes.csv", strobes)
    return tmp_path / "strobes.csv"


# ---------------------------------------------------------------- function


def function_figures(capsys, tmp_path, strobes, vdd=VDD):
    status, figures = run(
        capsys, "function", "--dir", tmp_path, "--strobes", strobes, "--vdd", vdd
    )
    assert status == 0
    assert [name for name, _ in figures] == ["bits_ok", "unique_ok", "data_ok"]
    return as_dict(figures)


def test_function_all_right(capsys, tmp_path):
    figures = function_figures(capsys, tmp_path, function_case(tmp_path))
    assert figures == {"bits_ok": 512, "unique_ok": 256, "data_ok": 24}


def test_function_one_wrong_bit_in_one_read_gives_511(capsys, tmp_path):
    # Read 40 is checker word 8; its bit 3 is driven to the wrong rail.
    reads = function_reads()
    assert reads[40] == ("checker", 8, checker(8))
    wrong = VDD * (1 - ((checker(8) >> 3) & 1))
    figures = function_figures(capsys, tmp_path, function_case(tmp_path, faults={40: {3: wrong}}))
    assert figures == {"bits_ok": 511, "unique_ok": 256, "data_ok": 24}


def test_function_pattern_read_twice_with_one_wrong_bit_gives_511(capsys, tmp_path):
    reads = function_reads()
    reads += [("checker", w, checker(w)) for w in range(32)]  # a second checker pass
    last = len(reads) - 1
    wrong = VDD * (1 - (checker(31) & 1))
    strobes = function_case(tmp_path, reads=reads, faults={last: {0: wrong}})
    assert function_figures(capsys, tmp_path, strobes)["bits_ok"] == 511


def test_function_undecided_unique_and_data_faults(capsys, tmp_path):
    # A mid-rail bit in a unique read, and a wrong bit in the second read of data word 1.
    faults = {5: {6: 0.5 * VDD}, 99: {2: VDD * (1 - ((0x33 >> 2) & 1))}}
    figures = function_figures(capsys, tmp_path, function_case(tmp_path, faults=faults))
    assert figures == {"bits_ok": 512, "unique_ok": 255, "data_ok": 23}


def test_function_levels_follow_vdd(capsys, tmp_path, monkeypatch):
    # A run at 1.2 V: highs at 1.1 V are ones at 1.2 V but undecided if judged at 1.8 V.
    strobes = function_case(tmp_path, high=1.1)
    assert function_figures(capsys, tmp_path, strobes, vdd=1.2)["bits_ok"] == 512
    assert function_figures(capsys, tmp_path, strobes, vdd=1.8)["bits_ok"] == 256
    # Without --vdd the supply comes from SIGNOFF_VDD, and the folder from SIGNOFF_DIR.
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures = run(capsys, "function", "--strobes", strobes)
    assert status == 0 and as_dict(figures)["bits_ok"] == 512
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status, figures = run(capsys, "function", "--strobes", strobes)
    assert status == 0 and as_dict(figures)["bits_ok"] == 256
    monkeypatch.delenv("SIGNOFF_VDD")
    status, figures = run(capsys, "function", "--strobes", strobes)
    assert status != 0 and figures == []


def test_function_strobes_found_in_run_folder(capsys, tmp_path, monkeypatch):
    function_case(tmp_path)
    monkeypatch.chdir(ROOT)
    status, figures = run(capsys, "function", "--dir", tmp_path, "--strobes", "strobes.csv",
                          "--vdd", VDD)
    assert status == 0 and as_dict(figures)["bits_ok"] == 512


def test_patterns_bench_prints_only_its_own_figures(capsys, tmp_path):
    # The patterns bench reads the unique preset and the data words into patterns.dat.
    reads = [r for r in function_reads() if r[0] in ("unique", "data")]
    wrong = VDD * (1 - ((UNIQUE[3] >> 7) & 1))
    strobes, times, volts = q_knots(reads, 10.0, 10.0, VDD, {3: {7: wrong}})
    table_file(tmp_path / "patterns.dat", "time", times, {f"v(q{b})": volts[:, b] for b in range(8)})
    write_strobes(tmp_path / "strobes.csv", strobes)
    status, figures = run(capsys, "function", "--dir", tmp_path, "--strobes", tmp_path / "strobes.csv",
                          "--data", "patterns.dat", "--vdd", VDD)
    assert status == 0
    assert figures == [("unique_ok", 255), ("data_ok", 24)]


def test_function_checkerboard_alone_prints_bits_ok_only(capsys, tmp_path):
    reads = [r for r in function_reads() if r[0] in ("checker", "inverse")]
    strobes = function_case(tmp_path, reads=reads)
    status, figures = run(capsys, "function", "--dir", tmp_path, "--strobes", strobes, "--vdd", VDD)
    assert status == 0 and figures == [("bits_ok", 512)]


def test_function_missing_data_file_fails(capsys, tmp_path):
    strobes = function_case(tmp_path)
    status, figures = run(capsys, "function", "--dir", tmp_path, "--strobes", strobes,
                          "--data", "patterns.dat", "--vdd", VDD)
    assert status != 0 and figures == []


def test_function_strobes_with_header_only_fail(capsys, tmp_path):
    function_case(tmp_path)
    (tmp_path / "empty.csv").write_text("time_ns,pattern,word,expected\n")
    status, figures = run(capsys, "function", "--dir", tmp_path, "--strobes", tmp_path / "empty.csv",
                          "--vdd", VDD)
    assert status != 0 and figures == []


def garble_line(path, index, text):
    lines = Path(path).read_text().splitlines()
    lines[index] = text
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "damage",
    [
        "missing data file",
        "missing column",
        "text token",
        "nan",
        "truncated row",
        "time backwards",
        "strobe after the data",
        "unknown pattern",
        "hex expected",
        "word out of range",
        "strobe header",
        "no strobes",
        "missing strobes",
    ],
)
def test_function_refuses_damaged_input(capsys, tmp_path, damage):
    strobes = function_case(tmp_path)
    dat = tmp_path / "function.dat"
    row = " ".join(["1.5e-08"] + ["0.0"] * 8)
    if damage == "missing data file":
        dat.unlink()
    elif damage == "missing column":
        dat.write_text(dat.read_text().replace("v(q7)", "v(q8)", 1))
    elif damage == "text token":
        garble_line(dat, 3, row.replace("0.0", "high", 1))
    elif damage == "nan":
        garble_line(dat, 3, row.replace("0.0", "nan", 1))
    elif damage == "truncated row":
        garble_line(dat, 3, row.rsplit(" ", 1)[0])
    elif damage == "time backwards":
        garble_line(dat, 3, row.replace("1.5e-08", "1e-12"))
    elif damage == "strobe after the data":
        with open(strobes, "a") as handle:
            handle.write("9999,checker,0,85\n")
    elif damage == "unknown pattern":
        garble_line(strobes, 1, "10,march,0,11")
    elif damage == "hex expected":
        garble_line(strobes, 1, "10,unique,0,0x0b")
    elif damage == "word out of range":
        garble_line(strobes, 1, "10,unique,32,11")
    elif damage == "strobe header":
        garble_line(strobes, 0, "time,pattern,word,expected")
    elif damage == "no strobes":
        strobes.write_text("time_ns,pattern,word,expected\n")
    elif damage == "missing strobes":
        strobes.unlink()
    status, figures = run(capsys, "function", "--dir", tmp_path, "--strobes", strobes,
                          "--vdd", VDD)
    assert status != 0
    assert figures == []


def test_module_entry_point_exit_status(tmp_path):
    strobes = function_case(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    command = [sys.executable, "-m", "bidrow.post", "function", "--strobes", str(strobes)]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["bits_ok = 512", "unique_ok = 256", "data_ok = 24"]
    assert "function" in done.stderr
    (tmp_path / "function.dat").unlink()
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not found" in done.stderr


# ---------------------------------------------------------------- standby


def standby_case(tmp_path, faults=None, sign=1.0):
    """Window 0..100 ns: current ramps 1.4 -> 1.0 uA on uneven samples (mean 1.2 uA);
    window 100..200 ns: 1.0 uA. Retained words are strobed from 102 ns on."""
    reads = [("retained", w, UNIQUE[w] ^ 0xA5) for w in range(32)]
    strobes, q_times, q_volts = q_knots(reads, 102.0, 3.0, VDD, faults)
    i_times = np.concatenate((np.arange(0, 11) * 1e-9, [50e-9, 100e-9, 200e-9]))
    i_values = np.interp(i_times, [0.0, 100e-9, 200e-9], [1.4e-6, 1.0e-6, 1.0e-6])
    q_times = np.append(q_times, 200e-9)
    q_volts = np.vstack((q_volts, q_volts[-1]))
    times = np.union1d(i_times, q_times)
    columns = {"i_vdd": sign * np.interp(times, i_times, i_values)}
    for b in range(8):
        columns[f"v(q{b})"] = np.interp(times, q_times, q_volts[:, b])
    table_file(tmp_path / "standby.dat", "time", times, columns)
    write_strobes(tmp_path / "retained.csv", strobes)
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n")
    return tmp_path / "retained.csv"


def standby_run(capsys, tmp_path, strobes, window="100:200"):
    return run(capsys, "standby", "--dir", tmp_path, "--window", window, "--strobes", strobes,
               "--vdd", VDD)


def test_standby_figures(capsys, tmp_path):
    status, figures = standby_run(capsys, tmp_path, standby_case(tmp_path))
    assert status == 0
    assert [name for name, _ in figures] == ["i_standby_ua", "retained_bits"]
    figures = as_dict(figures)
    assert figures["i_standby_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["retained_bits"] == 256


@pytest.mark.parametrize("window, current", [("0:100", 1.2), ("0:200", 1.1)])
def test_standby_current_is_the_window_mean(capsys, tmp_path, window, current):
    status, figures = standby_run(capsys, tmp_path, standby_case(tmp_path), window)
    assert status == 0
    assert as_dict(figures)["i_standby_ua"] == pytest.approx(current, rel=1e-6)


def test_standby_one_lost_bit(capsys, tmp_path):
    expected = UNIQUE[7] ^ 0xA5
    wrong = VDD * (1 - ((expected >> 4) & 1))
    status, figures = standby_run(capsys, tmp_path, standby_case(tmp_path, {7: {4: wrong}}))
    assert status == 0 and as_dict(figures)["retained_bits"] == 255


@pytest.mark.parametrize("window", ["0:100,100:200", "100:100", "200:100", "0-100", "0:250", ""])
def test_standby_refuses_bad_windows(capsys, tmp_path, window):
    status, figures = standby_run(capsys, tmp_path, standby_case(tmp_path), window)
    assert status != 0 and figures == []


@pytest.mark.parametrize("log", [
    "Operating point simulation skipped by 'uic',\n  now using transient initial conditions.\n",
    "Warning: Transient op started\nInitial Transient Solution\n",
    "Total analysis time (seconds) = 3\n",
    None,
])
def test_standby_refuses_a_run_without_a_dc_operating_point(capsys, tmp_path, log):
    strobes = standby_case(tmp_path)
    if log is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(log)
    status, figures = standby_run(capsys, tmp_path, strobes)
    assert status != 0 and figures == []


def test_standby_refuses_negative_supply_current(capsys, tmp_path):
    # Raw i(vdd) of an ngspice source is negative when the source delivers current.
    status, figures = standby_run(capsys, tmp_path, standby_case(tmp_path, sign=-1.0))
    assert status != 0 and figures == []


def test_standby_refuses_missing_current_column(capsys, tmp_path):
    strobes = standby_case(tmp_path)
    dat = tmp_path / "standby.dat"
    dat.write_text(dat.read_text().replace("i_vdd", "i(vdd)", 1))
    status, figures = standby_run(capsys, tmp_path, strobes)
    assert status != 0 and figures == []


# ---------------------------------------------------------------- power


def power_case(tmp_path):
    """5 uA floor plus, every 50 ns, a triangle of 100 uA peak and 2 ns base (100 uA.ns per
    period, 2 uA on average): 7 uA mean over whole periods, on uneven samples."""
    times = [0.0]
    values = [5e-6]
    for start in np.arange(0, 200, 50) * 1e-9:
        times += [start + 10e-9, start + 11e-9, start + 12e-9, start + 30e-9, start + 50e-9]
        values += [5e-6, 105e-6, 5e-6, 5e-6, 5e-6]
    table_file(tmp_path / "power.dat", "time", times, {"i_vdd": values})


def test_power_average(capsys, tmp_path):
    power_case(tmp_path)
    status, figures = run(capsys, "power", "--dir", tmp_path, "--window", "0:200")
    assert status == 0 and figures == [("i_avg_ua", pytest.approx(7.0, rel=1e-6))]
    # Half a period holding one pulse: (5 * 25 + 100) / 25 = 9 uA.
    status, figures = run(capsys, "power", "--dir", tmp_path, "--window", "50:75")
    assert status == 0 and figures == [("i_avg_ua", pytest.approx(9.0, rel=1e-6))]


@pytest.mark.parametrize("window", ["0:300", "100:50", "abc:100", "0:100:200"])
def test_power_refuses_bad_window(capsys, tmp_path, window):
    power_case(tmp_path)
    status, figures = run(capsys, "power", "--dir", tmp_path, "--window", window)
    assert status != 0 and figures == []


def test_power_refuses_missing_file(capsys, tmp_path):
    status, figures = run(capsys, "power", "--dir", tmp_path, "--window", "0:100")
    assert status != 0 and figures == []


# ---------------------------------------------------------------- access


def access_case(tmp_path, rows="edge_ns,expected\n10,1\n30,0\n", extra=None):
    """Two reads at 1.8 V. CLK crosses 0.9 V rising at 10.1 and 30.1 ns.
    Read 1: Q rises through 0.9 V at 11.7 ns (access 1.6 ns); SAE crosses 0.9 V at 11.1 ns
    while BLB has fallen 360 mV. Read 2: Q falls through 0.9 V at 32.3 ns (access 2.2 ns);
    SAE crosses at 31.4 ns while BL has fallen 240 mV."""
    knots = {
        "v(clk)": ([0, 10.0, 10.2, 20.0, 20.2, 30.0, 30.2, 40.0, 40.2, 50.0],
                   [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]),
        "v(q)": ([0, 11.5, 11.9, 32.0, 32.6, 50.0], [0, 0, VDD, VDD, 0, 0]),
        "v(sae)": ([0, 11.0, 11.2, 15.0, 15.2, 31.3, 31.5, 35.0, 35.2, 50.0],
                   [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]),
        "v(bl)": ([0, 30.2, 31.5, 36.0, 37.0, 50.0], [VDD, VDD, VDD - 0.26, VDD - 0.26, VDD, VDD]),
        "v(blb)": ([0, 10.2, 11.2, 16.0, 17.0, 50.0], [VDD, VDD, VDD - 0.4, VDD - 0.4, VDD, VDD]),
    }
    knots.update(extra or {})
    grid = [k[0] for k in knots.values()] + [np.arange(0, 50, 0.7)]
    times = np.unique(np.round(np.concatenate(grid), 6))
    columns = {name: np.interp(times, *knot) for name, knot in knots.items()}
    table_file(tmp_path / "access.dat", "time", times * 1e-9, columns)
    (tmp_path / "reads.csv").write_text(rows)
    return tmp_path / "reads.csv"


def test_access_figures_per_read(capsys, tmp_path):
    reads = access_case(tmp_path)
    status, figures = run(capsys, "access", "--dir", tmp_path, "--reads", reads, "--vdd", VDD)
    assert status == 0
    assert [name for name, _ in figures] == ["t_access_ns", "bl_diff_mv"] * 2
    values = [value for _, value in figures]
    assert values == pytest.approx([1.6, 360.0, 2.2, 240.0], rel=1e-5)


@pytest.mark.parametrize(
    "rows",
    [
        "edge_ns,expected\n30,1\n",  # Q never rises after the second edge
        "edge_ns,expected\n10,0\n30,0\n10,1\n",  # read 1 expecting 0 finds the fall at 32.3 ns
        "edge_ns,expected\n45,1\n",  # no CLK edge after 44 ns
        "edge_ns,expected\n10,2\n",
        "edge_ns,expected\n10\n",
        "edge,expected\n10,1\n",
        "edge_ns,expected\n",
    ],
)
def test_access_refuses_or_differs(capsys, tmp_path, rows):
    reads = access_case(tmp_path, rows)
    status, figures = run(capsys, "access", "--dir", tmp_path, "--reads", reads, "--vdd", VDD)
    if rows.startswith("edge_ns,expected\n10,0\n"):
        # Not an error, but the wrong expectation shows as a long access time.
        assert status == 0 and figures[0][1] == pytest.approx(22.2, rel=1e-5)
    else:
        assert status != 0 and figures == []


def test_access_refuses_missing_column(capsys, tmp_path):
    reads = access_case(tmp_path)
    dat = tmp_path / "access.dat"
    dat.write_text(dat.read_text().replace("v(sae)", "v(saen)", 1))
    status, figures = run(capsys, "access", "--dir", tmp_path, "--reads", reads, "--vdd", VDD)
    assert status != 0 and figures == []


def latch_case(tmp_path, rows="edge_ns,expected\n10,1\n30,0\n"):
    """The two reads of access_case with latch nodes that trail the bitlines: at SAE (11.1 and
    31.4 ns) X sits 50 mV below XB on read 1 and XB 150 mV below X on read 2. WL rises through
    0.9 V at 10.6 ns on read 1 only and falls through it at 11.5 ns."""
    extra = {
        "v(x)": ([0, 11.1, 12.0, 31.4, 50.0], [VDD, VDD - 0.05, VDD, VDD, VDD]),
        "v(xb)": ([0, 11.1, 31.4, 32.0, 50.0], [VDD, VDD, VDD - 0.15, VDD, VDD]),
        "v(wl)": ([0, 10.5, 10.7, 11.4, 11.6, 50.0], [0, 0, VDD, VDD, 0, 0]),
    }
    return access_case(tmp_path, rows, extra)


def test_access_latch_differential(capsys, tmp_path):
    reads = latch_case(tmp_path)
    status, figures = run(
        capsys, "access", "--dir", tmp_path, "--reads", reads, "--vdd", VDD,
        "--x", "v(x)", "--xb", "v(xb)",
    )
    assert status == 0
    assert [name for name, _ in figures] == ["t_access_ns", "bl_diff_mv", "latch_diff_mv"] * 2
    assert [figures[2][1], figures[5][1]] == pytest.approx([50.0, 150.0], rel=1e-3)


def test_access_refuses_one_latch_node(capsys, tmp_path):
    reads = latch_case(tmp_path)
    status, figures = run(
        capsys, "access", "--dir", tmp_path, "--reads", reads, "--vdd", VDD, "--x", "v(x)"
    )
    assert status != 0 and figures == []


def test_access_wordline_report(capsys, tmp_path):
    reads = latch_case(tmp_path)
    status, figures = run(
        capsys, "access", "--dir", tmp_path, "--reads", reads, "--vdd", VDD, "--wl", "v(wl)"
    )
    # Read 2 has no wordline edge, which must fail rather than report read 1's.
    assert status != 0 and figures == []
    reads = latch_case(tmp_path, "edge_ns,expected\n10,1\n")
    status, figures = run(
        capsys, "access", "--dir", tmp_path, "--reads", reads, "--vdd", VDD, "--wl", "v(wl)"
    )
    assert status == 0
    assert "v(wl) rises 0.5000 ns, SAE 1.0000 ns, v(wl) falls 1.4000 ns" in capsys.readouterr().err


# ---------------------------------------------------------------- snm and hold


def steep(vin, trip, vdd, width=0.002):
    return vdd * np.clip((trip + width / 2 - vin) / width, 0.0, 1.0)


def butterfly_file(path, vdd, trip_l, trip_r, sweep_name="v-sweep", low_r=0.0):
    vin = np.linspace(0.0, vdd, int(round(vdd * 1000)) + 1)
    right = low_r + (vdd - low_r) * steep(vin, trip_r, vdd) / vdd
    table_file(path, sweep_name, vin, {"v(vout_l)": steep(vin, trip_l, vdd), "v(vout_r)": right})


def test_snm_and_hold_read_their_own_files(capsys, tmp_path):
    # Read butterfly: steps at 0.6 and 0.9 V, smaller lobe 600 mV. Hold butterfly at 1.1 V:
    # steps at 0.35 and 0.55 V, smaller lobe 350 mV.
    butterfly_file(tmp_path / "snm.dat", 1.8, 0.6, 0.9)
    butterfly_file(tmp_path / "hold.dat", 1.1, 0.55, 0.35)
    status, figures = run(capsys, "snm", "--dir", tmp_path, "--vdd", 1.8)
    assert status == 0 and figures == [("read_snm_mv", pytest.approx(600.0, abs=2.0))]
    status, figures = run(capsys, "hold", "--dir", tmp_path, "--vdd", 1.1)
    assert status == 0 and figures == [("hold_snm_mv", pytest.approx(350.0, abs=2.0))]


def test_snm_from_ngspice_file(capsys, tmp_path):
    # tanh inverters with trips 0.80 and 0.95 V; the square search gives 595.8 mV.
    shutil.copy(CASES / "butterfly_tanh.dat", tmp_path / "snm.dat")
    status, figures = run(capsys, "snm", "--dir", tmp_path, "--vdd", 1.8)
    assert status == 0 and figures == [("read_snm_mv", pytest.approx(595.8, abs=1.0))]


def test_snm_not_bistable_prints_no_margin(capsys, tmp_path):
    # The right inverter cannot pull below 1.2 V: one lobe is gone.
    butterfly_file(tmp_path / "snm.dat", 1.8, 0.9, 0.9, low_r=1.2)
    status, figures = run(capsys, "snm", "--dir", tmp_path, "--vdd", 1.8)
    assert status == 0 and len(figures) == 1
    assert figures[0][0] == "read_snm_mv" and figures[0][1] <= 0.0


@pytest.mark.parametrize(
    "damage", ["column name", "short sweep", "nan", "missing", "rising curves"]
)
def test_snm_refuses_damaged_input(capsys, tmp_path, damage):
    dat = tmp_path / "snm.dat"
    butterfly_file(dat, 1.8, 0.6, 0.9)
    if damage == "column name":
        dat.write_text(dat.read_text().replace("v(vout_r)", "v(voutr)", 1))
    elif damage == "short sweep":
        butterfly_file(dat, 1.1, 0.5, 0.5)  # judged at 1.8 V, the sweep stops at 1.1 V
    elif damage == "nan":
        garble_line(dat, 900, " 9.0e-01 nan 9.0e-01")
    elif damage == "missing":
        dat.unlink()
    elif damage == "rising curves":
        # Buffers, not inverters: no butterfly.
        ramp = np.linspace(0, 1.8, 50)
        table_file(dat, "v-sweep", ramp, {"v(vout_l)": ramp, "v(vout_r)": ramp})
    status, figures = run(capsys, "snm", "--dir", tmp_path, "--vdd", 1.8)
    assert status != 0 and figures == []
