"""Drawn input pair against the sense amplifier's netlist"""

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
SENSEAMP = ROOT / "spice" / "senseamp.spice"
PAIR_L = 0.5
TOLERANCE = 0.01


class GeometryError(ValueError):
    pass


def read_fingers(path):
    """The pair's fingers (the 0.5 um long nfets) in file order, with drain, sa, sb and ad."""
    fingers = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "sky130_fd_pr__nfet_01v8" not in fields:
            continue
        params = {}
        for field in fields[fields.index("sky130_fd_pr__nfet_01v8") + 1:]:
            key, _, value = field.partition("=")
            try:
                params[key] = float(value)
            except ValueError:
                raise GeometryError(f"{fields[0]}: unreadable {field}") from None
        if abs(params.get("l", 0) - PAIR_L) > 1e-6:
            continue
        missing = [key for key in ("sa", "sb", "ad", "w") if key not in params]
        if missing:
            raise GeometryError(f"{fields[0]} has no {', '.join(missing)}")
        fingers.append({"name": fields[0], "drain": fields[1], **params})
    if not fingers:
        raise GeometryError(f"no {PAIR_L} um long nfet in {path}")
    return fingers


def read_layout(gds):
    """The layout in a GDS file and its top cell."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise GeometryError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def measure_pair(gds):
    """sa, sb of every gate and the area and perimeter of every region on the pair's diffusion."""
    layout, top = read_layout(gds)
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20))).merged()
    scale = layout.dbu

    # find the diffusion whose gates are all 0.5 um long
    found = []
    for polygon in diffusion.each():
        island = db.Region(polygon)
        gates = sorted((island & poly).each(), key=lambda gate: (gate.bbox().bottom, gate.bbox().left))
        frame = polygon.bbox()
        vertical = frame.height() > frame.width()
        lengths = [(gate.bbox().height() if vertical else gate.bbox().width()) * scale for gate in gates]
        if len(gates) > 1 and all(abs(length - PAIR_L) < 1e-6 for length in lengths):
            found.append((polygon, island, gates, vertical))
    if len(found) != 1:
        raise GeometryError(f"{len(found)} diffusions with {PAIR_L} um gates in {gds}")
    polygon, island, gates, vertical = found[0]
    if not polygon.is_box():
        raise GeometryError("the pair's diffusion is not one rectangle")

    # measure along the diffusion, from its bottom (or left) end
    frame = polygon.bbox()
    low, high = (frame.bottom, frame.top) if vertical else (frame.left, frame.right)
    spans = [(gate.bbox().bottom, gate.bbox().top) if vertical else (gate.bbox().left, gate.bbox().right)
             for gate in gates]
    spans.sort()
    regions = sorted((island - poly).each(), key=lambda region: region.bbox().center().y if vertical
                     else region.bbox().center().x)
    return {
        "gates": [{"sa": (start - low) * scale, "sb": (high - end) * scale} for start, end in spans],
        "regions": [{"area": region.area() * scale ** 2, "perimeter": region.perimeter() * scale}
                    for region in regions],
    }


def compare(fingers, drawn):
    """Differences between the netlist's fingers and the drawing, as readable lines."""
    extra = len(drawn["gates"]) - len(fingers)
    if extra < 2 or extra % 2:
        return [f"{len(drawn['gates'])} gates drawn for {len(fingers)} fingers: no equal dummies at each end"]
    dummies = extra // 2
    active = drawn["gates"][dummies:dummies + len(fingers)]
    problems = []
    for finger, gate in zip(fingers, active):
        for key in ("sa", "sb"):
            if abs(finger[key] - gate[key]) > TOLERANCE:
                problems.append(f"{finger['name']} {key}: {finger[key]:g} in the netlist, {gate[key]:.3f} drawn")

    # Each device's two fingers face each other across its drain, region dummies + 2m + 1 of the row.
    areas = {}
    for pair in range(len(fingers) // 2):
        first, second = fingers[2 * pair], fingers[2 * pair + 1]
        if first["name"][:-1] != second["name"][:-1] or first["drain"] != second["drain"]:
            return problems + [f"{first['name']} and {second['name']} are not one device's two fingers"]
        drawn_area, listed_area = areas.get(first["drain"], (0.0, 0.0))
        region = drawn["regions"][dummies + 2 * pair + 1]
        areas[first["drain"]] = (drawn_area + region["area"], listed_area + first["ad"] + second["ad"])
    for net, (drawn_area, listed_area) in sorted(areas.items()):
        if abs(drawn_area - listed_area) > TOLERANCE:
            problems.append(f"{net} drain area: {listed_area:g} in the netlist, {drawn_area:.4f} drawn")
    return problems


@pytest.fixture(scope="module")
def slice_gds(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "col_slice.gds"
    print("drawing the column slice")
    subprocess.run([sys.executable, str(ROOT / "layout" / "col_slice.py"), str(gds)], cwd=ROOT, check=True)
    return gds


@pytest.fixture(scope="module")
def drawn(slice_gds):
    return measure_pair(slice_gds)


def boxes_gds(path, diffusion, gates):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    for x1, y1, x2, y2 in diffusion:
        cell.shapes(layout.layer(65, 20)).insert(db.DBox(x1, y1, x2, y2))
    for x1, y1, x2, y2 in gates:
        cell.shapes(layout.layer(66, 20)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def test_known_strip_is_measured(tmp_path):
    # 1 um wide, 3 um long, gates at 0.5 and 1.5 um from the bottom
    gds = boxes_gds(tmp_path / "strip.gds", [(0, 0, 1, 3)], [(-0.2, 0.5, 1.2, 1.0), (-0.2, 1.5, 1.2, 2.0)])
    measured = measure_pair(gds)
    print("strip:", measured)
    assert [(gate["sa"], gate["sb"]) for gate in measured["gates"]] == [(0.5, 2.0), (1.5, 1.0)]
    assert [region["area"] for region in measured["regions"]] == pytest.approx([0.5, 0.5, 1.0])
    assert measured["regions"][1]["perimeter"] == pytest.approx(3.0)


def test_drawn_pair_matches_the_netlist(drawn):
    fingers = read_fingers(SENSEAMP)
    print(f"{len(fingers)} fingers in the netlist, {len(drawn['gates'])} gates drawn")
    assert len(fingers) == 8
    assert compare(fingers, drawn) == []


def test_x_and_xb_drains_are_equal(drawn):
    fingers = read_fingers(SENSEAMP)
    dummies = (len(drawn["gates"]) - len(fingers)) // 2
    drains = {}
    for pair in range(len(fingers) // 2):
        region = drawn["regions"][dummies + 2 * pair + 1]
        area, perimeter = drains.get(fingers[2 * pair]["drain"], (0.0, 0.0))
        drains[fingers[2 * pair]["drain"]] = (area + region["area"], perimeter + region["perimeter"])
    assert set(drains) == {"X", "XB"}
    assert drains["X"] == pytest.approx(drains["XB"], abs=1e-6)


def test_shifted_or_swapped_finger_is_caught(drawn, tmp_path):
    fingers = read_fingers(SENSEAMP)
    shifted = [dict(finger) for finger in fingers]
    shifted[0]["sa"] += 0.05
    assert any("XNL1A sa" in line for line in compare(shifted, drawn))
    swapped = [dict(finger) for finger in fingers]
    swapped[1]["sa"], swapped[1]["sb"] = fingers[1]["sb"], fingers[1]["sa"]
    assert len(compare(swapped, drawn)) == 2
    wider = [dict(finger) for finger in fingers]
    wider[2]["ad"] *= 2
    assert any("XB drain area" in line for line in compare(wider, drawn))


def test_missing_dummies_are_caught(drawn):
    fingers = read_fingers(SENSEAMP)
    bare = {"gates": drawn["gates"][2:-2], "regions": drawn["regions"][2:-2]}
    uneven = {"gates": drawn["gates"][1:], "regions": drawn["regions"][1:]}
    assert compare(fingers, bare) != []
    assert "no equal dummies" in compare(fingers, uneven)[0]


def test_garbled_netlist_fails():
    with pytest.raises(GeometryError, match="XNL1B has no sa"):
        read_fingers(CASES / "senseamp_garbled.spice")


def test_netlist_without_pair_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no pair\nXN1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=1 sb=1 ad=0.1\n")
    with pytest.raises(GeometryError, match="no 0.5 um long nfet"):
        read_fingers(netlist)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(GeometryError, match="no layout"):
        measure_pair(tmp_path / "missing.gds")


def test_layout_without_pair_fails(tmp_path):
    gds = boxes_gds(tmp_path / "short.gds", [(0, 0, 1, 3)], [(-0.2, 0.5, 1.2, 0.65)])
    with pytest.raises(GeometryError, match="0 diffusions"):
        measure_pair(gds)


# Implant enclosure. The kit's KLayout deck has no psd.5a or nsd.5a rule, and Magic's full rules
# let a tap end flush with its psdm at the slice's side, so this check stands in for both rules.
IMPLANTS = {"psdm": (94, 20), "nsdm": (93, 44)}
ACTIVE = {"diffusion": (65, 20), "tap": (65, 44)}
ENCLOSURE = 0.125


def implant_shortfalls(gds):
    """Places where psdm or nsdm encloses the diffusion or tap under it by less than 0.125 um.

    No butting tap is exempted: the slice has none."""
    layout, top = read_layout(gds)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    active = {name: region(layer) for name, layer in ACTIVE.items()}
    if all(shapes.is_empty() for shapes in active.values()):
        raise GeometryError(f"no diffusion or tap in {gds}")
    grow = round(ENCLOSURE / layout.dbu)
    found = []
    for implant, layer in IMPLANTS.items():
        cover = region(layer)
        for name, shapes in active.items():
            short = ((shapes & cover).sized(grow) - cover).merged()
            for polygon in short.each():
                box = polygon.bbox().to_dtype(layout.dbu)
                found.append(f"{implant} round {name}: ({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g})")
    return found


def test_implants_enclose_the_drawn_diffusion_and_tap(slice_gds):
    found = implant_shortfalls(slice_gds)
    print("\n".join(found) or "every implant encloses its diffusion and tap by 0.125 um")
    assert found == []


def test_ring_tap_at_the_slice_sides_is_caught(tmp_path):
    # the planted patch draws the guard ring's tap out to the slice's sides, flush with its psdm
    copy = tmp_path / "layout"
    copy.mkdir()
    (copy / "col_slice.py").write_text((ROOT / "layout" / "col_slice.py").read_text())
    subprocess.run(["git", "apply", str(CASES / "ring_tap_at_sides.patch")], cwd=tmp_path, check=True)
    gds = tmp_path / "col_slice.gds"
    subprocess.run([sys.executable, str(copy / "col_slice.py"), str(gds)], cwd=ROOT, check=True)
    found = implant_shortfalls(gds)
    print("\n".join(found))
    assert len(found) == 2
    assert all(line.startswith("psdm round tap") for line in found)
    assert {line.split("(")[1].split(",")[0] for line in found} == {"-0.125", "6.8"}


def test_known_enclosures_are_measured(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("taps")
    # a tap enclosed by 0.125 all round, and one that ends flush with its psdm on the right
    for x in (0.0, 2.0):
        cell.shapes(layout.layer(*ACTIVE["tap"])).insert(db.DBox(x + 0.125, 0.125, x + 1.125, 0.415))
    cell.shapes(layout.layer(*IMPLANTS["psdm"])).insert(db.DBox(0, 0, 1.25, 0.54))
    cell.shapes(layout.layer(*IMPLANTS["psdm"])).insert(db.DBox(2.0, 0, 3.125, 0.54))
    gds = tmp_path / "taps.gds"
    layout.write(str(gds))
    assert implant_shortfalls(gds) == ["psdm round tap: (3.125, 0; 3.25, 0.54)"]


def test_enclosure_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(GeometryError, match="no layout"):
        implant_shortfalls(tmp_path / "missing.gds")
