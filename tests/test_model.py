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


# ---------------------------------------------------------------- charge and t_eff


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
    v1, v2, latch = model.bitline_nodes(t, np.full_like(t, current), c1, c2, 1 / r, 0.0,
                                        tau_latch)
    e1, e2, _ = two_node_step(current, c1, c2, r, span)
    assert v1 == pytest.approx(e1, rel=1e-4)
    assert v2 == pytest.approx(e2, rel=1e-4)
    assert latch == pytest.approx(latch_of_step(current, c1, c2, r, tau_latch, span), rel=1e-4)

    # the latch nodes trail the bitline, and a lumped capacitance misses by far
    assert v1 > v2 > latch > 0
    assert model.lumped_bitline(current * span, c1, c2) < 0.75 * v1


def test_bitline_nodes_follow_the_sign_and_scale_of_the_current():
    t = np.linspace(0, 0.3e-9, 31)
    args = (17e-15, 25e-15, 1 / 7e3, 0.0, 58e-12)
    forward = model.bitline_nodes(t, np.full_like(t, 30e-6), *args)
    reverse = model.bitline_nodes(t, np.full_like(t, -60e-6), *args)
    for a, b in zip(forward, reverse):
        assert b == pytest.approx(-2 * a, rel=1e-9)


def test_bitline_nodes_with_a_large_conductance_act_as_one_capacitance():
    t = np.linspace(0, 0.4e-9, 41)
    v1, v2, latch = model.bitline_nodes(t, np.full_like(t, 50e-6), 15e-15, 5e-15, 1e-2, 0.0,
                                        1e-14)
    # the nodes part by 50 uA / 10 mS shared as C2 / (C1 + C2), about 1 mV
    expected = 50e-6 * 0.4e-9 / 20e-15
    for value in (v1, v2, latch):
        assert value == pytest.approx(expected, rel=1e-3)
    assert v1 - v2 == pytest.approx(50e-6 / 1e-2 * 5 / 20, rel=1e-3)


def test_falling_conductance_keeps_the_charge_on_the_bitline():
    print("two nodes: the conductance falls by half over 0.5 V of swing")
    t = np.linspace(0, 0.4e-9, 41)
    current = trapezoid_pulse(t, 0.0, 0.05e-9, 1e-9, 0.0, 60e-6)
    fixed = model.bitline_nodes(t, current, 17e-15, 25e-15, 2e-4, 0.0, 58e-12)
    falling = model.bitline_nodes(t, current, 17e-15, 25e-15, 2e-4, -2e-4, 58e-12)
    assert falling[0] > fixed[0]
    assert falling[1] < fixed[1]

    # the two nodes hold exactly the charge that came in
    charge = model.charge(t, current, 0, 0.4e-9)
    assert 17e-15 * falling[0] + 25e-15 * falling[1] == pytest.approx(charge, rel=1e-9)


def test_bitline_nodes_fail_past_the_conductance_law():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="past the fitted conductance law"):
        model.bitline_nodes(t, np.full_like(t, 60e-6), 17e-15, 25e-15, 2e-4, -4e-4, 58e-12)
    with pytest.raises(MeasureError, match="C2"):
        model.bitline_nodes(t, np.ones_like(t), 1e-15, 0.0, 1e-3, 0.0, 1e-12)


# ---------------------------------------------------------------- fits


def test_fits_recover_known_parameters():
    print("fits: C1 17 fF, Q0 0.3 fC, C_DL 16 fF, C_X 9 fF, R_mux 4.6 kohm")
    d1 = np.linspace(0.05, 0.6, 40)
    assert model.fit_bitline(17e-15 * d1 + 0.3e-15, d1) == pytest.approx((17e-15, 0.3e-15))

    d_data = 0.6 * d1
    d_latch = 0.3 * d1 ** 1.5
    rest = 16e-15 * d_data + 9e-15 * d_latch
    assert model.fit_latch_side(rest, d_data, d_latch) == pytest.approx((16e-15, 9e-15))
    assert model.fit_resistance(4.6e3 * rest, rest) == pytest.approx(4.6e3)


def test_conductance_law_of_a_known_network():
    print("fits: G = 200 uS - 150 uS/V of swing, from the model's own waveforms")
    t = np.linspace(0, 0.6e-9, 601)
    current = trapezoid_pulse(t, 0.1e-9, 0.1e-9, 1e-9, 0.0, 60e-6)
    grid, v1, v2, _ = model.bitline_waveforms(t, current, 17e-15, 25e-15, 2e-4, -1.5e-4, 58e-12)
    mask = grid > 0.2e-9
    g_zero, g_slope = model.fit_conductance_law(grid, v1, v2, 25e-15, 0.0, mask)
    assert g_zero == pytest.approx(2e-4, rel=1e-3)
    assert g_slope == pytest.approx(-1.5e-4, rel=1e-2)

    with pytest.raises(MeasureError, match="not positive over the fitted swing"):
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


# ---------------------------------------------------------------- error probability


def test_error_probability_known_answer():
    print("error probability: 10 mV against 3, 4 and 0 mV spreads is z = 2")
    p, log10_p = model.error_probability(10e-3, 3e-3, 4e-3, 0.0)
    assert p == pytest.approx(0.022750131948179, rel=1e-9)
    assert log10_p == pytest.approx(math.log10(0.022750131948179), rel=1e-9)

    # a differential of the wrong sign reads wrong more often than not
    p, _ = model.error_probability(-10e-3, 3e-3, 4e-3, 0.0)
    assert p == pytest.approx(1 - 0.022750131948179, rel=1e-9)


def test_error_probability_far_in_the_tail():
    p, log10_p = model.error_probability(0.2, 7e-3, 3e-3, 1e-3)
    assert p > 0
    assert log10_p == pytest.approx(math.log10(p), rel=1e-6)
    _, deeper = model.error_probability(2.0, 7e-3, 3e-3, 1e-3)
    assert math.isfinite(deeper) and deeper < -1000


def test_error_pct_both_orders():
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError, match="no bitline differential"):
        model.error_pct(1.0, 0.0)


# ---------------------------------------------------------------- mismatch law


def law_from_cases():
    return model.mismatch_law(
        (CASES / "model_kit_global.spice").read_text(), (CASES / "model_kit_fet.spice").read_text()
    )


def test_mismatch_law_of_the_sense_pair():
    print("mismatch law: one 1/0.5 unit, and the drawn 2 + 2 pair")
    law = law_from_cases()
    unit = 3.356e-3 / math.sqrt(0.5) * (0.064 / 0.5 + 0.992) * (0.245 + 0.965) * (0.112 + 0.999)
    assert model.threshold_sigma(law, 1.0, 0.5) == pytest.approx(unit, rel=1e-12)
    assert unit == pytest.approx(7.1459e-3, abs=1e-7)

    side_x, side_xb = model.sense_pair((CASES / "model_netlist.spice").read_text())
    assert side_x == [(1.0, 0.5), (1.0, 0.5)]
    assert side_xb == [(1.0, 0.5), (1.0, 0.5)]

    # two units a side average their thresholds, and two sides add
    assert model.pair_offset_sigma(law, side_x, side_xb) == pytest.approx(unit, rel=1e-12)


def test_pair_offset_with_unequal_sides_in_both_orders():
    law = law_from_cases()
    small, large = [(1.0, 0.5)], [(1.0, 0.5)] * 4
    expected = model.threshold_sigma(law, 1.0, 0.5) * math.sqrt(1 + 1 / 4)
    assert model.pair_offset_sigma(law, small, large) == pytest.approx(expected)
    assert model.pair_offset_sigma(law, large, small) == pytest.approx(expected)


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
    header = (
        '.include /kit/continuous/models_global.spice\n'
        '.include "/kit/continuous/models_fet.spice"\n'
    )
    assert model.kit_model_files(header) == (
        "/kit/continuous/models_global.spice", "/kit/continuous/models_fet.spice"
    )
    with pytest.raises(MeasureError, match="models_fet.spice"):
        model.kit_model_files(header.splitlines()[0])


# ---------------------------------------------------------------- netlist and preset


def test_sense_pair_missing_or_one_sided():
    text = (CASES / "model_netlist.spice").read_text()
    one_sided = "\n".join(line for line in text.splitlines()
                          if not line.startswith(("Xb1", "Xb2")))
    with pytest.raises(MeasureError, match="one side only"):
        model.sense_pair(one_sided)
    with pytest.raises(MeasureError, match="no cross-coupled sense pair"):
        model.sense_pair(text.replace("sky130_fd_pr__nfet_01v8", "nfet_other"))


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


def test_column_data_of_the_access_preset():
    print("preset: access bench, column 0")
    data = model.column_data((ROOT / "benches" / "access.preset").read_text(), 0)
    assert data == {row: int(row == 15) for row in range(16)}
    read = model.first_read()
    assert (read["row"], read["column"], read["value"], read["side"]) == (15, 0, 1, "r")


def test_column_data_missing_empty_or_garbled(tmp_path):
    text = (ROOT / "benches" / "access.preset").read_text()
    short = "\n".join(line for line in text.splitlines() if "xr7c0.q" not in line)
    with pytest.raises(MeasureError, match=r"rows \[7\]"):
        model.column_data(short, 0)
    with pytest.raises(MeasureError, match="no value"):
        model.column_data("", 0)
    with pytest.raises(MeasureError, match="not an .ic line"):
        model.column_data(text + "\nv(xdut.xarray.xr0c0.q)=0\n", 0)
    with pytest.raises(MeasureError, match="file not found"):
        model.read_text(tmp_path / "absent.preset", "preset")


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
