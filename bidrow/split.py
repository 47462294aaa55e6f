"""Supply charge and standby current of the Bidrow macro, block by block."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from bidrow.cputime import TIME_LINE
from bidrow.stimulus import STANDBY_WINDOWS_NS
from bidrow.waveform import MeasureError, read_table, window_average

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "bidrow.spice"
OUT = ROOT / "build" / "split"
CONFIG = ROOT / "signoff" / "bidrow.toml"
KIT_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PREFIX = "sky130_fd_sc_hd__"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"

TOP_NAME = "bidrow"
RAILS = ("VDDP", "VDD")
HEADER_BLOCK = "pgate"
HEADER_RAIL = "VDDP"
HEADER_OWN = "VDD less its VDDP out"
SUM_TOLERANCE = 0.01
SETTLE_TOLERANCE = 0.02

# The first write and read start from the preset with the rest of the macro at 0 V and draw
# less than later ones, so they are skipped, as the power bench's average skips them.
SETTLE_CYCLES = 2

_NS = 1e-9
_SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)$", re.IGNORECASE)
_LEVEL = re.compile(r"^\{\s*(?:([0-9.]+)\s*\*\s*)?vdd\s*\}$", re.IGNORECASE)
_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
_PWL = re.compile(r"^\s*(V\S+)\s+(\S+)\s+(\S+)\s+pwl\s*\((.*)\)\s*$", re.IGNORECASE)
_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


@dataclass(frozen=True)
class Mode:
    bench: str
    corner: str
    step_ns: float
    title: str
    start: str


MODES = {
    "charge": Mode("power", "tt", 0.5, "Supply charge by block, one read and one write cycle", " uic"),
    "standby": Mode("standby", "ff_hot", 20.0, "Standby current by block, late in sleep", ""),
}


@dataclass(frozen=True)
class Probe:
    instance: str
    block: str
    rail: str

    @property
    def source(self):
        return f"Vsup_{self.instance}_{self.rail}"

    @property
    def net(self):
        return f"{self.rail}_{self.instance}"

    def column(self, macro):
        return f"i(v.{macro}.{self.source})".lower()


@dataclass(frozen=True)
class Cycle:
    edge: float
    write: bool
    start: float
    end: float


@dataclass
class Row:
    block: str
    instances: int
    supply: str
    values: np.ndarray


@dataclass
class Setup:
    deck: pathlib.Path
    data: pathlib.Path
    probes: list
    unprobed: list
    macro: str
    supply_column: str
    supply_sign: int
    corner: tuple


def progress(message):
    print(message, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- netlist


def _code(line):
    """A line without its inline comment."""
    return re.split(r"\s\$|;", line, maxsplit=1)[0]


def logical_lines(text):
    """Lines of a netlist with '+' continuations joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] = f"{_code(lines[-1]).rstrip()} {stripped[1:].strip()}"
        else:
            lines.append(raw)
    return lines


def tokens_of(line):
    if line.lstrip().startswith("*"):
        return []
    return _code(line).split()


def _is_subckt(tokens, name):
    return [token.lower() for token in tokens[:2]] == [".subckt", name]


def instance_parts(tokens, where):
    """Nodes, cell and parameters of an instance line."""
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = tokens[1 + len(positional):]
    if len(positional) < 2 or any("=" not in token for token in parameters):
        raise MeasureError(f"{where}: instance line is garbled: {' '.join(tokens)}")
    return positional[:-1], positional[-1], parameters


def top_ports(text, name=TOP_NAME):
    for line in logical_lines(text):
        tokens = tokens_of(line)
        if _is_subckt(tokens, name):
            return [token.upper() for token in tokens[2:] if "=" not in token]
    raise MeasureError(f"no .subckt {name} in the netlist")


def rewrite_top(text, name=TOP_NAME):
    """The top level with a current probe in every block instance's supply ports.

    Returns the new netlist, the probes, and the names of the other elements of the top level
    that touch a supply rail, which no probe sees.
    """
    lines = logical_lines(text)
    heads = [i for i, line in enumerate(lines) if _is_subckt(tokens_of(line), name)]
    if not heads:
        raise MeasureError(f"no .subckt {name} in the netlist")
    if len(heads) > 1:
        raise MeasureError(f".subckt {name} is defined {len(heads)} times")
    head = heads[0]
    if "VDD" not in top_ports(text, name):
        raise MeasureError(f".subckt {name} has no VDD port")

    # find the end of the top level
    end = None
    for index in range(head + 1, len(lines)):
        keyword = (tokens_of(lines[index]) or [""])[0].lower()
        if keyword == ".subckt":
            raise MeasureError(f".subckt {name} holds a nested .subckt")
        if keyword == ".ends":
            end = index
            break
    if end is None:
        raise MeasureError(f".subckt {name} has no .ends")

    # move each instance's supply ports onto nets of its own
    body, probes, unprobed, seen = [], [], [], set()
    for line in lines[head + 1:end]:
        tokens = tokens_of(line)
        if not tokens or tokens[0][0] not in "xX":
            if any(token.upper() in RAILS for token in tokens[1:]):
                unprobed.append(tokens[0])
            body.append(line)
            continue
        instance = tokens[0]
        if instance.lower() in seen:
            raise MeasureError(f"instance {instance} appears twice in .subckt {name}")
        seen.add(instance.lower())
        nodes, cell, parameters = instance_parts(tokens, f".subckt {name}")
        for rail in RAILS:
            if rail in (node.upper() for node in nodes):
                probes.append(Probe(instance, cell, rail))
                nodes = [f"{rail}_{instance}" if node.upper() == rail else node for node in nodes]
        body.append(" ".join([instance] + nodes + [cell] + parameters))
    if not probes:
        raise MeasureError(f"no block instance of .subckt {name} is on a supply rail")

    # feed each new net from its rail through a 0 V source
    sources = ["", "* supply probes, one a block instance and rail"]
    sources += [f"{probe.source} {probe.rail} {probe.net} 0" for probe in probes]
    title = ["* Bidrow macro with a current probe in every block supply, from bidrow/split.py"]
    netlist = title + lines[:head + 1] + body + sources + lines[end:]
    return "\n".join(netlist) + "\n", probes, unprobed


def macro_supply(files, ports, name=TOP_NAME):
    """The macro's instance name in a bench, the column of its VDD source, and the sign that
    makes the current drawn from that source positive."""
    instances, sources = [], {}
    for path in files:
        for line in logical_lines(path.read_text()):
            tokens = tokens_of(line)
            if not tokens:
                continue
            if tokens[0][0] in "xX" and tokens[-1].lower() == name:
                instances.append(tokens)
            elif tokens[0][0] in "vV" and len(tokens) >= 3:
                sources[tokens[0].lower()] = (tokens[1].lower(), tokens[2].lower())
    if len(instances) != 1:
        raise MeasureError(f"the bench instantiates {name} {len(instances)} times, not once")
    nodes, _, _ = instance_parts(instances[0], "bench")
    if len(nodes) != len(ports):
        raise MeasureError(f"the bench gives {name} {len(nodes)} nodes for {len(ports)} ports")
    supply = nodes[ports.index("VDD")].lower()
    found = [(source, plus == supply) for source, (plus, minus) in sources.items()
             if {plus, minus} == {supply, "0"}]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} sources feed the macro's VDD net {supply}, not one")
    source, plus_on_supply = found[0]

    # ngspice counts a source's current from its plus node through it, so a supply reads negative
    return instances[0][0].lower(), f"i({source})", -1 if plus_on_supply else 1


# ---------------------------------------------------------------- stimulus


def _value(token, where):
    match = _NUMBER.match(token)
    if not match:
        raise MeasureError(f"{where}: not a number: {token!r}")
    return float(match.group(1)) * _SUFFIX[match.group(2).lower()]


def _level(token, where):
    match = _LEVEL.match(token)
    if match:
        return float(match.group(1) or 1.0)
    if _NUMBER.match(token):
        return _value(token, where)
    raise MeasureError(f"{where}: not a level of vdd: {token!r}")


def read_sources(text):
    """Breakpoints (s, share of vdd) of each PWL source, by its plus node."""
    sources = {}
    for line in logical_lines(text):
        match = _PWL.match(_code(line))
        if not match:
            continue
        name, node = match.group(1), match.group(2).lower()
        values = match.group(4).split()
        if not values or len(values) % 2:
            raise MeasureError(f"{name}: odd number of PWL values")
        times = np.array([_value(token, name) for token in values[0::2]])
        levels = np.array([_level(token, name) for token in values[1::2]])
        if np.any(np.diff(times) < 0):
            raise MeasureError(f"{name}: PWL times go backwards")
        sources[node] = (times, levels)
    if not sources:
        raise MeasureError("no PWL source in the stimulus")
    return sources


def _ramps(times, levels):
    """Start and end of each change of level in a PWL."""
    return [(times[i], times[i + 1], levels[i + 1] > levels[i])
            for i in range(len(times) - 1) if levels[i + 1] != levels[i]]


def cycles(sources, clock="clk_in", write="we_in"):
    """Cycles of a stimulus, each from its inputs' first change up to the next cycle's."""
    for node in (clock, write):
        if node not in sources:
            raise MeasureError(f"the stimulus has no source on {node}")
    ramps = _ramps(*sources[clock])
    edges = np.array([(start + end) / 2 for start, end, rising in ramps if rising])
    if len(edges) < 2:
        raise MeasureError(f"the stimulus has {len(edges)} rising clock edges, at least 2 needed")
    period = float(np.min(np.diff(edges)))

    # lead every edge by the earliest input change in the half period before any edge
    lead = 0.0
    for node, (times, levels) in sources.items():
        if node == clock:
            continue
        for start, _, _ in _ramps(times, levels):
            ahead = edges - start
            ahead = ahead[(ahead >= 0) & (ahead < period / 2)]
            if ahead.size:
                lead = max(lead, float(ahead.max()))

    starts = np.round((edges - lead) / _NS, 6) * _NS
    ends = np.append(starts[1:], starts[-1] + edges[-1] - edges[-2])
    enable = np.interp(edges, *sources[write]) > 0.5
    return [Cycle(float(edge), bool(high), float(start), float(end))
            for edge, high, start, end in zip(edges, enable, starts, ends)]


def measured_cycles(all_cycles, skip=SETTLE_CYCLES):
    """The first read and the first write after the settling cycles."""
    later = all_cycles[skip:]
    read = next((cycle for cycle in later if not cycle.write), None)
    write = next((cycle for cycle in later if cycle.write), None)
    if read is None or write is None:
        raise MeasureError(f"the stimulus has no read and write after its first {skip} cycles")
    return read, write


def sleep_level(sources, until, sleep="sleep_in"):
    """Fail unless SLEEP is high from the start up to a time."""
    if sleep not in sources:
        raise MeasureError(f"the stimulus has no source on {sleep}")
    times, levels = sources[sleep]
    points = np.concatenate(([0.0, until], times[times < until]))
    if np.any(np.interp(points, times, levels) < 0.5):
        raise MeasureError(f"SLEEP is not high throughout 0 to {until / _NS:g} ns")


def parse_windows(text):
    """Successive windows "T0:T1,T1:T2,..." in ns, returned in seconds."""
    windows = []
    for part in text.split(","):
        bounds = part.split(":")
        if len(bounds) != 2:
            raise MeasureError(f"window {part!r} is not T0:T1")
        start, end = (_value(bound.strip(), f"window {part!r}") * _NS for bound in bounds)
        if not end > start:
            raise MeasureError(f"window {part!r} does not end after it starts")
        windows.append((start, end))
    if len(windows) < 2:
        raise MeasureError("two successive windows are needed to see that the current settled")
    return windows


# ---------------------------------------------------------------- integration


def charge(time, current, start, end):
    """Charge of a current over a window, by the trapezoidal rule on the samples."""
    return window_average(time, current, start, end) * (end - start)


def block_rows(probes, values):
    """Rows of figures by block and rail, and the header's output on VDDP.

    values holds each probe's figure in each window. The header block's two rails are folded
    into one row, its VDD less what leaves on VDDP, because the blocks on VDDP count the rest.
    """
    rows, header = {}, None
    for probe, figures in zip(probes, values):
        figures = np.asarray(figures, dtype=float)
        supply = probe.rail
        if probe.block == HEADER_BLOCK:
            supply = HEADER_OWN
            if probe.rail == HEADER_RAIL:
                header = -figures if header is None else header - figures
        row = rows.setdefault((probe.block, supply), Row(probe.block, 0, supply, 0 * figures))
        row.values = row.values + figures
    if header is None:
        raise MeasureError(f"no {HEADER_BLOCK} instance is on {HEADER_RAIL}")

    # count each block's instances once, whatever its rails
    for row in rows.values():
        row.instances = len({probe.instance for probe in probes if probe.block == row.block})
    return list(rows.values()), header


def check_sum(rows, total, labels):
    """The sum of the rows, which must equal the macro's own figure in every window."""
    blocks = sum(row.values for row in rows)
    for label, mine, macro in zip(labels, blocks, total):
        if abs(mine - macro) > SUM_TOLERANCE * abs(macro):
            raise MeasureError(
                f"{label}: the blocks add up to {mine:.6g}, the macro's VDD source gives "
                f"{macro:.6g}, more than {100 * SUM_TOLERANCE:g} % apart"
            )
    return blocks


# ---------------------------------------------------------------- deck


def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None


def corner_of(name, config=CONFIG):
    """Process, supply and temperature of a corner of the sign-off configuration."""
    data = _toml(config)
    corners = list(data.get("corner", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners += _toml(ROOT / include).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return corner["process"], float(corner["vdd"]), float(corner["temp"])
    raise MeasureError(f"corner {name} is not in {config.name} or the files it includes")


def leaf_cells(config=CONFIG, extracted=ROOT / "build" / "extracted"):
    """The netlists of the configuration's cells: a drawn cell's extraction, which must exist,
    else the schematic of its [[cell]] entry or of the [library] pattern."""
    data = _toml(config)
    library = data.get("library", {})
    cells, pattern = library.get("cells"), library.get("schematic")
    if not cells or not pattern:
        raise MeasureError(f"{config.name} lists no [library] cells with a schematic")
    entries = {entry.get("name"): entry for entry in data.get("cell", [])}
    paths = []
    for cell in cells:
        entry = entries.get(cell, {})
        if entry.get("layout"):
            netlist = extracted / f"{cell}.spice"
            if not netlist.is_file():
                raise MeasureError(
                    f"{cell} is drawn but {netlist} does not exist: run signoff extract first"
                )
            paths.append(netlist)
            continue
        schematic = entry.get("schematic", pattern)
        for item in [schematic] if isinstance(schematic, str) else schematic:
            paths.append(ROOT / item.format(cell=cell))
    return paths


def drawn_cells(config=CONFIG):
    """Names of the cells that the configuration simulates from their layout."""
    return [entry["name"] for entry in _toml(config).get("cell", []) if entry.get("layout")]


def bench_includes(deck):
    """Files that a bench deck includes, with $ROOT filled in."""
    files = []
    for line in deck.read_text().splitlines():
        match = _INCLUDE.match(line)
        if match:
            files.append(pathlib.Path(match.group(1).replace("$ROOT", str(ROOT))))
    return files


def kit_cells(names, library):
    """The kit's standard cells of those names, copied out of its SPICE library."""
    lines = library.read_text().splitlines()
    found = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] in names:
            end = next(i for i in range(index, len(lines)) if lines[i].lower().startswith(".ends"))
            found[tokens[1]] = "\n".join(lines[index:end + 1])
    missing = sorted(set(names) - set(found))
    if missing:
        raise MeasureError(f"{library}: no subcircuit {', '.join(missing)}")
    return "\n\n".join(found[name] for name in sorted(found)) + "\n"


def write_deck(mode_name, stop, netlist=TOP, out=OUT):
    """Write the probed top level, the bench's kit cells and the deck into a run folder of the
    mode's own, so that both modes can run at once."""
    mode = MODES[mode_name]
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{netlist}: cannot read the top level: {error}") from None
    probed, probes, unprobed = rewrite_top(text)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    out = out / mode_name
    out.mkdir(parents=True, exist_ok=True)
    (out / "bidrow.spice").write_text(probed)

    # take the bench's own includes, with the probed top level in place of the netlist
    bench = ROOT / "benches" / f"{mode.bench}.sp"
    includes = bench_includes(bench)
    if TOP not in includes:
        raise MeasureError(f"{bench.name} does not include {TOP.relative_to(ROOT)}")
    levels = [out / "bidrow.spice" if path == TOP else path
              for path in includes if path.suffix == ".spice"]
    harness = [path for path in includes if path.suffix != ".spice"]
    for path in leaf_cells() + levels + harness:
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    macro, supply_column, supply_sign = macro_supply(harness, top_ports(text))

    # copy out the kit cells that the harness uses
    used = sorted({name for path in harness
                   for name in re.findall(rf"{KIT_PREFIX}\w+", path.read_text())})
    cells = kit_cells(used, pathlib.Path(pdk) / KIT_CELLS)
    (out / "cells.spice").write_text(f"* Kit cells of the {mode.bench} bench\n{cells}")

    process, vdd, temp = corner_of(mode.corner)
    columns = [supply_column] + [probe.column(macro) for probe in probes]
    data = out / f"{mode_name}.dat"

    # run 1 ps past the last window, which the printed times could otherwise round short of
    end_ns = stop / _NS + 0.001
    lines = [
        f"* {mode.title}, {mode.bench} bench stimulus at {mode.corner}",
        "",
        f".lib {pathlib.Path(pdk) / KIT_MODELS} {process}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        '.include "cells.spice"',
        "",
    ]
    lines += [f'.include "{path}"' for path in leaf_cells() + levels]
    lines += [
        "",
        "* integrate with Gear, which keeps the supply current free of the trapezoidal ringing",
        ".option method=gear",
        "",
    ]
    lines += [f'.include "{path}"' for path in harness]
    lines += [
        "",
        ".save " + " ".join(columns),
        "",
        ".control",
        f"tran {mode.step_ns:g}n {end_ns:.3f}n{mode.start}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data.name} " + " ".join(columns),
        "rusage time",
        ".endc",
        "",
        ".end",
    ]
    deck = out / f"{mode_name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    corner = (mode.corner, process, vdd, temp)
    return Setup(deck, data, probes, unprobed, macro, supply_column, supply_sign, corner)


# ---------------------------------------------------------------- simulation


def simulate(deck):
    """Run ngspice on one thread in the deck's folder; return its CPU and analysis seconds."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{deck.stem}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, check=False)
        except FileNotFoundError:
            raise MeasureError("ngspice is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # check that it ran to the end
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed with status {result.returncode}, see {log}")
    errors = [line.strip() for line in text.splitlines() if _ERROR.match(line)]
    if errors:
        raise MeasureError(f"ngspice reported {errors[0]!r}, see {log}")
    analysis = TIME_LINE.findall(text)
    if not analysis:
        raise MeasureError(f"ngspice printed no analysis time, see {log}")
    return cpu, sum(float(value) for value in analysis)


def read_currents(path, setup, stop):
    """Time, the macro's drawn current and each probe's drawn current."""
    columns = [setup.supply_column] + [probe.column(setup.macro) for probe in setup.probes]
    table = read_table(path, columns)
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(
            f"{path}: the data end at {table['time'][-1] / _NS:g} ns, before {stop / _NS:g} ns"
        )
    total = setup.supply_sign * table[setup.supply_column]
    return table["time"], total, [table[column] for column in columns[1:]]


# ---------------------------------------------------------------- tables


def _markdown(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def _share(value, total):
    return f"{100 * value / total:.1f} %" if total else "n/a"


def _with_totals(rows, header, blocks, total):
    return rows + [
        Row("sum of the blocks", 0, "", blocks),
        Row("macro VDD source", 0, "VDD", total),
        Row("header, out of pgate", 1, HEADER_RAIL, header),
    ]


def charge_table(rows, header, blocks, total):
    body = []
    for row in _with_totals(rows, header, blocks, total):
        cells = [row.block, str(row.instances or ""), row.supply]
        for value, whole in zip(row.values, blocks):
            cells += [f"{value * 1e12:.4f}", _share(value, whole)]
        body.append(cells)
    headings = ["Block", "Instances", "Supply", "Read (pC)", "Read share", "Write (pC)",
                "Write share"]
    return _markdown(headings, body)


def standby_table(rows, header, blocks, total, windows):
    body = []
    for row in _with_totals(rows, header, blocks, total):
        cells = [row.block, str(row.instances or ""), row.supply]
        cells += [f"{value * 1e9:.3f}" for value in row.values]
        cells.append(_share(row.values[-1], blocks[-1]))
        body.append(cells)
    spans = [f"{start / 1e-6:g} to {end / 1e-6:g} us (nA)" for start, end in windows]
    return _markdown(["Block", "Instances", "Supply"] + spans + ["Share"], body)


def provenance(setup, cpu, analysis, netlist):
    """Which netlist, commit and corner made a table, and the CPU time it took."""
    corner, process, vdd, temp = setup.corner
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        commit, changed = "unknown", ""
    state = f"commit {commit}"
    if changed:
        state += " with uncommitted changes in spice/ or benches/"
    name = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    drawn = drawn_cells()
    kind = f"Simulation with the extracted {', '.join(drawn)}" if drawn else "Schematic simulation"
    return (
        f"{kind} of {name} at {state}, {corner} ({process}, {vdd:g} V, {temp:g} C), "
        f"ngspice on one thread, {cpu:.0f} s of CPU time ({analysis:.0f} s of analysis)."
    )


# ---------------------------------------------------------------- modes


def _split(setup, windows, measure, labels):
    """Each block's figure in each window, checked against the macro's VDD source."""
    time, total, currents = read_currents(setup.data, setup, windows[-1][1])
    values = [[measure(time, current, *window) for window in windows] for current in currents]
    macro = np.array([measure(time, total, *window) for window in windows])
    rows, header = block_rows(setup.probes, values)
    try:
        blocks = check_sum(rows, macro, labels)
    except MeasureError as error:
        if setup.unprobed:
            error = f"{error}; no probe sees {', '.join(setup.unprobed)} on a rail of the top level"
        raise MeasureError(str(error)) from None
    return time, total, rows, header, blocks, macro


def run_charge(args):
    mode = MODES["charge"]
    stimulus = ROOT / "benches" / f"{mode.bench}.stim"
    progress(f"charge: cycles from {stimulus.relative_to(ROOT)}")
    all_cycles = cycles(read_sources(stimulus.read_text()))
    read, write = measured_cycles(all_cycles, args.skip)
    for kind, cycle in (("read", read), ("write", write)):
        progress(f"charge: {kind} edge at {cycle.edge / _NS:g} ns, "
                 f"window {cycle.start / _NS:g} to {cycle.end / _NS:g} ns")

    setup = write_deck("charge", max(read.end, write.end), args.netlist, args.out)
    progress(f"charge: {len(setup.probes)} probes, ngspice on {setup.deck.relative_to(ROOT)}")
    cpu, analysis = simulate(setup.deck)
    progress(f"charge: ngspice took {cpu:.1f} s of CPU time")

    windows = [(read.start, read.end), (write.start, write.end)]
    time, total, rows, header, blocks, macro = _split(setup, windows, charge, ["read", "write"])

    # show how the cycles before the measured ones settled
    for cycle in all_cycles:
        if cycle.end <= time[-1]:
            drawn = charge(time, total, cycle.start, cycle.end)
            kind = "write" if cycle.write else "read"
            progress(f"charge: {kind} at {cycle.edge / _NS:g} ns draws {drawn * 1e12:.4f} pC")

    table = charge_table(rows, header, blocks, macro)
    note = (
        f"Read cycle from {read.start / _NS:g} to {read.end / _NS:g} ns and write cycle from "
        f"{write.start / _NS:g} to {write.end / _NS:g} ns of the power bench's stimulus, from its "
        f"preset with uic. {provenance(setup, cpu, analysis, args.netlist)}"
    )
    return mode, table, note


def run_standby(args):
    mode = MODES["standby"]
    if args.windows:
        windows = parse_windows(args.windows)
    else:
        windows = [(start * _NS, end * _NS) for start, end in STANDBY_WINDOWS_NS]
    windows = windows[-2:]
    stimulus = ROOT / "benches" / f"{mode.bench}.stim"
    progress(f"standby: SLEEP from {stimulus.relative_to(ROOT)}")
    sleep_level(read_sources(stimulus.read_text()), windows[-1][1])

    setup = write_deck("standby", windows[-1][1], args.netlist, args.out)
    progress(f"standby: {len(setup.probes)} probes, ngspice on {setup.deck.relative_to(ROOT)}")
    cpu, analysis = simulate(setup.deck)
    progress(f"standby: ngspice took {cpu:.1f} s of CPU time")

    labels = [f"window {start / _NS:g} to {end / _NS:g} ns" for start, end in windows]
    _, _, rows, header, blocks, macro = _split(setup, windows, window_average, labels)

    # check that the macro's current has settled
    settle = abs(macro[1] - macro[0]) / abs(macro[1])
    progress(f"standby: {macro[0] * 1e9:.3f} nA, then {macro[1] * 1e9:.3f} nA")
    if settle > SETTLE_TOLERANCE:
        raise MeasureError(
            f"the last two windows are {100 * settle:.2f} % apart, more than "
            f"{100 * SETTLE_TOLERANCE:g} %: the current has not settled, so take later windows"
        )

    table = standby_table(rows, header, blocks, macro, windows)
    note = (
        f"Mean currents over two successive windows of sleep of the standby bench's stimulus, "
        f"from the operating point with its preset held, {100 * settle:.2f} % apart. "
        f"{provenance(setup, cpu, analysis, args.netlist)}"
    )
    return mode, table, note


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m bidrow.split", description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, default=TOP,
                        help="top level (default: spice/bidrow.spice)")
    parser.add_argument("--out", type=pathlib.Path, default=OUT,
                        help="run folder (default: build/split)")
    sub = parser.add_subparsers(dest="mode", required=True)

    p = sub.add_parser("charge", help="charge of one read and one write cycle at tt")
    p.add_argument("--skip", type=int, default=SETTLE_CYCLES,
                   help=f"cycles left to settle first (default: {SETTLE_CYCLES})")
    p.set_defaults(run=run_charge)

    p = sub.add_parser("standby", help="standby current late in sleep at ff_hot")
    p.add_argument("--windows", help="successive windows in ns, the last two measured "
                   "(default: the standby bench's, 500:1500,1500:2500)")
    p.set_defaults(run=run_standby)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    args.netlist = args.netlist.resolve()
    args.out = args.out.resolve()
    try:
        mode, table, note = args.run(args)
    except MeasureError as error:
        progress(f"{args.mode}: error: {error}")
        return 1
    report = args.out / f"{args.mode}.md"
    report.write_text(f"# {mode.title}\n\n{table}\n\n{note}\n")
    print(f"{table}\n\n{note}")
    progress(f"{args.mode}: table written to {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
