"""Post-processing of the Bidrow benches."""

import argparse
import csv
import math
import os
import re
import sys

from bidrow.bits import Read, count_places, logic_level
from bidrow.snm import butterfly
from bidrow.waveform import MeasureError, crossing, read_table, value_at, window_average

# The macro's organisation: the number of words and of data bits per word.
WORDS = 32
BITS = 8
Q_NAMES = [f"v(q{b})" for b in range(BITS)]

FUNCTION_PATTERNS = ("unique", "checker", "inverse", "data")
STANDBY_PATTERNS = ("retained",)
FUNCTION_FIGURES = (
    ("bits_ok", ("checker", "inverse")),
    ("unique_ok", ("unique",)),
    ("data_ok", ("data",)),
)
STROBE_HEADER = ["time_ns", "pattern", "word", "expected"]
READS_HEADER = ["edge_ns", "expected"]

# Nanoseconds per second. Times given in ns are divided by it, which lands exactly on the
# value that ngspice's printed seconds parse to (200 / 1e9 == 2e-07, while 200 * 1e-9 is not).
_NS_PER_S = 1e9
_INTEGER = re.compile(r"^[+-]?\d+$")
_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def _float(token, where):
    token = token.strip()
    if not _NUMBER.match(token):
        raise MeasureError(f"{where}: not a number: {token!r}")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value out of range: {token!r}")
    return value


def _int(token, where):
    token = token.strip()
    if not _INTEGER.match(token):
        raise MeasureError(f"{where}: not a decimal integer: {token!r}")
    return int(token)


def run_dir(args):
    folder = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def supply(args):
    """Vdd from --vdd, else from SIGNOFF_VDD."""
    if args.vdd is not None:
        text, where = args.vdd, "--vdd"
    elif os.environ.get("SIGNOFF_VDD"):
        text, where = os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"
    else:
        raise MeasureError("no supply voltage: pass --vdd or set SIGNOFF_VDD")
    vdd = _float(text, where)
    if vdd <= 0:
        raise MeasureError(f"{where}: supply {vdd} V is not positive")
    return vdd


def input_path(name, folder):
    """A CSV given on the command line: as given (relative to the working folder), else inside
    the run folder."""
    if os.path.isabs(name) or os.path.isfile(name):
        if not os.path.isfile(name):
            raise MeasureError(f"{name}: file not found")
        return name
    inside = os.path.join(folder, name)
    if os.path.isfile(inside):
        return inside
    raise MeasureError(f"{name}: file not found (nor in {folder})")


def _csv_rows(path, header):
    try:
        with open(path, "r", encoding="ascii", newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from None
    numbered = [(i + 1, row) for i, row in enumerate(rows) if any(cell.strip() for cell in row)]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    if [cell.strip() for cell in numbered[0][1]] != header:
        raise MeasureError(f"{path}: header is not {','.join(header)}")
    body = numbered[1:]
    if not body:
        raise MeasureError(f"{path}: no rows after the header")
    for line_no, row in body:
        if len(row) != len(header):
            raise MeasureError(f"{path}:{line_no}: {len(row)} fields, expected {len(header)}")
    return body


def read_strobes(path, patterns):
    """Strobes (time in s, pattern, word, expected value) of a strobes CSV."""
    strobes = []
    for line_no, row in _csv_rows(path, STROBE_HEADER):
        where = f"{path}:{line_no}"
        time = _float(row[0], where) / _NS_PER_S
        pattern = row[1].strip()
        if pattern not in patterns:
            raise MeasureError(f"{where}: pattern {pattern!r} is not one of {', '.join(patterns)}")
        word = _int(row[2], where)
        if not 0 <= word < WORDS:
            raise MeasureError(f"{where}: word {word} outside 0..{WORDS - 1}")
        expected = _int(row[3], where)
        if not 0 <= expected < (1 << BITS):
            raise MeasureError(f"{where}: expected value {expected} outside 0..{(1 << BITS) - 1}")
        strobes.append((time, pattern, word, expected))
    return strobes


def sample_reads(table, strobes, vdd):
    """Reads of the Q outputs at each strobe time."""
    times = [s[0] for s in strobes]
    samples = [value_at(table["time"], table[name], times) for name in Q_NAMES]
    reads = []
    for i, (_, pattern, word, expected) in enumerate(strobes):
        observed = tuple(logic_level(samples[b][i], vdd) for b in range(BITS))
        reads.append(Read(pattern, word, expected, observed))
    return reads


def parse_window(text):
    """A window "T0:T1" in ns, returned in seconds."""
    parts = text.split(":")
    if len(parts) != 2:
        raise MeasureError(f"window {text!r} is not T0:T1")
    t0 = _float(parts[0], f"window {text!r}") / _NS_PER_S
    t1 = _float(parts[1], f"window {text!r}") / _NS_PER_S
    if not t1 > t0:
        raise MeasureError(f"window {text!r} does not end after it starts")
    return t0, t1


def supply_current(table, window, what):
    mean = window_average(table["time"], table["i_vdd"], *window)
    if not mean > 0:
        raise MeasureError(
            f"{what}: mean i_vdd {mean:.6g} A is not positive; the bench must write the current "
            "drawn from the supply as a positive i_vdd"
        )
    return mean


def cmd_function(args):
    folder = run_dir(args)
    vdd = supply(args)
    strobes_path = input_path(args.strobes, folder)
    progress(f"function: strobes {strobes_path}")
    strobes = read_strobes(strobes_path, FUNCTION_PATTERNS)
    data_path = os.path.join(folder, args.data)
    progress(f"function: reading {data_path}")
    table = read_table(data_path, Q_NAMES)
    progress(f"function: sampling {len(strobes)} reads at vdd {vdd:g} V")
    reads = sample_reads(table, strobes, vdd)

    # print a figure only for the patterns that the bench reads
    present = {pattern for _, pattern, _, _ in strobes}
    figures = []
    for name, patterns in FUNCTION_FIGURES:
        if present & set(patterns):
            figures.append((name, count_places(reads, patterns)))
    if not figures:
        raise MeasureError(f"{strobes_path}: no read to judge")
    return figures


# ngspice notes that mean the operating point was not solved as a DC point
_NO_OPERATING_POINT = (
    (re.compile(r"transient op started", re.IGNORECASE), "ngspice fell back to a transient operating point"),
    (re.compile(r"operating point simulation skipped", re.IGNORECASE), "the operating point was skipped (uic)"),
)


def check_log(path):
    """Refuse a run whose operating point was not a DC solution."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if "Initial Transient Solution" not in text:
        raise MeasureError(f"{path}: no initial transient solution in the log")
    for pattern, meaning in _NO_OPERATING_POINT:
        if pattern.search(text):
            raise MeasureError(f"{path}: {meaning}")


def cmd_standby(args):
    folder = run_dir(args)
    vdd = supply(args)
    window = parse_window(args.window)

    # the sleep state must come from a DC operating point
    log = os.path.join(folder, "run.log")
    progress(f"standby: checking {log}")
    check_log(log)
    strobes_path = input_path(args.strobes, folder)
    progress(f"standby: strobes {strobes_path}")
    strobes = read_strobes(strobes_path, STANDBY_PATTERNS)
    data_path = os.path.join(folder, "standby.dat")
    progress(f"standby: reading {data_path}")
    table = read_table(data_path, ["i_vdd"] + Q_NAMES)
    current = supply_current(table, window, "standby window")
    progress(f"standby: window mean {current:.6g} A")
    reads = sample_reads(table, strobes, vdd)
    return [
        ("i_standby_ua", current * 1e6),
        ("retained_bits", count_places(reads, "retained")),
    ]


def cmd_power(args):
    folder = run_dir(args)
    window = parse_window(args.window)
    data_path = os.path.join(folder, "power.dat")
    progress(f"power: reading {data_path}")
    table = read_table(data_path, ["i_vdd"])
    return [("i_avg_ua", supply_current(table, window, "power window") * 1e6)]


def read_edges(path):
    """Reads (CLK edge time in s, expected bit) of a reads CSV."""
    reads = []
    for line_no, row in _csv_rows(path, READS_HEADER):
        where = f"{path}:{line_no}"
        edge = _float(row[0], where) / _NS_PER_S
        expected = _int(row[1], where)
        if expected not in (0, 1):
            raise MeasureError(f"{where}: expected bit {expected} is not 0 or 1")
        reads.append((edge, expected))
    return reads


def cmd_access(args):
    folder = run_dir(args)
    vdd = supply(args)
    reads_path = input_path(args.reads, folder)
    progress(f"access: reads {reads_path}")
    reads = read_edges(reads_path)
    data_path = os.path.join(folder, "access.dat")
    progress(f"access: reading {data_path}")
    names = {"clk": args.clk, "q": args.q, "sae": args.sae, "bl": args.bl, "blb": args.blb}
    if args.x or args.xb:
        if not (args.x and args.xb):
            raise MeasureError("give both latch nodes, --x and --xb, or neither")
        names.update(x=args.x, xb=args.xb)
    wordlines = [name for name in (args.wl or "").split(",") if name]
    table = read_table(data_path, list(names.values()) + wordlines)
    table.update({key: table[name] for key, name in names.items()})
    t = table["time"]
    half = 0.5 * vdd
    figures = []
    for edge, expected in reads:
        t_clk = crossing(t, table["clk"], half, "rise", after=edge - 1 / _NS_PER_S)
        t_q = crossing(t, table["q"], half, "rise" if expected else "fall", after=t_clk)
        t_sae = crossing(t, table["sae"], half, "rise", after=t_clk)
        diff = abs(value_at(t, table["bl"], t_sae) - value_at(t, table["blb"], t_sae))
        progress(
            f"access: edge {edge * _NS_PER_S:g} ns, CLK {t_clk * _NS_PER_S:.4f} ns, "
            f"Q {t_q * _NS_PER_S:.4f} ns"
        )
        figures.append(("t_access_ns", (t_q - t_clk) * _NS_PER_S))
        figures.append(("bl_diff_mv", diff * 1e3))
        if "x" in names:
            latch = abs(value_at(t, table["x"], t_sae) - value_at(t, table["xb"], t_sae))
            figures.append(("latch_diff_mv", latch * 1e3))
        report_wordline(t, table, wordlines, t_clk, t_sae, half)
    return figures


def report_wordline(t, table, wordlines, t_clk, t_sae, half):
    """Prints when the read's wordline (the first of `wordlines` to rise after CLK) rises and
    falls, relative to CLK, beside SAE."""
    rises = []
    for name in wordlines:
        try:
            rises.append((crossing(t, table[name], half, "rise", after=t_clk), name))
        except MeasureError:
            continue
    if not rises:
        if wordlines:
            raise MeasureError(f"no wordline of {', '.join(wordlines)} rises after CLK")
        return
    t_rise, name = min(rises)
    t_fall = crossing(t, table[name], half, "fall", after=t_rise)
    progress(
        f"access: {name} rises {(t_rise - t_clk) * _NS_PER_S:.4f} ns, SAE "
        f"{(t_sae - t_clk) * _NS_PER_S:.4f} ns, {name} falls {(t_fall - t_clk) * _NS_PER_S:.4f} ns"
        " after CLK"
    )


def _cmd_margin(args, file_name, figure):
    folder = run_dir(args)
    vdd = supply(args)
    data_path = os.path.join(folder, file_name)
    progress(f"{args.command}: reading {data_path}")
    table = read_table(data_path, ["v(vout_l)", "v(vout_r)"], first=None)
    sweep = table["sweep"]
    # The butterfly must span the rails; allow one percent of the supply for the sweep's ends.
    if sweep.min() > 0.01 * vdd or sweep.max() < 0.99 * vdd:
        raise MeasureError(
            f"{data_path}: sweep {sweep.min():.4g}..{sweep.max():.4g} V does not span 0..{vdd:g} V"
        )
    result = butterfly(sweep, table["v(vout_l)"], table["v(vout_r)"])
    progress(
        f"{args.command}: lobes {result.upper_left * 1e3:.2f} mV and "
        f"{result.lower_right * 1e3:.2f} mV"
    )
    return [(figure, result.snm * 1e3 + 0.0)]  # adding 0.0 prints -0.0 as 0


def cmd_snm(args):
    return _cmd_margin(args, "snm.dat", "read_snm_mv")


def cmd_hold(args):
    return _cmd_margin(args, "hold.dat", "hold_snm_mv")


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m bidrow.post", description=__doc__.split("\n")[0]
    )
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder holding the data files (default: $SIGNOFF_DIR)")
    with_vdd = argparse.ArgumentParser(add_help=False)
    with_vdd.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("function", parents=[common, with_vdd], help="bits read back right")
    p.add_argument("--strobes", required=True, help="CSV time_ns,pattern,word,expected")
    p.add_argument("--data", default="function.dat", help="Q waveforms in the run folder")
    p.set_defaults(run=cmd_function)

    p = sub.add_parser("standby", parents=[common, with_vdd], help="standby current, retention")
    p.add_argument("--window", required=True, help="window in ns: T0:T1")
    p.add_argument("--strobes", required=True, help="CSV time_ns,pattern,word,expected")
    p.set_defaults(run=cmd_standby)

    p = sub.add_parser("power", parents=[common], help="average supply current")
    p.add_argument("--window", required=True, help="window in ns: T0:T1")
    p.set_defaults(run=cmd_power)

    p = sub.add_parser("access", parents=[common, with_vdd], help="access time, bitline split")
    p.add_argument("--reads", required=True, help="CSV edge_ns,expected")
    for probe in ("clk", "q", "sae", "bl", "blb"):
        p.add_argument(f"--{probe}", default=f"v({probe})", help=f"column of {probe} in access.dat")
    p.add_argument("--x", help="column of the sense amplifier's latch node on the BL side")
    p.add_argument("--xb", help="column of the sense amplifier's latch node on the BLB side")
    p.add_argument("--wl", help="columns of the read wordlines, with commas, for the timing report")
    p.set_defaults(run=cmd_access)

    p = sub.add_parser("snm", parents=[common, with_vdd], help="read noise margin from snm.dat")
    p.set_defaults(run=cmd_snm)

    p = sub.add_parser("hold", parents=[common, with_vdd], help="hold noise margin from hold.dat")
    p.set_defaults(run=cmd_hold)
    return parser


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = args.run(args)
        for name, value in figures:
            if not isinstance(value, int) and not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as exc:
        progress(f"{args.command}: error: {exc}")
        return 1
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    progress(f"{args.command}: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
