"""Figures of the BIST flow: clock period, derate and slack from OpenSTA, routed DRC violations."""

import argparse
import pathlib
import re
import sys

from bidrow.waveform import MeasureError

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SECTIONS = ("library", "parasitics", "constraints", "setup", "hold", "end")

# Liberty operating conditions of each report: process, supply (V) and temperature (C)
# A corner's figures are the worst over its temperatures.
CONDITIONS = {
    "slow": {"cold": ("ss", 1.60, -40.0), "hot": ("ss", 1.60, 100.0)},
    "fast": {"cold": ("ff", 1.95, -40.0), "hot": ("ff", 1.95, 100.0)},
}

LIBRARY = re.compile(rf"^library (\S+) process {NUMBER} voltage ({NUMBER}) temperature ({NUMBER})$")
LIBRARY_PROCESS = re.compile(r"__([a-z]{2})_n?\d+C_\d+v\d+$")
SECTION_LINE = re.compile(r"^== (\w+)$")
TOOL_MESSAGE = re.compile(r"^(Error|Warning)\b")
UNANNOTATED = re.compile(r"^unannotated loaded drivers (\d+)\b")
CLOCK = re.compile(rf"^create_clock -name (\S+) -period ({NUMBER}) ")
DERATE = re.compile(r"^set_timing_derate\b(.*)$")
WORST = {
    "setup": re.compile(rf"^worst slack max ({NUMBER})$"),
    "hold": re.compile(rf"^worst slack min ({NUMBER})$"),
}
PATH_SLACK = re.compile(r"^\s*" + NUMBER + r"\s+slack \((MET|VIOLATED)\)$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text(errors="replace")


def split_sections(text, source):
    """Lines of each section of a report written by flow/run.sh, in the order given there."""
    sections = {}
    current = None
    for line in text.splitlines():
        if TOOL_MESSAGE.match(line):
            raise MeasureError(f"{source}: OpenSTA reported {line.strip()!r}")
        match = SECTION_LINE.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise MeasureError(f"{source}: section {current} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            raise MeasureError(f"{source}: unexpected line before the first section: {line!r}")
    if tuple(sections) != SECTIONS:
        raise MeasureError(f"{source}: sections {list(sections)}, expected {list(SECTIONS)}")
    return sections


def one_match(lines, pattern, what, source):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} lines of {what}, expected one")
    return found[0]


def check_library(lines, corner, temperature, source):
    """The report's Liberty must be the corner's process at its supply and temperature."""
    match = one_match(lines, LIBRARY, "library", source)
    name, volts, celsius = match.group(1), float(match.group(2)), float(match.group(3))
    named = LIBRARY_PROCESS.search(name)
    if not named:
        raise MeasureError(f"{source}: library name {name} gives no process corner")
    process, want_volts, want_celsius = CONDITIONS[corner][temperature]
    if named.group(1) != process or abs(volts - want_volts) > 0.005 or abs(celsius - want_celsius) > 0.5:
        raise MeasureError(f"{source}: library {name} at {volts:g} V and {celsius:g} C, but the {corner} corner "
                           f"{temperature} needs {process} at {want_volts:g} V and {want_celsius:g} C")
    return name


def check_parasitics(lines, source):
    count = int(one_match(lines, UNANNOTATED, "unannotated drivers", source).group(1))
    if count:
        raise MeasureError(f"{source}: {count} loaded nets lack parasitics, so the slack would be optimistic")


def clock_period(lines, source):
    return float(one_match(lines, CLOCK, "create_clock", source).group(2))


def derate_pct(lines, source):
    """Smallest early or late derate, in percent, once cells and nets are covered both ways."""
    covered = set()
    margins = []
    for line in lines:
        match = DERATE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        if not words or not re.fullmatch(NUMBER, words[-1]):
            raise MeasureError(f"{source}: unparsed derate {line!r}")
        value = float(words[-1])
        flags = words[:-1]
        unknown = [flag for flag in flags if flag not in ("-early", "-late", "-cell_delay", "-net_delay")]
        if unknown:
            raise MeasureError(f"{source}: derate option {unknown[0]} not understood in {line!r}")
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        if len(sides) != 1:
            raise MeasureError(f"{source}: derate {line!r} must name -early or -late")
        kinds = [flag[1:-6] for flag in flags if flag.endswith("_delay")] or ["cell", "net"]
        covered.update((sides[0], kind) for kind in kinds)
        margins.append(1.0 - value if sides[0] == "early" else value - 1.0)
    missing = {(side, kind) for side in ("early", "late") for kind in ("cell", "net")} - covered
    if missing:
        side, kind = sorted(missing)[0]
        raise MeasureError(f"{source}: no {side} derate on {kind} delays")
    return 100.0 * min(margins)


def worst_slack(lines, check, source):
    if not any(PATH_SLACK.match(line) for line in lines):
        raise MeasureError(f"{source}: no {check} path was timed")
    return float(one_match(lines, WORST[check], f"worst {check} slack", source).group(1))


def corner_figures(path, corner, temperature):
    """Period, derate and worst setup and hold slack of one OpenSTA report."""
    sections = split_sections(read(path), path)
    library = check_library(sections["library"], corner, temperature, path)
    check_parasitics(sections["parasitics"], path)
    return {
        "library": library,
        "period_ns": clock_period(sections["constraints"], path),
        "derate_pct": derate_pct(sections["constraints"], path),
        "setup_ns": worst_slack(sections["setup"], "setup", path),
        "hold_ns": worst_slack(sections["hold"], "hold", path),
    }


def route_violations(log_path, drc_path):
    """Violations left by the detailed router's last pass, checked against its DRC report."""
    counts = ROUTE_VIOLATIONS.findall(read(log_path))
    if not counts:
        raise MeasureError(f"{log_path}: no violation count from the detailed router")
    count = int(counts[-1])
    entries = len(DRC_ENTRY.findall(read(drc_path)))
    if (count == 0) != (entries == 0):
        raise MeasureError(f"{drc_path}: {entries} entries against {count} violations in {log_path}")
    return count


def figures(work, design="bist", platform="sky130hd", variant="base"):
    work = pathlib.Path(work)
    result = {}
    reports = {}
    for corner, temperatures in CONDITIONS.items():
        for temperature in temperatures:
            values = corner_figures(work / f"sta_{corner}_{temperature}.rpt", corner, temperature)
            print(f"flow_report: {corner} {temperature}, {values['library']}: setup slack {values['setup_ns']:g} ns, "
                  f"hold slack {values['hold_ns']:g} ns", file=sys.stderr)
            reports[corner, temperature] = values
    result["period_ns"] = max(values["period_ns"] for values in reports.values())
    result["derate_pct"] = min(values["derate_pct"] for values in reports.values())
    for corner, temperatures in CONDITIONS.items():
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = min(reports[corner, temperature][f"{check}_ns"]
                                                       for temperature in temperatures)
    stage = pathlib.Path(platform) / design / variant
    result["violations"] = route_violations(work / "logs" / stage / "5_2_route.log",
                                            work / "reports" / stage / "5_route_drc.rpt")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's folder, e.g. build/flow")
    args = parser.parse_args(argv)
    try:
        print(f"flow_report: reading {args.work}", file=sys.stderr)
        values = figures(args.work)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
