"""Butterfly static noise margin, rotated-axis method.

Reference: E. Seevinck, F. J. List and J. Lohstroh, "Static-noise margin analysis of MOS SRAM
cells", IEEE Journal of Solid-State Circuits, vol. 22, no. 5, 1987.
"""

import math
from dataclasses import dataclass

import numpy as np

from bidrow.waveform import MeasureError

__all__ = [
    "MIN_POINTS",
    "Butterfly",
    "Square",
    "butterfly",
    "lobe_squares",
    "static_noise_margin",
    "worst_square",
]

# Fewer sweep points than this cannot describe a butterfly.
MIN_POINTS = 5

_ROOT2 = math.sqrt(2.0)


@dataclass(frozen=True)
class Butterfly:
    """Result in volts: `snm` is the margin (zero or negative when not bistable); `upper_left`
    and `lower_right` are the two lobes' square sides at the split that gives `snm`."""

    snm: float
    upper_left: float
    lower_right: float


@dataclass(frozen=True)
class Square:
    """A lobe's largest square in volts: lower-left corner (x, y) and side."""

    x: float
    y: float
    side: float
    lobe: str


def _clean(vin, vout_l, vout_r):
    arrays = []
    for name, values in (("vin", vin), ("vout_l", vout_l), ("vout_r", vout_r)):
        a = np.asarray(values, dtype=float)
        if a.ndim != 1:
            raise MeasureError(f"{name} must be one-dimensional")
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"{name} holds NaN or infinite values")
        arrays.append(a)
    vin, vout_l, vout_r = arrays
    if not vin.size == vout_l.size == vout_r.size:
        raise MeasureError(
            f"unequal lengths: vin {vin.size}, vout_l {vout_l.size}, vout_r {vout_r.size}"
        )
    if vin.size < MIN_POINTS:
        raise MeasureError(f"{vin.size} sweep points, at least {MIN_POINTS} needed")
    step = np.diff(vin)
    if np.all(step < 0):
        vin, vout_l, vout_r = vin[::-1], vout_l[::-1], vout_r[::-1]
    elif not np.all(step > 0):
        raise MeasureError("sweep vin is not strictly monotonic")
    return vin, vout_l, vout_r


def _split(vin, vout_l, vout_r):
    """Rotated axis, diagonal gap between the curves and the split that gives the margin."""
    vin, vout_l, vout_r = _clean(vin, vout_l, vout_r)

    # Curve 1: (vin, vout_l); s grows with vin for an inverting curve.
    s1 = (vin - vout_l) / _ROOT2
    r1 = (vin + vout_l) / _ROOT2
    # Curve 2: (vout_r, vin); s falls as vin grows, so reverse it.
    s2 = ((vout_r - vin) / _ROOT2)[::-1]
    r2 = ((vout_r + vin) / _ROOT2)[::-1]
    if not np.all(np.diff(s1) > 0):
        raise MeasureError("vout_l is not an inverting transfer curve (rotated axis not monotonic)")
    if not np.all(np.diff(s2) > 0):
        raise MeasureError("vout_r is not an inverting transfer curve (rotated axis not monotonic)")

    lo = max(s1[0], s2[0])
    hi = min(s1[-1], s2[-1])
    if not hi > lo:
        raise MeasureError("the two transfer curves do not overlap on the rotated axis")
    grid = np.union1d(np.concatenate((s1, s2)), [lo, hi])
    grid = grid[(grid >= lo) & (grid <= hi)]
    # Both curves are piecewise linear in s, so their difference is too and its extremes lie
    # on the union of the breakpoints.
    top = np.interp(grid, s1, r1)
    bottom = np.interp(grid, s2, r2)
    d = top - bottom

    upper = np.maximum.accumulate(d)  # best upper-left diagonal at or before each s
    lower = np.maximum.accumulate((-d)[::-1])[::-1]  # best lower-right diagonal at or after
    worst = np.minimum(upper, lower)
    best = worst.max()
    # Among the splits that reach the margin, report the one where both lobes are fullest.
    split = int(np.argmax(np.where(worst == best, upper + lower, -np.inf)))
    return grid, top, bottom, d, upper, lower, split


def butterfly(vin, vout_l, vout_r):
    """Seevinck noise margin of the butterfly, with both lobes; see the module text."""
    _, _, _, _, upper, lower, split = _split(vin, vout_l, vout_r)
    return Butterfly(
        snm=float(min(upper[split], lower[split]) / _ROOT2),
        upper_left=float(upper[split] / _ROOT2),
        lower_right=float(lower[split] / _ROOT2),
    )


def lobe_squares(vin, vout_l, vout_r):
    """The largest square of each lobe at the split that gives the margin, in the plane of
    (vin, vout_l) and (vout_r, vin): upper-left first, then lower-right."""
    grid, top, bottom, d, upper, lower, split = _split(vin, vout_l, vout_r)

    # upper-left lobe: lower-left corner on curve 2, upper-right on curve 1
    index = int(np.argmax(d[: split + 1]))
    s, r = grid[index], bottom[index]
    upper_left = Square((r + s) / _ROOT2, (r - s) / _ROOT2, d[index] / _ROOT2, "upper_left")

    # lower-right lobe: lower-left corner on curve 1, upper-right on curve 2
    index = split + int(np.argmax(-d[split:]))
    s, r = grid[index], top[index]
    lower_right = Square((r + s) / _ROOT2, (r - s) / _ROOT2, -d[index] / _ROOT2, "lower_right")
    return upper_left, lower_right


def worst_square(vin, vout_l, vout_r):
    """The smaller lobe's square, whose side is the noise margin."""
    upper_left, lower_right = lobe_squares(vin, vout_l, vout_r)
    return upper_left if upper_left.side <= lower_right.side else lower_right


def static_noise_margin(vin, vout_l, vout_r):
    """Side in volts of the smaller lobe's largest square; zero or negative when not bistable."""
    return butterfly(vin, vout_l, vout_r).snm
