"""Tests of the BIST flow's report parser on small reports with known figures."""

import pytest

from bidrow.flow_report import corner_figures, derate_pct, figures, main, route_violations
from bidrow.waveform import MeasureError

STAGE = ("sky130hd", "bist", "base")
LIBRARIES = {
    ("slow", "cold"): "library sky130_fd_sc_hd__ss_n40C_1v60 process 1 voltage 1.600 temperature -40",
    ("slow", "hot"): "library sky130_fd_sc_hd__ss_100C_1v60 process 1 voltage 1.600 temperature 100",
    ("fast", "cold"): "library sky130_fd_sc_hd__ff_n40C_1v95 process 1 voltage 1.950 temperature -40",
    ("fast", "hot"): "library sky130_fd_sc_hd__ff_100C_1v95 process 1 voltage 1.950 temperature 100",
}


def sta_report(period="20.0000", early="0.9500", late="1.0500", setup="4.481", hold="0.299",
               unannotated="0", drop=None, extra=None, library=("slow", "cold")):
    """An OpenSTA report laid out as flow/run.sh writes it."""
    sections = {
        "library": [LIBRARIES[library] if isinstance(library, tuple) else library],
        "parasitics": [f"unannotated loaded drivers {unannotated} "],
        "constraints": [
            "current_design bist",
            f"create_clock -name CLK -period {period} [get_ports {{CLK}}]",
            "set_propagated_clock [get_clocks {CLK}]",
            f"set_timing_derate -early {early}",
            f"set_timing_derate -late {late}",
        ],
        "setup": [
            "Startpoint: element[0]$_DFFE_PN1P_",
            "Endpoint: D[1]$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by CLK)",
            f"            {setup}   slack (MET)",
            "",
            f"worst slack max {setup}",
        ],
        "hold": [
            "Startpoint: reset_n (input port clocked by CLK)",
            f"            {hold}   slack (MET)",
            "",
            f"worst slack min {hold}",
        ],
        "end": [],
    }
    if drop:
        del sections[drop]
    lines = []
    for name, body in sections.items():
        lines.append(f"== {name}")
        lines += body
        if extra and extra[0] == name:
            lines.append(extra[1])
    return "\n".join(lines) + "\n"


def route_log(*counts):
    lines = ["[INFO DRT-0180] Start 0th optimization iteration."]
    lines += [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    return "\n".join(lines) + "\n"


def drc_entry(kind="Short"):
    return (f"violation type: {kind}\n\tsrcs: net_a net_b \n"
            "\tbbox = ( 10.1, 20.2 ) - ( 10.4, 20.6 ) on Layer met1\n")


def flow_folder(root, reports=None, log=None, drc=""):
    """A flow folder with the given reports by (corner, temperature) and known figures in the others."""
    known = {
        ("slow", "cold"): dict(setup="4.481", hold="0.299"),
        ("slow", "hot"): dict(setup="5.107", hold="0.287"),
        ("fast", "cold"): dict(setup="5.582", hold="0.162"),
        ("fast", "hot"): dict(setup="5.640", hold="0.152"),
    }
    reports = reports or {}
    for key, figures_of in known.items():
        text = reports.get(key) or sta_report(library=key, **figures_of)
        (root / f"sta_{key[0]}_{key[1]}.rpt").write_text(text)
    logs = root.joinpath("logs", *STAGE)
    reports = root.joinpath("reports", *STAGE)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(log or route_log(58, 6, 0))
    (reports / "5_route_drc.rpt").write_text(drc)
    return root


# ---------------------------------------------------------------- known answers


def test_known_flow(tmp_path):
    values = figures(flow_folder(tmp_path))
    assert values == {
        "period_ns": 20.0,
        "derate_pct": pytest.approx(5.0),
        "setup_slack_slow_ns": 4.481,
        "hold_slack_slow_ns": 0.287,
        "setup_slack_fast_ns": 5.582,
        "hold_slack_fast_ns": 0.152,
        "violations": 0,
    }


@pytest.mark.parametrize("temperature", ["cold", "hot"])
def test_worst_temperature_wins(tmp_path, temperature):
    reports = {("slow", temperature): sta_report(library=("slow", temperature), setup="-0.250", hold="0.010")}
    values = figures(flow_folder(tmp_path, reports))
    assert values["setup_slack_slow_ns"] == -0.25
    assert values["hold_slack_slow_ns"] == 0.01
    assert values["setup_slack_fast_ns"] == 5.582


def test_main_prints_each_figure_once(tmp_path, capsys):
    assert main([str(flow_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["period_ns", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
                     "setup_slack_fast_ns", "hold_slack_fast_ns", "violations"]
    assert "derate_pct = 5" in lines
    assert "hold_slack_fast_ns = 0.152" in lines


def test_negative_slack_keeps_its_sign(tmp_path):
    report = sta_report(setup="-1.250", hold="-0.020")
    report = report.replace("slack (MET)", "slack (VIOLATED)")
    (tmp_path / "r.rpt").write_text(report)
    values = corner_figures(tmp_path / "r.rpt", "slow", "cold")
    assert values["setup_ns"] == -1.25
    assert values["hold_ns"] == -0.02


def test_corners_are_not_swapped(tmp_path):
    reports = {key: sta_report(library=key, setup=f"{number}.000", hold=f"{number}.500")
               for number, key in enumerate(LIBRARIES, start=1)}
    values = figures(flow_folder(tmp_path, reports))
    assert values["setup_slack_slow_ns"] == 1.0
    assert values["hold_slack_slow_ns"] == 1.5
    assert values["setup_slack_fast_ns"] == 3.0
    assert values["hold_slack_fast_ns"] == 3.5


@pytest.mark.parametrize("first, second", [("0.9700", "0.9500"), ("0.9500", "0.9700")])
def test_smallest_derate_wins_in_either_order(tmp_path, first, second):
    reports = {("slow", "cold"): sta_report(library=("slow", "cold"), early=first),
               ("fast", "hot"): sta_report(library=("fast", "hot"), early=second)}
    for key in [("slow", "hot"), ("fast", "cold")]:
        reports[key] = sta_report(library=key, early="0.9700")
    values = figures(flow_folder(tmp_path, reports))
    assert values["derate_pct"] == pytest.approx(3.0)


def test_late_derate_can_be_the_smaller(tmp_path):
    values = figures(flow_folder(tmp_path, {("slow", "hot"): sta_report(library=("slow", "hot"), late="1.0200")}))
    assert values["derate_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [("20.0000", "25.0000"), ("25.0000", "20.0000")])
def test_longest_period_wins_in_either_order(tmp_path, first, second):
    reports = {("slow", "cold"): sta_report(library=("slow", "cold"), period=first),
               ("fast", "cold"): sta_report(library=("fast", "cold"), period=second)}
    values = figures(flow_folder(tmp_path, reports))
    assert values["period_ns"] == 25.0


def test_derate_split_by_cells_and_nets(tmp_path):
    lines = ["set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -early -net_delay 0.9000",
             "set_timing_derate -late -cell_delay 1.0500", "set_timing_derate -late -net_delay 1.0800"]
    assert derate_pct(lines, "test") == pytest.approx(5.0)


# ---------------------------------------------------------------- routed violations


def test_last_router_pass_counts(tmp_path):
    log = tmp_path / "route.log"
    drc = tmp_path / "drc.rpt"
    log.write_text(route_log(12, 3, 2))
    drc.write_text(drc_entry() + drc_entry("Metal Spacing"))
    assert route_violations(log, drc) == 2


def test_clean_log_with_drc_entries_fails(tmp_path):
    log = tmp_path / "route.log"
    drc = tmp_path / "drc.rpt"
    log.write_text(route_log(4, 0))
    drc.write_text(drc_entry())
    with pytest.raises(MeasureError, match="entries"):
        route_violations(log, drc)


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "route.log"
    drc = tmp_path / "drc.rpt"
    log.write_text("[INFO DRT-0180] Start 0th optimization iteration.\n")
    drc.write_text("")
    with pytest.raises(MeasureError, match="no violation count"):
        route_violations(log, drc)


def test_missing_drc_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    folder.joinpath("reports", *STAGE, "5_route_drc.rpt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(folder)


# ---------------------------------------------------------------- missing and garbled input


def test_missing_report_fails_with_message(tmp_path, capsys):
    folder = flow_folder(tmp_path)
    (folder / "sta_fast_hot.rpt").unlink()
    assert main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sta_fast_hot.rpt: missing" in captured.err


@pytest.mark.parametrize("section", ["library", "parasitics", "constraints", "setup", "hold", "end"])
def test_missing_section_fails(tmp_path, section):
    (tmp_path / "r.rpt").write_text(sta_report(drop=section))
    with pytest.raises(MeasureError, match="sections"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


# ---------------------------------------------------------------- Liberty of each report


def test_swapped_slow_and_fast_libraries_fail(tmp_path, capsys):
    reports = {("slow", "cold"): sta_report(library=("fast", "cold")),
               ("fast", "cold"): sta_report(library=("slow", "cold"))}
    assert main([str(flow_folder(tmp_path, reports))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sky130_fd_sc_hd__ff_n40C_1v95 at 1.95 V and -40 C, but the slow corner cold needs ss" in captured.err


def test_swapped_temperatures_fail(tmp_path):
    reports = {("fast", "cold"): sta_report(library=("fast", "hot")),
               ("fast", "hot"): sta_report(library=("fast", "cold"))}
    with pytest.raises(MeasureError, match="fast corner cold needs ff at 1.95 V and -40 C"):
        figures(flow_folder(tmp_path, reports))


def test_library_at_another_supply_fails(tmp_path):
    report = sta_report(library="library sky130_fd_sc_hd__ss_n40C_1v40 process 1 voltage 1.400 temperature -40")
    (tmp_path / "r.rpt").write_text(report)
    with pytest.raises(MeasureError, match="at 1.4 V"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_library_without_a_process_in_its_name_fails(tmp_path):
    report = sta_report(library="library cells process 1 voltage 1.600 temperature -40")
    (tmp_path / "r.rpt").write_text(report)
    with pytest.raises(MeasureError, match="no process corner"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_two_libraries_fail(tmp_path):
    report = sta_report().replace("== parasitics", LIBRARIES["slow", "hot"] + "\n== parasitics")
    (tmp_path / "r.rpt").write_text(report)
    with pytest.raises(MeasureError, match="2 lines of library"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


@pytest.mark.parametrize("setup, hold", [("fast", "0.299"), ("4.481", "1.2.3"), ("INF", "0.299")])
def test_garbled_slack_fails(tmp_path, setup, hold):
    (tmp_path / "r.rpt").write_text(sta_report(setup=setup, hold=hold))
    with pytest.raises(MeasureError):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_garbled_period_fails(tmp_path):
    (tmp_path / "r.rpt").write_text(sta_report(period="twenty"))
    with pytest.raises(MeasureError, match="create_clock"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_garbled_derate_fails(tmp_path):
    (tmp_path / "r.rpt").write_text(sta_report(late="1.05x"))
    with pytest.raises(MeasureError, match="unparsed derate"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_derate_on_data_alone_fails():
    lines = ["set_timing_derate -early -data 0.9500", "set_timing_derate -late 1.0500"]
    with pytest.raises(MeasureError, match="-data"):
        derate_pct(lines, "test")


def test_derate_on_cells_alone_fails():
    lines = ["set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -late -cell_delay 1.0500"]
    with pytest.raises(MeasureError, match="net delays"):
        derate_pct(lines, "test")


def test_missing_derate_fails(tmp_path):
    report = sta_report().replace("set_timing_derate -late 1.0500\n", "")
    (tmp_path / "r.rpt").write_text(report)
    with pytest.raises(MeasureError, match="no late derate"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_sta_error_fails(tmp_path):
    report = sta_report(extra=("setup", "Error: bist.sdc, 12 unknown port QQ."))
    (tmp_path / "r.rpt").write_text(report)
    with pytest.raises(MeasureError, match="OpenSTA reported"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_unannotated_nets_fail(tmp_path):
    (tmp_path / "r.rpt").write_text(sta_report(unannotated="3"))
    with pytest.raises(MeasureError, match="lack parasitics"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_report_without_timed_path_fails(tmp_path):
    report = sta_report().replace("            0.299   slack (MET)\n", "No paths found.\n")
    (tmp_path / "r.rpt").write_text(report)
    with pytest.raises(MeasureError, match="no hold path"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")


def test_text_before_first_section_fails(tmp_path):
    (tmp_path / "r.rpt").write_text("sta: cannot read liberty\n" + sta_report())
    with pytest.raises(MeasureError, match="before the first section"):
        corner_figures(tmp_path / "r.rpt", "slow", "cold")

