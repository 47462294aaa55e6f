"""Tests of the butterfly noise margin against hand answers and an independent square search."""

import math
from pathlib import Path

import numpy as np
import pytest

from bidrow.snm import butterfly, lobe_squares, static_noise_margin, worst_square
from bidrow.waveform import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 1801)  # 1 mV steps


def steep(vin, trip, width=0.002):
    """Inverter falling linearly from VDD to 0 over `width` centred on `trip`."""
    return VDD * np.clip((trip + width / 2 - vin) / width, 0.0, 1.0)


def tanh_inverter(trip, gain=10.0, low=0.0, high=VDD):
    def f(vin):
        return low + (high - low) * (1.0 - np.tanh(gain * (np.asarray(vin) - trip))) / 2.0

    return f


def largest_square(upper, lower, levels):
    """Largest square side over the corner positions `levels`, by bisection.

    With the lower-left corner at (lower(p), p), the side a of the largest square solves
    upper(lower(p) + a) = p + a; the left side falls with a and the right side rises, so a
    bisection finds a for every p at once.
    """
    p = np.asarray(levels, dtype=float)
    lo = np.full_like(p, -VDD)
    hi = np.full_like(p, VDD)
    for _ in range(80):
        a = (lo + hi) / 2.0
        fits = upper(lower(p) + a) - p - a >= 0
        lo = np.where(fits, a, lo)
        hi = np.where(fits, hi, a)
    return float(np.max(lo))


def reference_lobes(f_left, f_right):
    """Both lobes' squares of the butterfly y = f_left(x), x = f_right(y), found directly.

    Upper-left lobe (below curve 1, right of curve 2): lower-left corner (f_right(y0), y0),
    upper-right corner on curve 1: y0 + a = f_left(f_right(y0) + a).
    Lower-right lobe (above curve 1, left of curve 2): lower-left corner (x0, f_left(x0)),
    upper-right corner on curve 2: x0 + a = f_right(f_left(x0) + a).
    """
    levels = np.linspace(0.0, VDD, 18001)
    upper_left = largest_square(f_left, f_right, levels)
    lower_right = largest_square(f_right, f_left, levels)
    return upper_left, lower_right


def test_steep_inverters_hand_answer_both_orders():
    # Ideal steps at 0.6 V (left) and 0.9 V (right): the upper-left lobe is the box
    # [0, 0.6] x [0.9, 1.8] (square 0.6), the lower-right one [0.6, 1.8] x [0, 0.9] (square 0.9).
    # The 2 mV transitions take less than 2 mV off.
    result = butterfly(SWEEP, steep(SWEEP, 0.6), steep(SWEEP, 0.9))
    assert result.snm == pytest.approx(0.6, abs=0.002)
    assert result.upper_left == pytest.approx(0.6, abs=0.002)
    assert result.lower_right == pytest.approx(0.9, abs=0.002)
    # Swapped: now the lower-right lobe is the small one.
    result = butterfly(SWEEP, steep(SWEEP, 0.9), steep(SWEEP, 0.6))
    assert result.snm == pytest.approx(0.6, abs=0.002)
    assert result.upper_left == pytest.approx(0.9, abs=0.002)
    assert result.lower_right == pytest.approx(0.6, abs=0.002)


def test_steep_symmetric_is_half_supply():
    assert static_noise_margin(SWEEP, steep(SWEEP, 0.9), steep(SWEEP, 0.9)) == pytest.approx(
        0.9, abs=0.002
    )


@pytest.mark.parametrize("trips", [(0.75, 0.95), (0.95, 0.75), (0.9, 0.9)])
def test_tanh_inverters_match_square_search(trips):
    f_left = tanh_inverter(trips[0])
    f_right = tanh_inverter(trips[1])
    upper_left, lower_right = reference_lobes(f_left, f_right)
    if trips[0] != trips[1]:
        assert abs(upper_left - lower_right) > 0.1  # the worst lobe really is a choice
    result = butterfly(SWEEP, f_left(SWEEP), f_right(SWEEP))
    assert result.upper_left == pytest.approx(upper_left, abs=3e-4)
    assert result.lower_right == pytest.approx(lower_right, abs=3e-4)
    assert result.snm == pytest.approx(min(upper_left, lower_right), abs=3e-4)


def test_read_disturbed_low_level_matches_square_search():
    # The right inverter's low output is lifted to 0.3 V: curve 2 (x = vout_r) moves right where
    # it bounds the upper-left lobe, so that lobe shrinks and the lower-right one does not.
    f_left = tanh_inverter(0.85)
    f_right = tanh_inverter(0.85, low=0.3)
    upper_left, lower_right = reference_lobes(f_left, f_right)
    assert upper_left < lower_right - 0.1
    assert static_noise_margin(SWEEP, f_left(SWEEP), f_right(SWEEP)) == pytest.approx(
        upper_left, abs=3e-4
    )


def test_ngspice_butterfly_file():
    # Written by ngspice from the deck beside it: tanh inverters with trips 0.80 V and 0.95 V.
    table = read_table(str(CASES / "butterfly_tanh.dat"), ["v(vout_l)", "v(vout_r)"], first=None)
    upper_left, lower_right = reference_lobes(tanh_inverter(0.80), tanh_inverter(0.95))
    snm = static_noise_margin(table["sweep"], table["v(vout_l)"], table["v(vout_r)"])
    assert snm == pytest.approx(min(upper_left, lower_right), abs=1e-3)


def test_decreasing_sweep_gives_the_same_margin():
    left, right = tanh_inverter(0.75)(SWEEP), tanh_inverter(0.95)(SWEEP)
    forward = static_noise_margin(SWEEP, left, right)
    backward = static_noise_margin(SWEEP[::-1], left[::-1], right[::-1])
    assert backward == pytest.approx(forward, abs=1e-12)


@pytest.mark.parametrize(
    "left, right",
    [
        # Gain below one: a single stable point, no lobes.
        (tanh_inverter(0.9, gain=0.8), tanh_inverter(0.9, gain=0.8)),
        # The right inverter cannot pull below 1.2 V: the upper-left lobe is gone.
        (tanh_inverter(0.9), tanh_inverter(0.9, low=1.2)),
        # The same on the left: the lower-right lobe is gone.
        (tanh_inverter(0.9, low=1.2), tanh_inverter(0.9)),
        # Trip points at opposite ends with soft gain: the loop has one crossing only.
        (tanh_inverter(0.3, gain=2.0), tanh_inverter(1.5, gain=2.0)),
    ],
    ids=["low gain", "upper-left lobe gone", "lower-right lobe gone", "one crossing"],
)
def test_not_bistable_gives_no_margin(left, right):
    assert static_noise_margin(SWEEP, left(SWEEP), right(SWEEP)) <= 0.0


def test_margin_shrinks_towards_zero_as_a_lobe_closes():
    margins = [
        static_noise_margin(SWEEP, tanh_inverter(0.9)(SWEEP), tanh_inverter(0.9, low=low)(SWEEP))
        for low in (0.0, 0.3, 0.6, 0.8, 1.2)
    ]
    assert all(a > b for a, b in zip(margins, margins[1:]))
    assert margins[-1] <= 0.0 < margins[-2]


def test_garbled_input_is_refused():
    left, right = steep(SWEEP, 0.9), steep(SWEEP, 0.9)
    with pytest.raises(MeasureError, match="unequal"):
        butterfly(SWEEP, left[:-1], right)
    with pytest.raises(MeasureError, match="unequal"):
        butterfly(SWEEP, left, right[:-3])
    shuffled = SWEEP.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(MeasureError, match="monotonic"):
        butterfly(shuffled, left, right)
    with_nan = left.copy()
    with_nan[500] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        butterfly(SWEEP, with_nan, right)
    with pytest.raises(MeasureError, match="points"):
        butterfly(SWEEP[:4], left[:4], right[:4])
    with pytest.raises(MeasureError, match="inverting"):
        butterfly(SWEEP, VDD - left, right)  # a buffer, not an inverter


def test_steep_squares_sit_in_their_boxes_both_orders():
    # Upper-left box [0, 0.6] x [0.9, 1.8]: a 0.6 V square with its left side on x = 0 and its
    # foot at 0.9 to 1.2 V. Lower-right box [0.6, 1.8] x [0, 0.9]: a 0.9 V square on y = 0.
    upper_left, lower_right = lobe_squares(SWEEP, steep(SWEEP, 0.6), steep(SWEEP, 0.9))
    assert upper_left.lobe == "upper_left" and lower_right.lobe == "lower_right"
    assert upper_left.side == pytest.approx(0.6, abs=0.002)
    assert upper_left.x == pytest.approx(0.0, abs=0.002)
    assert 0.9 - 0.002 <= upper_left.y <= 1.2 + 0.002
    assert lower_right.side == pytest.approx(0.9, abs=0.002)
    assert lower_right.y == pytest.approx(0.0, abs=0.002)
    assert 0.6 - 0.002 <= lower_right.x <= 0.9 + 0.002
    assert worst_square(SWEEP, steep(SWEEP, 0.6), steep(SWEEP, 0.9)) == upper_left

    # swapped, the lower-right lobe is the small one
    worst = worst_square(SWEEP, steep(SWEEP, 0.9), steep(SWEEP, 0.6))
    assert worst.lobe == "lower_right"
    assert worst.side == pytest.approx(0.6, abs=0.002)
    assert worst.y == pytest.approx(0.0, abs=0.002)


@pytest.mark.parametrize("trips", [(0.75, 0.95), (0.95, 0.75)])
def test_tanh_squares_touch_both_curves(trips):
    # Each square's corners lie on the curves that bound its lobe, and its side is the margin.
    f_left, f_right = tanh_inverter(trips[0]), tanh_inverter(trips[1])
    result = butterfly(SWEEP, f_left(SWEEP), f_right(SWEEP))
    upper_left, lower_right = lobe_squares(SWEEP, f_left(SWEEP), f_right(SWEEP))
    assert upper_left.side == pytest.approx(result.upper_left, abs=1e-9)
    assert lower_right.side == pytest.approx(result.lower_right, abs=1e-9)
    assert upper_left.x == pytest.approx(float(f_right(upper_left.y)), abs=2e-3)
    assert upper_left.y + upper_left.side == pytest.approx(float(f_left(upper_left.x + upper_left.side)), abs=2e-3)
    assert lower_right.y == pytest.approx(float(f_left(lower_right.x)), abs=2e-3)
    assert lower_right.x + lower_right.side == pytest.approx(float(f_right(lower_right.y + lower_right.side)), abs=2e-3)
    worst = worst_square(SWEEP, f_left(SWEEP), f_right(SWEEP))
    assert worst.side == pytest.approx(result.snm, abs=1e-9)
    assert worst.lobe == ("upper_left" if trips[0] < trips[1] else "lower_right")
