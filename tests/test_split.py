"""Tests of the supply split: the probed top level, the cycle windows and the charge sums."""

from pathlib import Path

import numpy as np
import pytest

from bidrow import split
from bidrow.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9

TOY = """\
* toy macro
.subckt bidrow CLK D Q SLEEP VDD VSS
* power gate
Xpg SLEEP SLP SLPL VDDP VDD VSS pgate
* two flops and an output, one on two lines
Xf0 D CLK N0 N0B VDDP VDD VSS dff
Xf1 N0 CLK N1 N1B vddp vdd VSS dff
Xout N1 SLPL Q
+ VDD VSS dout gain=2
Cw N1 VSS 1f
.ends bidrow
"""


def instances(text):
    """Tokens of every instance line of a netlist, by instance name."""
    return {tokens[0]: tokens for tokens in map(split.tokens_of, split.logical_lines(text))
            if tokens and tokens[0][0] in "xX"}


# ---------------------------------------------------------------- netlist


def test_toy_supply_ports_move_to_own_nets():
    text, probes, unprobed = split.rewrite_top(TOY)
    print("toy: probes", [probe.source for probe in probes])
    assert [(p.instance, p.block, p.rail) for p in probes] == [
        ("Xpg", "pgate", "VDDP"), ("Xpg", "pgate", "VDD"),
        ("Xf0", "dff", "VDDP"), ("Xf0", "dff", "VDD"),
        ("Xf1", "dff", "VDDP"), ("Xf1", "dff", "VDD"),
        ("Xout", "dout", "VDD"),
    ]
    assert unprobed == []
    lines = instances(text)
    assert lines["Xpg"] == "Xpg SLEEP SLP SLPL VDDP_Xpg VDD_Xpg VSS pgate".split()
    assert lines["Xf1"] == "Xf1 N0 CLK N1 N1B VDDP_Xf1 VDD_Xf1 VSS dff".split()
    assert lines["Xout"] == "Xout N1 SLPL Q VDD_Xout VSS dout gain=2".split()

    # one 0 V source from the shared rail to each new net
    sources = [split.tokens_of(line) for line in text.splitlines() if line.startswith("Vsup_")]
    assert sources == [[p.source, p.rail, p.net, "0"] for p in probes]

    # the macro keeps its name and ports, and the wire load stays as it was
    assert ".subckt bidrow CLK D Q SLEEP VDD VSS" in text.splitlines()
    assert "Cw N1 VSS 1f" in text.splitlines()


def test_real_top_level_changes_only_supply_ports():
    original = (ROOT / "spice" / "bidrow.spice").read_text()
    text, probes, _ = split.rewrite_top(original)
    before, after = instances(original), instances(text)
    print(f"bidrow: {len(before)} instances, {len(probes)} probes")
    assert list(before) == list(after)
    rails = 0
    for name, tokens in before.items():
        nodes = [f"{node.upper()}_{name}" if node.upper() in split.RAILS else node
                 for node in tokens[1:-1]]
        assert after[name] == [name] + nodes + [tokens[-1]], name
        rails += sum(1 for node in tokens[1:-1] if node.upper() in split.RAILS)
    assert len(probes) == rails
    blocks = {probe.block for probe in probes}
    assert blocks >= {"pgate", "dff", "ctrl", "rowdec", "array16x16", "col_slice", "dout"}
    assert split.top_ports(text) == split.top_ports(original)


def test_element_on_a_rail_is_reported():
    _, _, unprobed = split.rewrite_top(TOY.replace("Cw N1 VSS 1f", "Cdecap VDDP VSS 1p"))
    assert unprobed == ["Cdecap"]


@pytest.mark.parametrize(
    "text, message",
    [
        (TOY.replace(".subckt bidrow", ".subckt other"), "no .subckt bidrow"),
        (TOY.replace(".ends bidrow", ""), "no .ends"),
        (TOY.replace("Cw N1 VSS 1f", "Xbad dff"), "garbled"),
        (TOY.replace("Cw N1 VSS 1f", "Xf0 N1 VDD VSS dout"), "twice"),
        (TOY.replace("Cw N1 VSS 1f", ".subckt inner A\n.ends"), "nested"),
        (TOY.replace("SLEEP VDD VSS\n", "SLEEP VCC VSS\n"), "no VDD port"),
        (TOY + TOY, "2 times"),
        ("", "no .subckt bidrow"),
    ],
)
def test_missing_or_garbled_top_level_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        split.rewrite_top(text)


GARBLED = "* garbled\n.subckt bidrow A VDD VSS\nXa VDD\n.ends\n"


@pytest.mark.parametrize("content", [None, "", GARBLED])
def test_tool_stops_before_ngspice_on_a_bad_top_level(tmp_path, capsys, content):
    netlist = tmp_path / "bidrow.spice"
    if content is not None:
        netlist.write_text(content)
    status = split.main(["--netlist", str(netlist), "--out", str(tmp_path / "split"), "charge"])
    err = capsys.readouterr().err
    print(err)
    assert status == 1
    assert "charge: error:" in err
    assert not (tmp_path / "split" / "charge").exists()


def test_top_level_without_supplied_blocks_fails():
    text = ".subckt bidrow A VDD VSS\nXa A B buf\n.ends\n"
    with pytest.raises(MeasureError, match="no block instance"):
        split.rewrite_top(text)


# ---------------------------------------------------------------- stimulus


def stimulus_text():
    """Four 50 ns cycles (write, read, write, read) with inputs at the 1 ns setup."""
    edges = [10.0, 60.0, 110.0, 160.0, 210.0]
    clock = ["0n 0"]
    for edge in edges:
        clock += [f"{edge - 0.05:.2f}n {{0*vdd}}", f"{edge + 0.05:.2f}n {{1*vdd}}",
                  f"{edge + 9.95:.2f}n {{1*vdd}}", f"{edge + 10.05:.2f}n {{0*vdd}}"]
    write = ["0n {1*vdd}"]
    for edge, level in zip(edges[1:], [0, 1, 0, 1]):
        write += [f"{edge - 1.1:.2f}n {{{1 - level}*vdd}}", f"{edge - 1.0:.2f}n {{{level}*vdd}}"]
    return (
        f"Vclk_in clk_in 0 pwl({' '.join(clock)})\n"
        f"Vwe_in we_in 0 pwl({' '.join(write)})\n"
        "Vsleep_in sleep_in 0 pwl(0n {vdd} 300n {vdd} 300.1n 0)\n"
    )


def test_cycles_follow_the_clock_and_write_enable():
    found = split.cycles(split.read_sources(stimulus_text()))
    print("cycles:", [(c.edge / NS, c.write) for c in found])
    assert [c.write for c in found] == [True, False, True, False, True]
    assert [c.edge / NS for c in found] == pytest.approx([10, 60, 110, 160, 210])
    assert [c.start / NS for c in found] == pytest.approx([8.9, 58.9, 108.9, 158.9, 208.9])
    assert [c.end / NS for c in found] == pytest.approx([58.9, 108.9, 158.9, 208.9, 258.9])
    read, write = split.measured_cycles(found, skip=2)
    assert (write.start / NS, read.start / NS) == pytest.approx((108.9, 158.9))


def test_power_stimulus_alternates_write_and_read():
    found = split.cycles(split.read_sources((ROOT / "benches" / "power.stim").read_text()))
    assert [c.write for c in found[:4]] == [True, False, True, False]
    assert all(c.start < c.edge < c.end for c in found)
    assert all(c.end - c.start == pytest.approx(50 * NS) for c in found)


def test_sleep_must_stay_high_through_the_windows():
    sources = split.read_sources(stimulus_text())
    split.sleep_level(sources, 250 * NS)
    with pytest.raises(MeasureError, match="SLEEP"):
        split.sleep_level(sources, 301 * NS)


def test_stimulus_without_clock_fails():
    with pytest.raises(MeasureError, match="clk_in"):
        split.cycles(split.read_sources("Vwe_in we_in 0 pwl(0n 0 1n {vdd})\n"))
    with pytest.raises(MeasureError, match="level"):
        split.read_sources("Vclk_in clk_in 0 pwl(0n 0 1n {2*vcc})\n")


# ---------------------------------------------------------------- integration


def triangle(time, centre, width, peak):
    return peak * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)


def test_charge_of_a_known_current():
    # 0.1 mA all along, and in each cycle a triangle 4 ns wide: 1 mA in the write cycle,
    # 2 mA in the read cycle. Each window holds 5 pC of the floor, so the write draws 7 pC
    # and the read 9 pC.
    time = np.unique(np.concatenate([np.linspace(0, 220, 2201), [109.33, 159.71, 163.27]])) * NS
    current = 1e-4 + triangle(time, 112 * NS, 4 * NS, 1e-3) + triangle(time, 165 * NS, 4 * NS, 2e-3)
    write = split.charge(time, current, 108.9 * NS, 158.9 * NS)
    read = split.charge(time, current, 158.9 * NS, 208.9 * NS)
    print(f"charge: write {write * 1e12:.6f} pC, read {read * 1e12:.6f} pC")
    assert write == pytest.approx(7e-12, rel=1e-6)
    assert read == pytest.approx(9e-12, rel=1e-6)


def test_window_outside_the_data_fails():
    time = np.linspace(0, 100, 11) * NS
    with pytest.raises(MeasureError):
        split.charge(time, np.ones_like(time), 50 * NS, 150 * NS)


def probe(instance, block, rail):
    return split.Probe(instance, block, rail)


def test_blocks_group_and_the_header_is_set_apart():
    probes = [probe("Xpg", "pgate", "VDDP"), probe("Xpg", "pgate", "VDD"),
              probe("Xf0", "dff", "VDDP"), probe("Xf0", "dff", "VDD"),
              probe("Xf1", "dff", "VDDP"), probe("Xf1", "dff", "VDD"),
              probe("Xout", "dout", "VDD")]
    # pgate sends 3 out on VDDP and takes 3.5 on VDD; the flops take 1.5 each on VDDP
    values = [[-3.0, -1.0], [3.5, 1.2], [1.5, 0.5], [0.1, 0.0], [1.5, 0.5], [0.1, 0.0], [0.2, 0.4]]
    rows, header = split.block_rows(probes, values)
    table = {(row.block, row.supply): (row.instances, list(row.values)) for row in rows}
    assert table == {
        ("pgate", "VDD less its VDDP out"): (1, pytest.approx([0.5, 0.2])),
        ("dff", "VDDP"): (2, pytest.approx([3.0, 1.0])),
        ("dff", "VDD"): (2, pytest.approx([0.2, 0.0])),
        ("dout", "VDD"): (1, pytest.approx([0.2, 0.4])),
    }
    assert list(header) == pytest.approx([3.0, 1.0])
    assert list(split.check_sum(rows, [3.9, 1.6], ["read", "write"])) == pytest.approx([3.9, 1.6])
    with pytest.raises(MeasureError, match="write"):
        split.check_sum(rows, [3.9, 1.6 * 1.02], ["read", "write"])


# ---------------------------------------------------------------- ngspice


RESISTIVE = """\
* resistive blocks
.subckt pgate A VDDP VDD VSS
Rh VDD VDDP 100
Rl VDD VSS 10k
.ends
.subckt load A VDDP VDD VSS
Rp VDDP VSS 1k
Rn VDD VSS 2k
.ends
.subckt bidrow A VDD VSS
Xpg A VDDP VDD VSS pgate
Xl0 A VDDP VDD VSS load
Xl1 A VDDP VDD VSS load
.ends bidrow
"""


def test_probes_in_ngspice_add_up_to_the_macro_supply(tmp_path):
    text, probes, _ = split.rewrite_top(RESISTIVE)
    harness = tmp_path / "harness.inc"
    harness.write_text("Vvdd vdd 0 1\nXdut a vdd 0 bidrow\nVa a 0 0\n")
    macro, column, sign = split.macro_supply([harness], split.top_ports(text))
    assert (macro, column, sign) == ("xdut", "i(vvdd)", -1)

    columns = [column] + [p.column(macro) for p in probes]
    deck = tmp_path / "toy.sp"
    control = ["tran 1n 10n", "set wr_singlescale", "set wr_vecnames",
               f"wrdata toy.dat {' '.join(columns)}", "rusage time"]
    deck.write_text(f"* probe toy\n{text}.include \"{harness}\"\n.control\n"
                    + "\n".join(control) + "\n.endc\n.end\n")
    cpu, _ = split.simulate(deck)
    print(f"toy: ngspice took {cpu:.2f} s")
    corner = ("tt", "tt", 1.0, 27.0)
    setup = split.Setup(deck, tmp_path / "toy.dat", probes, [], macro, column, sign, corner)
    _, total, currents = split.read_currents(setup.data, setup, 10 * NS)
    drawn = {(p.instance, p.rail): float(np.mean(c)) for p, c in zip(probes, currents)}

    # a 100 ohm header feeds two 1k loads, so VDDP sits at 1/(1 + 100/500) = 0.833 V
    vddp = 1 / (1 + 100 / 500)
    assert drawn[("Xl0", "VDDP")] == pytest.approx(vddp / 1e3, rel=1e-6)
    assert drawn[("Xl1", "VDD")] == pytest.approx(1 / 2e3, rel=1e-6)
    assert drawn[("Xpg", "VDDP")] == pytest.approx(-2 * vddp / 1e3, rel=1e-6)
    assert float(np.mean(total)) == pytest.approx(sum(drawn.values()), rel=1e-6)
    assert float(np.mean(total)) == pytest.approx((1 - vddp) / 100 + 1 / 1e4 + 2 / 2e3, rel=1e-6)


@pytest.mark.parametrize(
    "body, message",
    [
        ("V1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n", "no analysis time"),
        ("V1 a 0 1\nXu a b nosuch\n.control\ntran 1n 10n\nrusage time\n.endc\n", "failed"),
    ],
)
def test_ngspice_that_fails_or_prints_nothing_fails(tmp_path, body, message):
    deck = tmp_path / "broken.sp"
    deck.write_text(f"* broken\n{body}.end\n")
    with pytest.raises(MeasureError, match=message):
        split.simulate(deck)
