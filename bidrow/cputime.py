"""CPU time of each bench at each corner, from the run logs of a sign-off run."""

import argparse
import pathlib
import re
import sys

from bidrow.waveform import MeasureError

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^(?P<corner>.+?)_sample_\d+$")


def analysis_seconds(log):
    """Sum of the analysis times that one ngspice log reports."""
    found = TIME_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log}: no analysis time reported")
    return sum(float(value) for value in found)


def collect(spec_dir):
    """Seconds and run count per (bench, corner) under a spec folder of a sign-off run."""
    table = {}
    logs = sorted(pathlib.Path(spec_dir).glob("*/*/run.log"))
    if not logs:
        raise MeasureError(f"{spec_dir}: no run logs")
    for log in logs:
        bench, folder = log.parent.parent.name, log.parent.name
        match = SAMPLE.match(folder)
        corner = match.group("corner") if match else folder
        seconds, runs = table.get((bench, corner), (0.0, 0))
        table[(bench, corner)] = (seconds + analysis_seconds(log), runs + 1)
    return table


def markdown(table):
    lines = ["| Bench | Corner | Runs | CPU time (min) |", "|---|---|---|---|"]
    for (bench, corner), (seconds, runs) in sorted(table.items()):
        lines.append(f"| {bench} | {corner} | {runs} | {seconds / 60:.1f} |")
    total = sum(seconds for seconds, _ in table.values())
    lines.append(f"| all | | {sum(runs for _, runs in table.values())} | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", help="spec folder of a sign-off run, e.g. build/signoff/bidrow/spec")
    args = parser.parse_args(argv)
    try:
        print(f"cputime: reading {args.spec_dir}", file=sys.stderr)
        print(markdown(collect(args.spec_dir)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
