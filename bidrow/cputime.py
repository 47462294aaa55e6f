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
    """Seconds and run count per (bench, corner) under a spec folder of a sign-off run.

    A deck bench leaves run.log. A command bench leaves command.log, and the ngspice logs of its
    own decks beside it; one that runs no ngspice is returned apart, by bench name."""
    table = {}
    without = set()
    spec_dir = pathlib.Path(spec_dir)
    folders = sorted({log.parent for pattern in ("*/*/run.log", "*/*/command.log")
                      for log in spec_dir.glob(pattern)})
    if not folders:
        raise MeasureError(f"{spec_dir}: no run logs")
    for folder in folders:
        bench = folder.parent.name
        match = SAMPLE.match(folder.name)
        corner = match.group("corner") if match else folder.name
        if (folder / "run.log").is_file():
            seconds = analysis_seconds(folder / "run.log")
        else:
            # add the command's own ngspice runs
            logs = [log for log in sorted(folder.glob("*.log")) if log.name != "command.log"
                    and TIME_LINE.search(log.read_text(errors="replace"))]
            if not logs:
                without.add(bench)
                continue
            seconds = sum(analysis_seconds(log) for log in logs)
        total, runs = table.get((bench, corner), (0.0, 0))
        table[(bench, corner)] = (total + seconds, runs + 1)
    return table, sorted(without)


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
        table, without = collect(args.spec_dir)
        print(markdown(table))
        if without:
            print(f"\nNo ngspice analysis in: {', '.join(without)}.")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
