"""Macro area estimate"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"sky130_fd_pr__\w+")


class AreaError(Exception):
    pass


def read_subcircuits(paths):
    """Subcircuits of SPICE files: name -> list of (kind, name or model, parameters)."""
    subcircuits = {}
    for path in paths:
        current = None
        for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                parameters = dict(w.split("=", 1) for w in words if "=" in w)
                pins = [w for w in words[1:] if "=" not in w]
                if not pins:
                    raise AreaError(f"{path}:{number}: instance without a subcircuit")
                if DEVICE.fullmatch(pins[-1]):
                    subcircuits[current].append(("device", pins[-1], parameters))
                else:
                    subcircuits[current].append(("instance", pins[-1], parameters))
    return subcircuits


def device_width(subcircuits, name, seen=()):
    """Summed channel width (um) and device count of one subcircuit, through its hierarchy."""
    if name not in subcircuits:
        raise AreaError(f"subcircuit {name} is not defined")
    if name in seen:
        raise AreaError(f"subcircuit {name} contains itself")
    width, count = 0.0, 0
    for kind, what, parameters in subcircuits[name]:
        if kind == "device":
            if "w" not in parameters:
                raise AreaError(f"a {what} in {name} has no w")
            width += float(parameters["w"])
            count += 1
        else:
            child_width, child_count = device_width(subcircuits, what, seen + (name,))
            width += child_width
            count += child_count
    return width, count


def instances(subcircuits, name):
    """Children of one subcircuit, with how often each is placed."""
    counts = {}
    for kind, what, _ in subcircuits[name]:
        if kind == "instance":
            counts[what] = counts.get(what, 0) + 1
    return counts


def drawn_area(gds, cell):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise AreaError(f"{gds} has no cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


def estimate(subcircuits, top, drawn, drawn_um):
    """Per child of the top: placements, device width, area (drawn or scaled by the drawn density)."""
    drawn_width, _ = device_width(subcircuits, drawn)
    drawn_area_um2 = drawn_um[0] * drawn_um[1]
    density = drawn_area_um2 / drawn_width
    rows = []
    for child, placed in sorted(instances(subcircuits, top).items()):
        width, count = device_width(subcircuits, child)
        if child == drawn:
            rows.append((child, placed, count, width, placed * drawn_area_um2, "drawn"))
        else:
            rows.append((child, placed, count, width, placed * width * density, "estimated"))
    return density, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="macro area from the drawn slice and device widths")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/col_slice.gds"))
    parser.add_argument("--top", default="bidrow")
    parser.add_argument("--drawn", default="col_slice")
    args = parser.parse_args(argv)

    try:
        # read the netlists and the drawn slice
        paths = sorted((ROOT / "spice").glob("*.spice"))
        print(f"area: reading {len(paths)} netlists", file=sys.stderr)
        subcircuits = read_subcircuits(paths)
        if not pathlib.Path(args.gds).is_file():
            raise AreaError(f"{args.gds} is missing; make layout draws it")
        width_um, height_um = drawn_area(args.gds, args.drawn)
        print(f"area: {args.drawn} is {width_um:.3f} x {height_um:.3f} um", file=sys.stderr)

        # scale every other block by the slice's area per um of channel width
        density, rows = estimate(subcircuits, args.top, args.drawn, (width_um, height_um))
    except (AreaError, OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print(f"| Block | Placed | Devices | Width (um) | Area (um2) | Source |")
    print(f"|---|---|---|---|---|---|")
    for child, placed, count, width, area, source in rows:
        print(f"| {child} | {placed} | {placed * count} | {placed * width:.1f} | {area:.0f} | {source} |")
    total = sum(row[4] for row in rows)
    print(f"| total | | | | {total:.0f} | |")
    print(f"\nDrawn density {density:.2f} um2 per um of channel width.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
