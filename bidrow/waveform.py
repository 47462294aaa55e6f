"""Reading and measuring ngspice wrdata tables."""

import math
import re

import numpy as np

__all__ = [
    "MeasureError",
    "read_table",
    "check_series",
    "value_at",
    "crossing",
    "window_average",
]

# A plain decimal or exponent number as ngspice prints it; no nan, inf, hex or underscores.
_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")

_EDGES = {"rise": "rise", "rising": "rise", "fall": "fall", "falling": "fall"}


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


def _parse_number(token, path, line_no):
    if not _NUMBER.match(token):
        raise MeasureError(f"{path}:{line_no}: not a number: {token!r}")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_no}: value out of range: {token!r}")
    return value


def read_table(path, names, first="time"):
    """Read an ngspice wrdata table.

    `names` lists the vector names wanted, spelt exactly as in the header (e.g. "v(q0)").
    `first` is the name the first column must carry ("time" for a transient); None accepts any
    first-column name (a DC sweep) and returns that column under the key "sweep".
    Returns a dict of float arrays: the first column, then each requested name.
    The first column must be strictly increasing when it is time, and strictly monotonic
    otherwise.
    """
    names = list(names)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column is requested twice: {names}")
    try:
        with open(path, "r", encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from None

    numbered = [(i + 1, line.split()) for i, line in enumerate(lines)]
    numbered = [(n, tokens) for n, tokens in numbered if tokens]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    header_no, header = numbered[0]
    if _NUMBER.match(header[0]):
        raise MeasureError(f"{path}:{header_no}: no header line of vector names")
    if first is not None and header[0] != first:
        raise MeasureError(f"{path}: first column is {header[0]!r}, expected {first!r}")
    index = {}
    for name in names:
        hits = [i for i, h in enumerate(header) if h == name]
        if not hits:
            raise MeasureError(f"{path}: no column {name!r} (header: {' '.join(header)})")
        if len(hits) > 1:
            raise MeasureError(f"{path}: column {name!r} appears {len(hits)} times")
        if hits[0] == 0:
            raise MeasureError(f"{path}: {name!r} is the scale column")
        index[name] = hits[0]

    rows = []
    for line_no, tokens in numbered[1:]:
        if len(tokens) != len(header):
            raise MeasureError(
                f"{path}:{line_no}: {len(tokens)} fields, header has {len(header)}"
            )
        rows.append([_parse_number(tok, path, line_no) for tok in tokens])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows, dtype=float)
    scale = data[:, 0]
    step = np.diff(scale)
    key = "sweep" if first is None else first
    if key == "time":
        if not np.all(step > 0):
            bad = int(np.argmax(step <= 0))
            raise MeasureError(
                f"{path}: time not increasing after {scale[bad]:.6g} s (row {bad + 2})"
            )
    elif not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError(f"{path}: first column {header[0]!r} is not monotonic")

    table = {key: scale}
    for name in names:
        table[name] = data[:, index[name]].copy()
    return table


def check_series(t, y):
    """Return t and y as float arrays after checking them: equal 1-D lengths of at least two,
    finite values and strictly increasing t."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1:
        raise MeasureError("series must be one-dimensional")
    if t.size != y.size:
        raise MeasureError(f"series lengths differ: {t.size} and {y.size}")
    if t.size < 2:
        raise MeasureError(f"series has {t.size} points, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("series holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("abscissa is not strictly increasing")
    return t, y


def _inside(t, t0, what):
    if not math.isfinite(t0):
        raise MeasureError(f"{what} {t0!r} is not a finite number")
    if t0 < t[0] or t0 > t[-1]:
        raise MeasureError(f"{what} {t0:.6g} lies outside the data [{t[0]:.6g}, {t[-1]:.6g}]")


def value_at(t, y, t0):
    """Linearly interpolated y at t0 (a number or an array of numbers); every t0 must lie
    inside the data."""
    t, y = check_series(t, y)
    points = np.asarray(t0, dtype=float)
    if points.size == 0:
        raise MeasureError("no time given to sample at")
    _inside(t, float(np.min(points)), "time")
    _inside(t, float(np.max(points)), "time")
    result = np.interp(points, t, y)
    return float(result) if result.ndim == 0 else result


def crossing(t, y, level, edge, after=None):
    """Time of the first crossing of `level` in direction `edge` ("rise" or "fall") strictly
    after `after` (default: the first sample), linearly interpolated.

    A rising crossing goes from below the level to at or above it; a falling one from above to
    at or below it.
    """
    t, y = check_series(t, y)
    if edge not in _EDGES:
        raise MeasureError(f"unknown edge {edge!r}: use 'rise' or 'fall'")
    direction = _EDGES[edge]
    level = float(level)
    if not math.isfinite(level):
        raise MeasureError(f"crossing level {level!r} is not finite")
    start = t[0] if after is None else float(after)
    _inside(t, start, "search start")
    first = int(np.searchsorted(t, start, side="right"))
    ts = np.concatenate(([start], t[first:]))
    ys = np.concatenate(([np.interp(start, t, y)], y[first:]))
    if direction == "rise":
        hit = (ys[:-1] < level) & (ys[1:] >= level)
    else:
        hit = (ys[:-1] > level) & (ys[1:] <= level)
    if not np.any(hit):
        raise MeasureError(
            f"no {direction} crossing of {level:.6g} after {start:.6g}"
        )
    k = int(np.argmax(hit))
    frac = (level - ys[k]) / (ys[k + 1] - ys[k])
    return float(ts[k] + frac * (ts[k + 1] - ts[k]))


def window_average(t, y, t0, t1):
    """Trapezoidal mean of y over [t0, t1] on possibly non-uniform samples; the window must lie
    inside the data and t1 must exceed t0."""
    t, y = check_series(t, y)
    t0 = float(t0)
    t1 = float(t1)
    _inside(t, t0, "window start")
    _inside(t, t1, "window end")
    if not t1 > t0:
        raise MeasureError(f"window end {t1:.6g} is not after its start {t0:.6g}")
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    area = float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))
    return area / (t1 - t0)
