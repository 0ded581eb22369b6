from pathlib import Path

import pytest

from ctdsm import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# timing

def test_setup_slack_is_the_worst_path_in_ns():
    assert flow.worst_slack(case("slow_setup.rpt"), "max") == pytest.approx(5.7572, abs=1e-4)


def test_hold_slack_in_ps_is_converted_to_ns():
    in_ns = flow.worst_slack(case("fast_hold.rpt"), "min")
    assert in_ns == pytest.approx(0.1221, abs=1e-4)
    assert flow.worst_slack(case("fast_hold_ps.rpt"), "min") == pytest.approx(in_ns, abs=1e-4)


def test_violated_slack_stays_negative():
    assert flow.worst_slack(case("hold_violated.rpt"), "min") == pytest.approx(-0.4779, abs=1e-4)


def test_slack_against_its_verdict_fails():
    text = case("fast_hold.rpt").replace("0.1221   slack (MET)", "-0.1221   slack (MET)")
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.worst_slack(text, "min")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.FlowError, match="not max"):
        flow.worst_slack(case("fast_hold.rpt"), "max")


def test_report_without_units_fails():
    text = case("slow_setup.rpt").replace(" time 1ns\n", "")
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.worst_slack(text, "max")


def test_truncated_report_fails():
    text = case("slow_setup.rpt")
    with pytest.raises(flow.FlowError, match="slack lines"):
        flow.worst_slack(text[: text.rindex("slack (MET)") - 20], "max")


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError, match="no paths"):
        flow.worst_slack(case("no_paths.rpt"), "min")
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack(" time 1ns\n", "min")


def test_unconstrained_endpoints_fail():
    flow.setup_check("\n", "slow")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.setup_check("Warning: There is 1 unconstrained endpoint.\n  cal_fail\n", "slow")


# routing and layout

def test_router_markers_agree_with_its_log():
    # the four met3 spacing markers of a run that put pins on met3 at the die's sides
    assert flow.route_violations(case("route_4.rpt"), case("route_4.log")) == 4
    assert flow.route_violations(case("route_clean.rpt"), case("route_clean.log")) == 0


def test_router_report_against_its_log_fails():
    with pytest.raises(flow.FlowError, match="ends on 0"):
        flow.route_violations(case("route_4.rpt"), case("route_clean.log"))
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(case("route_clean.rpt"), "")


def test_garbled_router_report_fails():
    with pytest.raises(flow.FlowError, match="does not write"):
        flow.route_violations("Segmentation fault\n", case("route_clean.log"))


def test_antenna_nets_come_from_the_last_check():
    assert flow.antenna_violations(case("route_clean.log")) == 0
    log = case("route_clean.log") + "[INFO ANT-0002] Found 3 net violations.\n"
    assert flow.antenna_violations(log) == 3
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_violations(case("route_4.log"))


def test_layout_markers_by_rule():
    assert flow.layout_markers(case("gds_markers.lyrdb")) == {"m1.1": 1, "m3.6": 1}
    assert flow.layout_markers(case("gds_clean.lyrdb")) == {}
    doubled = case("gds_markers.lyrdb").replace("<multiplicity>1</multiplicity>", "<multiplicity>2</multiplicity>", 1)
    assert flow.layout_markers(doubled) == {"m1.1": 2, "m3.6": 1}


def test_garbled_layout_report_fails():
    with pytest.raises(flow.FlowError, match="not a KLayout"):
        flow.layout_markers(case("gds_markers.lyrdb")[:400])
    with pytest.raises(flow.FlowError, match="not a KLayout"):
        flow.layout_markers("<report/>")


# the whole run

def write_run(folder, hold="fast_hold.rpt", drc="gds_markers.lyrdb"):
    for corner, setup, hold_case in (("slow", "slow_setup.rpt", "fast_hold.rpt"), ("fast", "slow_setup.rpt", hold)):
        timing = folder / "timing" / corner
        timing.mkdir(parents=True)
        (timing / "setup.rpt").write_text(case(setup))
        (timing / "hold.rpt").write_text(case(hold_case))
        (timing / "check.rpt").write_text("")
        (timing / "design.rpt").write_text("cells 134\ndie_um 62.8 62.8\n")
    (folder / "route.rpt").write_text(case("route_clean.rpt"))
    (folder / "route.log").write_text(case("route_clean.log"))
    if drc:
        (folder / "gds.lyrdb").write_text(case(drc))
    return ["--route-report", str(folder / "route.rpt"), "--route-log", str(folder / "route.log"),
            "--timing", str(folder / "timing"), "--drc", str(folder / "gds.lyrdb")]


def test_figures_of_a_run(tmp_path, capsys):
    assert flow.main(write_run(tmp_path, hold="hold_violated.rpt")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 5.7572" in lines
    assert "hold_slack_ns = -0.4779" in lines
    assert "violations = 2" in lines
    assert "cells = 134" in lines
    assert "die_area_um2 = 3943.8400" in lines


def test_missing_report_fails_the_run(tmp_path, capsys):
    assert flow.main(write_run(tmp_path, drc=None)) == 1
    assert "DRC report of the GDS is missing" in capsys.readouterr().err
