"""Tests of the crossings runs: write pulse, pin timing and the table."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from bidrow import crossings
from bidrow.post import Q_NAMES
from bidrow.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NS = 1e-9


# ---------------------------------------------------------------- helpers


def pulse(time, rise, fall, edge=0.02):
    """A trapezoid from 0 to VDD, crossing half supply exactly at rise and fall (ns)."""
    points = [0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, 1e9]
    levels = [0, 0, VDD, VDD, 0, 0]
    return np.interp(time, np.array(points) * NS, levels)


def step(time, at, start, end, edge=0.02):
    """From start to end level, crossing half supply at `at` (ns)."""
    return np.interp(time, [0, (at - edge / 2) * NS, (at + edge / 2) * NS, 1], [start, start, end, end])


def write_table(time, wei_pulses, line_pulses, flips):
    """Two writes, at 10 and 20 ns: bit 1 into cell a on wordline a, bit 0 into cell b on b."""
    wei = sum(pulse(time, *one) for one in wei_pulses)
    return {
        "time": time,
        "wei": wei,
        "wla": pulse(time, *line_pulses[0]),
        "wlb": pulse(time, *line_pulses[1]),
        "qa": step(time, flips[0], 0.0, VDD),
        "qb": step(time, flips[1], VDD, 0.0),
    }


TIME = np.linspace(0, 30e-9, 30001)


def measure(table, edges=(10, 20), data=(1, 0)):
    return crossings.write_pulses(table, VDD, list(edges), list(data), "wei", ["wla", "wlb"], ["qa", "qb"])


def by_name(figures):
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    return found


# ---------------------------------------------------------------- write pulse


def test_pulse_widths_overlap_and_flip_of_known_pulses():
    table = write_table(TIME, [(10.7, 11.6), (20.7, 21.5)], [(10.8, 11.7), (20.9, 21.6)], [11.0, 20.9])
    found = by_name(measure(table))
    assert found["wei_width_ns"] == pytest.approx([0.9, 0.8], abs=2e-3)
    assert found["wl_width_ns"] == pytest.approx([0.9, 0.7], abs=2e-3)
    assert found["overlap_ns"] == pytest.approx([0.8, 0.6], abs=2e-3)
    assert found["flip_ns"] == pytest.approx([0.3, 0.2], abs=2e-3)
    assert found["flip_share_pct"] == pytest.approx([100 * 0.3 / 0.9, 25.0], abs=0.3)


def test_cell_that_never_flips_fails():
    table = write_table(TIME, [(10.7, 11.6), (20.7, 21.5)], [(10.8, 11.7), (20.9, 21.6)], [11.0, 40.0])
    with pytest.raises(MeasureError, match="never flipped"):
        measure(table)


def test_cell_that_already_holds_the_bit_fails():
    table = write_table(TIME, [(10.7, 11.6), (20.7, 21.5)], [(10.8, 11.7), (20.9, 21.6)], [5.0, 20.9])
    with pytest.raises(MeasureError, match="does not hold 0 before"):
        measure(table)


def test_pulse_still_high_at_the_next_edge_fails():
    table = write_table(TIME, [(10.7, 20.5), (20.7, 21.5)], [(10.8, 11.7), (20.9, 21.6)], [11.0, 20.9])
    with pytest.raises(MeasureError, match="has not ended"):
        measure(table)


def test_mismatched_lists_and_bad_bits_fail():
    table = write_table(TIME, [(10.7, 11.6), (20.7, 21.5)], [(10.8, 11.7), (20.9, 21.6)], [11.0, 20.9])
    with pytest.raises(MeasureError, match="one edge"):
        measure(table, edges=(10,))
    with pytest.raises(MeasureError, match="not 0 or 1"):
        measure(table, data=(1, 2))
    with pytest.raises(MeasureError, match="time order"):
        measure(table, edges=(20, 10))


def test_pulse_without_data_file_fails(tmp_path, capsys):
    status = crossings.main(["pulse", "--dir", str(tmp_path), "--vdd", "1.8", "--edges", "10",
                             "--data", "1", "--wordlines", "wla", "--cells", "qa"])
    assert status == 1
    assert "file not found" in capsys.readouterr().err


@pytest.mark.parametrize("order", [(0.97, 0.95), (0.95, 0.97)])
def test_shortest_pulse_is_taken_in_either_order(tmp_path, monkeypatch, order):
    log = tmp_path / "post.log"
    lines = [f"wei_width_ns = {width}\noverlap_ns = {width - 0.1}\n" for width in order]
    log.write_text("crossings: pulse: reading\n" + "".join(lines))
    monkeypatch.setattr(crossings, "pulse_log", lambda folder=None: log)
    assert crossings.shortest_pulses_ns() == pytest.approx({"wei_width_ns": 0.95, "overlap_ns": 0.85})


def test_log_without_pulse_figures_fails(tmp_path, monkeypatch):
    log = tmp_path / "post.log"
    log.write_text("crossings: pulse: error: no rise crossing\n")
    monkeypatch.setattr(crossings, "pulse_log", lambda folder=None: log)
    with pytest.raises(MeasureError, match="no wei_width_ns"):
        crossings.shortest_pulses_ns()


def test_bench_pulse_is_read_from_the_write_margin_deck(tmp_path):
    deck = tmp_path / "write_margin.sp"
    deck.write_text("Bidrow write margin\n.param t_write=0.83n\n.param t_edge=0.1n\n")
    assert crossings.bench_pulse_ns(deck) == pytest.approx(0.83)
    deck.write_text("Bidrow write margin\n.param t_edge=0.1n\n")
    with pytest.raises(MeasureError):
        crossings.bench_pulse_ns(deck)
    assert crossings.bench_pulse_ns() > 0


# ---------------------------------------------------------------- pin timing


def pin_data(folder, strobes, wrong=None):
    """Q outputs that show each strobe's expected word from 1 ns before it."""
    time = np.linspace(0, 230e-9, 2301)
    columns = {name: np.zeros_like(time) for name in Q_NAMES}
    for index, (at, word) in enumerate(strobes):
        for bit, name in enumerate(Q_NAMES):
            level = (word >> bit) & 1
            if wrong == (index, bit):
                level = 1 - level
            columns[name][time >= at - 1e-9] = level * VDD
    lines = [" time " + " ".join(Q_NAMES)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in zip(time, *columns.values())]
    (folder / "pin_timing.dat").write_text("\n".join(lines) + "\n")


def strobes_of(schedule):
    return [(at * NS, expected) for at, _, _, expected in schedule.strobes]


@pytest.mark.parametrize("wrong, bits", [(None, 48), ((3, 5), 47)])
def test_pins_count_bits_read_back(tmp_path, capsys, wrong, bits):
    schedule = crossings.write_pin_stimulus(tmp_path / "pins")
    pin_data(tmp_path, strobes_of(schedule), wrong)
    status = crossings.main(["pins", "--dir", str(tmp_path), "--vdd", "1.8", "--strobes",
                             str(tmp_path / "pins.strobes.csv")])
    out = capsys.readouterr().out
    assert status == 0
    assert out == f"bits_ok = {bits}\n"


def test_pin_row_counts_every_bit_read():
    schedule = crossings.pin_schedule()
    words = {word for _, _, word, _ in schedule.strobes}
    row = crossings.configuration()["spec"]["pin_timing"]
    assert row["min"] == 8 * len(words) == 8 * len(schedule.strobes)


def test_committed_pin_stimulus_matches_its_generator(tmp_path):
    crossings.write_pin_stimulus(tmp_path / "pin_timing")
    for suffix in (".stim", ".preset", ".strobes.csv"):
        made = (tmp_path / "pin_timing").with_suffix(suffix).read_text()
        assert made == (ROOT / crossings.STIMULUS).with_suffix(suffix).read_text(), suffix


def test_every_input_is_valid_exactly_from_setup_to_hold():
    schedule = crossings.pin_schedule()
    for pin in ("WE", "A0", "A4", "D0", "D7"):
        times, levels = zip(*schedule.pwl(pin))
        changed_at_setup = 0
        for index, (edge, *_) in enumerate(schedule.cycles):
            level = schedule.pin_levels(index)[pin]
            assert np.interp([edge - 1.0, edge + 0.5], times, levels).tolist() == [level, level]
            assert np.interp(edge + 0.6, times, levels) == 1 - level
            changed_at_setup += np.interp(edge - 1.1, times, levels) != level
        assert changed_at_setup > 0, pin


# ---------------------------------------------------------------- table


VALUES = "row,where,value,unit,netlist\n"


def plant(root, folder, lines):
    path = root / folder / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text(VALUES + "".join(line + "\n" for line in lines))


CONFIG = {
    "corner": {},
    "spec": {
        "read_snm": {"figure": "snm.read_snm_mv", "min": 140, "unit": "mV", "about": "noise margin"},
        "access_time": {"figure": "access.t_access_ns", "max": 5, "unit": "ns", "about": "access"},
    },
    "bench": {},
}


def results_for(tmp_path, monkeypatch, snm, access, states=None):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "STEPS", (
        crossings.Step("mismatch", ("snm",), ("ss_cold", "ff_1v98_cold"), 10),
        crossings.Step("plain", ("access",), ("ss_cold",)),
    ))
    plant(tmp_path, "build/cross-mismatch", snm)
    plant(tmp_path, "build/cross-plain", access)
    manifest = {"steps": {name: {"state": state} for name, state in (states or {"mismatch": "ran", "plain": "ran"}).items()}}
    results = crossings.collect(CONFIG, manifest, [])
    return {(result.row, result.corner): result for result in results}, manifest


@pytest.mark.parametrize("values", [(150.0, 130.0), (130.0, 150.0)])
def test_lowest_sample_misses_a_min_row_in_either_order(tmp_path, monkeypatch, values):
    snm = [f"read_snm,ss_cold sample {index + 1},{value},mV,schematic" for index, value in enumerate(values)]
    snm += ["read_snm,ff_1v98_cold sample 1,300,mV,schematic"]
    access = ["access_time,ss_cold,3.1,ns,schematic"]
    found, manifest = results_for(tmp_path, monkeypatch, snm, access)
    cold = found[("read_snm", "ss_cold")]
    spec = CONFIG["spec"]["read_snm"]
    assert cold.worst(spec) == 130.0
    assert cold.samples == 2
    assert crossings.status_of(cold, spec, manifest["steps"]["mismatch"]) == "missed"
    assert crossings.figure_text(cold, spec) == "130 mV, lowest of 2 samples"
    assert crossings.status_of(found[("read_snm", "ff_1v98_cold")], spec, manifest["steps"]["mismatch"]) == "met"


@pytest.mark.parametrize("values", [(4.0, 6.0), (6.0, 4.0)])
def test_longest_read_misses_a_max_row_in_either_order(tmp_path, monkeypatch, values):
    access = [f"access_time,ss_cold,{value},ns,schematic" for value in values]
    found, manifest = results_for(tmp_path, monkeypatch, [], access)
    result = found[("access_time", "ss_cold")]
    spec = CONFIG["spec"]["access_time"]
    assert result.worst(spec) == 6.0
    assert crossings.status_of(result, spec, manifest["steps"]["plain"]) == "missed"
    assert crossings.figure_text(result, spec) == "6 ns, highest in the run"


def test_missing_value_is_no_value_and_blocked_step_is_not_run(tmp_path, monkeypatch):
    access = ["access_time,ss_cold,3.1,ns,schematic"]
    found, manifest = results_for(tmp_path, monkeypatch, [], access, {"mismatch": "failed", "plain": "ran"})
    spec = CONFIG["spec"]["read_snm"]
    assert crossings.status_of(found[("read_snm", "ss_cold")], spec, manifest["steps"]["mismatch"]) == "no value"
    assert crossings.status_of(found[("read_snm", "ss_cold")], spec, {"state": "blocked"}) == "not run"
    assert crossings.status_of(found[("read_snm", "ss_cold")], spec, {"state": "not needed"}) == "not needed"
    assert crossings.status_of(found[("read_snm", "ss_cold")], spec, {"state": "not run"}) == "not run"


def test_sigma_rows_keep_their_statistic(tmp_path, monkeypatch):
    snm = ['read_snm,"ss_cold t_write=0.965n, sigma of 10 samples",7.5,mV,schematic']
    found, _ = results_for(tmp_path, monkeypatch, snm, [])
    result = found[("read_snm", "ss_cold")]
    assert (result.statistic, result.samples, result.conditions) == ("sigma", 10, "t_write=0.965n")


def test_each_pulse_width_gets_a_result_of_its_own(tmp_path, monkeypatch):
    snm = [f"read_snm,ff_1v98_cold t_write={width} sample {sample},{value},mV,schematic"
           for width, value in (("0.830n", 150), ("0.965n", 135)) for sample in (1, 2)]
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "STEPS", (crossings.Step("short", ("snm",), ("ff_1v98_cold",), 10),))
    plant(tmp_path, "build/cross-short", snm)
    results = crossings.collect(CONFIG, {"steps": {"short": {"state": "ran"}}}, [])
    spec = CONFIG["spec"]["read_snm"]
    found = {result.conditions: (result.worst(spec), result.samples) for result in results}
    assert found == {"t_write=0.830n": (150.0, 2), "t_write=0.965n": (135.0, 2)}


def test_extracted_figures_need_a_drawn_block():
    assert crossings.netlist_name("schematic", []) == "schematic"
    assert crossings.netlist_name("configured", ["col_slice"]) == "extracted slice"
    with pytest.raises(MeasureError, match="no block has a layout key"):
        crossings.netlist_name("configured", [])


@pytest.mark.parametrize("where, parsed", [
    ("ss_cold", ("ss_cold", "", None, None)),
    ("ss_1v98_hot vdd=1.1", ("ss_1v98_hot", "vdd=1.1", None, None)),
    ("ff_1v98_cold t_write=0.829n sample 7", ("ff_1v98_cold", "t_write=0.829n", 7, None)),
    ("fs_1v62_cold, sigma of 10 samples", ("fs_1v62_cold", "", None, ("sigma", 10))),
])
def test_places_of_values(where, parsed):
    assert crossings.parse_where(where) == parsed


def test_layout_key_is_found(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "plain.toml").write_text('[library]\ncells = ["sram6t"]\n')
    (tmp_path / "drawn.toml").write_text('[[cell]]\nname = "col_slice"\nlayout = "build/gds/col_slice.gds"\n')
    assert crossings.layout_cells("plain.toml") == []
    assert crossings.layout_cells("drawn.toml") == ["col_slice"]


def test_slice_steps_are_blocked_without_a_layout_key(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "layout_cells", lambda path=None: [])
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    record = crossings.run_step(crossings.step_named("slice-plain"))
    assert record["state"] == "blocked"
    assert "no layout key" in record["reason"]
    assert "blocked" in capsys.readouterr().err


def test_table_without_a_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    assert crossings.main(["table", "--out", str(tmp_path / "table.md")]) == 1
    assert "run make crossings first" in capsys.readouterr().err
