"""Tests of the read path's error model on waveforms and files with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from bidrow import model
from bidrow.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.8


def trapezoid_pulse(t, start, rise, top, fall, height):
    """Current that ramps up, holds and ramps down, on the sample times t."""
    corners = [start, start + rise, start + rise + top, start + rise + top + fall]
    return np.interp(t, corners, [0.0, height, height, 0.0], left=0.0, right=0.0)


def wordline(t, rise_at, fall_at, edge=0.1e-9):
    """A wordline pulse from 0 to VDD with straight edges."""
    up = np.clip((t - rise_at) / edge, 0, 1)
    down = np.clip((t - fall_at) / edge, 0, 1)
    return VDD * (up - down)


# ---------------------------------------------------------------- charge, t_eff and window


def test_charge_of_a_trapezoid_pulse():
    print("charge: 60 uA pulse, 0.1 ns edges, 0.3 ns top")
    t = np.linspace(0, 2e-9, 2001)
    current = trapezoid_pulse(t, 0.5e-9, 0.1e-9, 0.3e-9, 0.1e-9, 60e-6)

    # full pulse: 60 uA * (0.3 + 0.1) ns
    assert model.charge(t, current, 0, 2e-9) == pytest.approx(24e-15, rel=1e-9)

    # rising edge and half the top only: 60 uA * (0.05 + 0.15) ns
    assert model.charge(t, current, 0.4e-9, 0.75e-9) == pytest.approx(12e-15, rel=1e-9)


def test_charge_sign_follows_the_current():
    t = np.linspace(0, 1e-9, 101)
    assert model.charge(t, -np.full_like(t, 1e-6), 0, 1e-9) == pytest.approx(-1e-15)


def test_effective_time_of_a_ramped_wordline():
    print("t_eff: current ramps over 0.1 ns from 1 ns and holds 50 uA")
    t = np.linspace(0, 2e-9, 4001)
    current = trapezoid_pulse(t, 1e-9, 0.1e-9, 5e-9, 0.1e-9, 50e-6)

    # Integrated to 1.4 ns, the ramp counts half its length: t_eff = 0.4 - 0.05 ns.
    t_eff, i_read = model.effective_time(t, current, 0.9e-9, 1.4e-9)
    assert i_read == pytest.approx(50e-6)
    assert t_eff == pytest.approx(0.35e-9, rel=1e-6)


def test_effective_time_takes_the_peak_current_in_either_order():
    t = np.linspace(0, 1e-9, 1001)
    early = trapezoid_pulse(t, 0.1e-9, 0.05e-9, 0.1e-9, 0.05e-9, 80e-6)
    late = trapezoid_pulse(t, 0.6e-9, 0.05e-9, 0.1e-9, 0.05e-9, 40e-6)
    for current in (early + late, early[::-1] + late[::-1]):
        t_eff, i_read = model.effective_time(t, current, 0, 1e-9)
        assert i_read == pytest.approx(80e-6)
        assert t_eff == pytest.approx((80 + 40) * 0.15e-9 / 80, rel=1e-6)


def test_effective_time_without_current_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no read current"):
        model.effective_time(t, np.zeros_like(t), 0, 1e-9)


def test_edge_start_finds_the_rising_edge():
    print("edge start: wordline rises at 1 ns and falls at 2 ns")
    t = np.linspace(0, 3e-9, 3001)
    wl = wordline(t, 1e-9, 2e-9)
    t_half = 1.05e-9

    # 5 % of the swing is 5 ps into the 0.1 ns edge
    assert model.edge_start(t, wl, t_half, VDD) == pytest.approx(1.005e-9, abs=1e-15)

    # a wordline that falls first and rises later: the start is that of the later rise
    wl = VDD - wordline(t, 0.5e-9, 1.5e-9)
    t_half = 1.55e-9
    assert model.edge_start(t, wl, t_half, VDD) == pytest.approx(1.505e-9, abs=1e-15)


def test_edge_start_needs_a_low_wordline():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="never under"):
        model.edge_start(t, np.full_like(t, VDD), 0.5e-9, VDD)


def test_develop_window_from_the_clock_edge():
    print("window: CLK at 3 ns, WL at 3.9 ns, SAE at 4.2 ns (50 % points)")
    t = np.linspace(0, 6e-9, 6001)
    clk = wordline(t, 2.95e-9, 9e-9)
    wl = wordline(t, 3.85e-9, 5e-9)
    sae = wordline(t, 4.15e-9, 5.5e-9)
    times = model.develop_window(t, clk, wl, sae, VDD, 2e-9)
    assert times["clk"] == pytest.approx(3.0e-9, abs=1e-15)
    assert times["wl"] == pytest.approx(3.9e-9, abs=1e-15)
    assert times["sae"] == pytest.approx(4.2e-9, abs=1e-15)
    assert times["window"] == pytest.approx(0.3e-9, abs=1e-15)

    # SAE ahead of the wordline, or no SAE at all, fails
    with pytest.raises(MeasureError, match="before the wordline"):
        model.develop_window(t, clk, sae, wl, VDD, 2e-9)
    with pytest.raises(MeasureError, match="no rise crossing"):
        model.develop_window(t, clk, wl, np.zeros_like(t), VDD, 2e-9)


def test_clip_rejects_a_window_outside_the_data():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside the data"):
        model.charge(t, np.ones_like(t), 0, 2e-9)
    with pytest.raises(MeasureError, match="not after its start"):
        model.charge(t, np.ones_like(t), 0.5e-9, 0.5e-9)


# ---------------------------------------------------------------- bitline nodes


def two_node_step(current, c1, c2, r, t):
    """Two nodes driven by a constant current from zero, in closed form."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    settle = 1 - math.exp(-t / tau)
    v1 = current * t / total + current * r * c2 ** 2 / total ** 2 * settle
    v2 = current * t / total - current * r * c1 * c2 / total ** 2 * settle
    return v1, v2, tau


def latch_of_step(current, c1, c2, r, tau_latch, t):
    """The latch nodes trailing V2 of two_node_step, in closed form."""
    total = c1 + c2
    _, _, tau = two_node_step(current, c1, c2, r, t)
    a = current / total
    b = -current * r * c1 * c2 / total ** 2
    ramp = a * (t - tau_latch * (1 - math.exp(-t / tau_latch)))
    k = -b * tau / (tau - tau_latch)
    rest = b + k * math.exp(-t / tau) + (-b - k) * math.exp(-t / tau_latch)
    return ramp + rest


def test_bitline_nodes_match_the_closed_form():
    print("two nodes: 60 uA into 17 fF, 7 kohm, 25 fF, latch lag 58 ps, for 0.3 ns")
    current, c1, c2, r, tau_latch, span = 60e-6, 17e-15, 25e-15, 7e3, 58e-12, 0.3e-9
    t = np.linspace(0, span, 7)
    v1, v2, latch = model.bitline_nodes(t, np.full_like(t, current), c1, c2, (1 / r, 0.0, 0.0),
                                        tau_latch)
    e1, e2, _ = two_node_step(current, c1, c2, r, span)
    assert v1 == pytest.approx(e1, rel=1e-4)
    assert v2 == pytest.approx(e2, rel=1e-4)
    assert latch == pytest.approx(latch_of_step(current, c1, c2, r, tau_latch, span), rel=1e-4)
    assert v1 > v2 > latch > 0


def test_bitline_nodes_follow_the_sign_and_scale_of_the_current():
    t = np.linspace(0, 0.3e-9, 31)
    args = (17e-15, 25e-15, (1 / 7e3, 0.0, 0.0), 58e-12)
    forward = model.bitline_nodes(t, np.full_like(t, 30e-6), *args)
    reverse = model.bitline_nodes(t, np.full_like(t, -60e-6), *args)
    for a, b in zip(forward, reverse):
        assert b == pytest.approx(-2 * a, rel=1e-9)


def test_bitline_nodes_with_a_large_conductance_act_as_one_capacitance():
    t = np.linspace(0, 0.4e-9, 41)
    v1, v2, latch = model.bitline_nodes(t, np.full_like(t, 50e-6), 15e-15, 5e-15,
                                        (1e-2, 0.0, 0.0), 1e-14)
    # the nodes part by 50 uA / 10 mS shared as C2 / (C1 + C2), about 1 mV
    expected = 50e-6 * 0.4e-9 / 20e-15
    for value in (v1, v2, latch):
        assert value == pytest.approx(expected, rel=1e-3)
    assert v1 - v2 == pytest.approx(50e-6 / 1e-2 * 5 / 20, rel=1e-3)


def test_falling_conductance_keeps_the_charge_on_the_bitline():
    print("two nodes: the conductance falls by half over 0.5 V of swing")
    t = np.linspace(0, 0.4e-9, 41)
    current = trapezoid_pulse(t, 0.0, 0.05e-9, 1e-9, 0.0, 60e-6)
    fixed = model.bitline_nodes(t, current, 17e-15, 25e-15, (2e-4, 0.0, 0.0), 58e-12)
    falling = model.bitline_nodes(t, current, 17e-15, 25e-15, (2e-4, -2e-4, 0.0), 58e-12)
    assert falling[0] > fixed[0]
    assert falling[1] < fixed[1]

    # the two nodes hold exactly the charge that came in
    charge = model.charge(t, current, 0, 0.4e-9)
    assert 17e-15 * falling[0] + 25e-15 * falling[1] == pytest.approx(charge, rel=1e-9)


def test_bitline_nodes_fail_past_the_conductance_law():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="past the fitted conductance law"):
        model.bitline_nodes(t, np.full_like(t, 60e-6), 17e-15, 25e-15, (2e-4, -4e-4, 0.0), 58e-12)
    with pytest.raises(MeasureError, match="C2"):
        model.bitline_nodes(t, np.ones_like(t), 1e-15, 0.0, (1e-3, 0.0, 0.0), 1e-12)
    with pytest.raises(MeasureError, match="not a set of numbers"):
        model.bitline_nodes(t, np.ones_like(t), 1e-15, 1e-15, (1e-3, float("nan"), 0.0), 1e-12)


# ---------------------------------------------------------------- a wordline that closes before SAE


def linear_cell_table(per_volt=40e-6):
    """A cell whose current is proportional to its wordline voltage at every bitline level."""
    wordline_axis = np.linspace(0, VDD, 61)
    bitline_axis = np.linspace(0.3, VDD, 11)
    current = np.array([per_volt * wordline_axis for _ in bitline_axis])
    return wordline_axis, bitline_axis, current


def test_falling_edge_of_a_wordline_pulse():
    print("falling edge: wordline up at 1 ns, down at 2 ns, 0.1 ns edges")
    t = np.linspace(0, 3e-9, 3001)
    wl = wordline(t, 1e-9, 2e-9)
    close = model.falling_edge(t, wl, 1.05e-9, VDD)
    assert close["start"] == pytest.approx(2.005e-9, abs=1e-15)
    assert close["half"] == pytest.approx(2.05e-9, abs=1e-15)
    assert close["end"] == pytest.approx(2.095e-9, abs=1e-15)
    assert close["open"] == pytest.approx(0.95 * VDD)
    assert close["low"] == pytest.approx(0.0)

    # a wordline open to the end of the data has no falling edge
    assert model.falling_edge(t, wordline(t, 1e-9, 5e-9), 1.05e-9, VDD) is None

    # a sag of the rail under the peak before the fall is not the fall
    sag = wl - 0.04 * VDD * np.clip((t - 1.5e-9) / 0.2e-9, 0, 1) * (t < 2e-9)
    assert model.falling_edge(t, sag, 1.05e-9, VDD)["start"] > 2e-9


def test_falling_edge_must_end_inside_the_data():
    t = np.linspace(0, 2.09e-9, 2091)
    with pytest.raises(MeasureError, match="does not reach 5 %"):
        model.falling_edge(t, wordline(t, 1e-9, 2e-9), 1.05e-9, VDD)


def test_cell_current_table_interpolates_both_voltages():
    print("cell table: 40 uA/V of wordline times the bitline over 1.8 V, read between samples")
    wordline_axis = np.linspace(0, VDD, 7)
    bitline_axis = np.array([0.6, 1.2, VDD])
    current = np.outer(bitline_axis / VDD, 40e-6 * wordline_axis)
    table = (wordline_axis, bitline_axis, current)

    # bilinear in both, so exact between samples
    assert model.cell_current(table, 1.0, 1.5) == pytest.approx(40e-6 * 1.0 * 1.5 / VDD)
    found = model.cell_current(table, np.array([0.45, 1.35]), np.array([0.9, 1.65]))
    assert found == pytest.approx([40e-6 * 0.45 * 0.9 / VDD, 40e-6 * 1.35 * 1.65 / VDD])

    # voltages outside the table are held at its edge
    assert model.cell_current(table, 2.5, 0.1) == pytest.approx(40e-6 * VDD * 0.6 / VDD)

    weight = model.closing_weight(table, np.array([1.8, 0.9, 0.0, 2.0]), np.full(4, 1.2), 1.2)
    assert weight == pytest.approx([1.0, 0.75, 0.0, 1.0])
    weight = model.closing_weight(table, np.array([0.9, 0.9]), np.array([1.2, 0.6]),
                                  np.array([1.8, 1.2]))
    assert weight == pytest.approx([0.5, 0.75])
    with pytest.raises(MeasureError, match="draws no current"):
        model.closing_weight(table, np.array([0.9]), np.array([1.2]), 0.0)


def test_two_nodes_share_the_charge_of_a_closed_wordline():
    print("closed form: 50 uA for 0.25 ns into 17 fF, 25 fF behind 250 uS, then 2 ns of wait")
    current, t_on, c1, c2 = 50e-6, 0.25e-9, 17e-15, 25e-15
    t = np.array([0.0, t_on, t_on + 1e-16, 2.25e-9])
    drive = np.array([current, current, 0.0, 0.0])
    v1, v2, latch = model.bitline_nodes(t, drive, c1, c2, (2.5e-4, 0.0, 0.0), 20e-12)
    shared = current * t_on / (c1 + c2)
    assert shared == pytest.approx(0.2976e-3 * 1e3, rel=1e-3)
    for value in (v1, v2, latch):
        assert value == pytest.approx(shared, rel=2e-3)

    # while the wordline is open the bitline leads, as in the open-wordline closed form
    grid, w1, w2, _ = model.bitline_waveforms(t, drive, c1, c2, (2.5e-4, 0.0, 0.0), 20e-12)
    e1, e2, _ = two_node_step(current, c1, c2, 4e3, t_on)
    assert np.interp(t_on, grid, w1) == pytest.approx(e1, rel=2e-3)
    assert np.interp(t_on, grid, w2) == pytest.approx(e2, rel=2e-3)
    assert np.interp(t_on, grid, w1) > shared > np.interp(t_on, grid, w2)


def closing_read(close_at, window, current=50e-6, q0=0.0, fall=10e-12):
    """Column run, fitted parameters and timing run for a read whose timing bench wordline falls
    at close_at after its own rise (both 0.1 ns edges, 1 ps samples), with no leakage."""
    t = np.linspace(0, 3e-9, 3001)
    wl = wordline(t, 1e-9, 2.5e-9)
    start = 1.005e-9
    on = {"t": t, "wl": wl, "t_half": 1.05e-9, "t_fall": 2.55e-9, "start": start,
          "icell": current * (t >= start - 1e-16), "ileak": np.zeros_like(t),
          "v_read": np.full_like(t, VDD)}
    params = {"c1": 17e-15, "c2": 25e-15, "law": (2.5e-4, 0.0, 0.0), "tau": 20e-12, "q0": q0}
    timing_t = np.linspace(0, 6e-9, 6001)
    timing_wl = VDD * (np.clip((timing_t - 3e-9) / 0.1e-9, 0, 1)
                       - np.clip((timing_t - 3e-9 - close_at) / fall, 0, 1))
    timing = {"wl": 3.05e-9, "sae": 3.05e-9 + window, "window": window, "t": timing_t,
              "wordline": timing_wl}
    timing["close"] = model.falling_edge(timing_t, timing_wl, timing["wl"], VDD)
    cells = model.preset_cells((ROOT / "benches" / "access.preset").read_text())
    return on, params, timing, cells


def test_a_wordline_that_closes_before_sae_leaves_the_nodes_sharing_its_charge():
    print("prediction: the timing bench's wordline falls 0.3 ns after its rise over 10 ps, "
          "SAE 1 ns after the rise")
    current, c_total = 50e-6, 42e-15
    on, params, timing, cells = closing_read(close_at=0.3e-9, window=1e-9, current=current)
    found = model.predict(on, params, timing, cells, model.first_read(), linear_cell_table())
    assert found["closed"]

    # Full current from the column bench's edge start to the start of the fall (95 % of the
    # supply), then the current at the falling wordline against the open one's, from 95 % to
    # 5 %, and nothing after.
    fall_start = on["t_half"] + 0.25e-9 + 0.05 * 10e-12
    on_time = fall_start - on["start"] + 0.9 * 10e-12 * (0.95 + 0.05) / 2
    shared = current * on_time / c_total
    for key in ("bl_diff", "data_diff", "latch_diff"):
        assert found[key] == pytest.approx(shared, rel=1e-3)
    assert found["i_read"] == pytest.approx(current)
    assert found["t_eff"] == pytest.approx(on_time, rel=1e-6)


def test_a_wordline_that_closes_after_sae_changes_nothing():
    print("prediction: the same read with the wordline closing after SAE, and not at all")
    read, table = model.first_read(), linear_cell_table()
    on, params, timing, cells = closing_read(close_at=0.5e-9, window=0.4e-9)
    found = model.predict(on, params, timing, cells, read, table)
    assert not found["closed"]

    times, values = model.clip(on["t"], on["icell"], on["start"], on["t_half"] + 0.4e-9)
    expected = model.bitline_nodes(times, values, params["c1"], params["c2"], params["law"],
                                   params["tau"])
    assert (found["bl_diff"], found["data_diff"], found["latch_diff"]) == expected
    assert found["bl_diff"] > found["data_diff"] > found["latch_diff"] > 0


def test_the_closing_edge_couples_q0_back():
    print("closing drive: 0.3 fC a supply of wordline, coupled off by the rise, back on the fall")
    on, params, timing, cells = closing_read(close_at=0.3e-9, window=1e-9, q0=0.3e-15,
                                             fall=50e-12)
    close = timing["close"]
    shift = on["t_half"] - timing["wl"]
    moved = dict(close, start=close["start"] + shift, end=close["end"] + shift)
    t = on["t"]
    grid, drive, cell = model.closing_drive(
        t, on["icell"], on["icell"], on["v_read"], on["wl"],
        (timing["t"] + shift, timing["wordline"]), moved, linear_cell_table(), 0.3e-15 / VDD)
    assert model.trapezoid(grid, drive - cell) == pytest.approx(0.95 * 0.3e-15, rel=1e-2)
    assert np.all(cell[grid >= moved["end"]] == 0)
    assert np.all(cell[(grid >= on["start"]) & (grid < moved["start"])] == 50e-6)

    # Both edges count from 5 % of the supply into the edge, so the pulse couples nothing.
    found = model.predict(on, params, timing, cells, model.first_read(), linear_cell_table())
    q0_free = model.predict(*closing_read(close_at=0.3e-9, window=1e-9, fall=50e-12)[:3], cells,
                            model.first_read(), linear_cell_table())
    assert found["bl_diff"] == pytest.approx(q0_free["bl_diff"], rel=2e-4)

    late = t > 1.31e-9
    with pytest.raises(MeasureError, match="before the cell reads"):
        model.closing_drive(t[late], on["icell"][late], on["icell"][late], on["v_read"][late],
                            on["wl"][late], (timing["t"] + shift, timing["wordline"]), moved,
                            linear_cell_table(), 0.0)


def test_cell_wordline_table_from_its_files(tmp_path):
    print("cell table: eleven bitline levels of a 61-point wordline sweep")
    sweep = np.linspace(0, VDD, 61)
    for index, level in enumerate(model.CELL_BITLINE_LEVELS):
        rows = "\n".join(f" {v:.6e} {40e-6 * v * level:.6e}" for v in sweep)
        (tmp_path / f"cell_wordline_{index}.dat").write_text(f" v-sweep icell\n{rows}\n")
    wordline_axis, bitline_axis, current = model.wordline_table(tmp_path, VDD)
    assert wordline_axis == pytest.approx(sweep)
    assert bitline_axis == pytest.approx([VDD * k / 12 for k in range(2, 13)])
    assert current[-1, -1] == pytest.approx(40e-6 * VDD)

    last = tmp_path / f"cell_wordline_{len(model.CELL_BITLINE_LEVELS) - 1}.dat"
    last.write_text(" v-sweep icell\n 0 0\n 0.9 0\n")
    with pytest.raises(MeasureError, match="differs from the first"):
        model.wordline_table(tmp_path, VDD)
    last.write_text("".join(f" {v:.6e} 0\n" for v in sweep).join([" v-sweep icell\n", ""]))
    with pytest.raises(MeasureError, match="no current with its wordline open"):
        model.wordline_table(tmp_path, VDD)
    last.write_text(" v-sweep icell\n 0 0\n 0.9 nan\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.wordline_table(tmp_path, VDD)
    last.unlink()
    with pytest.raises(MeasureError, match="file not found"):
        model.wordline_table(tmp_path, VDD)


def test_cell_wordline_deck_sweeps_the_read_side():
    env = dict(deck_env(), vdd=VDD)
    deck = model.cell_wordline_deck(env, model.first_read()).splitlines()
    assert sum(line.startswith("dc vwl 0 1.8 ") for line in deck) == 11
    assert "alter vblb dc = 0.3" in deck and "alter vblb dc = 1.8" in deck
    assert ".save @m.xcell.xpgr.msky130_fd_pr__nfet_01v8[id]" in deck
    read = dict(model.first_read(), value=0, side="l")
    deck = model.cell_wordline_deck(env, read).splitlines()
    assert "alter vbl dc = 0.3" in deck and ".save @m.xcell.xpgl.msky130_fd_pr__nfet_01v8[id]" in deck


# ---------------------------------------------------------------- fits


def test_fits_recover_known_parameters():
    print("fits: C1 17 fF, Q0 0.3 fC, C_DL 16 fF, C_X 9 fF, R 4.6 kohm")
    d1 = np.linspace(0.05, 0.6, 40)
    assert model.fit_bitline(17e-15 * d1 + 0.3e-15, d1) == pytest.approx((17e-15, 0.3e-15))

    d_data = 0.6 * d1
    d_latch = 0.3 * d1 ** 1.5
    rest = 16e-15 * d_data + 9e-15 * d_latch
    assert model.fit_latch_side(rest, d_data, d_latch) == pytest.approx((16e-15, 9e-15))
    assert model.fit_resistance(4.6e3 * rest, rest) == pytest.approx(4.6e3)


def test_conductance_law_known_answer():
    print("conductance: 250 uS - 400 uS/V + 300 uS/V^2 is 150 uS at 0.5 V")
    law = (2.5e-4, -4e-4, 3e-4)
    assert model.conductance(law, 0.0) == pytest.approx(2.5e-4)
    assert model.conductance(law, 0.5) == pytest.approx(1.25e-4)
    assert model.conductance(law, 1.0) == pytest.approx(1.5e-4)


def test_conductance_law_of_a_known_network():
    print("fits: G = 250 uS - 400 uS/V + 300 uS/V^2, from the model's own waveforms")
    law = (2.5e-4, -4e-4, 3e-4)
    t = np.linspace(0, 0.6e-9, 601)
    current = trapezoid_pulse(t, 0.1e-9, 0.1e-9, 1e-9, 0.0, 60e-6)
    grid, v1, v2, _ = model.bitline_waveforms(t, current, 17e-15, 25e-15, law, 58e-12)
    mask = grid > 0.2e-9
    found = model.fit_conductance_law(grid, v1, v2, 25e-15, 0.0, mask)
    assert found == pytest.approx(law, rel=2e-2)

    # a straight law is found as one, with no curvature
    grid, v1, v2, _ = model.bitline_waveforms(t, current, 17e-15, 25e-15, (2e-4, -1.5e-4, 0.0),
                                              58e-12)
    mask = grid > 0.2e-9
    g_zero, g_slope, g_curve = model.fit_conductance_law(grid, v1, v2, 25e-15, 0.0, mask)
    assert g_zero == pytest.approx(2e-4, rel=1e-3)
    assert g_slope == pytest.approx(-1.5e-4, rel=1e-2)
    assert abs(g_curve) < 2e-6

    with pytest.raises(MeasureError, match="within the fitted swing"):
        model.fit_conductance_law(grid, v1, -v2, 25e-15, 0.0, mask)
    with pytest.raises(MeasureError, match="too few points"):
        model.fit_conductance_law(grid, v1, v2, 25e-15, 0.0, grid > 0.5999e-9)


def test_fits_reject_unphysical_values():
    d1 = np.linspace(0.05, 0.6, 10)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_bitline(-17e-15 * d1, d1)
    with pytest.raises(MeasureError, match="too few"):
        model.fit_bitline(d1[:2], d1[:2])
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_resistance(-d1, d1)


def synthetic_column(c1, q0, c_data, c_latch, tau, law):
    """Column runs whose waveforms obey every fitted relation exactly: the latch nodes
    a parabola, the data line ahead of them by tau, the bitline from the conductance law."""
    t = np.linspace(0, 1.2e-9, 12001)
    start, t_half = 0.5e-9, 0.55e-9
    x = np.clip(t - start, 0, None)
    d_latch = 0.5e18 * x ** 2
    d_data = d_latch + tau * 1e18 * x
    c2 = c_data + c_latch
    v2 = (c_data * d_data + c_latch * d_latch) / c2
    flow = c2 * np.gradient(v2, t)
    # G(V1) (V1 - V2) = C2 dV2/dt, solved for V1 by bisection above V2
    low, high = v2.copy(), v2 + 1.0
    for _ in range(60):
        mid = 0.5 * (low + high)
        short = model.conductance(law, mid) * (mid - v2) < flow
        low, high = np.where(short, mid, low), np.where(short, high, mid)
    d1 = 0.5 * (low + high)
    common = {"t": t, "start": start, "t_half": t_half, "t_fall": 1.1e-9}
    off = dict(common, d1=d1, q=c1 * d1 + q0)
    on = dict(common, d1=d1, d_data=d_data, d_latch=d_latch,
              q=q0 + c1 * d1 + c_data * d_data + c_latch * d_latch)
    return on, off


def test_extract_recovers_a_synthetic_column():
    print("extract: C1 17 fF, Q0 0.3 fC, C_DL 18 fF, C_X 6 fF, tau 60 ps, "
          "G 250 - 400 V1 + 300 V1^2 uS")
    law = (2.5e-4, -4e-4, 3e-4)
    on, off = synthetic_column(17e-15, 0.3e-15, 18e-15, 6e-15, 60e-12, law)
    found = model.extract(on, off, 0.45e-9)
    assert found["c1"] == pytest.approx(17e-15, rel=1e-6)
    assert found["q0"] == pytest.approx(0.3e-15, rel=1e-6)
    assert found["c_data"] == pytest.approx(18e-15, rel=1e-6)
    assert found["c_latch"] == pytest.approx(6e-15, rel=1e-6)
    assert found["c2"] == pytest.approx(24e-15, rel=1e-6)
    assert found["tau"] == pytest.approx(60e-12, rel=1e-3)
    assert found["law"] == pytest.approx(law, rel=3e-2)


def test_fit_span_must_end_inside_the_open_wordline():
    t = np.linspace(0, 2e-9, 2001)
    run = {"t": t, "t_half": 1e-9, "t_fall": 1.5e-9}
    mask = model.fit_mask(run, 0.45e-9)
    assert t[mask][0] == pytest.approx(1e-9)
    assert t[mask][-1] == pytest.approx(1.45e-9)
    with pytest.raises(MeasureError, match="closes inside the fit span"):
        model.fit_mask(run, 0.5e-9)


# ---------------------------------------------------------------- error probability and offset


def test_error_probability_known_answer():
    print("error probability: 10 mV against 3, 4 and 0 mV spreads is z = 2")
    p, log10_p = model.error_probability(10e-3, 0.0, 3e-3, 4e-3, 0.0)
    assert p == pytest.approx(0.022750131948179, rel=1e-9)
    assert log10_p == pytest.approx(math.log10(0.022750131948179), rel=1e-9)

    # a differential of the wrong sign reads wrong more often than not
    p, _ = model.error_probability(-10e-3, 0.0, 3e-3, 4e-3, 0.0)
    assert p == pytest.approx(1 - 0.022750131948179, rel=1e-9)


def test_mean_offset_counts_against_the_read_in_either_direction():
    print("error probability: 10 mV less a 2 mV mean offset over 5 mV is z = 1.6")
    expected = 0.054799291699558
    for mean in (2e-3, -2e-3):
        p, _ = model.error_probability(10e-3, mean, 3e-3, 4e-3, 0.0)
        assert p == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasureError, match="all zero"):
        model.error_probability(10e-3, 2e-3, 0.0, 0.0, 0.0)


def test_error_probability_far_in_the_tail():
    p, log10_p = model.error_probability(0.2, 1e-3, 7e-3, 3e-3, 1e-3)
    assert p > 0
    assert log10_p == pytest.approx(math.log10(p), rel=1e-6)
    _, deeper = model.error_probability(2.0, 1e-3, 7e-3, 3e-3, 1e-3)
    assert math.isfinite(deeper) and deeper < -1000


def test_error_pct_both_orders():
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError, match="no bitline differential"):
        model.error_pct(1.0, 0.0)


def test_offset_statistics_known_answer():
    print("offset: samples 1, 3, 5, 7 mV have mean 4 mV and sigma 2.582 mV")
    mean, sigma = model.offset_statistics([1e-3, 3e-3, 5e-3, 7e-3])
    assert mean == pytest.approx(4e-3)
    assert sigma == pytest.approx(math.sqrt(20 / 3) * 1e-3)
    mean, _ = model.offset_statistics([-1e-3, -3e-3, -5e-3, -7e-3])
    assert mean == pytest.approx(-4e-3)
    with pytest.raises(MeasureError, match="at least 2"):
        model.offset_statistics([1e-3])
    with pytest.raises(MeasureError, match="not a number"):
        model.offset_statistics([1e-3, float("nan")])


def test_bisected_offset_from_a_log():
    lines = ["step 9", "result offset 2.34375e-03", "Total analysis time"]
    assert model.bisected_offset(lines, "log") == pytest.approx(2.34375e-3)
    with pytest.raises(MeasureError, match="end of the searched"):
        model.bisected_offset(["result offset 0.0799"], "log")
    with pytest.raises(MeasureError, match="end of the searched"):
        model.bisected_offset(["result offset -0.0799"], "log")
    with pytest.raises(MeasureError, match="no result for offset"):
        model.bisected_offset(["step 9"], "log")


def test_mismatch_header_switches_the_kit_mismatch_on():
    text = (CASES / "model_header.spice").read_text()
    header = model.mismatch_header(text, 7)
    assert ".param MC_MM_SWITCH=1" in header.splitlines()
    assert ".option seed=7" in header.splitlines()
    assert "MC_MM_SWITCH=0" not in header and "seed=1" not in header
    assert ".param MC_PR_SWITCH=0" in header.splitlines()
    with pytest.raises(MeasureError, match="0 MC_MM_SWITCH=0 lines"):
        model.mismatch_header(text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 7)
    with pytest.raises(MeasureError, match="2 seed lines"):
        model.mismatch_header(text + ".option seed=3\n", 7)


# ---------------------------------------------------------------- cell mismatch law


def law_from_cases():
    return model.mismatch_law(
        (CASES / "model_kit_global.spice").read_text(), (CASES / "model_kit_fet.spice").read_text()
    )


def test_mismatch_law_of_the_cell_pass_gate():
    print("mismatch law: the 0.42/0.5 pass gate")
    law = law_from_cases()
    expected = (3.356e-3 / math.sqrt(0.21) * (0.064 / 0.5 + 0.992) * (0.245 / 0.42 + 0.965)
                * (0.056 / 0.21 + 0.999))
    assert model.threshold_sigma(law, 0.42, 0.5) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(16.07e-3, abs=0.01e-3)
    with pytest.raises(MeasureError, match="not positive"):
        model.threshold_sigma(law, 0.0, 0.5)


def test_mismatch_law_missing_or_garbled():
    global_text = (CASES / "model_kit_global.spice").read_text()
    fet_text = (CASES / "model_kit_fet.spice").read_text()
    with pytest.raises(MeasureError, match="no matching constant"):
        model.mismatch_law(global_text.replace("nfet_01v8 =", "nfet_01v8_x ="), fet_text)
    with pytest.raises(MeasureError, match="no subcircuit"):
        model.mismatch_law(global_text, "")
    with pytest.raises(MeasureError, match="delvto line"):
        model.mismatch_law(global_text, fet_text.replace("0.035*7/w", "0.035*7/l"))
    with pytest.raises(MeasureError, match="mismatch term"):
        model.mismatch_law(global_text, fet_text.replace("sqrt(l*w*mult)", "sqrt(w*mult)"))


def test_kit_files_from_the_header():
    header = (CASES / "model_header.spice").read_text()
    assert model.kit_model_files(header) == (
        "/kit/continuous/models_global.spice", "/kit/continuous/models_fet.spice"
    )
    with pytest.raises(MeasureError, match="models_fet.spice"):
        model.kit_model_files(header.replace("models_fet", "models_other"))


# ---------------------------------------------------------------- netlists and preset


def test_cell_sizes_from_the_netlist():
    text = (CASES / "model_netlist.spice").read_text()
    assert model.cell_sizes(text) == {"pass": (0.42, 0.5), "pull_down": (0.84, 0.5)}
    with pytest.raises(MeasureError, match="differ in size"):
        model.cell_sizes(text.replace("XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84",
                                      "XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42"))
    with pytest.raises(MeasureError, match="no subcircuit sram6t"):
        model.cell_sizes("")
    with pytest.raises(MeasureError, match="no numeric w and l"):
        model.cell_sizes(text.replace("w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42\nXPGR",
                                      "w=wide l=0.5\nXPGR"))


def test_wire_loads_of_a_level():
    text = (CASES / "model_wires.spice").read_text()
    assert model.wire_loads(text, "bidrow") == [("sae", "5.5f"), ("dwl", "2f"), ("ckb", "12f")]
    with pytest.raises(MeasureError, match="is not 'C node VSS value'"):
        model.wire_loads(text.replace("Cwdwl DWL VSS 2f", "Cwdwl DWL VDD 2f"), "bidrow")
    with pytest.raises(MeasureError, match="has no wire loads"):
        model.wire_loads("\n".join(line for line in text.splitlines()
                                   if not line.startswith(("C", "+"))), "bidrow")
    with pytest.raises(MeasureError, match="no subcircuit bidrow"):
        model.wire_loads("", "bidrow")


def test_preset_of_the_access_bench():
    print("preset: access bench, row 15 against the rest")
    cells = model.preset_cells((ROOT / "benches" / "access.preset").read_text())
    assert [cells[row, 0] for row in range(16)] == [0] * 15 + [1]
    assert [cells[15, column] for column in range(16)] == [1, 0] * 8
    read = model.first_read()
    assert (read["word"], read["row"], read["column"], read["value"], read["side"]) == \
        (30, 15, 0, 1, "r")


def test_preset_missing_empty_or_garbled(tmp_path):
    text = (ROOT / "benches" / "access.preset").read_text()
    short = "\n".join(line for line in text.splitlines() if "xr7c3.q" not in line)
    with pytest.raises(MeasureError, match="row 7 column 3"):
        model.preset_cells(short)
    with pytest.raises(MeasureError, match="no value for 256 cells"):
        model.preset_cells("")
    with pytest.raises(MeasureError, match="not an .ic line"):
        model.preset_cells(text + "\nv(xdut.xarray.xr0c0.q)=0\n")
    with pytest.raises(MeasureError, match="file not found"):
        model.read_text(tmp_path / "absent.preset", "preset")


def deck_env(flat=True):
    return {"header": "/run/header.spice", "netlist": "/run/cells.spice", "flat": flat}


def test_timing_deck_wires_the_read_path_as_designed():
    print("timing deck: SAE from the replica bitline, eight slices and latches, one row")
    cells = model.preset_cells((ROOT / "benches" / "access.preset").read_text())
    deck = model.timing_deck(deck_env(), model.first_read(), cells).lower().splitlines()
    assert "xsed rbld sae vddp vdd 0 se_delay" in deck
    assert "xdwl wlen weqb pcb dwl rblb rbld vddp vdd 0 dummy_wl" in deck
    assert sum(line.endswith(" col_slice") for line in deck) == 8
    assert sum(line.endswith(" dout") for line in deck) == 8
    assert sum(line.endswith(" dff") for line in deck) == 14
    assert "xckg clk we ckb ckp dckb dckp vddp vdd 0 ckgate" in deck
    assert "xfd0 d0 dckb dckp dq0 dqb0 vddp vdd 0 dff" in deck
    assert sum(line.endswith(" wl15 vdd 0 sram6t") for line in deck) == 16
    assert "cwsae sae 0 1f" in deck
    assert "cwrow wl15 0 5.44f" in deck

    # word 30 is A4:A0 = 11110, and nothing of the access bench's read is included
    assert "xba0 low_in 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2" in deck
    assert "xba1 high_in 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2" in deck
    assert not any("access.stim" in line or "xdut" in line for line in deck)


def test_timing_deck_needs_the_row_and_bitline_wire(tmp_path, monkeypatch):
    cells = model.preset_cells((ROOT / "benches" / "access.preset").read_text())
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bidrow.spice").write_text((ROOT / "spice" / "bidrow.spice").read_text())
    array = (ROOT / "spice" / "array16x16.spice").read_text()
    (tmp_path / "spice" / "array16x16.spice").write_text(
        "\n".join(line for line in array.splitlines() if not line.startswith("CwWL15 ")))
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="no wire load on wl15"):
        model.timing_deck(deck_env(), model.first_read(), cells)


def test_column_deck_reads_an_even_column_only():
    cells = model.preset_cells((ROOT / "benches" / "access.preset").read_text())
    read = dict(model.first_read(), column=1)
    with pytest.raises(MeasureError, match="column 1 is odd"):
        model.column_deck(deck_env(), read, cells, mux_on=True)
    deck = model.column_deck(deck_env(), model.first_read(), cells, mux_on=False).splitlines()
    assert "Xbs0 low_in 0 0 vbench vbench s0 sky130_fd_sc_hd__buf_2" in deck
    assert sum(line.endswith(" col_slice") for line in deck) == 1


def test_results_and_noise_inputs(tmp_path):
    lines = ["Circuit: x", "result base 6.4873E-05", "result pg 6.40132E-05"]
    assert model.results(lines, ["base", "pg"], "log") == {"base": 6.4873e-5, "pg": 6.40132e-5}
    with pytest.raises(MeasureError, match="no result for pd"):
        model.results(lines, ["base", "pd"], "log")
    with pytest.raises(MeasureError, match="unreadable"):
        model.results(["result base abc"], ["base"], "log")

    print("noise: a flat 1 uV/rtHz from 0 to 1 MHz is 1 mV rms")
    good = tmp_path / "noise.dat"
    good.write_text(" frequency onoise_spectrum\n 0 1e-6\n 5e5 1e-6\n 1e6 1e-6\n")
    assert model.noise_rms(good) == pytest.approx(1e-3)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency onoise_spectrum\n 0 1e-6\n 5e5 nan\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.noise_rms(garbled)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(MeasureError, match="empty file"):
        model.noise_rms(empty)
    with pytest.raises(MeasureError, match="file not found"):
        model.noise_rms(tmp_path / "absent.dat")


# ---------------------------------------------------------------- command


def test_main_outside_signoff_fails_clearly(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["run"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR is not set" in err
    assert model.main([]) == 2


def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken\n.include missing_file.spice\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    with pytest.raises(MeasureError, match="broken.sp failed"):
        model.run_deck(tmp_path, "broken", deck)
