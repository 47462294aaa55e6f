"""Error model of the read path."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.special import log_ndtr, ndtr

from bidrow import stimulus
from bidrow.waveform import MeasureError, check_series, crossing, read_table, value_at

ROOT = pathlib.Path(__file__).resolve().parent.parent

# transient benches
STEP_PS = 10
READ_SPAN_NS = 3.0
TIMING_EDGE_NS = 3.0
COLUMN_STOP_NS = 3.0
PRECHARGE_OFF_NS = 0.5
WORDLINE_ON_NS = 1.2
WORDLINE_OFF_NS = 2.5

# Fit the column bench over this span after its own wordline's 50 % point. It holds the
# longest develop window of the timing bench over the five corners (0.418 ns at ss_cold), so
# the fitted swing covers the swing that the model integrates over at every corner.
FIT_SPAN_NS = 0.45

# A wordline edge starts where it leaves 5 % of the supply.
EDGE_START = 0.05

# cell current against wordline and bitline voltage: wordline steps, and bitline levels as
# fractions of the supply
CELL_WORDLINE_STEPS = 60
CELL_BITLINE_LEVELS = tuple(k / 12 for k in range(2, 13))

# cell sensitivity step
DELVTO_STEP_V = 0.01

# noise band of the sense amplifier estimate
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e12

# sense amplifier offset: fixed seeds of the slice's mismatch run, bisection range and steps
OFFSET_SEEDS = tuple(range(1, 11))
OFFSET_RANGE_V = 0.08
OFFSET_STEPS = 10
OFFSET_SOURCE_OHM = 10e3
OFFSET_LOAD_F = 15e-15
OFFSET_COMMON_DROP_V = 0.2
OFFSET_SAE_NS = 3.5

NFET = "sky130_fd_pr__nfet_01v8"
CELL_DEVICES = {"pass": "xpg", "pull_down": "xpd"}


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------ equations


def trapezoid(t, y):
    t, y = check_series(t, y)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def cumulative(t, y):
    """Running trapezoidal integral of y, zero at the first sample."""
    t, y = check_series(t, y)
    steps = 0.5 * (y[1:] + y[:-1]) * np.diff(t)
    return np.concatenate(([0.0], np.cumsum(steps)))


def clip(t, y, start, end):
    """Samples of y from start to end, with both ends interpolated in."""
    t, y = check_series(t, y)
    if not end > start:
        raise MeasureError(f"window end {end:.6g} s is not after its start {start:.6g} s")
    if start < t[0] or end > t[-1]:
        raise MeasureError(
            f"window {start:.6g}..{end:.6g} s lies outside the data [{t[0]:.6g}, {t[-1]:.6g}]"
        )
    inner = (t > start) & (t < end)
    times = np.concatenate(([start], t[inner], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(end, t, y)]))
    return times, values


def charge(t, current, start, end):
    """Charge that a current carries from start to end."""
    return trapezoid(*clip(t, current, start, end))


def edge_start(t, wordline, t_half, vdd):
    """Last time before the wordline's 50 % point at which it was still under 5 % of vdd."""
    t, wordline = check_series(t, wordline)
    level = EDGE_START * vdd
    before = np.nonzero((t < t_half) & (wordline <= level))[0]
    if before.size == 0:
        raise MeasureError(f"the wordline is never under {level:.3g} V before its edge")
    k = int(before[-1])
    if wordline[k + 1] <= level:
        return float(t[k + 1])
    frac = (level - wordline[k]) / (wordline[k + 1] - wordline[k])
    return float(t[k] + frac * (t[k + 1] - t[k]))


def develop_window(t, clk, wordline, sae, vdd, after):
    """Wordline and SAE 50 % points on the first clock edge after `after`, and SAE minus WL."""
    half = 0.5 * vdd
    t_clk = crossing(t, clk, half, "rise", after=after)
    t_wl = crossing(t, wordline, half, "rise", after=t_clk)
    t_sae = crossing(t, sae, half, "rise", after=t_clk)
    if not t_sae > t_wl:
        raise MeasureError(f"SAE fires {(t_wl - t_sae) * 1e12:.1f} ps before the wordline")
    return {"clk": t_clk, "wl": t_wl, "sae": t_sae, "window": t_sae - t_wl}


def falling_edge(t, wordline, after, vdd):
    """Start, 50 % point and end of the wordline's first fall after `after`, with the level
    that it falls from, or None when it stays open to the end of the data.

    The edge starts where the wordline last sits within 5 % of vdd of its peak, and ends where
    it first reaches 5 % of vdd.
    """
    t, wordline = check_series(t, wordline)
    try:
        half = crossing(t, wordline, 0.5 * vdd, "fall", after=after)
    except MeasureError:
        return None
    inside = np.nonzero((t >= after) & (t < half))[0]
    if inside.size == 0:
        raise MeasureError("no wordline sample between its rise and its fall")
    peak = float(np.max(wordline[inside]))
    level = peak - EDGE_START * vdd
    above = inside[wordline[inside] >= level]
    k = int(above[-1])
    frac = (wordline[k] - level) / (wordline[k] - wordline[k + 1])
    start = float(t[k] + frac * (t[k + 1] - t[k]))
    try:
        end = crossing(t, wordline, EDGE_START * vdd, "fall", after=half)
    except MeasureError:
        raise MeasureError("the wordline's fall does not reach 5 % of the supply in the data") \
            from None
    low = float(np.min(wordline[t >= end]))
    return {"start": start, "half": half, "end": end, "open": level, "low": low}


def cell_current(table, v_wordline, v_bitline):
    """Read current of the cell at a wordline and a bitline voltage, by bilinear interpolation
    of its table, with both voltages held inside the table."""
    wordline_axis, bitline_axis, current = table
    v_wordline, v_bitline = np.broadcast_arrays(np.asarray(v_wordline, dtype=float),
                                                np.asarray(v_bitline, dtype=float))
    shape = v_wordline.shape
    v_wordline = np.clip(v_wordline.ravel(), wordline_axis[0], wordline_axis[-1])
    v_bitline = np.clip(v_bitline.ravel(), bitline_axis[0], bitline_axis[-1])
    upper = np.clip(np.searchsorted(bitline_axis, v_bitline, side="right"), 1,
                    len(bitline_axis) - 1)
    lower = upper - 1
    frac = (v_bitline - bitline_axis[lower]) / (bitline_axis[upper] - bitline_axis[lower])
    rows = np.array([np.interp(v_wordline, wordline_axis, row) for row in current])
    index = np.arange(v_wordline.size)
    values = (1 - frac) * rows[lower, index] + frac * rows[upper, index]
    return values.reshape(shape)


def closing_weight(table, v_wordline, v_bitline, v_open):
    """The cell's current at a closing wordline as a fraction of its current at the open
    wordline v_open, at the same bitline voltage, held within 0 and 1."""
    full = cell_current(table, v_open, v_bitline)
    if not np.all(full > 0):
        raise MeasureError(f"the cell draws no current at a wordline of "
                           f"{float(np.min(v_open)):.4g} V")
    return np.clip(cell_current(table, v_wordline, v_bitline) / full, 0.0, 1.0)


def closing_drive(times, drive, cell, v_read, v_open, wordline, close, table, coupling):
    """Bitline drive and cell current when the wordline closes inside the develop window.

    `times`, `drive`, `cell`, `v_read` (the read bitline's voltage) and `v_open` (the wordline's)
    come from the column bench with its wordline open. `wordline` is the timing bench's (time,
    voltage), and `close` its falling edge, both moved onto the column bench's time. From the
    start of the edge the cell current is weighted by the cell's current at the closing wordline
    over that at the open one, and the edge couples `coupling` (Q0 over the column bench's
    wordline swing) a volt back onto the bitline. After the edge only leakage is left. Returns
    the times, the drive and the cell current.
    """
    times, drive = check_series(times, drive)
    wordline_t, wordline_v = check_series(*wordline)
    if not close["start"] < times[-1]:
        return times, drive, np.asarray(cell, dtype=float)
    if close["start"] <= times[0]:
        raise MeasureError("the timing bench's wordline starts to close before the cell reads")

    # Add the timing bench's samples of the edge, and a point just ahead of each end of the
    # edge so that the steps there carry no charge. Near repeats of a sample are dropped.
    step = float(np.median(np.diff(times)))
    nudge = 1e-3 * step
    edge_t = wordline_t[(wordline_t > close["start"]) & (wordline_t < times[-1])]
    extra = np.concatenate(([close["start"], close["end"], close["start"] - nudge,
                             close["end"] - nudge], edge_t))
    grid = np.unique(np.concatenate((times, extra[(extra > times[0]) & (extra < times[-1])])))
    keep = np.ones(grid.size, dtype=bool)
    keep[1:-1] = np.diff(grid)[:-1] > 1e-6 * step
    grid = grid[keep]

    # weight the cell current over the edge
    current = np.interp(grid, times, cell)
    rest = np.interp(grid, times, drive) - current
    bitline = np.interp(grid, times, v_read)
    held = np.interp(grid, times, v_open)

    after = grid >= close["start"]
    during = after & (grid < close["end"])
    level = np.interp(grid[during], wordline_t, wordline_v)
    weight = np.ones_like(grid)
    weight[during] = closing_weight(table, level, bitline[during], held[during])
    weight[grid >= close["end"]] = 0.0

    # couple the falling edge
    slope = np.interp(grid[after], wordline_t, np.gradient(wordline_v, wordline_t))
    edge = np.zeros_like(grid)
    edge[after] = -coupling * slope
    current = current * weight
    return grid, rest + current + edge, current


def effective_time(t, current, start, end):
    """Read current (the peak in the window) and t_eff = integral of I dt / I_read."""
    times, values = clip(t, current, start, end)
    i_read = float(np.max(values))
    if not i_read > 0:
        raise MeasureError("the cell draws no read current in the window")
    return trapezoid(times, values) / i_read, i_read


def conductance(law, v1):
    """G = G0 + G1 V1 + G2 V1^2 of the mux and isolation devices at a bitline swing V1."""
    g_zero, g_slope, g_curve = law
    return g_zero + g_slope * v1 + g_curve * v1 * v1


def bitline_waveforms(t, current, c_bitline, c_latch_side, law, tau_latch):
    """Differentials of the two bitline nodes and the latch nodes, driven by `current`.

    C1 dV1/dt = I - G (V1 - V2), C2 dV2/dt = G (V1 - V2) with G from the conductance law, and
    the latch nodes trail V2 with tau_latch. Starts from zero and is integrated by Heun's rule
    on a uniform grid, with the current interpolated linearly.
    """
    t, current = check_series(t, current)
    for name, value in (("C1", c_bitline), ("C2", c_latch_side), ("G0", law[0]),
                        ("latch time constant", tau_latch)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value!r} is not a positive number")
    if not all(math.isfinite(g) for g in law):
        raise MeasureError(f"conductance law {law!r} is not a set of numbers")
    fastest = min(c_bitline * c_latch_side / (c_bitline + c_latch_side) / law[0], tau_latch)
    span = t[-1] - t[0]
    steps = int(min(400000, max(2000, math.ceil(200 * span / fastest))))
    grid = np.linspace(t[0], t[-1], steps + 1)
    drive = np.interp(grid, t, current)
    h = span / steps

    def slope(state, i):
        v1, v2, latch = state
        g = conductance(law, v1)
        if not g > 0:
            raise MeasureError(f"the bitline swings to {v1:.4g} V, past the fitted conductance law")
        through = g * (v1 - v2)
        return np.array([(i - through) / c_bitline, through / c_latch_side,
                         (v2 - latch) / tau_latch])

    states = np.zeros((steps + 1, 3))
    for n in range(steps):
        first = slope(states[n], drive[n])
        second = slope(states[n] + h * first, drive[n + 1])
        states[n + 1] = states[n] + 0.5 * h * (first + second)
    return grid, states[:, 0], states[:, 1], states[:, 2]


def bitline_nodes(t, current, c_bitline, c_latch_side, law, tau_latch):
    """The three differentials of bitline_waveforms at the last time."""
    _, v1, v2, latch = bitline_waveforms(t, current, c_bitline, c_latch_side, law, tau_latch)
    return float(v1[-1]), float(v2[-1]), float(latch[-1])


def error_probability(latch_diff, mean_offset, sigma_offset, sigma_cell, noise):
    """Chance that the latch-node differential, less the offset's mean in the worse direction,
    falls inside the Gaussian spread of offset, cell current and noise. Returns (p, log10 p)."""
    spread = math.sqrt(sigma_offset ** 2 + sigma_cell ** 2 + noise ** 2)
    if not spread > 0:
        raise MeasureError("offset, cell and noise spreads are all zero")
    z = (latch_diff - abs(mean_offset)) / spread
    return float(ndtr(-z)), float(log_ndtr(-z) / math.log(10))


def error_pct(model, tran):
    if tran == 0:
        raise MeasureError("the transistor read has no bitline differential at SAE")
    return abs(model - tran) / abs(tran) * 100.0


def offset_statistics(samples):
    """Mean and sample sigma of the offsets of a mismatch run."""
    values = np.asarray(samples, dtype=float)
    if values.size < 2:
        raise MeasureError(f"{values.size} offset samples, at least 2 needed for a sigma")
    if not np.all(np.isfinite(values)):
        raise MeasureError("an offset sample is not a number")
    return float(np.mean(values)), float(np.std(values, ddof=1))


# ------------------------------------------------------------------ fits to the column bench


def fit_bitline(q, d1):
    """C1 and the offset charge Q0 of Q = C1 dV1 + Q0 (the wordline edge couples Q0 in)."""
    q = np.asarray(q, dtype=float)
    d1 = np.asarray(d1, dtype=float)
    if q.size < 3 or np.ptp(d1) <= 0:
        raise MeasureError("too few points on the bitline to fit its capacitance")
    slope, offset = np.linalg.lstsq(np.column_stack([d1, np.ones_like(d1)]), q, rcond=None)[0]
    if not slope > 0:
        raise MeasureError(f"bitline capacitance {slope:.4g} F is not positive")
    return float(slope), float(offset)


def fit_latch_side(rest, d_data, d_latch):
    """Data-line and latch-node capacitance from the charge that left the bitline."""
    matrix = np.column_stack([d_data, d_latch])
    if matrix.shape[0] < 3:
        raise MeasureError("too few points to fit the data-line and latch capacitance")
    c_data, c_latch = np.linalg.lstsq(matrix, np.asarray(rest, dtype=float), rcond=None)[0]
    if not (c_data > 0 and c_latch > 0):
        raise MeasureError(
            f"data-line {c_data:.4g} F or latch {c_latch:.4g} F capacitance is not positive"
        )
    return float(c_data), float(c_latch)


def fit_resistance(drop_integral, charge_through):
    """R of drop_integral = R * charge_through, by least squares through zero."""
    x = np.asarray(charge_through, dtype=float)
    y = np.asarray(drop_integral, dtype=float)
    r = float(np.dot(x, y) / np.dot(x, x)) if np.dot(x, x) > 0 else float("nan")
    if not (math.isfinite(r) and r > 0):
        raise MeasureError(f"resistance {r!r} is not positive")
    return r


def fit_conductance_law(t, d1, v2, c_side, start, mask):
    """G0, G1 and G2 of G = G0 + G1 V1 + G2 V1^2, from C2 V2(t) = integral from start of
    G (V1 - V2) dt, which is linear in the three.

    The mux is a transmission gate. Its PMOS loses overdrive as the bitline falls, and its NMOS
    takes over once the swing passes its threshold, so the conductance dips and rises again.
    """
    t, d1 = check_series(t, d1)
    drop = d1 - np.asarray(v2, dtype=float)
    if np.count_nonzero(mask) < 4:
        raise MeasureError("too few points to fit the mux and isolation conductance")

    def integral(y):
        running = cumulative(t, y)
        return (running - np.interp(start, t, running))[mask]

    matrix = np.column_stack([integral(drop * d1 ** power) for power in range(3)])
    target = c_side * np.asarray(v2, dtype=float)[mask]
    law = tuple(float(g) for g in np.linalg.lstsq(matrix, target, rcond=None)[0])
    widest = float(np.max(d1[mask]))
    lowest = float(np.min(conductance(law, np.linspace(0, widest, 101))))
    if not lowest > 0:
        raise MeasureError(
            f"conductance {law[0]:.4g} S {law[1]:+.4g} S/V {law[2]:+.4g} S/V^2 falls to "
            f"{lowest:.4g} S within the fitted swing of {widest:.4g} V"
        )
    return law


# ------------------------------------------------------------------ kit and netlists


def read_text(path, what):
    try:
        return pathlib.Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{what} {path}: file not found") from None
    except OSError as exc:
        raise MeasureError(f"{what} {path}: cannot read: {exc}") from None


def kit_model_files(header_text):
    """The kit's models_global.spice and models_fet.spice among the header's includes."""
    found = {}
    for line in header_text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            name = pathlib.Path(match.group(1)).name
            if name in ("models_global.spice", "models_fet.spice"):
                found[name] = match.group(1)
    for name in ("models_global.spice", "models_fet.spice"):
        if name not in found:
            raise MeasureError(f"the simulation header includes no {name}")
    return found["models_global.spice"], found["models_fet.spice"]


def mismatch_header(header_text, seed):
    """The simulation header with the kit's mismatch switched on and the seed set."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.I | re.M)
    seed_line = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.I | re.M)
    for pattern, what in ((switch, "MC_MM_SWITCH=0"), (seed_line, "seed")):
        count = len(pattern.findall(header_text))
        if count != 1:
            raise MeasureError(f"the simulation header has {count} {what} lines, expected one")
    text = switch.sub(".param MC_MM_SWITCH=1", header_text)
    return seed_line.sub(f".option seed={int(seed)}", text)


_NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)"


def mismatch_law(global_text, fet_text, device=NFET):
    """The kit's threshold mismatch law of one device.

    Returns (A, a) where sigma(delvto) = A / sqrt(w l) * prod(a_i1 * a_i2 / g_i + a_i3) with
    g = l, w, w l in um, read from the matching constant in models_global.spice and from the
    device's delvto line in models_fet.spice.
    """
    match = re.search(rf"sw_mm_vth0_{device}\s*=\s*{_NUMBER}", global_text)
    if not match:
        raise MeasureError(f"no matching constant sw_mm_vth0_{device} in the kit's global models")
    constant = float(match.group(1))

    block = re.search(rf"\.subckt\s+{device}\s+d\s+g\s+s\s+b(.*?)\.ends", fet_text, re.S | re.I)
    if not block:
        raise MeasureError(f"no subcircuit {device} in the kit's FET models")
    body = block.group(1).replace(" ", "")
    term = f"sw_mm_vth0_{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if term not in body:
        raise MeasureError(f"the {device} mismatch term is not {term}")
    factors = re.search(
        rf"delvto={{swx_vth\*\({_NUMBER}\*{_NUMBER}/l\+{_NUMBER}\)\*\({_NUMBER}\*{_NUMBER}/w\+"
        rf"{_NUMBER}\)\*\({_NUMBER}\*{_NUMBER}/\(w\*l\)\+{_NUMBER}\)}}",
        body,
    )
    if not factors:
        raise MeasureError(f"the {device} delvto line is not of the form swx_vth*(..)*(..)*(..)")
    values = [float(v) for v in factors.groups()]
    return constant, [tuple(values[i:i + 3]) for i in (0, 3, 6)]


def threshold_sigma(law, w, l):
    """Sigma of one device's threshold, in V, for w and l in um."""
    constant, ((l1, l2, l3), (w1, w2, w3), (a1, a2, a3)) = law
    if not (w > 0 and l > 0):
        raise MeasureError(f"device size w={w} l={l} is not positive")
    scale = (l1 * l2 / l + l3) * (w1 * w2 / w + w3) * (a1 * a2 / (w * l) + a3)
    return constant / math.sqrt(w * l) * scale


def subckt_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == name.lower() if len(lowered.split()) > 1 else False
            found = found or inside
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    if not found:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return lines


def device_size(tokens, where):
    params = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
    try:
        return float(params["w"]), float(params["l"])
    except (KeyError, ValueError):
        raise MeasureError(f"{where}: no numeric w and l") from None


def cell_sizes(netlist_text):
    """Width and length of the cell's pass gate and pull-down, from sram6t."""
    sizes = {}
    for line in subckt_lines(netlist_text, "sram6t"):
        tokens = line.split()
        name = tokens[0].lower()
        for role, prefix in CELL_DEVICES.items():
            if name.startswith(prefix):
                sizes.setdefault(role, set()).add(device_size(tokens, line))
    for role in CELL_DEVICES:
        if role not in sizes:
            raise MeasureError(f"sram6t has no {role} device")
        if len(sizes[role]) != 1:
            raise MeasureError(f"the two {role} devices of sram6t differ in size")
    return {role: sizes[role].pop() for role in CELL_DEVICES}


def wire_loads(text, cell):
    """Node and value of every capacitor of one subcircuit, nodes in lower case."""
    loads = []
    for line in subckt_lines(text, cell):
        tokens = line.split()
        if not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) != 4 or tokens[2].lower() != "vss":
            raise MeasureError(f"{cell}: wire load {line!r} is not 'C node VSS value'")
        loads.append((tokens[1].lower(), tokens[3]))
    if not loads:
        raise MeasureError(f"{cell} has no wire loads")
    return loads


_PRESET = re.compile(r"v\(xdut\.xarray\.xr(\d+)c(\d+)\.q\)\s*=\s*\{([01])\*vdd\}")


def preset_cells(preset_text, rows=stimulus.ROWS, columns=stimulus.COLUMNS):
    """Stored value of every cell, keyed by (row, column), from an array preset."""
    values = {}
    for line_no, line in enumerate(preset_text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        if not line.lower().startswith(".ic"):
            raise MeasureError(f"preset line {line_no}: not an .ic line: {line[:60]!r}")
        for row, column, value in _PRESET.findall(line):
            values[int(row), int(column)] = int(value)
    missing = [(r, c) for r in range(rows) for c in range(columns) if (r, c) not in values]
    if missing:
        raise MeasureError(f"the preset holds no value for {len(missing)} cells, first "
                           f"row {missing[0][0]} column {missing[0][1]}")
    return values


def first_read():
    """Word, row, column and stored value of the access stimulus's first read of Q0."""
    edge, word, write, _ = stimulus.access_schedule().cycles[0]
    if write:
        raise MeasureError("the access stimulus does not start with a read")
    row, column = stimulus.cell_of(word, 0)
    value = stimulus.access_word(word) & 1
    # The cell pulls the bitline on the side that holds 0.
    return {"edge_ns": edge, "word": word, "row": row, "column": column, "value": value,
            "side": "r" if value else "l"}


# ------------------------------------------------------------------ decks


def deck_head(title, header, netlist, levels=()):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / name}.spice"' for name in levels]
    return lines


def deck_tail(data, probes, extra=()):
    return [
        ".control",
        "set num_threads=1",
        *extra,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(probes)}",
        "rusage time",
        ".endc",
        ".end",
    ]


def device(path, side, role):
    return f"@m.{path}.x{role}{side}.m{NFET}"


def slice_nodes(flat):
    """Data-line and latch-node names inside a column slice."""
    if flat:
        return {"dl": "dl", "dlb": "dlb", "x": "xsa_x", "xb": "xsa_xb"}
    return {"dl": "dl", "dlb": "dlb", "x": "xsa.x", "xb": "xsa.xb"}


def buffer(source, node):
    return f"Xb{node} {source} 0 0 vbench vbench {node} sky130_fd_sc_hd__buf_2"


HEADER_SUPPLIES = [
    ".option klu",
    "",
    "* supplies, the periphery rail through the real header",
    "Vvdd vdd 0 {vdd}",
    "Vbench vbench 0 {vdd}",
    "Vlow low_in 0 0",
    "Vhigh high_in 0 {vdd}",
    buffer("low_in", "sleep"),
    "Xpg sleep slp slpl vddp vdd 0 pgate",
]
AWAKE_PGATE = (".ic v(xpg.slpn)={vdd} v(slp)=0 v(xpg.sd1)={vdd} v(xpg.sd2)=0 v(xpg.sd3)={vdd} "
               "v(xpg.slpx)=0 v(xpg.slpy)={vdd} v(slpl)=0 v(vddp)={vdd}")


def read_deck(env, read):
    nodes = slice_nodes(env["flat"])
    probes = ["v(clk)", "v(xdut.sae)", "v(xdut.vddp)", f"v(xdut.wl{read['row']})"]
    probes += [f"v(xdut.bl{read['column']})", f"v(xdut.blb{read['column']})"]
    probes += [f"v(xdut.xcol0.{nodes[k]})" for k in ("x", "xb")]
    stop = read["edge_ns"] + READ_SPAN_NS
    lines = deck_head("Bidrow model, transistor read", env["header"], env["netlist"],
                      ["array16x16", "rowdec", "bidrow"])
    lines += [
        f'.include "{ROOT / "benches" / "harness.inc"}"',
        f'.include "{ROOT / "benches" / "access.stim"}"',
        f'.include "{ROOT / "benches" / "access.preset"}"',
        "",
        f".save {' '.join(probes)}",
        "",
        "* Steps of at most 10 ps. With the access bench's longer steps the wordline and SAE",
        "* come 0.1 ns late at tt, a third of the develop window.",
    ]
    lines += deck_tail("read.dat", probes, [f"tran {STEP_PS}p {stop:.3f}n 0 {STEP_PS}p uic"])
    return "\n".join(lines) + "\n"


def timing_deck(env, read, cells):
    """The read path on one clock edge: flops, ctrl, row decoder and one row on one side,
    the replica path, se_delay and SAE's load on the other, all on VDDP through the header."""
    nodes = slice_nodes(env["flat"])
    row, word = read["row"], read["word"]
    bidrow = read_text(ROOT / "spice" / "bidrow.spice", "macro netlist")
    array = read_text(ROOT / "spice" / "array16x16.spice", "array netlist")
    edge = TIMING_EDGE_NS
    lines = deck_head("Bidrow model, read path timing", env["header"], env["netlist"], ["rowdec"])
    lines += [
        *HEADER_SUPPLIES,
        "",
        "* pins: one read of the first word of the access stimulus",
        f"Vclk clk_in 0 pwl(0 0 {edge - 0.05:.3f}n 0 {edge + 0.05:.3f}n {{vdd}})",
        buffer("clk_in", "clk"),
        buffer("low_in", "we"),
    ]
    lines += [buffer("high_in" if word >> bit & 1 else "low_in", f"a{bit}") for bit in range(5)]
    lines += [buffer("low_in", f"d{bit}") for bit in range(stimulus.BITS)]
    lines += ["", "* input flops", "Xfwe we ckb ckp weq weqb vddp vdd 0 dff"]
    lines += [f"Xfa{bit} a{bit} ckb ckp a{bit}q a{bit}qb vddp vdd 0 dff" for bit in range(5)]
    lines += ["Xckg clk we ckb ckp dckb dckp vddp vdd 0 ckgate"]
    lines += [f"Xfd{bit} d{bit} dckb dckp dq{bit} dqb{bit} vddp vdd 0 dff"
              for bit in range(stimulus.BITS)]
    words = " ".join(f"wl{r}" for r in range(stimulus.ROWS))
    lines += [
        "",
        "* control, replica bitline and sense enable, wired as in the macro",
        "Xctrl clk weq a0q dwl rblb sae slp slpl ckb ckp wlen pcb s0 s0b s1 s1b wei vddp vdd 0 "
        "ctrl",
        "Xdwl wlen weqb pcb dwl rblb rbld vddp vdd 0 dummy_wl",
        "Xsed rbld sae vddp vdd 0 se_delay",
        "",
        "* row decoder, and the read row's cells and wire",
        f"Xrow a1q a2q a3q a4q wlen rblb slpl {words} vddp vdd 0 rowdec",
    ]
    lines += [f"Xcell{c} bl{c} blb{c} wl{row} vdd 0 sram6t" for c in range(stimulus.COLUMNS)]
    array_loads = dict(wire_loads(array, "array16x16"))
    bitlines = [name for c in range(stimulus.COLUMNS) for name in (f"bl{c}", f"blb{c}")]
    missing = [name for name in [f"wl{row}"] + bitlines if name not in array_loads]
    if missing:
        raise MeasureError(f"array16x16 has no wire load on {', '.join(missing)}")
    lines.append(f"Cwrow wl{row} 0 {array_loads[f'wl{row}']}")
    lines += [f"Cw{name} {name} 0 {array_loads[name]}" for name in bitlines]
    lines += ["", "* column slices, output latches and the pin loads"]
    for index in range(stimulus.BITS):
        a, b = 2 * index, 2 * index + 1
        lines.append(f"Xcol{index} bl{a} blb{a} bl{b} blb{b} pcb s0 s0b s1 s1b dq{index} wei sae "
                     f"so{index} sob{index} vdd vddp 0 col_slice")
        lines.append(f"Xout{index} so{index} sob{index} sae slpl q{index} vdd 0 dout")
        lines.append(f"Xl{index} q{index} 0 0 vbench vbench ql{index} sky130_fd_sc_hd__inv_2")
        lines.append(f"Cl{index} q{index} 0 10f")
    lines += ["", "* wire loads of the macro"]
    lines += [f"Cw{name} {name} 0 {value}" for name, value in wire_loads(bidrow, "bidrow")]

    lines += ["", "* awake, precharged, cycle latch reset, the row's cells from the access preset"]
    lines.append(AWAKE_PGATE)
    lines.append(".ic v(xctrl.cyc)=0 v(xctrl.cycb)={vdd}")
    lines.append(".ic " + " ".join(f"v(bl{c})={{vdd}} v(blb{c})={{vdd}}"
                                   for c in range(stimulus.COLUMNS)))
    lines.append(".ic " + " ".join(f"v(xcol{i}.{nodes[k]})={{vdd}}" for i in range(stimulus.BITS)
                                   for k in ("dl", "dlb", "x", "xb")))
    lines.append(".ic " + " ".join(f"v(xout{i}.qi)=0 v(xout{i}.qib)={{vdd}}"
                                   for i in range(stimulus.BITS)))
    lines.append(".ic " + " ".join(
        f"v(xcell{c}.q)={{{cells[row, c]}*vdd}} v(xcell{c}.qb)={{{1 - cells[row, c]}*vdd}}"
        for c in range(stimulus.COLUMNS)))
    probes = ["v(clk)", f"v(wl{row})", "v(sae)", "v(vddp)", "v(dwl)", "v(rblb)"]
    lines += ["", f".save {' '.join(probes)}"]

    # Start from the operating point with these held, not with uic. From uic the flops' and the
    # decoder's nodes start at 0 V under a full VDDP, and at tt the step fell to 1e-23 s in the
    # first 0.1 ps.
    lines += deck_tail("timing.dat", probes, [
        f"tran {STEP_PS}p {edge + READ_SPAN_NS:.3f}n 0 {STEP_PS}p",
    ])
    return "\n".join(lines) + "\n"


def column_deck(env, read, cells, mux_on):
    """Row decoder, array and the read column's slice, one read of the cell from its own
    wordline driver on VDDP, the column mux on or off."""
    nodes = slice_nodes(env["flat"])
    row, column, side = read["row"], read["column"], read["side"]
    if column % 2:
        raise MeasureError(f"column {column} is odd, and the column bench selects through S0")
    other = "l" if side == "r" else "r"
    leaker = next((r for r in range(stimulus.ROWS) if cells[r, column] != read["value"]), None)
    if leaker is None:
        leaker = next(r for r in range(stimulus.ROWS) if r != row)
    cell = device(f"xarray.xr{row}c{column}", side, "pg")
    leak = device(f"xarray.xr{leaker}c{column}", other, "pg")
    bits = " ".join(f"bl{c} blb{c}" for c in range(stimulus.COLUMNS))
    words = " ".join(f"wl{r}" for r in range(stimulus.ROWS))
    probes = [f"v(wl{row})", "v(vddp)", "v(slpl)", f"v(bl{column})", f"v(blb{column})"]
    probes += [f"v(xcol0.{nodes[k]})" for k in ("dl", "dlb", "x", "xb")]
    select, select_b = ("high_in", "low_in") if mux_on else ("low_in", "high_in")
    name = "column_on" if mux_on else "column_off"

    lines = deck_head(f"Bidrow model, column read with the mux {'on' if mux_on else 'off'}",
                      env["header"], env["netlist"], ["array16x16", "rowdec"])
    lines += [
        *HEADER_SUPPLIES,
        "",
        "* address of the read row, and the wordline enable",
        *[buffer("high_in" if row >> (bit - 1) & 1 else "low_in", f"a{bit}q")
          for bit in range(1, 5)],
        f"Vwlen wlen_in 0 pwl(0 0 {WORDLINE_ON_NS}n 0 {WORDLINE_ON_NS + 0.05:.2f}n {{vdd}} "
        f"{WORDLINE_OFF_NS}n {{vdd}} {WORDLINE_OFF_NS + 0.05:.2f}n 0)",
        buffer("wlen_in", "wlen"),
        "Cwlen wlen 0 4f",
        f"Xrow a1q a2q a3q a4q wlen 0 slpl {words} vddp vdd 0 rowdec",
        f"Xarray {bits} {words} vdd 0 array16x16",
        "",
        "* slice controls: precharge off, column 0 selected or neither, SAE and write off",
        f"Vpcb pcb_in 0 pwl(0 0 {PRECHARGE_OFF_NS}n 0 {PRECHARGE_OFF_NS + 0.05:.2f}n {{vdd}})",
        buffer("pcb_in", "pcb"),
        buffer(select, "s0"),
        buffer(select_b, "s0b"),
        buffer("low_in", "s1"),
        buffer("high_in", "s1b"),
        buffer("low_in", "sae"),
        buffer("low_in", "wei"),
        buffer("low_in", "d"),
        "",
        "* the read column's slice and output latch",
        f"Xcol0 bl{column} blb{column} bl{column + 1} blb{column + 1} pcb s0 s0b s1 s1b d wei sae "
        "so sob vdd vddp 0 col_slice",
        "Xout0 so sob sae slpl q vdd 0 dout",
        "",
        "* array preset of the access bench, awake, bitlines and data lines charged",
        "* Start from the operating point with these held, not with uic. From uic the extracted",
        "* slice's mux stopped on a time step too small in the first picosecond at fs_hot.",
    ]
    preset = read_text(ROOT / "benches" / "access.preset", "preset")
    lines += [line.replace("xdut.xarray.", "xarray.") for line in preset.splitlines()
              if "xdut.xarray." in line]
    lines.append(AWAKE_PGATE)
    lines.append(".ic " + " ".join(f"v(bl{c})={{vdd}} v(blb{c})={{vdd}}"
                                   for c in range(stimulus.COLUMNS)))
    lines.append(".ic " + " ".join(f"v(xcol0.{nodes[k]})={{vdd}}" for k in ("dl", "dlb", "x", "xb")))
    lines += ["", f".save {' '.join(probes)} {cell}[id] {leak}[id]"]
    lines += deck_tail(f"{name}.dat", probes + ["icell", "ileak"], [
        f"tran {STEP_PS}p {COLUMN_STOP_NS}n 0 {STEP_PS}p",
        f"let icell = {cell}[id]",
        f"let ileak = {leak}[id]",
    ])
    return "\n".join(lines) + "\n"


def cell_wordline_deck(env, read):
    """One cell holding the read's data, its read current swept over the wordline voltage at
    each bitline level, one table a level."""
    vdd = env["vdd"]
    side = read["side"]
    bitline = "vblb" if side == "r" else "vbl"
    stored = "{vdd}" if read["value"] else "0"
    stored_b = "0" if read["value"] else "{vdd}"
    current = f"{device('xcell', side, 'pg')}[id]"
    lines = deck_head("Bidrow model, cell current against the wordline", env["header"],
                      env["netlist"])
    lines += [
        "Vvdd vdd 0 {vdd}",
        "Vbl bl 0 {vdd}",
        "Vblb blb 0 {vdd}",
        "Vwl wl 0 0",
        "Xcell bl blb wl vdd 0 sram6t",
        f".nodeset v(xcell.q)={stored} v(xcell.qb)={stored_b}",
        f".save {current}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, level in enumerate(CELL_BITLINE_LEVELS):
        lines += [
            f"alter {bitline} dc = {level * vdd:.6g}",
            f"dc vwl 0 {vdd:.6g} {vdd / CELL_WORDLINE_STEPS:.6g}",
            f"let icell = {current}",
            f"wrdata cell_wordline_{index}.dat icell",
        ]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(title, header, netlist, fixture):
    """An input offset found by bisection of the source's differential in one run.

    The fixture drives inp and inn from a common-mode source through a source resistance and
    leaves its sense amplifier's outputs on so and sob, with SAE on sae.
    """
    drop = OFFSET_COMMON_DROP_V
    lines = deck_head(title, header, netlist)
    lines += [
        "Vvdd vdd 0 {vdd}",
        "Vvddp vddp 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Vlow low_in 0 0",
        "Vhigh high_in 0 {vdd}",
        "",
        "* differential source on a common mode that drops as in a read",
        f"Vcm cm 0 pwl(0 {{vdd}} 1.05n {{vdd}} 1.25n {{vdd-{drop}}})",
        "Vdp srcp cm dc 0",
        "Vdn srcn cm dc 0",
        f"Rinp srcp inp {OFFSET_SOURCE_OHM:g}",
        f"Rinn srcn inn {OFFSET_SOURCE_OHM:g}",
        f"Cinp inp 0 {OFFSET_LOAD_F:g}",
        f"Cinn inn 0 {OFFSET_LOAD_F:g}",
        f"Vsae sae_in 0 pwl(0 0 {OFFSET_SAE_NS}n 0 {OFFSET_SAE_NS + 0.05:.2f}n {{vdd}})",
        buffer("sae_in", "sae"),
        buffer("low_in", "slpl"),
        "",
        *fixture,
        "Xout so sob sae slpl q vdd 0 dout",
        "Xq q 0 0 vbench vbench qb sky130_fd_sc_hd__inv_2",
        "Cq q 0 10f",
        ".control",
        "set num_threads=1",
        f"let low = {-OFFSET_RANGE_V}",
        f"let high = {OFFSET_RANGE_V}",
        "let step = 0",
        f"while step < {OFFSET_STEPS}",
        "let mid = (low + high)/2",
        "alter vdp dc = $&mid/2",
        "alter vdn dc = -$&mid/2",
        f"tran 5p {OFFSET_SAE_NS + 1:.2f}n",
        "let last = length(v(so)) - 1",
        "if v(so)[last] > v(sob)[last]",
        "let high = mid",
        "else",
        "let low = mid",
        "end",
        "destroy all",
        "let step = step + 1",
        "end",
        "let offset = (low + high)/2",
        'echo "result offset $&offset"',
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slice_fixture():
    """The extracted column slice, column 0 selected, its precharge released."""
    return [
        f"Vpcb pcb_in 0 pwl(0 0 1n 0 1.05n {{vdd}})",
        buffer("pcb_in", "pcb"),
        buffer("high_in", "s0"),
        buffer("low_in", "s0b"),
        buffer("low_in", "s1"),
        buffer("high_in", "s1b"),
        buffer("low_in", "d"),
        buffer("low_in", "wei"),
        f"Cbl1 bl1 0 {OFFSET_LOAD_F:g}",
        f"Cblb1 blb1 0 {OFFSET_LOAD_F:g}",
        "Xslice inp inn bl1 blb1 pcb s0 s0b s1 s1b d wei sae so sob vdd vddp 0 col_slice",
    ]


def senseamp_fixture():
    """The schematic sense amplifier, its data lines on the source."""
    return [f'.include "{ROOT / "spice" / "senseamp.spice"}"',
            "Xsa inp inn sae so sob vddp vdd 0 senseamp"]


def cell_deck(env, read):
    """One cell at its read bias, and its read current with each device's threshold moved."""
    side = read["side"]
    stored = "{vdd}" if read["value"] else "0"
    stored_b = "0" if read["value"] else "{vdd}"
    current = f"{device('xcell', side, 'pg')}[id]"
    lines = deck_head("Bidrow model, cell read current sensitivity", env["header"], env["netlist"])
    lines += [
        "Vvdd vdd 0 {vdd}",
        "Vbl bl 0 {vdd}",
        "Vblb blb 0 {vdd}",
        "Vwl wl 0 {vdd}",
        "Xcell bl blb wl vdd 0 sram6t",
        f".nodeset v(xcell.q)={stored} v(xcell.qb)={stored_b}",
        ".control",
        "set num_threads=1",
        "op",
        f"let base = {current}",
        'echo "result base $&base"',
    ]
    for role in ("pg", "pd"):
        name = f"{device('xcell', side, role)}[delvto]"
        # Each op starts a new plot, so the nominal value is kept in a variable.
        lines += [
            f"let nominal = {name}",
            "set nominal = $&nominal",
            f"let moved = nominal + {DELVTO_STEP_V}",
            f"alter {name} = $&moved",
            "op",
            f"let shifted = {current}",
            f'echo "result {role} $&shifted"',
            f"alter {name} = $nominal",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(env):
    """The sense amplifier enabled and held at its metastable point, loaded by its output
    latch, for .noise. KLU is left out, because it breaks .noise."""
    nodes = slice_nodes(env["flat"])
    x, xb = f"xslice.{nodes['x']}", f"xslice.{nodes['xb']}"
    lines = deck_head("Bidrow model, sense amplifier noise", env["header"], env["netlist"])
    lines += [
        "Vvdd vdd 0 {vdd}",
        "Vvddp vddp 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Vsae sae_in 0 dc {vdd} ac 1",
        "Vlow low_in 0 0",
        "Vhigh high_in 0 {vdd}",
        buffer("sae_in", "sae"),
        buffer("low_in", "pcb"),
        buffer("high_in", "s0"),
        buffer("low_in", "s0b"),
        buffer("low_in", "s1"),
        buffer("high_in", "s1b"),
        buffer("low_in", "wei"),
        buffer("low_in", "d"),
        buffer("low_in", "slpl"),
        "",
        "* bitline loads of the array",
        "Cbl0 bl0 0 15f",
        "Cblb0 blb0 0 15f",
        "Cbl1 bl1 0 15f",
        "Cblb1 blb1 0 15f",
        "",
        "Xslice bl0 blb0 bl1 blb1 pcb s0 s0b s1 s1b d wei sae so sob vdd vddp 0 col_slice",
        "Xout so sob sae slpl q vdd 0 dout",
        "Xq q 0 0 vbench vbench qb sky130_fd_sc_hd__inv_2",
        "Cq q 0 10f",
        "",
        "* Start Newton at the latch's balance point, which is a solution of the operating",
        "* point though not a stable one.",
        f".nodeset v({x})={{vdd/2}} v({xb})={{vdd/2}}",
        ".control",
        "set num_threads=1",
        "op",
        f"let latch_x = v({x})",
        f"let latch_xb = v({xb})",
        'echo "result latch_x $&latch_x"',
        'echo "result latch_xb $&latch_xb"',
        f"noise v({x},{xb}) vsae dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise.dat onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ runs

_FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|singular matrix", re.I)


def run_deck(folder, name, text):
    """Write and run one deck; fail on a non-zero exit or an error line in its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    progress(f"running {deck.name}")
    with log.open("w") as handle:
        status = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        ).returncode
    lines = read_text(log, "log").splitlines()
    bad = [line.strip() for line in lines if _FAILURE.search(line)]
    if status != 0 or bad:
        detail = bad[0] if bad else f"exit status {status}"
        raise MeasureError(f"{deck.name} failed: {detail} (see {log})")
    return lines


def results(lines, names, where):
    """Values echoed as 'result NAME VALUE' by a deck."""
    found = {}
    for line in lines:
        parts = line.split()
        if len(parts) == 3 and parts[0] == "result":
            try:
                found[parts[1]] = float(parts[2])
            except ValueError:
                raise MeasureError(f"{where}: unreadable result line {line!r}") from None
    missing = [n for n in names if n not in found or not math.isfinite(found[n])]
    if missing:
        raise MeasureError(f"{where}: no result for {', '.join(missing)}")
    return found


def bisected_offset(lines, where):
    """The offset of a bisection deck, which must lie inside the searched range."""
    offset = results(lines, ["offset"], where)["offset"]
    resolution = 2 * OFFSET_RANGE_V / 2 ** OFFSET_STEPS
    if abs(offset) > OFFSET_RANGE_V - resolution:
        raise MeasureError(f"{where}: the offset {offset * 1e3:.2f} mV sits at the end of the "
                           f"searched +-{OFFSET_RANGE_V * 1e3:g} mV")
    return offset


def wordline_table(folder, vdd):
    """The cell's current table of cell_wordline.sp: wordline axis, bitline axis and the
    current, one row a bitline level."""
    axis, rows = None, []
    for index in range(len(CELL_BITLINE_LEVELS)):
        path = folder / f"cell_wordline_{index}.dat"
        table = read_table(path, ["icell"], first=None)
        sweep = table["sweep"]
        if not np.all(np.diff(sweep) > 0):
            raise MeasureError(f"{path}: the wordline sweep does not rise")
        if axis is None:
            axis = sweep
        elif sweep.shape != axis.shape or not np.allclose(sweep, axis, rtol=0, atol=1e-9):
            raise MeasureError(f"{path}: the wordline sweep differs from the first level's")
        if not table["icell"][-1] > 0:
            raise MeasureError(f"{path}: the cell draws no current with its wordline open")
        rows.append(table["icell"])
    return axis, np.array(CELL_BITLINE_LEVELS) * vdd, np.array(rows)


def noise_rms(path):
    table = read_table(path, ["onoise_spectrum"], first="frequency")
    density = table["onoise_spectrum"]
    if np.any(density < 0):
        raise MeasureError(f"{path}: negative noise density")
    return math.sqrt(trapezoid(table["frequency"], density ** 2))


def environment():
    keys = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
            "vdd": "SIGNOFF_VDD", "corner": "SIGNOFF_CORNER"}
    env = {}
    for key, name in keys.items():
        value = os.environ.get(name, "")
        if not value:
            raise MeasureError(f"{name} is not set; run the bench through signoff")
        env[key] = value
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise MeasureError("SPICE_USERINIT_DIR is not set, so ngspice would miss the sign-off "
                           "start-up file")
    try:
        env["vdd"] = float(env["vdd"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {env['vdd']!r} is not a number") from None
    env["dir"] = pathlib.Path(env["dir"])
    if not env["dir"].is_dir():
        raise MeasureError(f"run folder {env['dir']} does not exist")
    env["netlist_text"] = read_text(env["netlist"], "netlist")
    env["header_text"] = read_text(env["header"], "header")
    env["flat"] = any("xsa_x" in line.split() for line in
                      subckt_lines(env["netlist_text"], "col_slice"))
    return env


def differential(table, a, b, sign):
    return sign * (table[a] - table[b])


# ------------------------------------------------------------------ the bench


def transistor_read(env, read):
    folder, vdd = env["dir"], env["vdd"]
    nodes = slice_nodes(env["flat"])
    run_deck(folder, "read", read_deck(env, read))
    wl, bl, blb = f"v(xdut.wl{read['row']})", f"v(xdut.bl{read['column']})", \
        f"v(xdut.blb{read['column']})"
    x, xb = f"v(xdut.xcol0.{nodes['x']})", f"v(xdut.xcol0.{nodes['xb']})"
    table = read_table(folder / "read.dat", ["v(clk)", "v(xdut.sae)", "v(xdut.vddp)", wl, bl,
                                             blb, x, xb])
    t = table["time"]
    times = develop_window(t, table["v(clk)"], table[wl], table["v(xdut.sae)"], vdd,
                           (read["edge_ns"] - 1) * 1e-9)
    close = falling_edge(t, table[wl], times["wl"], vdd)
    if close is None:
        raise MeasureError("the transistor read's wordline never closes")
    sign = 1 if read["value"] else -1
    found = {
        "window": times["window"],
        "close": close["half"] - times["sae"],
        "bl_diff": value_at(t, differential(table, bl, blb, sign), times["sae"]),
        "latch_diff": value_at(t, differential(table, x, xb, sign), times["sae"]),
    }
    progress(f"transistor read: WL {(times['wl'] - times['clk']) * 1e9:.4f} ns and SAE "
             f"{(times['sae'] - times['clk']) * 1e9:.4f} ns after CLK, develop window "
             f"{found['window'] * 1e9:.4f} ns, WL 50 % fall {found['close'] * 1e9:+.4f} ns "
             f"from SAE, VDDP "
             f"{value_at(t, table['v(xdut.vddp)'], times['wl']):.4f} V at the WL edge")
    progress(f"transistor read: bitline {found['bl_diff'] * 1e3:.2f} mV, latch nodes "
             f"{found['latch_diff'] * 1e3:.2f} mV at SAE")
    return found


def timing_run(env, read, cells):
    folder, vdd = env["dir"], env["vdd"]
    run_deck(folder, "timing", timing_deck(env, read, cells))
    wl = f"v(wl{read['row']})"
    table = read_table(folder / "timing.dat", ["v(clk)", wl, "v(sae)", "v(vddp)"])
    t = table["time"]
    times = develop_window(t, table["v(clk)"], table[wl], table["v(sae)"], vdd,
                           (TIMING_EDGE_NS - 1) * 1e-9)
    close = falling_edge(t, table[wl], times["wl"], vdd)
    if close is None:
        raise MeasureError("the timing bench's wordline never closes")
    vddp = table["v(vddp)"]
    settled = value_at(t, vddp, times["clk"])
    lowest = float(np.min(vddp[(t >= times["clk"]) & (t <= times["sae"])]))
    progress(f"timing bench: WL {(times['wl'] - times['clk']) * 1e9:.4f} ns and SAE "
             f"{(times['sae'] - times['clk']) * 1e9:.4f} ns after CLK, develop window "
             f"{times['window'] * 1e9:.4f} ns, VDDP {settled:.4f} V at CLK and "
             f"{lowest:.4f} V lowest up to SAE")
    progress(f"timing bench: WL falls from {close['open']:.4f} V at "
             f"{(close['start'] - times['sae']) * 1e9:+.4f} ns, through 50 % at "
             f"{(close['half'] - times['sae']) * 1e9:+.4f} ns and 5 % at "
             f"{(close['end'] - times['sae']) * 1e9:+.4f} ns from SAE")
    return dict(times, t=t, wordline=table[wl], close=close)


def column_run(env, read, cells, mux_on):
    folder, vdd = env["dir"], env["vdd"]
    nodes = slice_nodes(env["flat"])
    name = "column_on" if mux_on else "column_off"
    run_deck(folder, name, column_deck(env, read, cells, mux_on))
    column = read["column"]
    names = [f"v(wl{read['row']})", "v(vddp)", "v(slpl)", f"v(bl{column})", f"v(blb{column})"]
    names += [f"v(xcol0.{nodes[k]})" for k in ("dl", "dlb", "x", "xb")] + ["icell", "ileak"]
    table = read_table(folder / f"{name}.dat", names)
    t = table["time"]
    wl = table[names[0]]
    t_half = crossing(t, wl, 0.5 * vdd, "rise", after=WORDLINE_ON_NS * 1e-9)
    try:
        t_fall = crossing(t, wl, 0.5 * vdd, "fall", after=t_half)
    except MeasureError:
        t_fall = t[-1]
    start = edge_start(t, wl, t_half, vdd)
    if value_at(t, table["v(slpl)"], start) > 0.1 * vdd:
        raise MeasureError(f"{name}: SLPL still clamps the wordlines at the edge")
    sign = 1 if read["value"] else -1

    def drop(a, b):
        d = differential(table, a, b, sign)
        return d - np.interp(start, t, d)

    q = cumulative(t, table["icell"])
    return {
        "t": t, "wl": wl, "t_half": t_half, "t_fall": t_fall, "start": start,
        "icell": table["icell"], "ileak": table["ileak"], "q": q - np.interp(start, t, q),
        "d1": drop(names[3], names[4]),
        "d_data": drop(names[5], names[6]),
        "d_latch": drop(names[7], names[8]),
        "v_read": table[names[4]] if read["value"] else table[names[3]],
        "vddp": value_at(t, table["v(vddp)"], t_half),
    }


def fit_mask(run, span):
    """Samples from the wordline's 50 % point to span after it, inside the open wordline."""
    end = run["t_half"] + span
    if end >= run["t_fall"]:
        raise MeasureError("the column bench's wordline closes inside the fit span")
    return (run["t"] >= run["t_half"]) & (run["t"] <= end)


def extract(on, off, span):
    """C1 and Q0 with the mux off; the data-line and latch side with it on."""
    mask = fit_mask(off, span)
    c1, q0 = fit_bitline(off["q"][mask], off["d1"][mask])

    t = on["t"]
    mask = fit_mask(on, span)
    rest = on["q"] - q0 - c1 * on["d1"]
    c_data, c_latch = fit_latch_side(rest[mask], on["d_data"][mask], on["d_latch"][mask])

    # each resistance carries the charge of the nodes behind it
    def drop_integral(a, b):
        running = cumulative(t, a - b)
        return (running - np.interp(on["start"], t, running))[mask]

    through_mux = c_data * on["d_data"] + c_latch * on["d_latch"]
    r_iso = fit_resistance(drop_integral(on["d_data"], on["d_latch"]),
                           (c_latch * on["d_latch"])[mask])

    # the second node's voltage weights the data line and latch nodes by their charge
    c_side = c_data + c_latch
    law = fit_conductance_law(t, on["d1"], through_mux / c_side, c_side, on["start"], mask)
    return {"c1": c1, "q0": q0, "c_data": c_data, "c_latch": c_latch, "r_iso": r_iso,
            "c2": c_side, "law": law, "tau": r_iso * c_latch,
            "swing": float(np.max(on["d1"][mask]))}


def predict(on, params, timing, cells, read, table):
    """The model's differentials at the column bench's wordline 50 % point plus the window,
    with the cell current ended by the timing bench's wordline where it closes first."""
    t, start = on["t"], on["start"]
    end = on["t_half"] + timing["window"]
    if end >= on["t_fall"]:
        raise MeasureError("the column bench's wordline closes before the develop window ends")

    column = [cells[r, read["column"]] for r in range(stimulus.ROWS) if r != read["row"]]
    n_opposite = sum(1 for v in column if v != read["value"])
    n_same = len(column) - n_opposite
    settled = (t > (PRECHARGE_OFF_NS + 0.2) * 1e-9) & (t < start)
    if not np.any(settled):
        raise MeasureError("no time between precharge and the wordline edge to take leakage")
    leak = float(np.mean(on["ileak"][settled]))

    # the wordline edge couples Q0 onto the bitline as it rises
    wl = on["wl"]
    per_volt = params["q0"] / (np.max(wl) - np.min(wl))
    drive = on["icell"] - per_volt * np.gradient(wl, t) + (n_same - n_opposite) * leak
    times, values = clip(t, drive, start, end)
    _, cell = clip(t, on["icell"], start, end)

    # move the timing bench's wordline onto the column bench's time at the 50 % points
    shift = on["t_half"] - timing["wl"]
    close = {key: value + shift if key in ("start", "half", "end") else value
             for key, value in timing["close"].items()}
    _, v_read = clip(t, on["v_read"], start, end)
    _, v_open = clip(t, wl, start, end)
    times, values, cell = closing_drive(times, values, cell, v_read, v_open,
                                        (timing["t"] + shift, timing["wordline"]), close,
                                        table, per_volt)

    v1, v2, latch = bitline_nodes(times, values, params["c1"], params["c2"], params["law"],
                                  params["tau"])
    t_eff, i_read = effective_time(times, cell, start, end)
    return {"bl_diff": v1, "data_diff": v2, "latch_diff": latch, "t_eff": t_eff,
            "i_read": i_read, "leak": leak, "n_opposite": n_opposite, "n_same": n_same,
            "closed": close["start"] < end}


def cell_spread(env, read, law):
    """Relative sigma of the read current from the pass gate's and pull-down's thresholds."""
    lines = run_deck(env["dir"], "cell", cell_deck(env, read))
    found = results(lines, ["base", "pg", "pd"], "cell.log")
    base = found["base"]
    if not base > 0:
        raise MeasureError(f"cell.log: read current {base:.4g} A is not positive")
    sizes = cell_sizes(env["netlist_text"])
    spread = 0.0
    for role, key in (("pass", "pg"), ("pull_down", "pd")):
        slope = (found[key] - base) / DELVTO_STEP_V
        spread += (slope * threshold_sigma(law, *sizes[role])) ** 2
    return math.sqrt(spread) / base


def sense_offset(env):
    """Mean and sigma of the sense amplifier's offset: the schematic amplifier's nominal
    offset (the drawn pair's diffusion lengths) plus the extracted slice's mismatch run."""
    folder = env["dir"]
    lines = run_deck(folder, "offset_schematic",
                     offset_deck("Bidrow model, schematic sense amplifier offset", env["header"],
                                 env["netlist"], senseamp_fixture()))
    nominal = bisected_offset(lines, "offset_schematic.log")
    progress(f"schematic sense amplifier: nominal offset {nominal * 1e3:.3f} mV")

    samples = []
    for seed in OFFSET_SEEDS:
        header = folder / f"mismatch_{seed}.spice"
        header.write_text(mismatch_header(env["header_text"], seed))
        name = f"offset_{seed}"
        lines = run_deck(folder, name,
                         offset_deck(f"Bidrow model, slice offset, seed {seed}", header,
                                     env["netlist"], slice_fixture()))
        samples.append(bisected_offset(lines, f"{name}.log"))
    mean, sigma = offset_statistics(samples)
    progress(f"extracted slice, {len(samples)} seeds: offsets "
             f"{', '.join(f'{s * 1e3:.2f}' for s in samples)} mV, mean {mean * 1e3:.3f} mV, "
             f"sigma {sigma * 1e3:.3f} mV")
    return nominal + mean, sigma


def sense_noise(env):
    lines = run_deck(env["dir"], "noise", noise_deck(env))
    found = results(lines, ["latch_x", "latch_xb"], "noise.log")
    vdd = env["vdd"]
    for key in ("latch_x", "latch_xb"):
        if not 0.2 * vdd < found[key] < 0.8 * vdd:
            raise MeasureError(f"noise.log: the latch sits at {found[key]:.4g} V, off its "
                               "balance point")
    if abs(found["latch_x"] - found["latch_xb"]) > 0.05:
        raise MeasureError("noise.log: the latch nodes are more than 50 mV apart")
    return noise_rms(env["dir"] / "noise.dat")


def run_bench():
    env = environment()
    read = first_read()
    cells = preset_cells(read_text(ROOT / "benches" / "access.preset", "preset"))
    if cells[read["row"], read["column"]] != read["value"]:
        raise MeasureError(f"the preset stores {cells[read['row'], read['column']]} in the read "
                           f"cell, the access stimulus expects {read['value']}")
    progress(f"corner {env['corner']}, word {read['word']}, row {read['row']}, column "
             f"{read['column']}, cell holds {read['value']}")

    # model: timing, column, cell, offset and noise benches
    timing = timing_run(env, read, cells)
    window = timing["window"]
    on = column_run(env, read, cells, mux_on=True)
    off = column_run(env, read, cells, mux_on=False)
    params = extract(on, off, FIT_SPAN_NS * 1e-9)
    run_deck(env["dir"], "cell_wordline", cell_wordline_deck(env, read))
    table = wordline_table(env["dir"], env["vdd"])
    model = predict(on, params, timing, cells, read, table)
    progress(f"fitted over {FIT_SPAN_NS} ns from the column bench's wordline, up to "
             f"{params['swing'] * 1e3:.0f} mV of swing: C1 {params['c1'] * 1e15:.3f} fF, Q0 "
             f"{params['q0'] * 1e15:.3f} fC, C_DL {params['c_data'] * 1e15:.3f} fF, C_X "
             f"{params['c_latch'] * 1e15:.3f} fF, R_iso {params['r_iso'] / 1e3:.3f} kohm")
    g_zero, g_slope, g_curve = params["law"]
    progress(f"two nodes: C2 {params['c2'] * 1e15:.3f} fF, G {g_zero * 1e6:.3f} uS "
             f"{g_slope * 1e6:+.3f} uS/V {g_curve * 1e6:+.3f} uS/V^2 of swing, latch lag "
             f"{params['tau'] * 1e12:.2f} ps, column bench VDDP {on['vddp']:.4f} V at its edge")
    progress(f"leakage {model['leak'] * 1e12:.4g} pA a cell, {model['n_opposite']} cells of "
             f"opposite data, {model['n_same']} of the same")
    half_open = cell_current(table, 0.5 * env["vdd"], env["vdd"]) / cell_current(
        table, timing["close"]["open"], env["vdd"])
    progress(f"cell current at half the supply on the wordline {half_open * 100:.2f} % of that "
             f"at {timing['close']['open']:.4f} V; the wordline "
             f"{'closes inside' if model['closed'] else 'stays open over'} the develop window")

    global_file, fet_file = kit_model_files(env["header_text"])
    law = mismatch_law(read_text(global_file, "kit model"), read_text(fet_file, "kit model"))
    spread = cell_spread(env, read, law)
    mean_offset, sigma_offset = sense_offset(env)
    noise = sense_noise(env)
    sigma_cell = spread * model["latch_diff"]
    p_error, log10_p = error_probability(model["latch_diff"], mean_offset, sigma_offset,
                                         sigma_cell, noise)
    progress(f"cell current sigma {spread * 100:.3f} %, noise estimate {noise * 1e3:.4f} mV rms")

    # transistors, only to compare
    tran = transistor_read(env, read)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice CPU time {(usage.ru_utime + usage.ru_stime) / 60:.2f} min")

    return [
        ("model_bl_diff_mv", model["bl_diff"] * 1e3),
        ("tran_bl_diff_mv", tran["bl_diff"] * 1e3),
        ("bl_diff_error_pct", error_pct(model["bl_diff"], tran["bl_diff"])),
        ("p_error", p_error),
        ("log10_p_error", log10_p),
        ("model_window_ns", window * 1e9),
        ("tran_window_ns", tran["window"] * 1e9),
        ("model_wl_close_ns", (timing["close"]["half"] - timing["sae"]) * 1e9),
        ("tran_wl_close_ns", tran["close"] * 1e9),
        ("model_latch_diff_mv", model["latch_diff"] * 1e3),
        ("tran_latch_diff_mv", tran["latch_diff"] * 1e3),
        ("i_read_ua", model["i_read"] * 1e6),
        ("t_eff_ns", model["t_eff"] * 1e9),
        ("c_bitline_ff", params["c1"] * 1e15),
        ("c_data_latch_ff", params["c2"] * 1e15),
        ("r_mux_iso_kohm", 1 / g_zero / 1e3),
        ("g_swing_us_per_v", g_slope * 1e6),
        ("g_swing2_us_per_v2", g_curve * 1e6),
        ("i_leak_pa", model["leak"] * 1e12),
        ("model_mean_offset_mv", mean_offset * 1e3),
        ("sa_offset_sigma_mv", sigma_offset * 1e3),
        ("cell_sigma_mv", sigma_cell * 1e3),
        ("sa_noise_estimate_mv", noise * 1e3),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["run"]:
        print("usage: python3 -m bidrow.model run  (inside a signoff command bench)",
              file=sys.stderr)
        return 2
    try:
        figures = run_bench()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as exc:
        progress(f"error: {exc}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
