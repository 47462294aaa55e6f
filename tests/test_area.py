"""Area estimate"""

import pathlib

import pytest

from bidrow import area

CASES = pathlib.Path(__file__).parent / "cases"


def small():
    return area.read_subcircuits([CASES / "area_small.spice"])


def test_width_sums_through_the_hierarchy():
    subcircuits = small()
    assert area.device_width(subcircuits, "leaf") == (3.0, 2)
    assert area.device_width(subcircuits, "drawn") == (6.0, 3)
    assert area.device_width(subcircuits, "top") == (15.0, 8)


def test_drawn_block_keeps_its_area_and_others_scale_by_its_density():
    # drawn: 6 um of width in 3 x 4 um, so 2 um2 per um; leaf has 3 um of width
    density, rows = area.estimate(small(), "top", "drawn", (3.0, 4.0))
    assert density == pytest.approx(2.0)
    by_name = {row[0]: row for row in rows}
    assert by_name["drawn"][1] == 2 and by_name["drawn"][4] == pytest.approx(24.0)
    assert by_name["leaf"][1] == 1 and by_name["leaf"][4] == pytest.approx(6.0)
    assert by_name["drawn"][5] == "drawn" and by_name["leaf"][5] == "estimated"


def test_undefined_subcircuit_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt top A\nX1 A missing\n.ends\n")
    with pytest.raises(area.AreaError, match="missing"):
        area.device_width(area.read_subcircuits([netlist]), "top")


def test_device_without_width_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt top A\nXN A A A A sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
    with pytest.raises(area.AreaError, match="no w"):
        area.device_width(area.read_subcircuits([netlist]), "top")


def test_subcircuit_that_contains_itself_fails(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(".subckt top A\nX1 A top\n.ends\n")
    with pytest.raises(area.AreaError, match="contains itself"):
        area.device_width(area.read_subcircuits([netlist]), "top")


def test_missing_layout_fails(tmp_path, capsys):
    assert area.main(["--gds", str(tmp_path / "none.gds")]) == 1
    assert "missing" in capsys.readouterr().err
