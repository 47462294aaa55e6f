"""Datasheet plots."""

import argparse
import csv
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import textwrap

import numpy as np

from bidrow import standby_temp
from bidrow.crossings import configuration, corner_text
from bidrow.snm import worst_square
from bidrow.standby_temp import commit_text
from bidrow.stimulus import HOLD_NS, PERIOD_NS, SETUP_NS, access_schedule, cell_of
from bidrow.waveform import MeasureError, crossing, read_table, value_at

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/bidrow.toml"
RUNS = "build/plots"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Each plot's run: the benches, corners and samples that signoff sim is given.
RUN_ARGUMENTS = {
    "access": ["access", "--corner", "tt", "-j", "1"],
    "snm": ["snm", "--corner", ",".join(CORNERS), "--samples", "30", "-j", "2"],
    "model": ["model", "--corner", ",".join(CORNERS), "-j", "2"],
}

ACCESS_SIGNALS = {
    "clk": "v(clk)",
    "q": "v(q0)",
    "sae": "v(xdut.sae)",
    "bl": "v(xdut.bl0)",
    "blb": "v(xdut.blb0)",
    "x": "v(xdut.xcol0.xsa_x)",
    "xb": "v(xdut.xcol0.xsa_xb)",
}
ACCESS_WORDLINES = ("v(xdut.wl14)", "v(xdut.wl15)")

# Small PNGs: 100 dots an inch, and few colours.
DPI = 100
MAX_PNG_BYTES = 80_000

_PWL = re.compile(r"^V(\w+)_in\s+\S+\s+0\s+pwl\((.*)\)\s*$", re.IGNORECASE)
_PWL_POINT = re.compile(r"^([0-9.]+)n$")
_PWL_LEVEL = re.compile(r"^\{([01])\*vdd\}$")
_EXTRACTED = re.compile(r"^\* (\w+), extracted by (\w+)\s*$", re.MULTILINE)


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib is not installed: run make setup") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.0})
    return plt


def caption(figure, text, size=6):
    """Lines under the plot, wrapped to its width; returns the share of the height they take."""
    width = int(figure.get_figwidth() * 72 / (size * 0.55))
    lines = textwrap.wrap(text, width)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=size, va="bottom")
    return (len(lines) * size * 1.3 + 4) / (figure.get_figheight() * 72)


def save(figure, out):
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    size = out.stat().st_size
    progress(f"wrote {out}, {size / 1000:.1f} kB")
    if size > MAX_PNG_BYTES:
        raise MeasureError(f"{out} is {size} bytes, over {MAX_PNG_BYTES}")


# ---------------------------------------------------------------- runs


def run_folder(name):
    return ROOT / RUNS / name


def run_command(name):
    signoff = os.environ.get("SIGNOFF", "signoff")
    return [signoff, "sim", CONFIG, *RUN_ARGUMENTS[name], "--out", f"{RUNS}/{name}"]


def cmd_run(args):
    command = run_command(args.name)
    shown = " ".join(command)
    progress(f"running {shown}")
    manifest = ROOT / RUNS / f"{args.name}.json"
    manifest.parent.mkdir(parents=True, exist_ok=True)
    manifest.unlink(missing_ok=True)
    commit = commit_text()
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise MeasureError(f"{shown} exited with {result.returncode}")
    record = {"command": " ".join(["signoff", *command[1:]]), "commit": commit}
    manifest.write_text(json.dumps(record, indent=1) + "\n")
    progress(f"{args.name}: run recorded in {manifest.relative_to(ROOT)}")
    return 0


def run_record(name):
    path = ROOT / RUNS / f"{name}.json"
    if not path.is_file():
        raise MeasureError(f"{path.relative_to(ROOT)} is missing: run python3 -m bidrow.plots run {name}")
    record = json.loads(path.read_text())
    for key in ("command", "commit"):
        if key not in record:
            raise MeasureError(f"{path.relative_to(ROOT)} has no {key}")
    return record


def run_line(record):
    return f"the run of {record['command']} on commit {record['commit']}"


def netlist_text(folder):
    """Which cells of a run are extracted, read from the netlist that signoff wrote."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    drawn = _EXTRACTED.findall(path.read_text())
    if not drawn:
        return "schematic"
    names = ", ".join(name for name, _ in drawn)
    return f"extracted {names} (capacitance only), the rest schematic"


def corners_of(path=CONFIG):
    try:
        return configuration(path)["corner"]
    except KeyError:
        raise MeasureError(f"{path} has no corners") from None


def corner_words(name, corners):
    if name not in corners:
        raise MeasureError(f"no corner {name!r} in {CONFIG}")
    return f"{name} ({corner_text(corners[name])})"


# ---------------------------------------------------------------- read at tt


def read_window(reads_path, number):
    """CLK edge of the given read (counted from 1) and the edge after it, in ns."""
    with open(reads_path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["edge_ns", "expected"]:
        raise MeasureError(f"{reads_path}: header is not edge_ns,expected")
    edges = []
    for line, row in enumerate(rows[1:], start=2):
        try:
            edges.append(float(row[0]))
        except (IndexError, ValueError):
            raise MeasureError(f"{reads_path}:{line}: no edge time") from None
    if not 1 <= number <= len(edges):
        raise MeasureError(f"read {number} asked for, {reads_path} has {len(edges)}")
    edge = edges[number - 1]
    following = edges[number] if number < len(edges) else edge + PERIOD_NS
    return edge, following


def read_events(table, vdd, edge_ns):
    """CLK, wordline rise and fall, SAE and Q at half supply after one edge, in ns."""
    t = table["time"]
    half = vdd / 2
    clock = crossing(t, table[ACCESS_SIGNALS["clk"]], half, "rise", after=(edge_ns - 1) / 1e9)
    rises = []
    for name in ACCESS_WORDLINES:
        try:
            rises.append((crossing(t, table[name], half, "rise", after=clock), name))
        except MeasureError:
            continue
    if not rises:
        raise MeasureError(f"no wordline rises after the CLK edge at {edge_ns:g} ns")
    rise, wordline = min(rises)
    fall = crossing(t, table[wordline], half, "fall", after=rise)
    sae = crossing(t, table[ACCESS_SIGNALS["sae"]], half, "rise", after=clock)
    q_before = np.interp(clock, t, table[ACCESS_SIGNALS["q"]])
    q = crossing(t, table[ACCESS_SIGNALS["q"]], half, "fall" if q_before > half else "rise", after=clock)
    events = {"clk": clock, "wl_rise": rise, "wl_fall": fall, "sae": sae, "q": q}
    return {key: value * 1e9 for key, value in events.items()}, wordline


def cmd_access(args):
    plt = pyplot()
    record = run_record("access")
    folder = pathlib.Path(args.dir or run_folder("access") / "spec" / "access" / "tt")
    corners = corners_of()
    vdd = corners["tt"]["vdd"]
    edge, following = read_window(ROOT / "benches" / "access.reads.csv", args.read)
    data = folder / "access.dat"
    progress(f"access: reading {data}, read {args.read} at {edge:g} ns")
    table = read_table(str(data), [*ACCESS_SIGNALS.values(), *ACCESS_WORDLINES])
    events, wordline = read_events(table, vdd, edge)

    # the read's word must sit on the probed wordline and bitline pair
    word = access_schedule().cycles[args.read - 1][1]
    row, column = cell_of(word, 0)
    if wordline != f"v(xdut.wl{row})" or column != 0:
        raise MeasureError(f"read {args.read} is of word {word} (row {row}, column {column}), "
                           f"but {wordline} rose and the plot shows column 0")
    progress("access: " + ", ".join(f"{key} {value - events['clk']:.3f} ns" for key, value in events.items()))

    # zoom on the read
    start, stop = edge - 1.0, min(following - 1.0, events["q"] + 2.0)
    t = table["time"] * 1e9
    shown = (t >= start) & (t <= stop)
    t = t[shown] - events["clk"]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 5.2))
    traces = [
        (axes[0], [("CLK", ACCESS_SIGNALS["clk"]), (f"WL{row}", wordline)]),
        (axes[1], [("BL0", ACCESS_SIGNALS["bl"]), ("BLB0", ACCESS_SIGNALS["blb"])]),
        (axes[2], [("SAE", ACCESS_SIGNALS["sae"]), ("latch X", ACCESS_SIGNALS["x"]), ("latch XB", ACCESS_SIGNALS["xb"])]),
        (axes[3], [("Q0", ACCESS_SIGNALS["q"])]),
    ]
    styles = ["-", "--", ":"]
    for axis, group in traces:
        for index, (label, name) in enumerate(group):
            axis.plot(t, table[name][shown], styles[index], label=label)
        axis.set_ylabel("V")
        axis.set_ylim(-0.1, vdd + 0.1)
        axis.legend(loc="center right", fontsize=7, frameon=False)
        axis.grid(alpha=0.3)

    # bitline differential at SAE
    sense = events["sae"] / 1e9
    split = abs(value_at(table["time"], table[ACCESS_SIGNALS["bl"]], sense)
                - value_at(table["time"], table[ACCESS_SIGNALS["blb"]], sense))
    axes[1].text(events["sae"] - events["clk"] + 0.05, 0.3, f"{split * 1e3:.0f} mV at SAE", fontsize=7)

    # mark the sense instant and the access time
    for axis in axes:
        axis.axvline(events["sae"] - events["clk"], color="grey", linewidth=0.6)
    access = events["q"] - events["clk"]
    axes[3].annotate(f"access {access:.2f} ns", xy=(access, vdd / 2), xytext=(access + 0.3, vdd * 0.3), fontsize=7,
                     arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axes[3].set_xlabel("time from the CLK edge (ns)")
    figure.suptitle(f"Read of word {word} (row {row}, bit 0), read {args.read} of the access bench at "
                    f"{corner_words('tt', corners)}", fontsize=9)
    bottom = caption(figure, f"Made by python3 -m bidrow.plots {args.command} from {run_line(record)}; "
                             f"{netlist_text(folder)}")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, args.out)
    return 0


# ---------------------------------------------------------------- read butterfly


def values_rows(path):
    """Rows of a signoff values.csv as (row, where, value, unit, netlist)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(cell.strip() for cell in row)]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    if [cell.strip() for cell in rows[0]] != VALUE_COLUMNS:
        raise MeasureError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    if len(rows) == 1:
        raise MeasureError(f"{path}: no rows after the header")
    result = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUE_COLUMNS):
            raise MeasureError(f"{path}:{line}: {len(row)} fields, expected {len(VALUE_COLUMNS)}")
        name, where, value, unit, netlist = (cell.strip() for cell in row)
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{line}: not a number: {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{path}:{line}: value out of range: {value!r}")
        result.append((name, where, number, unit, netlist))
    return result


def worst_sample(rows, row="read_snm"):
    """Corner and sample of the lowest value of a row with samples."""
    found = []
    for name, where, value, _, _ in rows:
        if name != row:
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not match:
            raise MeasureError(f"{row}: {where!r} is not 'CORNER sample N'")
        found.append((value, match.group(1), int(match.group(2))))
    if not found:
        raise MeasureError(f"no {row} values")
    value, corner, sample = min(found)
    return corner, sample, value, sum(1 for _, c, _ in found if c == corner)


def cmd_butterfly(args):
    plt = pyplot()
    record = run_record("snm")
    base = pathlib.Path(args.dir or run_folder("snm") / "spec")
    corner, worst, margin, count = worst_sample(values_rows(base / "values.csv"))
    progress(f"butterfly: lowest read SNM {margin:g} mV at {corner} sample {worst} of {count}")
    corners = corners_of()
    vdd = corners[corner]["vdd"]

    figure, axis = plt.subplots(figsize=(4.6, 4.8))
    for sample in range(1, count + 1):
        folder = base / "snm" / f"{corner}_sample_{sample}"
        table = read_table(str(folder / "snm.dat"), ["v(vout_l)", "v(vout_r)"], first=None)
        sweep, left, right = table["sweep"], table["v(vout_l)"], table["v(vout_r)"]
        if sample == worst:
            kept = (sweep, left, right, folder)
            continue
        axis.plot(sweep, left, color="0.6", linewidth=0.4)
        axis.plot(right, sweep, color="0.6", linewidth=0.4)

    # worst sample on top, with its square
    sweep, left, right, folder = kept
    square = worst_square(sweep, left, right)
    if abs(square.side * 1e3 - margin) > 0.5:
        raise MeasureError(f"square of {square.side * 1e3:.2f} mV against the run's {margin:g} mV")
    axis.plot(sweep, left, color="C0", label=f"sample {worst}, Q swept")
    axis.plot(right, sweep, color="C3", label=f"sample {worst}, QB swept")
    axis.add_patch(plt.Rectangle((square.x, square.y), square.side, square.side, fill=False,
                                 edgecolor="black", linewidth=1.0))
    axis.text(square.x + square.side / 2, square.y + square.side / 2, f"{square.side * 1e3:.0f} mV",
              ha="center", va="center", fontsize=7)
    axis.plot([], [], color="0.6", linewidth=0.4, label=f"the other {count - 1} samples")
    axis.set_xlim(0, vdd)
    axis.set_ylim(0, vdd)
    axis.set_aspect("equal")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.legend(loc="upper right", fontsize=7, frameon=False)
    axis.grid(alpha=0.3)
    axis.set_title(f"Read butterfly at {corner_words(corner, corners)},\n{count} mismatch samples, "
                   f"lowest read SNM {margin:.0f} mV")
    bottom = caption(figure, f"Made by python3 -m bidrow.plots {args.command} from {run_line(record)}; "
                             f"{netlist_text(folder)}")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, args.out)
    return 0


# ---------------------------------------------------------------- model against transistors


FIGURE_LINE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>\S+)$")
COMMAND_FIGURE_UNITS = {"model_bl_diff_mv": "mV", "tran_bl_diff_mv": "mV"}


def command_rows(spec_dir, bench="model"):
    """Rows of the figures that a command bench printed in each corner's command.log, as values_rows
    gives them. signoff's values.csv holds only the judged rows, so the model's two differentials
    are read from the bench's own output."""
    spec_dir = pathlib.Path(spec_dir)
    logs = sorted((spec_dir / bench).glob("*/command.log"))
    if not logs:
        raise MeasureError(f"{spec_dir / bench}: no command.log of any corner")
    result = []
    for log in logs:
        corner = log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match or match.group("name") not in COMMAND_FIGURE_UNITS:
                continue
            try:
                number = float(match.group("value"))
            except ValueError:
                raise MeasureError(f"{log}: not a number: {line.strip()!r}") from None
            if not math.isfinite(number):
                raise MeasureError(f"{log}: value out of range: {line.strip()!r}")
            name = match.group("name")
            result.append((name, corner, number, COMMAND_FIGURE_UNITS[name], "macro with the extracted slice"))
    return result


def per_corner(rows, row, corners):
    """Values of one row at each corner, in the order of `corners`."""
    found = {}
    units = set()
    netlists = set()
    for name, where, value, unit, netlist in rows:
        if name != row:
            continue
        if where not in corners:
            raise MeasureError(f"{row}: {where!r} is not a corner of {', '.join(corners)}")
        found.setdefault(where, []).append(value)
        units.add(unit)
        netlists.add(netlist)
    if not found:
        raise MeasureError(f"no {row} values")
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasureError(f"{row} has no value at {', '.join(missing)}")
    if units != {"mV"}:
        raise MeasureError(f"{row} is in {', '.join(sorted(units))}, not mV")
    return {corner: found[corner] for corner in corners}, ", ".join(sorted(netlists))


def cmd_model(args):
    plt = pyplot()
    rows = command_rows(args.values) if pathlib.Path(args.values).is_dir() else values_rows(args.values)
    model, _ = per_corner(rows, args.model_row, CORNERS)
    transistors, netlist = per_corner(rows, args.transistor_row, CORNERS)
    record = run_record("model") if args.record else None

    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    positions = np.arange(len(CORNERS))
    for index, corner in enumerate(CORNERS):
        reference = float(np.mean(transistors[corner]))
        axis.fill_between([index - 0.3, index + 0.3], reference * 0.85, reference * 1.15, color="0.9",
                          label="transistors within 15 %" if index == 0 else None)
        axis.plot([index + 0.1] * len(transistors[corner]), transistors[corner], "s", color="C0",
                  label="transistors" if index == 0 else None)
        axis.plot([index - 0.1] * len(model[corner]), model[corner], "o", color="C3", fillstyle="none",
                  label="model" if index == 0 else None)
        progress(f"model: {corner}, model {', '.join(f'{v:g}' for v in model[corner])} mV, "
                 f"transistors {', '.join(f'{v:g}' for v in transistors[corner])} mV")
    axis.set_xticks(positions, CORNERS)
    axis.set_ylabel("bitline differential at SAE (mV)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=7, frameon=False, loc="lower right")
    axis.set_title("Model against transistors, bitline differential at sense enable")
    source = run_line(record) if record else args.values
    bottom = caption(figure, f"Made by python3 -m bidrow.plots model from {source}; transistor read: {netlist}")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, args.out)
    return 0


# ---------------------------------------------------------------- standby against temperature


def cmd_standby(args):
    plt = pyplot()
    from matplotlib.ticker import NullFormatter, ScalarFormatter

    rows = standby_temp.read_sweep(args.table)
    manifest = pathlib.Path(args.manifest)
    if not manifest.is_file():
        raise MeasureError(f"{manifest} is missing: run make standby-temp")
    record = json.loads(manifest.read_text())
    if not {"command", "commit", "gmin"} <= set(record):
        raise MeasureError(f"{manifest} lacks the command, commit or gmin of the sweep")
    corners = corners_of()
    found = standby_temp.misses(rows)
    if found:
        raise MeasureError("; ".join(found))

    figure, axis = plt.subplots(figsize=(5.2, 3.6))
    for index, corner in enumerate(dict.fromkeys(row["corner"] for row in rows)):
        points = sorted((row["temp"], row["i_standby_ua"] * 1e3) for row in rows if row["corner"] == corner)
        vdd = {row["vdd"] for row in rows if row["corner"] == corner}
        process = corners[corner]["process"] if corner in corners else corner
        axis.semilogy(*zip(*points), "os^v"[index % 4] + "-", label=f"{process}, {min(vdd):g} V")
        for temp, current in points:
            axis.annotate(f"{current:.3g}", (temp, current), textcoords="offset points", xytext=(0, 5),
                          ha="center", fontsize=6)
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.margins(x=0.08, y=0.15)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("standby current (nA)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, frameon=False, loc="upper left")
    axis.set_title("Standby current, whole macro in sleep")
    points = pathlib.Path(args.sweep) / "spec" / standby_temp.BENCH
    if not points.is_dir():
        raise MeasureError(f"{points} is missing")
    cells = netlist_text(min(points.iterdir()))
    first, second = standby_temp.WINDOWS.split(",")
    bottom = caption(figure, f"Made by python3 -m bidrow.plots standby from {run_line(record)}; gmin "
                             f"{record['gmin']} S; current averaged over {second} ns "
                             f"after the operating point, {first} ns agreeing within {standby_temp.SETTLE_PCT:g} %; "
                             f"{cells}")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, args.out)
    return 0


# ---------------------------------------------------------------- timing diagram


def read_pwl(path):
    """Breakpoints (ns, level 0 or 1) of each source in a stimulus file, by pin name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    sources = {}
    for line_no, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = _PWL.match(line)
        if not match:
            raise MeasureError(f"{path}:{line_no}: not a pin source: {line[:60]!r}")
        words = match.group(2).split()
        if len(words) % 2 or not words:
            raise MeasureError(f"{path}:{line_no}: odd number of PWL words")
        points = []
        for at, level in zip(words[::2], words[1::2]):
            time, value = _PWL_POINT.match(at), _PWL_LEVEL.match(level)
            if not (time and value):
                raise MeasureError(f"{path}:{line_no}: not a time and level: {at} {level}")
            points.append((float(time.group(1)), int(value.group(1))))
        if any(b[0] < a[0] for a, b in zip(points, points[1:])):
            raise MeasureError(f"{path}:{line_no}: times go backwards")
        sources[match.group(1).upper()] = points
    if not sources:
        raise MeasureError(f"{path}: no pin sources")
    return sources


def transitions(points):
    """Edges of a PWL source as (start, end, new level)."""
    return [(a[0], b[0], b[1]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def applied_timing(sources):
    """Least setup, hold and sleep times that a stimulus applies, in ns.

    An input is taken as valid from the end of its edge to the start of its next edge, and
    CLK at the middle of its rising edge.
    """
    for pin in ("CLK", "SLEEP"):
        if pin not in sources:
            raise MeasureError(f"no {pin} source")
    inputs = [pin for pin in sources if pin not in ("CLK", "SLEEP")]
    if not inputs:
        raise MeasureError("no address, data or write enable source")
    clocks = [(start + end) / 2 for start, end, level in transitions(sources["CLK"]) if level == 1]
    if not clocks:
        raise MeasureError("CLK never rises")
    edges = [edge for pin in inputs for edge in transitions(sources[pin])]

    # setup and hold of the inputs at each CLK edge
    setup = hold = math.inf
    for clock in clocks:
        before = [end for start, end, _ in edges if start < clock]
        after = [start for start, _, _ in edges if start >= clock]
        if before:
            setup = min(setup, clock - max(before))
        if after:
            hold = min(hold, min(after) - clock)

    # SLEEP against the CLK edges on either side
    to_sleep = from_sleep = math.inf
    for start, end, level in transitions(sources["SLEEP"]):
        if level == 1:
            earlier = [clock for clock in clocks if clock < start]
            if earlier:
                to_sleep = min(to_sleep, start - max(earlier))
        else:
            later = [clock for clock in clocks if clock > end]
            if later:
                from_sleep = min(from_sleep, min(later) - end)
    found = {"setup_ns": setup, "hold_ns": hold, "clk_to_sleep_ns": to_sleep, "sleep_to_clk_ns": from_sleep,
             "period_ns": min(b - a for a, b in zip(clocks, clocks[1:])) if len(clocks) > 1 else math.inf}
    missing = [name for name, value in found.items() if not math.isfinite(value)]
    if missing:
        raise MeasureError(f"the stimulus does not show {', '.join(missing)}")
    return found


def cmd_timing(args):
    plt = pyplot()
    timing = applied_timing(read_pwl(args.stim))
    progress("timing: " + ", ".join(f"{name} {value:.3f}" for name, value in timing.items()))
    if abs(timing["setup_ns"] - SETUP_NS) > 1e-6 or abs(timing["hold_ns"] - HOLD_NS) > 1e-6:
        raise MeasureError(f"{args.stim} applies setup {timing['setup_ns']:.3f} ns and hold {timing['hold_ns']:.3f} ns, "
                           f"against {SETUP_NS} and {HOLD_NS} ns in bidrow/stimulus.py: generate it again")

    # Not to scale: a read, a write, sleep, then a wake and a read.
    figure, axis = plt.subplots(figsize=(7.2, 3.6))
    lanes = ["CLK", "A, D, WE", "Q", "SLEEP"]
    level = {name: 3 - index for index, name in enumerate(lanes)}
    high = 0.6
    stop = 160
    edges = [15, 50, 135]
    setup_mark, hold_mark, ramp = 7.0, 5.0, 0.8

    def wave(name, points):
        axis.plot([p[0] for p in points], [level[name] + high * p[1] for p in points], color="black")

    def bus(name, changes, labels):
        base = level[name]
        for (start, end), label in zip(zip(changes, [*changes[1:], stop]), labels):
            axis.fill([start + ramp, end - ramp, end, end - ramp, start + ramp, start],
                      [base, base, base + high / 2, base + high, base + high, base + high / 2],
                      facecolor="0.85" if label is None else "white", edgecolor="black", linewidth=0.8)
            if label:
                axis.text((start + end) / 2, base + high / 2, label, ha="center", va="center", fontsize=7)

    def span(x0, x1, y, text, below=False):
        axis.annotate("", xy=(x0, y), xytext=(x1, y), arrowprops={"arrowstyle": "<->", "linewidth": 0.6})
        axis.text((x0 + x1) / 2, y + (-0.24 if below else 0.1), text, ha="center", fontsize=7)

    # clock, low through the sleep
    clock = [(0, 0)]
    for edge in edges:
        clock += [(edge - ramp / 2, 0), (edge + ramp / 2, 1), (edge + 12, 1), (edge + 12 + ramp, 0)]
    wave("CLK", clock + [(stop, 0)])

    # inputs valid from setup before each edge to hold after it
    changes, labels = [0], [None]
    for edge, label in zip(edges, ["read", "write", "read"]):
        changes += [edge - setup_mark, edge + hold_mark]
        labels += [label, None]
    bus("A, D, WE", changes, labels)

    # Q changes after each read and holds through the write and the sleep
    access = 8
    bus("Q", [0, edges[0] + access, edges[2] + access], ["", "first read's data, held", "new"])

    # sleep once the write cycle has ended, wake before the last edge
    sleep_rise, sleep_fall = edges[1] + 35, edges[2] - 25
    wave("SLEEP", [(0, 0), (sleep_rise - ramp / 2, 0), (sleep_rise + ramp / 2, 1), (sleep_fall - ramp / 2, 1),
                   (sleep_fall + ramp / 2, 0), (stop, 0)])
    axis.text((sleep_rise + sleep_fall) / 2, level["SLEEP"] + high / 2, "periphery gated", ha="center",
              va="center", fontsize=7)

    # times
    for edge in edges:
        axis.axvline(edge, color="0.7", linewidth=0.5, linestyle=":")
    span(edges[0], edges[1], level["CLK"] + high + 0.08, f"cycle {timing['period_ns']:g} ns")
    span(edges[1] - setup_mark, edges[1], level["A, D, WE"] + high + 0.08, f"setup {timing['setup_ns']:.1f} ns")
    span(edges[1], edges[1] + hold_mark, level["A, D, WE"] - 0.08, f"hold {timing['hold_ns']:.1f} ns", below=True)
    span(edges[0], edges[0] + access, level["Q"] - 0.08, "access", below=True)
    span(edges[1], sleep_rise, level["SLEEP"] + high + 0.08, f"{timing['clk_to_sleep_ns']:.1f} ns")
    span(sleep_fall, edges[2], level["SLEEP"] + high + 0.08, f"{timing['sleep_to_clk_ns']:.1f} ns")

    axis.set_yticks([level[name] + high / 2 for name in lanes], lanes)
    axis.set_xticks([])
    axis.set_xlim(-2, stop + 2)
    axis.set_ylim(-0.4, 4)
    for side in ("top", "right", "bottom"):
        axis.spines[side].set_visible(False)
    axis.set_title("Read, write and sleep (not to scale)")
    bottom = caption(figure, f"Made by python3 -m bidrow.plots timing. Least times that the function bench "
                     f"applies at its pin sources ({args.stim}), "
                     "from the end of an input's edge or the start of its next edge to the middle of CLK's rising "
                     f"edge, checked against the stimulus generator's setup {SETUP_NS:g} ns and hold {HOLD_NS:g} ns.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, args.out)
    return 0


# ---------------------------------------------------------------- command line


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m bidrow.plots", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    part = sub.add_parser("run", help="run a plot's benches through signoff sim into build/plots")
    part.add_argument("name", choices=sorted(RUN_ARGUMENTS))
    part.set_defaults(run=cmd_run)

    part = sub.add_parser("access", help="one read at tt from the access bench")
    part.add_argument("--dir", help="run folder holding access.dat")
    part.add_argument("--read", type=int, default=3, help="read to show, counted from 1 (default 3)")
    part.add_argument("--out", default="doc/read_tt.png")
    part.set_defaults(run=cmd_access)

    part = sub.add_parser("butterfly", help="read butterfly of the worst corner's mismatch samples")
    part.add_argument("--dir", help="spec folder of the snm run")
    part.add_argument("--out", default="doc/read_butterfly.png")
    part.set_defaults(run=cmd_butterfly)

    part = sub.add_parser("model", help="model against transistors at every corner")
    part.add_argument("values", nargs="?", help="values.csv, or the spec folder of a run whose model "
                      "bench printed its figures (default: that of the model run)")
    part.add_argument("--model-row", default="model_bl_diff_mv")
    part.add_argument("--transistor-row", default="tran_bl_diff_mv")
    part.add_argument("--record", action="store_true", help="name the model run under the plot")
    part.add_argument("--out", default="doc/model_bl_diff.png")
    part.set_defaults(run=cmd_model)

    part = sub.add_parser("standby", help="standby current against temperature")
    part.add_argument("--table", default=standby_temp.TABLE)
    part.add_argument("--manifest", default=standby_temp.MANIFEST)
    part.add_argument("--sweep", default=standby_temp.SWEEP, help="signoff sim folder of the sweep")
    part.add_argument("--out", default="doc/standby_temp.png")
    part.set_defaults(run=cmd_standby)

    part = sub.add_parser("timing", help="timing diagram of read, write and sleep")
    part.add_argument("--stim", default="benches/function.stim")
    part.add_argument("--out", default="doc/timing.png")
    part.set_defaults(run=cmd_timing)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    if args.command == "model" and args.values is None:
        args.values = str(run_folder("model") / "spec")
        args.record = True
    try:
        return args.run(args)
    except MeasureError as error:
        progress(f"{args.command}: error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
